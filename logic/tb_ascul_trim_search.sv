// Self-checking bench of the trim search around a behavioural UVLO

`timescale 1ns / 1ps

module tb_ascul_trim_search;

    localparam int RESET_CYCLES      = 20;
    localparam int SETTLE_CYCLES     = 40;
    localparam int COMPARISON_CYCLES = RESET_CYCLES + SETTLE_CYCLES;
    localparam int PLANNED_CYCLES    = 6 * COMPARISON_CYCLES;
    localparam int HANG_CYCLES       = 2 * PLANNED_CYCLES;

    localparam real CLOCK_NS      = 1000.0;
    localparam real STEP_NS       = 20.0;
    localparam real RISE_DELAY_NS = 100.0;
    localparam real FALL_DELAY_NS = 1000.0;
    // VBAT reaches the compare level 5.2 us after the request on one cell and
    // 8.2 us on two, and the synchroniser adds two cycles, so rises of 30 and
    // 27 us still land inside the 40-cycle settling count.
    localparam real LATE_RISE_ONE_CELL_NS = 30000.0;
    localparam real LATE_RISE_TWO_CELL_NS = 27000.0;
    localparam real SLOW_SLEW     = 0.01;

    localparam int START_PULSE_EVERY = 7;
    localparam int MIDWAY_CYCLE      = 150;
    localparam int REPORT_LIMIT      = 20;
    localparam int CODE_MID          = 16;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       start    = 1'b0;
    logic       uvlo_out = 1'b0;
    logic [4:0] trim;
    logic [1:0] vbat_level;
    logic       busy;
    logic       done;
    logic       fail;

    ascul_trim_search #(
        .RESET_CYCLES (RESET_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .uvlo_out  (uvlo_out),
        .trim      (trim),
        .vbat_level(vbat_level),
        .busy      (busy),
        .done      (done),
        .fail      (fail)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // table
    real   rise_ratio [0:31];
    real   fall_ratio [0:31];
    real   level_v    [0:2];
    int    cells      = 0;
    string case_kind  [$];
    real   case_v16   [$];
    int    case_code  [$];
    int    case_fail  [$];

    // tally
    int failures       = 0;
    int reset_unknowns = 0;
    int cases          = 0;
    bit reset_seen     = 1'b0;

    task automatic read_table(input string path);
        int    fd;
        int    items;
        int    index;
        int    code;
        int    fail_flag;
        real   first;
        real   second;
        string word;
        string kind;
        int    ratio_rows = 0;
        int    level_rows = 0;
        int    cells_rows = 0;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open table %s", path);
        forever begin
            items = $fscanf(fd, "%s", word);
            if (items != 1) break;
            if (word == "ratio") begin
                items = $fscanf(fd, "%d %f %f", index, first, second);
                if (items != 3 || index < 0 || index > 31) $fatal(1, "bad ratio row in %s", path);
                rise_ratio[index] = first;
                fall_ratio[index] = second;
                ratio_rows++;
            end else if (word == "level") begin
                items = $fscanf(fd, "%d %f", index, first);
                if (items != 2 || index < 0 || index > 2) $fatal(1, "bad level row in %s", path);
                level_v[index] = first;
                level_rows++;
            end else if (word == "cells") begin
                items = $fscanf(fd, "%d", cells);
                if (items != 1 || (cells != 1 && cells != 2)) $fatal(1, "bad cells row in %s", path);
                cells_rows++;
            end else if (word == "case") begin
                items = $fscanf(fd, "%s %f %d %d", kind, first, code, fail_flag);
                if (items != 4) $fatal(1, "bad case row in %s", path);
                if (kind != "sweep" && kind != "reach" && kind != "busy_start" &&
                    kind != "reset_midway" && kind != "late_out" && kind != "slow_slew" &&
                    kind != "reset_high")
                    $fatal(1, "unknown case kind %s in %s", kind, path);
                case_kind.push_back(kind);
                case_v16.push_back(first);
                case_code.push_back(code);
                case_fail.push_back(fail_flag);
            end else begin
                $fatal(1, "unknown row %s in %s", word, path);
            end
        end
        $fclose(fd);
        if (ratio_rows != 32 || level_rows != 3 || cells_rows != 1)
            $fatal(1, "%s holds %0d ratio, %0d level and %0d cells rows", path, ratio_rows, level_rows,
                   cells_rows);
    endtask

    // Behavioural UVLO
    real         vbat;
    real         v16;
    real         slew;
    real         tester_slew;
    real         rise_delay_ns = RISE_DELAY_NS;
    logic        tripped       = 1'b0;
    int unsigned trip_changes  = 0;
    real         rise_v;
    real         fall_v;

    function automatic void set_thresholds();
        if ($isunknown(trim)) begin
            rise_v = 1.0e9;
            fall_v = -1.0e9;
        end else begin
            rise_v = v16 * rise_ratio[trim];
            fall_v = v16 * fall_ratio[trim];
        end
        if (vbat >= rise_v)      tripped = 1'b1;
        else if (vbat <= fall_v) tripped = 1'b0;
    endfunction

    always @(trim) set_thresholds();

    // OUT follows the comparator only once it has held for the delay, like an inertial delay.
    task automatic delay_out(input logic level, input int unsigned change);
        #(level ? rise_delay_ns : FALL_DELAY_NS);
        if (change == trip_changes) uvlo_out = level;
    endtask

    always @(tripped) begin
        trip_changes++;
        fork
            delay_out(tripped, trip_changes);
        join_none
    end

    // The tester moves VBAT toward the requested level at its slew.
    task automatic drive_vbat();
        real goal;
        real stride;

        forever begin
            goal = ($isunknown(vbat_level) || vbat_level > 2) ? vbat : level_v[vbat_level];
            if (vbat == goal) begin
                @(vbat_level);
            end else begin
                #(STEP_NS);
                if (!$isunknown(vbat_level) && vbat_level <= 2) goal = level_v[vbat_level];
                stride = slew * STEP_NS / 1000.0;
                if (goal - vbat > stride)      vbat = vbat + stride;
                else if (vbat - goal > stride) vbat = vbat - stride;
                else                           vbat = goal;
                if (vbat >= rise_v)      tripped = 1'b1;
                else if (vbat <= fall_v) tripped = 1'b0;
            end
        end
    endtask

    // reset test
    function automatic int unknown_bits(input logic [9:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    always @(negedge rst_n) reset_seen = 1'b1;

    // Sampled at the rising edge, before the logic updates, so that each count
    // covers the cycle just ended. Icarus takes an if on $isunknown of a
    // concatenation whatever its value, so every bit is counted instead.
    always @(posedge clk)
        if (reset_seen)
            reset_unknowns += unknown_bits({trim, vbat_level, busy, done, fail});

    // checks
    task automatic report(input int index, input string check, input string wanted, input string got);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL case %0d %s, V16 %.3f V: %s expected %s, got %s",
                     index, case_kind[index], case_v16[index], check, wanted, got);
    endtask

    // A part whose OUT stays high at the reset level keeps code 16 on its first
    // comparison and gives up at the end of the reset after it.
    function automatic int planned_cycles(input string kind, input int code, input int fail_flag);
        if (kind == "reset_high") return COMPARISON_CYCLES + RESET_CYCLES;
        if (fail_flag != 0 || code == 0 || code == 31) return 6 * COMPARISON_CYCLES;
        return 5 * COMPARISON_CYCLES;
    endfunction

    task automatic pulse_reset();
        @(negedge clk);
        #(CLOCK_NS / 4) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // One search from a start pulse. cycles counts the falling clock edges with
    // busy high; the search stops early at stop_at when that is not zero.
    task automatic search(input bit pulse_start, input int stop_at, output int cycles, output bit hung);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        hung   = 1'b0;
        while (busy === 1'b1) begin
            cycles++;
            if (cycles == stop_at) return;
            if (cycles > HANG_CYCLES) begin
                hung = 1'b1;
                return;
            end
            if (pulse_start) start = (cycles % START_PULSE_EVERY == 0);
            @(negedge clk);
        end
        start = 1'b0;
    endtask

    // A part inserted at the reset level powers up with OUT low.
    task automatic insert_part();
        wait (vbat == level_v[0]);
        tripped = 1'b0;
        #(FALL_DELAY_NS);
        repeat (3) @(negedge clk);
    endtask

    task automatic abort_midway(input int index);
        int cycles;
        bit hung;

        search(1'b0, MIDWAY_CYCLE, cycles, hung);
        if (cycles != MIDWAY_CYCLE) begin
            report(index, "busy cycles before the reset", $sformatf("%0d", MIDWAY_CYCLE), $sformatf("%0d", cycles));
            return;
        end
        #(CLOCK_NS / 4) rst_n = 1'b0;
        #1;
        if ({trim, vbat_level, busy, done, fail} !== {5'd16, 2'd0, 1'b0, 1'b0, 1'b0})
            report(index, "outputs at reset (trim level busy done fail)", "16 0 0 0 0",
                   $sformatf("%0d %0d %b %b %b", trim, vbat_level, busy, done, fail));
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic run_case(input int index);
        string kind = case_kind[index];
        int    code = case_code[index];
        int    fail_flag = case_fail[index];
        int    cycles;
        bit    hung;

        v16 = case_v16[index];
        set_thresholds();
        slew          = (kind == "slow_slew") ? SLOW_SLEW : tester_slew;
        if (kind != "late_out")  rise_delay_ns = RISE_DELAY_NS;
        else if (cells == 1)     rise_delay_ns = LATE_RISE_ONE_CELL_NS;
        else                     rise_delay_ns = LATE_RISE_TWO_CELL_NS;

        if (kind == "reset_midway") abort_midway(index);
        if (kind == "reset_high")   insert_part();

        search(kind == "busy_start", 0, cycles, hung);

        if (hung) begin
            report(index, "search length", $sformatf("at most %0d cycles", PLANNED_CYCLES), "a hang");
            pulse_reset();
        end else begin
            if (fail_flag != 0 && !(trim === CODE_MID && done === 1'b0 && fail === 1'b1))
                report(index, "trim done fail", $sformatf("%0d 0 1", CODE_MID),
                       $sformatf("%0d %b %b", trim, done, fail));
            if (fail_flag == 0 && !(trim === code && done === 1'b1 && fail === 1'b0))
                report(index, "trim done fail", $sformatf("%0d 1 0", code),
                       $sformatf("%0d %b %b", trim, done, fail));
            if (cycles > PLANNED_CYCLES)
                report(index, "busy cycles", $sformatf("at most %0d", PLANNED_CYCLES), $sformatf("%0d", cycles));
            else if (kind != "slow_slew" && cycles != planned_cycles(kind, code, fail_flag))
                report(index, "busy cycles", $sformatf("%0d", planned_cycles(kind, code, fail_flag)),
                       $sformatf("%0d", cycles));
        end
        cases++;
    endtask

    initial begin
        string path;

        if (!$value$plusargs("table=%s", path)) path = "search_table.txt";
        if (!$value$plusargs("slew=%f", tester_slew)) tester_slew = 0.1;
        read_table(path);
        if (case_kind.size() == 0) $fatal(1, "no cases in %s", path);

        vbat = level_v[0];
        v16  = case_v16[0];
        slew = tester_slew;
        fork
            drive_vbat();
        join_none

        #(CLOCK_NS / 5) rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        for (int index = 0; index < case_kind.size(); index++) run_case(index);

        $display("logic.failures = %0d", failures);
        $display("logic.reset_unknowns = %0d", reset_unknowns);
        $display("logic.cases = %0d", cases);
        $display("logic.planned = %0d", case_kind.size());
        $finish;
    end

endmodule
