// Self-checking testbench of the boot sequencer around the column model
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int WAIT_CYCLES = 200;
  localparam real CLOCK_NS = 20.0;
  localparam int ROWS = 16;
  localparam int READS = 3 * ROWS;
  localparam real READ_PERIOD_NS = 100.0;
  localparam real READ_HIGH_NS = 40.0;
  localparam real BLANK_READ_PERIOD_NS = 200.0;
  localparam real BLANK_READ_HIGH_NS = 80.0;
  localparam real BLANK_SAMPLE_NS = 70.0;
  // row and the range pins settle this long before rd rises
  localparam real SELECT_SETUP_NS = 20.0;
  localparam real TOLERANCE_NS = 0.001;
  localparam real LEAKY_OHM = 200e3;

  // Ready comes 12 us after time 0, six times the model's default, so the first boot is the late-ready case.
  localparam real POWER_UP_NS = 12000.0;

  // The clamp trigger of a fast power-up holds the column off for 1.4 to 1.9 us.
  localparam real TRIGGER_HOLD_NS = 1500.0;

  // Bounds in clocks
  // With ready high a boot takes WAIT_CYCLES + 324 clocks from reset release. The first read comes
  // WAIT_CYCLES + 5 clocks after ready: two synchroniser clocks, the state change, the row setup and rd.
  localparam int BOOT_LIMIT = WAIT_CYCLES + 360;
  localparam int FIRST_READ_SLACK = 10;
  localparam int SETTLE_CLOCKS = 20;
  localparam int WATCHDOG_CLOCKS = 40000;

  // Clock, column and sequencer
  // dout_flip inverts the dout that the sequencer sees, to show when it samples.
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        dout_flip = 1'b0;
  wire         ready, column_dout, en, rd, margin, blank_margin, done;
  wire  [15:0] row, data, weak_bits, leaky_bits;
  wire         dout = column_dout ^ dout_flip;

  always #(CLOCK_NS / 2) clk = ~clk;

  otp_column_model #(
      .PARAMETERS (`COLUMN_PARAMETERS),
      .POWER_UP_NS(POWER_UP_NS)
  ) column (
      .en, .row, .rd, .margin, .blank_margin, .ready, .dout(column_dout)
  );

  otp_sequencer #(.WAIT_CYCLES(WAIT_CYCLES)) sequencer (
      .clk, .rst_n, .ready, .dout, .en, .row, .rd, .margin, .blank_margin, .data, .weak_bits, .leaky_bits, .done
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
  // cell of 30 kOhm, l a leaky cell of 200 kOhm and - a blank. Every cell sits well away from the
  // model's trips, which the start of the run checks.
  logic [15:0] expected_data, expected_margin, expected_blank;

  function automatic void expect_reads(input int index, input bit normal, input bit margin_read, input bit blank_read);
    expected_data[index]   = normal;
    expected_margin[index] = margin_read;
    expected_blank[index]  = blank_read;
  endfunction

  function automatic void place(input string cells);
    if (cells.len() != ROWS) $fatal(1, "place: '%s' does not give 16 cells", cells);
    for (int i = 0; i < ROWS; i++)
      case (cells[i])
        "1", "3", "5": begin
          column.program_cell(i, 1e3 * (cells[i] - "0"));
          expect_reads(i, 1'b1, 1'b1, 1'b1);
        end
        "w": begin
          column.program_cell(i, 30e3);
          expect_reads(i, 1'b1, 1'b0, 1'b1);
        end
        "l": begin
          column.program_cell(i, LEAKY_OHM);
          expect_reads(i, 1'b0, 1'b0, 1'b1);
        end
        "-": begin
          column.blank_cell(i);
          expect_reads(i, 1'b0, 1'b0, 1'b0);
        end
        default: $fatal(1, "place: '%s' has an unknown cell", cells);
      endcase
  endfunction

  // Reads of a boot: 0 to 15 normal, 16 to 31 margin, 32 to 47 blank margin
  function automatic int pass_of(input int read_index);
    return read_index / ROWS;
  endfunction

  function automatic string range_name(input int pass);
    case (pass)
      0: return "normal";
      1: return "margin";
      default: return "blank-margin";
    endcase
  endfunction

  function automatic logic expected_read(input int pass, input int index);
    case (pass)
      0: return expected_data[index];
      1: return expected_margin[index];
      default: return expected_blank[index];
    endcase
  endfunction

  // Read monitor
  int      boot_reads = 0;
  int      ready_clocks = 0;
  int      total_clocks = 0;
  realtime read_rose, first_read_at, en_rose, row_moved, margin_moved, blank_moved, data_moved, weak_moved, leaky_moved;
  realtime row_moved_at_rise, margin_moved_at_rise, blank_moved_at_rise;
  logic    blank_dout;
  bit      flip_outside_sample = 1'b0;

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
  always @(blank_margin) blank_moved = $realtime;
  always @(data) data_moved = $realtime;
  always @(weak_bits) weak_moved = $realtime;
  always @(leaky_bits) leaky_moved = $realtime;

  // The checks run 1 ps after each edge, so every output of that time step has settled.
  always @(posedge rd) begin : read_start
    realtime rose;
    int      index;
    int      pass;
    rose = $realtime;
    #(TOLERANCE_NS);
    if (rst_n !== 1'b1) disable read_start;
    index = boot_reads % ROWS;
    pass  = pass_of(boot_reads);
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
      // the period is that of the slot before, so read 33 still comes 100 ns after read 32
      check(near(rose - read_rose, pass_of(boot_reads - 1) == 2 ? BLANK_READ_PERIOD_NS : READ_PERIOD_NS),
            $sformatf("read %0d came %0.3f ns after the one before", boot_reads + 1, rose - read_rose));
    end
    check(row === 16'd1 << index,
          $sformatf("read %0d selects row %b, expected row %0d alone", boot_reads + 1, row, index));
    check(rose - row_moved > SELECT_SETUP_NS - TOLERANCE_NS,
          $sformatf("read %0d: row set %0.3f ns before rd", boot_reads + 1, rose - row_moved));
    check(margin === (pass == 1), $sformatf("read %0d has margin at %b", boot_reads + 1, margin));
    check(blank_margin === (pass == 2), $sformatf("read %0d has blank_margin at %b", boot_reads + 1, blank_margin));
    check(rose - margin_moved > SELECT_SETUP_NS - TOLERANCE_NS,
          $sformatf("read %0d: margin set %0.3f ns before rd", boot_reads + 1, rose - margin_moved));
    check(rose - blank_moved > SELECT_SETUP_NS - TOLERANCE_NS,
          $sformatf("read %0d: blank_margin set %0.3f ns before rd", boot_reads + 1, rose - blank_moved));
    read_rose = rose;
    row_moved_at_rise = row_moved;
    margin_moved_at_rise = margin_moved;
    blank_moved_at_rise = blank_moved;
    boot_reads++;
  end

  // Blank-margin sample
  // The bench takes dout 70 ns into each blank-margin read, where the sequencer samples it. With
  // flip_outside_sample set, the sequencer sees dout inverted over the rest of the read and for 20 ns
  // after it, so a sample taken at any other edge sets a wrong leaky bit.
  always @(posedge rd) begin : blank_read_sample
    if (pass_of(boot_reads) != 2) disable blank_read_sample;
    if (flip_outside_sample) begin
      #1.0 dout_flip = 1'b1;
      #(BLANK_SAMPLE_NS - 1.5) dout_flip = 1'b0;
      #0.5 blank_dout = dout;
      #0.5 dout_flip = 1'b1;
      #(BLANK_READ_HIGH_NS + 20.0 - BLANK_SAMPLE_NS - 0.5) dout_flip = 1'b0;
    end else begin
      #(BLANK_SAMPLE_NS) blank_dout = dout;
    end
  end

  // Outside the blank-margin pass dout is taken at the edge itself, since the sequencer samples it on
  // the edge that ends rd.
  always @(negedge rd) begin : read_end
    realtime fell;
    logic    sampled;
    int      index;
    int      pass;
    fell    = $realtime;
    sampled = dout;
    #(TOLERANCE_NS);
    if (rst_n !== 1'b1 || boot_reads == 0) disable read_end;
    index = (boot_reads - 1) % ROWS;
    pass  = pass_of(boot_reads - 1);
    if (pass == 2) sampled = blank_dout;
    check(near(fell - read_rose, pass == 2 ? BLANK_READ_HIGH_NS : READ_HIGH_NS),
          $sformatf("read %0d: rd high for %0.3f ns", boot_reads, fell - read_rose));
    check(row_moved == row_moved_at_rise,
          $sformatf("read %0d: row moved at %0.3f ns, before rd had fallen", boot_reads, row_moved));
    check(margin_moved == margin_moved_at_rise,
          $sformatf("read %0d: margin moved at %0.3f ns, before rd had fallen", boot_reads, margin_moved));
    check(blank_moved == blank_moved_at_rise,
          $sformatf("read %0d: blank_margin moved at %0.3f ns, before rd had fallen", boot_reads, blank_moved));
    if ($isunknown(sampled)) check(1'b0, $sformatf("read %0d: dout sampled while %b", boot_reads, sampled));
    else
      check(sampled === expected_read(pass, index),
            $sformatf("read %0d: row %0d gave dout %b in the %s range", boot_reads, index, sampled, range_name(pass)));

    // Result bit of this read, taken on the edge that ends rd and not earlier
    case (pass)
      0:
        check(data[index] === sampled && !(data_moved > read_rose && data_moved < fell),
              $sformatf("read %0d: data[%0d] at %b after dout %b, data last moved at %0.3f ns",
                        boot_reads, index, data[index], sampled, data_moved));
      1:
        check(weak_bits[index] === (data[index] ^ sampled) && !(weak_moved > read_rose && weak_moved < fell),
              $sformatf("read %0d: weak_bits[%0d] at %b after data %b and dout %b, weak_bits last moved at %0.3f ns",
                        boot_reads, index, weak_bits[index], data[index], sampled, weak_moved));
      default:
        check(leaky_bits[index] === (data[index] ^ sampled) && !(leaky_moved > read_rose && leaky_moved < fell),
              $sformatf("read %0d: leaky_bits[%0d] at %b after data %b and dout %b, leaky_bits last moved at %0.3f ns",
                        boot_reads, index, leaky_bits[index], data[index], sampled, leaky_moved));
    endcase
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
    check({en, row, rd, margin, blank_margin, data, weak_bits, leaky_bits, done} === '0,
          $sformatf("reset left en %b row %h rd %b margin %b blank_margin %b data %h weak_bits %h leaky_bits %h done %b",
                    en, row, rd, margin, blank_margin, data, weak_bits, leaky_bits, done));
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
    check(leaky_bits === (expected_data ^ expected_blank),
          $sformatf("leaky_bits %b, expected %b", leaky_bits, expected_data ^ expected_blank));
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

  // One weak ("w") or leaky ("l") cell among programmed ones
  task automatic odd_bit(input string kind, input int position);
    string cells;
    case_name = $sformatf("%s_bit_%0d", kind == "w" ? "weak" : "leaky", position);
    cells = "1351351351351351";
    cells[position] = kind[0];
    boot(cells);
  endtask

  // The model's cells are monotonic in resistance, so none reads 1 in the normal range and 0 in the
  // blank-margin range. The weak cell of row 9 is therefore blanked between the margin and the
  // blank-margin pass, which sets its weak and its leaky flag.
  task automatic weak_and_leaky();
    case_name = "weak_and_leaky";
    @(negedge clk);
    assert_reset();
    place("135l351-1w3w5l31");
    release_reset();
    wait_for_read(2 * ROWS, BOOT_LIMIT);
    column.blank_cell(9);
    expected_blank[9] = 1'b0;
    finish_boot(BOOT_LIMIT);
    check(weak_bits[9] === 1'b1 && leaky_bits[9] === 1'b1,
          $sformatf("row 9 flagged weak %b and leaky %b", weak_bits[9], leaky_bits[9]));
  endtask

  // dout is inverted except within 0.5 ns of the 70 ns sample in every blank-margin read.
  task automatic blank_sample_time();
    case_name = "blank_sample_time";
    flip_outside_sample = 1'b1;
    boot("l1-3wl5-1l3w-5l1");
    flip_outside_sample = 1'b0;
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

  // The trigger fires 5 ns into read 40, the eighth of the blank-margin pass, before its strobe.
  task automatic ready_drop_in_blank_pass();
    realtime ready_back;
    case_name = "ready_drop_in_blank_pass";
    @(negedge clk);
    assert_reset();
    place("l3w1-5l3w1-5l3w1");
    release_reset();
    wait_for_read(2 * ROWS + 7, BOOT_LIMIT);
    #(read_rose + 5.0 - $realtime);
    check(leaky_bits === ((expected_data ^ expected_blank) & 16'h007f),
          $sformatf("before the trigger leaky_bits %b", leaky_bits));
    column.fire_trigger(TRIGGER_HOLD_NS);
    ready_back = $realtime;
    check(done === 1'b0 && blank_margin === 1'b0,
          $sformatf("done at %b and blank_margin at %b while the column was held off", done, blank_margin));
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

  // The reset comes 30 ns into read 42, after dout has moved and before the sample, with data and
  // weak_bits complete and leaky_bits filled for rows 0 to 8.
  task automatic reset_during_blank_read();
    case_name = "reset_during_blank_read";
    @(negedge clk);
    assert_reset();
    place("-l1wl3-5lw1l3-5l");
    release_reset();
    wait_for_read(2 * ROWS + 9, BOOT_LIMIT);
    #(read_rose + 30.0 - $realtime);
    check(data === expected_data && weak_bits === (expected_data ^ expected_margin)
          && leaky_bits === ((expected_data ^ expected_blank) & 16'h01ff),
          $sformatf("before reset data %b weak_bits %b leaky_bits %b", data, weak_bits, leaky_bits));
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
    real normal_trip, margin_trip, blank_trip;
    #1;
    normal_trip = column.trip_ohm(0);
    margin_trip = column.trip_ohm(1);
    blank_trip  = column.trip_ohm(2);
    $display("model trips: normal %0.1f kOhm, margin %0.2f kOhm, blank margin %0.1f kOhm",
             normal_trip / 1e3, margin_trip / 1e3, blank_trip / 1e3);
    check(normal_trip > 30e3 && normal_trip < LEAKY_OHM,
          $sformatf("normal trip %0.1f kOhm does not lie between 30 and 200 kOhm", normal_trip / 1e3));
    check(margin_trip > 5e3 && margin_trip < 30e3,
          $sformatf("margin trip %0.1f kOhm does not lie between 5 and 30 kOhm", margin_trip / 1e3));
    check(blank_trip > LEAKY_OHM, $sformatf("blank-margin trip %0.1f kOhm does not clear a 200 kOhm cell", blank_trip / 1e3));
    for (int range = 0; range < 3; range++)
      check(!column.decide(range, column.cell_ua(range, 1'b0, 0.0)),
            $sformatf("a blank cell reads 1 in the %s range", range_name(range)));

    ready_late();
    column_pattern_a();
    column_pattern_b();
    all_blank();
    all_programmed();
    alternating(0);
    alternating(1);
    for (int position = 0; position < ROWS; position++) odd_bit("w", position);
    for (int position = 0; position < ROWS; position++) odd_bit("l", position);
    weak_and_leaky();
    blank_sample_time();
    ready_drop();
    ready_drop_in_reads();
    ready_drop_in_blank_pass();
    reset_during_read();
    reset_during_blank_read();
    second_boot();
    report();
  end

endmodule
