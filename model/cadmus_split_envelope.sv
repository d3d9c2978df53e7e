// Complex-envelope view of cadmus_split at one carrier, for the radio team's own simulations.
// Inputs are the open-circuit source envelopes behind 50 ohm at ANT (about f0) and TX (about
// f0 + fM); outputs are the port voltage envelopes at ANT (f0), RX (the 20 MHz IF) and TX (f0 + fM).
// The gains come from the conversion matrix at F0 and hold for signals much narrower than the
// networks' bandwidth, so delay and tilt across the signal's own band are not modelled.

module cadmus_split_envelope #(
  parameter PARAMS = "model.params",
  parameter int RANGE = 0,
  parameter real F0 = 440.0e6
) (
  input  real ant_i,
  input  real ant_q,
  input  real tx_i,
  input  real tx_q,
  input  logic en,
  output real ant_out_i,
  output real ant_out_q,
  output real rx_i,
  output real rx_q,
  output real tx_out_i,
  output real tx_out_q
);

  cadmus_split_model #(.PARAMS(PARAMS)) model ();

  // gain[state][output][source]: state 1 with the clock running, 0 with EN low;
  // outputs ANT, RX, TX; sources ANT, TX
  real gain_re [0:1][0:2][0:1];
  real gain_im [0:1][0:2][0:1];
  bit ready = 0;

  initial begin
    for (int state = 0; state < 2; state++) begin
      model.solve_point(RANGE, F0, state[0], 2);
      for (int source = 0; source < 2; source++) begin
        gain_re[state][0][source] = model.ant_re[source];
        gain_im[state][0][source] = model.ant_im[source];
        gain_re[state][1][source] = model.rx_re[source];
        gain_im[state][1][source] = model.rx_im[source];
        gain_re[state][2][source] = model.txp_re[source];
        gain_im[state][2][source] = model.txp_im[source];
      end
    end
    ready = 1;
  end

  always @* begin
    int s;
    s = (en === 1'b1) ? 1 : 0;
    if (!ready) begin
      ant_out_i = 0.0;
      ant_out_q = 0.0;
      rx_i = 0.0;
      rx_q = 0.0;
      tx_out_i = 0.0;
      tx_out_q = 0.0;
    end else begin
      ant_out_i = gain_re[s][0][0] * ant_i - gain_im[s][0][0] * ant_q + gain_re[s][0][1] * tx_i - gain_im[s][0][1] * tx_q;
      ant_out_q = gain_re[s][0][0] * ant_q + gain_im[s][0][0] * ant_i + gain_re[s][0][1] * tx_q + gain_im[s][0][1] * tx_i;
      rx_i = gain_re[s][1][0] * ant_i - gain_im[s][1][0] * ant_q + gain_re[s][1][1] * tx_i - gain_im[s][1][1] * tx_q;
      rx_q = gain_re[s][1][0] * ant_q + gain_im[s][1][0] * ant_i + gain_re[s][1][1] * tx_q + gain_im[s][1][1] * tx_i;
      tx_out_i = gain_re[s][2][0] * ant_i - gain_im[s][2][0] * ant_q + gain_re[s][2][1] * tx_i - gain_im[s][2][1] * tx_q;
      tx_out_q = gain_re[s][2][0] * ant_q + gain_im[s][2][0] * ant_i + gain_re[s][2][1] * tx_q + gain_im[s][2][1] * tx_i;
    end
  end

endmodule
