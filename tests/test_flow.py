from pathlib import Path
from types import SimpleNamespace

import pytest

from ogleak import cli, corners, flow, logic, measure, spice

CORNER = corners.Corner("tt", 1.80, 25)
PROVENANCE = {"run": "flow test", "command": "pytest"}


def cli_arguments(words):
    cell = [words[words.index("--cell") + 1]] if "--cell" in words else None
    return SimpleNamespace(ci="--ci" in words, cell=cell, kit=None, workers=1)


def points(cell, vdd=1.8, temp=25.0, supplied=lambda index: 2e-12 * (index + 1)):
    made = []
    for state in logic.states(cell):
        current = supplied(state.index)
        branch = {"vvpwr": -current, "vvpb": -1e-13 * (state.index + 1), "vvgnd": current, "vvnb": 1e-13 * (state.index + 1)}
        branch.update({spice.source_name(pin): 0.0 for pin in cell.inputs})
        made.append(measure.Point(vdd, temp, state.index, branch))
    return made


@pytest.fixture
def plan(tmp_path, monkeypatch):
    # these cases are about leakage alone; timed cells are covered in test_timing_liberty
    monkeypatch.setattr(flow, "TIMED_CELLS", ())
    made = flow.Plan(build=tmp_path / "build", kits=("hd",), cells=("inv_1", "buf_1"), corners=(CORNER,))
    return made, flow.read_cells(made)


def test_failed_session_leaves_no_library_under_its_name(plan):
    made, cells = plan
    normal = flow.library_path(made, "hd", CORNER)
    normal.parent.mkdir(parents=True)
    normal.write_text("/* an older run */\n")
    outcome = flow.Outcome()
    outcome.results["hd", "inv_1", "tt"] = points(cells["hd", "inv_1"])
    flow.write_libraries(made, cells, outcome, PROVENANCE)

    assert not normal.exists()
    partial = normal.with_name(normal.name + ".incomplete")
    assert partial.is_file()
    assert "/* incomplete: left out buf_1 (its session failed) */" in partial.read_text().splitlines()[:6]
    assert outcome.failures == ["hd tt_025C_1v80 buf_1: left out, its session failed"]


def test_left_out_cell_is_named_in_its_own_library_alone(plan):
    made, cells = plan
    made.corners = (CORNER, corners.Corner("ss", 1.60, 125))
    outcome = flow.Outcome()
    outcome.results["hd", "inv_1", "tt"] = points(cells["hd", "inv_1"])
    for short in ("inv_1", "buf_1"):
        outcome.results["hd", short, "ss"] = points(cells["hd", short], vdd=1.6, temp=125.0)
    flow.write_libraries(made, cells, outcome, PROVENANCE)
    complete = flow.library_path(made, "hd", made.corners[1])
    assert complete.is_file() and "incomplete" not in complete.read_text()
    assert outcome.failures == ["hd tt_025C_1v80 buf_1: left out, its session failed"]


def test_chosen_cells_go_to_their_own_folder():
    for words, folder in ((["run", "--cell", "inv_1"], "build/cells"), (["run", "--ci", "--cell", "inv_1"], "build/cells"),
                          (["run", "--ci"], "build/ci"), (["run"], "build")):
        arguments = cli_arguments(words)
        assert cli.plan_from(arguments).build == Path(folder)


def test_complete_run_removes_the_incomplete_file(plan):
    made, cells = plan
    normal = flow.library_path(made, "hd", CORNER)
    partial = normal.with_name(normal.name + ".incomplete")
    partial.parent.mkdir(parents=True)
    partial.write_text("/* an older run */\n")
    outcome = flow.Outcome()
    for short in ("inv_1", "buf_1"):
        outcome.results["hd", short, "tt"] = points(cells["hd", short])
    flow.write_libraries(made, cells, outcome, PROVENANCE)
    assert normal.is_file() and not partial.exists() and not outcome.failures


def test_state_without_positive_power_is_left_out(plan):
    made, cells = plan
    outcome = flow.Outcome()
    outcome.results["hd", "inv_1", "tt"] = points(cells["hd", "inv_1"], supplied=lambda index: -1e-12 * index)
    outcome.results["hd", "buf_1", "tt"] = points(cells["hd", "buf_1"])
    flow.write_libraries(made, cells, outcome, PROVENANCE)
    assert outcome.failures == ["hd tt_025C_1v80 inv_1: left out, VPWR and VPB deliver no positive power in A"]


