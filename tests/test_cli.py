import shutil
from pathlib import Path

import pytest

from ogleak import cli, corners, flow

CASES = Path(__file__).parent / "cases" / "cli"


@pytest.fixture
def untouched(monkeypatch):
    """Fails a test that reaches the simulation."""
    def refuse(*arguments, **keywords):
        raise AssertionError("the command simulated before refusing its input")

    monkeypatch.setattr(flow, "characterise", refuse)
    monkeypatch.setattr(flow, "read_cells", refuse)


def made_up_pdk(tmp_path, monkeypatch):
    cdl = tmp_path / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
    cdl.parent.mkdir(parents=True)
    shutil.copyfile(CASES / "sky130_fd_sc_hd.cdl", cdl)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.chdir(tmp_path)


def one_line(capsys):
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("ogleak: "), error
    return error


@pytest.mark.parametrize("vdd, temp, message", [
    ("18", "25", "supply 18 V lies outside"),
    ("0.99", "25", "supply 0.99 V lies outside"),
    ("2.01", "25", "supply 2.01 V lies outside"),
    ("1.705", "25", "not a whole number of 10 mV"),
    ("1.80", "12.5", "not a whole degree"),
    ("1.80", "-56", "temperature -56 C lies outside"),
    ("1.80", "176", "temperature 176 C lies outside"),
    ("1.80", "-55.0001", "temperature -55.0001 C lies outside"),
])
def test_lib_refuses_a_corner_before_simulating(untouched, capsys, vdd, temp, message):
    code = cli.main(["lib", "--kit", "hd", "--process", "tt", "--vdd", vdd, "--temp", temp])
    assert code == 2
    assert message in one_line(capsys)


def test_corner_range_edges():
    assert corners.user_corner("ss", 1.00, -55).name == "ss_n55C_1v00"
    assert corners.user_corner("ff", 2.00, 175).name == "ff_175C_2v00"
    assert corners.user_corner("tt", 1.70, 110).extrapolated is False
    assert corners.user_corner("tt", 1.80, 126).extrapolated is True
    with pytest.raises(corners.CornerError, match="process"):
        corners.user_corner("fs", 1.80, 25)


def test_unknown_cell_is_refused(untouched, capsys):
    assert cli.main(["write", "--cell", "nokit_1"]) == 2
    assert "cell nokit_1 is not one of the built cells" in one_line(capsys)


def test_missing_pdk_root_is_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["write", "--kit", "hd", "--cell", "inv_1", "--workers", "1"]) == 2
    assert "PDK_ROOT is not set" in one_line(capsys)


def test_garbled_cdl_value_is_one_line(monkeypatch, tmp_path, capsys):
    made_up_pdk(tmp_path, monkeypatch)
    assert cli.main(["write", "--kit", "hd", "--cell", "inv_1", "--workers", "1"]) == 2
    error = one_line(capsys)
    assert "sky130_fd_sc_hd__inv_1" in error and "w=0.6x5" in error and "does not parse" in error


def test_missing_subcircuit_is_one_line(monkeypatch, tmp_path, capsys):
    made_up_pdk(tmp_path, monkeypatch)
    assert cli.main(["write", "--kit", "hd", "--cell", "buf_1", "--workers", "1"]) == 2
    error = one_line(capsys)
    assert "sky130_fd_sc_hd__buf_1: subcircuit not found" in error


def test_lib_prints_the_kit_comparison_of_its_process(monkeypatch, capsys):
    seen = {}

    def characterise(plan, details, check=True):
        seen["processes"] = plan.proof_processes
        outcome = flow.Outcome()
        outcome.comparisons = [flow.checks.KitComparison("hd", "ss_100C_1v60", medians={"inv_1": 0.994, "buf_1": 0.3}),
                               flow.checks.KitComparison("hd", "tt_025C_1v80", medians={"inv_1": 0.659})]
        return outcome

    monkeypatch.setattr(flow, "characterise", characterise)
    assert cli.main(["lib", "--kit", "hd", "--process", "ss", "--vdd", "1.50", "--temp", "110"]) == 0
    assert seen["processes"] == ("ss",)
    assert ("ss_110C_1v50: the kit comparison of leakage leaves out, at the proof corners of process ss, inv_1 at "
            "ss_100C_1v60 99.4%") in capsys.readouterr().out


def test_lib_says_so_when_no_cell_is_left_out(monkeypatch, capsys):
    monkeypatch.setattr(flow, "characterise", lambda plan, details, check=True: flow.Outcome())
    assert cli.main(["lib", "--kit", "hd", "--process", "tt", "--vdd", "1.70", "--temp", "110"]) == 0
    assert "leaves no cell out at the proof corners of process tt" in capsys.readouterr().out
