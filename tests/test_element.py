# ============================================================================
# test_element.py  Tap reads, element split and the states' Touchstone files
# ============================================================================
import re
import tomllib

import numpy as np
import pytest
import skrf

from pudrin import element, trim
from pudrin.ngspice import SimulationError

CODES = element.SETTLED_CODES + element.CHECK_CODES
SETTLED = len(element.SETTLED_CODES)
LSB = 0.55 / 128


def string_line():
    return np.vstack([np.arange(trim.CODES) * LSB, np.arange(trim.CODES) * LSB * 0.9])


def reads(string, offset_mv):
    """Reads through the selection that sit offset_mv (one value per code read) above the string."""
    at_code = string[:, CODES]
    return at_code + np.asarray(offset_mv) * 1e-3, at_code


def test_constant_offset_lands_on_every_code():
    string = string_line()
    selected, at_code = reads(string, np.full((2, len(CODES)), 0.2))
    taps, worst = element.combine_taps(string, selected, at_code, CODES, SETTLED)
    assert worst == pytest.approx(0.2)
    assert np.allclose(taps - string, 0.2e-3, atol=1e-12)


def test_offset_is_interpolated_between_the_codes_read():
    string = string_line()
    offset = np.array([CODES, CODES]) / 127 * 0.4
    selected, at_code = reads(string, offset)
    taps, worst = element.combine_taps(string, selected, at_code, CODES, SETTLED)
    assert worst == pytest.approx(0.4)
    assert (taps[0, 100] - string[0, 100]) * 1e3 == pytest.approx(0.4 * 100 / 127)


def test_string_pulled_by_the_load_lands_on_every_code():
    """A string that moves while a code is held: the settled reads carry the move to every code."""
    string = string_line()
    pull = np.array([CODES, CODES]) / 127 * 0.8e-3
    at_code = string[:, CODES] + pull
    taps, worst = element.combine_taps(string, at_code, at_code, CODES, SETTLED)
    assert worst == pytest.approx(0.0)
    assert (taps[1, 60] - string[1, 60]) * 1e3 == pytest.approx(0.8 * 60 / 127)


@pytest.mark.parametrize("big", [0, 1])
def test_worst_offset_in_both_orders(big):
    string = string_line()
    offset = np.zeros((2, len(CODES)))
    offset[0, CODES.index(32)] = [0.6, 0.3][big]
    offset[1, CODES.index(64)] = [0.3, 0.6][big]
    selected, at_code = reads(string, offset)
    assert element.combine_taps(string, selected, at_code, CODES, SETTLED)[1] == pytest.approx(0.6)


def test_swapped_bits_fail():
    string = string_line()
    selected, at_code = reads(string, np.zeros((2, len(CODES))))
    # bits 0 and 1 swapped in DAC 2: code 1 selects node 2 and code 2 selects node 1
    selected[1, CODES.index(1)], selected[1, CODES.index(2)] = string[1, 2], string[1, 1]
    with pytest.raises(SimulationError, match="DAC 2 at code [12] "):
        element.combine_taps(string, selected, at_code, CODES, SETTLED)


def test_stuck_bit_fails():
    string = string_line()
    selected, at_code = reads(string, np.zeros((2, len(CODES))))
    # bit 6 of DAC 1 stuck low: code 127 selects node 63
    selected[0, CODES.index(127)] = string[0, 63]
    with pytest.raises(SimulationError, match="DAC 1 at code 127"):
        element.combine_taps(string, selected, at_code, CODES, SETTLED)


def test_falling_string_fails():
    string = string_line()
    string[0, 40], string[0, 41] = string[0, 41], string[0, 40]
    selected, at_code = reads(string, np.zeros((2, len(CODES))))
    with pytest.raises(SimulationError, match="not monotonic"):
        element.combine_taps(string, selected, at_code, CODES, SETTLED)


@pytest.mark.parametrize("garble", ["nan", "short", "no_top"])
def test_garbled_reads_fail(garble):
    string = string_line()
    selected, at_code = reads(string, np.zeros((2, len(CODES))))
    codes = list(CODES)
    if garble == "nan":
        selected[0, 3] = np.nan
    elif garble == "short":
        string = string[:, :-1]
    else:
        codes[codes.index(127)] = 120
    with pytest.raises(SimulationError):
        element.combine_taps(string, selected, at_code, codes, SETTLED)


def instances(text, cell):
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)[0]
    return [line.split()[0].lower() for line in body.splitlines() if line[:1].lower() == "x"]


