// sar_cal: start-up offset calibration of the jinpeak-rx channel.
//
// A successive-approximation search on the 5-bit offset DAC code, driven by the
// StrongARM comparator that senses the sign of Vdiff = V(outp) - V(outn).
// A higher code raises Vdiff; cmp = 1 means Vdiff > 0.
//
// Reset (rst_n low, asynchronous assert, release synchronised by two flops):
//   code = 16, half = 0, cmp_en = 0 (comparator idle), done = 0.
// Then for bit 4 down to 0, three clock cycles a bit:
//   rising edge A:   the trial bit is set and half = 1 (the DAC's half cell moves
//                    Vdiff down by 1/2 LSB, opposite to an increasing code, so the
//                    comparison is made against +1/2 LSB and the kept code ends
//                    within +/-1/2 LSB once half returns to 0);
//   cycles A..A+2:   two settle cycles, then the compare cycle; the comparator
//                    fires on the falling clock edge of the compare cycle;
//   rising edge A+3: the bit is kept when cmp = 0 (Vdiff below the half step),
//                    cleared when cmp = 1, and the next trial bit is set.
// After bit 0: half = 0, cmp_en = 0, done = 1; the code holds until the next reset.
// done rises on the 18th rising clock edge after rst_n is released
// (2 for the reset synchroniser, 1 to start, 5 bits x 3).
`timescale 1ns / 1ps
module sar_cal (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       cmp,     // 1 when Vdiff > 0, valid after the falling edge
    output logic [4:0] code,    // offset DAC code
    output logic       half,    // DAC half step while comparing
    output logic       cmp_en,  // gates the comparator's clock
    output logic       done     // calibration finished, code frozen
);

  // Reset: asserted at once, released on the second rising edge.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  wire srst_n = rst_sync[1];

  typedef enum logic [1:0] {IDLE, SETTLE1, SETTLE2, COMPARE} phase_t;
  phase_t     phase;
  logic [2:0] bit_idx;   // the bit under trial, 4..0

  always_ff @(posedge clk or negedge srst_n) begin
    if (!srst_n) begin
      code    <= 5'd16;
      half    <= 1'b0;
      cmp_en  <= 1'b0;
      done    <= 1'b0;
      phase   <= IDLE;
      bit_idx <= 3'd4;
    end else begin
      case (phase)
        IDLE: if (!done) begin         // first edge after release: trial of bit 4
          code[4] <= 1'b1;
          half    <= 1'b1;
          cmp_en  <= 1'b1;
          phase   <= SETTLE1;
        end
        SETTLE1: phase <= SETTLE2;
        SETTLE2: phase <= COMPARE;     // the comparator fires mid-cycle, on the falling edge
        COMPARE: begin
          code[bit_idx] <= ~cmp;       // keep the bit while Vdiff is below the half step
          if (bit_idx != 3'd0) begin
            code[bit_idx - 3'd1] <= 1'b1;
            bit_idx <= bit_idx - 3'd1;
            phase   <= SETTLE1;
          end else begin
            half   <= 1'b0;
            cmp_en <= 1'b0;
            done   <= 1'b1;
            phase  <= IDLE;
          end
        end
        default: phase <= IDLE;
      endcase
    end
  end

endmodule
