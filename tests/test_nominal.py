# ============================================================================
# test_nominal.py  The committed nominal table matches its generator
# ============================================================================
import numpy as np

from pudrin import measure, nominal, trim


def test_table_is_current():
    rows = [line.split(",") for line in nominal.TABLE.read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == ["state", "c1", "c2"]
    table = np.array([[int(c1), int(c2)] for _, c1, c2 in rows[1:]])
    assert np.array_equal(table, nominal.nominal_pairs())


def test_table_steps_the_ideal_load():
    codes = nominal.nominal_pairs()
    c1 = np.linspace(*nominal.C1_RANGE, trim.CODES)[codes[:, 0]]
    c2 = np.linspace(*nominal.C2_RANGE, trim.CODES)[codes[:, 1]]
    gamma = trim.sizing.reflection(trim.sizing.pi_impedance(c1, c2, nominal.L1, nominal.CS, q_var=nominal.Q_VAR))
    assert measure.rms_phase_error(gamma) < 1.0
