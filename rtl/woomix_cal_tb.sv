// Self-checking testbench of woomix_cal around behavioural IF paths

`timescale 1ns / 1ps

package woomix_cal_tb_pkg;

    localparam real LSB = 2.4e-3;

    // IF level of one path, offset binary DAC
    function automatic real if_level(input real offset, input int code);
        return offset + LSB * (code - 32);
    endfunction

    // highest code whose IF output is not positive
    function automatic int expected_code(input real offset);
        int best;
        best = 0;
        for (int code = 0; code < 64; code++)
            if (if_level(offset, code) <= 0.0)
                best = code;
        return best;
    endfunction

endpackage

// DAC, TIA with a first-order settling, and comparator of one path
module woomix_cal_tb_path (
    input  logic [5:0] code,
    input  logic       strobe,
    output logic       cmp
);

    import woomix_cal_tb_pkg::*;

    localparam real TAU = 1.0;
    localparam real SETTLED = 1e-6;

    real     offset = 0.0;
    real     start_level = 0.0;
    real     target = 0.0;
    realtime start_time = 0.0;
    logic    code_unknown = 1'b1;

    // TAU is a quarter of the real TIA's, so every trial settles long before its strobe and the logic
    // alone decides the result. The output snaps onto its target once within 1 uV, far below an LSB, so
    // an offset placed on a threshold gives an IF of exactly zero at the strobe.
    function automatic real level();
        real error;
        error = (start_level - target) * $exp(-($realtime - start_time) / TAU);
        return (error < SETTLED && error > -SETTLED) ? target : target + error;
    endfunction

    function automatic void retarget();
        start_level = level();
        start_time = $realtime;
        code_unknown = $isunknown(code);
        target = code_unknown ? 0.0 : if_level(offset, code);
    endfunction

    function automatic void set_offset(input real value);
        offset = value;
        retarget();
    endfunction

    always @(code) retarget();

    // Comparator: 1 only for an IF strictly above zero, decided on the rising strobe and held. A tie reads
    // as not positive, so the search keeps the trial bit where the IF is exactly zero.
    initial cmp = 1'bx;

    always @(posedge strobe) begin
        if (strobe !== 1'b1 || code_unknown)
            cmp <= 1'bx;
        else
            cmp <= level() > 0.0;
    end

endmodule

module woomix_cal_tb;

    import woomix_cal_tb_pkg::*;

    localparam realtime PERIOD = 40.0;
    localparam realtime SETTLE = 0.001;
    localparam logic [5:0] MID_CODE = 6'b100000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp_i;
    logic       cmp_q;
    logic [5:0] dac_i;
    logic [5:0] dac_q;
    logic       strobe;
    logic       done;

    int checks = 0;
    int failures = 0;

    woomix_cal dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp_i (cmp_i),
        .cmp_q (cmp_q),
        .dac_i (dac_i),
        .dac_q (dac_q),
        .strobe(strobe),
        .done  (done)
    );

    woomix_cal_tb_path path_i (.code(dac_i), .strobe(strobe), .cmp(cmp_i));
    woomix_cal_tb_path path_q (.code(dac_q), .strobe(strobe), .cmp(cmp_q));

    // 25 MHz, rising edges at 20 ns + k*40 ns
    always #(PERIOD / 2) clk = ~clk;

    // checking
    string case_name = "start";

    function automatic void check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s at %0.3f ns: %s (dac_i %b, dac_q %b, strobe %b, done %b)",
                     case_name, $realtime, what, dac_i, dac_q, strobe, done);
        end
    endfunction

    // strobe only in the low half of clk
    always @(posedge strobe) check(clk === 1'b0, "strobe rises while clk is high");

    always @(posedge clk) begin
        #(SETTLE);
        check(strobe === 1'b0, "strobe high after a rising clk edge");
    end

    // strobe, done and code events of the current search
    int      strobe_count = 0;
    realtime done_rise = -1.0;
    realtime last_code_change = 0.0;

    always @(posedge strobe) strobe_count++;
    always @(posedge done) done_rise = $realtime;
    always @(dac_i or dac_q) last_code_change = $realtime;

    task automatic wait_until(input realtime when);
        if (when > $realtime)
            #(when - $realtime);
    endtask

    task automatic check_reset_state(input string when);
        check(dac_i === MID_CODE && dac_q === MID_CODE, {"codes not at mid code ", when});
        check(done === 1'b0, {"done not low ", when});
        check(strobe === 1'b0, {"strobe not low ", when});
    endtask

    // One search. rst_n must be low on entry. The reset is checked at every clk edge of hold_edges
    // rising edges, released release_delay after the last, and the search is then checked cycle by cycle.
    // With abort_cycle >= 0, rst_n falls again abort_delay after that cycle's rising edge and the task
    // returns in reset.
    task automatic search(input string name, input real offset_i, input real offset_q,
                          input int hold_edges, input realtime release_delay,
                          input int abort_cycle = -1, input realtime abort_delay = 0.0);
        int      final_i;
        int      final_q;
        int      trial_i;
        int      trial_q;
        realtime release_edge;

        case_name = name;
        path_i.set_offset(offset_i);
        path_q.set_offset(offset_q);
        final_i = expected_code(offset_i);
        final_q = expected_code(offset_q);

        // in reset
        #(SETTLE);
        check_reset_state("in reset");
        repeat (hold_edges) begin
            @(negedge clk) #(SETTLE);
            check_reset_state("in reset");
            @(posedge clk) #(SETTLE);
            check_reset_state("in reset");
        end

        // release
        #(release_delay - SETTLE);
        rst_n = 1'b1;
        strobe_count = 0;
        done_rise = -1.0;
        @(posedge clk);
        release_edge = $realtime;

        // Six trial cycles from release_edge + PERIOD. Trial k holds the final code's upper k bits and a
        // one below them.
        for (int k = 0; k < 6; k++) begin
            realtime cycle_start;
            cycle_start = release_edge + (k + 1) * PERIOD;

            if (k == abort_cycle) begin
                wait_until(cycle_start + abort_delay);
                rst_n = 1'b0;
                #(SETTLE);
                check_reset_state("just after reset asserted in the search");
                return;
            end

            wait_until(cycle_start + PERIOD / 2 - SETTLE);
            check(strobe === 1'b0 && done === 1'b0, $sformatf("strobe or done early in trial %0d", k));
            trial_i = (final_i >> (6 - k) << (6 - k)) | (1 << (5 - k));
            trial_q = (final_q >> (6 - k) << (6 - k)) | (1 << (5 - k));
            check(dac_i === 6'(trial_i), $sformatf("dac_i %0d, trial %0d expects %0d", dac_i, k, trial_i));
            check(dac_q === 6'(trial_q), $sformatf("dac_q %0d, trial %0d expects %0d", dac_q, k, trial_q));

            #(2 * SETTLE);
            check(strobe === 1'b1, $sformatf("no strobe in the low half of trial %0d", k));
        end

        // done seven cycles after the first edge that sees rst_n high
        wait_until(release_edge + 7 * PERIOD - SETTLE);
        check(done === 1'b0, "done early");
        #(2 * SETTLE);
        check(done === 1'b1, "done not high 7 cycles after release");
        check(done_rise > release_edge + 7 * PERIOD - SETTLE && done_rise < release_edge + 7 * PERIOD + SETTLE,
              $sformatf("done rose at %0.3f ns", done_rise));
        check(dac_i === 6'(final_i), $sformatf("final dac_i %0d, expected %0d", dac_i, final_i));
        check(dac_q === 6'(final_q), $sformatf("final dac_q %0d, expected %0d", dac_q, final_q));
        check(strobe_count == 6, $sformatf("%0d strobes in the search", strobe_count));

        // held after done
        repeat (6) begin
            @(negedge clk) #(SETTLE);
            check(strobe === 1'b0, "strobe after done");
            @(posedge clk) #(SETTLE);
            check(done === 1'b1, "done fell");
            check(dac_i === 6'(final_i) && dac_q === 6'(final_q), "codes moved after done");
        end
        check(strobe_count == 6, $sformatf("%0d strobes up to 6 cycles after done", strobe_count));
        check(last_code_change <= done_rise, "a code changed after done");

        // reset again, in the low half
        #(PERIOD / 2 + 3.0 - SETTLE);
        rst_n = 1'b0;
    endtask

    // Offsets are placed half an LSB from a threshold, on one, or beyond the DAC span. Each search
    // after the first also checks the search after a reset.
    localparam real LSB_HALF = LSB / 2;

    initial begin
        // rst_n falls at 1 ns, because a low level from time 0 gives the registers no edge to reset on
        #(1.0) rst_n = 1'b0;
        #(4.0);

        // offsets of either sign
        search("either sign a", 39.6e-3, -27.6e-3, 2, 7.0);
        search("either sign b", -51.6e-3, 10.8e-3, 1, 13.0);
        search("half an LSB", LSB_HALF, -LSB_HALF, 1, 31.0);

        // both ends of the DAC and beyond
        search("beyond the span", 100e-3, -100e-3, 1, 35.0);
        search("beyond the span, swapped", -100e-3, 100e-3, 1, 2.0);
        search("end codes", 31.5 * LSB, -31.5 * LSB, 1, 22.0);
        search("next to the end codes", 30.5 * LSB, -30.5 * LSB, 1, 9.0);

        // On a threshold the IF is exactly zero, which the comparator reads as not positive, so the
        // answer is the threshold code itself (45 and 40 here, 0 and 63 at the ends, 32 at zero offset).
        search("on a threshold", -(LSB * (45 - 32)), -(LSB * (40 - 32)), 1, 17.0);
        search("on a threshold at the ends", -(LSB * (0 - 32)), -(LSB * (63 - 32)), 1, 17.0);
        search("zero offset", 0.0, 0.0, 1, 17.0);

        // reset in the middle of a search, then a full search
        search("reset in a strobe", 39.6e-3, -27.6e-3, 1, 7.0, 2, 25.0);
        search("after reset in a strobe", -27.6e-3, 39.6e-3, 2, 7.0);
        search("reset in a high half", -51.6e-3, 10.8e-3, 1, 7.0, 4, 8.0);
        search("after reset in a high half", 10.8e-3, -51.6e-3, 1, 7.0);
        search("reset at the last trial", 10.8e-3, -51.6e-3, 1, 7.0, 5, 30.0);

        // a 3 ns reset pulse between two edges
        search("short reset, before", 60e-3, -60e-3, 1, 7.0, 3, 10.0);
        search("short reset, after", 60e-3, -60e-3, 0, 3.0);

        $display("woomix_cal_tb: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end

    initial begin
        #(100000.0);
        $display("woomix_cal_tb: timed out");
        $finish;
    end

endmodule
