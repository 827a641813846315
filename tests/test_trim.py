# ============================================================================
# test_trim.py  Trim on grids from the Pi-load equations
# ============================================================================
import numpy as np
import pytest
import skrf

from pudrin import measure, piload, trim


def pi_grid(c1_min=112e-15, c2_min=42e-15, ratio=3.0, l1=534e-12, q_var=25.0):
    """Load grid of a ratio-3 varactor pair; w^2 L1 C2,max is 2.1, so the resonance is inside the C2 range."""
    codes = np.linspace(1, ratio, trim.CODES)
    return piload.pi_reflection(c1_min * codes[:, None], c2_min * codes[None, :], l1, q_var=q_var)


def hybrid(isolation_db=None, gain=1.0):
    """Quadrature hybrid, ports rfin, thru, cpl and iso (as rfout, times gain)."""
    s = -np.array([[0, 1j, 1, 0], [1j, 0, 0, 1], [1, 0, 0, 1j], [0, 1, 1j, 0]]) / np.sqrt(2)
    if isolation_db is not None:
        leak = 10 ** (isolation_db / 20)
        s = s + leak * np.exp(1j * np.radians(40)) * np.array(
            [[1, 0, 0, 1], [0, 1, 0, 0], [0, 0, 1, 0], [1, 0, 0, 1]])
    s[3, :] *= gain
    return s


def best_window_floor(s21, window_db, tolerance_deg, step_db=0.05):
    """Highest floor at which every state has a pair within tolerance in [floor, floor + window], by plain loops."""
    phase, gain = np.degrees(np.angle(s21)).ravel(), measure.db20(s21).ravel()
    for floor in np.arange(gain.max(), gain.min(), -step_db):
        band = (gain >= floor) & (gain <= floor + window_db)
        for offset in np.arange(0, measure.STEP_DEG, 0.25):
            if all(np.any(band & (np.abs(measure.wrap_deg(phase + k * measure.STEP_DEG - offset)) <= tolerance_deg))
                   for k in range(measure.STATES)):
                return floor
    return -np.inf


def test_pi_grid_covers_full_circle():
    gamma = pi_grid()
    phases = np.sort(np.degrees(np.angle(gamma[np.abs(gamma) > 0.42])))
    assert np.max(np.diff(np.concatenate([phases, [phases[0] + 360]]))) < 5


def test_pick_reaches_known_floor_and_every_phase():
    s21 = trim.compose(hybrid(gain=10.0), *(pi_grid(),) * 2)[0]
    codes, floor = trim.pick_pairs(s21)
    chosen = s21[codes[:, 0], codes[:, 1]]
    assert measure.rms_phase_error(chosen) < 0.8
    assert measure.gain_spread(chosen) <= 0.5 + 1e-9
    assert floor == pytest.approx(best_window_floor(s21, 1.0, 1.5), abs=0.1)


def test_pick_finds_planted_pairs():
    rng = np.random.default_rng(7)
    s21 = 0.1 * np.exp(2j * np.pi * rng.random((trim.CODES, trim.CODES)))
    planted = rng.choice(trim.CODES * trim.CODES, measure.STATES, replace=False)
    for k, flat in enumerate(planted):
        s21.flat[flat] = np.exp(1j * np.radians(7.5 - k * measure.STEP_DEG))
    codes, floor = trim.pick_pairs(s21)
    assert np.array_equal(np.ravel_multi_index(codes.T, s21.shape), planted)
    assert floor == pytest.approx(-0.5, abs=0.06)


def test_pick_on_s21_beats_pick_on_load_alone():
    gamma = pi_grid()
    network = hybrid(isolation_db=-23.0, gain=10.0)
    s21 = trim.compose(network, gamma, gamma)[0]
    by_element = trim.pick_pairs(s21)[0]
    by_load = trim.pick_pairs(gamma)[0]
    element_error = measure.rms_phase_error(s21[by_element[:, 0], by_element[:, 1]])
    load_error = measure.rms_phase_error(s21[by_load[:, 0], by_load[:, 1]])
    assert element_error < 1.0
    assert load_error > 2 * element_error


def test_terminate_agrees_with_scikit_rf():
    network = hybrid(isolation_db=-20.0, gain=3.0)
    ga, gb = 0.6 * np.exp(0.7j), 0.4 * np.exp(-2.1j)
    s11, s21, s12, s22 = trim.terminate(network, ga, gb)
    freq = skrf.Frequency(28, 28, 1, unit="GHz")
    four = skrf.Network(frequency=freq, s=network[None, :, :])
    load_a = skrf.Network(frequency=freq, s=np.array([[[ga]]]))
    load_b = skrf.Network(frequency=freq, s=np.array([[[gb]]]))
    two = skrf.network.connect(skrf.network.connect(four, 1, load_a, 0), 1, load_b, 0)
    assert two.s[0, 1, 0] == pytest.approx(s21, abs=1e-12)
    assert two.s[0, 0, 0] == pytest.approx(s11, abs=1e-12)
    assert two.s[0, 1, 1] == pytest.approx(s22, abs=1e-12)


def test_coupled_loads_agree_with_scikit_rf():
    network = hybrid(isolation_db=-20.0, gain=3.0)
    load = np.array([[0.6 * np.exp(0.7j), 0.05 * np.exp(1.1j)], [0.04 * np.exp(-0.3j), 0.4 * np.exp(-2.1j)]])
    s11, s21, s12, s22 = trim.terminate_pair(network, load)
    freq = skrf.Frequency(28, 28, 1, unit="GHz")
    four = skrf.Network(frequency=freq, s=network[None, :, :])
    pair = skrf.Network(frequency=freq, s=load[None, :, :])
    two = skrf.network.connect(four, 1, pair, 0, num=2)
    assert two.s[0, 1, 0] == pytest.approx(s21, abs=1e-12)
    assert two.s[0, 0, 0] == pytest.approx(s11, abs=1e-12)
    assert two.s[0, 0, 1] == pytest.approx(s12, abs=1e-12)


def test_uncoupled_pair_equals_two_loads():
    network = hybrid(isolation_db=-23.0, gain=5.0)
    ga, gb = 0.5 * np.exp(0.2j), 0.7 * np.exp(-1.3j)
    pair = np.array([[ga, 0], [0, gb]])
    assert trim.terminate_pair(network, pair)[1] == pytest.approx(trim.terminate(network, ga, gb)[1], abs=1e-12)
    # the input sees the difference of the loads, so a pair with its ports swapped reflects otherwise
    swapped = np.array([[gb, 0], [0, ga]])
    assert abs(trim.terminate_pair(network, swapped)[0] - trim.terminate(network, ga, gb)[0]) > 0.1


def test_grid_checks_accept_named_orientation():
    named, transposed = trim.check_grid(pi_grid())
    assert named < 0.5 * transposed


def test_swapped_grid_fails():
    with pytest.raises(trim.GridError, match="swapped"):
        trim.check_grid(pi_grid().T)


def test_truncated_grid_fails():
    with pytest.raises(trim.GridError, match="not 128"):
        trim.check_grid(pi_grid()[:127])


def test_non_finite_grid_fails():
    grid = pi_grid()
    grid[5, 9] = np.nan
    with pytest.raises(trim.GridError, match="non-finite"):
        trim.check_grid(grid)


def test_repeated_row_fails():
    grid = pi_grid()
    grid[40] = grid[39]
    with pytest.raises(trim.GridError, match="repeats a row"):
        trim.check_grid(grid)
