`timescale 1ns / 1ps

module gw_trimctl_tb;

  localparam realtime PERIOD = 25.0;
  localparam int RESET_CYCLES = 4;
  localparam int SETTLE_CYCLES = 8;
  localparam int PULSE_CYCLES = 2;
  localparam int WAIT_CYCLES = 4;
  localparam int LEG_CYCLES = RESET_CYCLES + SETTLE_CYCLES + PULSE_CYCLES + WAIT_CYCLES;
  localparam int SEARCH_CYCLES = 32 * LEG_CYCLES + 2 * RESET_CYCLES + 8;
  localparam int NEVER = 16;
  localparam int LOG_SIZE = 64;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic       alarm_in = 1'b0;
  logic       code_valid = 1'b0;
  logic [3:0] code_in = 4'd0;

  logic [3:0] trim;
  logic [3:0] code;
  logic       inj_p;
  logic       inj_n;
  logic       sensor_rst;
  logic       done;
  logic       fail;
  logic       flag_at_entry;
  logic       flag;
  logic       alarm;

  int    failures = 0;
  int    checks = 0;
  string case_name = "start";

  always #(PERIOD / 2) clk = !clk;

  // the control sees FLAG alone, never ALARM
  gw_trimctl dut (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .flag(flag),
      .code_in(code_in),
      .code_valid(code_valid),
      .trim(trim),
      .inj_p(inj_p),
      .inj_n(inj_n),
      .sensor_rst(sensor_rst),
      .code(code),
      .done(done),
      .fail(fail),
      .flag_at_entry(flag_at_entry)
  );

  gw_sensor_model sensor (
      .trim(trim),
      .inj_p(inj_p),
      .inj_n(inj_n),
      .rst(sensor_rst),
      .alarm_in(alarm_in),
      .flag(flag),
      .alarm(alarm)
  );

  task automatic error(input string what);
    failures++;
    $display("error: %s: %s at %t", case_name, what, $realtime);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) error(what);
  endtask

  // pulse log
  int pulse_leg[LOG_SIZE];
  int pulse_code[LOG_SIZE];
  int pulses = 0;

  always @(posedge inj_p or posedge inj_n) begin
    #0.001;
    if (inj_p || inj_n) begin
      if (pulses < LOG_SIZE) begin
        pulse_leg[pulses]  = inj_n;
        pulse_code[pulses] = trim;
      end
      pulses++;
      check(test === 1'b1, "pulse started with TEST low");
      check(flag === 1'b0, "pulse fired with FLAG high");
    end
  end

  // output hazards
  always @(inj_p or inj_n or sensor_rst) begin
    #0.001;
    if (inj_p && inj_n) error("both injector legs on");
    if ((inj_p || inj_n) && sensor_rst) error("injector on while the sensor is in reset");
  end

  always @(trim) begin
    #0.001;
    if (rst_n && !sensor_rst) error("trim moved while the sensor was armed");
  end

  // injector once an edge has sampled TEST low
  logic test_seen_low = 1'b1;
  int   width = 0;

  always @(posedge test) test_seen_low = 1'b0;

  always @(posedge clk) begin
    if (!test) test_seen_low = 1'b1;
    #1;
    if (test_seen_low && (inj_p || inj_n)) error("injector on after an edge sampled TEST low");
    if (inj_p || inj_n) begin
      width++;
    end else begin
      if (width != 0 && width != PULSE_CYCLES && !test_seen_low && rst_n)
        error($sformatf("pulse of %0d cycles", width));
      width = 0;
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic check_reset_outputs(input logic [3:0] expected);
    check(trim === expected, $sformatf("trim %0d in reset, expected %0d", trim, expected));
    check(code === expected, $sformatf("code %0d in reset, expected %0d", code, expected));
    check({inj_p, inj_n, sensor_rst, done, fail, flag_at_entry} === 6'b0,
          "injector, sensor reset or status not cleared by reset");
  endtask

  task automatic reset_part(input bit valid, input logic [3:0] stored);
    logic [3:0] expected;
    expected = valid ? stored : 4'd8;
    @(negedge clk);
    rst_n      = 1'b0;
    test       = 1'b0;
    code_valid = valid;
    code_in    = stored;
    #1;
    check_reset_outputs(expected);
    cycles(2);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    check(trim === expected && code === expected,
          $sformatf("first cycle after reset: trim %0d code %0d, expected %0d", trim, code, expected));
    cycles(3);
  endtask

  task automatic check_service(input logic [3:0] held, input int count);
    bit quiet;
    quiet = 1'b1;
    repeat (count) begin
      @(posedge clk);
      #1;
      if (trim !== held || code !== held || {sensor_rst, inj_p, inj_n} !== 3'b0) quiet = 1'b0;
    end
    check(quiet, $sformatf("in service: trim %0d code %0d sensor_rst %b, expected code %0d held",
                           trim, code, sensor_rst, held));
  endtask

  task automatic set_wells(input int well_p, input int well_n);
    sensor.defaults();
    sensor.threshold_p = well_p;
    sensor.threshold_n = well_n;
  endtask

  task automatic start_test();
    @(negedge clk);
    pulses = 0;
    test   = 1'b1;
  endtask

  // done of the last search stays up until the entry edge clears it
  task automatic wait_done();
    int count;
    count = 0;
    while (done && count < 4) begin
      @(negedge clk);
      count++;
    end
    check(done === 1'b0, "done not cleared on entry");
    count = 0;
    while (!done && count < SEARCH_CYCLES) begin
      @(negedge clk);
      count++;
    end
    check(done === 1'b1, "done never rose");
  endtask

  task automatic check_result(input int expect_code, input bit expect_fail, input bit expect_entry);
    check(code == expect_code, $sformatf("code %0d, expected %0d", code, expect_code));
    check(trim == expect_code, $sformatf("trim %0d at done, expected %0d", trim, expect_code));
    check(fail === expect_fail, $sformatf("fail %b, expected %b", fail, expect_fail));
    check(flag_at_entry === expect_entry,
          $sformatf("flag_at_entry %b, expected %b", flag_at_entry, expect_entry));
    check(sensor_rst === 1'b0, "sensor reset still asserted at done");
  endtask

  // p then n at codes 0, 1, 2 and on
  task automatic check_pulses(input int expected);
    bit in_order;
    in_order = 1'b1;
    check(pulses == expected, $sformatf("%0d pulses, expected %0d", pulses, expected));
    for (int i = 0; i < pulses && i < LOG_SIZE; i++)
      if (pulse_leg[i] != i % 2 || pulse_code[i] != i / 2) in_order = 1'b0;
    check(in_order, "pulses out of order");
  endtask

  // Call at a falling clock edge. The first synchroniser stage takes TEST low on the next rising
  // edge (step 1), and the exit clear starts on the one after (step 2).
  task automatic leave_test(input logic [3:0] held, input bit expect_done);
    bit trim_held;
    bit reset_shape;
    trim_held   = 1'b1;
    reset_shape = 1'b1;
    test = 1'b0;
    for (int step = 1; step <= RESET_CYCLES + 4; step++) begin
      @(posedge clk);
      #1;
      if (step >= 2 && trim !== held) trim_held = 1'b0;
      if (step >= 2 && step <= RESET_CYCLES + 1 && sensor_rst !== 1'b1) reset_shape = 1'b0;
      if (step >= RESET_CYCLES + 2 && sensor_rst !== 1'b0) reset_shape = 1'b0;
    end
    check(trim_held, $sformatf("trim %0d on leaving test, expected the held code %0d", trim, held));
    check(reset_shape, "sensor reset on leaving test is not one clear step");
    check(flag === 1'b0, "flag standing after leaving test");
    check(code === held, $sformatf("code %0d read after test, expected %0d", code, held));
    check(done === expect_done, $sformatf("done %b after test, expected %b", done, expect_done));
    check_service(held, 40);
    check(flag === 1'b0, "flag set in service");
  endtask

  task automatic search(input string name, input int expect_code, input bit expect_fail,
                        input int expect_pulses);
    case_name = name;
    start_test();
    wait_done();
    check_result(expect_code, expect_fail, 1'b0);
    check_pulses(expect_pulses);
    check(flag === 1'b0, "flag standing at done");
    cycles(5);
    leave_test(expect_code, 1'b1);
    check(fail === expect_fail, "fail changed on leaving test");
  endtask

  // end of the reset before a leg's settle
  task automatic wait_armed(input int at_code, input bit n_leg);
    int seen;
    seen = 0;
    forever begin
      @(negedge sensor_rst);
      if (trim == at_code) begin
        if (seen == int'(n_leg)) break;
        seen++;
      end
    end
  endtask

  function automatic string state_after_clear(input int count);
    if (count < SETTLE_CYCLES - 1) return "settle";
    if (count == SETTLE_CYCLES - 1) return "the last settle cycle";
    if (count < SETTLE_CYCLES + PULSE_CYCLES) return "pulse";
    if (count < SETTLE_CYCLES + PULSE_CYCLES + WAIT_CYCLES) return "wait";
    return "the next clear";
  endfunction

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // stored code
    case_name = "no stored code";
    reset_part(1'b0, 4'd11);
    check_service(4'd8, 20);
    case_name = "stored code 11";
    reset_part(1'b1, 4'd11);
    check_service(4'd11, 20);
    case_name = "stored code 0";
    reset_part(1'b1, 4'd0);
    check_service(4'd0, 20);
    case_name = "stored code 15";
    reset_part(1'b1, 4'd15);
    check_service(4'd15, 20);

    // searches
    reset_part(1'b0, 4'd0);
    set_wells(0, 0);
    search("first flag at code 0", 0, 1'b0, 2);
    set_wells(9, 6);
    search("p-well decides at code 9", 9, 1'b0, 20);
    set_wells(3, 7);
    search("n-well decides at code 7", 7, 1'b0, 16);
    set_wells(15, 3);
    search("first flag at code 15", 15, 1'b0, 32);
    set_wells(NEVER, 5);
    search("p-well never flags", 15, 1'b1, 32);
    set_wells(4, NEVER);
    search("n-well never flags", 15, 1'b1, 32);
    set_wells(NEVER, NEVER);
    search("no well flags", 15, 1'b1, 32);

    // sample time, 100 ns after the pulse starts
    set_wells(4, 4);
    sensor.latency_p = 90.0;
    sensor.latency_n = 90.0;
    search("flag 90 ns after the pulse", 4, 1'b0, 10);
    set_wells(4, 4);
    sensor.latency_p = 110.0;
    sensor.latency_n = 110.0;
    search("flag 110 ns after the pulse", 15, 1'b1, 32);
    set_wells(4, 4);
    sensor.latency_p = 110.0;
    search("p-well flag 110 ns after the pulse", 15, 1'b1, 32);
    set_wells(4, 4);
    sensor.latency_n = 110.0;
    search("n-well flag 110 ns after the pulse", 15, 1'b1, 32);

    // alarm chain input
    case_name = "ALARM_IN high";
    @(negedge clk);
    alarm_in = 1'b1;
    cycles(4);
    check(alarm === 1'b1, "model ALARM not raised by ALARM_IN");
    set_wells(9, 6);
    search("ALARM_IN high", 9, 1'b0, 20);
    check(alarm === 1'b1, "model ALARM not raised by ALARM_IN");
    set_wells(NEVER, NEVER);
    search("ALARM_IN high, no well flags", 15, 1'b1, 32);
    alarm_in = 1'b0;

    // flag before a pulse
    case_name = "sensor trips at rest from code 5";
    set_wells(10, 10);
    sensor.rest_code = 5;
    start_test();
    wait_done();
    check_result(15, 1'b1, 1'b0);
    check_pulses(10);
    sensor.defaults();
    cycles(5);
    leave_test(4'd15, 1'b1);

    case_name = "hit before the n-leg pulse at code 2";
    set_wells(10, 10);
    start_test();
    wait_armed(2, 1'b1);
    cycles(2);
    sensor.set_flag();
    wait_done();
    check_result(15, 1'b1, 1'b0);
    check_pulses(5);
    cycles(5);
    leave_test(4'd15, 1'b1);

    // flag standing when TEST rises
    case_name = "latch set before TEST";
    set_wells(4, 4);
    sensor.set_flag();
    check_service(4'd15, 40);
    check(flag === 1'b1, "standing flag cleared in service");
    start_test();
    wait_done();
    check_result(15, 1'b1, 1'b1);
    check_pulses(0);
    check(flag === 1'b0, "standing flag not cleared before done");
    cycles(5);
    leave_test(4'd15, 1'b1);
    search("entry after the latch was cleared", 4, 1'b0, 10);

    case_name = "flag set as TEST rises";
    set_wells(6, 6);
    @(negedge clk);
    sensor.set_flag();
    pulses = 0;
    test   = 1'b1;
    wait_done();
    check_result(15, 1'b1, 1'b1);
    check_pulses(0);
    cycles(5);
    leave_test(4'd15, 1'b1);

    case_name = "TEST raised with FLAG stuck high";
    set_wells(4, 4);
    sensor.rest_code = 0;
    sensor.set_flag();
    start_test();
    wait_done();
    check_result(15, 1'b1, 1'b1);
    check_pulses(0);
    sensor.defaults();
    cycles(5);
    leave_test(4'd15, 1'b1);

    // stored code against a search result
    set_wells(5, 5);
    search("search before a reset", 5, 1'b0, 12);
    case_name = "stored code after a search";
    reset_part(1'b1, 4'd11);
    check_service(4'd11, 20);
    set_wells(5, 5);
    search("search from a stored code", 5, 1'b0, 12);
    case_name = "no stored code after a search";
    reset_part(1'b0, 4'd11);
    check_service(4'd8, 20);

    // TEST dropped: clear, then every cycle from settle to the next clear
    reset_part(1'b1, 4'd11);
    set_wells(2, 2);
    case_name = "TEST dropped in clear";
    start_test();
    wait_armed(0, 1'b1);
    @(posedge sensor_rst);
    @(negedge clk);
    cycles(1);
    leave_test(4'd11, 1'b0);

    for (int count = 0; count < SETTLE_CYCLES + PULSE_CYCLES + WAIT_CYCLES + 2; count++) begin
      reset_part(1'b1, 4'd11);
      set_wells(2, 2);
      case_name = $sformatf("TEST dropped in %s (%0d cycles into code 1)", state_after_clear(count),
                            count);
      start_test();
      wait_armed(1, 1'b0);
      @(negedge clk);
      cycles(count);
      leave_test(4'd11, 1'b0);
      check(pulses == (count >= SETTLE_CYCLES ? 3 : 2), $sformatf("%0d pulses", pulses));
    end

    set_wells(2, 2);
    search("search after an abandoned one", 2, 1'b0, 6);

    // finish starts on the decision edge and lasts RESET_CYCLES
    for (int count = 1; count <= 3; count++) begin
      reset_part(1'b1, 4'd11);
      set_wells(2, 2);
      case_name = $sformatf("TEST dropped %0d cycles into finish", count);
      start_test();
      wait_armed(2, 1'b1);
      @(negedge inj_n);
      @(posedge sensor_rst);
      @(negedge clk);
      cycles(count);
      if (count < 3) leave_test(4'd11, 1'b0);
      else leave_test(4'd2, 1'b1);
    end

    reset_part(1'b1, 4'd11);
    set_wells(2, 2);
    case_name = "TEST dropped in hold";
    start_test();
    wait_done();
    cycles(3);
    leave_test(4'd2, 1'b1);
    check(fail === 1'b0, "fail set on leaving hold");

    // reset in the middle of a search
    reset_part(1'b1, 4'd11);
    set_wells(3, 3);
    case_name = "reset during settle";
    start_test();
    wait_armed(1, 1'b0);
    @(negedge clk);
    cycles(3);
    rst_n = 1'b0;
    #1;
    check_reset_outputs(4'd11);
    cycles(2);
    rst_n  = 1'b1;
    pulses = 0;
    wait_done();
    check_result(3, 1'b0, 1'b0);
    check_pulses(8);
    cycles(5);
    leave_test(4'd3, 1'b1);

    // the flag that the last pulse set is still standing when the search restarts
    reset_part(1'b1, 4'd11);
    set_wells(3, 3);
    case_name = "reset after a flagging pulse";
    start_test();
    wait_armed(3, 1'b0);
    @(negedge inj_p);
    cycles(1);
    check(flag === 1'b1, "model flag not set by a pulse at its threshold");
    rst_n = 1'b0;
    #1;
    check_reset_outputs(4'd11);
    cycles(2);
    rst_n  = 1'b1;
    pulses = 0;
    wait_done();
    check_result(15, 1'b1, 1'b1);
    check_pulses(0);
    cycles(5);
    leave_test(4'd15, 1'b1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20ms;
    error("bench did not finish");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
