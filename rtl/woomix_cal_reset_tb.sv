// Reset test of woomix_cal: no output may be unknown once rst_n is low

`timescale 1ns / 1ps

module woomix_cal_reset_tb;

    localparam realtime PERIOD = 40.0;
    localparam realtime SETTLE = 0.001;

    // Every input but rst_n starts unknown. clk is x for the first 7 ns, the comparators stay x and z
    // until the first strobe.
    logic       clk;
    logic       rst_n;
    logic       cmp_i = 1'bx;
    logic       cmp_q = 1'bz;
    logic [5:0] dac_i;
    logic [5:0] dac_q;
    logic       strobe;
    logic       done;

    int checks = 0;
    int unknown_outputs = 0;
    int strobes = 0;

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

    // rst_n is driven low at time 0. The #0 lets every register reach its event control first, so the
    // edge from x is seen whatever order the processes start in.
    initial begin
        #0 rst_n = 1'b0;
    end

    initial begin
        clk = 1'bx;
        #(7.0) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // comparators answer a fixed pattern from the first strobe on
    logic [11:0] pattern = 12'b1011_0010_0110;

    always @(posedge strobe) begin
        cmp_i <= pattern[strobes % 12];
        cmp_q <= pattern[(strobes + 5) % 12];
        strobes++;
    end

    function automatic void check_outputs(input string when);
        checks++;
        if ($isunknown(dac_i)) unknown_outputs++;
        if ($isunknown(dac_q)) unknown_outputs++;
        if ($isunknown(strobe)) unknown_outputs++;
        if ($isunknown(done)) unknown_outputs++;
        if ($isunknown({dac_i, dac_q, strobe, done}))
            $display("UNKNOWN %s at %0.3f ns: dac_i %b, dac_q %b, strobe %b, done %b",
                     when, $realtime, dac_i, dac_q, strobe, done);
    endfunction

    // every clk edge, x and z included, once rst_n has fallen
    logic armed = 1'b0;

    always @(clk) begin
        if (armed) begin
            #(SETTLE);
            check_outputs(rst_n === 1'b1 ? "after release" : "in reset");
        end
    end

    initial begin
        #(SETTLE);
        armed = 1'b1;
        check_outputs("just after reset asserted");

        // release between edges after four cycles, with the comparators still unknown
        #(4 * PERIOD + 11.0);
        rst_n = 1'b1;

        // search, done and hold, then reset again after done and in the middle of a second search.
        // Waits are counted in cycles, so a search that never ends is still checked throughout.
        repeat (12) @(posedge clk);
        #(13.0) rst_n = 1'b0;
        cmp_i = 1'bx;
        cmp_q = 1'bz;
        #(SETTLE);
        check_outputs("just after reset asserted again");
        repeat (2) @(posedge clk);
        #(5.0) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(25.0) rst_n = 1'b0;
        #(SETTLE);
        check_outputs("just after reset asserted in the search");
        repeat (2) @(posedge clk);
        #(5.0) rst_n = 1'b1;
        repeat (12) @(posedge clk);

        $display("woomix_cal_reset_tb: checks = %0d, unknown_outputs = %0d", checks, unknown_outputs);
        $finish;
    end

    initial begin
        #(10000.0);
        $display("woomix_cal_reset_tb: timed out");
        $finish;
    end

endmodule
