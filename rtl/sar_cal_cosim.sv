`timescale 1ns / 1ps
// one input and one output vector, because Verilator reorders scalar ports for d_cosim
module sar_cal_cosim (
    input  logic [3:0] in,
    output logic [7:0] out
);
  sar_cal u_sar (
      .clk   (in[0]),
      .rst_n (in[1]),
      .cmp   (in[2]),
      .en    (in[3]),
      .code  (out[4:0]),
      .half  (out[5]),
      .cmp_en(out[6]),
      .done  (out[7])
  );
endmodule
