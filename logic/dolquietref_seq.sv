`timescale 1ns / 1ps

module dolquietref_seq #(
    parameter int HOLD_CYCLES = 100
) (
    input  logic clk,
    input  logic en,
    output logic byp
);

  localparam int WIDTH = $clog2(HOLD_CYCLES + 1);

  logic [1:0] enable_sync;
  logic [WIDTH-1:0] count;
  logic hold;

  // en synchroniser
  always_ff @(posedge clk or negedge en) begin
    if (!en) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};
  end

  // hold counter
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count <= '0;
      hold  <= 1'b1;
    end else if (enable_sync[1] && hold) begin
      count <= count + 1'b1;
      hold  <= (count + 1'b1 < WIDTH'(HOLD_CYCLES));
    end
  end

  // en also closes the bypass directly, because a simulator that starts with en
  // already low sees no negedge and would leave the registers unknown until a clock edge.
  assign byp = !en || hold;

endmodule
