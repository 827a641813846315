# ============================================================================
# test_merge_parallel.py  Parallel MOS fingers merged into one instance
# ============================================================================
import pytest

from pudrin import merge_parallel

EXTRACTED = """* bias, extracted by Magic
.subckt bias a b vdd vss
X0 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=8u as=400p ps=2m w=4u l=1u pre_layout=0
X1 out g vdd vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X2 vdd g out vdd sg13_lv_pmos ad=3p pd=7u as=1.5p ps=5u w=5u l=1u pre_layout=0
X3 out g vdd vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u
+ l=1u pre_layout=0
X4 out g vdd vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X5 n1 n1 vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.3u pre_layout=0
X6 n1 n1 vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.3u pre_layout=0
X7 b a vss rppd w=1u l=10u b=0
Cw0 out g 1.5e-16
.ends bias
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "sg13_lv" in line]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_instance_with_their_total_width_and_areas():
    text, count, dropped = merge_parallel.merge(EXTRACTED)
    merged = {words[0]: words for words in instances(text)}
    # X1, X2 and X3 share gate, bulk and the pair (out, vdd); X2 is drawn the other way round
    x1 = params(merged["X1"])
    assert merged["X1"][1:5] == ["out", "g", "vdd", "vdd"]
    assert (x1["w"], x1["l"], x1["ng"]) == ("15u", "1u", "3")
    assert x1["ad"] == "3.5p" and x1["as"] == "7p"
    assert x1["pd"] == "13u" and x1["ps"] == "19u"
    assert "X2" not in merged and "X3" not in merged
    assert count == 4


def test_other_length_or_width_stays_apart():
    text, _, _ = merge_parallel.merge(EXTRACTED)
    merged = {words[0]: params(words) for words in instances(text)}
    assert (merged["X4"]["l"], merged["X4"]["ng"]) == ("0.5u", "1")
    assert (merged["X5"]["w"], merged["X6"]["w"]) == ("1u", "2u")


def test_a_dummy_on_one_net_is_dropped_and_other_lines_stay():
    text, _, dropped = merge_parallel.merge(EXTRACTED)
    assert dropped == 1
    assert "X0 " not in text
    for line in ("X7 b a vss rppd w=1u l=10u b=0", "Cw0 out g 1.5e-16", ".subckt bias a b vdd vss", ".ends bias"):
        assert line in text.splitlines()
    # the merged instance sits where the group's first finger was
    lines = text.splitlines()
    assert lines.index(next(line for line in lines if line.startswith("X1 "))) < lines.index("X7 b a vss rppd w=1u l=10u b=0")


@pytest.mark.parametrize("bad", [
    "X9 out g vdd vdd sg13_lv_pmos w=5u l=1u ng=2",
    "X9 out g vdd vdd sg13_lv_pmos w=5u l=1u rfmode=1",
    "X9 out g vdd vdd sg13_lv_pmos w=5u",
    "X9 out g vdd vdd sg13_lv_pmos w=5u l=1u mult",
    "X9 out g vdd vdd sg13_lv_pmos w=5u l=1u nf=2",
    "X9 out g vdd vdd sg13_lv_pmos w=five l=1u",
])
def test_a_finger_it_cannot_read_fails(bad):
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge(EXTRACTED.replace(".ends bias", bad + "\n.ends bias"))


def test_command_writes_the_merged_netlist_and_fails_on_a_missing_file(tmp_path, capsys):
    source = tmp_path / "bias.spice"
    source.write_text(EXTRACTED)
    out = tmp_path / "rf" / "bias.spice"
    assert merge_parallel.main([str(source), str(out)]) == 0
    assert out.read_text().startswith("* written by pudrin.merge_parallel")
    assert merge_parallel.main([str(tmp_path / "none.spice"), str(out)]) == 1
