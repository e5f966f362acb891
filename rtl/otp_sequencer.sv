// Boot sequencer of the OTP column. After reset it enables the column, waits until the
// column reports ready and at least WAIT_CYCLES have passed, then reads rows 0 to 15 in the
// normal range and again in the margin range, one read every five clocks (100 ns at 50 MHz).
// data holds the normal-range word, weak_bits flags every bit whose margin read differs, and done
// rises once both passes are complete. If ready drops during the reads, the boot starts again.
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
    output logic [15:0] data,
    output logic [15:0] weak_bits,
    output logic        done
);

  typedef enum logic [1:0] {
    WAITING,
    READING,
    FINISHED
  } state_t;

  localparam int WaitWidth = $clog2(WAIT_CYCLES + 1);

  state_t               state;
  logic   [        1:0] ready_sync;
  logic   [WaitWidth-1:0] wait_count;
  logic   [        2:0] phase;
  logic   [        3:0] address;
  logic                 pass;

  // ready comes from the analog column, so it is synchronised first
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ready_sync <= '0;
    else ready_sync <= {ready_sync[0], ready};
  end

  // Read slot of five clocks: row set one clock before rd, rd high for two clocks,
  // dout sampled on the edge that ends rd (40 ns after it rose), row cleared a clock later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= WAITING;
      wait_count <= '0;
      phase      <= '0;
      address    <= '0;
      pass       <= 1'b0;
      en         <= 1'b0;
      row        <= '0;
      rd         <= 1'b0;
      margin     <= 1'b0;
      data       <= '0;
      weak_bits       <= '0;
      done       <= 1'b0;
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
            state      <= WAITING;
            wait_count <= '0;
            phase      <= '0;
            address    <= '0;
            pass       <= 1'b0;
            row        <= '0;
            rd         <= 1'b0;
            margin     <= 1'b0;
          end else begin
            phase <= (phase == 3'd4) ? 3'd0 : phase + 3'd1;
            case (phase)
              3'd0: row <= 16'd1 << address;
              3'd1: rd <= 1'b1;
              3'd2: ;
              3'd3: begin
                rd <= 1'b0;
                if (!pass) data[address] <= dout;
                else weak_bits[address] <= data[address] ^ dout;
              end
              3'd4: begin
                row <= '0;
                address <= address + 4'd1;
                if (address == 4'd15) begin
                  pass   <= 1'b1;
                  margin <= 1'b1;
                  if (pass) begin
                    state  <= FINISHED;
                    margin <= 1'b0;
                  end
                end
              end
              default: ;
            endcase
          end
        end

        FINISHED: done <= 1'b1;

        default: state <= WAITING;
      endcase
    end
  end

endmodule
