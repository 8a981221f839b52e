// sequencer step test
`timescale 1ns/1ps


module sequencer_tb;

  localparam real PERIOD = 62.5;
  localparam int SYNC_CYCLES = 2;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic req = 1'b0;
  logic bias_en, cmp_en, drv_en, soft_start, pgood;
  int   passed = 0;
  int   failed = 0;

  sequencer dut (.*);

  // the gate netlist keeps the clock gate's output under its hierarchical name
  logic gated_clock;
`ifdef GATE_LEVEL
  assign gated_clock = dut.\gate.gclk ;
`else
  assign gated_clock = dut.gated_clk;
`endif

  always #(PERIOD / 2) clk = ~clk;

  // number every rising clock edge
  int edge_index = 0;
  always @(posedge clk) edge_index++;

  task automatic expect_cycles(string what, int value, int expected);
    if (value == expected) begin
      passed++;
      $display("pass  %s = %0d cycles", what, value);
    end else begin
      failed++;
      $display("FAIL  %s = %0d cycles, expected %0d", what, value, expected);
    end
  endtask

  task automatic expect_true(string what, logic condition);
    if (condition === 1'b1) begin
      passed++;
      $display("pass  %s", what);
    end else begin
      failed++;
      $display("FAIL  %s", what);
    end
  endtask

  typedef enum int {BIAS_EN, CMP_EN, DRV_EN, SOFT, PGOOD} output_t;

  function automatic logic pick(output_t which);
    case (which)
      BIAS_EN: return bias_en;
      CMP_EN:  return cmp_en;
      DRV_EN:  return drv_en;
      SOFT:    return soft_start;
      default: return pgood;
    endcase
  endfunction

  // find the edge that brings an output to a level, giving up after a limit
  task automatic edge_of(input output_t which, input logic level, input int limit, output int at);
    int start;
    start = edge_index;
    while (pick(which) !== level && edge_index - start < limit) begin
      @(posedge clk);
      #5;
    end
    at = (pick(which) === level) ? edge_index : -1000000;
  endtask

  // change EN or REQ between edges and return the edge that samples it
  task automatic set_en(input logic level, output int sample);
    @(negedge clk);
    en = level;
    sample = edge_index + 1;
  endtask

  task automatic set_req(input logic level, output int sample);
    @(negedge clk);
    req = level;
    sample = edge_index + 1;
  endtask

  // count the edges of the gated clock over a number of clock cycles
  task automatic count_gated_edges(input int window, output int edges);
    edges = 0;
    repeat (window) begin
      @(posedge clk);
      #1 if (gated_clock) edges++;
    end
  endtask

  int sample;
  int bias_at, cmp_at, drv_at, soft_at, pgood_at, park_at;
  int toggles;

  initial begin
    #5 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #7 rst_n = 1'b1;

    // wake from a discharged output, REQ high until the first trip
    req = 1'b1;
    set_en(1'b1, sample);
    edge_of(BIAS_EN, 1'b1, 100, bias_at);
    expect_cycles("EN synchroniser to BIAS_EN", bias_at - sample, SYNC_CYCLES);
    edge_of(CMP_EN, 1'b1, 100, cmp_at);
    expect_cycles("BIAS_EN to CMP_EN", cmp_at - bias_at, 32);
    edge_of(DRV_EN, 1'b1, 100, drv_at);
    expect_cycles("CMP_EN to DRV_EN", drv_at - cmp_at, 4);
    expect_true("SOFT with DRV_EN", soft_start);

    repeat (100) @(posedge clk);
    expect_true("SOFT held while REQ high", soft_start);
    expect_true("no PGOOD before the first trip", !pgood);

    // first fall of REQ, counted from its synchroniser's output
    set_req(1'b0, sample);
    edge_of(SOFT, 1'b0, 100, soft_at);
    expect_cycles("first fall of REQ to SOFT low", soft_at - sample - SYNC_CYCLES, 2);
    edge_of(PGOOD, 1'b1, 200, pgood_at);
    expect_cycles("first fall of REQ to PGOOD", pgood_at - sample - SYNC_CYCLES, 64);

    // check that the gated clock stops while regulating
    count_gated_edges(40, toggles);
    expect_cycles("gated clock edges while regulating", toggles, 0);

    // park on EN low; the edges are counted from the fall of EN, so the
    // sampling edge is the first of them
    set_en(1'b0, sample);
    edge_of(DRV_EN, 1'b0, 100, park_at);
    expect_cycles("EN low to DRV_EN low (edges, at most 3)", park_at - sample + 1, 3);
    expect_true("PGOOD low with DRV_EN", !pgood);
    expect_true("SOFT low with DRV_EN", !soft_start);
    expect_true("bias kept while drivers park", bias_en && cmp_en);
    edge_of(BIAS_EN, 1'b0, 100, bias_at);
    expect_cycles("DRV_EN low to BIAS_EN low", bias_at - park_at, 8);
    expect_true("CMP_EN low with BIAS_EN", !cmp_en);

    // check that the gated clock stops while parked
    count_gated_edges(40, toggles);
    expect_cycles("gated clock edges while parked", toggles, 0);

    // restart after a short sleep with the output still charged, so REQ
    // stays low and counts as the first trip once the comparator is armed
    repeat (32) @(posedge clk);
    set_en(1'b1, sample);
    edge_of(DRV_EN, 1'b1, 200, drv_at);
    expect_cycles("restart EN synchroniser to DRV_EN", drv_at - sample, SYNC_CYCLES + 32 + 4);
    edge_of(PGOOD, 1'b1, 200, pgood_at);
    expect_cycles("restart DRV_EN to PGOOD (4 to arm, 1 to trip, 64)", pgood_at - drv_at, 4 + 1 + 64);
    expect_true("SOFT low after restart", !soft_start);

    // time out the soft phase when REQ never falls
    set_en(1'b0, sample);
    repeat (20) @(posedge clk);
    req = 1'b1;
    set_en(1'b1, sample);
    edge_of(DRV_EN, 1'b1, 200, drv_at);
    edge_of(SOFT, 1'b0, 1000, soft_at);
    expect_cycles("DRV_EN to SOFT low at the time-out", soft_at - drv_at, 512);
    expect_true("no PGOOD without a trip", !pgood);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
