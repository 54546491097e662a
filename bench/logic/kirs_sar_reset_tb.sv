`timescale 1ns/1ps
`default_nettype none

// One start of kirs_sar from reset at time 0, with every output bit inspected for X and Z
module kirs_sar_reset_case #(
  parameter int   NUMBER           = 1,
  parameter logic PD_AT_START      = 1'b0,
  parameter logic COMP_AT_START    = 1'b0,
  parameter bit   CLOCK_RUNS       = 1'b1,
  parameter logic CLOCK_LEVEL      = 1'b0,
  parameter bit   RELEASE_STOPPED  = 1'b0,
  parameter int   STEP_LIMIT       = 20000
) (
  output logic done,
  output logic timed_out,
  output int   unknown_bits,
  output int   failures
);

  localparam realtime HALF_PERIOD = 8.334;

  logic  clk, clock_run, rst_n, pd, comp, comp_driven;
  int    seed = NUMBER;
  int    steps;
  string stage;

  wire       sample, comp_en, valid, ready;
  wire [9:1] ctl_pa, ctl_pb, ctl_na, ctl_nb;
  wire [9:0] data;

  kirs_sar dut (
    .clk, .rst_n, .pd, .comp, .sample, .comp_en, .ctl_pa, .ctl_pb, .ctl_na, .ctl_nb, .data, .valid, .ready
  );

  // clock on a fixed grid, mid in the middle of every phase
  event mid;

  always begin
    #(HALF_PERIOD / 2);
    -> mid;
    steps++;
    #(HALF_PERIOD / 2);
    if (clock_run) clk = ~clk;
  end

  always @(posedge clk) begin
    #2;
    if (comp_driven) comp = $random(seed) & 1;
  end

  // inspection

  function automatic int unknown_in(logic [9:0] value, int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  string names;
  int    count;

  task automatic tally(string name, logic [9:0] value, int width);
    int found = unknown_in(value, width);
    if (found > 0) begin
      names = {names, names == "" ? "" : ", ", $sformatf("%s %0d", name, found)};
      count += found;
    end
  endtask

  task automatic inspect();
    names = "";
    count = 0;
    tally("sample", 10'(sample), 1);
    tally("comp_en", 10'(comp_en), 1);
    tally("ctl_pa", 10'(ctl_pa), 9);
    tally("ctl_pb", 10'(ctl_pb), 9);
    tally("ctl_na", 10'(ctl_na), 9);
    tally("ctl_nb", 10'(ctl_nb), 9);
    tally("data", data, 10);
    tally("valid", 10'(valid), 1);
    tally("ready", 10'(ready), 1);

    if (count > 0) begin
      unknown_bits += count;
      failures++;
      $display("fail: case %0d, %0.3f ns, %s: unknown output bits in %s", NUMBER, $realtime, stage, names);
    end
  endtask

  always @(mid) inspect();

  // stimulus steps

  function automatic realtime off_grid();
    int picoseconds = 300 + ($random(seed) & 32'h7fff_ffff) % 7435;
    if (picoseconds >= 3867) picoseconds += 600;
    return picoseconds / 1000.0;
  endfunction

  task automatic mids(int count);
    repeat (count) @(mid);
  endtask

  task automatic conversions(int count);
    wait (ready === 1'b1);
    repeat (count) @(posedge valid);
  endtask

  // A stopped clock restarts after the release. comp keeps its value, which may be unknown, for
  // half the hold.
  task automatic wake(string what);
    stage = {"release of ", what};
    @(mid);
    #(off_grid());
    if (what == "reset") rst_n = 1'b1;
    else                 pd = 1'b0;
    #0.2 inspect();
    if (!clock_run) begin
      mids(6);
      clock_run = 1'b1;
    end

    stage = {"hold after ", what};
    repeat (32) @(negedge clk);
    comp_driven = 1'b1;
    stage = {"conversion after ", what};
    conversions(3);
  endtask

  task automatic sleep(string what, bit stop_clock);
    stage = what;
    pd = 1'b1;
    if (stop_clock) clock_run = 1'b0;
    comp_driven = 1'b0;
    comp = 1'bx;
    #0.2 inspect();
  endtask

  // programme

  // The inputs are driven from an initial block, so rst_n falls as an event at time 0. With a
  // declaration initializer there is no such event, and with the clock stopped Icarus leaves the
  // flops unknown. That belongs to the RTL simulation, not to the netlist.
  initial begin
    done        = 1'b0;
    timed_out   = 1'b0;
    clk         = CLOCK_LEVEL;
    clock_run   = CLOCK_RUNS;
    rst_n       = 1'b0;
    pd          = PD_AT_START;
    comp        = COMP_AT_START;
    comp_driven = 1'b0;
    stage       = "reset";
    #0.2 inspect();

    mids(8);
    if (!clock_run && !RELEASE_STOPPED) begin
      stage = "reset, clock restarted";
      clock_run = 1'b1;
      mids(8);
    end

    // reset released, power-down still held
    if (PD_AT_START) begin
      stage = "release of reset in power-down";
      @(mid);
      #(off_grid());
      rst_n = 1'b1;
      #0.2 inspect();
      mids(8);
      stage = "power-down after reset, clock stopped";
      clock_run = 1'b0;
      mids(8);
      stage = "power-down after reset, clock running";
      clock_run = 1'b1;
      mids(8);
      wake("power-down");
    end else begin
      wake("reset");
    end

    // power-down within a conversion, clock stopped later
    repeat (6) @(posedge clk);
    #3;
    sleep("power-down, clock running", 0);
    mids(8);
    stage = "power-down, clock stopped later";
    clock_run = 1'b0;
    mids(8);
    stage = "power-down, clock restarted";
    clock_run = 1'b1;
    mids(4);
    wake("power-down");

    // power-down and clock stop at once, released with the clock stopped
    @(posedge valid);
    #3;
    sleep("power-down, clock stopped at once", 1);
    mids(8);
    stage = "release of power-down, clock stopped";
    pd = 1'b0;
    #0.2 inspect();
    mids(6);
    clock_run = 1'b1;
    stage = "hold after power-down";
    repeat (32) @(negedge clk);
    comp_driven = 1'b1;
    stage = "conversion after power-down";
    conversions(3);

    done = 1'b1;
  end

  always @(mid)
    if (!done && steps > STEP_LIMIT) begin
      failures++;
      $display("fail: case %0d, %0.3f ns, timeout: programme not finished after %0d half periods", NUMBER, $realtime,
               STEP_LIMIT);
      timed_out = 1'b1;
      done      = 1'b1;
    end

endmodule

// Reset test of kirs_sar at its product hold count
module kirs_sar_reset_tb;

  localparam int CASES = 5;

  logic [CASES-1:0] done, timed_out;
  int               unknown_bits[CASES];
  int               failures[CASES];

  kirs_sar_reset_case #(.NUMBER(1), .PD_AT_START(0), .COMP_AT_START(0), .CLOCK_RUNS(1), .CLOCK_LEVEL(0))
    running (.done(done[0]), .timed_out(timed_out[0]), .unknown_bits(unknown_bits[0]), .failures(failures[0]));

  kirs_sar_reset_case #(.NUMBER(2), .PD_AT_START(1), .COMP_AT_START(1'bx), .CLOCK_RUNS(1), .CLOCK_LEVEL(0))
    asleep_running (.done(done[1]), .timed_out(timed_out[1]), .unknown_bits(unknown_bits[1]), .failures(failures[1]));

  kirs_sar_reset_case #(.NUMBER(3), .PD_AT_START(0), .COMP_AT_START(1'bx), .CLOCK_RUNS(0), .CLOCK_LEVEL(0),
                        .RELEASE_STOPPED(1))
    stopped_low (.done(done[2]), .timed_out(timed_out[2]), .unknown_bits(unknown_bits[2]), .failures(failures[2]));

  kirs_sar_reset_case #(.NUMBER(4), .PD_AT_START(1), .COMP_AT_START(1), .CLOCK_RUNS(0), .CLOCK_LEVEL(1))
    asleep_stopped_high (.done(done[3]), .timed_out(timed_out[3]), .unknown_bits(unknown_bits[3]),
                         .failures(failures[3]));

  kirs_sar_reset_case #(.NUMBER(5), .PD_AT_START(1), .COMP_AT_START(1'bx), .CLOCK_RUNS(0), .CLOCK_LEVEL(0))
    asleep_stopped_low (.done(done[4]), .timed_out(timed_out[4]), .unknown_bits(unknown_bits[4]),
                        .failures(failures[4]));

  initial begin
    int unknown, checks_failed;

    unknown       = 0;
    checks_failed = 0;
    wait (&done === 1'b1);
    for (int i = 0; i < CASES; i++) begin
      unknown       += unknown_bits[i];
      checks_failed += failures[i];
    end
    $display("%0d reset cases, %0d inspections with unknown outputs", CASES, checks_failed);
    $display("unknown_outputs = %0d", unknown);
    if (|timed_out) $stop;
    $finish;
  end

endmodule

`default_nettype wire
