`timescale 1ns / 1ps

module tb_heastep_sequencer;


    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       force_high = 1'b0;
    logic       sample, en_low, en_high, strobe_en, done;
    logic [9:1] step;
    logic [9:1] b;
    logic [7:0] d;

    // the core's steering: the decision of the announced step sets its half at once, and the
    // halves and B9 are held until the strobe enable falls
    logic [8:1] dh = '0, dl = '0;
    logic       b9 = 1'b0;
    logic [9:1] captured = '0;

    // Near balance the model comparator can tie in the step tie_step: both of its pulses set their
    // halves, or neither does, and the array does not move.
    localparam int CLEAN = 0;
    localparam int BOTH = 1;
    localparam int NEITHER = 2;
    localparam real TIE_BAND = 0.5;
    real tie_bases [4] = '{-90.4, -20.7, 33.2, 101.6};
    int tie_mode = CLEAN;
    int tie_step = 0;
    int ties [BOTH:NEITHER][1:8];

    int passed = 0;
    int failed = 0;
    real x = 0.0;

    heastep_sequencer dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .FORCE_HIGH(force_high), .DH(dh), .DL(dl), .B9(b9),
        .SAMPLE(sample), .EN_LOW(en_low), .EN_HIGH(en_high), .STROBE_EN(strobe_en),
        .STEP(step), .B(b), .D(d), .DONE(done)
    );

    always #5 clk = ~clk;

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    function automatic int weight(input int k);
        case (k)
            1: return 124;
            2: return 64;
            3: return 32;
            4: return 16;
            5: return 8;
            6, 7: return 4;
            8: return 2;
            default: return 1;
        endcase
    endfunction

    // the edge that ends phase 0 (SAMPLE still high before it)
    task automatic end_of_track();
        forever begin
            @(posedge clk);
            if (sample) break;
        end
    endtask

    // the array's level in LSB above VCMP, from the halves that have moved
    function automatic real level();
        real sum = 0.0;
        for (int k = 1; k <= 8; k++) begin
            if (dh[k]) sum += weight(k) / 2.0;
            if (dl[k]) sum -= weight(k) / 2.0;
        end
        return sum;
    endfunction

    // level that step k compares against on the path of a clean conversion of x0
    function automatic real clean_level(real x0, int k);
        real sum = 0.0;
        for (int j = 1; j < k; j++) sum += (x0 > sum ? 1.0 : -1.0) * weight(j) / 2.0;
        return sum;
    endfunction

    // model comparator and core: the decision at the falling edge sets the announced step's
    // half at once, and the halves return to tracking once the strobe enable falls
    bit decision, tie;
    real residue;
    always @(negedge clk) begin
        if (strobe_en) begin
            residue = x - level();
            decision = residue > 0.0;
            for (int k = 1; k <= 8; k++)
                if (step[k]) begin
                    tie = tie_mode != CLEAN && k == tie_step && residue > -TIE_BAND && residue < TIE_BAND;
                    if (tie) ties[tie_mode][k]++;
                    dh[k] <= tie ? tie_mode == BOTH : decision;
                    dl[k] <= tie ? tie_mode == BOTH : !decision;
                end
            if (step[9]) begin
                b9 <= decision;
                captured = {decision, dh};
            end
        end
    end

    always @(negedge strobe_en) begin
        dh <= '0;
        dl <= '0;
        b9 <= 1'b0;
    end

    function automatic string tie_name(input int mode);
        if (mode == BOTH) return "both halves";
        return "neither half";
    endfunction

    // DONE, the code, and B as the halves and B9 stood at the edge that ended step 9
    task automatic check_code(input int expected, input string what);
        check(done && d == expected && b === captured,
              $sformatf("%s: DONE %b D %0d B %b, expected D %0d B %b", what, done, d, b, expected, captured));
    endtask

    // outputs are never unknown once reset has been applied
    always @(posedge clk) begin
        #1;
        if (rst_n !== 1'bx && $time > 2) begin
            // reduction XOR, because $isunknown of a concatenation can read 1 for known values in Icarus 13
            if ((^{sample, en_low, en_high, strobe_en, step, b, d, done}) === 1'bx) begin
                failed++;
                $display("FAIL at %0t: unknown output %b %b %b %b %b %b %b %b", $time, sample, en_low, en_high, strobe_en, step, b, d, done);
                $fatal(1, "unknown output after reset");
            end
        end
    end

    // phase outputs, every cycle
    int phase_count = -1;
    always @(posedge clk) begin
        #1;
        if (rst_n && en) begin
            if (sample) begin
                check(!strobe_en && !en_low && !en_high && step == 0, "phase 0 outputs");
                phase_count = 0;
            end else if (phase_count >= 0 && phase_count < 9) begin
                phase_count++;
                check(strobe_en && en_low, "compare phase enables");
                check(en_high == (force_high || phase_count >= 6), $sformatf("gain of step %0d", phase_count));
                check(step == 9'(1 << (phase_count - 1)), $sformatf("step %0d announced as %b", phase_count, step));
            end
        end
        if (!rst_n || !en) begin
            check(!sample && !strobe_en && !en_low && !en_high && step == 0 && !done, "parked outputs");
            phase_count = -1;
        end
    end

    initial begin
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        check(!sample, "parked with SAMPLE low while EN is low");
        #2 en = 1'b1;

        // warm-up conversion reports nothing, the next ones report their codes
        x = 0.3;
        end_of_track();
        end_of_track();
        check(!done, "warm-up conversion reported DONE");
        repeat (9) @(posedge clk);
        #1 check(done, "first conversion after the warm-up reports DONE");
        check_code(128, "x=0.3");

        for (real value = -127.65; value < 128.0; value += 3.7) begin
            x = value;
            repeat (10) @(posedge clk);
            #1 check_code($floor(value) + 128, $sformatf("x=%0.2f", value));
        end

        force_high = 1'b1;
        x = -45.6;
        repeat (20) @(posedge clk);
        #1 check_code($floor(-45.6) + 128, "x=-45.6 with FORCE_HIGH");
        force_high = 1'b0;

        // EN low parks at once; the first conversion afterwards is a warm-up again
        @(negedge clk) en = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk) en = 1'b1;
        x = 77.2;
        end_of_track();
        repeat (9) @(posedge clk);
        #1 check(!done, "warm-up after EN reported DONE");
        repeat (10) @(posedge clk);
        #1 check_code(205, "x=77.2 after re-enable");

        // reset in the middle of a conversion parks as well
        repeat (4) @(posedge clk);
        #2 rst_n = 1'b0;
        #1 check(!sample && !strobe_en && step == 0 && !done && d == 0, "reset parks");
        #20 rst_n = 1'b1;
        x = -3.4;
        end_of_track();
        repeat (19) @(posedge clk);
        #1 check_code(124, "x=-3.4 after reset");

        // ties near the level of every step, reached on the paths of several inputs; the code
        // counts the array's own move, so it stays that of x
        foreach (ties[mode, k]) ties[mode][k] = 0;
        for (int mode = BOTH; mode <= NEITHER; mode++)
            for (int k = 1; k <= 8; k++)
                foreach (tie_bases[i])
                    for (int side = -1; side <= 1; side += 2) begin
                        tie_mode = mode;
                        tie_step = k;
                        x = clean_level(tie_bases[i], k) + side * 0.3;
                        repeat (10) @(posedge clk);
                        #1 check_code($floor(x) + 128, $sformatf("x=%0.2f, %s in step %0d", x, tie_name(mode), k));
                    end
        tie_mode = CLEAN;
        foreach (ties[mode, k])
            check(ties[mode][k] > 0, $sformatf("no conversion tied with %s in step %0d", tie_name(mode), k));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "time-out");
    end

endmodule
