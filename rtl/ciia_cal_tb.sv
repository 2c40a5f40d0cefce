// Calibration logic testbench
`timescale 1ns / 1ps

module ciia_cal_tb;

  // Analog model constants
  localparam real UnitNa = 62.5;
  localparam real RtKohm = 206.0;
  localparam real TauNs = 120.0;
  localparam real ClockNs = 1000.0;

  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       pg = 1'bx;
  logic       cmp = 1'b0;
  logic [5:0] trim;
  logic       done;
  logic       hold;

  real offset_na = 0.0;
  real vod_mv = 0.0;
  real strobe_mv;
  int  failures = 0;
  int  unknown_outputs = 0;
  bit  watch = 1'b0;

  ciia_cal dut (.*);

  // Clock
  always #(ClockNs / 2) clk = ~clk;

  // Amplifier output settles towards its target with one time constant
  always begin
    #10;
    vod_mv = vod_mv + (RtKohm * (offset_na + (real'(trim) - 31.5) * UnitNa) * 1e-3 - vod_mv)
             * (1.0 - $exp(-10.0 / TauNs));
  end

  // Comparator strobed on the falling edge while hold is low
  always @(negedge clk) begin
    if (hold === 1'b0) begin
      strobe_mv = vod_mv;
      cmp <= (strobe_mv > 0.0);
    end
  end

  // Count unknown outputs on every edge once reset was first applied
  always @(clk) begin
    if (watch && ($isunknown(trim) || $isunknown(done) || $isunknown(hold))) begin
      unknown_outputs++;
      if (unknown_outputs < 5) $display("unknown output at %0t ns: trim=%b done=%b hold=%b", $time, trim, done, hold);
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // Enable, wait for done, check the code and the time taken
  task automatic calibrate(input int expected, input string label);
    realtime start;
    int cycles;
    start = $realtime;
    en = 1'b1;
    cycles = 0;
    while (done !== 1'b1 && cycles < 40) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    if (done !== 1'b1) fail({label, ": done never rose"});
    else begin
      if (($realtime - start) > 20000.0) fail($sformatf("%s: done after %0.1f us", label, ($realtime - start) / 1000.0));
      if (trim !== 6'(expected)) fail($sformatf("%s: code %0d, expected %0d", label, trim, expected));
      if (hold !== 1'b1) fail({label, ": hold low after done"});
    end

    // Check the code is held
    repeat (5) @(posedge clk);
    #1;
    if (trim !== 6'(expected) || done !== 1'b1) fail({label, ": code not held"});
  endtask

  task automatic disable_all();
    en = 1'b0;
    #300;
    if (done !== 1'b0 || trim !== 6'b100000 || hold !== 1'b1) fail("reset state wrong while en is low");
  endtask

  initial begin
    // Power up unknown, then assert the reset
    $display("logic bench: reset state");
    #1;
    en = 1'b0;
    pg = 1'b0;
    #4;
    watch = 1'b1;
    if (trim !== 6'b100000 || done !== 1'b0 || hold !== 1'b1) fail("outputs after reset");
    pg = 1'b1;
    #3000;
    if (done !== 1'b0 || hold !== 1'b1) fail("runs while en is low");

    // Every final code, the offset half an LSB from both thresholds
    $display("logic bench: final codes 0 to 63");
    for (int code = 0; code < 64; code++) begin
      offset_na = (31.0 - code) * UnitNa;
      calibrate(code, $sformatf("code %0d", code));
      disable_all();
      #($urandom_range(900, 0));
    end

    // Offsets beyond the span stop at the ends
    $display("logic bench: offsets beyond the span");
    offset_na = 3000.0;
    calibrate(0, "offset +3 uA");
    disable_all();
    offset_na = -3000.0;
    calibrate(63, "offset -3 uA");
    disable_all();

    // Short en pulse between clock edges restarts the search
    $display("logic bench: short en pulse");
    offset_na = (31.0 - 40) * UnitNa;
    calibrate(40, "before pulse");
    @(posedge clk);
    #200;
    en = 1'b0;
    #300;
    if (done !== 1'b0 || trim !== 6'b100000) fail("short en pulse missed");
    offset_na = (31.0 - 17) * UnitNa;
    calibrate(17, "after pulse");
    disable_all();

    // Power-good low during a supply ramp with en high
    $display("logic bench: power-good low with en high");
    pg = 1'b0;
    en = 1'b1;
    repeat (25) @(posedge clk);
    #1;
    if (done !== 1'b0 || trim !== 6'b100000 || hold !== 1'b1) fail("logic ran with power-good low");
    offset_na = (31.0 - 50) * UnitNa;
    pg = 1'b1;
    calibrate(50, "after power-good");

    // Power-good dropping after done restarts the search
    pg = 1'b0;
    #400;
    if (done !== 1'b0 || trim !== 6'b100000) fail("power-good drop missed");
    pg = 1'b1;
    offset_na = (31.0 - 3) * UnitNa;
    calibrate(3, "after power-good drop");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Stop a hung bench by cycle count
  initial begin
    repeat (20000) @(posedge clk);
    $display("bench hung");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
