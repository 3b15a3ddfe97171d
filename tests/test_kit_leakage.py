import gzip
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ogleak import checks, cli, corners, flow, kit, liberty, logic, measure, spice
from ogleak.liberty import CellData, StateData

CORNER = corners.Corner("tt", 1.80, 25)
PROVENANCE = {"run": "kit comparison test", "command": "pytest"}


def comparison(medians, kit_name="hd", corner="tt_025C_1v80"):
    item = checks.KitComparison(kit_name, corner)
    item.medians = dict(medians)
    return item


def rows(text):
    return checks.listed_kit_rows(text)


def gate(comparisons, text, configuration, proof=None, cells=("nand2_1", "inv_1")):
    return [str(failure) for failure in checks.kit_gate(comparisons, rows(text), configuration, proof, cells)]


# median

@pytest.mark.parametrize("values", [[0.1, 0.5, 0.3], [0.5, 0.3, 0.1], [0.3, 0.1, 0.5]])
def test_median_of_an_odd_count_in_any_order(values):
    assert checks.median(values) == 0.3


@pytest.mark.parametrize("values", [[0.1, 0.9, 0.4, 0.2], [0.9, 0.4, 0.2, 0.1]])
def test_median_of_an_even_count_is_the_mean_of_the_middle_pair(values):
    assert checks.median(values) == pytest.approx(0.3)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], ["0.1"]])
def test_median_of_nothing_or_garbage_fails(values):
    with pytest.raises(checks.CheckError):
        checks.median(values)


# state errors

def test_state_errors_match_whens_in_any_literal_order():
    errors = checks.state_errors({"A&!B": 1.5e-12, "!A&!B": 1e-12}, {"!B&A": 1e-12, "!B&!A": 2e-12}, "case")
    assert errors == {"!B&A": pytest.approx(0.5), "!B&!A": pytest.approx(0.5)}


@pytest.mark.parametrize("written, shipped, named", [
    ({"A": 1e-12}, {"A": 1e-12, "!A": 1e-12}, "state !A is shipped and not written"),
    ({"A": 1e-12, "!A": 1e-12}, {"A": 1e-12}, "state !A is written and not shipped"),
    ({"A": 1e-12}, {"A|B": 1e-12}, "shipped when 'A|B'"),
    ({"A": 1e-12}, {"(A)": 1e-12}, "shipped when '(A)'"),
    ({"A": 1e-12}, {"A": 0.0}, "shipped value of A is 0.0"),
    ({"A": float("inf")}, {"A": 1e-12}, "written value of A"),
])
def test_state_errors_fail_naming_the_state(written, shipped, named):
    with pytest.raises(checks.CheckError, match="case"):
        try:
            checks.state_errors(written, shipped, "case")
        except checks.CheckError as error:
            assert named in str(error)
            raise


# leaving out

def test_cell_just_past_the_bound_is_left_out_and_one_just_inside_is_kept():
    item = comparison({"nand2_1": 0.5001, "inv_1": 0.4999})
    assert item.left_out == ["nand2_1"]
    assert not item.emptied


def test_corner_figure_is_the_median_over_its_cells():
    assert comparison({"a": 0.9, "b": 0.1, "c": 0.6}).overall == 0.6
    assert comparison({"a": 0.6, "b": 0.9, "c": 0.1}).overall == 0.6


# the gate against the pending rows

ROW = "ogleak:kit-leakage:hd/nand2_1  leakage left out at tt_025C_1v80 (60.0%), ss_100C_1v60 (95.6%)\n"
SS = comparison({"nand2_1": 0.956, "inv_1": 0.3}, corner="ss_100C_1v60")


def test_left_out_cell_with_its_row_passes():
    assert gate([comparison({"nand2_1": 0.6049, "inv_1": 0.2}), SS], ROW, "ogleak") == []


def test_left_out_cell_without_row_fails():
    failures = gate([comparison({"nand2_1": 0.7, "inv_1": 0.2})], "", "ogleak")
    assert len(failures) == 1 and "hd nand2_1 at tt_025C_1v80" in failures[0] and "no pending row" in failures[0]


def test_row_more_than_a_point_off_fails():
    failures = gate([comparison({"nand2_1": 0.6101, "inv_1": 0.2}), SS], ROW, "ogleak")
    assert len(failures) == 1 and "61.0%" in failures[0] and "60.0%" in failures[0]


