# ============================================================================
# test_scan.py  Frame bits and stimulus of the scan loader
# ============================================================================

import pytest

from pudrin import scan


def test_frame_is_msb_first():
    bits = scan.frame_bits(element=5, state=3, c1=85, c2=1)
    assert "".join(map(str, bits)) == "101" "00011" "1010101" "0000001"


def test_frame_fields_in_order():
    assert scan.frame_bits(0, 0, 0, 1)[-1] == 1
    assert scan.frame_bits(0, 0, 1, 0)[14] == 1
    assert scan.frame_bits(0, 1, 0, 0)[7] == 1
    assert scan.frame_bits(1, 0, 0, 0)[2] == 1


@pytest.mark.parametrize("state, c1, c2", [(0, 128, 0), (0, 0, 128), (32, 0, 0), (-1, 0, 0)])
def test_out_of_range_raises(state, c1, c2):
    with pytest.raises(ValueError):
        scan.frame_bits(0, state, c1, c2)


def test_stimulus_shifts_each_bit_before_its_rising_edge():
    waves, events = scan.stimulus([(3, 85, 1)], element=5, updates=[3])
    points = waves["scan_in"].split()
    times = [float(t[:-1]) * 1e-9 for t in points[0::2]]
    values = [int(v) for v in points[1::2]]

    def level(time):
        value = values[0]
        for t, v in zip(times, values):
            if t <= time:
                value = v
        return value

    reset_cycles = 3
    sampled = [level((reset_cycles + n + 0.5) * scan.PERIOD) for n in range(22)]
    assert sampled == scan.frame_bits(5, 3, 85, 1)
    assert events["update0"] > events["loaded"]


def test_edges_are_100_ps():
    waves, _ = scan.stimulus([(0, 127, 0)], element=0, updates=[0])
    points = waves["clk"].split()
    times = [float(t[:-1]) for t in points[0::2]]
    assert times[2] - times[1] == pytest.approx(0.1)


def test_bad_phase_word_raises():
    with pytest.raises(ValueError):
        scan.stimulus([(0, 0, 0)], element=0, updates=[32])


def test_read_is_held_low():
    waves, _ = scan.stimulus([(3, 85, 1), (4, 0, 127)], element=0, updates=[3, 4])
    assert waves["read"].split()[1::2] == ["0"]
    assert "vread read_src 0 pwl(0.0000n {0*vdd})" in scan.spice_sources(waves).splitlines()
