// Prints the model's trips of the three ranges from one parameter file
`timescale 1ns / 1ps

module model_trips;

  logic dout, ready;

  otp_column_model #(.PARAMETERS("model.params")) column (
      .en          (1'b0),
      .row         (16'd0),
      .rd          (1'b0),
      .margin      (1'b0),
      .blank_margin(1'b0),
      .ready       (ready),
      .dout        (dout)
  );

  initial begin
    #1;
    $display("model_margin_trip_kohm = %.4f", column.trip_ohm(1) / 1000.0);
    $display("model_normal_trip_kohm = %.4f", column.trip_ohm(0) / 1000.0);
    $display("model_blank_margin_trip_kohm = %.4f", column.trip_ohm(2) / 1000.0);
    $finish;
  end

endmodule
