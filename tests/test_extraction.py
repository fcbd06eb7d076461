import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from netlist import NetlistError, main, merge, subcircuit  # noqa: E402

SCHEMATIC = """.subckt cell a b vdd vss
.ends cell
"""

EXTRACTED = """* NGSPICE file created from cell_flat.ext
.subckt cell_flat vss vdd b a
X0 a g m1_10_20# vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u
X1 m1_10_20# g a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=2u
+ l=0.13u
X2 a g m1_10_20# vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
X3 vdd b a vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
X4 b vss vss rppd l=4u w=1u
C0 a b 0.5f
C1 R1/a_n100_n400# vss 0.8f
C2 b b 0.1f
.ends
"""


def cards(text):
    _, body = subcircuit(text)
    return merge(body)


def test_parallel_fingers_merge_with_their_junctions_summed_either_way_round():
    devices, _ = cards(EXTRACTED)
    merged = [words for words in devices if "m=2" in words]
    assert len(merged) == 1
    junctions = dict(word.split("=") for word in merged[0][7].split())
    # drain a: 1p and 4 um from X0, 4p and 10 um from X1's source, over two fingers
    assert float(junctions["ad"]) == pytest.approx(2.5e-12)
    assert float(junctions["pd"]) == pytest.approx(7e-6)
    assert float(junctions["as"]) == pytest.approx(2.5e-12)
    assert float(junctions["ps"]) == pytest.approx(7e-6)


def test_every_transistor_is_marked_as_extracted():
    devices, _ = cards(EXTRACTED)
    assert all(words[-1] == "pre_layout=0" for words in devices)


def test_another_width_stays_apart():
    devices, _ = cards(EXTRACTED)
    assert sum("w=1u" in words[6] for words in devices) == 2
    assert len(devices) == 3


def test_magic_names_become_plain_nodes():
    devices, others = cards(EXTRACTED)
    nodes = {word for words in devices for word in words[1:5]} | {word for words in others for word in words[1:3]}
    assert "m1_10_20" in nodes and "r1_a_n100_n400" in nodes
    assert not any("#" in node or "/" in node for node in nodes)
    # a capacitance from a net to itself is dropped
    assert len([words for words in others if words[0] == "C"]) == 2


def test_ports_follow_the_schematic_and_unwired_nets_lose_their_capacitance(tmp_path):
    (tmp_path / "magic.spice").write_text(EXTRACTED)
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    main([str(tmp_path / "magic.spice"), str(tmp_path / "schematic.spice"), "cell", "-o", str(tmp_path / "out.spice")])
    text = (tmp_path / "out.spice").read_text()
    assert ".subckt cell a b vdd vss\n" in text
    assert "r1_a_n100_n400" not in text
    assert text.count("\nCw") == 1


def test_a_port_missing_from_the_layout_fails(tmp_path):
    (tmp_path / "magic.spice").write_text(re.sub(r"\bb\b", "bb", EXTRACTED))
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    with pytest.raises(NetlistError, match="no net for the ports b"):
        main([str(tmp_path / "magic.spice"), str(tmp_path / "schematic.spice"), "cell", "-o", str(tmp_path / "x")])


def test_an_unreadable_card_fails():
    with pytest.raises(NetlistError):
        cards(EXTRACTED.replace("C0 a b 0.5f", "L0 a b 1n"))
    with pytest.raises(NetlistError):
        cards(EXTRACTED.replace("ad=1p pd=4u as=2p", "ad=1q pd=4u as=2p"))


def test_capacitances_come_out_in_one_order_whatever_order_magic_wrote(tmp_path):
    shuffled = EXTRACTED.replace("C0 a b 0.5f\nC1 R1/a_n100_n400# vss 0.8f\n", "C1 vss vdd 0.3f\nC0 b a 0.5f\n")
    ordered = EXTRACTED.replace("C0 a b 0.5f\nC1 R1/a_n100_n400# vss 0.8f\n", "C0 a b 0.5f\nC1 vdd vss 0.3f\n")
    assert shuffled != ordered
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    outputs = []
    for name, text in (("shuffled", shuffled), ("ordered", ordered)):
        (tmp_path / f"{name}.spice").write_text(text)
        main([str(tmp_path / f"{name}.spice"), str(tmp_path / "schematic.spice"), "cell", "-o", str(tmp_path / f"{name}.out")])
        outputs.append((tmp_path / f"{name}.out").read_text().split("\n", 1)[1])
    assert outputs[0] == outputs[1]
    assert "Cw1 a b 0.5f" in outputs[0] and "Cw2 vdd vss 0.3f" in outputs[0]