def test_stale_row_of_a_passing_cell_fails():
    failures = gate([comparison({"nand2_1": 0.45, "inv_1": 0.2}), SS], ROW, "ogleak")
    assert len(failures) == 1 and "passes" in failures[0]


def test_row_naming_a_corner_that_is_no_proof_corner_fails():
    text = "ogleak:kit-leakage:hd/nand2_1  leakage left out at tt_025C_1v80 (60.0%), tt_077C_1v80 (70.0%)\n"
    failures = gate([comparison({"nand2_1": 0.6, "inv_1": 0.1})], text, "ogleak")
    assert failures == ["pending row ogleak:kit-leakage:hd/nand2_1 names tt_077C_1v80, which is not a proof "
                        "corner of this run"]


EMPTIED = ("ogleak:kit-leakage:hd/nand2_1  leakage left out at tt_025C_1v80 (80.0%)\n"
           "ogleak:kit-leakage:hd/inv_1  leakage left out at tt_025C_1v80 (60.0%)\n")


def test_emptied_corner_needs_its_row():
    item = comparison({"nand2_1": 0.8, "inv_1": 0.6})
    assert item.emptied and item.overall == pytest.approx(0.7)
    failures = gate([item], EMPTIED, "ogleak")
    assert len(failures) == 1 and "every cell is left out (median 70.0%)" in failures[0]
    listed = EMPTIED + "ogleak:kit-leakage:hd/tt_025C_1v80  every cell is left out, median 70.0% over all cells\n"
    assert gate([item], listed, "ogleak") == []


def test_emptied_corner_row_is_judged_per_configuration():
    item = comparison({"nand2_1": 0.8, "inv_1": 0.6})
    listed = EMPTIED + "ogleak:kit-leakage:hd/tt_025C_1v80  every cell is left out, median 70.0% over all cells\n"
    # the CI sample needs its own figure, and a cell plan judges no corner row
    assert "no pending row" in gate([item], listed, "ci")[0]
    assert gate([item], listed, None) == []
    both = listed.replace("over all cells", "over all cells and 70.4% over the CI sample")
    assert gate([item], both, "ci") == []


def test_emptied_corner_row_with_another_median_or_a_stale_one_fails():
    item = comparison({"nand2_1": 0.8, "inv_1": 0.6})
    listed = EMPTIED + "ogleak:kit-leakage:hd/tt_025C_1v80  every cell is left out, median 72.0% over all cells\n"
    assert "pending row gives 72.0%" in gate([item], listed, "ogleak")[0]
    kept = comparison({"nand2_1": 0.8, "inv_1": 0.3})
    stale = ("ogleak:kit-leakage:hd/nand2_1  leakage left out at tt_025C_1v80 (80.0%)\n"
             "ogleak:kit-leakage:hd/tt_025C_1v80  every cell is left out, median 55.0% over all cells\n")
    assert "not every cell is left out" in gate([kept], stale, "ogleak")[0]


@pytest.mark.parametrize("text, named", [
    ("ogleak:kit-leakage:nokit/nand2_1  leakage left out at tt_025C_1v80 (60.0%)\n", "nokit"),
    ("ogleak:kit-leakage:hd/nand2_1  leakage left out at tt_025C_1v80\n", "names no corner"),
    ("ogleak:kit-leakage:hd/tt_025C_1v80  every cell is left out\n", "gives no median"),
    (ROW + ROW, "given twice"),
    ("ogleak:kit-leakage:hd/nand2_1  left out at tt_025C_1v80 (60.0%), tt_025C_1v80 (61.0%)\n", "twice"),
])
def test_garbled_rows_fail(text, named):
    with pytest.raises(checks.CheckError, match=named):
        rows(text)


