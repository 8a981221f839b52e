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

  // Each flip-flop's D against its Q: rest_differs for every flip-flop but
  // a synchroniser's first stage, first_differs for the first stages. The
  // gate netlist's list is written from the netlist by synth/write_flops.tcl.
  logic gated_clock, rest_differs, first_differs;
`ifdef GATE_LEVEL
  `include "sequencer_flops.svh"
`else
  assign gated_clock = dut.gated_clk;
  assign rest_differs = dut.count_next !== dut.count
                     || dut.bias_next !== bias_en || dut.cmp_next !== cmp_en
                     || dut.drv_next !== drv_en || dut.soft_next !== soft_start
                     || dut.pgood_next !== pgood
                     || dut.en_sync[0] !== dut.en_sync[1]
                     || dut.req_sync[0] !== dut.req_sync[1];
  assign first_differs = en !== dut.en_sync[0] || dut.req_masked !== dut.req_sync[0];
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

  // Check the gate at every clock edge: closed exactly where no flip-flop
  // would change, and with it closed every D equals its Q except at a
  // synchroniser's first stage.
  int gate_edges = 0;
  int gate_closed_edges = 0;
  int gate_faults = 0;
  logic rest_before, first_before;
  always @(negedge clk) begin
    #(PERIOD / 2 - 1);
    rest_before = rest_differs;
    first_before = first_differs;
    @(posedge clk);
    #(PERIOD / 4);
    if (rst_n === 1'b1) begin
      gate_edges++;
      if (gated_clock !== 1'b1) begin
        gate_closed_edges++;
        if (rest_before !== 1'b0 || first_before !== 1'b0) begin
          gate_faults++;
          if (gate_faults <= 5)
            $display("FAIL  gate closed at edge %0d with a flip-flop's D not equal to its Q", edge_index);
        end
      end else if (rest_before !== 1'b1 && first_before !== 1'b1) begin
        gate_faults++;
        if (gate_faults <= 5)
          $display("FAIL  gate open at edge %0d with every D equal to its Q", edge_index);
      end
    end
  end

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

  // wake from a discharged output with REQ high, up to the wait for the trip
  task automatic wake_to_wait(output int drv_at);
    int sample, at;
    req = 1'b1;
    set_en(1'b1, sample);
    edge_of(DRV_EN, 1'b1, 200, drv_at);
    repeat (8) @(posedge clk);
  endtask

  // park from where the sequencer is, checking the parking steps
  task automatic park(string state);
    int sample, drv_at, bias_at;
    logic driving;
    driving = drv_en;
    set_en(1'b0, sample);
    edge_of(DRV_EN, 1'b0, 100, drv_at);
    edge_of(PGOOD, 1'b0, 100, drv_at);
    expect_true($sformatf("EN low in %s: DRV_EN and PGOOD low within 3 edges", state),
                drv_at - sample + 1 <= 3 && !soft_start);
    edge_of(BIAS_EN, 1'b0, 100, bias_at);
    if (driving)
      expect_cycles($sformatf("EN low in %s: DRV_EN low to BIAS_EN low", state), bias_at - drv_at, 8);
    else
      expect_true($sformatf("EN low in %s: BIAS_EN low within 11 edges", state),
                  bias_at - sample + 1 <= 11);
    expect_true($sformatf("EN low in %s: CMP_EN low with BIAS_EN", state), !cmp_en);
    repeat (4) @(posedge clk);
  endtask

  // wake until an output rises, wait some cycles, then park from there
  task automatic wake_and_park(input output_t which, input int cycles, input string state);
    int sample, at;
    set_en(1'b1, sample);
    edge_of(which, 1'b1, 100, at);
    repeat (cycles) @(posedge clk);
    park(state);
  endtask

  int sample, trip_sample;
  int bias_at, cmp_at, drv_at, soft_at, pgood_at, park_at;
  int toggles;

  initial begin
    #5 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #7 rst_n = 1'b1;

    // check that nothing is clocked while parked after reset
    count_gated_edges(20, toggles);
    expect_cycles("gated clock edges after reset", toggles, 0);

    // wake from a discharged output, REQ high until the first trip
    req = 1'b1;
    set_en(1'b1, sample);
    edge_of(BIAS_EN, 1'b1, 100, bias_at);
    expect_cycles("EN synchroniser to BIAS_EN", bias_at - sample, SYNC_CYCLES);
    edge_of(CMP_EN, 1'b1, 100, cmp_at);
    expect_cycles("BIAS_EN to CMP_EN", cmp_at - bias_at, 8);
    edge_of(DRV_EN, 1'b1, 100, drv_at);
    expect_cycles("CMP_EN to DRV_EN", drv_at - cmp_at, 4);
    expect_true("SOFT with DRV_EN", soft_start);

    // check that the wait for the first trip is not clocked
    repeat (4) @(posedge clk);
    count_gated_edges(600, toggles);
    expect_cycles("gated clock edges from DRV_EN + 4 to the trip", toggles, 0);
    expect_true("SOFT held while REQ high", soft_start);
    expect_true("no PGOOD before the first trip", !pgood);

    // first fall of REQ, counted from its synchroniser's output
    set_req(1'b0, sample);
    edge_of(SOFT, 1'b0, 100, soft_at);
    expect_cycles("first fall of REQ to SOFT low", soft_at - sample - SYNC_CYCLES, 2);
    edge_of(PGOOD, 1'b1, 200, pgood_at);
    expect_cycles("first fall of REQ to PGOOD", pgood_at - sample - SYNC_CYCLES, 64);

    // check that the gated clock stops while regulating, whatever REQ does
    fork
      repeat (40) begin
        #(PERIOD * 0.73) req = ~req;
      end
      count_gated_edges(40, toggles);
    join
    req = 1'b0;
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
    // stays low and counts as the first trip once the ramp is armed
    repeat (32) @(posedge clk);
    req = 1'b0;
    set_en(1'b1, sample);
    edge_of(DRV_EN, 1'b1, 200, drv_at);
    expect_cycles("restart EN synchroniser to DRV_EN", drv_at - sample, SYNC_CYCLES + 8 + 4);
    edge_of(PGOOD, 1'b1, 200, pgood_at);
    expect_cycles("restart DRV_EN to PGOOD (4 to arm, 1 to trip, 64)", pgood_at - drv_at, 4 + 1 + 64);
    expect_true("SOFT low after restart", !soft_start);

    // hold REQ high as in an overload: SOFT stays, PGOOD never comes
    set_en(1'b0, sample);
    repeat (20) @(posedge clk);
    wake_to_wait(drv_at);
    count_gated_edges(1000, toggles);
    expect_true("overload: SOFT high and PGOOD low after 1000 cycles", soft_start && !pgood);
    expect_cycles("overload: gated clock edges in the wait", toggles, 0);
    park("the overload wait");

    // fall of REQ at 16 phases of one clock period
    for (int phase = 0; phase < 16; phase++) begin
      wake_to_wait(drv_at);
      @(posedge clk);
      #(0.1 + PERIOD * phase / 16.0);
      req = 1'b0;
      trip_sample = edge_index + 1;
      edge_of(SOFT, 1'b0, 100, soft_at);
      edge_of(PGOOD, 1'b1, 200, pgood_at);
      expect_true($sformatf("REQ falling at phase %0d/16: SOFT low 4 and PGOOD 66 edges later", phase),
                  soft_at - trip_sample == 4 && pgood_at - trip_sample == 66);
      park($sformatf("RUN after phase %0d", phase));
    end

    // EN low in every state
    req = 1'b1;
    set_en(1'b1, sample);
    repeat (1) @(posedge clk);
    park("the EN synchroniser");
    wake_and_park(BIAS_EN, 3, "BIAS");
    wake_and_park(CMP_EN, 2, "CMP");
    wake_and_park(DRV_EN, 2, "the soft ramp before it is armed");
    wake_to_wait(drv_at);
    park("the wait for the first trip");
    wake_to_wait(drv_at);
    set_req(1'b0, sample);
    repeat (10) @(posedge clk);
    park("SETTLE");
    set_en(1'b1, sample);
    edge_of(BIAS_EN, 1'b1, 100, bias_at);
    repeat (1) @(posedge clk);
    set_en(1'b0, sample);
    repeat (3) @(posedge clk);
    set_en(1'b1, sample);
    edge_of(DRV_EN, 1'b1, 100, drv_at);
    expect_true("EN back high while parking: the wake goes on", drv_en && bias_en && cmp_en);
    park("a wake resumed during parking");

    // reset during RUN clears every output at once
    set_en(1'b1, sample);
    edge_of(PGOOD, 1'b1, 200, pgood_at);
    #3 rst_n = 1'b0;
    #5 expect_true("RST_N clears every output", !bias_en && !cmp_en && !drv_en && !soft_start && !pgood);
    #20 rst_n = 1'b1;
    en = 1'b0;
    repeat (4) @(posedge clk);

    expect_true($sformatf("gate closed exactly where no flip-flop changes (%0d edges, %0d closed)",
                          gate_edges, gate_closed_edges), gate_faults == 0 && gate_closed_edges > 1000);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
