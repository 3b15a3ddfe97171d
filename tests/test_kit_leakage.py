import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ogleak import checks, corners, flow, kit, liberty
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
