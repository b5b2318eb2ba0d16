// bhira_sequencer testbench

`timescale 1ns / 1ps

module bhira_sequencer_tb;

    localparam int SET_CYCLES = 9;
    localparam int RST_CYCLES = 2;
    localparam int RANDOM_CYCLES = 20000;
    localparam int SEED = 20240611;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic SEL = 1'b0;
    logic MODE = 1'b0;
    logic SET, RST, HON, HOFF;

    int failures = 0;
    int reset_unknowns = 0;
    int samples = 0;
    int set_pulses = 0;
    int rst_pulses = 0;

`ifdef GATE_LEVEL
    bhira_sequencer dut (.*);
`else
    bhira_sequencer #(.SET_CYCLES(SET_CYCLES), .RST_CYCLES(RST_CYCLES)) dut (.*);
`endif

    always #10 CLK = ~CLK;

    // Report a failure
    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ns: %s (SET %b RST %b HON %b HOFF %b)",
                     $time, message, SET, RST, HON, HOFF);
    endtask

    // Pin history, sampled on every rising edge
    logic sel_at [0:3];
    logic mode_at [0:1];
    int sel_stable = 0;
    int released = 0;
    logic reset_seen = 1'b0;

    always @(posedge CLK) begin
        if (sel_at[0] === SEL) sel_stable++;
        else                   sel_stable = 0;
        sel_at[3] <= sel_at[2];
        sel_at[2] <= sel_at[1];
        sel_at[1] <= sel_at[0];
        sel_at[0] <= SEL;
        mode_at[1] <= mode_at[0];
        mode_at[0] <= MODE;
        if (RST_N) released++;
        else       released = 0;
    end

    // Reference state of the latch
    // A pulse cut short leaves the latch state unknown until the next full one.
    logic latched_on = 1'b0;
    logic intact = 1'b0;
    logic prev_set = 1'b0, prev_rst = 1'b0, prev_hon = 1'b0, prev_hoff = 1'b0;
    logic reset_pulse = 1'b0;
    int set_length = 0;
    int rst_length = 0;

    // Check the outputs 5 ns after every rising edge
    always @(posedge CLK) begin
        #5;
        samples++;

        // Count unknown outputs
        if (!RST_N) reset_seen = 1'b1;
        if (reset_seen && ^{SET, RST, HON, HOFF} === 1'bx) begin
            reset_unknowns++;
            fail("unknown output after reset");
        end

        // Reset
        if (!RST_N) begin
            if (!(RST === 1'b1 && SET === 1'b0 && HON === 1'b0 && HOFF === 1'b0))
                fail("outputs wrong while RST_N is low");
            reset_pulse = 1'b1;
        end

        // Exclusive outputs
        if (SET && RST) fail("SET and RST together");
        if (HON && HOFF) fail("HON and HOFF together");
        if ((SET || RST) && (HON || HOFF)) fail("hold current during a pulse");

        // Idle cycle between opposite pulses
        // An asserted RST_N is exempt, because it sets RST at once.
        if (SET && prev_rst) fail("SET follows RST without an idle cycle");
        if (RST && prev_set && RST_N) fail("RST follows SET without an idle cycle");

        // Hold dropped the cycle before a pulse
        if ((SET && !prev_set) || (RST && !prev_rst && RST_N)) begin
            if (prev_hon || prev_hoff) fail("hold not dropped before a pulse");
        end

        // Pulse direction follows the sampled select
        if (SET && !prev_set && sel_at[1] !== 1'b1) fail("SET without a select");
        if (RST && !prev_rst && RST_N && released > 1 && sel_at[1] !== 1'b0)
            fail("RST without a deselect");

        // Pulse lengths
        if (SET) set_length++;
        if (!SET && prev_set) begin
            set_pulses++;
            if (set_length == SET_CYCLES) begin
                latched_on = 1'b1;
                intact = 1'b1;
            end else begin
                intact = 1'b0;
                if (set_length > SET_CYCLES) fail($sformatf("SET lasted %0d cycles", set_length));
                else if (sel_at[1] !== 1'b0 && RST_N)
                    fail($sformatf("SET cut to %0d cycles", set_length));
            end
            set_length = 0;
        end
        if (RST) rst_length++;
        if (!RST && prev_rst) begin
            rst_pulses++;
            if (reset_pulse) begin
                latched_on = 1'b0;
                intact = 1'b1;
                if (released < 3) fail("RST ended before the reset was released");
            end else if (rst_length == RST_CYCLES) begin
                latched_on = 1'b0;
                intact = 1'b1;
            end else begin
                intact = 1'b0;
                if (rst_length > RST_CYCLES) fail($sformatf("RST lasted %0d cycles", rst_length));
                else if (sel_at[1] !== 1'b1) fail($sformatf("RST cut to %0d cycles", rst_length));
            end
            rst_length = 0;
            reset_pulse = 1'b0;
        end

        // Select and deselect latency
        if (RST_N && released > 4 && sel_at[2] !== sel_at[3] && sel_at[1] === sel_at[2]
                && sel_at[0] === sel_at[2]) begin
            if (sel_at[2] && !SET && !(intact && latched_on))
                fail("select waited more than three cycles");
            if (!sel_at[2] && !RST && !(intact && !latched_on))
                fail("deselect waited more than three cycles");
        end

        // Steady state after a stable select
        if (RST_N && released > SET_CYCLES + 6 && sel_stable > SET_CYCLES + 4) begin
            if (!intact || latched_on !== sel_at[0]) fail("latch state does not follow SEL");
            if (HON !== (sel_at[0] && mode_at[1])) fail("HON wrong in steady state");
            if (HOFF !== (!sel_at[0] && mode_at[1])) fail("HOFF wrong in steady state");
        end

        prev_set = SET;
        prev_rst = RST;
        prev_hon = HON;
        prev_hoff = HOFF;
    end

    // Draw from a seeded xorshift generator
    // Both simulators then see exactly the same pin sequence.
    logic [31:0] random_state = SEED;

    function automatic int random_below(input int limit);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return int'(random_state % limit);
    endfunction

    // Drive the pins between edges
    task automatic wait_cycles(input int count);
        repeat (count) @(negedge CLK);
    endtask

    task automatic drive(input logic sel, input logic mode);
        @(negedge CLK);
        SEL = sel;
        MODE = mode;
    endtask

    // Check the asynchronous reset
    task automatic assert_reset();
        @(posedge CLK);
        #12;
        RST_N = 1'b0;
        #5;
        if (!(RST === 1'b1 && SET === 1'b0 && HON === 1'b0 && HOFF === 1'b0))
            fail("RST_N did not act asynchronously");
    endtask

    task automatic release_reset();
        @(negedge CLK);
        RST_N = 1'b1;
    endtask

    // Count RST cycles after RST_N rises with SEL low
    // The first edge after the release still falls inside the synchroniser.
    task automatic check_release_pulse();
        int high = 0;
        release_reset();
        repeat (3 + RST_CYCLES + 2) begin
            @(posedge CLK);
            #5;
            if (RST) high++;
        end
        if (high != 1 + RST_CYCLES)
            fail($sformatf("RST high for %0d cycles after release, expected %0d",
                           high, 1 + RST_CYCLES));
    endtask

    initial begin
        int interval;
        logic short_gap, sel, mode;

        foreach (sel_at[i]) sel_at[i] = 1'b0;
        foreach (mode_at[i]) mode_at[i] = 1'b0;

        $display("bhira_sequencer_tb: SET_CYCLES %0d RST_CYCLES %0d seed %0d",
                 SET_CYCLES, RST_CYCLES, SEED);

        // Reset and release
        $display("reset and release");
        MODE = 1'b1;
        wait_cycles(4);
        check_release_pulse();
        wait_cycles(10);

        // Select and deselect in static mode
        $display("select and deselect, static mode");
        drive(1'b1, 1'b1);
        wait_cycles(30);
        drive(1'b0, 1'b1);
        wait_cycles(30);

        // Select and deselect in dynamic mode
        $display("select and deselect, dynamic mode");
        drive(1'b1, 1'b0);
        wait_cycles(30);
        drive(1'b0, 1'b0);
        wait_cycles(30);

        // Reselect after SEL is low for 1 to 6 cycles
        $display("reselect after 1 to 6 cycles low");
        for (int low = 1; low <= 6; low++) begin
            drive(1'b1, 1'b1);
            wait_cycles(30);
            drive(1'b0, 1'b1);
            wait_cycles(low - 1);
            drive(1'b1, 1'b1);
            wait_cycles(30);
            drive(1'b0, 1'b1);
            wait_cycles(30);
        end

        // Deselect during SET
        $display("deselect during SET");
        for (int high = 1; high <= SET_CYCLES + 2; high++) begin
            drive(1'b1, 1'b1);
            wait_cycles(high - 1);
            drive(1'b0, 1'b1);
            wait_cycles(30);
        end

        // Reset during SET and during static on
        $display("reset during SET and during static on");
        drive(1'b1, 1'b1);
        wait_cycles(4);
        assert_reset();
        wait_cycles(5);
        release_reset();
        wait_cycles(40);
        assert_reset();
        wait_cycles(5);
        drive(1'b0, 1'b1);
        check_release_pulse();
        wait_cycles(30);

        // Random pins with a fixed seed
        $display("random pins for %0d cycles", RANDOM_CYCLES);
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle += interval) begin
            short_gap = random_below(3) == 0;
            interval = 1 + (short_gap ? random_below(4) : random_below(30));
            sel = random_below(2) == 1;
            mode = random_below(8) != 0;
            drive(sel, mode);
            wait_cycles(interval - 1);
        end
        drive(1'b0, 1'b1);
        wait_cycles(40);

        $display("%0d samples, %0d SET pulses, %0d RST pulses", samples, set_pulses, rst_pulses);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "bhira_sequencer_tb failed");
        $finish;
    end

endmodule
