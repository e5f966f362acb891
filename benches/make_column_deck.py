"""Writes benches/column.sp, the whole column read from power-up by its sequencers."""

from pathlib import Path

ROWS = range(16)
# pattern: fuse of the even rows, fuse of the odd rows
PATTERNS = {
    "a": ("r=30k", "r=1e12 leak=1u", "30 kOhm and blank cells in a checkerboard"),
    "b": ("r=5k", "r=30k", "5 kOhm and 30 kOhm cells in a checkerboard"),
}
DRIVEN = ["en"] + [f"row{i}" for i in ROWS] + ["rd", "margin", "blank_margin"]
RESULTS = ["data", "weak", "leaky"]


def wrapped(head, words, width=100):
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def sequencer_outputs():
    """Output nodes of the co-simulation, port by port in declared order, each port's most significant bit first."""
    nodes = []
    for tag in PATTERNS:
        nodes += [f"blank_margin_d_{tag}", f"margin_d_{tag}", f"rd_d_{tag}", f"en_d_{tag}"] \
            + [f"row_d_{tag}{i}" for i in reversed(ROWS)]
    for tag in PATTERNS:
        for word in RESULTS:
            nodes += [f"{word}_d_{tag}{i}" for i in reversed(ROWS)]
    return nodes + [f"done_d_{tag}" for tag in reversed(PATTERNS)]


def deck():
    lines = [
        "OTP column read from power-up by its sequencer, two patterns in all three ranges",
        "* Written by benches/make_column_deck.py.",
        "* VDD and VPP ramp together in 100 ns, which fires the VPP trigger; the sequencers wait for ready.",
        ".include ../cells/otp_column.spice",
        ".include antifuse.spice",
        "",
        "* supplies, VPP tied to VDD",
        "vsupply supply 0 pwl(0 0 100n {vdd})",
        "rsupply supply vdd 0.5",
        "rtie vdd vpp 1",
        "* decoupling of 10 pF beside each of the two columns, as in the read benches",
        "cdecouple vdd 0 20p",
        "",
        "* 50 MHz clock and reset",
        "vclock clock 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)",
        "vreset reset_n 0 pwl(0 0 300n 0 300.2n {vdd})",
        "",
        "* bridges with 0.2 ns edges and 10 ps delays",
        "* One threshold, because an adc_bridge passes through the unknown state between two, and Verilog",
        "* counts 0 to x and x to 1 as two rising edges of the clock.",
        ".model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)",
        '.model sequencers d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]',
        "",
        "* one input of the column: the shell sends it inverted, and a kit inverter drives the column",
        ".subckt column_input in out vdd vss",
        "xdriver out in vdd vss sg13g2_inv_2",
        ".ends column_input",
        "",
        "* column with its input drivers; pgm and prog are held low",
    ]
    ports = ["vdd", "vss", "vpp", "ready", "dout"] + [f"{name}_in" for name in DRIVEN] \
        + [f"wlp{i}" for i in ROWS] + [f"fa{i}" for i in ROWS]
    lines += wrapped(".subckt booted_column", ports)
    lines += [f"xinput_{name} {name}_in {name} vdd vss column_input" for name in DRIVEN]
    lines += ["rpgm pgm vss 1k", "rprog prog vss 1k"]
    column = ["vdd", "vss", "vpp", "en", "ready"] + [f"row{i}" for i in ROWS] + ["rd", "margin", "blank_margin", "pgm", "prog", "dout"] \
        + [f"wlp{i}" for i in ROWS] + [f"fa{i}" for i in ROWS]
    lines += wrapped("xcolumn", column + ["otp_column"])
    lines += [".ends booted_column", ""]

    lines += ["* both sequencers in one co-simulation, since Icarus runs once in a process",
              "aclock [clock reset_n] [clock_d reset_d] to_digital"]
    inputs = []
    for tag in reversed(PATTERNS):
        inputs += [f"dout_d_{tag}", f"ready_d_{tag}"]
    outputs = sequencer_outputs()
    lines += wrapped("asequencers [", inputs + ["reset_d", "clock_d", "]", "["] + outputs + ["]", "sequencers"])
    lines.append("")

    for tag, (even, odd, description) in PATTERNS.items():
        lines.append(f"* pattern {tag}: {description}")
        lines.append(f"areturn_{tag} [ready_{tag} dout_{tag}] [ready_d_{tag} dout_d_{tag}] to_digital")
        digital = [f"en_d_{tag}"] + [f"row_d_{tag}{i}" for i in ROWS] + [f"{name}_d_{tag}" for name in DRIVEN[-3:]]
        lines += wrapped(f"adrive_{tag} [", digital + ["]", "["] + [f"{name}_{tag}" for name in DRIVEN] + ["]", "to_analog"])
        results = [f"done_d_{tag}"] + [f"{word}_d_{tag}{i}" for word in RESULTS for i in ROWS]
        lines += wrapped(f"aresult_{tag} [", results + ["]", "["] + [name.replace("_d_", "_") for name in results] + ["]", "to_analog"])
        ports = ["vdd", "0", "vpp", f"ready_{tag}", f"dout_{tag}"] + [f"{name}_{tag}" for name in DRIVEN] \
            + [f"wlp_{tag}{i}" for i in ROWS] + [f"fa_{tag}{i}" for i in ROWS]
        lines += wrapped(f"xbooted_{tag}", ports + ["booted_column"])
        lines += [f"xfuse_{tag}{i} wlp_{tag}{i} fa_{tag}{i} antifuse {even if i % 2 == 0 else odd}" for i in ROWS]
        lines.append("")

    names = [name for tag in PATTERNS for name in [f"done_{tag}"] + [f"{word}_{tag}{i}" for word in RESULTS for i in ROWS]]
    lines.append(".control")
    lines.append("* XSPICE would cut trtol to 1 for the whole circuit; 7 keeps the step control of the other benches")
    lines.append("set xtrtol=7")
    lines.append("* Currents below 0.1 nA and charges below 0.1 fC do not hold the step back, and reltol is 2e-4 in")
    lines.append("* place of the project's 1e-4. With 1e-3 the run stopped at ff_hot, and with a maximum step of 0.4,")
    lines.append("* 0.5 or 1 ns at ss_cold, each with a timestep too small. 5e-4 ran at every corner until every leaf")
    lines.append("* cell was extracted, then stopped at a read's boost at ff_hot; 2e-4 runs at all five corners.")
    lines.append("option abstol=1e-10 vntol=1e-5 chgtol=1e-13 reltol=2e-4")
    lines += wrapped("save vdd", names)
    lines += ["* the run ends once both sequencers are done", "stop when v(done_a) > 0.5 when v(done_b) > 0.5",
              "tran 0.2n 12u 0 0.3n", "", "* every result bit as read at the end, one line each",
              "let last = length(time) - 1", "let half = v(vdd)[last] / 2"]
    lines += wrapped("foreach name", names)
    lines += ["  let level = v($name)[last] gt half", '  echo "$name = $&level"', "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("column.sp").write_text(deck())
