// Successive-approximation search of the filter's 5-bit capacitor code against the held replica ramp.

`timescale 1ns / 1ps

module tune_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       strobe,
    output logic       ramp_rst,
    output logic       plate_rst,
    output logic       hold,
    output logic       tune_en,
    output logic       done
);

  localparam int WAIT_CLOCKS = 64;
  localparam int STEP_CLOCKS = 16;
  localparam int STEPS = 5;
  localparam int LAST_TICK = WAIT_CLOCKS + STEPS * STEP_CLOCKS;

  // STEP EDGES
  localparam logic [3:0] OPEN = 4'd0;
  localparam logic [3:0] PLATE_RELEASE = 4'd2;
  localparam logic [3:0] RAMP_RELEASE = 4'd3;
  localparam logic [3:0] RAMP_START = 4'd4;
  localparam logic [3:0] RAMP_STOP = 4'd12;
  localparam logic [3:0] STROBE_RISE = 4'd13;
  localparam logic [3:0] READ = 4'd15;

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
      plate_rst <= 1'b0;
      hold <= 1'b0;
      tune_en <= 1'b0;
      done <= 1'b0;
    end else if (!done) begin
      tick <= tick + 8'd1;

      // SETTLING WAIT
      // The ramp node and the replica plates are held in reset, and the mirror
      // current is steered away, while the bias and ramp amplifier settle.
      if (tick < 8'(WAIT_CLOCKS)) begin
        tune_en <= 1'b1;
        ramp_rst <= 1'b1;
        plate_rst <= 1'b1;
        hold <= 1'b1;

      // SEARCH STEPS
      end else if (tick < 8'(LAST_TICK)) begin
        case (cycle)
          OPEN: begin
            code[bit_index] <= 1'b1;
            ramp_rst <= 1'b1;
            plate_rst <= 1'b1;
            strobe <= 1'b0;
          end
          PLATE_RELEASE: plate_rst <= 1'b0;
          RAMP_RELEASE: ramp_rst <= 1'b0;
          RAMP_START: hold <= 1'b0;
          RAMP_STOP: hold <= 1'b1;
          STROBE_RISE: strobe <= 1'b1;
          READ: if (!cmp) code[bit_index] <= 1'b0;
          default: ;
        endcase

      // FINISH
      end else begin
        done <= 1'b1;
        tune_en <= 1'b0;
        ramp_rst <= 1'b0;
        plate_rst <= 1'b0;
        hold <= 1'b0;
        strobe <= 1'b0;
      end
    end
  end

endmodule
