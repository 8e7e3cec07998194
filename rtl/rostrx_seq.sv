// Mode sequencer of rostrx: powers the bias generator up and down, steers its mirror and releases the TX and RX bias lines.
`timescale 1ns / 1ps

module rostrx_seq (
  input  logic clk,
  input  logic rst_n,    // asynchronous, active low
  input  logic pd,       // 1 powers down; asserted asynchronously, released synchronously
  input  logic en,       // 1 wakes the chain
  input  logic tx,       // 1 selects TX, 0 selects RX
  output logic tx_bias,  // mirror steered into the TX reference
  output logic tx_on,    // TX line released
  output logic rx_bias,  // mirror steered into the RX reference
  output logic rx_on,    // RX line released
  output logic bias_on   // bias generator running
);

  // Edges from the one that starts the bias generator to the first that may
  // raise a reference; the bias generator's restart time sets it.
  localparam int WAKE_CYCLES = 8;
  localparam int COUNT_BITS  = $clog2(WAKE_CYCLES);

  // CLOCK HOLD
  // pd holds every flop's clock high, so nothing toggles in power-down. pd
  // is the OR's only enable, and the clock is not gated in sleep. Its rise
  // is asynchronous and, with clk low, makes one spurious edge. Every flop
  // takes pd into its asynchronous clear through one gate, while the edge
  // goes through the OR and the clock tree, so the edge finds them cleared.
  // pd falls synchronously, and a fall while clk is low only moves the
  // falling clock edge earlier. The instance is kept through synthesis so
  // that nothing but this static gate sits in the clock path.
  logic flop_clk;

  sg13g2_or2_1 clock_hold (
    .A (clk),
    .B (pd),
    .X (flop_clk)
  );

  // BIAS GENERATOR ENABLE
  // Reset leaves it alone, so a reset never restarts the mirror.
  always_ff @(posedge flop_clk or posedge pd)
    if (pd)
      bias_on <= 1'b0;
    else
      bias_on <= 1'b1;

  // WAKE COUNT
  // Loaded by pd or reset, it starts at the edge that raises bias_on (or the
  // first edge after reset), and wake_done releases the mode state in time
  // for a reference to rise WAKE_CYCLES edges after that. It counts in Gray
  // code and stops on its last value, so one bit changes per edge. Its
  // first two bits are therefore also the reset release synchronizer: only
  // bit 0 may see a release inside its recovery window, and bit 1 samples
  // it a cycle later.
  typedef logic [COUNT_BITS-1:0] count_t;

  function automatic count_t gray(input int value);
    return count_t'(value ^ (value >> 1));
  endfunction

  localparam count_t LAST = gray(WAKE_CYCLES - 1);

  function automatic int binary(input count_t code);
    count_t value;
    value[COUNT_BITS-1] = code[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      value[i] = value[i+1] ^ code[i];
    return int'(value);
  endfunction

  count_t wake_gray;
  logic   wake_done;

  logic count_clear_n;

  assign count_clear_n = rst_n & ~pd;

  always_ff @(posedge flop_clk or negedge count_clear_n)
    if (!count_clear_n) begin
      wake_gray <= '0;
      wake_done <= 1'b0;
    end
    else if (wake_gray != LAST)
      wake_gray <= gray(binary(wake_gray) + 1);
    else
      wake_done <= 1'b1;

  // MODE STATE
  // The state is the four outputs themselves: OFF, TX_REF, TX_ON, RX_REF
  // and RX_ON. A mode change always leaves through OFF (mirror in the dump)
  // and the new reference state, so both lines stay down for two full
  // cycles and the new reference is up one full cycle before its line.
  typedef enum logic [3:0] {
    OFF    = 4'b0000,
    TX_REF = 4'b1000,
    TX_ON  = 4'b1100,
    RX_REF = 4'b0010,
    RX_ON  = 4'b0011
  } mode_t;

  mode_t state, state_next;
  logic  want_tx, want_rx;

  assign want_tx = en &  tx;
  assign want_rx = en & ~tx;

  always_comb begin
    state_next = OFF;
    case (state)
      OFF:    if (want_tx)      state_next = TX_REF;
              else if (want_rx) state_next = RX_REF;
      TX_REF: if (want_tx)      state_next = TX_ON;
      TX_ON:  if (want_tx)      state_next = TX_ON;
      RX_REF: if (want_rx)      state_next = RX_ON;
      RX_ON:  if (want_rx)      state_next = RX_ON;
      default:                  state_next = OFF;
    endcase
  end

  // pd clears the state directly too, not only through wake_done, which
  // would reach it a flop's delay after the spurious edge.
  logic state_clear_n;

  assign state_clear_n = wake_done & ~pd;

  always_ff @(posedge flop_clk or negedge state_clear_n)
    if (!state_clear_n)
      state <= OFF;
    else
      state <= state_next;

  // OUTPUTS
  assign {tx_bias, tx_on, rx_bias, rx_on} = state;

endmodule
