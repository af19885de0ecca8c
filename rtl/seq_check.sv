// ============================================================================
// seq_check.sv  self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq_check;

  localparam real PERIOD  = 50.0;
  localparam int  N       = 4;
  localparam int  M       = 3;
  localparam real T_WAKE  = 360.0;   // SLP fall to RDY rise, worst phase

  logic CLK = 1'b0, RST_N = 1'bx, SLP = 1'b0, EN = 1'b0, VHOK = 1'b1;
  logic RDY, ASLEEP, ACC, HBA, MHON, MLON;
  logic clock_on = 1'b1;
  logic watch_x = 1'b0;
  int   passed = 0, failed = 0;
  int   slept = 0;
  real  worst_wake = 0.0;

  seq dut (.*);

  always #(PERIOD / 2) CLK = clock_on ? ~CLK : 1'b0;

  // ---- checks
  task automatic check(input logic ok, input string what);
    if (ok === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL %.1f ns  %s", $realtime, what);
    end
  endtask

  task automatic tick(input int cycles);
    repeat (cycles) @(posedge CLK);
  endtask

  // Waits for an expression with a timeout in clock cycles.
  `define WAIT_FOR(label, cond, cycles, what) \
    fork : label \
      begin wait (cond); end \
      begin tick(cycles); check(1'b0, {"timeout: ", what}); end \
    join_any \
    disable label;

  // Icarus 12 returns 1 from $isunknown of a concatenation of known bits, so
  // unknown outputs are found with a reduction XOR.

  // ---- monitors
  always @(MHON or MLON)
    if (MHON === 1'b1 && MLON === 1'b1) check(1'b0, "MH and ML on together");

  always @(RDY or ASLEEP or ACC or HBA or MHON or MLON)
    if (watch_x && (^{RDY, ASLEEP, ACC, HBA, MHON, MLON}) === 1'bx)
      check(1'b0, $sformatf("unknown output %b", {RDY, ASLEEP, ACC, HBA, MHON, MLON}));

  always @(negedge ACC)
    if (EN === 1'b1) check(1'b0, "ACC fell during an access");

  always @(posedge EN)
    if (ACC !== 1'b1) check(1'b0, "access started without ACC");

  always @(posedge dut.gclk)
    if (ASLEEP === 1'b1) check(1'b0, "internal clock running while ASLEEP");

  always @(posedge ASLEEP) slept++;

  // ---- host model
  // Samples RDY 2.5 ns before each edge and starts an access at the edge
  // plus offset, as a synchronous host with skew would.
  task automatic host(input real offset, input real width, input int cycles);
    repeat (cycles) begin
      @(posedge CLK);
      #(PERIOD - 2.5);
      if (RDY === 1'b1 && EN === 1'b0)
        fork
          begin
            #(2.5 + offset) EN = 1'b1;
            #(width)        EN = 1'b0;
          end
        join_none
    end
  endtask

  // ---- sequences
  task automatic enter_sleep(input logic timed);
    real t_slp, t_rdy, t_acc, t_mh, t_ml, t_hba, t_asl;
    @(posedge CLK) #10 SLP = 1'b1;
    t_slp = $realtime;
    fork : entry
      begin
        fork
          begin @(negedge RDY);    t_rdy = $realtime; end
          begin @(negedge ACC);    t_acc = $realtime; end
          begin @(negedge MHON);   t_mh  = $realtime; end
          begin @(posedge MLON);   t_ml  = $realtime; end
          begin @(negedge HBA);    t_hba = $realtime; end
          begin @(posedge ASLEEP); t_asl = $realtime; end
        join
      end
      begin tick(40); check(1'b0, "timeout: sleep entry"); end
    join_any
    disable entry;
    if (timed) begin
      check(t_rdy < t_acc, "RDY falls before ACC");
      check(t_acc - t_rdy >= 4 * PERIOD - 0.1, "ACC waits for four quiet EN samples");
      check(t_acc == t_mh, "ACC and MH fall together");
      check(t_ml - t_mh == PERIOD, "ML closes one cycle after MH opens");
      check(t_hba - t_ml == N * PERIOD, "HBA falls N cycles after ML closes");
      check(t_asl == t_hba, "ASLEEP rises with HBA low");
    end
    check(ASLEEP === 1'b1 && HBA === 1'b0 && MLON === 1'b1 && MHON === 1'b0 && ACC === 1'b0
          && RDY === 1'b0, "sleep state");
  endtask

  task automatic wake(input real phase);
    real t_slp, t_asl, t_ml, t_hba, t_mh, t_rdy, t_acc;
    @(posedge CLK) #(phase) SLP = 1'b0;
    t_slp = $realtime;
    #0.001 t_asl = ASLEEP;
    check(ASLEEP === 1'b0, "ASLEEP falls with SLP");
    fork : waking
      begin
        fork
          begin @(negedge MLON); t_ml  = $realtime; end
          begin @(posedge HBA);  t_hba = $realtime; end
          begin @(posedge MHON); t_mh  = $realtime; end
          begin @(posedge RDY);  t_rdy = $realtime; end
          begin @(posedge ACC);  t_acc = $realtime; end
        join
      end
      begin tick(20); check(1'b0, "timeout: wake"); end
    join_any
    disable waking;
    check(t_ml == t_hba, "HBA rises as ML opens");
    check(t_mh - t_ml == PERIOD, "MH closes one cycle after ML opens");
    check(t_rdy - t_mh == M * PERIOD, "RDY rises M cycles after MH closes");
    check(t_acc == t_rdy, "ACC rises with RDY");
    check(t_rdy - t_slp <= T_WAKE, $sformatf("wake in %.1f ns", t_rdy - t_slp));
    if (t_rdy - t_slp > worst_wake) worst_wake = t_rdy - t_slp;
  endtask

  // ---- tests
  initial begin
    real t_reset, t_ml;
    int  edges, asleep_before;

    // reset from power-up
    #1 RST_N = 1'b0;
    tick(2);
    #1 watch_x = 1'b1;
    check((^{RDY, ASLEEP, ACC, HBA, MHON, MLON}) !== 1'bx, "outputs known in reset");
    check(RDY === 0 && ASLEEP === 0 && ACC === 0 && HBA === 1 && MHON === 0 && MLON === 1,
          "reset state");
    #7 RST_N = 1'b1;
    `WAIT_FOR(wait_reset, RDY === 1'b1, 20, "active after reset")
    check(MHON === 1 && MLON === 0 && HBA === 1 && ACC === 1, "active state");

    // entry and wake, CLK running
    tick(3);
    enter_sleep(1'b1);
    edges = 0;
    fork : count_edges
      forever @(posedge dut.gclk) edges++;
      tick(20);
    join_any
    disable count_edges;
    check(edges == 0, "internal clock stopped after ASLEEP");
    for (int p = 0; p < 10; p++) begin
      wake(1.0 + 5.0 * p);
      tick(2);
      enter_sleep(1'b1);
    end

    // CLK stopped by the host while asleep
    @(negedge CLK) clock_on = 1'b0;
    #1000 clock_on = 1'b1;
    tick(2);
    wake(12.0);
    tick(2);

    // EN phase around the RDY fall
    for (int k = 0; k <= 16; k++) begin
      for (int w = 0; w < 2; w++) begin
        fork
          host(-2.0 + 0.25 * k, w ? 70.0 : 20.0, 12);
          begin tick(1); enter_sleep(1'b0); end
        join
        wait (EN === 1'b0);
        wake(20.0);
        tick(2);
      end
    end

    // short SLP pulses abort the entry at each step
    for (int cycles = 1; cycles <= 10; cycles++) begin
      real t_fall;
      asleep_before = slept;
      @(posedge CLK) #10 SLP = 1'b1;
      #(cycles * PERIOD) SLP = 1'b0;
      t_fall = $realtime;
      `WAIT_FOR(wait_abort, RDY === 1'b1, 20, "active after an aborted entry")
      check($realtime - t_fall <= T_WAKE, $sformatf("abort after %0d cycles back in %.1f ns",
            cycles, $realtime - t_fall));
      check(slept == asleep_before, "no ASLEEP during an aborted entry");
      tick(1);
      check(MHON === 1 && MLON === 0 && HBA === 1 && ACC === 1, "active after abort");
      tick(2);
    end

    // wake with VHOK low
    enter_sleep(1'b0);
    VHOK = 1'b0;
    @(posedge CLK) #5 SLP = 1'b0;
    tick(20);
    check(MLON === 1 && MHON === 0 && HBA === 0 && RDY === 0 && ACC === 0 && ASLEEP === 0,
          "held in sleep while VHOK is low");
    #5 SLP = 1'b1;
    tick(4);
    check(ASLEEP === 1'b1, "asleep again without VHOK");
    VHOK = 1'b1;
    tick(2);
    wake(30.0);
    tick(2);

    // reset while active
    @(posedge CLK) #17 RST_N = 1'b0;
    t_reset = $realtime;
    #0.001 check(MHON === 1'b0, "reset opens MH at once");
    check(MLON === 1'b0, "ML still open just after reset");
    @(posedge MLON) t_ml = $realtime;
    check(t_ml - t_reset >= PERIOD && t_ml - t_reset <= 2 * PERIOD,
          $sformatf("ML closes %.1f ns after reset", t_ml - t_reset));
    check(RDY === 0 && ASLEEP === 0 && ACC === 0 && HBA === 1 && MHON === 0, "reset state");

    // release with VHOK low, then VHOK good
    VHOK = 1'b0;
    tick(2);
    #3 RST_N = 1'b1;
    tick(10);
    check(RDY === 0 && MLON === 1 && MHON === 0 && HBA === 1, "waits for VHOK after reset");
    VHOK = 1'b1;
    `WAIT_FOR(wait_vhok, RDY === 1'b1, 20, "active once VHOK is good")

    // reset while asleep keeps ML on
    tick(2);
    enter_sleep(1'b0);
    @(posedge CLK) #9 RST_N = 1'b0;
    tick(3);
    check(MLON === 1 && MHON === 0 && ASLEEP === 0 && HBA === 1, "reset from sleep");
    #3 RST_N = 1'b1;
    `WAIT_FOR(wait_sleep_reset, ASLEEP === 1'b1, 20, "asleep again after reset with SLP high")
    check(HBA === 0 && MLON === 1 && MHON === 0, "sleep state after reset");
    wake(40.0);

    $display("worst wake %.1f ns at %.0f MHz", worst_wake, 1000.0 / PERIOD);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "seq_check failed");
    $finish;
  end

endmodule
