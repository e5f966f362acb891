// Reset test of the boot sequencer in its power-up state
`timescale 1ns / 1ps

module sequencer_reset;

  localparam real CLOCK_NS = 20.0;
  localparam int OUTPUT_BITS = 69;
  localparam int CLOCKS_BEFORE = 3;
  localparam int RESET_CLOCKS = 5;
  localparam int CLOCKS_AFTER = 8;

  // Power-up state
  // The reset line is undriven until the power-on reset asserts it, the column holds ready low,
  // and dout is unknown for one sequencer and low for the other.
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic ready = 1'b0;
  logic dout_state [2] = '{1'bx, 1'b0};
  string dout_name [2] = '{"dout unknown", "dout low"};

  always #(CLOCK_NS / 2) clk = ~clk;

  // Bits seen, once each
  logic [OUTPUT_BITS-1:0] checked [2] = '{'0, '0};
  logic [OUTPUT_BITS-1:0] unknown [2] = '{'0, '0};
  bit    checking = 1'b0;
  string phase;

  function automatic string bit_name(input int index);
    if (index == 68) return "en";
    if (index >= 52) return $sformatf("row[%0d]", index - 52);
    if (index == 51) return "rd";
    if (index == 50) return "margin";
    if (index == 49) return "blank_margin";
    if (index >= 33) return $sformatf("data[%0d]", index - 33);
    if (index >= 17) return $sformatf("weak_bits[%0d]", index - 17);
    if (index >= 1) return $sformatf("leaky_bits[%0d]", index - 1);
    return "done";
  endfunction

  function automatic void inspect(input int state, input logic [OUTPUT_BITS-1:0] outputs);
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      checked[state][i] = 1'b1;
      if ($isunknown(outputs[i]) && !unknown[state][i]) begin
        unknown[state][i] = 1'b1;
        $display("UNKNOWN %s: %s at %b %s, %0.3f ns", dout_name[state], bit_name(i), outputs[i], phase, $realtime);
      end
    end
  endfunction

  for (genvar k = 0; k < 2; k++) begin : power_up
    wire                   en, rd, margin, blank_margin, done;
    wire [15:0]            row, data, weak_bits, leaky_bits;
    wire [OUTPUT_BITS-1:0] outputs = {en, row, rd, margin, blank_margin, data, weak_bits, leaky_bits, done};

    otp_sequencer sequencer (
        .clk, .rst_n, .ready, .dout(dout_state[k]), .en, .row, .rd, .margin, .blank_margin, .data, .weak_bits,
        .leaky_bits, .done
    );

    // every value that an output takes while checking is on
    always @(outputs or checking) if (checking) inspect(k, outputs);
  end

  // Sequence
  // Checking starts 1 ps after rst_n falls, once the asynchronous reset has acted.
  initial begin
    repeat (CLOCKS_BEFORE) @(negedge clk);
    rst_n = 1'b0;
    #0.001;
    phase = "during reset";
    checking = 1'b1;
    repeat (RESET_CLOCKS) @(negedge clk);
    phase = "after release";
    rst_n = 1'b1;
    repeat (CLOCKS_AFTER) @(negedge clk);
    checking = 1'b0;

    $display("unknown_outputs = %0d", $countones(unknown[0]) + $countones(unknown[1]));
    $display("checked_outputs = %0d", $countones(checked[0]) + $countones(checked[1]));
    $finish;
  end

endmodule
