// Self-checking testbench of the boot sequencer around the column model
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int WAIT_CYCLES = 200;
  localparam real CLOCK_NS = 20.0;
  localparam int READS = 32;
  localparam real READ_PERIOD_NS = 100.0;
  localparam real READ_HIGH_NS = 40.0;
  // row and margin settle this long before rd rises
  localparam real SELECT_SETUP_NS = 20.0;
  localparam real TOLERANCE_NS = 0.001;

  // Ready comes 12 us after time 0, six times the model's default, so the first boot is the late-ready case.
  localparam real POWER_UP_NS = 12000.0;

  // The clamp trigger of a fast power-up holds the column off for 1.4 to 1.9 us.
  localparam real TRIGGER_HOLD_NS = 1500.0;

  // Bounds in clocks
  // With ready high a boot takes WAIT_CYCLES + 164 clocks from reset release. The first read comes
  // WAIT_CYCLES + 5 clocks after ready: two synchroniser clocks, the state change, the row setup and rd.
  localparam int BOOT_LIMIT = WAIT_CYCLES + 200;
  localparam int FIRST_READ_SLACK = 10;
  localparam int SETTLE_CLOCKS = 20;
  localparam int WATCHDOG_CLOCKS = 20000;

  // Clock, column and sequencer
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  wire         ready, dout, en, rd, margin, done;
  wire  [15:0] row, data, weak_bits;

  always #(CLOCK_NS / 2) clk = ~clk;

  otp_column_model #(
      .PARAMETERS (`COLUMN_PARAMETERS),
      .POWER_UP_NS(POWER_UP_NS)
  ) column (
      .en, .row, .rd, .margin, .ready, .dout
  );

  otp_sequencer #(.WAIT_CYCLES(WAIT_CYCLES)) sequencer (
      .clk, .rst_n, .ready, .dout, .en, .row, .rd, .margin, .data, .weak_bits, .done
  );

  // Check counting
  int    checks = 0;
  int    failures = 0;
  string case_name = "setup";

  function automatic void check(input bit passed, input string message);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, message);
    end
  endfunction

  function automatic bit near(input real value, input real target);
    return value > target - TOLERANCE_NS && value < target + TOLERANCE_NS;
  endfunction

  // Cells and expected bits
  // One character a row, row 0 first: 1, 3 or 5 is a cell programmed at that many kOhm, w a weak
  // cell of 30 kOhm and - a blank. Every cell sits well away from both trips of the model.
  logic [15:0] expected_data, expected_margin;

  function automatic void place(input string cells);
    if (cells.len() != 16) $fatal(1, "place: '%s' does not give 16 cells", cells);
    for (int i = 0; i < 16; i++)
      case (cells[i])
        "1", "3", "5": begin
          column.program_cell(i, 1e3 * (cells[i] - "0"));
          expected_data[i]   = 1'b1;
          expected_margin[i] = 1'b1;
        end
        "w": begin
          column.program_cell(i, 30e3);
          expected_data[i]   = 1'b1;
          expected_margin[i] = 1'b0;
        end
        "-": begin
          column.blank_cell(i);
          expected_data[i]   = 1'b0;
          expected_margin[i] = 1'b0;
        end
        default: $fatal(1, "place: '%s' has an unknown cell", cells);
      endcase
  endfunction

  // Read monitor
  int      boot_reads = 0;
  int      ready_clocks = 0;
  int      total_clocks = 0;
  realtime read_rose, first_read_at, en_rose, row_moved, margin_moved, data_moved, weak_moved;
  realtime row_moved_at_rise, margin_moved_at_rise;

  always @(posedge clk) begin
    if (rst_n !== 1'b1 || ready !== 1'b1) ready_clocks = 0;
    else ready_clocks++;
  end

  always @(rst_n) if (rst_n !== 1'b1) boot_reads = 0;
  // A trigger before done voids the boot's reads, and the sequencer starts it again.
  always @(negedge ready) if (rst_n === 1'b1 && done !== 1'b1) boot_reads = 0;
  always @(posedge en) en_rose = $realtime;
  always @(row) row_moved = $realtime;
  always @(margin) margin_moved = $realtime;
  always @(data) data_moved = $realtime;
  always @(weak_bits) weak_moved = $realtime;

  // The checks run 1 ps after each edge, so every output of that time step has settled.
  always @(posedge rd) begin : read_start
    realtime rose;
    int      index;
    rose = $realtime;
    #(TOLERANCE_NS);
    if (rst_n !== 1'b1) disable read_start;
    index = boot_reads % 16;
    check(en === 1'b1, $sformatf("rd rose with en at %b", en));
    check(done === 1'b0, $sformatf("rd rose with done at %b", done));
    check(boot_reads < READS, $sformatf("read %0d of a boot, beyond the %0d expected", boot_reads + 1, READS));
    if (boot_reads == 0) begin
      first_read_at = rose;
      check(en_rose < row_moved,
            $sformatf("en rose at %0.3f ns, not before the first row select at %0.3f ns", en_rose, row_moved));
      check(ready_clocks >= WAIT_CYCLES && ready_clocks <= WAIT_CYCLES + FIRST_READ_SLACK,
            $sformatf("first rd came %0d clocks after ready and reset, expected %0d to %0d",
                      ready_clocks, WAIT_CYCLES, WAIT_CYCLES + FIRST_READ_SLACK));
    end else begin
      check(near(rose - read_rose, READ_PERIOD_NS),
            $sformatf("read %0d came %0.3f ns after the one before", boot_reads + 1, rose - read_rose));
    end
    check(row === 16'd1 << index,
          $sformatf("read %0d selects row %b, expected row %0d alone", boot_reads + 1, row, index));
    check(rose - row_moved > SELECT_SETUP_NS - TOLERANCE_NS,
          $sformatf("read %0d: row set %0.3f ns before rd", boot_reads + 1, rose - row_moved));
    check(margin === (boot_reads >= 16),
          $sformatf("read %0d has margin at %b", boot_reads + 1, margin));
    check(rose - margin_moved > SELECT_SETUP_NS - TOLERANCE_NS,
          $sformatf("read %0d: margin set %0.3f ns before rd", boot_reads + 1, rose - margin_moved));
    read_rose = rose;
    row_moved_at_rise = row_moved;
    margin_moved_at_rise = margin_moved;
    boot_reads++;
  end

  // dout is taken at the edge itself, since the sequencer samples it on the edge that ends rd.
  always @(negedge rd) begin : read_end
    realtime fell;
    logic    sampled;
    int      index;
    fell    = $realtime;
    sampled = dout;
    #(TOLERANCE_NS);
    if (rst_n !== 1'b1 || boot_reads == 0) disable read_end;
    index = (boot_reads - 1) % 16;
    check(near(fell - read_rose, READ_HIGH_NS),
          $sformatf("read %0d: rd high for %0.3f ns", boot_reads, fell - read_rose));
    check(row_moved == row_moved_at_rise,
          $sformatf("read %0d: row moved at %0.3f ns, before rd had fallen", boot_reads, row_moved));
    check(margin_moved == margin_moved_at_rise,
          $sformatf("read %0d: margin moved at %0.3f ns, before rd had fallen", boot_reads, margin_moved));
    if ($isunknown(sampled)) check(1'b0, $sformatf("read %0d: dout sampled while %b", boot_reads, sampled));
    else
      check(sampled === (boot_reads > 16 ? expected_margin[index] : expected_data[index]),
            $sformatf("read %0d: row %0d gave dout %b in the %s range", boot_reads, index, sampled,
                      boot_reads > 16 ? "margin" : "normal"));

    // Result bit of this read, taken on the edge that ends rd and not earlier
    if (boot_reads <= 16)
      check(data[index] === sampled && !(data_moved > read_rose && data_moved < fell),
            $sformatf("read %0d: data[%0d] at %b after dout %b, data last moved at %0.3f ns",
                      boot_reads, index, data[index], sampled, data_moved));
    else
      check(weak_bits[index] === (data[index] ^ sampled) && !(weak_moved > read_rose && weak_moved < fell),
            $sformatf("read %0d: weak_bits[%0d] at %b after data %b and dout %b, weak_bits last moved at %0.3f ns",
                      boot_reads, index, weak_bits[index], data[index], sampled, weak_moved));
  end

  always @(done) begin : done_edge
    #(TOLERANCE_NS);
    if (rst_n !== 1'b1) disable done_edge;
    if (done === 1'b1)
      check(boot_reads == READS && rd === 1'b0,
            $sformatf("done rose after %0d reads with rd at %b", boot_reads, rd));
    else check(1'b0, $sformatf("done went to %b without reset", done));
  end

  always @(negedge en) if (rst_n === 1'b1) check(1'b0, $sformatf("en went to %b during a boot", en));

  // Every case bounds its own waits; this catches a wait outside them.
  always @(posedge clk) begin
    total_clocks++;
    if (total_clocks > WATCHDOG_CLOCKS) begin
      check(1'b0, $sformatf("the whole run passed %0d clocks", WATCHDOG_CLOCKS));
      report();
    end
  end

  // Reset and boot steps
  task automatic expect_cleared();
    check({en, row, rd, margin, data, weak_bits, done} === '0,
          $sformatf("reset left en %b row %h rd %b margin %b data %h weak_bits %h done %b",
                    en, row, rd, margin, data, weak_bits, done));
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #(TOLERANCE_NS);
    expect_cleared();
  endtask

  task automatic release_reset();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic wait_for_done(input int limit);
    int clocks;
    clocks = 0;
    while (done !== 1'b1 && clocks < limit) begin
      @(posedge clk);
      clocks++;
    end
    check(done === 1'b1, $sformatf("done not seen within %0d clocks", limit));
  endtask

  // Waits until read number index (from 0) of the boot has started, then returns at its rd rise.
  task automatic wait_for_read(input int index, input int limit);
    int clocks;
    clocks = 0;
    while (boot_reads <= index && clocks < limit) begin
      @(posedge clk);
      #(2 * TOLERANCE_NS);
      clocks++;
    end
    check(boot_reads == index + 1 && rd === 1'b1, $sformatf("read %0d not seen within %0d clocks", index + 1, limit));
  endtask

  task automatic check_word();
    check(data === expected_data, $sformatf("data %b, expected %b", data, expected_data));
    check(weak_bits === (expected_data ^ expected_margin),
          $sformatf("weak_bits %b, expected %b", weak_bits, expected_data ^ expected_margin));
  endtask

  task automatic finish_boot(input int limit);
    wait_for_done(limit);
    repeat (SETTLE_CLOCKS) @(posedge clk);
    check(boot_reads == READS, $sformatf("%0d reads in the boot, expected %0d", boot_reads, READS));
    check(done === 1'b1, $sformatf("done at %b at the end of the boot", done));
    check_word();
  endtask

  task automatic boot(input string cells);
    @(negedge clk);
    assert_reset();
    place(cells);
    release_reset();
    finish_boot(BOOT_LIMIT);
  endtask

  // Cases
  // The model holds ready low only from time 0, so this case must run first.
  task automatic ready_late();
    case_name = "ready_late";
    place("5w5-31w-5133-w1-");
    repeat (2) @(negedge clk);
    expect_cleared();
    release_reset();
    check(ready === 1'b0, "ready already high at reset release");
    finish_after_trigger(POWER_UP_NS, int'(POWER_UP_NS / CLOCK_NS) + BOOT_LIMIT);
  endtask

  task automatic column_pattern_a();
    case_name = "column_pattern_a";
    boot("w-w-w-w-w-w-w-w-");
  endtask

  task automatic column_pattern_b();
    case_name = "column_pattern_b";
    boot("5w5w5w5w5w5w5w5w");
  endtask

  task automatic all_blank();
    case_name = "all_blank";
    boot("----------------");
  endtask

  task automatic all_programmed();
    case_name = "all_programmed";
    boot("1351351351351351");
  endtask

  task automatic alternating(input bit odd_rows);
    case_name = odd_rows ? "alternating_aaaa" : "alternating_5555";
    boot(odd_rows ? "-1-3-5-1-3-5-1-3" : "1-3-5-1-3-5-1-3-");
  endtask

  task automatic weak_bit(input int position);
    string cells;
    case_name = $sformatf("weak_bit_%0d", position);
    cells = "1351351351351351";
    cells[position] = "w";
    boot(cells);
  endtask

  // A boot held off by a trigger reads only WAIT_CYCLES after ready is back, and then the whole word.
  task automatic finish_after_trigger(input realtime ready_back, input int limit);
    wait_for_done(limit);
    check(first_read_at >= ready_back + WAIT_CYCLES * CLOCK_NS,
          $sformatf("first read at %0.3f ns, ready back at %0.3f ns", first_read_at, ready_back));
    repeat (SETTLE_CLOCKS) @(posedge clk);
    check(boot_reads == READS, $sformatf("%0d reads in the boot, expected %0d", boot_reads, READS));
    check_word();
  endtask

  // Ready drops 150 clocks into the count, so a count that paused instead of restarting would read early.
  task automatic ready_drop();
    realtime ready_back;
    case_name = "ready_drop";
    @(negedge clk);
    assert_reset();
    place("3w1-5w3-1w5-3w1-");
    release_reset();
    repeat (150) @(negedge clk);
    check(ready === 1'b1 && boot_reads == 0, $sformatf("ready %b and %0d reads before the drop", ready, boot_reads));
    column.fire_trigger(TRIGGER_HOLD_NS);
    ready_back = $realtime;
    check(boot_reads == 0, $sformatf("%0d reads while ready was low", boot_reads));
    finish_after_trigger(ready_back, BOOT_LIMIT);
  endtask

  // The trigger fires 5 ns into read 10, before its strobe, so that read and the next ones are void.
  task automatic ready_drop_in_reads();
    realtime ready_back;
    case_name = "ready_drop_in_reads";
    @(negedge clk);
    assert_reset();
    place("w3-1w5-3w1-5w3-1");
    release_reset();
    wait_for_read(9, BOOT_LIMIT);
    #(read_rose + 5.0 - $realtime);
    column.fire_trigger(TRIGGER_HOLD_NS);
    ready_back = $realtime;
    check(done === 1'b0, $sformatf("done at %b while the column was held off", done));
    finish_after_trigger(ready_back, BOOT_LIMIT);
  endtask

  // The first reset comes 5 ns into read 7, before the strobe; the second 25 ns into read 26, after dout
  // has moved, with data complete and weak_bits half filled.
  task automatic reset_during_read();
    case_name = "reset_during_read";
    @(negedge clk);
    assert_reset();
    place("1w3-5w1w3-5-1w3-");
    release_reset();

    wait_for_read(6, BOOT_LIMIT);
    #(read_rose + 5.0 - $realtime);
    assert_reset();
    release_reset();

    wait_for_read(25, BOOT_LIMIT);
    #(read_rose + 25.0 - $realtime);
    check(data === expected_data && weak_bits === ((expected_data ^ expected_margin) & 16'h01ff),
          $sformatf("before reset data %b weak_bits %b", data, weak_bits));
    assert_reset();
    release_reset();
    finish_boot(BOOT_LIMIT);
  endtask

  task automatic second_boot();
    case_name = "second_boot";
    boot("3-5w1-3-5w1-3-5w");
    place("-5w1-3w5-1w3-5w-");
    @(negedge clk);
    assert_reset();
    release_reset();
    finish_boot(BOOT_LIMIT);
  endtask

  // Report
  function automatic void report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endfunction

  // The model blanks its cells and reads its parameters at time 0, so the bench starts 1 ns later.
  initial begin
    real normal_trip, margin_trip;
    #1;
    normal_trip = column.trip_ohm(0);
    margin_trip = column.trip_ohm(1);
    $display("model trips: normal %0.1f kOhm, margin %0.2f kOhm", normal_trip / 1e3, margin_trip / 1e3);
    check(normal_trip > 30e3, $sformatf("normal trip %0.1f kOhm does not clear a 30 kOhm cell", normal_trip / 1e3));
    check(margin_trip > 5e3 && margin_trip < 30e3,
          $sformatf("margin trip %0.1f kOhm does not lie between 5 and 30 kOhm", margin_trip / 1e3));

    ready_late();
    column_pattern_a();
    column_pattern_b();
    all_blank();
    all_programmed();
    alternating(0);
    alternating(1);
    for (int position = 0; position < 16; position++) weak_bit(position);
    ready_drop();
    ready_drop_in_reads();
    reset_during_read();
    second_boot();
    report();
  end

endmodule
