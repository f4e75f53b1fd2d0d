// sibvref_tac reset test

`timescale 1ns / 1ps

module sibvref_tac_reset_tb;

  localparam logic [15:0] KEY = 16'hA53C;
  localparam int PROBLEMS_SHOWN = 8;
  localparam int SEED = 104729;

  logic       clk;
  logic       rst_n;
  logic       cs_n;
  logic       sdi;
  logic       tp_en;
  logic [2:0] tp_sel;

  sibvref_tac dut (
      .clk(clk),
      .rst_n(rst_n),
      .cs_n(cs_n),
      .sdi(sdi),
      .tp_en(tp_en),
      .tp_sel(tp_sel)
  );

  int    unknown_outputs = 0;
  int    reset_mismatches = 0;
  int    samples = 0;
  int    problems = 0;
  bit    watching = 1'b0;
  bit    expect_reset = 1'b0;
  string phase = "power-up";
  int    seed = SEED;

  // run the clock at 50 MHz on demand
  bit clock_run = 1'b0;

  always begin
    wait (clock_run);
    clk = 1'b1;
    #10 clk = 1'b0;
    #10;
  end

  // sample every output bit
  task automatic sample(string moment);
    logic [3:0] outputs = {tp_en, tp_sel};
    int unknown = 0;
    if (watching) begin
      samples++;
      for (int index = 0; index < 4; index++) if ($isunknown(outputs[index])) unknown++;
      unknown_outputs += unknown;
      if (unknown != 0) begin
        problems++;
        if (problems <= PROBLEMS_SHOWN)
          $display("UNKNOWN at %0t in %s, %s: tp_en %b tp_sel %b", $time, phase, moment, tp_en, tp_sel);
      end
      if (expect_reset && outputs !== 4'b0000) begin
        reset_mismatches++;
        problems++;
        if (problems <= PROBLEMS_SHOWN)
          $display("MISMATCH at %0t in %s, %s: tp_en %b tp_sel %b, reset state 0 000", $time, phase,
                   moment, tp_en, tp_sel);
      end
    end
  endtask

  always @(posedge clk) #1 sample("after a rising edge");
  always @(negedge clk) #1 sample("after a falling edge");

  task automatic start_phase(string name);
    phase = name;
    $display("phase: %s", name);
  endtask

  // draw 0, 1 or X
  function automatic logic any_level();
    case ($unsigned($random(seed)) % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  function automatic logic any_bit();
    return $unsigned($random(seed)) % 2;
  endfunction

  // drive the inputs for the next rising edge
  task automatic cycle(logic select_n, logic data);
    @(negedge clk);
    cs_n = select_n;
    sdi  = data;
  endtask

  task automatic frame(logic [15:0] value, int length);
    for (int index = length - 1; index >= 0; index--) cycle(1'b0, value[index]);
    cycle(1'b1, 1'b0);
    @(posedge clk);
    #2;
  endtask

  // turn the port on, so that a reset has something to clear
  task automatic turn_port_on();
    frame(KEY, 16);
    frame(16'hB0, 8);
    if (tp_en !== 1'b1 || tp_sel !== 3'd3) begin
      reset_mismatches++;
      $display("MISMATCH at %0t in %s: the port did not turn on before the reset (tp_en %b tp_sel %b)",
               $time, phase, tp_en, tp_sel);
    end
  endtask

  initial begin
    #1_000_000;
    $display("watchdog: the test did not finish in 1 ms of simulated time");
    $fatal(1);
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // assert reset before the first clock edge, every input unknown
    start_phase("power-up, reset asserted before the first clock edge");
    #5 rst_n = 1'b0;
    watching = 1'b1;
    expect_reset = 1'b1;
    #1 sample("after reset assertion");
    #20 sample("with the clock still unknown");
    clk = 1'b0;
    #9 sample("with the clock low");

    // run the clock with reset held
    start_phase("reset held, cs_n high");
    clock_run = 1'b1;
    repeat (8) cycle(1'b1, 1'bx);

    start_phase("reset held, cs_n and sdi random, X included");
    repeat (32) cycle(any_level(), any_level());

    // release between edges with cs_n high
    start_phase("reset released, cs_n high");
    cycle(1'b1, 1'b0);
    #4 rst_n = 1'b1;
    #1 sample("after reset release");
    repeat (8) cycle(1'b1, any_bit());

    // random traffic checks only for unknown outputs
    start_phase("after release, cs_n and sdi random");
    cycle(1'b1, 1'b0);
    expect_reset = 1'b0;
    repeat (200) cycle(any_bit(), any_bit());
    cycle(1'b1, 1'b0);

    // clear an enabled port between edges
    start_phase("reset of an enabled port, clock running");
    turn_port_on();
    @(negedge clk);
    #4 rst_n = 1'b0;
    expect_reset = 1'b1;
    #1 sample("after reset assertion");
    repeat (16) cycle(any_level(), any_level());
    cycle(1'b1, 1'b0);
    #4 rst_n = 1'b1;
    #1 sample("after reset release");
    repeat (8) cycle(1'b1, any_bit());

    start_phase("reset of an enabled port, clock stopped");
    cycle(1'b1, 1'b0);
    expect_reset = 1'b0;
    turn_port_on();
    @(negedge clk);
    clock_run = 1'b0;
    #15 rst_n = 1'b0;
    expect_reset = 1'b1;
    #1 sample("after reset assertion");
    cs_n = 1'bx;
    sdi  = 1'bx;
    #50 sample("with the clock stopped");
    cs_n = 1'b1;
    sdi  = 1'b0;
    #50 rst_n = 1'b1;
    #1 sample("after reset release");
    #10 clock_run = 1'b1;
    repeat (8) cycle(1'b1, any_bit());

    watching = 1'b0;
    $display("output samples: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_mismatches = %0d", reset_mismatches);
    $finish;
  end

endmodule
