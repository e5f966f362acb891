import sys
from pathlib import Path

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import make_column_deck  # noqa: E402


def test_committed_deck_is_generated():
    assert (BENCHES / "column.sp").read_text() == make_column_deck.deck()


def test_every_output_has_a_node():
    # the shell's ports: two drives of 19 bits, four words of 16 and two done flags
    nodes = make_column_deck.sequencer_outputs()
    assert len(nodes) == 2 * 19 + 4 * 16 + 2
    assert len(set(nodes)) == len(nodes)


def test_ports_are_listed_most_significant_first():
    nodes = make_column_deck.sequencer_outputs()
    assert nodes[:4] == ["margin_d_a", "rd_d_a", "en_d_a", "row_d_a15"]
    assert nodes[18] == "row_d_a0"
    assert nodes[-2:] == ["done_d_b", "done_d_a"]


def test_node_list_follows_the_shell_ports():
    import re
    shell = (BENCHES / "sequencer_cosim.sv").read_text()
    ports = re.findall(r"output\s+wire\s+\[\s*(\d+):0\]\s+(\w+)", shell)
    assert [name for _, name in ports] == ["drive_a", "drive_b", "data_a", "weak_a", "data_b", "weak_b", "done"]
    nodes = make_column_deck.sequencer_outputs()
    position = 0
    for width, name in ports:
        group = nodes[position:position + int(width) + 1]
        position += int(width) + 1
        if name.startswith(("data", "weak")):
            word, tag = name.split("_")
            assert group == [f"{word}_d_{tag}{i}" for i in range(15, -1, -1)]
    assert position == len(nodes)
