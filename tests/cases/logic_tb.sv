`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD = 125.0;
  localparam int DEPTH = 16384;

  typedef enum {CONSTANT, PATTERN, MODEL, RANDOM} source_t;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] tm = 2'b00;
  logic y1 = 1'b0;
  logic [2:0] t = 3'b000;
  logic y1_out;
  logic [1:0] y2_out;
  logic sel_in;
  logic sel_zero;
  logic sel_fs4;
  logic tdo;
  logic tvalid;

  liamash_logic dut (.*);

  int failures = 0;
  int unknowns = 0;
  int checks = 0;

  always #(PERIOD / 2) clk = !clk;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t: %s", $time, what);
  endtask

  // inputs as the logic takes them, one entry per falling edge
  int edges = 0;
  int y1_seen [DEPTH];
  int y2_seen [DEPTH];

  always @(negedge clk) begin
    y1_seen[edges] = y1;
    y2_seen[edges] = t[0] + t[1] + t[2];
    edges++;
  end

  function automatic int term(input int k);
    return 6 * y1_seen[k - 2] - 3 + 2 * (y2_seen[k - 1] - y2_seen[k - 2]);
  endfunction

  function automatic int reference(input int last);
    int total = 0;
    for (int k = last - 255; k <= last; k++)
      total += term(k);
    return total;
  endfunction

  // stimulus: the comparators decide just after clk rises
  source_t source = CONSTANT;
  logic constant_y1 = 1'b0;
  logic [2:0] constant_t = 3'b000;
  real x = 0.0;
  real v1 = 0.0;
  real v2 = 0.0;
  int pattern_step = 0;
  logic [7:0] pattern_y1 = 8'b1101_1010;
  logic [2:0] pattern_t [8] = '{3'b000, 3'b001, 3'b011, 3'b111, 3'b111, 3'b011, 3'b001, 3'b000};

  task automatic model_step();
    real w2;
    real y1_level;
    real y2_level;
    w2 = v2 / 0.5;
    y1 = v1 > 0.0;
    t[0] = w2 > -2.0 / 3.0;
    t[1] = w2 > 0.0;
    t[2] = w2 > 2.0 / 3.0;
    y1_level = y1 ? 1.0 : -1.0;
    y2_level = (2.0 * (t[0] + t[1] + t[2]) - 3.0) / 3.0;
    v2 = v2 + 2.0 * v1 - 0.5 * y1_level - 0.5 * y2_level;
    v1 = v1 + 0.25 * (x - y1_level);
  endtask

  always @(posedge clk) begin
    #5;
    case (source)
      CONSTANT: begin
        y1 = constant_y1;
        t = constant_t;
      end
      PATTERN: begin
        y1 = pattern_y1[7 - pattern_step];
        t = pattern_t[pattern_step];
        pattern_step = (pattern_step + 1) % 8;
      end
      MODEL: model_step();
      RANDOM: begin
        y1 = $urandom_range(1);
        t = $urandom_range(7);
      end
    endcase
  end

  // frame bookkeeping: tm is taken at edge A, so the first bit leaves at edge A + 274
  int next_frame = -1;
  int frames = 0;
  int expected_code = 0;
  int bits = 0;
  int code = 0;
  int last_code = 0;
  logic tvalid_before = 1'b0;
  logic running = 1'b0;

  always @(negedge clk) begin
    #1;
    if (running && tvalid && !tvalid_before) begin
      if (edges - 1 != next_frame)
        fail($sformatf("tvalid rose after edge %0d, expected %0d", edges - 1, next_frame));
      next_frame = edges - 1 + 288;
      expected_code = reference(edges - 1);
      bits = 0;
      code = 0;
    end
    tvalid_before = tvalid;
  end

  always @(posedge clk) begin
    if (running) begin
      if ((^{y1_out, y2_out, sel_in, sel_zero, sel_fs4, tdo, tvalid}) === 1'bx) begin
        unknowns++;
        fail("an output is unknown");
      end
      if (y1_out !== y1_seen[edges - 1][0] || y2_out !== 2'(y2_seen[edges - 1]))
        fail("y1_out or y2_out differs from the last sample");
      if (sel_in + sel_zero + sel_fs4 != 1)
        fail("the selects are not one-hot");
      if (tvalid) begin
        code = (code << 1) | tdo;
        bits++;
      end else if (bits > 0) begin
        checks++;
        frames++;
        if (bits != 16)
          fail($sformatf("%0d bits under tvalid", bits));
        if (code >= 32768)
          code -= 65536;
        if (code != expected_code)
          fail($sformatf("code %0d, reference %0d", code, expected_code));
        last_code = code;
        bits = 0;
      end
    end
  end

  task automatic set_mode(input logic [1:0] mode);
    @(posedge clk);
    #10;
    if (mode !== tm)
      next_frame = (mode == 2'b01 || mode == 2'b10) ? edges + 274 : -1;
    tm = mode;
    frames = 0;
    bits = 0;
  endtask

  task automatic expect_selects(input logic [1:0] mode);
    logic [2:0] wanted;
    wanted = (mode == 2'b01) ? 3'b010 : (mode == 2'b10) ? 3'b001 : 3'b100;
    checks++;
    if ({sel_in, sel_zero, sel_fs4} !== wanted)
      fail($sformatf("selects %b in mode %b", {sel_in, sel_zero, sel_fs4}, mode));
  endtask

  task automatic run_frames(input logic [1:0] mode, input int count, input int low, input int high);
    set_mode(mode);
    repeat (3) @(posedge clk);
    expect_selects(mode);
    while (frames < count)
      @(posedge clk);
    checks++;
    if (last_code < low || last_code > high)
      fail($sformatf("code %0d outside %0d..%0d", last_code, low, high));
    $display("mode %b: %0d frames, last code %0d", mode, frames, last_code);
  endtask

  task automatic run_idle(input logic [1:0] mode, input int clocks);
    set_mode(mode);
    repeat (3) @(posedge clk);
    expect_selects(mode);
    repeat (clocks) begin
      @(posedge clk);
      if (tvalid)
        fail($sformatf("tvalid in mode %b", mode));
    end
  endtask

  initial begin
    // reset with every input unknown
    tm = 2'bxx;
    y1 = 1'bx;
    t = 3'bxxx;
    source = CONSTANT;
    constant_y1 = 1'bx;
    constant_t = 3'bxxx;
    repeat (3) @(posedge clk);
    checks++;
    if ((^{y1_out, y2_out, sel_in, sel_zero, sel_fs4, tdo, tvalid}) === 1'bx) begin
      unknowns++;
      fail($sformatf("an output is unknown during reset: %b %b %b%b%b %b %b", y1_out, y2_out, sel_in, sel_zero, sel_fs4, tdo, tvalid));
    end
    if ({y1_out, y2_out, sel_in, sel_zero, sel_fs4, tdo, tvalid} !== 9'b000_100_00)
      fail("reset values");

    tm = 2'b00;
    constant_y1 = 1'b0;
    constant_t = 3'b000;
    repeat (2) @(posedge clk);
    #20 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    running = 1'b1;

    // normal operation
    source = RANDOM;
    run_idle(2'b00, 40);
    run_idle(2'b11, 300);

    // known answers
    source = CONSTANT;
    constant_y1 = 1'b1;
    constant_t = 3'b111;
    run_frames(2'b10, 2, 768, 768);
    constant_y1 = 1'b0;
    constant_t = 3'b000;
    run_frames(2'b01, 2, -768, -768);
    source = PATTERN;
    run_frames(2'b10, 2, 192, 192);

    // ideal modulator at zero and at +FS/4
    source = MODEL;
    x = 0.0;
    run_frames(2'b01, 2, -8, 8);
    x = 0.25;
    run_frames(2'b10, 2, 184, 200);

    // random streams against the reference sum
    source = RANDOM;
    run_frames(2'b10, 3, -2304, 2304);
    run_frames(2'b01, 3, -2304, 2304);

    // a change of tm part way through a frame restarts it
    set_mode(2'b10);
    repeat (150) @(posedge clk);
    checks++;
    if (frames != 0)
      fail("a frame ended too early");
    run_frames(2'b01, 1, -2304, 2304);
    run_idle(2'b00, 300);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "logic_tb failed");
    $finish;
  end

endmodule
