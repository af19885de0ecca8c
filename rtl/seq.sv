// ============================================================================
// seq.sv  sleep and wake sequencer with its own clock gate
// ============================================================================

`timescale 1ns / 1ps

module seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic SLP,
  input  logic EN,
  input  logic VHOK,
  output logic RDY,
  output logic ASLEEP,
  output logic ACC,
  output logic HBA,
  output logic MHON,
  output logic MLON
);

  // ---- cycle counts
  localparam int SLEEP_SETTLE = 4;   // ML on to HBA low (N)
  localparam int WAKE_SETTLE  = 3;   // MH on to RDY high (M)
  localparam int EN_QUIET     = 4;   // low samples of the synchronised EN before ACC falls

  typedef enum logic [2:0] {
    OFF, ACTIVE, DRAIN, OPEN_MH, SETTLE, SLEEP, WAKE, CLOSE_MH
  } state_t;

  state_t     state;
  logic [1:0] count;
  logic       gated, gclk, run, asleep;
  logic [1:0] rst_sync, slp_sync, en_sync, vhok_sync;
  logic       rst_n, slp_s, en_s, vhok_s;
  logic       mh, ml, mh_off, mh_off_d, ml_off;

  // ---- clock gate
  // SLP low opens the gate without a clock, so a stopped sequencer restarts
  // on the first CLK edge after the wake request.
  assign run = ~asleep | ~SLP;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .GCLK (gated),
    .GATE (run),
    .CLK  (CLK)
  );

  // Driven by the gate alone, the state register once took the new count on
  // the same edge in a whole-macro run (a hold race). A clock buffer stands
  // for the tree that the flow builds.
  sky130_fd_sc_hd__clkbuf_4 clock_buffer (
    .A (gated),
    .X (gclk)
  );

  // ---- reset, asserted at once and released on gclk
  always_ff @(posedge gclk or negedge RST_N)
    if (!RST_N) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_n = rst_sync[1];

  // ---- input synchronisers
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      slp_sync  <= 2'b00;
      en_sync   <= 2'b11;
      vhok_sync <= 2'b00;
    end else begin
      slp_sync  <= {slp_sync[0], SLP};
      en_sync   <= {en_sync[0], EN};
      vhok_sync <= {vhok_sync[0], VHOK};
    end

  assign slp_s  = slp_sync[1];
  assign en_s   = en_sync[1];
  assign vhok_s = vhok_sync[1];

  // ---- state machine
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state  <= OFF;
      count  <= '0;
      RDY    <= 1'b0;
      ACC    <= 1'b0;
      HBA    <= 1'b1;
      mh     <= 1'b0;
      ml     <= 1'b1;
      asleep <= 1'b0;
    end else begin
      count <= count + 2'd1;

      case (state)
        OFF:
          if (!slp_s && vhok_s) begin
            state <= WAKE;
            ml    <= 1'b0;
          end else if (slp_s) begin
            state <= SETTLE;
            count <= '0;
          end

        ACTIVE:
          if (slp_s) begin
            state <= DRAIN;
            count <= '0;
            RDY   <= 1'b0;
          end

        DRAIN:
          if (!slp_s) begin
            if (ACC) state <= ACTIVE;
            else     state <= CLOSE_MH;
            count <= '0;
            RDY   <= ACC;
          end else if (en_s) begin
            count <= '0;
          end else if (count == EN_QUIET - 1) begin
            state <= OPEN_MH;
            ACC   <= 1'b0;
            mh    <= 1'b0;
          end

        OPEN_MH:
          if (!slp_s && vhok_s) begin
            state <= WAKE;
          end else begin
            state <= SETTLE;
            count <= '0;
            ml    <= 1'b1;
          end

        SETTLE:
          if (!slp_s && vhok_s) begin
            state <= WAKE;
            ml    <= 1'b0;
          end else if (count == SLEEP_SETTLE - 1) begin
            state  <= SLEEP;
            HBA    <= 1'b0;
            asleep <= 1'b1;
          end

        SLEEP:
          if (!slp_s && vhok_s) begin
            state  <= WAKE;
            HBA    <= 1'b1;
            ml     <= 1'b0;
            asleep <= 1'b0;
          end

        WAKE: begin
          state <= CLOSE_MH;
          count <= '0;
          mh    <= 1'b1;
        end

        CLOSE_MH:
          if (slp_s) begin
            state <= DRAIN;
            count <= '0;
          end else if (count == WAKE_SETTLE - 1) begin
            state <= ACTIVE;
            RDY   <= 1'b1;
            ACC   <= 1'b1;
          end

        default: state <= OFF;
      endcase
    end

  // ---- break-before-make interlock
  // These flops have no reset, so that they keep sampling while RST_N is low.
  // A reset opens MH between clock edges, so ML then waits for a second edge
  // to give the switch at least one full cycle off.
  always_ff @(posedge gclk) begin
    mh_off   <= ~MHON;
    mh_off_d <= mh_off;
    ml_off   <= ~MLON;
  end

  assign MHON   = mh & ml_off;
  assign MLON   = ml & mh_off & (rst_n | mh_off_d);
  assign ASLEEP = asleep & SLP;

endmodule
