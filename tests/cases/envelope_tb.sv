// Prints the envelope view's outputs for a unit ANT source, with EN high and then low.

module envelope_tb;

  string params;
  real ant_i = 1.0, ant_q = 0.0, tx_i = 0.0, tx_q = 0.0;
  logic en = 1'b1;
  real ant_out_i, ant_out_q, rx_i, rx_q, tx_out_i, tx_out_q;

  cadmus_split_envelope #(.PARAMS("model.params"), .RANGE(0), .F0(440.0e6)) dut (
    .ant_i, .ant_q, .tx_i, .tx_q, .en, .ant_out_i, .ant_out_q, .rx_i, .rx_q, .tx_out_i, .tx_out_q
  );

  initial begin
    #1 $display("on %.6e %.6e %.6e %.6e", rx_i, rx_q, ant_out_i, ant_out_q);
    en = 1'b0;
    #1 $display("off %.6e %.6e %.6e %.6e", rx_i, rx_q, ant_out_i, ant_out_q);
    $finish;
  end

endmodule
