import shutil
from pathlib import Path

import pytest

from ogleak import cli, corners, flow, liberty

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


def test_lib_prints_sessions_model_loads_and_time(monkeypatch, capsys):
    outcome = flow.Outcome(sessions=18, model_loads=9, seconds=12.4)
    monkeypatch.setattr(flow, "characterise", lambda plan, details, check=True: outcome)
    assert cli.main(["lib", "--kit", "hd", "--process", "tt", "--vdd", "1.70", "--temp", "110"]) == 0
    assert "\n18 sessions, 9 model loads, 12 s\n" in capsys.readouterr().out


def compared_only(plan, details, check=True):
    """The kit comparison of a run without operating points, read from the kit on this machine."""
    outcome = flow.Outcome()
    flow.find_proof(plan)
    flow.compare_with_kit(plan, {}, outcome)
    return outcome


def test_lib_says_that_hdll_ss_has_no_proof_corner(monkeypatch, capsys):
    monkeypatch.setattr(flow, "characterise", compared_only)
    assert cli.main(["lib", "--kit", "hdll", "--process", "ss", "--vdd", "1.60", "--temp", "100"]) == 0
    printed = capsys.readouterr().out
    assert ("ss_100C_1v60: the hdll kit ships no leakage for process ss, so the process has no proof corner and "
            "no cell's leakage is compared with the kit") in printed
    assert "leaves no cell out" not in printed and "FAIL" not in printed