@pytest.mark.parametrize("text, named", [
    ("ogleak:kit-leakage:hd/nand3_l  leakage left out at tt_025C_1v80 (60.0%)\n", "names no cell"),
    ("ogleak:kit-leakage:hd/nor3_1  leakage left out at tt_077C_1v80 (60.0%)\n", "not a proof corner of hd"),
    ("ogleak:kit-leakage:hd/ss_n40C_1v44  every cell is left out, median 99.0% over all cells\n",
     "names no proof corner of hd"),
])
def test_rows_of_no_cell_or_corner_of_the_kit_fail_in_the_full_run_and_the_ci_sample(text, named):
    # nor3_1 is no cell of this CI-like run, yet its row must still name real corners
    proof = {"hd": ["tt_025C_1v80"]}
    cells = ("nand2_1", "inv_1", "nor3_1")
    for configuration in ("ogleak", "ci"):
        failures = gate([comparison({"nand2_1": 0.3, "inv_1": 0.2})], text, configuration, proof, cells)
        assert len(failures) == 1 and named in failures[0]
    assert gate([comparison({"nand2_1": 0.3, "inv_1": 0.2})], text, None, proof, cells) == []


def test_row_of_another_kit_is_not_judged():
    text = "ogleak:kit-leakage:hdll/nand3_l  leakage left out at tt_025C_1v80 (60.0%)\n"
    assert gate([comparison({"nand2_1": 0.3})], text, "ogleak", {"hd": ["tt_025C_1v80"]}) == []


@pytest.mark.parametrize("share, text", [(0.5005, "50.05%"), (0.50004, "50.004%"), (0.5, "50.0%"), (0.4999, "50.0%"),
                                         (0.7349, "73.5%")])
def test_a_median_above_the_bound_never_prints_as_the_bound(share, text):
    assert checks.percent(share) == text


def test_rows_without_a_kit_are_not_the_gate_s():
    assert rows("ogleak:kit-leakage:twins  the twin list is not built yet\n") == checks.KitRows()


# the written library

def nand(vpwr_scale=1.0):
    states = []
    for index, when in enumerate(("!A&!B", "!A&B", "A&!B", "A&B")):
        vpwr = (index + 1) * 1e-12 * vpwr_scale
        states.append(StateData(when, {"VPWR": vpwr, "VPB": 0.0, "VGND": -vpwr, "VNB": 0.0, "A": 0.0, "B": 0.0}))
    return CellData("sky130_fd_sc_hd__nand2_1", 3.75, ["A", "B"], ["Y"], {"Y": "(!A) | (!B)"}, {}, states)


def shipped_for(cell, factor):
    return {cell.name: {state.when: CORNER.vdd * state.currents["VPWR"] * factor for state in cell.states}}


def write(tmp_path, cell):
    return liberty.write_library(tmp_path / "proof.lib", "hd", CORNER, kit.read_header("hd"), [cell], PROVENANCE)


def test_written_leakage_within_the_bound_passes(tmp_path):
    cell = nand()
    path = write(tmp_path, cell)
    # written 1.4999 times below the kit is 33% off, so the cell stays
    assert checks.written_kit_leakage(path, "hd", CORNER.name, shipped_for(cell, 1.4999), set()) == []


def test_written_leakage_past_the_bound_fails(tmp_path):
    cell = nand()
    path = write(tmp_path, cell)
    failures = checks.written_kit_leakage(path, "hd", CORNER.name, shipped_for(cell, 1 / 1.5001), set())
    assert len(failures) == 1 and "50.0%" in failures[0] and "holds leakage whose median error" in failures[0]


def test_left_out_cell_whose_leakage_is_written_fails(tmp_path):
    cell = nand()
    path = write(tmp_path, cell)
    failures = checks.written_kit_leakage(path, "hd", CORNER.name, shipped_for(cell, 1.0), {cell.name})
    assert failures == ["proof.lib sky130_fd_sc_hd__nand2_1: left out at tt_025C_1v80, but the library holds "
                        "its leakage"]


def test_left_out_cell_is_written_without_leakage(tmp_path):
    cell = nand()
    cell.leakage = False
    path = write(tmp_path, cell)
    text = path.read_text()
    assert "leakage_power (" not in text and "leakage_current (" not in text
    assert not re.search(r"^\s*cell_leakage_power", text, re.MULTILINE)
    assert 'function : "(!A) | (!B)"' in text
    assert checks.written_kit_leakage(path, "hd", CORNER.name, shipped_for(cell, 1.0), {cell.name}) == []
    assert not checks.readback(path, [cell], CORNER.vdd).failures


# one error figure worked out apart from the comparison

SECOND = Path(__file__).parent / "cases" / "second"


