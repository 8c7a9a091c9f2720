`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD = 125.0;
  localparam int DEPTH = 16384;
  localparam int WIDTH = 16;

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

  always #(PERIOD / 2) clk = !clk;

  // record from the model: {tm, y1, t} per falling edge, and {edge, code} per frame
  logic [5:0] stimulus [DEPTH];
  logic [47:0] expected [DEPTH];
  int clocks;
  int frame_count;

  int errors = 0;
  int checks = 0;
  int frames_read = 0;

  task automatic fail(input string what);
    errors++;
    if (errors <= 20)
      $display("FAIL at %0t: %s", $time, what);
  endtask

  function automatic logic [2:0] selects_for(input logic [1:0] mode);
    case (mode)
      2'b01: return 3'b010;
      2'b10: return 3'b001;
      default: return 3'b100;
    endcase
  endfunction

  function automatic int ones(input logic [2:0] bits);
    return bits[0] + bits[1] + bits[2];
  endfunction

  // tester side: outputs of falling edge k are read at the next rising edge
  int next_frame = 0;
  int frame_edge = -1;
  int bits = 0;
  logic [WIDTH-1:0] code = '0;
  logic tvalid_before = 1'b0;
  logic [8:0] held;

  task automatic read_outputs(input int k);
    logic [1:0] mode_seen;
    mode_seen = (k >= 2) ? stimulus[k - 2][5:4] : 2'b00;
    checks++;

    if ((^{y1_out, y2_out, sel_in, sel_zero, sel_fs4, tdo, tvalid}) === 1'bx)
      fail($sformatf("edge %0d: an output is unknown", k));
    if (y1_out !== stimulus[k][3] || y2_out !== 2'(ones(stimulus[k][2:0])))
      fail($sformatf("edge %0d: streams %b %0d, registered %b %b", k, y1_out, y2_out,
                     stimulus[k][3], stimulus[k][2:0]));
    if ({sel_in, sel_zero, sel_fs4} !== selects_for(mode_seen))
      fail($sformatf("edge %0d: selects %b with tm %b two edges before", k,
                     {sel_in, sel_zero, sel_fs4}, mode_seen));

    if (tvalid && !tvalid_before) begin
      frame_edge = k;
      bits = 0;
      code = '0;
    end
    if (tvalid) begin
      code = {code[WIDTH-2:0], tdo};
      bits++;
    end else if (tvalid_before) begin
      check_frame();
    end
    tvalid_before = tvalid;
  endtask

  task automatic check_frame();
    int edge_wanted;
    logic signed [WIDTH-1:0] code_wanted;
    frames_read++;
    if (bits != WIDTH)
      fail($sformatf("frame at edge %0d: %0d bits under tvalid", frame_edge, bits));
    while (next_frame < frame_count && int'(expected[next_frame][47:16]) < frame_edge) begin
      fail($sformatf("no frame at edge %0d", int'(expected[next_frame][47:16])));
      next_frame++;
    end
    if (next_frame >= frame_count) begin
      fail($sformatf("frame at edge %0d, none expected", frame_edge));
      return;
    end
    edge_wanted = int'(expected[next_frame][47:16]);
    code_wanted = expected[next_frame][15:0];
    if (edge_wanted != frame_edge) begin
      fail($sformatf("frame at edge %0d, none expected", frame_edge));
      return;
    end
    next_frame++;
    if (code !== code_wanted)
      fail($sformatf("frame at edge %0d: code %0d, model %0d", frame_edge, $signed(code),
                     code_wanted));
    else
      $display("frame at edge %0d: code %0d", frame_edge, $signed(code));
  endtask

  initial begin
    if (!$value$plusargs("clocks=%d", clocks) || !$value$plusargs("frames=%d", frame_count))
      $fatal(1, "plusargs clocks and frames are required");
    if (clocks < 1 || clocks > DEPTH || frame_count < 1 || frame_count > DEPTH)
      $fatal(1, "record of %0d clocks and %0d frames", clocks, frame_count);
    $readmemh("stimulus.hex", stimulus, 0, clocks - 1);
    $readmemh("frames.hex", expected, 0, frame_count - 1);
    if ((^stimulus[0]) === 1'bx || (^stimulus[clocks - 1]) === 1'bx
        || (^expected[0]) === 1'bx || (^expected[frame_count - 1]) === 1'bx)
      $fatal(1, "stimulus.hex or frames.hex is short or missing");

    // reset across two falling edges
    repeat (2) @(posedge clk);
    #20 rst_n = 1'b1;

    // inputs settle 5 ns after the rising edge, as from the comparator latches
    for (int k = 0; k < clocks; k++) begin
      @(posedge clk);
      if (k > 0)
        read_outputs(k - 1);
      held = {y1_out, y2_out, sel_in, sel_zero, sel_fs4, tdo, tvalid};
      #5 {tm, y1, t} = stimulus[k];

      #(PERIOD / 2 - 6);
      if ({y1_out, y2_out, sel_in, sel_zero, sel_fs4, tdo, tvalid} !== held)
        fail($sformatf("edge %0d: outputs changed before the falling edge", k));
      @(negedge clk);
      #1;
      if (y1_out !== stimulus[k][3] || y2_out !== 2'(ones(stimulus[k][2:0])))
        fail($sformatf("edge %0d: streams not registered on the falling edge", k));
    end
    @(posedge clk);
    read_outputs(clocks - 1);

    while (next_frame < frame_count) begin
      fail($sformatf("no frame at edge %0d", int'(expected[next_frame][47:16])));
      next_frame++;
    end

    $display("checks = %0d", checks);
    $display("frames_read = %0d", frames_read);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