def test_split_keeps_every_instance_in_its_place():
    """A mismatch sample draws per instance in netlist order, so the split must not move one."""
    rtps = (element.ROOT / "cells/rtps.spice").read_text()
    top = re.sub(r"\n\+", " ", (element.ROOT / "cells/pudrin.spice").read_text())
    opened = element.open_cells()
    assert instances(opened, "rtps_split") == instances(rtps, "rtps")
    assert instances(opened, "pudrin_open") == instances(top, "pudrin")
    assert re.search(r"(?im)^xla\s+pa\s", opened) and re.search(r"(?im)^xlb\s+pb\s", opened)


def test_grid_deck_holds_the_rtps_first():
    taps = string_line()
    deck = element.grid_deck(taps, 0.6)
    top = [line for line in deck.split(".ends rtps_split", 1)[1].splitlines() if line[:1].lower() == "x"]
    assert top[0].split()[0] == "xrtps" and top[0].split()[-1] == "rtps_split"
    assert deck.count("\nsp lin 1") == trim.CODES ** 2


def wire_loads(text, cell):
    """Net and value of every cparasitic in a subcircuit."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", re.sub(r"\n\+", " ", text))[0]
    return {line.split()[1].lower(): re.search(r"(?i)\bc\s*=\s*(\S+)", line)[1].lower()
            for line in body.splitlines() if line[:1].lower() == "x" and "cparasitic" in line.lower()}


def test_grid_wire_loads_mirror_the_element():
    top = wire_loads((element.ROOT / "cells/pudrin.spice").read_text(), "pudrin")
    assert [top["t1"], top["t2"], top["vm"]] == [element.NET_WIRE.lower()] * 3
    deck = element.grid_deck(string_line(), 0.6)
    for net in ("n1", "n2", "m"):
        assert re.search(rf"(?im)^x\w+\s+{net}\s+0\s+cparasitic\s+c={element.NET_WIRE}\s*$", deck)


def test_drawn_core_brings_its_own_wire_loads():
    """pi_core is drawn, so its extraction holds the wiring and pi_load adds no estimate on top."""
    cells = {cell["name"]: cell for cell in tomllib.loads((element.ROOT / "signoff/pudrin.toml").read_text())["cell"]}
    assert cells["pi_core"]["layout"] and cells["pi_core"]["extracted"]
    assert wire_loads((element.ROOT / "cells/pi_load.spice").read_text(), "pi_load") == {}
    core = (element.ROOT / "cells/pi_core.spice").read_text()
    assert "cparasitic" not in core.lower()
    assert re.search(r"(?im)^\.subckt\s+pi_core\s+p\s+q\s+l\s+t1\s+t2\s+vmid\s+vss\s*$", core)


# ---------------------------------------------------------------------------
# Sweeps of the whole element and the states' Touchstone files
# ---------------------------------------------------------------------------

def known_s(pair, freq):
    """Unequal S-parameters that carry the pair and the frequency, so a wrong row or order shows."""
    ghz = freq / 1e9
    return np.array([[0.01 * ghz + 0.1j * pair, 0.002 * ghz - 0.003j * pair],
                     [3.0 + 0.1 * ghz + 1j * (pair + 1), -0.02 * ghz + 0.5j]])


def sweep_rows(pairs, swept, frequencies):
    """element.txt as ngspice writes it: the swept pairs over the band, then the rest at 28 GHz."""
    rows = []
    for pair in range(pairs):
        for freq in frequencies if pair < swept else [element.FREQ]:
            s = known_s(pair, freq).ravel()
            rows.append([freq, *np.column_stack([s.real, s.imag]).ravel()])
    return np.array(rows)


def test_band_holds_28_ghz_on_a_point():
    frequencies = element.band()
    assert frequencies[0] == 24e9 and frequencies[-1] == 32e9 and len(frequencies) == 33
    assert np.count_nonzero(frequencies == element.FREQ) == 1


def test_figures_read_the_28_ghz_point_of_each_sweep():
    frequencies = element.band()
    at_freq, over_band = element.split_sweeps(sweep_rows(40, 32, frequencies), 40, 32, frequencies)
    assert at_freq.shape == (40, 2, 2) and over_band.shape == (32, 33, 2, 2)
    for pair in range(40):
        assert at_freq[pair] == pytest.approx(known_s(pair, 28e9), abs=1e-12)
    assert over_band[5, 0] == pytest.approx(known_s(5, 24e9), abs=1e-12)
    assert over_band[31, 32] == pytest.approx(known_s(31, 32e9), abs=1e-12)
    # S21 sits below the diagonal, as element.run reads it
    assert at_freq[7, 1, 0] == pytest.approx(3.0 + 2.8 + 8j)


def test_single_point_pairs_alone():
    at_freq, over_band = element.split_sweeps(sweep_rows(8, 0, element.band()), 8, 0, element.band())
    assert over_band.shape == (0, 33, 2, 2)
    assert at_freq[3] == pytest.approx(known_s(3, 28e9), abs=1e-12)


@pytest.mark.parametrize("garble", ["row_missing", "extra_row", "two_columns", "shifted_band", "nan", "no_28"])
def test_garbled_sweeps_fail(garble):
    frequencies = element.band()
    rows = sweep_rows(40, 32, frequencies)
    if garble == "row_missing":
        rows = rows[:-1]
    elif garble == "extra_row":
        rows = np.vstack([rows, rows[-1]])
    elif garble == "two_columns":
        rows = rows[:, :5]
    elif garble == "shifted_band":
        rows = sweep_rows(40, 32, frequencies + element.BAND_STEP)
    elif garble == "nan":
        rows[100, 4] = np.nan
    else:
        frequencies = frequencies + element.BAND_STEP / 2
        rows = sweep_rows(40, 32, frequencies)
    with pytest.raises(SimulationError):
        element.split_sweeps(rows, 40, 32, frequencies)


def test_touchstone_reads_back_every_parameter(tmp_path):
    frequencies = element.band()
    s = np.array([[known_s(state, freq) for freq in frequencies] for state in range(3)])
    element.write_touchstone(tmp_path, frequencies, s)
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"pudrin_state{k:02d}.s2p" for k in range(3)]
    network = skrf.Network(str(tmp_path / "pudrin_state02.s2p"))
    assert network.f == pytest.approx(frequencies)
    at = int(np.flatnonzero(frequencies == 28e9)[0])
    expected = known_s(2, 28e9)
    assert network.s[at, 0, 0] == pytest.approx(expected[0, 0], abs=1e-9)
    assert network.s[at, 0, 1] == pytest.approx(expected[0, 1], abs=1e-9)
    assert network.s[at, 1, 0] == pytest.approx(expected[1, 0], abs=1e-9)
    assert network.s[at, 1, 1] == pytest.approx(expected[1, 1], abs=1e-9)
    assert network.s == pytest.approx(s[2], abs=1e-9)


def test_touchstone_of_the_wrong_shape_fails(tmp_path):
    frequencies = element.band()
    with pytest.raises(SimulationError):
        element.write_touchstone(tmp_path, frequencies, np.zeros((32, len(frequencies) - 1, 2, 2)))
    with pytest.raises(SimulationError):
        element.write_touchstone(tmp_path, frequencies, np.zeros((32, len(frequencies), 2)))


class SweepSession:
    """Stands in for ngspice: answers every wrdata of the deck with known_s, vector by vector."""

    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder

    def path(self, name):
        return self.folder / name

    def run(self, name, body, parents=None):
        rows = []
        pair = 0
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["sp"]:
                points, start, stop = int(words[2]), float(words[3]), float(words[4])
                frequencies = np.linspace(start, stop, points)
            elif words[:1] == ["wrdata"]:
                for freq in frequencies:
                    s = known_s(pair, freq)
                    values = [s[int(vector[2]) - 1, int(vector[4]) - 1] for vector in words[2:]]
                    numbers = [freq] + [part for value in values for part in (value.real, value.imag)]
                    rows.append(" ".join(f"{number:.12e}" for number in numbers))
                pair += 1
        (self.folder / "element.txt").write_text("\n".join(rows) + "\n")


def test_deck_writes_the_vectors_that_the_reader_expects(tmp_path):
    at_freq, over_band = element.element_sweep(SweepSession(tmp_path), [(k, 127 - k) for k in range(40)], swept=32)
    assert at_freq[9] == pytest.approx(known_s(9, 28e9), abs=1e-9)
    assert at_freq[39] == pytest.approx(known_s(39, 28e9), abs=1e-9)
    assert over_band[31, -1] == pytest.approx(known_s(31, 32e9), abs=1e-9)
    s11, s21 = element.element_s(SweepSession(tmp_path), [(1, 2), (3, 4)])
    assert s21 == pytest.approx([known_s(0, 28e9)[1, 0], known_s(1, 28e9)[1, 0]], abs=1e-9)


def test_grid_parts_share_the_rows_once():
    taps = string_line()
    shares = np.array_split(np.arange(trim.CODES), 3)
    decks = [element.grid_deck(taps, 0.6, rows, f"grid{part}.txt") for part, rows in enumerate(shares)]
    assert sum(deck.count("\nsp lin 1") for deck in decks) == trim.CODES ** 2
    assert [deck.count("alter vt1") for deck in decks] == [len(rows) for rows in shares]
    assert all(f"wrdata grid{part}.txt" in deck for part, deck in enumerate(decks))