def test_nand2_error_at_tt_025C_against_a_hand_calculation(tmp_path, monkeypatch):
    # the shipped value is read from the kit text with a pattern of its own, the current from a
    # deck of its own, and the error is worked out here
    text = kit.shipped_liberty("hd", "tt_025C_1v80").read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__nand2_1")'):]
    cell = cell[:cell.index("\n    cell (")]
    shipped = float(re.search(r'value :\s+([0-9.]+);\s+when : "!A&!B";', cell).group(1)) * 1e-9
    assert shipped == pytest.approx(3.00588e-14)

    root = Path.cwd()
    monkeypatch.setattr(flow, "TIMED_CELLS", ())
    plan = flow.Plan(build=tmp_path / "build", kits=("hd",), cells=("nand2_1",), corners=(),
                     proof={"hd": (CORNER,)})
    outcome = flow.Outcome()
    cells = flow.read_cells(plan)
    paths, failures = flow.write_netlists(cells, plan.netlists, plan.extracted)
    assert not failures
    flow.simulate(plan, flow.sessions(plan, cells, paths), outcome)
    flow.compare_with_kit(plan, cells, outcome)
    error = outcome.comparisons[0].errors["nand2_1"]["!A&!B"]

    folder = tmp_path / "second"
    folder.mkdir()
    deck = (SECOND / "nand2_low.sp").read_text().replace("@MODELS@", str(kit.model_lib()))
    (folder / "deck.sp").write_text(deck.replace("@NETLIST@", str(root / paths["hd", "nand2_1"])))
    shutil.copyfile(kit.spinit(), folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    power = 1.8 * (float(values["supply_current"]) + float(values["nwell_current"]))
    assert power > 1e-15
    assert error == pytest.approx(abs(power - shipped) / shipped, rel=0.01)


# a kit and process without a proof corner

def stripped_hdll(folder):
    """A PDK_ROOT whose hdll Liberty files are the kit's own with every leakage_power group removed."""
    real = kit.pdk_root()
    (folder / "sky130A").symlink_to(real / "sky130A")
    library = folder / "sky130_fd_sc_hdll"
    library.mkdir()
    for item in (real / "sky130_fd_sc_hdll").iterdir():
        if item.name != "nldm":
            (library / item.name).symlink_to(item)
    (library / "nldm").mkdir()
    group = re.compile(r"^[ \t]*leakage_power[ \t]*\([ \t]*\)[ \t]*\{[^{}]*\}[ \t]*\n", re.MULTILINE)
    for path in sorted((real / "sky130_fd_sc_hdll/nldm").glob("*.lib.gz")):
        with gzip.open(path, "rt", encoding="utf-8") as stream:
            text, removed = group.subn("", stream.read())
        assert removed and not kit._LEAKAGE_GROUP.search(text)
        with gzip.open(library / "nldm" / path.name, "wt", encoding="utf-8", compresslevel=1) as stream:
            stream.write(text)
    return folder


@pytest.fixture(scope="module")
def stripped_root(tmp_path_factory):
    return stripped_hdll(tmp_path_factory.mktemp("pdk"))


@pytest.fixture
def stripped(stripped_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(stripped_root))
    assert [entry.role for entry in kit.shipped_files("hdll")] == ["no leakage"] * 3


def compared(kits, processes, build):
    plan = flow.Plan(build=build, kits=kits, cells=("inv_1",), corners=(), proof_processes=processes)
    outcome = flow.Outcome()
    flow.find_proof(plan)
    flow.compare_with_kit(plan, {}, outcome)
    return plan, outcome


NOTHING = "the shipped Liberty files of hdll hold no leakage value at any corner, so nothing was compared"


def test_kit_without_any_shipped_leakage_fails_as_nothing_compared(stripped, tmp_path, capsys):
    plan, outcome = compared(("hdll",), corners.PROCESSES, tmp_path)
    assert outcome.failures == [f"kit comparison hdll: {NOTHING}"]
    assert outcome.no_proof == {("hdll", "tt"), ("hdll", "ss"), ("hdll", "ff")}
    assert flow.kit_gate(plan, outcome, checks.KitRows()) == []
    assert capsys.readouterr().out.splitlines()[-1] == ("kit comparison: 0 proof corners, 0 cell corners left out, "
                                                        "0 written proof libraries read back, FAIL")


def test_lib_on_a_kit_without_any_shipped_leakage_fails(stripped, monkeypatch, tmp_path, capsys):
    def compared_only(plan, details, check=True):
        return compared(plan.kits, plan.proof_processes, tmp_path)[1]

    monkeypatch.setattr(flow, "characterise", compared_only)
    assert cli.main(["lib", "--kit", "hdll", "--process", "tt", "--vdd", "1.80", "--temp", "40"]) == 1
    printed = capsys.readouterr().out
    assert "tt_040C_1v80: the hdll kit ships no leakage for process tt, so the process has no proof corner" in printed
    assert f"FAIL kit comparison hdll: {NOTHING}" in printed


def test_kit_with_leakage_at_other_processes_compares_nothing_at_ss_and_passes(tmp_path):
    _, outcome = compared(("hdll",), ("ss",), tmp_path)
    assert outcome.failures == [] and outcome.kit_failures == []
    assert outcome.no_proof == {("hdll", "ss")}
    # tt has proof corners, which fail here only because no cell was simulated
    _, outcome = compared(("hdll",), ("tt",), tmp_path)
    assert outcome.no_proof == set() and len(outcome.failures) == 1
    assert "hdll tt_025C_1v80: no cell has operating points" in outcome.failures[0]


def test_proof_corner_whose_comparison_failed_fails_the_gate_line(tmp_path, capsys):
    plan = flow.Plan(build=tmp_path, kits=("hd",), cells=("inv_1",), corners=(), proof={"hd": (CORNER,)})
    outcome = flow.Outcome()
    flow.compare_with_kit(plan, {}, outcome)
    assert outcome.failures == ["kit comparison hd tt_025C_1v80: no cell has operating points to compare"]
    assert flow.kit_gate(plan, outcome, checks.KitRows()) == []
    assert capsys.readouterr().out.splitlines()[-1].endswith(", FAIL")


# header comments

def points(cell, vdd, temp, supplied=lambda index: 2e-12 * (index + 1)):
    made = []
    for state in logic.states(cell):
        current = supplied(state.index)
        branch = {"vvpwr": -current, "vvpb": -1e-13, "vvgnd": current, "vvnb": 1e-13}
        branch.update({spice.source_name(pin): 0.0 for pin in cell.inputs})
        made.append(measure.Point(vdd, temp, state.index, branch))
    return made


def test_every_library_of_a_process_without_proof_corner_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "TIMED_CELLS", ())
    corner = corners.Corner("ss", 1.60, 100)
    plan = flow.Plan(build=tmp_path, kits=("hdll",), cells=("inv_1", "buf_1"), corners=(corner,),
                     proof_processes=("ss",))
    cells = flow.read_cells(plan)
    outcome = flow.Outcome()
    flow.find_proof(plan)
    flow.compare_with_kit(plan, cells, outcome)
    for short in plan.cells:
        outcome.results["hdll", short, "ss"] = points(cells["hdll", short], 1.60, 100.0)
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    text = flow.library_path(plan, "hdll", corner).read_text()
    assert ("/* kit comparison: the hdll kit ships no leakage for process ss, so the process has no proof corner "
            "and no cell's leakage is compared with the kit */") in text.splitlines()
    assert "leakage left out" not in text and text.count("leakage_power (") == 2 + 2
    assert not outcome.failures


