// bhira-mux pulse sequencer

module bhira_sequencer #(
    parameter int SET_CYCLES = 9,
    parameter int RST_CYCLES = 2
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic SEL,
    input  logic MODE,
    output logic SET,
    output logic RST,
    output logic HON,
    output logic HOFF
);

    localparam int LONGEST = (SET_CYCLES > RST_CYCLES) ? SET_CYCLES : RST_CYCLES;
    localparam int COUNT_BITS = (LONGEST > 2) ? $clog2(LONGEST) : 1;

    typedef enum logic [1:0] {
        HOLD  = 2'd0,
        GAP   = 2'd1,
        PULSE = 2'd2
    } phase_t;

    logic [1:0] reset_sync;
    logic reset_n;
    logic sel_q;
    logic mode_q;

    phase_t phase, phase_next;
    logic direction, direction_next;
    logic latch_on, latch_on_next;
    logic complete, complete_next;
    logic [COUNT_BITS-1:0] count, count_next;

    // Release reset synchronously
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // Sample the pins
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            sel_q  <= 1'b0;
            mode_q <= 1'b0;
        end else begin
            sel_q  <= SEL;
            mode_q <= MODE;
        end
    end

    // Next phase
    // A select that reverts during the idle cycle returns to HOLD only if the
    // last pulse ran its full length. A cut pulse is repeated in full instead.
    always_comb begin
        phase_next     = phase;
        direction_next = direction;
        latch_on_next  = latch_on;
        complete_next  = complete;
        count_next     = count;

        case (phase)
            HOLD: begin
                if (sel_q != latch_on) begin
                    phase_next     = GAP;
                    direction_next = sel_q;
                end
            end

            GAP: begin
                if (sel_q == direction || !complete) begin
                    phase_next     = PULSE;
                    direction_next = sel_q;
                    latch_on_next  = sel_q;
                    complete_next  = 1'b0;
                    count_next     = sel_q ? COUNT_BITS'(SET_CYCLES - 1)
                                           : COUNT_BITS'(RST_CYCLES - 1);
                end else begin
                    phase_next = HOLD;
                end
            end

            PULSE: begin
                if (sel_q != direction) begin
                    phase_next     = GAP;
                    direction_next = sel_q;
                end else if (count == '0) begin
                    phase_next    = HOLD;
                    complete_next = 1'b1;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            default: begin
                phase_next = PULSE;
            end
        endcase
    end

    // Register state
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= PULSE;
            direction <= 1'b0;
            latch_on  <= 1'b0;
            complete  <= 1'b0;
            count     <= COUNT_BITS'(RST_CYCLES - 1);
        end else begin
            phase     <= phase_next;
            direction <= direction_next;
            latch_on  <= latch_on_next;
            complete  <= complete_next;
            count     <= count_next;
        end
    end

    // Register outputs
    // Drive every output from a flip-flop, because the driver turns any
    // glitch into pulse current.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            SET  <= 1'b0;
            RST  <= 1'b1;
            HON  <= 1'b0;
            HOFF <= 1'b0;
        end else begin
            SET  <= (phase_next == PULSE) &&  direction_next;
            RST  <= (phase_next == PULSE) && !direction_next;
            HON  <= (phase_next == HOLD) && mode_q &&  latch_on_next;
            HOFF <= (phase_next == HOLD) && mode_q && !latch_on_next;
        end
    end

endmodule
