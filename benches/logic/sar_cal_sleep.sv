`timescale 1ns / 1ps
// activity of the routed logic powered down: awake and calibrated first, then en low, with a
// VCD of the last 10 us only
module sar_cal_sleep;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, cmp = 1'b0;
  logic [4:0] code;
  logic half, cmp_en, done;
  sar_cal dut (.clk, .rst_n, .en, .cmp, .code, .half, .cmp_en, .done);

  always #25 clk = ~clk;
  always @(negedge clk) if (cmp_en) cmp <= ~cmp;

  initial begin
    #210 rst_n = 1'b1;
    #500 en = 1'b1;
    wait (done === 1'b1);
    #1000 en = 1'b0;
    #1000;
    $dumpfile("sleep.vcd");
    $dumpvars(0, dut);
    #10000;
    if (done !== 1'b0 || cmp_en !== 1'b0) $display("FAIL not asleep: done=%b cmp_en=%b", done, cmp_en);
    $display("asleep from %0.0f ns", $realtime - 10000.0);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL time-out");
    $finish;
  end
endmodule
