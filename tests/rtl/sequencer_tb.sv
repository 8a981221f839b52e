// sequencer step test
`timescale 1ns/1ps


module sequencer_tb;

  localparam real PERIOD = 62.5;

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

  task automatic expect_range(string what, int value, int low, int high);
    if (value >= low && value <= high) begin
      passed++;
      $display("pass  %s = %0d cycles", what, value);
    end else begin
      failed++;
      $display("FAIL  %s = %0d cycles, expected %0d to %0d", what, value, low, high);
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

  // count clock edges until an output reaches a level, giving up after a limit
  task automatic cycles_until(input output_t which, input logic level, input int limit, output int cycles);
    cycles = 0;
    while (pick(which) !== level && cycles < limit) begin
      @(posedge clk);
      #5 cycles++;
    end
  endtask

  // count the edges of the gated clock over a number of clock cycles
  task automatic count_gated_edges(input int window, output int edges);
    edges = 0;
    repeat (window) begin
      @(posedge clk);
      if (gated_clock) edges++;
    end
  endtask

  int cycles;
  int toggles;

  initial begin
    #5 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #7 rst_n = 1'b1;

    // wake from a discharged output, REQ high until the first trip
    req = 1'b1;
    @(negedge clk) en = 1'b1;
    cycles_until(BIAS_EN, 1'b1, 100, cycles);
    expect_range("EN to BIAS_EN", cycles, 2, 3);
    cycles_until(CMP_EN, 1'b1, 100, cycles);
    expect_range("BIAS_EN to CMP_EN", cycles, 32, 32);
    cycles_until(DRV_EN, 1'b1, 100, cycles);
    expect_range("CMP_EN to DRV_EN", cycles, 4, 4);
    expect_true("SOFT with DRV_EN", soft_start);

    repeat (100) @(posedge clk);
    expect_true("SOFT held while REQ high", soft_start);
    expect_true("no PGOOD before the first trip", !pgood);

    @(negedge clk) req = 1'b0;
    cycles_until(SOFT, 1'b0, 100, cycles);
    expect_range("REQ low to SOFT low", cycles, 3, 5);
    cycles_until(PGOOD, 1'b1, 200, cycles);
    expect_range("SOFT low to PGOOD", cycles, 62, 63);

    // check that the gated clock stops while regulating
    count_gated_edges(40, toggles);
    expect_range("gated clock edges while regulating", toggles, 0, 0);

    // park on EN low
    @(negedge clk) en = 1'b0;
    cycles_until(DRV_EN, 1'b0, 100, cycles);
    expect_range("EN low to DRV_EN low", cycles, 1, 3);
    expect_true("PGOOD low with DRV_EN", !pgood);
    expect_true("bias kept while drivers park", bias_en && cmp_en);
    cycles_until(BIAS_EN, 1'b0, 100, cycles);
    expect_range("DRV_EN low to BIAS_EN low", cycles, 8, 8);
    expect_true("CMP_EN low with BIAS_EN", !cmp_en);

    // check that the gated clock stops while parked
    count_gated_edges(40, toggles);
    expect_range("gated clock edges while parked", toggles, 0, 0);

    // restart after a short sleep with the output still charged, so REQ stays low
    repeat (32) @(posedge clk);
    @(negedge clk) en = 1'b1;
    cycles_until(DRV_EN, 1'b1, 200, cycles);
    expect_range("restart EN to DRV_EN", cycles, 38, 39);
    cycles_until(PGOOD, 1'b1, 200, cycles);
    expect_range("restart DRV_EN to PGOOD", cycles, 68, 72);
    expect_true("SOFT low after restart", !soft_start);

    // time out the soft phase when REQ never falls
    @(negedge clk) en = 1'b0;
    repeat (20) @(posedge clk);
    req = 1'b1;
    @(negedge clk) en = 1'b1;
    cycles_until(DRV_EN, 1'b1, 200, cycles);
    cycles_until(SOFT, 1'b0, 1000, cycles);
    expect_range("DRV_EN to SOFT time-out", cycles, 511, 513);
    expect_true("no PGOOD without a trip", !pgood);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
