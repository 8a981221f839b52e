// sequencer reset test
`timescale 1ns/1ps

module sequencer_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic req = 1'b0;
  logic bias_en, cmp_en, drv_en, soft_start, pgood;
  int   unknown_outputs = 0;

  sequencer dut (.*);

  always #31.25 clk = ~clk;

  // count outputs that are not 0 or 1
  task automatic check(string when);
    logic [4:0] outputs;
    outputs = {bias_en, cmp_en, drv_en, soft_start, pgood};
    for (int i = 0; i < 5; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown output bit %0d %s", i, when);
      end
  endtask

  initial begin
    // assert reset and hold it over a few clock edges
    #5 rst_n = 1'b0;
    #5 check("in reset");
    repeat (3) @(posedge clk);
    #1 check("in reset after clocks");

    // release reset with EN low and the clock running
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 check("after reset, parked");

    // wake once so that every register has been clocked
    en = 1'b1;
    repeat (60) @(posedge clk);
    #1 check("after wake");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
