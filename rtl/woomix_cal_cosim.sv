// ngspice d_cosim view of woomix_cal

`timescale 1ns / 1ps

module woomix_cal_cosim (
    input  logic [3:0]  in,
    output logic [13:0] out
);

    // One vector each way, so the node lists of the d_cosim instance map onto bits by position, MSB first.
    // in  = {clk, rst_n, cmp_i, cmp_q}
    // out = {dac_i[5:0], dac_q[5:0], strobe, done}
    woomix_cal cal (
        .clk   (in[3]),
        .rst_n (in[2]),
        .cmp_i (in[1]),
        .cmp_q (in[0]),
        .dac_i (out[13:8]),
        .dac_q (out[7:2]),
        .strobe(out[1]),
        .done  (out[0])
    );

endmodule
