import sys
from pathlib import Path

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import make_column_deck  # noqa: E402


def test_committed_deck_is_generated():
    assert (BENCHES / "column.sp").read_text() == make_column_deck.deck()


def test_every_output_has_a_node():
    # the shell's ports: two drives of 20 bits, six words of 16 and two done flags
    nodes = make_column_deck.sequencer_outputs()
    assert len(nodes) == 2 * 20 + 6 * 16 + 2
    assert len(set(nodes)) == len(nodes)


def test_ports_are_listed_most_significant_first():
    nodes = make_column_deck.sequencer_outputs()
    assert nodes[:5] == ["blank_margin_d_a", "margin_d_a", "rd_d_a", "en_d_a", "row_d_a15"]
    assert nodes[19] == "row_d_a0"
    assert nodes[20] == "blank_margin_d_b"
    assert nodes[-2:] == ["done_d_b", "done_d_a"]


def test_node_list_follows_the_shell_ports():
    import re
    shell = (BENCHES / "sequencer_cosim.sv").read_text()
    ports = re.findall(r"output\s+wire\s+\[\s*(\d+):0\]\s+(\w+)", shell)
    assert [name for _, name in ports] == ["drive_a", "drive_b", "data_a", "weak_a", "leaky_a", "data_b", "weak_b",
                                           "leaky_b", "done"]
    assert all(int(width) < 32 for width, _ in ports)
    nodes = make_column_deck.sequencer_outputs()
    position = 0
    for width, name in ports:
        group = nodes[position:position + int(width) + 1]
        position += int(width) + 1
        if name.startswith(("data", "weak", "leaky")):
            word, tag = name.split("_")
            assert group == [f"{word}_d_{tag}{i}" for i in range(15, -1, -1)]
    assert position == len(nodes)


def test_drive_order_follows_the_shell():
    # drive = ~{blank_margin, margin, rd, en, row}, most significant first
    shell = (BENCHES / "sequencer_cosim.sv").read_text()
    assert "assign drive_a = ~{blank_margin_a, margin_a, rd_a, en_a, row_a};" in shell
    assert "assign drive_b = ~{blank_margin_b, margin_b, rd_b, en_b, row_b};" in shell


def test_blank_margin_reaches_the_column():
    deck = make_column_deck.deck()
    assert "xinput_blank_margin blank_margin_in blank_margin vdd vss column_input" in deck
    assert " rd margin blank_margin pgm prog dout " in " ".join(deck.replace("\n+", " ").split("\n"))


def test_leaky_flags_are_printed():
    deck = make_column_deck.deck()
    printed = " ".join(line for line in deck.replace("\n+", " ").split("\n") if line.startswith("foreach name"))
    for tag in "ab":
        for i in range(16):
            assert f" leaky_{tag}{i} " in printed + " "


def test_patterns_are_unchanged():
    assert make_column_deck.PATTERNS["a"][:2] == ("r=30k", "r=1e12 leak=1u")
    assert make_column_deck.PATTERNS["b"][:2] == ("r=5k", "r=30k")


def test_stop_time_leaves_room_for_three_passes():
    import re
    stop = re.search(r"(?m)^tran \S+ (\d+(?:\.\d+)?)u ", make_column_deck.deck())
    assert stop and float(stop[1]) >= 11.2
