`timescale 1ns/1ps

module liamash_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] tm,
    input  logic       y1,
    input  logic [2:0] t,
    output logic       y1_out,
    output logic [1:0] y2_out,
    output logic       sel_in,
    output logic       sel_zero,
    output logic       sel_fs4,
    output logic       tdo,
    output logic       tvalid
);

  localparam int FLUSH = 16;
  localparam int SUM = 256;
  localparam int WIDTH = 16;
  localparam int FRAME = FLUSH + SUM + WIDTH;

  logic [1:0] tm_meta;
  logic [1:0] tm_sync;
  logic [1:0] tm_last;
  logic y1_last;
  logic [1:0] y2_last;
  logic [8:0] step;
  logic signed [WIDTH-1:0] sum;
  logic [WIDTH-1:0] code;
  logic signed [5:0] term;
  logic signed [WIDTH-1:0] total;
  logic testing;
  logic restart;

  assign testing = (tm_sync == 2'b01) || (tm_sync == 2'b10);
  assign restart = tm_sync != tm_last;

  // 3Y[n] = 6 y1[n-1] - 3 + 2 (y2[n] - y2[n-1])
  assign term = (y1_last ? 6'sd3 : -6'sd3)
              + 6'sd2 * ($signed({4'b0000, y2_out}) - $signed({4'b0000, y2_last}));
  assign total = sum + {{(WIDTH - 6){term[5]}}, term};

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tm_meta <= 2'b00;
      tm_sync <= 2'b00;
      tm_last <= 2'b00;
      y1_out <= 1'b0;
      y2_out <= 2'b00;
      y1_last <= 1'b0;
      y2_last <= 2'b00;
      sel_in <= 1'b1;
      sel_zero <= 1'b0;
      sel_fs4 <= 1'b0;
      step <= '0;
      sum <= '0;
      code <= '0;
      tdo <= 1'b0;
      tvalid <= 1'b0;
    end else begin
      tm_meta <= tm;
      tm_sync <= tm_meta;
      tm_last <= tm_sync;

      y1_out <= y1;
      y2_out <= {1'b0, t[0]} + {1'b0, t[1]} + {1'b0, t[2]};
      y1_last <= y1_out;
      y2_last <= y2_out;

      sel_in <= !testing;
      sel_zero <= tm_sync == 2'b01;
      sel_fs4 <= tm_sync == 2'b10;

      // flush, sum, then shift the code out
      if (restart || !testing) begin
        step <= '0;
        sum <= '0;
        tdo <= 1'b0;
        tvalid <= 1'b0;
      end else begin
        step <= (step == FRAME - 1) ? '0 : step + 1'b1;

        if (step < FLUSH)
          sum <= '0;
        else if (step < FLUSH + SUM)
          sum <= total;

        if (step == FLUSH + SUM - 1) begin
          tdo <= total[WIDTH-1];
          code <= total << 1;
          tvalid <= 1'b1;
        end else if (step == FRAME - 1) begin
          tdo <= 1'b0;
          tvalid <= 1'b0;
        end else if (step >= FLUSH + SUM) begin
          tdo <= code[WIDTH-1];
          code <= code << 1;
        end
      end
    end
  end

endmodule
