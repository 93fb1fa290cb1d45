// sar_cal_cosim: sar_cal with one input vector and one output vector, for
// ngspice's d_cosim through Verilator (Verilator reorders scalar ports).
//   in  = {cmp, rst_n, clk}
//   out = {done, cmp_en, half, code[4:0]}
`timescale 1ns / 1ps
module sar_cal_cosim (
    input  logic [2:0] in,
    output logic [7:0] out
);
  sar_cal u_sar (
      .clk   (in[0]),
      .rst_n (in[1]),
      .cmp   (in[2]),
      .code  (out[4:0]),
      .half  (out[5]),
      .cmp_en(out[6]),
      .done  (out[7])
  );
endmodule
