// ============================================================================
// sequencer_reset_tb.sv   unknown outputs of the sequencer after reset
// ============================================================================
`timescale 1ns / 1ps

module sequencer_reset_tb;
  import check_pkg::*;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------
  localparam realtime PERIOD = 10.0;
  localparam realtime GUARD  = 0.1;
  localparam realtime SETTLE = 0.001;
  localparam int      STEPS  = 1500;

  integer seed = 7331;

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  logic clk    = 1'b0;
  logic rst_n  = 1'b1;
  logic enable = 1'bx;
  logic en_bias, en_sensor, en_opamp, squelch;

  wakeup_sequencer dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .enable   (enable),
      .en_bias  (en_bias),
      .en_sensor(en_sensor),
      .en_opamp (en_opamp),
      .squelch  (squelch)
  );

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  int  outputs_known, reset_values, stimulus_timing;
  bit  started;

  initial begin
    outputs_known   = declare("outputs_known");
    reset_values    = declare("reset_values");
    stimulus_timing = declare("stimulus_timing");
  end

  function automatic string outputs();
    return $sformatf("en_bias %b en_sensor %b en_opamp %b squelch %b",
                     en_bias, en_sensor, en_opamp, squelch);
  endfunction

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  // Icarus 13 returns 1 from $isunknown on some concatenations of known
  // bits, so each output is compared on its own.
  task automatic sample();
    logic in_reset;
    in_reset = !rst_n;
    #(SETTLE);
    if (!started) return;
    check(outputs_known, known(en_bias) && known(en_sensor) && known(en_opamp) && known(squelch),
          outputs());
    if (in_reset && !rst_n)
      check(reset_values, {en_bias, en_sensor, en_opamp, squelch} === 4'b0001, outputs());
  endtask

  // Rising edges fall at PERIOD / 2 and every PERIOD after it.
  function automatic bit near_edge(input realtime margin);
    realtime phase_ns;
    phase_ns = $realtime - PERIOD / 2 - PERIOD * $floor(($realtime - PERIOD / 2) / PERIOD);
    return phase_ns < margin || phase_ns > PERIOD - margin;
  endfunction

  always @(negedge rst_n) started = 1'b1;

  always @(enable or rst_n)
    if (started) check(stimulus_timing, !near_edge(GUARD), "enable or reset moved at a rising edge");

  always @(clk) sample();
  always @(rst_n) sample();
  always @(enable) sample();

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // Moves twice as far from an edge as the timing check asks, so that
  // rounding of the phase cannot bring a change back within GUARD.
  task automatic clear_edge();
    while (near_edge(2 * GUARD)) #(GUARD);
  endtask

  task automatic reset_pulse(input realtime width);
    clear_edge();
    rst_n = 1'b0;
    #(width);
    clear_edge();
    rst_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Test
  // --------------------------------------------------------------------------
  // The first reset falls before the first clock edge, because an unknown
  // state takes the default branch on an edge and would clear the outputs
  // without the reset. Enable stays unknown through it.
  initial begin
    #(1.0);
    reset_pulse(36.0);
    enable = 1'b0;

    for (int step = 0; step < STEPS; step++) begin
      #($dist_uniform(seed, 200, 60000) / 1000.0);
      clear_edge();
      if ($dist_uniform(seed, 0, 6) == 0) reset_pulse($dist_uniform(seed, 300, 35000) / 1000.0);
      else enable = ~enable;
    end
    repeat (20) @(posedge clk);

    report("sequencer_reset_tb");
    $finish;
  end

  initial begin
    #(1_000_000);
    $fatal(1, "sequencer_reset_tb: time-out");
  end

endmodule
