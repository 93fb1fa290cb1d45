`timescale 1ns / 1ps
module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       half,
    output logic       cmp_en,
    output logic       done
);

  // reset synchroniser
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  wire srst_n = rst_sync[1];

  typedef enum logic [1:0] {IDLE, SETTLE1, SETTLE2, COMPARE} phase_t;
  phase_t     phase;
  logic [2:0] bit_idx;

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
        IDLE: if (!done) begin
          code[4] <= 1'b1;
          half    <= 1'b1;
          cmp_en  <= 1'b1;
          phase   <= SETTLE1;
        end
        SETTLE1: phase <= SETTLE2;
        SETTLE2: phase <= COMPARE;
        COMPARE: begin
          // the bit stays while Vdiff is below the half step (cmp = 0)
          code[bit_idx] <= ~cmp;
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