def test_floor_check_takes_the_states_below_the_floor(plan, monkeypatch):
    made, cells = plan
    cold = corners.Corner("tt", 1.80, -40)
    made.corners = (cold,)
    outcome = flow.Outcome()
    tiny = {0: 2e-16, 1: 5e-12}
    below = points(cells["hd", "inv_1"], temp=-40.0, supplied=lambda index: tiny[index])
    for point in below:
        point.branch["vvpb"] = 0.0
    # a sub-floor state at a temperature that no corner of the plan holds is not judged
    outcome.results["hd", "inv_1", "tt"] = below + points(cells["hd", "inv_1"], temp=60.0, supplied=lambda index: 1e-16)
    outcome.results["hd", "buf_1", "tt"] = points(cells["hd", "buf_1"], temp=-40.0)
    asked = []

    def lower(plan, jobs, outcome, label):
        asked.extend(jobs)
        found = {}
        for key, session in jobs:
            found[key] = [measure.Point(vdd, temp, state, {"vvpwr": -3e-16, "vvpb": -4e-16})
                          for vdd, temp, state in session.chosen]
        return found

    monkeypatch.setattr(flow, "run_sessions", lower)
    flow.floor_check(made, cells, {("hd", "inv_1"): Path("inv.sp"), ("hd", "buf_1"): Path("buf.sp")}, outcome)
    assert [(key, session.chosen) for key, session in asked] == [(("hd", "inv_1", "tt"), ((1.8, -40.0, 0),))]
    assert outcome.failures == []

    def high(plan, jobs, outcome, label):
        return {key: [measure.Point(vdd, temp, state, {"vvpwr": -2e-15, "vvpb": 0.0})
                      for vdd, temp, state in session.chosen] for key, session in jobs}

    monkeypatch.setattr(flow, "run_sessions", high)
    flow.floor_check(made, cells, {("hd", "inv_1"): Path("inv.sp"), ("hd", "buf_1"): Path("buf.sp")}, outcome)
    assert len(outcome.failures) == 1 and outcome.failures[0].startswith("floor hd inv_1 1.8 V -40 C !A:")


def test_chosen_points_run_in_ngspice(tmp_path, monkeypatch):
    # the deck of the floor check, run once, at the state and corner of a listed sub-floor state
    monkeypatch.chdir(tmp_path)
    made = flow.Plan(build=Path("build"), kits=("hd",), cells=("nand2_1",), corners=(corners.Corner("tt", 1.80, -40),))
    cells = flow.read_cells(made)
    paths, failures = flow.write_netlists(cells, made.netlists, made.extracted)
    assert not failures
    session = spice.PointSession(cells["hd", "nand2_1"], "tt", ((1.8, -40.0, 0),), paths["hd", "nand2_1"])
    found, ran, notes, _ = spice.simulate(session, spice.Cache(tmp_path / "cache"), tmp_path / "run")
    assert ran and notes == [] and [point.key for point in found] == [(1.8, -40.0, 0)]
    assert 0 < found[0].delivered("vvpwr") + found[0].delivered("vvpb") < measure.FLOOR


def test_floor_verdict_counts_failed_sessions_and_rows(plan, monkeypatch, capsys):
    made, cells = plan
    made.corners = (corners.Corner("tt", 1.80, -40),)
    outcome = flow.Outcome()
    below = points(cells["hd", "inv_1"], temp=-40.0, supplied=lambda index: 2e-16)
    for point in below:
        point.branch["vvpb"] = 0.0
    outcome.results["hd", "inv_1", "tt"] = below
    outcome.results["hd", "buf_1", "tt"] = points(cells["hd", "buf_1"], temp=-40.0)
    monkeypatch.setattr(flow, "run_sessions", lambda plan, jobs, outcome, label: {})
    listed = [("hd", "inv_1", "tt_n40C_1v80", "!A")]
    flow.floor_check(made, cells, {("hd", "inv_1"): Path("inv.sp")}, outcome, listed)
    printed = capsys.readouterr().out
    assert "1 floor sessions failed, FAIL" in printed
    assert outcome.failures == ["floor pending row hd inv_1 tt_n40C_1v80 !A stands in for a state that the "
                                "check of states below the floor did not find below it in this run"]


# proof corners

HUNDRED = corners.Corner("tt", 1.80, 100)


