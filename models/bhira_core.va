// bhira-mux switch core model

`include "disciplines.vams"

module bhira_core(XDCR, BUS, SET, RST, HON, HOFF, NBIAS, VHV, VDD, VSS);
    inout XDCR, BUS, SET, RST, HON, HOFF, NBIAS, VHV, VDD, VSS;
    electrical XDCR, BUS, SET, RST, HON, HOFF, NBIAS, VHV, VDD, VSS;
    electrical cs, g, keep;

    // channel of each half
    parameter real beta = 0.007482 from (0:inf);
    parameter real theta = 0.2312 from [0:inf);
    parameter real vt = 0.8;
    parameter real vsub = 0.05 from (0:inf);

    // held gate
    parameter real c_gate = 205e-15 from (0:inf);
    parameter real c_couple = 9.93e-15 from [0:inf);
    parameter real c_ov_xdcr = 11.8e-15 from [0:inf);
    parameter real c_ov_bus = 14.2e-15 from [0:inf);
    parameter real vgs_clamp = 3.040;
    parameter real vgs_floor = 2.6;
    parameter real v_knee = 0.02 from (0:inf);
    parameter real tau_droop = 12.7e-3 from (0:inf);

    // pulse, hold and latch currents
    parameter real i_set = 17.0e-6 from [0:inf);
    parameter real i_reset = 23.3e-6 from [0:inf);
    parameter real i_hon = 1.6e-6 from [0:inf);
    parameter real i_hoff = 0.4e-6 from [0:inf);
    parameter real g_latch = 158e-6 from [0:inf);
    parameter real i_latch = 20e-6 from (0:inf);
    parameter real vgs_latch = 1.5;
    parameter real v_logic = 0.05 from (0:inf);

    // off-state capacitances, the CS tie and the element keeper
    parameter real c_xdcr = 7.22e-15 from [0:inf);
    parameter real c_bus = 1.36e-15 from [0:inf);
    parameter real c_cs = 255e-15 from [0:inf);
    parameter real c_tie = 522e-15 from [0:inf);
    parameter real c_xdcr_vss = 13.4e-15 from [0:inf);
    parameter real c_bus_vss = 22.4e-15 from [0:inf);
    parameter real r_tie = 1.09e6 from (0:inf);
    parameter real v_limit = 1.176 from [0:inf);
    parameter real g_restore = 50e-6 from [0:inf);
    parameter real g_junction = 1e-12 from [0:inf);
    parameter real r_keep = 3.98e6 from (0:inf);
    parameter real c_keep = 13.3e-15 from [0:inf);

    real vgs, s_set, s_rst, s_hon, s_hoff, half_vdd;
    real excess, push, hold, pull, unlatch, latch;

    // Return the current from drain to cs of one half. A negative vds swaps drain and
    // source, so the gate drive is then taken from the drain side.
    analog function real channel;
        input vg, vd, b, th, vth, vs;
        real vg, vd, b, th, vth, vs;
        real vgate, vdrain, sign, x, vgst, ratio, vdse;
        begin
            if (vd >= 0) begin
                vgate = vg;
                vdrain = vd;
                sign = 1;
            end else begin
                vgate = vg - vd;
                vdrain = -vd;
                sign = -1;
            end
            x = (vgate - vth) / vs;
            if (x > 40)
                vgst = vgate - vth;
            else
                vgst = vs * ln(1 + exp(x));
            vgst = vgst + 1e-9;
            ratio = vdrain / vgst;
            vdse = vdrain / pow(1 + ratio * ratio * ratio * ratio, 0.25);
            channel = sign * b / (1 + th * vgst) * (vgst - 0.5 * vdse) * vdse;
        end
    endfunction

    analog begin
        // logic levels of the pins
        half_vdd = 0.5 * V(VDD, VSS);
        s_set = 0.5 * (1 + tanh((V(SET, VSS) - half_vdd) / v_logic));
        s_rst = 0.5 * (1 + tanh((V(RST, VSS) - half_vdd) / v_logic));
        s_hon = 0.5 * (1 + tanh((V(HON, VSS) - half_vdd) / v_logic));
        s_hoff = 0.5 * (1 + tanh((V(HOFF, VSS) - half_vdd) / v_logic));
        vgs = V(g, cs);

        // switch halves
        I(XDCR, cs) <+ channel(vgs, V(XDCR, cs), beta, theta, vt, vsub);
        I(BUS, cs) <+ channel(vgs, V(BUS, cs), beta, theta, vt, vsub);

        // set push into g, held at the clamp, with its pull from the island
        // The clamp turns off with the push, so g keeps the clamp level after the pulse.
        excess = (vgs - vgs_clamp) / v_knee;
        if (excess > 40)
            push = i_set * s_set * (1 - exp(40) * (excess - 39));
        else
            push = i_set * s_set * (1 - exp(excess));
        I(VHV, g) <+ push;
        I(cs, VSS) <+ push;

        // hold-on current through the clamp, into g only below the floor
        hold = 0.5 * (1 - tanh((vgs - vgs_floor) / v_knee));
        I(VHV, g) <+ i_hon * s_hon * hold;
        I(VHV, cs) <+ i_hon * s_hon * (1 - hold);

        // reset and hold-off pull g, with their pushes into the island
        // The hold-off pull is a plain current, which the latch returns from cs.
        pull = i_reset * s_rst * tanh(vgs / 0.1) + i_hoff * s_hoff;
        I(g, VSS) <+ pull;
        I(VHV, cs) <+ pull;

        // latch holds g on cs once low or while hold-off is asserted, and lets go for a set pulse
        unlatch = 0.5 * (1 + tanh((vgs - vgs_latch) / 0.2));
        latch = (1 - s_set) * (1 - unlatch * (1 - s_hoff));
        I(g, cs) <+ latch * i_latch * tanh(vgs * g_latch / i_latch);

        // gate capacitances
        I(g, cs) <+ c_gate * ddt(vgs);
        I(g, VSS) <+ c_couple * ddt(V(g, VSS));
        I(XDCR, g) <+ c_ov_xdcr * ddt(V(XDCR, g));
        I(BUS, g) <+ c_ov_bus * ddt(V(BUS, g));

        // droop
        I(g, cs) <+ (c_gate + c_couple + c_ov_xdcr + c_ov_bus) / tau_droop * vgs;

        // off-state capacitances and drain junction leakage
        I(XDCR, cs) <+ c_xdcr * ddt(V(XDCR, cs));
        I(BUS, cs) <+ c_bus * ddt(V(BUS, cs));
        I(cs, VSS) <+ c_cs * ddt(V(cs, VSS));
        I(XDCR, VSS) <+ c_xdcr_vss * ddt(V(XDCR, VSS));
        I(BUS, VSS) <+ c_bus_vss * ddt(V(BUS, VSS));
        I(XDCR, cs) <+ g_junction * V(XDCR, cs);
        I(BUS, cs) <+ g_junction * V(BUS, cs);

        // restore of cs from the bus while a set pulse runs, ahead of the channels
        I(BUS, cs) <+ g_restore * s_set * V(BUS, cs);

        // CS tie through its limiter, which conducts only while XDCR stands a threshold above cs
        I(BUS, cs) <+ V(BUS, cs) / r_tie * 0.5 * (1 + tanh((V(XDCR, cs) - v_limit) / 0.1));
        I(cs, VSS) <+ c_tie * ddt(V(cs, VSS));

        // element keeper, two halves with the bars' capacitance between them
        I(BUS, keep) <+ V(BUS, keep) / (0.5 * r_keep);
        I(keep, XDCR) <+ V(keep, XDCR) / (0.5 * r_keep);
        I(keep, VSS) <+ c_keep * ddt(V(keep, VSS));
    end
endmodule
