`timescale 1ns / 1ps

module dolquietref_seq_reset_tb;

  localparam time PERIOD = 10us;
  localparam time HALF_PERIOD = PERIOD / 2;
  localparam int DELAY_CYCLES = 10;
  localparam int CASES = 4;
  localparam int BOUND_CASES = 3;
  localparam int OUTPUTS = 2;

  // inputs take their power-up values by declaration, which gives no event at time 0,
  // so the registers of each fresh instance start X until run falls or a clock edge
  // finds run low
  // pgood comes from the core, which cannot regulate at power-up, so it starts low in the
  // first three cases. the fourth, pgood high before the first clock edge, is a condition
  // that the macro does not make and is counted on its own.
  logic clk = 1'b0;
  logic [CASES-1:0] en = 4'b1010;
  logic [CASES-1:0] pgood = 4'b1000;
  logic [CASES-1:0] byp;
  logic [CASES-1:0] clk_req;

  int samples[CASES];
  int unknowns[CASES][OUTPUTS];
  time first_unknown[CASES][OUTPUTS];
  time last_unknown[CASES][OUTPUTS];
  string ports[OUTPUTS] = '{"byp", "clk_req"};
  string titles[CASES] = '{
      "case a, en low at power-up",
      "case b, en high and pgood low at power-up",
      "case c, en high before the first clock edge and pgood low at power-up",
      "case d, en and pgood high before the first clock edge"
  };
  string dump_file;

  for (genvar i = 0; i < CASES; i++) begin : power_up
    dolquietref_seq dut (
        .clk,
        .en(en[i]),
        .pgood(pgood[i]),
        .byp(byp[i]),
        .clk_req(clk_req[i])
    );
  end

  always #HALF_PERIOD clk = !clk;

  task automatic sample();
    logic [OUTPUTS-1:0] values;
    for (int i = 0; i < CASES; i++) begin
      samples[i]++;
      values = {clk_req[i], byp[i]};
      for (int j = 0; j < OUTPUTS; j++) begin
        if ($isunknown(values[j])) begin
          if (unknowns[i][j] == 0) first_unknown[i][j] = $time;
          last_unknown[i][j] = $time;
          unknowns[i][j]++;
        end
      end
    end
  endtask

  // at power-up, one nanosecond after every clock edge and halfway between edges
  initial begin
    #1 sample();
    forever begin
      @(clk);
      #1 sample();
      #(HALF_PERIOD / 2) sample();
    end
  end

  initial begin
    if ($value$plusargs("dump=%s", dump_file)) begin
      $dumpfile(dump_file);
      $dumpvars(0, dolquietref_seq_reset_tb);
    end
  end

  initial begin
    int total;
    int early;

    // en rises before the first clock edge in case c
    #(HALF_PERIOD / 2) en[2] = 1'b1;

    // inputs change at falling edges
    repeat (DELAY_CYCLES) @(negedge clk);
    en[0] = 1'b1;
    pgood[1] = 1'b1;
    pgood[2] = 1'b1;
    repeat (DELAY_CYCLES / 2) @(negedge clk);
    pgood[0] = 1'b1;
    repeat (power_up[0].dut.HOLD_CYCLES + 2 * DELAY_CYCLES) @(negedge clk);

    // every unknown output at every sample counts
    total = 0;
    early = 0;
    for (int i = 0; i < CASES; i++) begin
      for (int j = 0; j < OUTPUTS; j++) begin
        if (i < BOUND_CASES) total += unknowns[i][j];
        else early += unknowns[i][j];
        if (unknowns[i][j] == 0)
          $display("# %s: %s known at all %0d samples", titles[i], ports[j], samples[i]);
        else
          $display("# %s: %s unknown at %0d of %0d samples, from %0d ns to %0d ns", titles[i],
                   ports[j], unknowns[i][j], samples[i], first_unknown[i][j], last_unknown[i][j]);
      end
    end
    $display("reset_unknowns = %0d", total);
    $display("pgood_early_unknowns = %0d", early);
    $finish;
  end

endmodule