def test_proof_corners_join_the_session_of_their_process(plan):
    made, cells = plan
    made.corners = (CORNER, corners.Corner("ss", 1.60, 125))
    made.proof = {"hd": (CORNER, HUNDRED, corners.Corner("ss", 1.28, -40))}
    made.proof_libraries = True
    paths = {key: Path(f"{key[1]}.sp") for key in cells}
    jobs = {(kit_name, short, session.process): session for kit_name, short, session in flow.sessions(made, cells, paths)}
    tt = jobs["hd", "inv_1", "tt"]
    assert (tt.supplies, tt.temperatures) == ((1.8,), (25, 100))
    ss = jobs["hd", "inv_1", "ss"]
    assert (ss.supplies, ss.temperatures) == ((1.28, 1.6), (-40, 125))
    assert [corner.name for corner in made.written_corners("hd")] == ["tt_025C_1v80", "ss_125C_1v60",
                                                                       "tt_100C_1v80", "ss_n40C_1v28"]


def test_proof_corners_of_the_ci_sample_write_no_library(plan):
    made, _ = plan
    made.proof = {"hd": (CORNER, HUNDRED)}
    assert [corner.name for corner in made.written_corners("hd")] == ["tt_025C_1v80"]


def test_cell_that_misses_the_kit_is_written_without_leakage(plan, monkeypatch):
    made, cells = plan
    made.proof = {"hd": (CORNER, HUNDRED)}
    made.proof_libraries = True
    outcome = flow.Outcome()
    for short in ("inv_1", "buf_1"):
        outcome.results["hd", short, "tt"] = points(cells["hd", short]) + points(cells["hd", short], temp=100.0)
    truth = {}
    for short in ("inv_1", "buf_1"):
        data = flow.cell_data("hd", cells["hd", short], CORNER, outcome.results["hd", short, "tt"])
        truth[data.name] = {state.when: 1.8 * (state.currents["VPWR"] + state.currents["VPB"]) for state in data.states}

    def shipped(kit_name, corner_name, names):
        # buf_1 is written 1.5005 times its shipped power at 25 C, so it misses by 50.05% there alone
        factor = {"sky130_fd_sc_hd__buf_1": 1.5005 if corner_name == CORNER.name else 1.0}
        return {name: {when: value / factor.get(name, 1.0) for when, value in truth[name].items()} for name in names}

    monkeypatch.setattr(flow.kit, "shipped_leakage", shipped)
    flow.compare_with_kit(made, cells, outcome)
    assert flow.kit_left_out(outcome) == {("hd", "buf_1", "tt_025C_1v80")}
    flow.write_libraries(made, cells, outcome, PROVENANCE)
    text = flow.library_path(made, "hd", CORNER).read_text()
    buf = text[text.index('cell ("sky130_fd_sc_hd__buf_1")'):]
    assert "leakage_power (" not in buf and "leakage_power (" in text
    note = "the kit comparison of leakage leaves out, at the proof corners of process tt, buf_1 at tt_025C_1v80 50.05%"
    for corner in (CORNER, HUNDRED):
        assert note in flow.library_path(made, "hd", corner).read_text()
    assert flow.kit_gate(made, outcome, flow.checks.KitRows()) == [
        "kit comparison hd buf_1 at tt_025C_1v80: median 50.05% misses the kit and has no pending row "
        "ogleak:kit-leakage:hd/buf_1 naming the corner"]


def test_state_without_positive_power_fails_even_where_the_kit_leaves_its_leakage_out(plan, monkeypatch):
    made, cells = plan
    made.proof = {"hd": (CORNER,)}
    outcome = flow.Outcome()
    outcome.results["hd", "inv_1", "tt"] = points(cells["hd", "inv_1"], supplied=lambda index: -1e-12 * index)
    outcome.results["hd", "buf_1", "tt"] = points(cells["hd", "buf_1"])
    outcome.comparisons.append(flow.checks.KitComparison("hd", CORNER.name, medians={"inv_1": 0.9, "buf_1": 0.9}))
    flow.write_libraries(made, cells, outcome, PROVENANCE)
    assert outcome.failures == ["hd tt_025C_1v80 inv_1: left out, VPWR and VPB deliver no positive power in A"]


def test_proof_corner_without_a_compared_cell_fails_and_the_run_goes_on(plan, monkeypatch):
    made, cells = plan
    made.proof = {"hd": (CORNER,)}
    outcome = flow.Outcome()
    monkeypatch.setattr(flow.kit, "shipped_leakage", lambda kit_name, corner_name, names: {})
    flow.compare_with_kit(made, cells, outcome)
    assert outcome.failures == ["kit comparison hd tt_025C_1v80: no cell has operating points to compare"]
    assert outcome.comparisons == []
