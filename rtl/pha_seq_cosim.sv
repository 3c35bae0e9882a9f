`timescale 1ns / 1ps

// d_cosim joins the instance's first node to the vector's top bit; a
// RECOVERY of 0 keeps the sequencer's own count, and benches that cannot run
// clk through it build another vvp with -P pha_seq_cosim.RECOVERY
module pha_seq_cosim #(
    parameter int RECOVERY = 0
) (
    input  logic [5:0] in,
    output logic [4:0] out
);

  if (RECOVERY > 0) begin : bench_count
    pha_seq #(.RECOVERY(RECOVERY)) seq (
        .clk      (in[5]),
        .rst_n    (in[4]),
        .trig     (in[3]),
        .manual   (in[2]),
        .man_range(in[1]),
        .cmp      (in[0]),
        .hold     (out[4]),
        .strobe   (out[3]),
        .sel      (out[2]),
        .range    (out[1]),
        .valid    (out[0])
    );
  end else begin : product_count
    pha_seq seq (
        .clk      (in[5]),
        .rst_n    (in[4]),
        .trig     (in[3]),
        .manual   (in[2]),
        .man_range(in[1]),
        .cmp      (in[0]),
        .hold     (out[4]),
        .strobe   (out[3]),
        .sel      (out[2]),
        .range    (out[1]),
        .valid    (out[0])
    );
  end

endmodule