def test_library_names_its_own_left_out_cells_with_their_medians(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "TIMED_CELLS", ())
    hundred = corners.Corner("tt", 1.80, 100)
    plan = flow.Plan(build=tmp_path, kits=("hd",), cells=("inv_1", "buf_1"), corners=(CORNER,),
                     proof={"hd": (CORNER, hundred)}, proof_libraries=True)
    cells = flow.read_cells(plan)
    outcome = flow.Outcome()
    truth = {}
    for short in plan.cells:
        cell = cells["hd", short]
        outcome.results["hd", short, "tt"] = points(cell, 1.80, 25.0) + points(cell, 1.80, 100.0)
        data = flow.cell_data("hd", cells["hd", short], CORNER, outcome.results["hd", short, "tt"])
        truth[data.name] = {state.when: 1.8 * (state.currents["VPWR"] + state.currents["VPB"]) for state in data.states}

    # written power is the shipped one times the factor, so the error is the factor less one
    factors = {"sky130_fd_sc_hd__inv_1": 1.8, "sky130_fd_sc_hd__buf_1": 1.5005}

    def shipped(kit_name, corner_name, names):
        scale = factors if corner_name == CORNER.name else {}
        return {name: {when: value / scale.get(name, 1.0) for when, value in truth[name].items()} for name in names}

    monkeypatch.setattr(flow.kit, "shipped_leakage", shipped)
    flow.compare_with_kit(plan, cells, outcome)
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    emptied = flow.library_path(plan, "hd", CORNER).read_text().splitlines()
    assert ("/* leakage left out: inv_1 80.0%, buf_1 50.05% (median error against the kit at tt_025C_1v80), so "
            "report_power on this library counts only the cells whose leakage is written */") in emptied
    kept = flow.library_path(plan, "hd", hundred).read_text()
    assert "leakage left out" not in kept
    assert "/* kit comparison: the kit comparison of leakage leaves out, at the proof corners of process tt, " in kept


