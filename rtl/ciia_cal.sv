// Trim calibration sequencer
`timescale 1ns / 1ps

module ciia_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       pg,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       done,
    output logic       hold
);

  localparam int unsigned WaitCycles = 6;

  typedef enum logic [1:0] {
    Wait,
    Search,
    Held
  } state_t;

  logic       reset_n;
  logic [1:0] sync;
  state_t     state;
  logic [2:0] count;
  logic [2:0] bit_index;

  // Reset while disabled or the bias is not good
  assign reset_n = en & pg;

  // Release the reset through two flip-flops
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  // Start-up wait, then one bit a cycle from the MSB
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= Wait;
      count     <= '0;
      bit_index <= 3'd5;
      trim      <= 6'b100000;
      done      <= 1'b0;
      hold      <= 1'b1;
    end else if (sync[1]) begin
      case (state)
        Wait: begin
          if (count == 3'(WaitCycles - 1)) begin
            state <= Search;
            hold  <= 1'b0;
          end else begin
            count <= count + 3'd1;
          end
        end

        // The comparator was strobed on the falling edge before this one.
        // A high decision means the output is positive, so the trial bit is too much.
        Search: begin
          if (cmp) trim[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state <= Held;
            done  <= 1'b1;
            hold  <= 1'b1;
          end else begin
            trim[bit_index-3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
          end
        end

        default: begin
          hold <= 1'b1;
        end
      endcase
    end
  end

endmodule
