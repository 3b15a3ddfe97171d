import multiprocessing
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


# output folder

def refuse(*arguments, **keywords):
    raise AssertionError("the run went on past an output folder that cannot be written")


@pytest.mark.parametrize("taken", ["build", "build/lib", "build/lib/hd"])
def test_folder_that_cannot_be_written_stops_the_run_before_it_simulates(tmp_path, monkeypatch, taken):
    # a regular file in the way stops mkdir even for root, where a read-only mode would not
    (tmp_path / taken).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / taken).write_text("")
    for name in ("netlist_check", "read_cells", "write_netlists", "simulate", "run_sessions"):
        monkeypatch.setattr(flow, name, refuse)
    build = tmp_path / "build" / "user" if taken == "build" else tmp_path / "build"
    made = flow.Plan(build=build, kits=("hd",), cells=("inv_1",), corners=(CORNER,))
    folder = {"build": build, "build/lib": made.libraries, "build/lib/hd": made.libraries / "hd"}[taken]
    with pytest.raises(OSError, match=f"output folder {folder} cannot be written"):
        flow.characterise(made, PROVENANCE)


def test_folder_check_leaves_nothing_behind(tmp_path, monkeypatch):
    def reached(*arguments, **keywords):
        raise RuntimeError("reached the netlist check")

    monkeypatch.setattr(flow, "netlist_check", reached)
    made = flow.Plan(build=tmp_path / "build", kits=("hd",), cells=("inv_1",), corners=(CORNER,))
    with pytest.raises(RuntimeError, match="reached the netlist check"):
        flow.characterise(made, PROVENANCE)
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*")) == ["build", "build/lib", "build/lib/hd"]


# run folders

def deck_reader(barrier):
    """A session stand-in that writes its corner into its run folder, waits for the other run
    to do the same, and reads the deck back as ngspice would."""
    def simulate(session, cache, folder):
        deck = Path(folder) / "deck.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(f"* corner {session.corner}\n")
        barrier.wait(30)
        return [deck.read_text(), str(folder)], True, [], None
    return simulate


def corner_run(build, corner, results):
    outcome = flow.Outcome()
    found = flow.run_sessions(flow.Plan(build=build, workers=1),
                              [(("hd", "inv_1", "tt"), SimpleNamespace(corner=corner))], outcome)
    results.put((corner, found.get(("hd", "inv_1", "tt")), outcome.failures))


def test_two_runs_into_one_folder_read_their_own_decks(tmp_path, monkeypatch):
    context = multiprocessing.get_context("fork")
    barrier, results = context.Barrier(2), context.Queue()
    monkeypatch.setattr(spice, "simulate", deck_reader(barrier))
    runs = [context.Process(target=corner_run, args=(tmp_path / "build", corner, results))
            for corner in ("tt_025C_1v80", "ff_125C_1v95")]
    for run in runs:
        run.start()
    try:
        found = dict((corner, (points, failures)) for corner, points, failures in
                     (results.get(timeout=60) for _ in runs))
    finally:
        for run in runs:
            run.join(10)
            if run.is_alive():
                run.kill()
    for corner, (points, failures) in found.items():
        assert failures == [] and points[0] == f"* corner {corner}\n", (corner, points, failures)
    folders = [Path(points[1]) for points, _ in found.values()]
    assert folders[0] != folders[1] and all(folder.parent.parent == tmp_path / "build/runs" for folder in folders)
    # a run that passed takes its own folder away and nothing else
    assert list((tmp_path / "build/runs").iterdir()) == []


def test_failed_session_keeps_its_run_folder(tmp_path, monkeypatch, capsys):
    def failing(session, cache, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "deck.sp").write_text("* failing deck\n")
        raise spice.SpiceError(f"deck {Path(folder) / 'deck.sp'} stopped")

    monkeypatch.setattr(spice, "simulate", failing)
    outcome = flow.Outcome()
    other = tmp_path / "build/runs/session-other"
    other.mkdir(parents=True)
    assert flow.run_sessions(flow.Plan(build=tmp_path / "build", workers=1),
                             [(("hd", "inv_1", "tt"), SimpleNamespace())], outcome) == {}
    decks = list((tmp_path / "build/runs").glob("session-*/w0/deck.sp"))
    assert len(decks) == 1 and decks[0].read_text() == "* failing deck\n"
    assert outcome.failures == [f"session hd inv_1 tt: SpiceError: deck {decks[0]} stopped"]
    assert f"session decks and ngspice output kept in {decks[0].parent.parent}" in capsys.readouterr().out
    assert other.is_dir()


def _netlists_into(folder):
    plan = flow.Plan(build=folder / "build", kits=("hd",), cells=("inv_1", "nand2_1", "o21ai_1"))
    paths, failures = flow.write_netlists(flow.read_cells(plan), folder / "netlist", folder / "extract")
    return sorted(path.name for path in paths.values()), failures


def test_two_runs_extract_and_write_netlists_into_one_folder_at_once(tmp_path):
    """Without the lock around the shared extraction, one of three such pairs failed with
    "subcircuit not found" (design review I5)."""
    context = multiprocessing.get_context("fork")
    with context.Pool(2) as pool:
        results = pool.map(_netlists_into, [tmp_path, tmp_path])
    assert results[0] == results[1] and len(results[0][0]) == 3 and not results[0][1]
