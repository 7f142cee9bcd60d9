// ============================================================================
// wakeup_sequencer.sv     power-up order and output squelch of anslim
// ============================================================================
`timescale 1ns / 1ps

module wakeup_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic en_bias,
    output logic en_sensor,
    output logic en_opamp,
    output logic squelch
);

  // --------------------------------------------------------------------------
  // Sequence counts, in clock cycles after en_bias
  // --------------------------------------------------------------------------
  localparam logic [3:0] SENSOR_COUNT  = 4'd2;
  localparam logic [3:0] OPAMP_COUNT   = 4'd4;
  localparam logic [3:0] RELEASE_COUNT = 4'd10;

  typedef enum logic [1:0] {
    OFF   = 2'd0,
    RUN   = 2'd1,
    DRAIN = 2'd2
  } state_t;

  state_t     state;
  logic [3:0] count;
  logic [3:0] count_next;
  logic       enable_meta;
  logic       enable_sync;

  // --------------------------------------------------------------------------
  // Enable synchroniser
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= enable;
      enable_sync <= enable_meta;
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // The count stops at RELEASE_COUNT, so the enables and the squelch hold
  // while enable stays high.
  assign count_next = (count == RELEASE_COUNT) ? count : count + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= OFF;
      count     <= 4'd0;
      en_bias   <= 1'b0;
      en_sensor <= 1'b0;
      en_opamp  <= 1'b0;
      squelch   <= 1'b1;
    end else begin
      case (state)
        OFF: begin
          if (enable_sync) begin
            state   <= RUN;
            count   <= 4'd0;
            en_bias <= 1'b1;
          end
        end

        RUN: begin
          if (!enable_sync) begin
            state   <= DRAIN;
            squelch <= 1'b1;
          end else begin
            count     <= count_next;
            en_sensor <= (count_next >= SENSOR_COUNT);
            en_opamp  <= (count_next >= OPAMP_COUNT);
            squelch   <= (count_next < RELEASE_COUNT);
          end
        end

        // Squelch went up on the edge before, so the output is squelched
        // when the blocks lose their bias. An unused state ends the same way.
        default: begin
          state     <= OFF;
          count     <= 4'd0;
          en_bias   <= 1'b0;
          en_sensor <= 1'b0;
          en_opamp  <= 1'b0;
          squelch   <= 1'b1;
        end
      endcase
    end
  end

endmodule
