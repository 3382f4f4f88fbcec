// Holds the loop in reset for a fixed count of clock cycles after enable rises.
module sequencer (
  input  logic clk,
  input  logic enable,
  output logic rst,
  output logic ready
);

  // SYNCHRONISER
  logic [1:0] sync;

  always_ff @(posedge clk or negedge enable)
    if (!enable) sync <= 2'b00;
    else         sync <= {sync[0], 1'b1};

  // RESET COUNTER
  // The count runs in Gray code so that exactly one bit changes per step,
  // which keeps the terminal-state decode below free of glitches on rst.
  localparam logic [3:0] LAST = 4'b1000;  // Gray code of 15

  logic [3:0] gray;
  logic [3:0] binary;
  logic [3:0] next;

  assign binary = gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3);
  assign next   = (binary + 4'd1) ^ ((binary + 4'd1) >> 1);

  always_ff @(posedge clk or negedge enable)
    if (!enable)                      gray <= 4'b0000;
    else if (sync[1] && gray != LAST) gray <= next;

  // OUTPUTS
  assign ready = (gray == LAST);
  assign rst   = !ready;

endmodule
