// sibvref_tac testbench

`timescale 1ns / 1ps

module sibvref_tac_tb;

  localparam logic [15:0] KEY = 16'hA53C;
  localparam int RANDOM_FRAMES = 2000;
  localparam int MISMATCHES_SHOWN = 8;
  localparam int SEED = 7919;

  logic       clk = 1'b0;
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

  int    failures = 0;
  int    unknown_outputs = 0;
  bit    checking = 1'b0;
  string case_name = "power-up";
  int    seed = SEED;

  // run the clock at 50 MHz on demand
  bit clock_run = 1'b0;

  always begin
    wait (clock_run);
    clk = 1'b1;
    #10 clk = 1'b0;
    #10;
  end

  // reference model
  bit       model_unlocked;
  bit       model_en;
  bit [2:0] model_sel;
  bit       frame_bits[$];
  int       keys_accepted = 0;
  int       commands_applied = 0;

  function automatic void model_lock();
    model_unlocked = 1'b0;
    model_en       = 1'b0;
    model_sel      = 3'd0;
  endfunction

  function automatic void model_end_frame();
    logic [15:0] word = '0;
    foreach (frame_bits[index]) word = {word[14:0], frame_bits[index]};

    // judge the frame by its length
    case (frame_bits.size())
      16: begin
        if (word == KEY) begin
          model_unlocked = 1'b1;
          keys_accepted++;
        end else begin
          model_lock();
        end
      end
      8: begin
        if (model_unlocked && word[3:0] == 4'd0) begin
          model_en  = word[7];
          model_sel = word[7] ? word[6:4] : 3'd0;
          commands_applied++;
        end else begin
          model_lock();
        end
      end
      default: model_lock();
    endcase
    frame_bits.delete();
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_lock();
      frame_bits.delete();
    end else if (!cs_n) begin
      frame_bits.push_back(sdi);
    end else if (frame_bits.size() != 0) begin
      model_end_frame();
    end
  end

  // compare with the model
  function automatic int unknown_bits();
    logic [3:0] outputs = {tp_en, tp_sel};
    int count = 0;
    for (int index = 0; index < 4; index++) if ($isunknown(outputs[index])) count++;
    return count;
  endfunction

  task automatic compare(string moment);
    if (checking) begin
      unknown_outputs += unknown_bits();
      if (tp_en !== model_en || tp_sel !== model_sel) begin
        failures++;
        if (failures <= MISMATCHES_SHOWN)
          $display("MISMATCH at %0t in %s, %s: tp_en %b tp_sel %b, model %b %b", $time, case_name,
                   moment, tp_en, tp_sel, model_en, model_sel);
      end
    end
  endtask

  always @(clk) begin
    #1 compare(clk ? "after a rising edge" : "after a falling edge");
  end

  always @(rst_n) begin
    #1 compare(rst_n ? "after reset release" : "after reset assertion");
  end

  // check against a stated port state
  task automatic expect_port(bit enable, bit [2:0] channel);
    if (tp_en !== enable || tp_sel !== channel) begin
      failures++;
      if (failures <= MISMATCHES_SHOWN)
        $display("MISMATCH at %0t in %s: tp_en %b tp_sel %b, expected %b %b", $time, case_name,
                 tp_en, tp_sel, enable, channel);
    end
    if (model_en != enable || model_sel != channel) begin
      failures++;
      if (failures <= MISMATCHES_SHOWN)
        $display("MISMATCH at %0t in %s: model %b %b, expected %b %b", $time, case_name,
                 model_en, model_sel, enable, channel);
    end
  endtask

  // draw from the fixed-seed stream
  function automatic int pick(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic start_case(string name);
    case_name = name;
    $display("case: %s", name);
  endtask

  // drive the inputs for the next rising edge
  task automatic cycle(bit select_n, bit data);
    @(negedge clk);
    cs_n = select_n;
    sdi  = data;
  endtask

  // shift bits MSB first, leaving the frame open
  task automatic shift_bits(logic [31:0] value, int length);
    for (int index = length - 1; index >= 0; index--) cycle(1'b0, value[index]);
  endtask

  // close the frame at the next rising edge
  task automatic close_frame();
    cycle(1'b1, pick(2));
    @(posedge clk);
    #2;
  endtask

  task automatic frame(logic [31:0] value, int length);
    shift_bits(value, length);
    close_frame();
  endtask

  task automatic idle(int edges);
    repeat (edges) cycle(1'b1, pick(2));
  endtask

  // stop the clock low with cs_n high, then start it again
  // The restart gives a rising edge at once with the inputs set here, so the caller must wait for
  // a falling edge before it drives them again. It may check the outputs 2 ns after return.
  task automatic pause_clock(int stopped_ns, bit select_n_at_restart, bit data_at_restart);
    @(negedge clk);
    cs_n = 1'b1;
    clock_run = 1'b0;
    #(stopped_ns / 2);
    sdi = ~sdi;
    compare("with the clock stopped");
    #(stopped_ns - stopped_ns / 2);
    cs_n = select_n_at_restart;
    sdi  = data_at_restart;
    #5 clock_run = 1'b1;
  endtask

  // pulse rst_n in the low half of the clock
  task automatic reset_pulse(int held_edges, bit select_n);
    if (clk) @(negedge clk);
    #4 rst_n = 1'b0;
    checking = 1'b1;
    #2 expect_port(1'b0, 3'd0);
    if (held_edges == 0) begin
      #2 rst_n = 1'b1;
    end else begin
      repeat (held_edges) cycle(select_n, pick(2));
      #4 rst_n = 1'b1;
    end
  endtask

  // check the lock through a probe command
  task automatic expect_locked();
    frame(32'hF0, 8);
    expect_port(1'b0, 3'd0);
  endtask

  task automatic expect_unlocked();
    frame(32'hF0, 8);
    expect_port(1'b1, 3'd7);
  endtask

  task automatic unlock_and_enable(bit [7:0] command);
    frame(KEY, 16);
    frame(command, 8);
    expect_port(command[7], command[7] ? command[6:4] : 3'd0);
  endtask

  // random stream with a bias towards valid frames
  int random_resets = 0;
  int random_pauses = 0;
  int random_joins = 0;

  function automatic logic [31:0] random_value(int length);
    logic [31:0] value = $random(seed);
    int draw = pick(100);
    if (length == 16 && draw < 50) value = KEY;
    else if (length == 16 && draw < 80) value = KEY ^ (32'd1 << pick(16));
    else if (length == 8 && draw < 70) value[3:0] = 4'd0;
    else if (length == 8 && draw < 85) value[3:0] = 4'd1 << pick(4);
    return value;
  endfunction

  function automatic int random_length();
    int draw = pick(100);
    if (draw < 35) return 16;
    if (draw < 70) return 8;
    return pick(21);
  endfunction

  task automatic random_stream(int frames);
    for (int count = 0; count < frames; count++) begin
      int          length = random_length();
      logic [31:0] value = random_value(length);
      int          reset_at = pick(100) < 2 ? pick(length + 1) : -1;
      int          gap = pick(100);

      // shift, with a reset now and then
      for (int index = length - 1; index >= 0; index--) begin
        cycle(1'b0, value[index]);
        if (index == reset_at) begin
          reset_pulse(pick(3), pick(2));
          random_resets++;
        end
      end

      // end the frame, or let it run into the next
      if (gap < 5) begin
        random_joins++;
      end else if (gap < 10) begin
        pause_clock(20 + pick(400), 1'b1, pick(2));
        random_pauses++;
      end else begin
        idle(1 + pick(4));
        if (pick(100) < 2) begin
          reset_pulse(pick(3), 1'b1);
          random_resets++;
        end
      end
    end
    idle(2);
  endtask

  initial begin
    #20_000_000;
    $display("watchdog: the bench did not finish in 20 ms of simulated time");
    $fatal(1);
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    cs_n  = 1'b1;
    sdi   = 1'b0;
    rst_n = 1'b1;
    clock_run = 1'b1;

    start_case("reset, then a command while locked");
    idle(2);
    reset_pulse(2, 1'b1);
    expect_port(1'b0, 3'd0);
    frame(8'hB0, 8);
    expect_port(1'b0, 3'd0);

    start_case("key, 8'hB0, key again, 8'hD0");
    frame(KEY, 16);
    expect_port(1'b0, 3'd0);
    frame(8'hB0, 8);
    expect_port(1'b1, 3'd3);
    frame(KEY, 16);
    expect_port(1'b1, 3'd3);
    frame(8'hD0, 8);
    expect_port(1'b1, 3'd5);

    // clock pauses
    start_case("clock stops with cs_n high right after the last command bit");
    shift_bits(8'hE0, 8);
    pause_clock(500, 1'b1, 1'b0);
    #2 expect_port(1'b1, 3'd6);
    frame(8'h90, 8);
    expect_port(1'b1, 3'd1);

    start_case("clock stops with cs_n high right after the last key bit");
    reset_pulse(0, 1'b1);
    shift_bits(KEY, 16);
    pause_clock(300, 1'b1, 1'b1);
    #2 expect_port(1'b0, 3'd0);
    frame(8'hC0, 8);
    expect_port(1'b1, 3'd4);

    start_case("clock stops with cs_n high between frames");
    frame(KEY, 16);
    idle(2);
    pause_clock(1000, 1'b1, 1'b0);
    frame(8'hA0, 8);
    expect_port(1'b1, 3'd2);
    pause_clock(40, 1'b1, 1'b1);
    idle(1);
    pause_clock(25, 1'b1, 1'b0);
    frame(8'hF0, 8);
    expect_port(1'b1, 3'd7);

    start_case("cs_n falls before the clock restarts, so the frames join");
    shift_bits(KEY, 16);
    pause_clock(200, 1'b0, 1'b1);
    #2 expect_port(1'b1, 3'd7);
    frame(8'h30, 7);
    expect_port(1'b0, 3'd0);
    expect_locked();

    // reset between edges
    start_case("reset in a command frame, then a command");
    unlock_and_enable(8'hD0);
    shift_bits(8'h05, 5);
    reset_pulse(2, 1'b0);
    cycle(1'b1, 1'b0);
    frame(8'hB0, 8);
    expect_port(1'b0, 3'd0);
    unlock_and_enable(8'hB0);

    start_case("reset in a key frame, then the key");
    reset_pulse(0, 1'b1);
    shift_bits(KEY >> 6, 10);
    reset_pulse(1, 1'b1);
    frame(KEY, 16);
    frame(8'hE0, 8);
    expect_port(1'b1, 3'd6);

    // Drive the key's first bit before the release, so that the key is the whole frame after it.
    start_case("reset released with cs_n low, then a key");
    shift_bits(KEY >> 12, 4);
    #4 rst_n = 1'b0;
    repeat (2) cycle(1'b0, pick(2));
    cycle(1'b0, KEY[15]);
    #4 rst_n = 1'b1;
    frame(KEY, 15);
    frame(8'hC0, 8);
    expect_port(1'b1, 3'd4);

    start_case("reset with no clock edge while it is held");
    idle(1);
    reset_pulse(0, 1'b1);
    expect_port(1'b0, 3'd0);
    expect_locked();

    // frames one edge apart
    start_case("back-to-back frames");
    frame(KEY, 16);
    frame(8'h90, 8);
    frame(KEY, 16);
    frame(8'hA0, 8);
    expect_port(1'b1, 3'd2);
    frame(8'hF0, 8);
    frame(8'h80, 8);
    expect_port(1'b1, 3'd0);
    frame(8'h01, 8);
    frame(8'hB0, 8);
    expect_port(1'b0, 3'd0);

    // wrong lengths
    start_case("17-bit frame, the key and one more bit");
    unlock_and_enable(8'hB0);
    frame({KEY, 1'b0}, 17);
    expect_port(1'b0, 3'd0);
    expect_locked();

    start_case("24-bit frame, the key and a command");
    unlock_and_enable(8'hB0);
    frame({KEY, 8'hB0}, 24);
    expect_port(1'b0, 3'd0);
    expect_locked();

    start_case("9-bit frame, a command and one more bit");
    unlock_and_enable(8'hB0);
    frame({8'hB0, 1'b0}, 9);
    expect_port(1'b0, 3'd0);
    expect_locked();

    start_case("15-bit frame, the key without its last bit");
    unlock_and_enable(8'hB0);
    frame(KEY >> 1, 15);
    expect_port(1'b0, 3'd0);
    expect_locked();

    start_case("7-bit frame, a command without its last bit");
    unlock_and_enable(8'hB0);
    frame(8'hB0 >> 1, 7);
    expect_port(1'b0, 3'd0);
    expect_locked();

    start_case("1-bit frame");
    unlock_and_enable(8'hB0);
    frame(1'b1, 1);
    expect_port(1'b0, 3'd0);
    expect_locked();

    // wrong contents
    start_case("wrong key, first bit flipped");
    unlock_and_enable(8'hB0);
    frame(KEY ^ 16'h8000, 16);
    expect_port(1'b0, 3'd0);
    expect_locked();

    start_case("wrong key, last bit flipped");
    unlock_and_enable(8'hB0);
    frame(KEY ^ 16'h0001, 16);
    expect_port(1'b0, 3'd0);
    expect_locked();

    start_case("wrong key while locked, first bit flipped");
    frame(KEY ^ 16'h8000, 16);
    expect_locked();

    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      start_case($sformatf("reserved bit %0d set", bit_index));
      unlock_and_enable(8'hB0);
      frame(8'hB0 | (8'd1 << bit_index), 8);
      expect_port(1'b0, 3'd0);
      expect_locked();
    end

    start_case("command while locked");
    frame(8'hD0, 8);
    expect_port(1'b0, 3'd0);
    frame(KEY, 16);
    frame(8'hD0, 8);
    expect_port(1'b1, 3'd5);

    start_case("command with bit 7 low");
    unlock_and_enable(8'hB0);
    frame(8'h00, 8);
    expect_port(1'b0, 3'd0);
    expect_unlocked();
    frame(8'h50, 8);
    expect_port(1'b0, 3'd0);
    frame(8'hC0, 8);
    expect_port(1'b1, 3'd4);

    // random stream
    start_case($sformatf("random stream of %0d frames, seed %0d", RANDOM_FRAMES, SEED));
    keys_accepted = 0;
    commands_applied = 0;
    random_stream(RANDOM_FRAMES);
    $display("random stream: %0d keys accepted, %0d commands applied, %0d resets, %0d clock stops, %0d joined frames",
             keys_accepted, commands_applied, random_resets, random_pauses, random_joins);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
