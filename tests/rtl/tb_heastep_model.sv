`timescale 1ns / 1ps

module tb_heastep_model;

    localparam int PARK = 10;
    localparam int PATTERNS = 512;
    localparam int NO_FORCE = -1;
    localparam int ENABLE_LOW = 1;
    localparam int RESET = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       force_high;
    logic [8:1] dh = 'x, dl = 'x;
    logic       b9 = 'x;
    logic       sample, en_low, en_high, strobe_en, done;
    logic [9:1] step;
    logic [9:1] b;
    logic [7:0] d;

    heastep_sequencer dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .FORCE_HIGH(force_high), .DH(dh), .DL(dl), .B9(b9),
        .SAMPLE(sample), .EN_LOW(en_low), .EN_HIGH(en_high), .STROBE_EN(strobe_en),
        .STEP(step), .B(b), .D(d), .DONE(done)
    );

    always #5 clk = ~clk;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // $isunknown of a concatenation can read 1 for known values in Icarus 13, so the outputs
    // are tested through their reduction XOR, which is X for any X or Z bit
    function automatic bit unknown(input logic [63:0] value);
        return ^value === 1'bx;
    endfunction

    task automatic summary();
        if (checks == 0) begin
            failures++;
            $display("FAIL: no check ran");
        end
        $display("tb_heastep_model: %0d checks, %0d failures", checks, failures);
        if (failures != 0) $fatal(1, "model bench failed");
        $finish;
    endtask

    // conversions in order: one warm-up, the 512 patterns, the split steps, the random conversions
    logic [8:1] record_high [$];
    logic [8:1] record_low [$];
    logic       record_last [$];
    logic [7:0] record_code [$];
    int record_force [$];
    int record_force_at [$];
    int record_event [$];
    int record_fall [$];
    int record_rise [$];
    int pattern_count = 0;
    int split_count = 0;
    int random_count = 0;

    task automatic add_record(input logic [8:1] high, input logic [8:1] low, input logic last, input logic [7:0] code,
                              input int force_level, input int force_at, input int kind, input int fall, input int rise);
        record_high.push_back(high);
        record_low.push_back(low);
        record_last.push_back(last);
        record_code.push_back(code);
        record_force.push_back(force_level);
        record_force_at.push_back(force_at);
        record_event.push_back(kind);
        record_fall.push_back(fall);
        record_rise.push_back(rise);
    endtask

    task automatic load(input string path, input bit timed, output int count);
        int fd, fields, last, force_level, force_at, kind, fall, rise;
        logic [8:1] high, low;
        logic [7:0] code;
        string line;
        count = 0;
        fd = $fopen(path, "r");
        if (fd == 0) check(0, {"cannot open ", path});
        else begin
            while ($fgets(line, fd)) begin
                if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
                if (line.len() > 0 && line[0] != "#") begin
                    force_level = NO_FORCE;
                    force_at = 0;
                    kind = 0;
                    fall = 0;
                    rise = 0;
                    last = -1;
                    if (timed)
                        fields = $sscanf(line, "%h %h %d %h %d %d %d %d %d", high, low, last, code,
                                         force_level, force_at, kind, fall, rise);
                    else
                        fields = $sscanf(line, "%h %h %d %h", high, low, last, code);
                    if (fields != (timed ? 9 : 4) || unknown({high, low, code}) || !(last == 0 || last == 1)) begin
                        check(0, {path, ": garbled line ", line});
                    end else begin
                        add_record(high, low, last[0], code, force_level, force_at, kind, fall, rise);
                        count++;
                    end
                end
            end
            $fclose(fd);
        end
    endtask

    // reference: phase, warm-up and the outputs that the specification gives for each cycle
    int phase = PARK;
    bit warm = 1'b0;
    int record = -1;
    int done_record = -1;
    bit finished = 1'b0;
    logic [8:1] high_now = '0, low_now = '0;
    logic       last_now = 1'b0;
    logic [7:0] code_now = '0;
    event started;

    logic       expected_sample = 1'b0, expected_strobe = 1'b0, expected_low = 1'b0, expected_high = 1'b0;
    logic       expected_done = 1'b0;
    logic [9:1] expected_step = '0;
    logic [9:1] expected_b = '0;
    logic [7:0] expected_d = '0;
    bit         compare_code = 1'b0;

    int forced_steps = 0;
    int pattern_codes = 0;
    int split_codes = 0;
    int random_codes = 0;
    int warm_ups = 0;
    int stopped_by_enable = 0;
    int stopped_by_reset = 0;
    int forced_conversions = 0;
    bit force_busy = 1'b0;
    bit event_busy = 1'b0;

    task automatic park(input bit by_reset);
        if (phase != PARK && !finished) begin
            if (by_reset) stopped_by_reset++;
            else stopped_by_enable++;
        end
        phase = PARK;
        warm = 1'b0;
        {expected_sample, expected_strobe, expected_low, expected_high, expected_done} = '0;
        expected_step = '0;
        compare_code = by_reset;
        if (by_reset) begin
            expected_b = '0;
            expected_d = '0;
        end
    endtask

    task automatic next_record();
        if (force_busy || event_busy)
            check(0, $sformatf("record %0d starts while an input change of record %0d is pending", record + 1, record));
        record++;
        forced_steps = 0;
        if (record < record_code.size()) begin
            high_now = record_high[record];
            low_now = record_low[record];
            last_now = record_last[record];
            code_now = record_code[record];
            -> started;
        end else begin
            finished = 1'b1;
            {high_now, low_now, last_now, code_now} = '0;
        end
    endtask

    task automatic advance();
        expected_done = 1'b0;
        compare_code = 1'b0;
        if (phase == PARK || phase == 9) begin
            if (phase == 9) begin
                expected_done = warm;
                compare_code = warm;
                expected_b = {last_now, high_now};
                expected_d = code_now;
                done_record = record;
                if (!warm) warm_ups++;
                else if (record >= 1 && record <= pattern_count) pattern_codes++;
                else if (record <= pattern_count + split_count) split_codes++;
                else random_codes++;
                if (warm && forced_steps == 9) forced_conversions++;
                warm = 1'b1;
            end
            phase = 0;
            {expected_sample, expected_strobe, expected_low, expected_high} = 4'b1000;
            expected_step = '0;
            next_record();
        end else begin
            phase++;
            {expected_sample, expected_strobe, expected_low} = 3'b011;
            expected_high = force_high === 1'b1 || phase >= 6;
            expected_step = '0;
            expected_step[phase] = 1'b1;
            if (force_high === 1'b1) forced_steps++;
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) park(1'b1);
        else if (!en) park(1'b0);
        else advance();
    end

    // the core's steering: each step sets its halves, or B9, just after its falling edge, and they
    // are held until the conversion has ended; a half not yet set is unknown, so a read at any other
    // time than the edge that ends step 9 shows as X
    always @(negedge clk) begin
        #1;
        if (phase >= 1 && phase <= 8) begin
            dh[phase] = high_now[phase];
            dl[phase] = low_now[phase];
        end
        if (phase == 9) b9 = last_now;
    end

    always @(posedge clk) begin
        #1;
        if (phase == 0 || phase == PARK) begin
            dh = 'x;
            dl = 'x;
            b9 = 1'bx;
        end
    end

    // input changes of the random conversions, timed from the edge that starts their phase 0
    always begin
        @(started);
        if (record_force[record] != NO_FORCE) begin
            force_busy = 1'b1;
            #(record_force_at[record] / 1000.0);
            force_high = record_force[record] != 0;
            force_busy = 1'b0;
        end
    end

    always begin
        int kind, fall, rise;
        @(started);
        kind = record_event[record];
        fall = record_fall[record];
        rise = record_rise[record];
        if (kind == ENABLE_LOW || kind == RESET) begin
            event_busy = 1'b1;
            #(fall / 1000.0);
            if (kind == ENABLE_LOW) en = 1'b0;
            else rst_n = 1'b0;
            #((rise - fall) / 1000.0);
            if (kind == ENABLE_LOW) en = 1'b1;
            else rst_n = 1'b1;
            event_busy = 1'b0;
        end
    end

    // outputs, every cycle
    int cycles = 0;
    int cycle_limit = 0;

    always @(posedge clk) begin
        #1;
        cycles++;
        check(!unknown({sample, en_low, en_high, strobe_en, step, b, d, done}),
              $sformatf("unknown output after the rising edge: SAMPLE %b EN_LOW %b EN_HIGH %b STROBE_EN %b STEP %b B %b D %b DONE %b",
                        sample, en_low, en_high, strobe_en, step, b, d, done));
        check({sample, strobe_en, en_low, en_high} === {expected_sample, expected_strobe, expected_low, expected_high},
              $sformatf("record %0d phase %0d: SAMPLE STROBE_EN EN_LOW EN_HIGH %b%b%b%b, expected %b%b%b%b", record, phase,
                        sample, strobe_en, en_low, en_high, expected_sample, expected_strobe, expected_low, expected_high));
        check(step === expected_step,
              $sformatf("record %0d phase %0d: STEP %b, expected %b", record, phase, step, expected_step));
        check(done === expected_done,
              $sformatf("record %0d phase %0d: DONE %b, expected %b", record, phase, done, expected_done));
        if (compare_code) begin
            string source;
            if (phase == PARK) source = "reset";
            else source = $sformatf("record %0d", done_record);
            check(b === expected_b, $sformatf("%s: B %b, expected %b", source, b, expected_b));
            check(d === expected_d, $sformatf("%s: D %0d, expected %0d", source, d, expected_d));
        end
        if (cycles >= cycle_limit) begin
            check(0, $sformatf("cycle limit of %0d reached at record %0d", cycle_limit, record));
            summary();
        end
    end

    always @(negedge clk) begin
        #2;
        check(!unknown({sample, en_low, en_high, strobe_en, step, b, d, done}),
              $sformatf("unknown output after the falling edge: SAMPLE %b EN_LOW %b EN_HIGH %b STROBE_EN %b STEP %b B %b D %b DONE %b",
                        sample, en_low, en_high, strobe_en, step, b, d, done));
    end

    always @(negedge rst_n) begin
        #0.5;
        check({sample, en_low, en_high, strobe_en, step, b, d, done} === '0,
              $sformatf("outputs after RST_N fell: SAMPLE %b EN_LOW %b EN_HIGH %b STROBE_EN %b STEP %b B %b D %b DONE %b",
                        sample, en_low, en_high, strobe_en, step, b, d, done));
    end

    initial begin
        string folder;
        bit seen [PATTERNS];
        bit complete;

        $timeformat(-9, 3, " ns", 0);
        if (!$value$plusargs("cases=%s", folder)) folder = "tests/cases/logic";

        load({folder, "/patterns.txt"}, 1'b0, pattern_count);
        complete = pattern_count == PATTERNS;
        foreach (seen[i]) seen[i] = 1'b0;
        for (int i = 0; i < pattern_count; i++) begin
            seen[{record_last[i], record_high[i]}] = 1'b1;
            complete &= record_low[i] === ~record_high[i];
        end
        foreach (seen[i]) complete &= seen[i];
        check(complete, $sformatf("patterns.txt holds %0d lines, not each of the %0d patterns once with one half set",
                                  pattern_count, PATTERNS));
        if (pattern_count > 0) begin
            record_high.push_front(record_high[pattern_count - 1]);
            record_low.push_front(record_low[pattern_count - 1]);
            record_last.push_front(record_last[pattern_count - 1]);
            record_code.push_front(record_code[pattern_count - 1]);
            record_force.push_front(NO_FORCE);
            record_force_at.push_front(0);
            record_event.push_front(0);
            record_fall.push_front(0);
            record_rise.push_front(0);
        end
        load({folder, "/split.txt"}, 1'b0, split_count);
        check(split_count > 0, "split.txt holds no conversion");
        load({folder, "/random.txt"}, 1'b1, random_count);
        check(random_count > 0, "random.txt holds no conversion");
        cycle_limit = 20 * record_code.size() + 100;

        // power-up: reset from the first nanosecond with every other input unknown
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #2 en = 1'b0;
        force_high = 1'b0;
        @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #2.5 en = 1'b1;

        wait (finished);
        #2 en = 1'b0;
        repeat (3) @(posedge clk);

        check(pattern_codes == PATTERNS, $sformatf("%0d of the %0d patterns reached DONE", pattern_codes, PATTERNS));
        check(split_codes == split_count, $sformatf("%0d of the %0d split cases reached DONE", split_codes, split_count));
        check(random_codes > 0, "no random conversion reached DONE");
        check(warm_ups > 1, "no warm-up conversion after an interruption");
        check(stopped_by_enable > 0, "no conversion was stopped by EN");
        check(stopped_by_reset > 0, "no conversion was stopped by RST_N");
        check(forced_conversions > 0, "no conversion ran with FORCE_HIGH on all nine steps");
        $display("tb_heastep_model: %0d patterns, %0d split cases and %0d of %0d random conversions reached DONE, %0d warm-ups, %0d stopped by EN, %0d by RST_N, %0d with FORCE_HIGH on all nine steps",
                 pattern_codes, split_codes, random_codes, random_count, warm_ups, stopped_by_enable, stopped_by_reset, forced_conversions);
        summary();
    end

endmodule
