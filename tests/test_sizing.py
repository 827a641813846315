# ============================================================================
# test_sizing.py  Phase floor, sizing search and per-code tables
# ============================================================================
import numpy as np
import pytest

from pudrin import sizing


# ---------------------------------------------------------------------------
# Phase floor
# ---------------------------------------------------------------------------

def test_floor_of_known_ring():
    phase = np.radians(np.arange(0, 360, 1.0))
    magnitude = np.where((phase > 1.0) & (phase < 1.5), 0.4, 0.8)
    assert sizing.phase_floor(magnitude * np.exp(1j * phase)) == pytest.approx(0.4)
    assert sizing.phase_floor(magnitude * np.exp(1j * phase), max_gap_deg=40) == pytest.approx(0.8)


def test_floor_is_zero_for_half_circle():
    phase = np.radians(np.arange(0, 180, 1.0))
    assert sizing.phase_floor(np.exp(1j * phase)) == 0.0


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

def test_resonance_at_c2_max_never_covers():
    # Equation (4.2) sizing: w^2 L1 C2,max = 1 leaves the phase inside 180 degrees.
    omega = 2 * np.pi * sizing.FREQ
    c2_max = 150e-15
    l1 = 1 / (omega**2 * c2_max)
    floor = sizing.load_floor(l1, 200e-15, c2_max, 3.3, q_ind=np.inf, points=200)
    assert floor == 0.0


def test_search_keeps_resonance_inside_c2_range():
    best = sizing.size_load(12e-15, 40e-15, q_var=40, steps=6, keep=6)
    assert 2.0 <= best["resonance"] <= 4.0
    assert best["c2_min"] * best["l1"] * (2 * np.pi * sizing.FREQ) ** 2 < 1.0
    assert best["ratio"] == pytest.approx(40 / 12)
    assert 0.3 < best["floor"] < 1.0


def test_wider_ratio_raises_floor():
    narrow = sizing.size_load(15e-15, 40e-15, q_var=40, steps=6, keep=6)
    wide = sizing.size_load(10e-15, 40e-15, q_var=40, steps=6, keep=6)
    assert wide["floor"] > narrow["floor"]


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cmin, cmax", [(40e-15, 12e-15), (12e-15, 12e-15), (-12e-15, 40e-15),
                                        (np.nan, 40e-15), (12e-15, np.inf)])
def test_bad_varactor_range_raises(cmin, cmax):
    with pytest.raises(sizing.SizingError):
        sizing.size_load(cmin, cmax, steps=2)


def test_empty_gamma_raises():
    with pytest.raises(sizing.SizingError):
        sizing.phase_floor([])


# ---------------------------------------------------------------------------
# Per-code tables
# ---------------------------------------------------------------------------

def test_code_table_lands_on_each_code():
    # Tap k sits at k/128 x 0.46 x 1.2 V; C falls 10 fF a volt, Q rises 10 a volt.
    tap = np.array([0.0, 0.6])
    c, q = sizing.code_table(tap, np.array([10e-15, 4e-15]), np.array([2.0, 8.0]), vdd=1.2)
    assert c.shape == q.shape == (128,)
    assert c[64] == pytest.approx(10e-15 - 10e-15 * 0.276, rel=1e-9)
    assert q[64] == pytest.approx(2.0 + 10 * 0.276, rel=1e-9)
    assert c[0] == pytest.approx(10e-15) and q[0] == pytest.approx(2.0)


def test_code_table_follows_supply():
    tap = np.array([0.0, 0.6])
    low = sizing.code_table(tap, np.array([10e-15, 4e-15]), np.array([2.0, 8.0]), vdd=1.14)[0]
    high = sizing.code_table(tap, np.array([10e-15, 4e-15]), np.array([2.0, 8.0]), vdd=1.26)[0]
    assert low[127] > high[127]


@pytest.mark.parametrize("tap, c, q", [
    ([0.0, 0.3], [10e-15, 4e-15], [2.0, 8.0]),        # stops short of the top code
    ([0.6, 0.0], [4e-15, 10e-15], [8.0, 2.0]),        # falling taps
    ([0.0, 0.6], [10e-15, -4e-15], [2.0, 8.0]),
    ([0.0, 0.6], [10e-15, 4e-15], [2.0, np.nan]),
    ([0.0, 0.6], [10e-15], [2.0, 8.0]),
])
def test_bad_code_table_raises(tap, c, q):
    with pytest.raises(sizing.SizingError):
        sizing.code_table(np.array(tap), np.array(c), np.array(q), vdd=1.2)


