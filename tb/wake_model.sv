// ============================================================================
// wake_model.sv           settling of the blocks that the sequencer wakes
// ============================================================================
`timescale 1ns / 1ps

module wake_model #(
    parameter realtime BIAS_SETTLE   = 20.0,
    parameter realtime SENSOR_SETTLE = 20.0,
    parameter realtime OPAMP_SETTLE  = 60.0
) (
    input  logic en_bias,
    input  logic en_sensor,
    input  logic en_opamp,
    output logic bias_ready,
    output logic sensor_ready,
    output logic opamp_ready
);

  // Each block settles only once its enable and the block feeding it have
  // held for its whole settling time, and drops at once when either goes.
  // The inertial delays drop enables shorter than the settling time.
  assign #(BIAS_SETTLE, 0)   bias_ready   = en_bias;
  assign #(SENSOR_SETTLE, 0) sensor_ready = en_sensor & bias_ready;
  assign #(OPAMP_SETTLE, 0)  opamp_ready  = en_opamp & sensor_ready;

endmodule
