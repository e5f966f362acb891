// Real-number model of the OTP column: sixteen anti-fuse cells on one bitline, read against a replica leg.
// A read turns the selected cell's current and the reference leg's current into bitline levels across
// the load, and the latch gives 1 when the bitline difference exceeds its offset. In the blank-margin
// range the normal leg is read against a bl load that is blank_load_ratio times the rbl load. The figures
// of each range come from block runs at one corner, read from a parameter file, so the trips are computed here.
`timescale 1ns / 1ps

module otp_column_model #(
    parameter string PARAMETERS  = "model/typical.params",
    parameter real   POWER_UP_NS = 2000.0,
    parameter real   ROW_SETUP_NS = 5.0
) (
    input  logic        en,
    input  logic [15:0] row,
    input  logic        rd,
    input  logic        margin,
    input  logic        blank_margin,
    output logic        ready,
    output logic        dout
);

  // block figures of each range, indexed by range (0 normal, 1 margin, 2 blank margin)
  real    drive_v      [3];  // cell path: open-circuit drive of the fitted line
  real    path_ohm     [3];  // cell path: shifter PMOS, hv and lv devices
  real    load_ohm     [3];  // bl load at the read current
  real    reference_ua [3];  // reference leg alone
  real    offset_mv    [3];  // latch offset, referred to bl minus rbl
  real    sense_ns     [3];  // rd to the strobe
  real    access_ns    [3];  // rd to dout
  real    load_ratio;        // blank margin: bl load over rbl load
  real    leak_ua;           // blank cell leakage scale of the bench anti-fuse

  // Cells: a blank cell has no fuse resistance, only its leakage. Every cell starts blank, since a bit
  // variable starts at 0 before any initial block runs.
  real    fuse_ohm   [16];
  bit     programmed [16];

  // Parameter file: one "name value" pair a line, '#' starts a comment
  function automatic real parameter_value(input string name);
    int    file;
    string line, key;
    real   value;
    bit    found;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", PARAMETERS);
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
        found = 1;
        break;
      end
    end
    $fclose(file);
    if (!found) $fatal(1, "model: parameter %s missing or not a number in %s", name, PARAMETERS);
    if (value != value) $fatal(1, "model: parameter %s is not a number", name);
    return value;
  endfunction

  task automatic read_range(input int index, input string prefix);
    drive_v[index]      = parameter_value({prefix, "_drive_v"});
    path_ohm[index]     = parameter_value({prefix, "_path_ohm"});
    load_ohm[index]     = parameter_value({prefix, "_load_ohm"});
    reference_ua[index] = parameter_value({prefix, "_reference_ua"});
    if (drive_v[index] <= 0.0 || load_ohm[index] <= 0.0 || reference_ua[index] <= 0.0)
      $fatal(1, "model: %s range figures must be positive", prefix);
  endtask

  // The normal and margin ranges share the latch offset and the read timing.
  initial begin
    read_range(0, "normal");
    read_range(1, "margin");
    read_range(2, "blank");
    offset_mv[0] = parameter_value("offset_mv");
    sense_ns[0]  = parameter_value("sense_ns");
    access_ns[0] = parameter_value("access_ns");
    offset_mv[1] = offset_mv[0];
    sense_ns[1]  = sense_ns[0];
    access_ns[1] = access_ns[0];
    offset_mv[2] = parameter_value("blank_offset_mv");
    sense_ns[2]  = parameter_value("blank_sense_ns");
    access_ns[2] = parameter_value("blank_access_ns");
    load_ratio   = parameter_value("blank_load_ratio");
    leak_ua      = parameter_value("leak_ua");
    if (load_ratio <= 0.0) $fatal(1, "model: blank_load_ratio must be positive");
    for (int i = 0; i < 3; i++)
      if (sense_ns[i] <= 0.0 || access_ns[i] < sense_ns[i])
        $fatal(1, "model: range %0d needs 0 < sense_ns <= access_ns", i);
  end

  // Read equations
  // A programmed cell: I = V_drive / (R_path + R_fuse). A blank: I = I_leak tanh(V / 0.1 V), with nearly
  // the whole drive across the fuse. Each bitline sits at its current times the load, and the latch
  // gives 1 when V(bl) - V(rbl) exceeds its offset. In the blank-margin range rbl's load is the bl load
  // over the ratio, so the reference current counts at 1 / ratio.
  function automatic real tanh(input real x);
    return ($exp(x) - $exp(-x)) / ($exp(x) + $exp(-x));
  endfunction

  function automatic real cell_ua(input int range, input bit is_programmed, input real resistance_ohm);
    if (!is_programmed) return leak_ua * tanh(drive_v[range] / 0.1);
    return 1e6 * drive_v[range] / (path_ohm[range] + resistance_ohm);
  endfunction

  function automatic bit decide(input int range, input real bitline_ua);
    real difference_mv;
    if (range == 2) difference_mv = 1e-3 * load_ohm[2] * (bitline_ua - reference_ua[2] / load_ratio);
    else difference_mv = 1e-3 * load_ohm[range] * (bitline_ua - reference_ua[range]);
    return difference_mv > offset_mv[range];
  endfunction

  // Trip by bisection on the fuse resistance, in log steps from 100 Ohm to 10 MOhm
  function automatic real trip_ohm(input int range);
    real low, high, middle;
    low  = 100.0;
    high = 1e7;
    if (!decide(range, cell_ua(range, 1, low)) || decide(range, cell_ua(range, 1, high)))
      $fatal(1, "model: no trip between 100 Ohm and 10 MOhm");
    repeat (60) begin
      middle = $sqrt(low * high);
      if (decide(range, cell_ua(range, 1, middle))) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  // Cells on selected rows add their currents
  function automatic logic read_word(input logic [15:0] rows, input int range);
    real current_ua;
    current_ua = 0.0;
    for (int i = 0; i < 16; i++)
      if (rows[i]) current_ua += cell_ua(range, programmed[i], fuse_ohm[i]);
    return decide(range, current_ua);
  endfunction

  function automatic void program_cell(input int index, input real resistance_ohm);
    programmed[index] = 1;
    fuse_ohm[index]   = resistance_ohm;
  endfunction

  function automatic void blank_cell(input int index);
    programmed[index] = 0;
  endfunction

  // Trigger hold-off
  // A fast VPP edge, or a fast power-up with VPP tied to VDD, fires the clamp trigger, which holds the
  // column off and ready low. Overlapping events extend the hold.
  realtime hold_until;

  task automatic fire_trigger(input real hold_ns);
    if ($realtime + hold_ns > hold_until) hold_until = $realtime + hold_ns;
    ready = 1'b0;
    #(hold_ns);
    if ($realtime >= hold_until) ready = 1'b1;
  endtask

  initial begin
    hold_until = 0;
    ready      = 1'b0;
    fire_trigger(POWER_UP_NS);
  end

  // Read timing
  // The strobe fires sense_ns after rd rises, and dout follows at access_ns, both of the range at rd's
  // rise. A read that ends before the strobe leaves dout as it was. A read of a column that is off, or
  // whose row or range moved within ROW_SETUP_NS of rd, gives x, since the transistor latch would
  // resolve on its own offset.
  realtime rows_changed, range_changed;
  logic    strobe_result;

  initial begin
    dout          = 1'b0;
    rows_changed  = 0;
    range_changed = 0;
  end

  always @(row) rows_changed = $realtime;
  always @(margin or blank_margin) range_changed = $realtime;

  // blank_margin selects the blank-margin range whatever margin is, as the column's decode does
  function automatic int range_index();
    if (blank_margin === 1'b1) return 2;
    return margin === 1'b1 ? 1 : 0;
  endfunction

  always @(posedge rd) begin : read_cycle
    realtime started;
    int      range;
    started = $realtime;
    range   = range_index();
    #(sense_ns[range]);
    if (rd !== 1'b1) disable read_cycle;
    if (en !== 1'b1 || ready !== 1'b1 || $isunknown(row) || $isunknown({margin, blank_margin})
        || rows_changed > started - ROW_SETUP_NS || range_changed > started - ROW_SETUP_NS)
      strobe_result = 1'bx;
    else strobe_result = read_word(row, range);
    #(access_ns[range] - sense_ns[range]);
    dout = strobe_result;
  end

endmodule
