`timescale 1ns / 1ps

module gw_sensor_model (
    input  logic [3:0] trim,
    input  logic       inj_p,
    input  logic       inj_n,
    input  logic       rst,
    input  logic       alarm_in,
    output logic       flag,
    output logic       alarm
);

  // a leg's pulse sets FLAG at every code from its well's threshold up; 16 never flags
  int      threshold_p = 16;
  int      threshold_n = 16;
  realtime latency_p = 15.0;
  realtime latency_n = 15.0;

  // codes from rest_code up trip at rest, rest_latency after the reset is released
  int      rest_code = 16;
  realtime rest_latency = 15.0;

  int unsigned clears = 0;

  initial flag = 1'b0;

  assign alarm = flag | alarm_in;

  always @(posedge rst) begin
    flag = 1'b0;
    clears++;
  end

  // a set still pending when the reset comes is lost
  task automatic trip(realtime delay);
    int unsigned generation;
    generation = clears;
    #(delay);
    if (!rst && clears == generation) flag = 1'b1;
  endtask

  // A zero-width pulse carries no charge, so a leg must still be on 1 ps after its edge.
  always @(posedge inj_p) begin
    #0.001;
    if (inj_p && trim >= threshold_p) fork trip(latency_p - 0.001); join_none
  end

  always @(posedge inj_n) begin
    #0.001;
    if (inj_n && trim >= threshold_n) fork trip(latency_n - 0.001); join_none
  end

  always @(negedge rst) begin
    if (trim >= rest_code) fork trip(rest_latency); join_none
  end

  // a hit, or a latch that powered up set
  task automatic set_flag();
    if (!rst) flag = 1'b1;
  endtask

  task automatic defaults();
    threshold_p  = 16;
    threshold_n  = 16;
    latency_p    = 15.0;
    latency_n    = 15.0;
    rest_code    = 16;
    rest_latency = 15.0;
  endtask

endmodule
