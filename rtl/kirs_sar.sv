`timescale 1ns/1ps
`default_nettype none

// Conversion control of the KIRS SAR converter, 12 bit-clock cycles a conversion. We track the
// inputs in cycles 0 and 1, then read comp on the falling edges of cycles 2 to 11 and move one DAC
// bit per decision, MSB first. State changes on falling edges, so the DAC settles in the low phase
// and clk AND comp_en has no glitch. Power-down clears everything at once, and after its release
// or a reset, conversions wait HOLD_CYCLES cycles for the bias to settle.
module kirs_sar #(
  parameter int HOLD_CYCLES = 64
) (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        pd,
  input  wire        comp,
  output logic       sample,
  output logic       comp_en,
  output logic [9:1] ctl_pa,
  output logic [9:1] ctl_pb,
  output logic [9:1] ctl_na,
  output logic [9:1] ctl_nb,
  output logic [9:0] data,
  output logic       valid,
  output logic       ready
);

  // The two synchroniser edges count as part of the hold, so HOLD_CYCLES must be 3 or more.
  localparam int HOLD_WIDTH = $clog2(HOLD_CYCLES + 1);
  localparam int HOLD_LAST  = HOLD_CYCLES - 3;

  wire stop = pd | ~rst_n;

  logic                  pd_meta, pd_sync;
  logic [HOLD_WIDTH-1:0] hold_count;
  logic [3:0]            cycle;
  logic                  track_start, track_end;
  logic [9:1]            bit_one, bit_zero;

  // power-down release synchroniser
  always_ff @(negedge clk or posedge stop)
    if (stop) {pd_meta, pd_sync} <= 2'b11;
    else      {pd_meta, pd_sync} <= {1'b0, pd_meta};

  // bias settling hold
  always_ff @(negedge clk or posedge stop)
    if (stop) begin
      hold_count <= '0;
      ready      <= 1'b0;
    end else if (!pd_sync && !ready) begin
      hold_count <= hold_count + 1'b1;
      if (hold_count == HOLD_WIDTH'(HOLD_LAST)) ready <= 1'b1;
    end

  // cycle number of the next rising edge
  always_ff @(negedge clk or posedge stop)
    if (stop)                         cycle <= 4'd0;
    else if (ready && cycle == 4'd11) cycle <= 4'd0;
    else if (ready)                   cycle <= cycle + 4'd1;

  // Sample is the OR of a rising-edge flop (cycle 0 high phase) and a falling-edge flop (cycle 0
  // low phase to the end of cycle 1). The two overlap at every edge, so the OR has no glitch.
  always_ff @(posedge clk or posedge stop)
    if (stop) track_start <= 1'b0;
    else      track_start <= ready && cycle == 4'd0;

  always_ff @(negedge clk or posedge stop)
    if (stop) track_end <= 1'b0;
    else      track_end <= ready && cycle == 4'd0;

  assign sample = track_start | track_end;

  // comparator clock enable, cycles 2 to 11
  always_ff @(negedge clk or posedge stop)
    if (stop) comp_en <= 1'b0;
    else      comp_en <= ready && cycle >= 4'd1 && cycle <= 4'd10;

  // Decision j is read at the falling edge of cycle j + 1 and sets bit k = 10 - j. The registers
  // are cleared at the falling edge of cycle 0, while track_start already holds the DAC lines.
  always_ff @(negedge clk or posedge stop)
    if (stop) begin
      bit_one  <= '0;
      bit_zero <= '0;
    end else if (ready && cycle == 4'd0) begin
      bit_one  <= '0;
      bit_zero <= '0;
    end else if (ready && cycle >= 4'd2 && cycle <= 4'd10) begin
      bit_one[4'd11 - cycle]  <= comp;
      bit_zero[4'd11 - cycle] <= ~comp;
    end

  // DAC lines, forced to the sampling state from the rising edge of cycle 0
  assign ctl_pa = bit_one  & {9{~track_start}};
  assign ctl_nb = ~ctl_pa;
  assign ctl_na = bit_zero & {9{~track_start}};
  assign ctl_pb = ~ctl_na;

  // result after the tenth decision
  always_ff @(negedge clk or posedge stop)
    if (stop) valid <= 1'b0;
    else      valid <= ready && cycle == 4'd11;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)                       data <= '0;
    else if (ready && cycle == 4'd11) data <= {bit_one, comp};

endmodule

`default_nettype wire
