// Boot sequencer of the OTP column. After reset it enables the column, waits until the
// column reports ready and at least WAIT_CYCLES have passed, then reads rows 0 to 15 in the normal
// range, again in the margin range (one read every five clocks, 100 ns at 50 MHz) and a third time in
// the blank-margin range (one read every ten clocks). data holds the normal-range word, weak_bits flags
// every bit whose margin read differs, leaky_bits every bit whose blank-margin read differs, and done
// rises once all three passes are complete. If ready drops during the reads, the boot starts again.
`timescale 1ns / 1ps

module otp_sequencer #(
    parameter int WAIT_CYCLES = 200
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ready,
    input  logic        dout,
    output logic        en,
    output logic [15:0] row,
    output logic        rd,
    output logic        margin,
    output logic        blank_margin,
    output logic [15:0] data,
    output logic [15:0] weak_bits,
    output logic [15:0] leaky_bits,
    output logic        done
);

  typedef enum logic [1:0] {
    WAITING,
    READING,
    FINISHED
  } state_t;

  typedef enum logic [1:0] {
    NORMAL_PASS,
    MARGIN_PASS,
    BLANK_PASS
  } pass_t;

  localparam int WaitWidth = $clog2(WAIT_CYCLES + 1);

  state_t               state;
  pass_t                pass;
  logic   [        1:0] ready_sync;
  logic   [WaitWidth-1:0] wait_count;
  logic   [        3:0] phase;
  logic   [        3:0] address;
  logic                 blank_sample;
  logic   [        3:0] rd_end, row_end, slot_end;

  // ready comes from the analog column, so it is synchronised first
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ready_sync <= '0;
    else ready_sync <= {ready_sync[0], ready};
  end

  // The blank-margin pass samples dout 70 ns after rd rises, half a clock before rd falls, so this flop
  // takes dout on every falling edge and the rising edge that ends rd writes the leaky bit from it.
  // Both paths are half-period paths, which the flow times like any other.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) blank_sample <= 1'b0;
    else blank_sample <= dout;
  end

  // Read slots
  // Normal and margin: row set one clock before rd, rd high for two clocks, dout sampled on the edge
  // that ends rd (40 ns after it rose), row cleared a clock later, five clocks in all.
  // Blank margin: row set one clock before rd, rd high for four clocks, dout sampled on the falling
  // edge 70 ns after rd rose, row cleared a clock after rd falls, ten clocks in all.
  always_comb begin
    if (pass == BLANK_PASS) begin
      rd_end   = 4'd5;
      row_end  = 4'd6;
      slot_end = 4'd9;
    end else begin
      rd_end   = 4'd3;
      row_end  = 4'd4;
      slot_end = 4'd4;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= WAITING;
      pass         <= NORMAL_PASS;
      wait_count   <= '0;
      phase        <= '0;
      address      <= '0;
      en           <= 1'b0;
      row          <= '0;
      rd           <= 1'b0;
      margin       <= 1'b0;
      blank_margin <= 1'b0;
      data         <= '0;
      weak_bits    <= '0;
      leaky_bits   <= '0;
      done         <= 1'b0;
    end else begin
      en <= 1'b1;
      case (state)
        WAITING: begin
          // the wait counts from reset and restarts whenever ready drops
          if (!ready_sync[1]) wait_count <= '0;
          else if (wait_count != WaitWidth'(WAIT_CYCLES)) wait_count <= wait_count + 1'b1;
          else state <= READING;
        end

        READING: begin
          // A trigger during the reads holds the column off and voids its reads, so the boot starts again.
          if (!ready_sync[1]) begin
            state        <= WAITING;
            pass         <= NORMAL_PASS;
            wait_count   <= '0;
            phase        <= '0;
            address      <= '0;
            row          <= '0;
            rd           <= 1'b0;
            margin       <= 1'b0;
            blank_margin <= 1'b0;
          end else begin
            phase <= (phase == slot_end) ? 4'd0 : phase + 4'd1;

            if (phase == 4'd0) row <= 16'd1 << address;
            if (phase == 4'd1) rd <= 1'b1;

            if (phase == rd_end) begin
              rd <= 1'b0;
              case (pass)
                NORMAL_PASS: data[address] <= dout;
                MARGIN_PASS: weak_bits[address] <= data[address] ^ dout;
                default: leaky_bits[address] <= data[address] ^ blank_sample;
              endcase
            end

            if (phase == row_end) row <= '0;

            // Pass changes
            // margin is low in the blank-margin pass, so the column never sees both range pins high.
            if (phase == slot_end) begin
              address <= address + 4'd1;
              if (address == 4'd15)
                case (pass)
                  NORMAL_PASS: begin
                    pass   <= MARGIN_PASS;
                    margin <= 1'b1;
                  end
                  MARGIN_PASS: begin
                    pass         <= BLANK_PASS;
                    margin       <= 1'b0;
                    blank_margin <= 1'b1;
                  end
                  default: begin
                    state        <= FINISHED;
                    blank_margin <= 1'b0;
                  end
                endcase
            end
          end
        end

        FINISHED: done <= 1'b1;

        default: state <= WAITING;
      endcase
    end
  end

endmodule
