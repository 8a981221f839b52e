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

  localparam int BIAS_CYCLES    = 32;
  localparam int CMP_CYCLES     = 4;
  localparam int ARM_CYCLES     = 4;
  localparam int SOFT_CYCLES    = 2;
  localparam int PGOOD_CYCLES   = 64;
  localparam int TIMEOUT_CYCLES = 512;
  localparam int PARK_CYCLES    = 8;

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    BIAS   = 3'd1,
    CMP    = 3'd2,
    RAMP   = 3'd3,
    SETTLE = 3'd4,
    RUN    = 3'd5,
    PARK   = 3'd6
  } state_t;

  state_t     state;
  logic [9:0] count;
  logic [1:0] en_sync;
  logic [1:0] req_sync;
  logic       gated_clk;

  // run the clock only while a step is unfinished, so that nothing toggles
  // while parked or while regulating
  logic busy;
  assign busy = (en != en_sync[0]) || (en_sync[0] != en_sync[1])
             || (state == OFF && en_sync[1]) || (state == RUN && !en_sync[1])
             || (state != OFF && state != RUN);

  clock_gate gate (
    .clk    (clk),
    .enable (busy),
    .gclk   (gated_clk)
  );

  // synchronise EN and REQ
  // REQ is masked once PGOOD is high: nothing in RUN reads it, and a D input
  // that follows every pulse while the clock is gated costs power for nothing.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync  <= 2'b00;
      req_sync <= 2'b00;
    end else begin
      en_sync  <= {en_sync[0], en};
      req_sync <= {req_sync[0], req & cmp_en & !pgood};
    end
  end

  // REQ held low counts as the first trip, so that a restart with a charged
  // output still reaches PGOOD
  logic trip;
  assign trip = (count >= ARM_CYCLES) && !req_sync[1];

  // step through bias, comparator, soft start and power good
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= OFF;
      count   <= '0;
      bias_en <= 1'b0;
      cmp_en  <= 1'b0;
      drv_en  <= 1'b0;
      soft_start <= 1'b0;
      pgood   <= 1'b0;
    end else if (!en_sync[1] && state != OFF && state != PARK) begin
      state  <= PARK;
      count  <= '0;
      drv_en <= 1'b0;
      soft_start   <= 1'b0;
      pgood  <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          count <= '0;
          if (en_sync[1]) begin
            state   <= BIAS;
            bias_en <= 1'b1;
          end
        end

        BIAS: begin
          count <= count + 1'b1;
          if (count >= BIAS_CYCLES - 1) begin
            state  <= CMP;
            count  <= '0;
            cmp_en <= 1'b1;
          end
        end

        CMP: begin
          count <= count + 1'b1;
          if (count >= CMP_CYCLES - 1) begin
            state  <= RAMP;
            count  <= '0;
            drv_en <= 1'b1;
            soft_start   <= 1'b1;
          end
        end

        RAMP: begin
          if (count < TIMEOUT_CYCLES - 1)
            count <= count + 1'b1;
          else
            soft_start <= 1'b0;
          if (trip) begin
            state <= SETTLE;
            count <= '0;
          end
        end

        SETTLE: begin
          count <= count + 1'b1;
          if (count >= SOFT_CYCLES - 1)
            soft_start <= 1'b0;
          if (count >= PGOOD_CYCLES - 1) begin
            state <= RUN;
            pgood <= 1'b1;
          end
        end

        RUN: count <= '0;

        PARK: begin
          count <= count + 1'b1;
          if (count >= PARK_CYCLES - 1) begin
            state   <= OFF;
            count   <= '0;
            cmp_en  <= 1'b0;
            bias_en <= 1'b0;
          end
        end

        default: state <= OFF;
      endcase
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
