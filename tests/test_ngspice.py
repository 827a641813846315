# ============================================================================
# test_ngspice.py  Deck runner on small decks
# ============================================================================
import pytest

from pudrin.ngspice import Session, SimulationError


@pytest.fixture
def session(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return Session(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, minutes=1)


def chatty(lines):
    """A deck that prints far more than a pipe holds, then a figure."""
    text = "x" * 100
    return f"r1 a 0 1k\nv1 a 0 dc 1\n.control\nrepeat {lines}\necho {text}\nend\nop\nprint v(a)\n.endc"


def test_loud_runs_write_whole_logs(session):
    texts = session.run_together([(f"loud{k}", chatty(3000), []) for k in range(3)])
    assert all(text.count("x" * 100) == 3000 and "v(a) = 1" in text for text in texts)
    assert (session.folder / "loud2.log").read_text() == texts[2]


def test_error_in_a_log_fails(session):
    with pytest.raises(SimulationError, match="no such command"):
        session.run_together([("good", chatty(1), []), ("bad", "r1 a 0 1k\n.control\nfrobnicate\n.endc", [])])