def test_unit_table_reads_rows(tmp_path):
    path = tmp_path / "unit.txt"
    path.write_text("# tap_v c_ff q\n0.0 10.0 2.0\n\n0.6 4.0 8.0  # top\n")
    tap, c, q = sizing.read_unit_table(path)
    assert tap.tolist() == [0.0, 0.6]
    assert c.tolist() == pytest.approx([10e-15, 4e-15])
    assert q.tolist() == [2.0, 8.0]


@pytest.mark.parametrize("text", ["0.0 10.0 2.0\n0.6 4.0\n", "0.0 10.0 2.0\n0.6 four 8.0\n", "0.0 10.0 2.0\n", ""])
def test_garbled_unit_table_raises(tmp_path, text):
    path = tmp_path / "unit.txt"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.read_unit_table(path)


def test_missing_unit_table_raises(tmp_path):
    with pytest.raises(OSError):
        sizing.read_unit_table(tmp_path / "none.txt")


def test_table_floor_agrees_with_linear_shape():
    # A linear table of constant Q is the shape that common_load_floor assumes (the load of test_trim).
    ratio, q_var, l1, c2_max = 3.0, 25.0, 534e-12, 126e-15
    shape = np.linspace(1 / ratio, 1, 128)
    expected = sizing.common_load_floor(l1, 336e-15, c2_max, ratio, q_var=q_var)
    floor = sizing.table_floor(l1, 336 / 126, 1, c2_max * shape, np.full(128, q_var), sizing.CS_RATIO * c2_max,
                               window_db=1.0, tolerance_deg=1.5)
    assert expected > 0.2
    assert floor == pytest.approx(20 * np.log10(expected), abs=1e-9)


def test_table_floor_falls_with_q():
    shape = np.linspace(1 / 3.0, 1, 128)
    high = sizing.table_floor(534e-12, 336 / 126, 1, 126e-15 * shape, np.full(128, 25.0), 1e-12)
    low = sizing.table_floor(534e-12, 336 / 126, 1, 126e-15 * shape, np.full(128, 8.0), 1e-12)
    assert np.isfinite(low)
    assert high > low + 1.0


def test_search_on_tables_finds_a_covering_load():
    shape = np.linspace(1 / 3.0, 1, 128)
    tables = {"tt": (42e-15 * shape, np.full(128, 25.0))}
    best = sizing.size_on_tables(tables, n1_range=(7, 9), n2_range=(3, 3), l1_range=(500e-12, 560e-12),
                                 steps=2, keep=1, wire_scales=(1.0,))
    assert best["n2"] == 3 and best["n1"] in (7, 9)
    assert 2.0 <= best["resonance"] <= 4.0
    assert best["cs"] == pytest.approx(4.0 * 3 * 42e-15)
    assert -12.0 < best["floor_db"] < 0.0


def test_search_refuses_when_no_resonance_fits():
    shape = np.linspace(1 / 3.0, 1, 128)
    with pytest.raises(sizing.SizingError):
        sizing.size_on_tables({"tt": (1e-15 * shape, np.full(128, 25.0))}, n1_range=(7, 9), n2_range=(3, 3),
                              steps=2)
    with pytest.raises(sizing.SizingError):
        sizing.size_on_tables({})


def test_table_floor_through_an_ideal_hybrid_is_unchanged():
    shape = np.linspace(1 / 3.0, 1, 128)
    hybrid = -np.array([[0, 1j, 1, 0], [1j, 0, 0, 1], [1, 0, 0, 1j], [0, 1, 1j, 0]]) / np.sqrt(2)
    arguments = (534e-12, 336 / 126, 1, 126e-15 * shape, np.full(128, 25.0), 1e-12)
    alone = sizing.table_floor(*arguments)
    assert np.isfinite(alone)
    assert sizing.table_floor(*arguments, network=hybrid) == pytest.approx(alone, abs=1e-9)
    # 6 dB of gain after the hybrid lifts the floor by 6 dB
    gained = hybrid.copy()
    gained[3, :] *= 2
    assert sizing.table_floor(*arguments, network=gained) == pytest.approx(alone + 20 * np.log10(2), abs=0.06)
