`timescale 1ns/1ps
`default_nettype none

// Self-checking testbench of kirs_sar, with a short hold and with the product's hold
module kirs_sar_tb;

  logic short_done, short_timed_out, product_done, product_timed_out;
  int   short_failures, short_conversions, product_failures, product_conversions;

  kirs_sar_harness #(
    .HOLD_CYCLES        (8),
    .RANDOM_CONVERSIONS (300),
    .IDEAL_CONVERSIONS  (200),
    .SEED               (20251)
  ) short_hold (
    .done        (short_done),
    .timed_out   (short_timed_out),
    .failures    (short_failures),
    .conversions (short_conversions)
  );

  kirs_sar_harness #(
    .HOLD_CYCLES        (64),
    .RANDOM_CONVERSIONS (40),
    .IDEAL_CONVERSIONS  (40),
    .SEED               (7919)
  ) product_hold (
    .done        (product_done),
    .timed_out   (product_timed_out),
    .failures    (product_failures),
    .conversions (product_conversions)
  );

  // A timeout still prints its count, then ends through $stop, which vvp -N turns into exit status 1.
  initial begin
    wait (short_done === 1'b1 && product_done === 1'b1);
    $display("conversions = %0d", short_conversions + product_conversions);
    $display("failures = %0d", short_failures + product_failures);
    if (short_timed_out || product_timed_out) $stop;
    $finish;
  end

endmodule

`default_nettype wire
