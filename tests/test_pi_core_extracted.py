# ============================================================================
# test_pi_core_extracted.py  Signed-off pi_core netlist against the schematic
# ============================================================================
import re
import subprocess

import pytest

from pudrin import kit
from pudrin.merge_fingers import device, joined_lines, number
from pudrin.ngspice import ROOT

MERGED = ROOT / "build" / "rf" / "pi_core.spice"
SCHEMATIC = ROOT / "cells" / "pi_core.spice"
FREQ = 28e9
# tap voltages at the top and bottom of the C range, gate at vdd/2
TAPS = (0.0, 0.55)


def varactors(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract")
    return {name: (nets, params) for name, nets, params in filter(None, map(device, joined_lines(path.read_text())))}


def coupling_to(text, node, other):
    """Sum of the extracted capacitors between two nets, in farads."""
    total = 0.0
    for line in joined_lines(text):
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and {words[1], words[2]} == {node, other}:
            total += number(words[3])
    return total


def unit_c_and_q(folder, unit_line):
    """C and Q of one unit at 28 GHz, source and drain on the tap, at each tap of TAPS."""
    session = kit.local_session(folder, "tt", leaves=[])
    loop = "\n".join(f"alter vtap dc = {tap}\nac lin 1 {FREQ} {FREQ}\nlet y = -i(vtap)\n"
                     f"print imag(y) / {2 * 3.141592653589793 * FREQ} real(y) / imag(y)\ndestroy" for tap in TAPS)
    deck = session.write("unit", f"vgate vm 0 dc 0.6\nvtap rf 0 dc 0 ac 1\n{unit_line}\n.control\n{loop}\n.endc", parents=[])
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    found = re.findall(r"(?m)^imag\(y\)\s*/\s*\S+\s*=\s*(\S+)\s*\n.*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or len(found) != len(TAPS):
        pytest.fail(f"the unit deck failed: {done.stdout[-400:]}")
    return [(float(c), 1 / float(inverse_q)) for c, inverse_q in found]


def test_one_instance_per_varactor_in_rf_mode():
    merged, schematic = varactors(MERGED), varactors(SCHEMATIC)
    assert sorted(merged) == sorted(schematic) == ["xc1", "xc2"]
    for name, (nets, params) in merged.items():
        assert nets == schematic[name][0]
        for key in ("w", "l", "ng", "m"):
            assert number(params[key]) == number(schematic[name][1][key]), key
        assert (params["rfmode"], params["pre_layout"]) == ("1", "0")


def test_unit_matches_schematic_unit(tmp_path):
    """One extracted unit with its share of its node's coupling to the gate net, against the schematic's unit.

    The schematic's unit carries the model's own fringe (pre_layout=1), which the extracted unit
    leaves to the extracted strips over the gates.
    """
    text = MERGED.read_text()
    nets, params = varactors(MERGED)["xc1"]
    units = int(params["m"])
    share = coupling_to(text, nets[0], nets[1]) / units
    fields = " ".join(f"{key}={params[key]}" for key in ("w", "l", "ng", "as", "ad", "ps", "pd", "rfmode", "pre_layout"))
    extracted = unit_c_and_q(tmp_path / "extracted", f"xu rf vm rf 0 sg13_lv_nmos {fields}\ncshare rf vm {share:.6g}")
    nets, params = varactors(SCHEMATIC)["xc1"]
    fields = " ".join(f"{key}={params[key]}" for key in ("w", "l", "ng", "as", "ad", "ps", "pd", "rfmode", "pre_layout"))
    drawn = unit_c_and_q(tmp_path / "schematic", f"xu rf vm rf 0 sg13_lv_nmos {fields}")
    for (c_ext, q_ext), (c_sch, q_sch) in zip(extracted, drawn):
        assert c_ext == pytest.approx(c_sch, rel=0.10)
        assert q_ext == pytest.approx(q_sch, rel=0.20)
