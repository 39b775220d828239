// Offset calibration SAR of the woomix IF paths
//
// The I and Q offset DAC codes are searched at once after reset, MSB first from the mid code 100000.
// The release of rst_n takes one cycle through a two-flop synchronizer, then each of the next six cycles holds
// a trial code from its rising edge, strobes both comparators in its low half, and on the next rising edge
// clears the trial bit where the latched comparator said positive and sets the next one. done rises with the
// sixth decision, seven cycles after the first edge that sees rst_n high, and from then on strobe stays low
// and the codes hold until reset.

`timescale 1ns / 1ps

module woomix_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic [5:0] dac_i,
    output logic [5:0] dac_q,
    output logic       strobe,
    output logic       done
);

    localparam logic [5:0] MID_CODE = 6'b100000;

    logic [1:0] reset_sync;
    logic       rst_sync_n;
    logic [5:0] trial;

    // reset synchronizer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign rst_sync_n = reset_sync[1];

    // search
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            dac_i <= MID_CODE;
            dac_q <= MID_CODE;
            trial <= MID_CODE;
            done  <= 1'b0;
        end else if (!done) begin
            dac_i <= (cmp_i ? dac_i & ~trial : dac_i) | (trial >> 1);
            dac_q <= (cmp_q ? dac_q & ~trial : dac_q) | (trial >> 1);
            trial <= trial >> 1;
            done  <= trial[0];
        end
    end

    // Strobe is the low half of clk gated by registers that only change just after a rising edge, while the
    // inverted clock is already low, so the gate cannot glitch. A later reset only cuts a pulse short.
    assign strobe = ~clk & rst_sync_n & ~done;

endmodule
