module heastep_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       FORCE_HIGH,
    input  logic [8:1] DH,
    input  logic [8:1] DL,
    input  logic       B9,
    output logic       SAMPLE,
    output logic       EN_LOW,
    output logic       EN_HIGH,
    output logic       STROBE_EN,
    output logic [9:1] STEP,
    output logic [9:1] B,
    output logic [7:0] D,
    output logic       DONE
);

    localparam int LAST_PHASE = 9;
    localparam int FIRST_HIGH_GAIN = 6;

    // phase 10 is the park state: switch open, preamplifier off, array in its tracking state
    localparam logic [3:0] PARK = 4'd10;

    logic [3:0] phase;
    logic       warm;

    // D = 127 + sum of (DH_k - DL_k) J_k/2 + B9, J_k/2 = 62, 32, 16, 8, 4, 2, 2, 1. Near balance a
    // step can set both halves of its capacitor or neither, and that capacitor then has not moved.
    // The J_k/2 sum to 127, so D is also the sum of J_k/2 over the high halves that are set and
    // the low halves that are not (kept): each capacitor counts 0, 1 or 2 halves. The halves are
    // added as words by bit position rather than one after the other, because they arrive late
    // in the cycle and a chain of adders misses the slow library's setup time.
    function automatic logic [7:0] corrected(input logic [8:1] high, input logic [8:1] low, input logic last);
        logic [8:1] kept, one, both;
        kept = ~low;
        one = high ^ kept;
        both = high & kept;
        return {1'b0, both[1], {4{high[1] | kept[1]}}, one[1], 1'b0}   // capacitor 1: 62 or 124
             + {2'b0, high[2], high[3], high[4], high[5], high[6], high[8]}
             + {2'b0, kept[2], kept[3], kept[4], kept[5], kept[6], kept[8]}
             + {5'b0, both[7], one[7], last};                         // capacitor 7: 2 or 4
    endfunction

    logic [3:0] next_phase;
    assign next_phase = (phase == PARK || phase == 4'(LAST_PHASE)) ? 4'd0 : phase + 4'd1;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            phase     <= PARK;
            warm      <= 1'b0;
            SAMPLE    <= 1'b0;
            EN_LOW    <= 1'b0;
            EN_HIGH   <= 1'b0;
            STROBE_EN <= 1'b0;
            STEP      <= '0;
            B         <= '0;
            D         <= '0;
            DONE      <= 1'b0;
        end else if (!EN) begin
            phase     <= PARK;
            warm      <= 1'b0;
            SAMPLE    <= 1'b0;
            EN_LOW    <= 1'b0;
            EN_HIGH   <= 1'b0;
            STROBE_EN <= 1'b0;
            STEP      <= '0;
            DONE      <= 1'b0;
        end else begin
            phase <= next_phase;
            DONE  <= 1'b0;

            // the step now starting, whose capacitor the core's steering sets
            for (int k = 1; k <= LAST_PHASE; k++)
                STEP[k] <= next_phase == 4'(k);

            if (next_phase == 4'd0) begin
                SAMPLE    <= 1'b1;
                STROBE_EN <= 1'b0;
                EN_LOW    <= 1'b0;
                EN_HIGH   <= 1'b0;
                // the core holds the halves and B9 until STROBE_EN falls after this edge
                if (phase == 4'(LAST_PHASE)) begin
                    B    <= {B9, DH};
                    D    <= corrected(DH, DL, B9);
                    DONE <= warm;
                    warm <= 1'b1;
                end
            end else begin
                SAMPLE    <= 1'b0;
                STROBE_EN <= 1'b1;
                EN_LOW    <= 1'b1;
                EN_HIGH   <= FORCE_HIGH || next_phase >= 4'(FIRST_HIGH_GAIN);
            end
        end
    end

endmodule
