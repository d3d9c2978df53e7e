// Steps the macro's pins through its states and prints ENO and the envelopes in each.

`timescale 1ns / 1ps

module macro_tb;

  real ANT_I = 0.0, ANT_Q = 0.0, TX_I = 0.0, TX_Q = 0.0;
  real ANT_OUT_I, ANT_OUT_Q, TX_OUT_I, TX_OUT_Q, RX_I, RX_Q;
  logic CLKP = 1'b0, CLKN = 1'b1, RANGE = 1'b0, EN = 1'b1, VDD = 1'b1, VSS = 1'b0;
  logic ENO;
  logic clock_on = 1'b1;

  cadmus_split #(.PARAMS_LOW("low.params"), .PARAMS_HIGH("high.params"), .STOP_CYCLES(8)) dut (
    .ANT_I, .ANT_Q, .ANT_OUT_I, .ANT_OUT_Q, .TX_I, .TX_Q, .TX_OUT_I, .TX_OUT_Q, .RX_I, .RX_Q,
    .CLKP, .CLKN, .RANGE, .EN, .ENO, .VDD, .VSS
  );

  real off_ant_out_i, off_ant_out_q, off_rx_i, off_rx_q, off_tx_out_i, off_tx_out_q;

  cadmus_split_envelope #(.PARAMS("low.params"), .RANGE(0), .F0(440.0e6)) reference (
    .ant_i(ANT_I), .ant_q(ANT_Q), .tx_i(TX_I), .tx_q(TX_Q), .en(1'b0),
    .ant_out_i(off_ant_out_i), .ant_out_q(off_ant_out_q), .rx_i(off_rx_i), .rx_q(off_rx_q),
    .tx_out_i(off_tx_out_i), .tx_out_q(off_tx_out_q)
  );

  // bench clock at 2 fM of the low band, 840 MHz
  always #0.595 if (clock_on) begin
    CLKP = ~CLKP;
    CLKN = ~CLKN;
  end

  // RX for a unit ANT source, and ANT for a unit TX source
  task automatic show(input string state);
    real rx_i, rx_q, ant_i, ant_q, off_rx_re, off_rx_im;
    ANT_I = 1.0;
    TX_I = 0.0;
    #0.001;
    rx_i = RX_I;
    rx_q = RX_Q;
    off_rx_re = off_rx_i;
    off_rx_im = off_rx_q;
    ANT_I = 0.0;
    TX_I = 1.0;
    #0.001;
    ant_i = ANT_OUT_I;
    ant_q = ANT_OUT_Q;
    TX_I = 0.0;
    $display("%s %0d %.9e %.9e %.9e %.9e", state, ENO, rx_i, rx_q, ant_i, ant_q);
    if (state == "running")
      $display("reference 0 %.9e %.9e %.9e %.9e", off_rx_re, off_rx_im, off_ant_out_i, off_ant_out_q);
  endtask

  initial begin
    #20 show("running");
    EN = 1'b0;
    #5 show("en_low");
    EN = 1'b1;
    #5 show("enabled_again");
    clock_on = 1'b0;
    #30 show("clock_stopped");
    clock_on = 1'b1;
    #10 show("clock_restarted");
    RANGE = 1'b1;
    #1 show("high_band");
    VDD = 1'b0;
    #1 show("unpowered");
    $finish;
  end

endmodule
