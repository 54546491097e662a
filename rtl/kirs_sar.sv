`timescale 1ns/1ps
`default_nettype none

// Conversion control of the KIRS SAR converter, 12 bit-clock cycles a conversion. We track the
// inputs in cycles 0 and 1, then read comp on the falling edges of cycles 2 to 11 and move one DAC
// bit per decision, MSB first. State changes on falling edges, so the DAC has the low phase to settle
// and clk AND comp_en has no glitch. Power-down clears everything at once, the word included, and
// after its release or a reset, conversions wait HOLD_CYCLES cycles for the bias to settle.
// Registers that hold are clock-gated: the synchroniser and the hold count once ready, the word
// outside cycle 11, and each bit's pair outside its own decision.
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
  wire  [9:1]            bit_one, bit_zero;

  // The gates pass falling edges of clk as rising edges, like the clock inverter of every other
  // register. Each enable comes from registers of the previous falling edge.
  wire clock_fall = ~clk;
  wire hold_clock, count_clock, data_clock, control_clock;

  kirs_clock_gate hold_gate (.clock(clock_fall), .enable(~ready), .gated_clock(hold_clock));
  kirs_clock_gate count_gate (.clock(clock_fall), .enable(ready), .gated_clock(count_clock));
  kirs_clock_gate data_gate (.clock(clock_fall), .enable(ready && cycle == 4'd11), .gated_clock(data_clock));
  kirs_clock_gate control_gate (
    .clock       (clock_fall),
    .enable      (ready && (cycle <= 4'd1 || cycle >= 4'd10)),
    .gated_clock (control_clock)
  );

  // power-down release synchroniser
  always_ff @(posedge hold_clock or posedge stop)
    if (stop) {pd_meta, pd_sync} <= 2'b11;
    else      {pd_meta, pd_sync} <= {1'b0, pd_meta};

  // bias settling hold
  always_ff @(posedge hold_clock or posedge stop)
    if (stop) begin
      hold_count <= '0;
      ready      <= 1'b0;
    end else if (!pd_sync) begin
      hold_count <= hold_count + 1'b1;
      if (hold_count == HOLD_WIDTH'(HOLD_LAST)) ready <= 1'b1;
    end

  // Cycle number of the next rising edge. The count only moves once ready, and behind a gate its
  // four registers share one clock inverter, which keeps clk down to seven sinks.
  always_ff @(posedge count_clock or posedge stop)
    if (stop)                         cycle <= 4'd0;
    else if (ready && cycle == 4'd11) cycle <= 4'd0;
    else if (ready)                   cycle <= cycle + 4'd1;

  // Sample is the OR of a rising-edge flop (cycle 0 high phase) and a falling-edge flop (cycle 0
  // low phase to the end of cycle 1). The two overlap at every edge, so the OR has no glitch.
  always_ff @(posedge clk or posedge stop)
    if (stop) track_start <= 1'b0;
    else      track_start <= ready && cycle == 4'd0;

  always_ff @(posedge control_clock or posedge stop)
    if (stop) track_end <= 1'b0;
    else      track_end <= ready && cycle == 4'd0;

  assign sample = track_start | track_end;

  // comparator clock enable, cycles 2 to 11
  always_ff @(posedge control_clock or posedge stop)
    if (stop) comp_en <= 1'b0;
    else      comp_en <= ready && cycle >= 4'd1 && cycle <= 4'd10;

  // Decision j is read at the falling edge of cycle j + 1 and sets bit k = 10 - j. The pairs are
  // cleared asynchronously while track_start is high, which puts the DAC lines in the sampling
  // state, so each pair's gate opens only for its own decision. The pairs' gates sit behind two
  // gates of their own, one for the upper five bits and one for the lower four, so outside those
  // cycles nothing of them switches, and they need no clock inverter.
  wire clear = stop | track_start;
  wire upper_clock, lower_clock;
  wire upper_window = ready && cycle >= 4'd2 && cycle <= 4'd6;
  wire lower_window = ready && cycle >= 4'd7 && cycle <= 4'd10;

  // comp reaches each half of the pairs only in its own cycles
  wire upper_comp = comp & upper_window;
  wire lower_comp = comp & lower_window;

  kirs_clock_gate upper_gate (
    .clock       (clock_fall),
    .enable      (upper_window),
    .gated_clock (upper_clock)
  );
  kirs_clock_gate lower_gate (
    .clock       (clock_fall),
    .enable      (lower_window),
    .gated_clock (lower_clock)
  );

  for (genvar k = 1; k <= 9; k++) begin : decision
    wire  select = cycle == 4'd11 - 4'(k);
    wire  result = k >= 5 ? upper_comp : lower_comp;
    wire  bit_clock;
    logic one, zero;

    kirs_clock_gate gate (.clock(k >= 5 ? upper_clock : lower_clock), .enable(select), .gated_clock(bit_clock));

    always_ff @(posedge bit_clock or posedge clear)
      if (clear) {one, zero} <= 2'b00;
      else       {one, zero} <= {result, ~result};

    assign bit_one[k]  = one;
    assign bit_zero[k] = zero;
  end

  // DAC lines, in the sampling state from the rising edge of cycle 0 through the clear
  assign ctl_pa = bit_one;
  assign ctl_nb = ~bit_one;
  assign ctl_na = bit_zero;
  assign ctl_pb = ~bit_zero;

  // result after the tenth decision
  always_ff @(posedge control_clock or posedge stop)
    if (stop) valid <= 1'b0;
    else      valid <= ready && cycle == 4'd11;

  always_ff @(posedge data_clock or posedge stop)
    if (stop) data <= '0;
    else      data <= {bit_one, comp};

endmodule

`default_nettype wire
