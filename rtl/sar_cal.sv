`timescale 1ns / 1ps
module sar_cal #(
    parameter int WAKE_CYCLES = 1024
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       half,
    output logic       cmp_en,
    output logic       done
);

  // clock gate: open while awake, for the one edge that puts the logic to sleep, from the
  // moment en rises, and through a reset, so that while asleep no flop is clocked, the
  // synchroniser included. A reset also sets awake; the gate takes the reset itself as well,
  // because a simulator that starts every flop at 0 begins in reset with no edge to set awake.
  logic en_s, awake, srst_n;
  logic gclk;
  wire  gate_en = en | en_s | awake | !srst_n;
`ifdef SYNTHESIS
  OPENROAD_CLKGATE u_clock_gate (.CK(clk), .E(gate_en), .GCK(gclk));
`else
  logic gate_open;
  always_latch if (!clk) gate_open = gate_en;
  assign gclk = clk & gate_open;
`endif

  // en synchroniser
  // en opens the gate asynchronously, so its first edge can be short: only the first stage,
  // whose input changes, can then be upset, and the second stage resolves it.
  logic [1:0] en_sync;
  always_ff @(posedge gclk) en_sync <= {en_sync[0], en};
  assign en_s = en_sync[1];

  // reset synchroniser on the gated clock: a reset opens the gate at once, through awake
  logic [1:0] rst_sync;
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign srst_n = rst_sync[1];

  // A reset holds the gate open, so that the count loads while en is low.
  always_ff @(posedge gclk or negedge srst_n) begin
    if (!srst_n) awake <= 1'b1;
    else         awake <= en_s;
  end

  // wake count, kept through a reset so that a release soon after en rises still waits
  // Power-up leaves it at random; en low at power-up loads it.
  localparam int COUNT_BITS = $clog2(WAKE_CYCLES);
  localparam logic [COUNT_BITS-1:0] WAKE_LAST = COUNT_BITS'(WAKE_CYCLES - 1);
  logic [COUNT_BITS-1:0] wake_count;
  // A reset that finds en already high loads nothing: a start with en high from the first edge
  // (a simulator's zero start, or a power-up against the start-up rule) keeps the count where it
  // stands. Raw en meets the load only during a reset, when the count holds WAKE_LAST already or
  // an unknown value, so a late en only mixes those.
  wire count_load = !en_s && (!en || srst_n);
  always_ff @(posedge gclk) begin
    if (count_load)                    wake_count <= WAKE_LAST;
    else if (en_s && wake_count != 0)  wake_count <= wake_count - 1'b1;
  end
  wire ready = en_s && wake_count == 0;

  typedef enum logic [1:0] {IDLE, SETTLE1, SETTLE2, COMPARE} phase_t;
  phase_t     phase;
  logic [2:0] bit_idx;
  logic       trimmed;

  always_ff @(posedge gclk or negedge srst_n) begin
    if (!srst_n) begin
      code       <= 5'd16;
      half       <= 1'b0;
      cmp_en     <= 1'b0;
      done       <= 1'b0;
      trimmed    <= 1'b0;
      phase      <= IDLE;
      bit_idx    <= 3'd4;
    end else if (!en_s) begin
      // asleep: the code holds, an unfinished search starts over after the wake count
      half       <= 1'b0;
      cmp_en     <= 1'b0;
      done       <= 1'b0;
      phase      <= IDLE;
      bit_idx    <= 3'd4;
    end else if (ready) begin
      case (phase)
        IDLE: begin
          if (!trimmed) begin
            code   <= 5'd16;
            half   <= 1'b1;
            cmp_en <= 1'b1;
            phase  <= SETTLE1;
          end else begin
            done <= 1'b1;
          end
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
            half    <= 1'b0;
            cmp_en  <= 1'b0;
            done    <= 1'b1;
            trimmed <= 1'b1;
            phase   <= IDLE;
          end
        end
        default: phase <= IDLE;
      endcase
    end
  end

endmodule
