// cadmus_split with the macro's pins, around the complex-envelope view. RANGE picks one of two
// envelope views, one at each band centre, each with its own parameter file because a model run
// writes one band a file (one file may hold both). EN low, a supply off or a stopped clock opens
// every switch, and ANT, RX and TX then carry the envelope view's EN-low transfer. The clock pins
// only tell whether the clock runs: it counts as stopped after STOP_CYCLES of its last period pass
// without a rising edge, as the hold in cs_div2 does.

`timescale 1ns / 1ps

module cadmus_split #(
  parameter PARAMS_LOW = "model.params",
  parameter PARAMS_HIGH = PARAMS_LOW,
  parameter real F0_LOW = 440.0e6,
  parameter real F0_HIGH = 910.0e6,
  parameter int STOP_CYCLES = 8
) (
  input  real ANT_I,
  input  real ANT_Q,
  output real ANT_OUT_I,
  output real ANT_OUT_Q,
  input  real TX_I,
  input  real TX_Q,
  output real TX_OUT_I,
  output real TX_OUT_Q,
  output real RX_I,
  output real RX_Q,
  input  logic CLKP,
  input  logic CLKN,
  input  logic RANGE,
  input  logic EN,
  output logic ENO,
  input  logic VDD,
  input  logic VSS
);

  // enable and supplies
  wire powered = (VDD === 1'b1) && (VSS === 1'b0);
  wire enabled = powered && (EN === 1'b1);
  assign ENO = enabled;

  // clock watch
  wire clock = (CLKP === 1'b1) && (CLKN !== 1'b1);
  realtime last_edge = 0.0;
  realtime period = 0.0;
  int edges = 0;
  logic running = 1'b0;

  always @(posedge clock) begin
    if (edges > 0) period = $realtime - last_edge;
    last_edge = $realtime;
    if (edges < 2) edges++;
    running = (edges == 2);
  end

  // The watch wakes once every STOP_CYCLES periods, so a stop is seen one to two timeouts late.
  always begin
    wait (running);
    #(STOP_CYCLES * period);
    if ($realtime - last_edge >= STOP_CYCLES * period) begin
      running = 1'b0;
      edges = 0;
    end
  end

  wire switching = enabled && running;

  // one envelope view a band
  real low_ant_i, low_ant_q, low_rx_i, low_rx_q, low_tx_i, low_tx_q;
  real high_ant_i, high_ant_q, high_rx_i, high_rx_q, high_tx_i, high_tx_q;

  cadmus_split_envelope #(.PARAMS(PARAMS_LOW), .RANGE(0), .F0(F0_LOW)) low_band (
    .ant_i(ANT_I), .ant_q(ANT_Q), .tx_i(TX_I), .tx_q(TX_Q), .en(switching),
    .ant_out_i(low_ant_i), .ant_out_q(low_ant_q), .rx_i(low_rx_i), .rx_q(low_rx_q),
    .tx_out_i(low_tx_i), .tx_out_q(low_tx_q)
  );

  cadmus_split_envelope #(.PARAMS(PARAMS_HIGH), .RANGE(1), .F0(F0_HIGH)) high_band (
    .ant_i(ANT_I), .ant_q(ANT_Q), .tx_i(TX_I), .tx_q(TX_Q), .en(switching),
    .ant_out_i(high_ant_i), .ant_out_q(high_ant_q), .rx_i(high_rx_i), .rx_q(high_rx_q),
    .tx_out_i(high_tx_i), .tx_out_q(high_tx_q)
  );

  // band select
  always @* begin
    if (RANGE === 1'b1) begin
      ANT_OUT_I = high_ant_i;
      ANT_OUT_Q = high_ant_q;
      RX_I = high_rx_i;
      RX_Q = high_rx_q;
      TX_OUT_I = high_tx_i;
      TX_OUT_Q = high_tx_q;
    end else begin
      ANT_OUT_I = low_ant_i;
      ANT_OUT_Q = low_ant_q;
      RX_I = low_rx_i;
      RX_Q = low_rx_q;
      TX_OUT_I = low_tx_i;
      TX_OUT_Q = low_tx_q;
    end
  end

endmodule