# the cell figure and the bound, through KitComparison.add

# a power of two near 1 pW keeps written 1.5 times shipped exactly 50% off in binary
SHIPPED_POWER = 2.0 ** -40
THREE_STATES = ("!A&!B", "!A&B", "A&!B")


def added(errors, others=()):
    """A comparison with nand2_1 at one relative error per state and each cell of others at 10%."""
    item = checks.KitComparison("hd", "tt_025C_1v80")
    shipped = {when: SHIPPED_POWER for when in THREE_STATES}
    item.add("nand2_1", {when: SHIPPED_POWER * (1 + error) for when, error in zip(THREE_STATES, errors)}, shipped)
    for cell in others:
        item.add(cell, {when: SHIPPED_POWER * 1.1 for when in THREE_STATES}, shipped)
    return item


@pytest.mark.parametrize("errors, figure, left_out", [
    ((0.1, 0.2, 1.5), 0.2, []), ((1.5, 0.1, 0.2), 0.2, []), ((0.2, 1.5, 0.1), 0.2, []),
    ((0.0, 0.6, 0.7), 0.6, ["nand2_1"]), ((0.7, 0.0, 0.6), 0.6, ["nand2_1"]),
], ids=["low-worst-last", "low-worst-first", "low-worst-middle", "high-worst-last", "high-worst-first"])
def test_cell_figure_is_the_median_over_states(errors, figure, left_out):
    """Catches the median over states in KitComparison.add replaced by the maximum or the mean."""
    item = added(errors)
    # the mean lies on the other side of the bound from the median, and the worst state is not the median
    mean = sum(errors) / len(errors)
    assert (mean > checks.KIT_BOUND) != (figure > checks.KIT_BOUND) and max(errors) != figure
    assert item.medians["nand2_1"] == pytest.approx(figure, rel=1e-12, abs=0)
    assert item.left_out == left_out


@pytest.mark.parametrize("error, left_out", [(0.5, False), (0.5 + 2.0 ** -20, True)], ids=["at-bound", "just-past"])
def test_cell_at_exactly_the_bound_is_kept_and_one_just_past_is_left_out(error, left_out):
    """Catches the 50% bound taken inclusive (>= in place of >) in KitComparison or the gate."""
    item = added((error,) * 3, others=("inv_1",))
    assert item.errors["nand2_1"] == {when: error for when in THREE_STATES}
    assert item.medians["nand2_1"] == error
    assert item.left_out == (["nand2_1"] if left_out else [])
    failures = gate([item], "", "ogleak")
    if left_out:
        assert len(failures) == 1 and "nand2_1" in failures[0] and "no pending row" in failures[0]
    else:
        assert failures == []


def test_garbled_state_power_fails_the_comparison():
    """Catches a written power that is not a number being compared all the same."""
    item = checks.KitComparison("hd", "tt_025C_1v80")
    shipped = {when: SHIPPED_POWER for when in THREE_STATES}
    with pytest.raises(checks.CheckError, match="written value of !A&B is '1e-12'"):
        item.add("nand2_1", {"!A&!B": SHIPPED_POWER, "!A&B": "1e-12", "A&!B": SHIPPED_POWER}, shipped)
    assert "nand2_1" not in item.medians
