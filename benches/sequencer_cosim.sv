// d_cosim shell of two sequencers, one for each column of the bench
// ngspice's Icarus shim passes at most 32 bits a port, so the outputs are split into ports of
// 32 bits or fewer. Icarus keeps their declared order, which the deck's node list follows.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [ 5:0] inputs,
    output wire [19:0] drive_a,
    output wire [19:0] drive_b,
    output wire [15:0] data_a,
    output wire [15:0] weak_a,
    output wire [15:0] leaky_a,
    output wire [15:0] data_b,
    output wire [15:0] weak_b,
    output wire [15:0] leaky_b,
    output wire [ 1:0] done
);

  wire en_a, rd_a, margin_a, blank_margin_a, en_b, rd_b, margin_b, blank_margin_b;
  wire [15:0] row_a, row_b;

  // The bench waits 20 clocks after ready, not the product's 200, which saves 3.6 us of simulated time a run.
  // With 8 clocks the first read at ss_cold came too early and row 0 read as 0 in both patterns.
  otp_sequencer #(.WAIT_CYCLES(20)) sequencer_a (
      .clk         (inputs[0]),
      .rst_n       (inputs[1]),
      .ready       (inputs[2]),
      .dout        (inputs[3]),
      .en          (en_a),
      .row         (row_a),
      .rd          (rd_a),
      .margin      (margin_a),
      .blank_margin(blank_margin_a),
      .data        (data_a),
      .weak_bits   (weak_a),
      .leaky_bits  (leaky_a),
      .done        (done[0])
  );

  otp_sequencer #(.WAIT_CYCLES(20)) sequencer_b (
      .clk         (inputs[0]),
      .rst_n       (inputs[1]),
      .ready       (inputs[4]),
      .dout        (inputs[5]),
      .en          (en_b),
      .row         (row_b),
      .rd          (rd_b),
      .margin      (margin_b),
      .blank_margin(blank_margin_b),
      .data        (data_b),
      .weak_bits   (weak_b),
      .leaky_bits  (leaky_b),
      .done        (done[1])
  );

  // inverted, because one kit inverter in the deck drives each column input
  assign drive_a = ~{blank_margin_a, margin_a, rd_a, en_a, row_a};
  assign drive_b = ~{blank_margin_b, margin_b, rd_b, en_b, row_b};

endmodule
