`timescale 1ns / 1ps
// a second top beside sar_cal_tb: an unknown output after any clock edge fails the reset test
module sar_cal_known;
  always @(sar_cal_tb.clk) begin
    #2;
    // Icarus 13's $isunknown misreads a concatenation: the reduction XOR is x for any x or z bit.
    if (^{sar_cal_tb.code, sar_cal_tb.half, sar_cal_tb.cmp_en, sar_cal_tb.done} === 1'bx) begin
      sar_cal_tb.failures++;
      $display("FAIL unknown output at %0.1f ns: code=%b half=%b cmp_en=%b done=%b", $realtime,
               sar_cal_tb.code, sar_cal_tb.half, sar_cal_tb.cmp_en, sar_cal_tb.done);
    end
  end
endmodule
