# ----------------------------------------------------------------------------
# test_ngspice.py : log checks and figure parsing of the runner
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import ngspice

GOOD = """Circuit: bench
tpd = 4.216188e-12
gain_db                 =  -3.5
No. of Data Rows : 2068
naiad_run_complete
"""


def test_figures_are_read_with_sign_and_exponent():
    figures = ngspice.check_log(GOOD)
    assert figures == {"tpd": pytest.approx(4.216188e-12), "gain_db": pytest.approx(-3.5)}


def test_model_warnings_do_not_fail():
    text = "Warning: Model issue on line 99 :\nunrecognized parameter (version) - ignored\n" + GOOD
    assert "tpd" in ngspice.check_log(text)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.7e-09, timestep = 6.25e-24",
    "Error: incomplete or empty netlist",
    "tran simulation(s) aborted",
])
def test_failure_lines_fail(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(line + "\n" + GOOD)


def test_missing_end_marker_fails():
    with pytest.raises(ngspice.SimulationError, match="did not reach its end"):
        ngspice.check_log(GOOD.replace("naiad_run_complete", ""))


def test_nonzero_exit_fails():
    with pytest.raises(ngspice.SimulationError, match="exit code"):
        ngspice.check_log(GOOD, returncode=1)


def test_wrdata_pairs_time_and_value(tmp_path):
    rows = np.array([[0.0, 0.1, 0.0, -1.0], [1e-12, 0.2, 1e-12, -2.0], [2e-12, 0.3, 2e-12, -3.0]])
    path = tmp_path / "waves.txt"
    np.savetxt(path, rows)
    waves = ngspice.read_wrdata(path, ["a", "b"])
    assert waves["time"][-1] == pytest.approx(2e-12)
    assert list(waves["a"]) == pytest.approx([0.1, 0.2, 0.3])
    assert list(waves["b"]) == pytest.approx([-1.0, -2.0, -3.0])


def test_wrdata_wrong_width_fails(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.zeros((4, 3)))
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(path, ["a", "b"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "none.txt", ["a"])


RAW = """Title: raw test
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xpll.vctrl)\tvoltage
\t2\tv(n.x1.nn#di)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t1.0e-09
\t0.30
\t0.10
\t-1e-05
 1\t2.0e-09
\t0.35
\t0.20
\t-2e-05
"""


def test_raw_final_point_is_read(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    voltages, currents = ngspice.read_raw_final(path)
    assert voltages == {"xpll.vctrl": pytest.approx(0.35)}
    assert currents == {"vdd": pytest.approx(-2e-5)}


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_raw_final(tmp_path / "none.raw")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("\t0.35", "\tgarbled"),
    lambda text: text.replace("\t2\tv(n.x1.nn#di)\tvoltage\n", ""),
    lambda text: text.rsplit("\n", 3)[0],
])
def test_raw_garbled_fails(tmp_path, damage):
    path = tmp_path / "op.raw"
    path.write_text(damage(RAW))
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_raw_final(path)


def test_raw_whole_record_is_read(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    voltages, currents = ngspice.read_raw(path)
    assert list(voltages["time"]) == pytest.approx([1e-9, 2e-9])
    assert list(voltages["xpll.vctrl"]) == pytest.approx([0.30, 0.35])
    assert list(currents["vdd"]) == pytest.approx([-1e-5, -2e-5])
