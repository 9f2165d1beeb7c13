// Successive-approximation search of the filter's 5-bit capacitor code against the replica ramp.

`timescale 1ns / 1ps

module tune_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       strobe,
    output logic       ramp_rst,
    output logic       tune_en,
    output logic       done
);

  localparam int WAIT_CLOCKS = 64;
  localparam int STEP_CLOCKS = 16;
  localparam int STEPS = 5;
  localparam int LAST_TICK = WAIT_CLOCKS + STEPS * STEP_CLOCKS;

  logic [7:0] tick;  // clock edges seen since reset
  logic [7:0] offset;
  logic [2:0] step;
  logic [3:0] cycle;
  logic [2:0] bit_index;

  assign offset = tick - 8'(WAIT_CLOCKS);
  assign step = offset[6:4];
  assign cycle = offset[3:0];
  assign bit_index = 3'(STEPS - 1) - step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick <= '0;
      code <= '0;
      strobe <= 1'b0;
      ramp_rst <= 1'b0;
      tune_en <= 1'b0;
      done <= 1'b0;
    end else if (!done) begin
      tick <= tick + 8'd1;

      // SETTLING WAIT
      // The ramp node is held in reset while the bias and ramp amplifier settle.
      if (tick < 8'(WAIT_CLOCKS)) begin
        tune_en <= 1'b1;
        ramp_rst <= 1'b1;

      // SEARCH STEPS
      end else if (tick < 8'(LAST_TICK)) begin
        case (cycle)
          4'd0: begin
            code[bit_index] <= 1'b1;
            ramp_rst <= 1'b1;
          end
          4'd4: ramp_rst <= 1'b0;
          4'd12: strobe <= 1'b1;
          4'd14: if (!cmp) code[bit_index] <= 1'b0;
          4'd15: strobe <= 1'b0;
          default: ;
        endcase

      // FINISH
      end else begin
        done <= 1'b1;
        tune_en <= 1'b0;
        ramp_rst <= 1'b0;
        strobe <= 1'b0;
      end
    end
  end

endmodule
