`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD = 125.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic [1:0] tm = 2'bxx;
  logic y1 = 1'bx;
  logic [2:0] t = 3'bxxx;
  logic y1_out;
  logic [1:0] y2_out;
  logic sel_in;
  logic sel_zero;
  logic sel_fs4;
  logic tdo;
  logic tvalid;

  liamash_logic dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int reads = 0;
  int unknown = 0;
  int shown = 0;
  logic reading = 1'b0;
  logic streams_known = 1'b0;
  int unsigned seed = 11;

  // an X or a Z in any bit makes the reduction XOR unknown. $isunknown is not used, because
  // Icarus 13 misreads it on a concatenation.
  task automatic count(input string name, input logic [1:0] value);
    if ((^value) === 1'bx) begin
      unknown++;
      if (shown < 20) begin
        shown++;
        $display("unknown %s = %b at %0t", name, value, $time);
      end
    end
  endtask

  task automatic read_outputs();
    reads++;
    count("y1_out", {1'b0, y1_out});
    count("y2_out", y2_out);
    count("sel_in", {1'b0, sel_in});
    count("sel_zero", {1'b0, sel_zero});
    count("sel_fs4", {1'b0, sel_fs4});
    count("tdo", {1'b0, tdo});
    count("tvalid", {1'b0, tvalid});
  endtask

  always @(clk) begin
    #1;
    if (reading)
      read_outputs();
  end

  // streams as from the comparator latches, 5 ns after the rising edge
  always @(posedge clk) begin
    #5;
    if (streams_known) begin
      y1 = $urandom(seed) % 2;
      t = $urandom(seed) % 8;
    end
  end

  task automatic reset_with_unknown_inputs(input int clocks);
    streams_known = 1'b0;
    tm = 2'bxx;
    y1 = 1'bx;
    t = 3'bxxx;
    rst_n = 1'b0;
    #1 reading = 1'b1;
    repeat (clocks) @(posedge clk);
    #20;
    tm = 2'b00;
    y1 = 1'b0;
    t = 3'b000;
    streams_known = 1'b1;
    rst_n = 1'b1;
  endtask

  task automatic hold_mode(input logic [1:0] mode, input int clocks);
    @(posedge clk);
    #10 tm = mode;
    repeat (clocks) @(posedge clk);
  endtask

  int frames = 0;
  always @(posedge tvalid) frames++;

  initial begin
    #30;
    reset_with_unknown_inputs(8);

    hold_mode(2'b00, 100);
    hold_mode(2'b01, 300);
    hold_mode(2'b10, 300);
    hold_mode(2'b11, 100);
    hold_mode(2'b10, 150);

    // second reset in the middle of the sum
    #40 reset_with_unknown_inputs(5);
    hold_mode(2'b01, 300);
    hold_mode(2'b00, 50);

    if (frames < 3)
      $fatal(1, "%0d frames under tvalid, the modes were not run", frames);
    $display("frames = %0d", frames);
    $display("reads = %0d", reads);
    $display("unknown = %0d", unknown);
    $finish;
  end

endmodule