def test_run_writes_the_kit_report_when_no_corner_was_compared(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/pending").write_text("")
    text = "the shipped Liberty files of hdll hold no leakage value at any corner, so nothing was compared"

    def nothing(plan, details, check=True, listed=(), kit_rows=None):
        outcome = flow.Outcome()
        outcome.no_proof = {("hdll", process) for process in corners.PROCESSES}
        outcome.kit_failures.append(flow.checks.KitFailure("hdll", None, text))
        outcome.failures.append(f"kit comparison hdll: {text}")
        return outcome

    monkeypatch.setattr(flow, "characterise", nothing)
    assert cli.main(["run", "--kit", "hdll", "--workers", "1"]) == 1
    written = (tmp_path / "build/reports/kit-leakage.md").read_text()
    assert "| hdll | ss |" in written and f"- {text}" in written
    assert f"FAIL kit comparison hdll: {text}" in capsys.readouterr().out


# workers and output folder

@pytest.fixture
def captured(monkeypatch, tmp_path):
    """The plan of each command, which simulates nothing."""
    plans = []
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/pending").write_text("")

    def characterise(plan, details, check=True, listed=(), kit_rows=None):
        plans.append(plan)
        return flow.Outcome()

    def readback_only(plan):
        plans.append(plan)
        return []

    monkeypatch.setattr(flow, "characterise", characterise)
    monkeypatch.setattr(flow, "readback_only", readback_only)
    monkeypatch.setattr(cli.os, "cpu_count", lambda: 8)
    return plans


COMMANDS = [["lib", "--kit", "hd", "--process", "tt", "--vdd", "1.70", "--temp", "110"],
            ["run", "--kit", "hd", "--cell", "inv_1"], ["write", "--kit", "hd", "--cell", "inv_1"],
            ["check", "readback", "--kit", "hd", "--cell", "inv_1"]]


@pytest.mark.parametrize("cores", [{3}, {0, 5}, set(range(9))], ids=["one", "two", "nine"])
@pytest.mark.parametrize("words", COMMANDS, ids=[words[0] for words in COMMANDS])
def test_workers_default_to_the_cores_this_process_may_use(captured, monkeypatch, words, cores):
    monkeypatch.setattr(cli.os, "sched_getaffinity", lambda pid: cores)
    assert cli.main(words) == 0
    assert [plan.workers for plan in captured] == [len(cores)]


@pytest.mark.parametrize("count, workers", [(8, 8), (None, 1)])
def test_workers_default_without_an_affinity_call(captured, monkeypatch, count, workers):
    monkeypatch.delattr(cli.os, "sched_getaffinity")
    monkeypatch.setattr(cli.os, "cpu_count", lambda: count)
    assert cli.main(COMMANDS[0]) == 0
    assert captured[0].workers == workers


def test_workers_given_override_the_default(captured, monkeypatch, capsys):
    monkeypatch.setattr(cli.os, "sched_getaffinity", lambda pid: {0, 1, 2})
    assert cli.main(COMMANDS[0] + ["--workers", "1"]) == 0
    assert captured[0].workers == 1
    with pytest.raises(SystemExit):
        cli.main(COMMANDS[0] + ["--workers", "0"])
    assert "--workers must be at least 1" in capsys.readouterr().err and len(captured) == 1


def test_lib_refuses_an_output_folder_it_cannot_write_before_simulating(monkeypatch, tmp_path, capsys):
    def refuse(*arguments, **keywords):
        raise AssertionError("the command simulated before refusing its output folder")

    for name in ("netlist_check", "read_cells", "write_netlists", "simulate"):
        monkeypatch.setattr(flow, name, refuse)
    taken = tmp_path / "taken"
    taken.write_text("")
    code = cli.main(["lib", "--kit", "hd", "--process", "tt", "--vdd", "1.70", "--temp", "110", "--workers", "1",
                     "--out", str(taken / "out")])
    assert code == 2
    assert f"output folder {taken / 'out'} cannot be written" in one_line(capsys)


def test_summary_gives_the_current_of_z_at_both_holds():
    holds = {"low": {"VPWR": 4e-11, "VGND": -1e-12, "VPB": 2e-11, "VNB": -1e-12, "A": 0.0, "TE": 0.0, "Z": -5e-11},
             "high": {"VPWR": 1e-11, "VGND": -4e-11, "VPB": 0.0, "VNB": -2e-12, "A": 0.0, "TE": 0.0, "Z": 3e-11}}
    currents = {pin: (holds["low"][pin] + holds["high"][pin]) / 2 for pin in ("VPWR", "VGND", "VPB", "VNB", "A", "TE")}
    held = liberty.StateData("A&!TE", currents, holds=holds, held="Z")
    free = liberty.StateData("A&TE", dict(currents))
    cell = liberty.CellData("sky130_fd_sc_hd__einvp_1", 6.256, ["A", "TE"], ["Z"], {"Z": "(!A)"}, {"Z": "(!TE)"},
                            [held, free])
    outcome = flow.Outcome()
    signed = corners.Corner("tt", 1.8, 125)
    outcome.libraries = [("hd", signed, None, [cell]), ("hd", corners.Corner("tt", 1.8, 100), None, [cell])]
    lines = cli.held_lines(outcome)
    # (1.8 * 6e-11 + 1.8 * 1e-11 + 1.8 * 3e-11) / 2 = 9e-11 W, the low hold's Z left out
    assert lines[-1] == ("| hd | tt_125C_1v80 | einvp_1 | A&!TE | -5.0000e-11 A | 3.0000e-11 A | 5.4000e-11 W | "
                         "9.0000e-11 W |")
    # tt_100C_1v80 is a proof corner, not a signed-off one
    assert len(lines) == 4


def test_summary_gives_the_disable_checks():
    outcome = flow.Outcome()
    outcome.disable_rows = [("hd", "tt_025C_1v80", "einvp_1", "fall", 2.74e-10, 1.6670e-10, 1.6690e-10, 0.024),
                            ("hd", "tt_025C_1v80", "einvp_1", "kit", 0.416, 0.215, None, 0.218)]
    lines = cli.disable_lines(outcome)
    assert "| hd | tt_025C_1v80 | einvp_1 | fall | 274 ps | 166.700 ps | 166.900 ps | 0.024 |" in lines
    assert "| hd | tt_025C_1v80 | einvp_1 | 21.8% | 41.6% | 21.5% |" in lines
    assert cli.disable_lines(flow.Outcome()) == []
