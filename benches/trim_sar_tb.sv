`timescale 1ns/1ps

module trim_sar_tb;

  localparam time PERIOD = 1000;       // 1 MHz
  localparam int  STEP = 100;          // model trim step at OUT (uV)
  localparam time RESPONSE = 80_000;   // filter delay of the model comparator
  localparam int  RUN_CYCLES = 864;    // SETTLE + 7 WAIT
  localparam time RUN_LIMIT = 1_000_000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b1;
  logic       osc = 1'b0;
  logic       cal = 1'b0;
  logic [6:0] trim_load = 7'b0101101;
  wire  [6:0] trim;
  wire        busy, done;

  int failures = 0;
  int cases = 0;
  int unknown_cycles = 0;
  bit watching = 1'b0;

  // MODEL CHANNEL AND COMPARATOR
  // OUT - VMID is (code - 64) STEP - offset, seen by the comparator RESPONSE after a change of
  // code, so a decision taken before the end of a wait reads the previous code.
  int         offset = 0;
  logic [6:0] seen = 7'b1000000;
  logic       cmp;

  always @(trim) seen <= #(RESPONSE) trim;
  assign cmp = (^seen === 1'bx) ? 1'b0 : (($signed({1'b0, seen}) - 64) * STEP > offset);

  trim_sar dut (
    .clk(clk), .rst_n(rst_n), .en(en), .osc(osc), .cal(cal), .cmp(cmp),
    .trim_load(trim_load), .trim(trim), .busy(busy), .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // UNKNOWN OUTPUTS
  always @(negedge clk)
    if (watching && ^{trim, busy, done} === 1'bx) begin
      if (unknown_cycles == 0) $display("FAIL unknown output at %0t ns: trim %b busy %b done %b",
                                        $time, trim, busy, done);
      unknown_cycles++;
    end

  // CHECKS
  task automatic check(input bit pass, input string what);
    cases++;
    if (!pass) begin
      failures++;
      $display("FAIL %s at %0t ns: trim %b busy %b done %b", what, $time, trim, busy, done);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic pulse_cal();
    @(negedge clk) cal = 1'b1;
    cycles(4);
    cal = 1'b0;
  endtask

  // A run from a cal edge, with extra cal pulses at the given cycles (0 for none). The cycle
  // count starts at the cal edge, so it carries the two synchroniser stages and the edge detector.
  task automatic calibrate(input int offset_value, input logic [6:0] expected, input string what,
                           input int again_at = 0, input int again_late = 0);
    int count;
    bit started, clean;
    offset = offset_value;
    @(negedge clk) cal = 1'b1;
    count = 0;
    started = 1'b0;
    clean = 1'b1;
    while (!(started && done) && count < 2 * RUN_CYCLES) begin
      @(negedge clk);
      count++;
      if (count == 4) cal = 1'b0;
      if (again_at != 0 && count == again_at) cal = 1'b1;
      if (again_at != 0 && count == again_at + 4) cal = 1'b0;
      if (again_late != 0 && count == again_late) cal = 1'b1;
      if (again_late != 0 && count == again_late + 4) cal = 1'b0;
      if (busy && !started) begin
        started = 1'b1;
        check(trim === 7'b1000000 && done === 1'b0, {what, ": run starts at 1000000 with done low"});
      end
      if (started && busy && done !== 1'b0) clean = 1'b0;
    end
    check(started, {what, ": busy rises"});
    check(clean, {what, ": done low during the run"});
    check(done === 1'b1 && busy === 1'b0, {what, ": done high, busy low at the end"});
    check(trim === expected, $sformatf("%s: code %b, expected %b", what, trim, expected));
    check(count >= RUN_CYCLES && count <= RUN_CYCLES + 6,
          $sformatf("%s: run of %0d cycles", what, count));
    check(count * PERIOD <= RUN_LIMIT, {what, ": done within 1 ms"});
  endtask

  // en falling or osc rising during a run
  task automatic abort_run(input bit by_osc, input int at, input string what);
    logic [6:0] held;
    bit quiet;
    held = trim;
    offset = 17 * STEP;
    pulse_cal();
    cycles(at);
    check(busy === 1'b1, {what, ": run under way"});
    if (by_osc) osc = 1'b1; else en = 1'b0;
    cycles(4);
    check(busy === 1'b0 && done === 1'b0, {what, ": busy and done low"});
    check(trim === held, $sformatf("%s: code %b restored, expected %b", what, trim, held));
    quiet = 1'b1;
    repeat (RUN_CYCLES + 100) begin
      @(negedge clk);
      if (busy !== 1'b0 || done !== 1'b0 || trim !== held) quiet = 1'b0;
    end
    check(quiet, {what, ": stays aborted"});
    osc = 1'b0;
    en = 1'b1;
    cycles(4);
    check(busy === 1'b0 && trim === held, {what, ": no run on release"});
  endtask

  // cal while the channel is off or oscillating
  task automatic ignored_cal(input bit by_osc, input string what);
    logic [6:0] held;
    logic done_held;
    bit quiet;
    if (by_osc) osc = 1'b1; else en = 1'b0;
    cycles(4);
    held = trim;
    done_held = done;
    offset = -30 * STEP;
    pulse_cal();
    quiet = 1'b1;
    repeat (RUN_CYCLES + 100) begin
      @(negedge clk);
      if (busy !== 1'b0 || done !== done_held || trim !== held) quiet = 1'b0;
    end
    check(quiet, {what, ": cal ignored"});

    // cal still high when the channel comes back is no edge
    @(negedge clk) cal = 1'b1;
    cycles(4);
    osc = 1'b0;
    en = 1'b1;
    cycles(20);
    check(busy === 1'b0 && done === done_held && trim === held, {what, ": no run on release"});
    cal = 1'b0;
    cycles(4);
  endtask

  // asynchronous reset away from the clock edge
  task automatic reset_to(input logic [6:0] load, input string what);
    @(negedge clk);
    #(PERIOD / 4) trim_load = load;
    rst_n = 1'b0;
    #(PERIOD / 10);
    check(^{trim, busy, done} !== 1'bx, {what, ": known outputs in reset"});
    check(trim === load && busy === 1'b0 && done === 1'b0, {what, ": trim_load taken, busy and done low"});
    cycles(2);
    rst_n = 1'b1;
    cycles(3);
    check(^{trim, busy, done} !== 1'bx, {what, ": known outputs after release"});
    check(trim === load && busy === 1'b0 && done === 1'b0, {what, ": held after release"});
    trim_load = ~load;
    cycles(3);
    check(trim === load, {what, ": trim_load ignored out of reset"});
  endtask

  initial begin
    // RESET FROM POWER-UP
    #(PERIOD / 10) rst_n = 1'b0;
    #(PERIOD / 10);
    check(^{trim, busy, done} !== 1'bx, "power-up reset: known outputs");
    check(trim === 7'b0101101 && busy === 1'b0 && done === 1'b0, "power-up reset: trim_load taken");
    cycles(3);
    rst_n = 1'b1;
    watching = 1'b1;
    cycles(3);
    check(^{trim, busy, done} !== 1'bx, "power-up reset: known outputs after release");
    check(trim === 7'b0101101 && busy === 1'b0 && done === 1'b0, "power-up reset: held after release");
    reset_to(7'b0000000, "reset to 0000000");
    reset_to(7'b1111111, "reset to 1111111");
    reset_to(7'b1010010, "reset to 1010010");

    // EVERY CODE AS THE ANSWER
    for (int code = 0; code < 128; code++)
      calibrate((code - 64) * STEP + STEP / 2, code[6:0], $sformatf("code %0d", code));

    // OUTPUT EXACTLY AT ZERO KEEPS THE BIT
    calibrate(0, 7'b1000000, "offset 0");
    calibrate(-64 * STEP, 7'b0000000, "offset at code 0");
    calibrate(63 * STEP, 7'b1111111, "offset at code 127");

    // BEYOND THE RANGE
    calibrate(-64 * STEP - STEP / 2, 7'b0000000, "just below the range");
    calibrate(-1000 * STEP, 7'b0000000, "far below the range");
    calibrate(64 * STEP, 7'b1111111, "just above the range");
    calibrate(1000 * STEP, 7'b1111111, "far above the range");

    // CAL DURING A RUN
    calibrate(-20 * STEP + STEP / 2, 7'd44, "cal while settling", 100);
    calibrate(25 * STEP + STEP / 2, 7'd89, "cal during the bits", 400, 850);

    // RUN INTERRUPTED BY RESET
    offset = 5 * STEP;
    pulse_cal();
    cycles(300);
    check(busy === 1'b1, "reset during a run: run under way");
    reset_to(7'b0011001, "reset during a run");

    // CAL IGNORED
    ignored_cal(1'b0, "cal with en low after reset");
    ignored_cal(1'b1, "cal with osc high after reset");
    calibrate(-7 * STEP + STEP / 2, 7'd57, "run before ignored cal");
    ignored_cal(1'b0, "cal with en low after a run");
    ignored_cal(1'b1, "cal with osc high after a run");

    // ABORTS
    reset_to(7'b0110011, "reset before aborts");
    abort_run(1'b0, 100, "en falls while settling");
    abort_run(1'b1, 100, "osc rises while settling");
    abort_run(1'b0, 600, "en falls during the bits");
    abort_run(1'b1, 600, "osc rises during the bits");
    calibrate(40 * STEP + STEP / 2, 7'd104, "run before an abort");
    abort_run(1'b0, 860, "en falls at the last bit");
    abort_run(1'b1, 300, "osc rises after a run");
    calibrate(-40 * STEP + STEP / 2, 7'd24, "run after the aborts");

    check(unknown_cycles == 0, $sformatf("%0d cycles with unknown outputs", unknown_cycles));
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // Held to simulated time, so a run that never ends stops the bench rather than passing it.
  initial begin
    #(400 * RUN_LIMIT);
    $fatal(1, "bench did not finish");
  end

endmodule
