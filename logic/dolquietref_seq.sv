`timescale 1ns / 1ps

module dolquietref_seq #(
    parameter int HOLD_CYCLES = 100
) (
    input  logic clk,
    input  logic en,
    input  logic pgood,
    output logic byp,
    output logic clk_req
);

  localparam int WIDTH = $clog2(HOLD_CYCLES + 1);

  logic run;
  logic [1:0] enable_sync;
  logic [WIDTH-1:0] count;
  logic hold;

  // the sequencer is held in reset until the core regulates, so that en tied to the
  // supply, or high before it, still starts every power-up from a known state
  assign run = en & pgood;

  // run synchroniser
  always_ff @(posedge clk or negedge run) begin
    if (!run) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};
  end

  // hold counter
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      count <= '0;
      hold  <= 1'b1;
    end else if (enable_sync[1] && hold) begin
      count <= count + 1'b1;
      hold  <= (count + 1'b1 < WIDTH'(HOLD_CYCLES));
    end
  end

  // run also closes the bypass directly, because a simulator that starts with run
  // already low sees no negedge and would leave the registers unknown until a clock edge
  assign byp = !run || hold;

  // the clock is needed only while the bypass is closed, so after start-up nothing in or
  // around the macro is clocked. a dip that drops pgood raises byp and clk_req together.
  assign clk_req = en & byp;

endmodule
