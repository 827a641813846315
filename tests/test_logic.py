# ============================================================================
# test_logic.py  Figures read from the Icarus testbenches
# ============================================================================
import pytest

from pudrin import logic

END = "benches/pudrin_ctrl_tb.sv:270: $finish called at 37600000 (1ps)\n"
GOOD = "FAIL at 7850 ns: read-back of state 3\n286 checks\nfailures = 3\n" + END


def test_known_answer():
    assert logic.figure(GOOD, "failures") == 3
    reset = "15 output bits unknown at power-up\nunknown after release: c2[5]\nunknown_after_reset = 1\n" + END
    assert logic.figure(reset, "unknown_after_reset") == 1


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError, match="missing"):
        logic.figure(GOOD, "unknown_after_reset")


def test_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="2 times"):
        logic.figure("failures = 0\n" + GOOD, "failures")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = 0.5", "failures =", "failures: 0",
                                  "failures = 0 0"])
def test_garbled_value_fails(line):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.figure(f"286 checks\n{line}\n" + END, "failures")


def test_bench_that_stops_early_fails():
    with pytest.raises(logic.LogicError, match="end"):
        logic.figure("286 checks\nfailures = 0\n", "failures")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate(tmp_path, str(broken))


def test_missing_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
