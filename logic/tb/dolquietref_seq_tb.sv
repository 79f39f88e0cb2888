`timescale 1ns / 1ps

module dolquietref_seq_tb;

  localparam time PERIOD = 10us;
  localparam time HALF_PERIOD = PERIOD / 2;
  localparam time SETTLE = 1us;
  localparam int SHORT_HOLD = 5;

  // byp falls on the rising edge HOLD_CYCLES + 2 counted from the first one after run
  // rises: two edges through the synchroniser, then HOLD_CYCLES edges of count
  localparam int SYNC_EDGES = 2;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic en = 1'b0;
  logic pgood = 1'b0;
  logic byp_long;
  logic byp_short;
  logic clk_req_long;
  logic clk_req_short;
  logic gate_clock = 1'b0;

  int checks = 0;
  int failures = 0;
  int edges = 0;
  int clock_edges = 0;
  int fall_long = 0;
  int fall_short = 0;

  wire run = en & pgood;

  dolquietref_seq dut_long (
      .clk,
      .en,
      .pgood,
      .byp(byp_long),
      .clk_req(clk_req_long)
  );

  dolquietref_seq #(
      .HOLD_CYCLES(SHORT_HOLD)
  ) dut_short (
      .clk,
      .en,
      .pgood,
      .byp(byp_short),
      .clk_req(clk_req_short)
  );

  // clock on a fixed grid, so that a stopped clock resumes in phase. while gate_clock is set
  // a rising edge is let through only if dut_long requests the clock, as a gate cell in the
  // system would do.
  always #HALF_PERIOD if (clock_on && (clk || !gate_clock || clk_req_long === 1'b1)) clk = !clk;

  // rising edges since run rose, and in all
  always @(posedge clk) begin
    if (run) edges = edges + 1;
    clock_edges = clock_edges + 1;
  end

  always @(negedge run) begin
    edges = 0;
    fall_long = 0;
    fall_short = 0;
  end

  function automatic logic expected(int hold_cycles);
    return !run || edges < hold_cycles + SYNC_EDGES;
  endfunction

  task automatic check(string name, string port, logic value, logic want);
    checks++;
    if ($isunknown(value) || value !== want) begin
      failures++;
      $display("# FAIL %0d ns %s: %s = %b, expected %b (en %b, pgood %b, edge %0d after run rose)",
               $time, name, port, value, want, en, pgood, edges);
    end
  endtask

  // clk_req follows byp while en is high and stays low while en is low
  task automatic check_outputs(string name, logic byp, logic clk_req, logic want);
    check(name, "byp", byp, want);
    check(name, "clk_req", clk_req, en & want);
  endtask

  task automatic check_fall(string label);
    checks += 2;
    if (fall_long != dut_long.HOLD_CYCLES + SYNC_EDGES) begin
      failures++;
      $display("# FAIL %s: dut_long byp fell at rising edge %0d after run rose, expected %0d",
               label, fall_long, dut_long.HOLD_CYCLES + SYNC_EDGES);
    end
    if (fall_short != dut_short.HOLD_CYCLES + SYNC_EDGES) begin
      failures++;
      $display("# FAIL %s: dut_short byp fell at rising edge %0d after run rose, expected %0d",
               label, fall_short, dut_short.HOLD_CYCLES + SYNC_EDGES);
    end
  endtask

  task automatic check_both(string label, logic want);
    check_outputs({label, ", dut_long"}, byp_long, clk_req_long, want);
    check_outputs({label, ", dut_short"}, byp_short, clk_req_short, want);
  endtask

  // sampled one SETTLE after every edge of the clock grid, running or stopped
  initial begin
    #SETTLE;
    forever begin
      check_outputs("dut_long", byp_long, clk_req_long, expected(dut_long.HOLD_CYCLES));
      check_outputs("dut_short", byp_short, clk_req_short, expected(dut_short.HOLD_CYCLES));
      if (run && byp_long === 1'b0 && fall_long == 0) fall_long = edges;
      if (run && byp_short === 1'b0 && fall_short == 0) fall_short = edges;
      #HALF_PERIOD;
    end
  end

  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic full_count(string label);
    cycles(dut_long.HOLD_CYCLES + SYNC_EDGES + 5);
    check_fall(label);
  endtask

  // called at a falling edge; the monitor samples at SETTLE, so a pulse starts later
  task automatic low_pulse(string label);
    #(2 * SETTLE) en = 1'b0;
    #SETTLE check_both(label, 1'b1);
    #SETTLE en = 1'b1;
  endtask

  task automatic stop_clock();
    #SETTLE clock_on = 1'b0;
  endtask

  task automatic start_clock(int idle_periods);
    #(idle_periods * PERIOD) clock_on = 1'b1;
  endtask

  task automatic check_gate_stopped(string label, int periods);
    int first = clock_edges;
    #(periods * PERIOD);
    checks++;
    if (clock_edges != first) begin
      failures++;
      $display("# FAIL %0d ns %s: %0d clock edges through the gate while clk_req was low",
               $time, label, clock_edges - first);
    end
  endtask

  // the gated clock must run exactly to the edge that opens the bypass
  task automatic gated_count(string label);
    #((dut_long.HOLD_CYCLES + SYNC_EDGES + 5) * PERIOD);
    check_fall(label);
    checks++;
    if (edges != dut_long.HOLD_CYCLES + SYNC_EDGES) begin
      failures++;
      $display("# FAIL %s: %0d clock edges after run rose, expected %0d", label, edges,
               dut_long.HOLD_CYCLES + SYNC_EDGES);
    end
  endtask

  initial begin
    // en low
    cycles(5);
    pgood = 1'b1;
    cycles(2 * dut_long.HOLD_CYCLES);

    // pgood low with en high
    pgood = 1'b0;
    en = 1'b1;
    cycles(2 * dut_long.HOLD_CYCLES);

    // full count from pgood
    pgood = 1'b1;
    full_count("pgood rises");

    // pgood falls after byp has fallen
    pgood = 1'b0;
    #SETTLE check_both("pgood falls", 1'b1);
    cycles(5);
    pgood = 1'b1;
    full_count("pgood returns");

    // en falls in mid-count
    en = 1'b0;
    cycles(3);
    en = 1'b1;
    cycles(dut_long.HOLD_CYCLES / 2);
    en = 1'b0;
    #SETTLE check_both("en falls in mid-count", 1'b1);
    cycles(3);
    en = 1'b1;
    full_count("en returns after mid-count fall");

    // short low pulse on en in mid-count
    en = 1'b0;
    cycles(3);
    en = 1'b1;
    cycles(dut_long.HOLD_CYCLES / 2);
    low_pulse("short low pulse in mid-count");
    full_count("count after short low pulse");

    // short low pulse on en after byp has fallen
    low_pulse("short low pulse after the count");
    full_count("count after late short low pulse");

    // short low pulse on en every period
    repeat (2 * dut_long.HOLD_CYCLES) begin
      @(negedge clk);
      low_pulse("low pulse train");
    end
    full_count("count after low pulse train");

    // short high pulses on en across a rising edge
    en = 1'b0;
    cycles(3);
    repeat (4) begin
      #(HALF_PERIOD - 2 * SETTLE) en = 1'b1;
      #(4 * SETTLE) en = 1'b0;
      cycles(2);
    end
    en = 1'b1;
    full_count("count after high pulses");

    // clock stopped one edge before dut_short falls
    en = 1'b0;
    cycles(3);
    en = 1'b1;
    cycles(SYNC_EDGES + dut_short.HOLD_CYCLES - 1);
    stop_clock();
    start_clock(3 * dut_long.HOLD_CYCLES);
    full_count("count across a stopped clock");

    // clock stopped after byp has fallen
    stop_clock();
    start_clock(3 * dut_long.HOLD_CYCLES);
    cycles(10);

    // en toggled while the clock is stopped
    stop_clock();
    #(10 * PERIOD + SETTLE) en = 1'b0;
    #SETTLE check_both("en falls with the clock stopped", 1'b1);
    #(10 * PERIOD) en = 1'b1;
    start_clock(10);
    full_count("count after en toggled with the clock stopped");

    // clock gated by clk_req
    // inputs now change 2 to 4 us after a grid edge, away from the monitor's samples
    gate_clock = 1'b1;
    #(2 * SETTLE);
    check_gate_stopped("gated clock after the count", 10);

    // pgood drop with the clock gated
    pgood = 1'b0;
    #SETTLE check_both("pgood falls with the clock gated", 1'b1);
    #(5 * PERIOD) pgood = 1'b1;
    gated_count("count with the clock gated");
    check_gate_stopped("gated clock after the pgood drop", 10);

    // en low with the clock gated
    en = 1'b0;
    #SETTLE check_both("en falls with the clock gated", 1'b1);
    check_gate_stopped("gated clock with en low", 10);
    en = 1'b1;
    gated_count("count after en returns with the clock gated");

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
