// Mode sequencer of rostrx: steers the bias mirror and releases the TX and RX bias lines.
`timescale 1ns / 1ps

module rostrx_seq (
  input  logic clk,
  input  logic rst_n,    // asynchronous, active low
  input  logic en,       // 1 wakes the chain
  input  logic tx,       // 1 selects TX, 0 selects RX
  output logic tx_bias,  // mirror steered into the TX reference
  output logic tx_on,    // TX line released
  output logic rx_bias,  // mirror steered into the RX reference
  output logic rx_on     // RX line released
);

  // RESET RELEASE SYNCHRONIZER
  // Assertion is asynchronous and clears every output at once. Release is
  // taken through two flops, so the state flops never see a release inside
  // their recovery window, and reset holds the lines down for at least two
  // full cycles after any pulse, however short.
  logic [1:0] release_sync;
  logic       state_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign state_rst_n = release_sync[1];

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

  always_ff @(posedge clk or negedge state_rst_n)
    if (!state_rst_n)
      state <= OFF;
    else
      state <= state_next;

  // OUTPUTS
  assign {tx_bias, tx_on, rx_bias, rx_on} = state;

endmodule
