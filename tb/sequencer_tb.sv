// ============================================================================
// sequencer_tb.sv         self-checking bench of the wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

module sequencer_tb;
  import check_pkg::*;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------
  localparam realtime PERIOD     = 10.0;
  localparam realtime GUARD      = 0.1;
  localparam realtime SETTLE     = 0.001;
  localparam int      SENSOR_AT  = 2;
  localparam int      OPAMP_AT   = 4;
  localparam int      RELEASE_AT = 10;
  localparam int      EPISODES   = 400;

  integer seed = 20261;

  // --------------------------------------------------------------------------
  // Sequencer and the blocks it wakes
  // --------------------------------------------------------------------------
  logic clk    = 1'b0;
  logic rst_n  = 1'b1;
  logic enable = 1'b0;
  logic en_bias, en_sensor, en_opamp, squelch;
  logic bias_ready, sensor_ready, opamp_ready;

  wakeup_sequencer dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .enable   (enable),
      .en_bias  (en_bias),
      .en_sensor(en_sensor),
      .en_opamp (en_opamp),
      .squelch  (squelch)
  );

  wake_model blocks (
      .en_bias     (en_bias),
      .en_sensor   (en_sensor),
      .en_opamp    (en_opamp),
      .bias_ready  (bias_ready),
      .sensor_ready(sensor_ready),
      .opamp_ready (opamp_ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  int enable_order, start_after_sync, sensor_two_cycles, opamp_two_cycles;
  int release_ten_cycles, release_when_ready, enables_held, squelch_first;
  int drop_next_clock, restart_from_zero, short_pulse, reset_at_once, reset_held;
  int stimulus_timing;

  initial begin
    enable_order       = declare("enable_order");
    start_after_sync   = declare("start_after_sync");
    sensor_two_cycles  = declare("sensor_two_cycles");
    opamp_two_cycles   = declare("opamp_two_cycles");
    release_ten_cycles = declare("release_ten_cycles");
    release_when_ready = declare("release_when_ready");
    enables_held       = declare("enables_held");
    squelch_first      = declare("squelch_first");
    drop_next_clock    = declare("drop_next_clock");
    restart_from_zero  = declare("restart_from_zero");
    short_pulse        = declare("short_pulse");
    reset_at_once      = declare("reset_at_once");
    reset_held         = declare("reset_held");
    stimulus_timing    = declare("stimulus_timing");
  end

  function automatic string outputs();
    return $sformatf("en_bias %b en_sensor %b en_opamp %b squelch %b",
                     en_bias, en_sensor, en_opamp, squelch);
  endfunction

  function automatic bit at_reset_values();
    return en_bias === 1'b0 && en_sensor === 1'b0 && en_opamp === 1'b0 && squelch === 1'b1;
  endfunction

  // --------------------------------------------------------------------------
  // Expected sequence, sampled just after each rising edge
  // --------------------------------------------------------------------------
  // The checker keeps its own two-stage copy of the synchroniser, so it knows
  // which enable value the sequence sees on each edge. Stimulus never moves
  // within GUARD of a rising edge, so both copies sample the same value.
  typedef enum {IDLE, RUN, DRAIN} phase_t;

  phase_t phase = IDLE;
  bit     started;
  bit     seen_meta, seen_sync, synced, edge_enable;
  int     count, runs;
  bit     restarted, run_ok;
  logic   last_bias, last_sensor, last_opamp;

  // Rising edges fall at PERIOD / 2 and every PERIOD after it.
  function automatic bit near_edge(input realtime margin);
    realtime phase_ns;
    phase_ns = $realtime - PERIOD / 2 - PERIOD * $floor(($realtime - PERIOD / 2) / PERIOD);
    return phase_ns < margin || phase_ns > PERIOD - margin;
  endfunction

  always @(enable or rst_n)
    if (started) check(stimulus_timing, !near_edge(GUARD), "enable or reset moved at a rising edge");

  always @(negedge rst_n) begin
    started   = 1'b1;
    phase     = IDLE;
    seen_meta = 1'b0;
    seen_sync = 1'b0;
    runs      = 0;
    #(SETTLE);
    check(reset_at_once, at_reset_values(), outputs());
  end

  always @(posedge clk) begin
    edge_enable = enable;
    #(SETTLE);
    if (started && !rst_n) begin
      check(reset_held, at_reset_values(), outputs());
    end else if (started) begin
      synced    = seen_sync;
      seen_sync = seen_meta;
      seen_meta = edge_enable;

      check(enable_order, (!en_sensor || en_bias) && (!en_opamp || en_sensor) && (squelch || en_opamp),
            outputs());
      if (!squelch)
        check(release_when_ready, bias_ready && sensor_ready && opamp_ready,
              $sformatf("squelch released with bias %b sensor %b op-amp %b ready",
                        bias_ready, sensor_ready, opamp_ready));

      case (phase)
        IDLE: begin
          check(start_after_sync, en_bias === synced && !en_sensor && !en_opamp && squelch,
                $sformatf("synchronised enable %b, %s", synced, outputs()));
          if (en_bias) begin
            phase     = RUN;
            count     = 0;
            restarted = runs > 0;
            run_ok    = 1'b1;
            runs++;
          end
        end

        RUN: begin
          if (!synced) begin
            check(squelch_first,
                  squelch && en_bias === last_bias && en_sensor === last_sensor && en_opamp === last_opamp,
                  $sformatf("enable fell at count %0d, %s", count, outputs()));
            if (restarted) check(restart_from_zero, run_ok, $sformatf("run drained at count %0d", count));
            phase = DRAIN;
          end else begin
            if (count < RELEASE_AT) count++;
            check(sensor_two_cycles, en_sensor === (count >= SENSOR_AT),
                  $sformatf("en_sensor %b, %0d cycles after en_bias", en_sensor, count));
            check(opamp_two_cycles, en_opamp === (count >= OPAMP_AT),
                  $sformatf("en_opamp %b, %0d cycles after en_bias", en_opamp, count));
            check(release_ten_cycles, squelch === (count < RELEASE_AT),
                  $sformatf("squelch %b, %0d cycles after en_bias", squelch, count));
            check(enables_held, en_bias === 1'b1, $sformatf("en_bias fell at count %0d", count));
            run_ok &= en_sensor === (count >= SENSOR_AT) && en_opamp === (count >= OPAMP_AT) &&
                      squelch === (count < RELEASE_AT) && en_bias === 1'b1;
            if (restarted && count == RELEASE_AT) begin
              check(restart_from_zero, run_ok, "restarted run released off its count");
              restarted = 1'b0;
            end
          end
        end

        DRAIN: begin
          check(drop_next_clock, at_reset_values(), outputs());
          phase = IDLE;
        end
      endcase
    end
    last_bias   = en_bias;
    last_sensor = en_sensor;
    last_opamp  = en_opamp;
  end

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------
  task automatic after_edge(input realtime offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Waits are bounded, so that a broken sequence fails its checks rather
  // than hanging the bench.
  task automatic wait_phase(input phase_t target, input int target_count);
    for (int i = 0; i < 40 && !(phase == target && (target != RUN || count == target_count)); i++) begin
      @(posedge clk);
      #(2 * SETTLE);
    end
  endtask

  task automatic wait_idle();
    #(2.5);
    enable = 1'b0;
    cycles(6);
    wait_phase(IDLE, 0);
  endtask

  // Moves twice as far from an edge as the timing check asks, so that
  // rounding of the phase cannot bring a change back within GUARD.
  task automatic clear_edge();
    while (near_edge(2 * GUARD)) #(GUARD);
  endtask

  function automatic realtime random_span();
    if ($dist_uniform(seed, 0, 2) == 0) return $dist_uniform(seed, 200, 25000) / 1000.0;
    return $dist_uniform(seed, 25000, 200000) / 1000.0;
  endfunction

  // --------------------------------------------------------------------------
  // Pulses shorter than the synchroniser
  // --------------------------------------------------------------------------
  // Nothing filters the enable. A pulse that no rising edge samples is lost,
  // and one sampled on m edges holds en_bias for m + 1 cycles with the squelch
  // up, then drains.
  task automatic pulse_case(input realtime offset, input realtime width);
    int caught, bias_cycles;
    bit sensor_seen, opamp_seen, released;
    caught      = int'($floor((offset + width) / PERIOD));
    bias_cycles = 0;
    sensor_seen = 1'b0;
    opamp_seen  = 1'b0;
    released    = 1'b0;
    after_edge(offset);
    fork
      begin
        enable = 1'b1;
        #(width);
        enable = 1'b0;
      end
      repeat (10) begin
        @(posedge clk);
        #(SETTLE);
        bias_cycles += en_bias;
        sensor_seen |= en_sensor;
        opamp_seen  |= en_opamp;
        released    |= !squelch;
      end
    join
    check(short_pulse,
          bias_cycles == (caught ? caught + 1 : 0) && !sensor_seen && !opamp_seen && !released &&
          at_reset_values(),
          $sformatf("%0.1f ns pulse on %0d edges held en_bias %0d cycles, sensor %b op-amp %b released %b",
                    width, caught, bias_cycles, sensor_seen, opamp_seen, released));
    cycles(3);
  endtask

  // --------------------------------------------------------------------------
  // Reset in each state
  // --------------------------------------------------------------------------
  // The reset falls mid-cycle so that only the asynchronous path can clear
  // the outputs before the next edge. In a run, enable stays high through the
  // reset, and the sequence must start again from zero once it lifts.
  task automatic reset_case(input int target, input bit drain);
    wait_idle();
    if (target >= 0) begin
      after_edge(3.3);
      enable = 1'b1;
      wait_phase(RUN, target);
    end
    if (drain) begin
      #(2.0);
      enable = 1'b0;
      wait_phase(DRAIN, 0);
      #(2.0);
      enable = 1'b1;
    end
    #(4.1);
    rst_n = 1'b0;
    #(1.0);
    check(reset_held, at_reset_values(), $sformatf("before the next edge, %s", outputs()));
    cycles(3);
    #(PERIOD / 2);
    rst_n = 1'b1;
    cycles(16);
  endtask

  // --------------------------------------------------------------------------
  // Test
  // --------------------------------------------------------------------------
  initial begin
    realtime low, high;

    // reset
    #(1.0);
    rst_n = 1'b0;
    cycles(3);
    #(PERIOD / 2);
    rst_n = 1'b1;

    // full sequence
    after_edge(3.7);
    enable = 1'b1;
    cycles(30);
    wait_idle();

    // enable falls at each count and rises again
    for (int hold = 1; hold <= 14; hold++) begin
      for (int gap = 1; gap <= 3; gap++) begin
        after_edge(6.2);
        enable = 1'b1;
        cycles(hold);
        #(1.5);
        enable = 1'b0;
        cycles(gap);
        #(2.5);
        enable = 1'b1;
        cycles(16);
        wait_idle();
      end
    end

    // short pulses
    pulse_case(2.0, 1.0);
    pulse_case(0.2, 9.6);
    pulse_case(3.0, 6.5);
    pulse_case(9.5, 1.0);
    pulse_case(6.0, 5.0);
    pulse_case(9.8, 0.4);
    pulse_case(4.0, 12.0);
    pulse_case(0.5, 19.0);
    pulse_case(9.0, 19.0);
    pulse_case(5.0, 14.9);

    // reset in each state
    reset_case(-1, 1'b0);
    for (int target = 0; target <= RELEASE_AT; target++) reset_case(target, 1'b0);
    reset_case(RELEASE_AT, 1'b1);
    reset_case(3, 1'b1);
    wait_idle();

    // random enable timing, fixed seed
    for (int episode = 0; episode < EPISODES; episode++) begin
      low  = random_span();
      high = random_span();
      #(low);
      clear_edge();
      enable = 1'b1;
      #(high);
      clear_edge();
      enable = 1'b0;
    end
    wait_idle();
    cycles(4);

    report("sequencer_tb");
    $finish;
  end

  initial begin
    #(1_000_000);
    $fatal(1, "sequencer_tb: time-out");
  end

endmodule
