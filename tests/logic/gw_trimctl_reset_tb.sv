`timescale 1ns / 1ps

module gw_trimctl_reset_tb;

  localparam realtime PERIOD = 25.0;
  localparam int TRIALS = 40;
  localparam int RUN_CYCLES = 80;

  logic       clock = 1'b0;
  logic       clock_unknown = 1'b1;
  logic       clk;
  logic       rst_n = 1'bx;
  logic       test = 1'bx;
  logic       flag = 1'bx;
  logic       code_valid = 1'b0;
  logic [3:0] code_in = 4'bx;

  logic [3:0] trim;
  logic [3:0] code;
  logic       inj_p;
  logic       inj_n;
  logic       sensor_rst;
  logic       done;
  logic       fail;
  logic       flag_at_entry;

  int unknowns = 0;
  int samples = 0;
  int seed = 20;

  always #(PERIOD / 2) clock = !clock;

  assign clk = clock_unknown ? 1'bx : clock;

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

  // one count for each output port that holds an x or z bit
  task automatic sample(input string when);
    int bad;
    bad = $isunknown(trim) + $isunknown(inj_p) + $isunknown(inj_n) + $isunknown(sensor_rst)
        + $isunknown(code) + $isunknown(done) + $isunknown(fail) + $isunknown(flag_at_entry);
    samples++;
    if (bad != 0) begin
      unknowns += bad;
      $display("unknown: %s: trim %b inj_p %b inj_n %b sensor_rst %b code %b done %b fail %b flag_at_entry %b",
               when, trim, inj_p, inj_n, sensor_rst, code, done, fail, flag_at_entry);
    end
  endtask

  function automatic logic random_bit();
    return 1'($random(seed));
  endfunction

  // Fuse inputs are static, so each trial gives them one known value. With code_valid low,
  // code_in stays unknown to show that it is not read.
  task automatic trial(input int number);
    int unsigned wait_ps;
    wait_ps = $unsigned($random(seed)) % 25000;
    #(wait_ps * 1ps);
    rst_n         = 1'b0;
    test          = 1'bx;
    flag          = 1'bx;
    clock_unknown = (number % 4 == 1);
    code_valid    = random_bit();
    code_in       = code_valid ? 4'($random(seed)) : 4'bx;
    #1;
    sample($sformatf("trial %0d, reset asserted", number));
    repeat (3) begin
      @(negedge clock);
      sample($sformatf("trial %0d, in reset", number));
    end

    clock_unknown = 1'b0;
    test = random_bit();
    flag = random_bit();
    @(negedge clock);
    rst_n = 1'b1;
    for (int count = 0; count < RUN_CYCLES; count++) begin
      @(negedge clock);
      sample($sformatf("trial %0d, cycle %0d after reset", number, count));
      if ($unsigned($random(seed)) % 16 == 0) test = !test;
      flag = random_bit();
    end
  endtask

  // rst_n comes up unknown and falls with no clock edge yet
  initial begin
    #0.5;
    rst_n = 1'b0;
    #1;
    sample("power-up, no clock edge yet");
    for (int number = 0; number < TRIALS; number++) trial(number);
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
