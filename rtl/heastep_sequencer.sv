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

    // J_k/2, the move of one half of capacitor k; the eight sum to 127
    function automatic logic [7:0] half_weight(input int k);
        case (k)
            1:       return 8'd62;
            2:       return 8'd32;
            3:       return 8'd16;
            4:       return 8'd8;
            5:       return 8'd4;
            6, 7:    return 8'd2;
            default: return 8'd1;
        endcase
    endfunction

    // D = 127 + sum of (DH_k - DL_k) J_k/2 + B9, the array's own move. Near balance a step can
    // set both halves of its capacitor or neither, and that capacitor then has not moved.
    // The sum always lies in 0..255, so the 8-bit wrap of the partial sums is harmless.
    function automatic logic [7:0] corrected(input logic [8:1] high, input logic [8:1] low, input logic last);
        logic [7:0] sum;
        sum = 8'd127;
        for (int k = 1; k <= 8; k++) begin
            if (high[k]) sum = sum + half_weight(k);
            if (low[k])  sum = sum - half_weight(k);
        end
        // B9 is set in the last half cycle, so it enters last
        return sum + 8'(last);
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
