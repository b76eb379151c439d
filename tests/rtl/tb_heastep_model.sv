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
    logic [9:1] decision = 'x;
    logic       sample, en_low, en_high, strobe_en, done;
    logic [9:1] step;
    logic [9:1] b;
    logic [7:0] d;

    heastep_sequencer dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .FORCE_HIGH(force_high), .DECISION(decision),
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

    // conversions in order: one warm-up, the 512 patterns, the random conversions
    logic [9:1] record_bits [$];
    logic [7:0] record_code [$];
    int record_force [$];
    int record_force_at [$];
    int record_event [$];
    int record_fall [$];
    int record_rise [$];
    int random_count = 0;

    task automatic add_record(input logic [9:1] bits, input logic [7:0] code, input int force_level,
                              input int force_at, input int kind, input int fall, input int rise);
        record_bits.push_back(bits);
        record_code.push_back(code);
        record_force.push_back(force_level);
        record_force_at.push_back(force_at);
        record_event.push_back(kind);
        record_fall.push_back(fall);
        record_rise.push_back(rise);
    endtask

    task automatic load(input string path, input bit timed, output int count);
        int fd, fields, force_level, force_at, kind, fall, rise;
        logic [9:1] bits;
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
                    if (timed)
                        fields = $sscanf(line, "%h %h %d %d %d %d %d", bits, code, force_level, force_at, kind, fall, rise);
                    else
                        fields = $sscanf(line, "%h %h", bits, code);
                    if (fields != (timed ? 7 : 2) || unknown({bits, code})) begin
                        check(0, {path, ": garbled line ", line});
                    end else begin
                        add_record(bits, code, force_level, force_at, kind, fall, rise);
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
    logic [9:1] bits_now = '0;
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
        if (record < record_bits.size()) begin
            bits_now = record_bits[record];
            code_now = record_code[record];
            -> started;
        end else begin
            finished = 1'b1;
            bits_now = '0;
            code_now = '0;
        end
    endtask

    task automatic advance();
        expected_done = 1'b0;
        compare_code = 1'b0;
        if (phase == PARK || phase == 9) begin
            if (phase == 9) begin
                expected_done = warm;
                compare_code = warm;
                expected_b = bits_now;
                expected_d = code_now;
                done_record = record;
                if (!warm) warm_ups++;
                else if (record >= 1 && record <= PATTERNS) pattern_codes++;
                else if (record > PATTERNS) random_codes++;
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

    // the core's steering: each step's decision is held from just after its falling edge, and the
    // held decisions are cleared once the conversion has ended; a bit not yet decided is unknown,
    // so a read at any other time than the edge that ends step 9 shows as X
    always @(negedge clk) begin
        #1;
        if (phase >= 1 && phase <= 9) decision[phase] = bits_now[phase];
    end

    always @(posedge clk) begin
        #1;
        if (phase == 0 || phase == PARK) decision = 'x;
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
            check(d === expected_d, $sformatf("%s: B %b gives D %0d, expected %0d", source, b, d, expected_d));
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
        int count;
        bit seen [PATTERNS];
        bit complete;

        $timeformat(-9, 3, " ns", 0);
        if (!$value$plusargs("cases=%s", folder)) folder = "tests/cases/logic";

        load({folder, "/patterns.txt"}, 1'b0, count);
        complete = count == PATTERNS;
        foreach (seen[i]) seen[i] = 1'b0;
        for (int i = 0; i < count; i++) seen[record_bits[i]] = 1'b1;
        foreach (seen[i]) complete &= seen[i];
        check(complete, $sformatf("patterns.txt holds %0d lines, not each of the %0d patterns once", count, PATTERNS));
        if (count > 0) begin
            record_bits.push_front(record_bits[count - 1]);
            record_code.push_front(record_code[count - 1]);
            record_force.push_front(NO_FORCE);
            record_force_at.push_front(0);
            record_event.push_front(0);
            record_fall.push_front(0);
            record_rise.push_front(0);
        end
        load({folder, "/random.txt"}, 1'b1, random_count);
        check(random_count > 0, "random.txt holds no conversion");
        cycle_limit = 20 * record_bits.size() + 100;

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
        check(random_codes > 0, "no random conversion reached DONE");
        check(warm_ups > 1, "no warm-up conversion after an interruption");
        check(stopped_by_enable > 0, "no conversion was stopped by EN");
        check(stopped_by_reset > 0, "no conversion was stopped by RST_N");
        check(forced_conversions > 0, "no conversion ran with FORCE_HIGH on all nine steps");
        $display("tb_heastep_model: %0d patterns and %0d of %0d random conversions reached DONE, %0d warm-ups, %0d stopped by EN, %0d by RST_N, %0d with FORCE_HIGH on all nine steps",
                 pattern_codes, random_codes, random_count, warm_ups, stopped_by_enable, stopped_by_reset, forced_conversions);
        summary();
    end

endmodule
