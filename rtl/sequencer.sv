// ourpulsebuck wake-up sequencer
`timescale 1ns/1ps

module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic req,
  output logic bias_en,
  output logic cmp_en,
  output logic drv_en,
  output logic soft_start,
  output logic pgood
);

  localparam int BIAS_CYCLES  = 8;
  localparam int CMP_CYCLES   = 4;
  localparam int ARM_CYCLES   = 4;
  localparam int SOFT_CYCLES  = 2;
  localparam int PGOOD_CYCLES = 64;
  localparam int PARK_CYCLES  = 8;

  // One count runs through every step, so most steps end on a plain
  // increment. EN rising clears it, so it starts at 0 in BIAS, passes 8
  // into CMP and 12 into the soft ramp, arms at 16 and waits there for the
  // first trip. The trip takes it to 17, SOFT falls at 18, and PGOOD
  // rises as it comes round to 16 again, 64 cycles after the trip, which
  // clears it for RUN. EN
  // falling sets it to 56, and parking wraps it to 0 as the bias goes off.
  localparam logic [5:0] CMP_AT    = BIAS_CYCLES;
  localparam logic [5:0] RAMP_AT   = CMP_AT + CMP_CYCLES;
  localparam logic [5:0] ARMED_AT  = RAMP_AT + ARM_CYCLES;
  localparam logic [5:0] SOFT_AT   = ARMED_AT + SOFT_CYCLES;
  localparam logic [5:0] PGOOD_AT  = 6'(ARMED_AT + PGOOD_CYCLES);
  localparam logic [5:0] PARK_FROM = 6'(64 - PARK_CYCLES);

  // The outputs are the state, read with the synchronised EN:
  //   OFF     !bias_en
  //   BIAS    bias_en && !cmp_en        EN high, count 0 to 7
  //   CMP     cmp_en && !drv_en         EN high, count 8 to 11
  //   PARK    bias_en && !drv_en        EN low, count 56 to 63
  //   RAMP    soft_start, count 12 to 16, waits armed at 16
  //   SETTLE  drv_en && !pgood, not RAMP
  //   RUN     pgood
  // Each step's end is decoded only from the count bits that differ within
  // that step's own range.
  logic [1:0] en_sync;
  logic [1:0] req_sync;
  logic [5:0] count;

  logic en_edge, en_on, off, run, bias_step, cmp_step, park_step;
  logic ramp, waiting, settle, hold;
  assign en_edge   = en_sync[1] ^ en_sync[0];
  assign en_on     = en_sync[1] & !en_edge;
  assign off       = !bias_en;
  assign run       = pgood;
  assign bias_step = bias_en & !cmp_en;
  assign cmp_step  = cmp_en & !drv_en;
  assign park_step = bias_en & !drv_en;
  assign ramp      = soft_start & !(count[4] & (count[1] | count[0]));
  assign waiting   = ramp & count[4];
  assign settle    = drv_en & !pgood & !ramp;

  // REQ is read only while the soft ramp waits for the first trip
  logic req_masked;
  assign req_masked = req & ramp;

  // next state of every flip-flop after a synchroniser's first stage
  logic [5:0] count_next;
  logic       bias_next, cmp_next, drv_next, soft_next, pgood_next;
  logic       parking, step_done, trip_armed, good;

  // hold the count where the gate is to stay closed
  // REQ held low counts as the first trip once armed, so a restart with a
  // charged output still reaches PGOOD
  assign hold = off | (run & en_on) | (waiting & en_on & req_sync[1]);
  assign parking = !en_sync[1] & !en_edge & bias_en;
  assign good    = settle & !soft_start & count == PGOOD_AT;

  always_comb begin
    if (en_edge)
      count_next = en_sync[0] ? 6'd0 : PARK_FROM;
    else if (parking & drv_en)
      count_next = PARK_FROM;
    else if (hold)
      count_next = count;
    else if (good)
      count_next = '0;
    else
      count_next = count + 1'b1;
  end

  assign step_done  = count[2] & count[1] & count[0];
  assign bias_next  = en_on ? (bias_en | off) : (bias_en & !(parking & !drv_en & step_done));
  assign cmp_next   = en_on ? (cmp_en | (bias_step & step_done))
                            : (cmp_en & !(parking & !drv_en & step_done));
  assign trip_armed = cmp_step & count[1] & count[0];
  assign drv_next   = en_on ? (drv_en | trip_armed) : (drv_en & !parking);
  assign soft_next  = en_on ? ((soft_start | trip_armed) & !(settle & count == SOFT_AT))
                            : (soft_start & !parking);
  assign pgood_next = en_on ? (pgood | good)
                            : (pgood & !parking);

  // Open the clock gate only where a flip-flop would change: any flip-flop
  // but a synchroniser's first stage whose next value differs, or a first
  // stage that differs from its input. With the gate closed every D then
  // equals its Q, so a late or runt gated edge can only disturb a first
  // stage, and its second stage resolves it. Per state that is every
  // counting step, any EN change, the start of BIAS and REQ's synchroniser.
  logic clock_enable;
  assign clock_enable =
      (en ^ en_sync[0]) | en_edge | (req_masked ^ req_sync[0]) | (req_sync[1] ^ req_sync[0])
    | !hold | (off & en_on);

  logic gated_clk;

  clock_gate gate (
    .clk    (clk),
    .enable (clock_enable),
    .gclk   (gated_clk)
  );

  // register every bit on the gated clock
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync    <= '0;
      req_sync   <= '0;
      count      <= '0;
      bias_en    <= 1'b0;
      cmp_en     <= 1'b0;
      drv_en     <= 1'b0;
      soft_start <= 1'b0;
      pgood      <= 1'b0;
    end else begin
      en_sync    <= {en_sync[0], en};
      req_sync   <= {req_sync[0], req_masked};
      count      <= count_next;
      bias_en    <= bias_next;
      cmp_en     <= cmp_next;
      drv_en     <= drv_next;
      soft_start <= soft_next;
      pgood      <= pgood_next;
    end
  end

endmodule

// latch-based clock gate, transparent while the clock is low
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SKY130_CLOCK_GATE
  // The kit's gate drives every flip-flop with sharp edges. A synthesised
  // latch and AND gate drove them with edges so slow that flip-flops raced.
  sky130_fd_sc_hd__dlclkp_4 icg (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gclk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign gclk = clk & enable_latched;
`endif

endmodule
