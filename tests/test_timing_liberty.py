import dataclasses
import itertools
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ogleak import checks, corners, flow, kit, liberty, logic, measure, spice, timing
from ogleak.liberty import CellData, StateData

CORNER = corners.Corner("tt", 1.80, 25)
PROVENANCE = {"run": "timing test", "command": "pytest tests/test_timing_liberty.py"}
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
NS, PF = 1e-9, 1e-12
ARC = "A to X rise at 1.8 V 25 C, slew 1e-09 s, load 1e-14 F: the output did not settle"


def grid():
    return timing.Grid([1e-11, 1e-10, 1e-9], [1e-15, 1e-14])


def table(first):
    """3 slews by 2 loads, 10 ps a slew row and 1 ps a load column, so no two values of the four tables meet."""
    return [[first + 10e-12 * row + 1e-12 * column for column in range(2)] for row in range(3)]


TABLES = {"cell_rise": table(100e-12), "rise_transition": table(200e-12),
          "cell_fall": table(300e-12), "fall_transition": table(400e-12)}


def corner_timing(output="Y", sense="negative_unate", capacitance=None, inputs=("A",)):
    tables = [timing.Table("A", output, "rise", sense, TABLES["cell_rise"], TABLES["rise_transition"], ["A rise"]),
              timing.Table("A", output, "fall", sense, TABLES["cell_fall"], TABLES["fall_transition"], ["A fall"])]
    if capacitance is None:
        capacitance = {pin: {"rise": 2.1e-15, "fall": 2.0e-15} for pin in inputs}
    return timing.CornerTiming(1.8, 25.0, tables, capacitance)


def inverter(name="sky130_fd_sc_hd__inv_1", timed=True, capacitance=None):
    states = [StateData(when, {"VPWR": 2e-12 * (index + 1), "VPB": 1e-13, "VGND": -2e-12, "VNB": -1e-13,
                               "A": 1e-17 if when == "A" else -1e-17})
              for index, when in enumerate(("!A", "A"))]
    cell = CellData(name, 3.75, ["A"], ["Y"], {"Y": "(!A)"}, {}, states)
    if timed:
        cell.grid, cell.timing = grid(), corner_timing(capacitance=capacitance)
    return cell


def write(tmp_path, cells, header=None):
    path = liberty.write_library(tmp_path / "timed.lib", "hd", CORNER, header or kit.read_header("hd"),
                                 cells, PROVENANCE)
    return path, parse_liberty(path.read_text())


def text(value):
    return getattr(value, "value", value)


def rows(values):
    return [[float(item) for item in text(row).split(",")] for row in values]


def assert_table(values, expected, scale):
    written = rows(values)
    assert [len(row) for row in written] == [len(row) for row in expected]
    for row, wanted in zip(written, expected):
        assert row == pytest.approx([value / scale for value in wanted], rel=1e-7)


# writer

def test_template_tables_and_capacitance_read_back_in_kit_units(tmp_path):
    cell = inverter()
    path, library = write(tmp_path, [cell])
    assert library["time_unit"].value == "1ns" and library["capacitive_load_unit"] == [1, "pf"]

    (template,) = library.get_groups("lu_table_template")
    assert text(template.args[0]) == "grid_inv_1"
    assert text(template["variable_1"]) == "input_net_transition"
    assert text(template["variable_2"]) == "total_output_net_capacitance"
    assert [text(item) for item in template["index_1"]] == ["0.01, 0.1, 1"]
    assert [text(item) for item in template["index_2"]] == ["0.001, 0.01"]

    written = library.get_group("cell", "sky130_fd_sc_hd__inv_1")
    output = written.get_group("pin", "Y")
    (group,) = output.get_groups("timing")
    assert text(group["related_pin"]) == "A"
    assert text(group["timing_sense"]) == "negative_unate"
    assert text(group["timing_type"]) == "combinational"
    for name, expected in TABLES.items():
        (tabled,) = group.get_groups(name)
        assert [text(item) for item in tabled.args] == ["grid_inv_1"]
        # slew rows and load columns in ns; every value differs, so a swapped edge or kind fails here
        assert_table(tabled["values"], expected, NS)
    assert rows(group.get_group("cell_rise")["values"])[0][0] == pytest.approx(0.1)
    assert output["max_capacitance"] == pytest.approx(0.01)
    assert not output.get_attributes("capacitance")

    pin = written.get_group("pin", "A")
    assert pin["capacitance"] == pytest.approx(0.00205)
    assert pin["rise_capacitance"] == pytest.approx(0.0021)
    assert pin["fall_capacitance"] == pytest.approx(0.002)
    assert not pin.get_attributes("max_capacitance") and not pin.get_groups("timing")

    # the leakage of a timed cell reads back as before
    assert checks.readback(path, [cell], CORNER.vdd).failures == []


def test_equal_edges_write_capacitance_alone(tmp_path):
    cell = inverter(capacitance={"A": {"rise": 2.0e-15, "fall": 2.0e-15}})
    _, library = write(tmp_path, [cell])
    pin = library.get_group("cell", cell.name).get_group("pin", "A")
    assert pin["capacitance"] == pytest.approx(0.002)
    assert not pin.get_attributes("rise_capacitance") and not pin.get_attributes("fall_capacitance")


def test_femtofarad_header_scales_capacitance(tmp_path):
    header = dataclasses.replace(kit.read_header("hd"), capacitive_load_unit=(1, "ff"))
    _, library = write(tmp_path, [inverter()], header)
    assert library["capacitive_load_unit"] == [1, "ff"]
    template = library.get_group("lu_table_template", "grid_inv_1")
    assert rows(template["index_2"]) == [pytest.approx([1.0, 10.0])]
    written = library.get_group("cell", "sky130_fd_sc_hd__inv_1")
    assert written.get_group("pin", "Y")["max_capacitance"] == pytest.approx(10.0)
    pin = written.get_group("pin", "A")
    assert (pin["capacitance"], pin["rise_capacitance"], pin["fall_capacitance"]) == pytest.approx((2.05, 2.1, 2.0))
    # the time unit does not follow the load unit
    assert_table(written.get_group("pin", "Y").get_groups("timing")[0].get_group("cell_rise")["values"],
                 TABLES["cell_rise"], NS)


def test_unknown_load_unit_raises(tmp_path):
    header = dataclasses.replace(kit.read_header("hd"), capacitive_load_unit=(1, "xf"))
    with pytest.raises(liberty.LibertyError, match="xf"):
        write(tmp_path, [inverter()], header)
    assert not (tmp_path / "timed.lib").exists()


@pytest.mark.parametrize("capacitance", [{"A": {"rise": 2.1e-15}}, {"A": {"fall": 2.0e-15}}, {"B": {"rise": 1e-15, "fall": 1e-15}}])
def test_pin_without_both_edges_raises(tmp_path, capacitance):
    with pytest.raises(liberty.LibertyError, match="sky130_fd_sc_hd__inv_1 pin A has no capacitance"):
        write(tmp_path, [inverter(capacitance=capacitance)])


def test_cell_without_timing_writes_leakage_alone(tmp_path):
    untimed = inverter("sky130_fd_sc_hd__buf_1", timed=False)
    _, library = write(tmp_path, [untimed])
    assert library.get_groups("lu_table_template") == []
    written = library.get_group("cell", untimed.name)
    assert [attribute.name for attribute in written.get_group("pin", "A").attributes] == [
        "direction", "related_power_pin", "related_ground_pin"]
    output = written.get_group("pin", "Y")
    assert [attribute.name for attribute in output.attributes] == [
        "direction", "function", "related_power_pin", "related_ground_pin"]
    assert output.groups == []

    # beside a timed cell, only the timed one has a template
    _, library = write(tmp_path, [inverter(), untimed])
    assert [text(group.args[0]) for group in library.get_groups("lu_table_template")] == ["grid_inv_1"]
    assert library.get_group("cell", untimed.name).get_group("pin", "Y").groups == []


def mux(tables):
    """mux2i_1 holding the given tables, with the same capacitance on every input."""
    inputs = ["A0", "A1", "S"]
    states = []
    for index, levels in enumerate(itertools.product((False, True), repeat=3)):
        currents = {"VPWR": 2e-12 * (index + 1), "VPB": 1e-13, "VGND": -2e-12 * (index + 1), "VNB": -1e-13}
        currents.update({pin: 1e-17 if level else -1e-17 for pin, level in zip(inputs, levels)})
        states.append(StateData("&".join(pin if level else "!" + pin for pin, level in zip(inputs, levels)),
                                currents))
    cell = CellData("sky130_fd_sc_hd__mux2i_1", 10.0, inputs, ["Y"], {"Y": "(!A0&!S) | (!A1&S)"}, {}, states)
    cell.grid = grid()
    cell.timing = timing.CornerTiming(1.8, 25.0, tables, {pin: {"rise": 2e-15, "fall": 2e-15} for pin in inputs})
    return cell


def sense_tables(pin, sense, first):
    """The four tables of one pin and sense, each starting 100 ps above the one before."""
    values = {name: table(first + 100e-12 * number) for number, name in enumerate(TABLES)}
    made = [timing.Table(pin, "Y", edge, sense, values[f"cell_{edge}"], values[f"{edge}_transition"], [pin])
            for edge in ("rise", "fall")]
    return made, values


@pytest.mark.parametrize("order", [("negative_unate", "positive_unate"), ("positive_unate", "negative_unate")])
def test_pin_of_both_senses_writes_a_timing_group_per_sense(tmp_path, order):
    chosen = [("A0", "negative_unate", 100e-12), ("S", order[0], 500e-12), ("S", order[1], 900e-12)]
    tables, expected = [], {}
    for pin, sense, first in chosen:
        made, expected[pin, sense] = sense_tables(pin, sense, first)
        tables += made
    cell = mux(tables)
    _, library = write(tmp_path, [cell])
    groups = library.get_group("cell", cell.name).get_group("pin", "Y").get_groups("timing")
    written = [(text(group["related_pin"]), text(group["timing_sense"])) for group in groups]
    assert written == [("A0", "negative_unate"), ("S", "negative_unate"), ("S", "positive_unate")]
    for key, group in zip(written, groups):
        for name, values in expected[key].items():
            (tabled,) = group.get_groups(name)
            assert_table(tabled["values"], values, NS)


# rows of the pending list

ROWS = """# key  reason
ci-hd:liberty:sky130_fd_sc_hd__nand3_1/tt_025C_1v80/present  the nand3_1 arc A to Y does not settle
ci-hdll:liberty:sky130_fd_sc_hdll__inv_1/ss_100C_1v60/present  another reason
ogleak-hd:liberty:sky130_fd_sc_hd__buf_1/tt_025C_1v80/present  the full run's own row
ci-hd:liberty:sky130_fd_sc_hd__nor2_1/tt_025C_1v80/present
ci-hd:liberty:sky130_fd_sc_hd__nor3_1/tt_025C_1v80/present   
ci-hd:liberty:sky130_fd_sc_hd__einvp_1/*/present  einvp_1 is not built yet
ogleak-hd:liberty:sky130_fd_sc_hd__einvp_1/*/present  einvp_1 is not built yet
ogleak-hd:arcs:sky130_fd_sc_hd__nand3_1/tt_n40C_1v80/leakage/!A&!B&!C  tool: a state below the floor
"""


def test_left_out_rows_of_one_configuration():
    assert checks.listed_left_out(ROWS, "ci") == {("hd", "nand3_1", "tt_025C_1v80"),
                                                  ("hdll", "inv_1", "ss_100C_1v60")}
    assert checks.listed_left_out(ROWS, "ogleak") == {("hd", "buf_1", "tt_025C_1v80")}


def test_left_out_row_with_two_kits_raises():
    row = "ci-hd:liberty:sky130_fd_sc_hdll__inv_1/tt_025C_1v80/present  reason\n"
    with pytest.raises(checks.CheckError, match="kit hd and library hdll"):
        checks.listed_left_out(row, "ci")
    # a row of the other configuration is not read at all
    assert checks.listed_left_out(row, "ogleak") == set()


@pytest.mark.parametrize("configuration", ["ci", "ogleak"])
def test_wildcard_rows_of_the_pending_list_leave_no_corner_out(configuration):
    listed = checks.listed_left_out(PENDING.read_text(), configuration)
    assert not [row for row in listed if row[1] == "einvp_1"]


# libraries of a run

def points(cell, vdd=1.8, temp=25.0):
    made = []
    for state in logic.states(cell):
        current = 2e-12 * (state.index + 1)
        branch = {"vvpwr": -current, "vvpb": -1e-13 * (state.index + 1), "vvgnd": current,
                  "vvnb": 1e-13 * (state.index + 1)}
        branch.update({spice.source_name(pin): 0.0 for pin in cell.inputs})
        made.append(measure.Point(vdd, temp, state.index, branch))
    return made


OUTPUTS = {"inv_1": ("Y", "negative_unate", ("A",)), "buf_1": ("X", "positive_unate", ("A",)),
           "nand2_1": ("Y", "negative_unate", ("A", "B")), "nor2_1": ("Y", "negative_unate", ("A", "B"))}


def timed(short, failures=()):
    output, sense, inputs = OUTPUTS[short]
    found = [] if failures else [corner_timing(output, sense, inputs=inputs)]
    return timing.CellTiming(grid(), found, list(failures), 24, 0)


def prepared(tmp_path, shorts):
    plan = flow.Plan(build=tmp_path / "build", kits=("hd",), cells=shorts, corners=(CORNER,))
    cells = flow.read_cells(plan)
    outcome = flow.Outcome()
    for short in plan.cells:
        outcome.results["hd", short, "tt"] = points(cells["hd", short])
        outcome.timing["hd", short, "tt"] = timed(short)
    path = flow.library_path(plan, "hd", CORNER)
    return plan, cells, outcome, path, path.with_name(path.name + flow.INCOMPLETE)


@pytest.fixture
def run(tmp_path):
    return prepared(tmp_path, ("inv_1", "buf_1"))


@pytest.fixture
def unmapped(tmp_path):
    """inv_1 beside a timed cell that mapping does not need."""
    assert "nor2_1" in flow.TIMED_CELLS and "nor2_1" not in flow.MAPPING_CELLS
    return prepared(tmp_path, ("inv_1", "nor2_1"))


def cell_names(path):
    return [text(cell.args[0]) for cell in parse_liberty(path.read_text()).get_groups("cell")]


def test_timed_cells_fill_the_library(run):
    plan, cells, outcome, path, partial = run
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    assert outcome.failures == [] and outcome.listed == []
    assert path.is_file() and not partial.exists()
    library = parse_liberty(path.read_text())
    assert sorted(text(group.args[0]) for group in library.get_groups("lu_table_template")) == [
        "grid_buf_1", "grid_inv_1"]
    for name, output, sense in (("inv_1", "Y", "negative_unate"), ("buf_1", "X", "positive_unate")):
        (group,) = library.get_group("cell", f"sky130_fd_sc_hd__{name}").get_group("pin", output).get_groups("timing")
        assert text(group["timing_sense"]) == sense
        assert_table(group.get_group("cell_fall")["values"], TABLES["cell_fall"], NS)
    assert flow.readback(plan, outcome.libraries) == []


def test_failed_arc_leaves_the_cell_out(run):
    plan, cells, outcome, path, partial = run
    path.parent.mkdir(parents=True)
    path.write_text("/* an older run */\n")
    outcome.timing["hd", "buf_1", "tt"] = timed("buf_1", [ARC])
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    assert len(outcome.failures) == 1
    assert outcome.failures[0].startswith("hd tt_025C_1v80 buf_1: left out") and ARC in outcome.failures[0]
    assert not path.exists() and partial.is_file()
    assert cell_names(partial) == ["sky130_fd_sc_hd__inv_1"]


@pytest.mark.parametrize("row, excused", [
    (("hd", "nor2_1", "tt_025C_1v80"), True),
    (("hd", "nor2_1", "ss_100C_1v60"), False),
    (("hd", "inv_1", "tt_025C_1v80"), False),
])
def test_listed_cell_leaves_the_library_complete(unmapped, row, excused):
    plan, cells, outcome, path, partial = unmapped
    partial.parent.mkdir(parents=True)
    partial.write_text("/* an older run */\n")
    plan.left_out = frozenset({row})
    outcome.timing["hd", "nor2_1", "tt"] = timed("nor2_1", [ARC])
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    written = path if excused else partial
    assert written.is_file() and not (partial if excused else path).exists()
    assert cell_names(written) == ["sky130_fd_sc_hd__inv_1"]
    if excused:
        assert outcome.failures == []
        assert len(outcome.listed) == 1 and "nor2_1" in outcome.listed[0] and ARC in outcome.listed[0]
        assert "/* left out: nor2_1 (on the pending list) */" in path.read_text().splitlines()
    else:
        assert outcome.listed == [] and len(outcome.failures) == 1 and "nor2_1" in outcome.failures[0]


@pytest.mark.parametrize("short", ["inv_1", "buf_1", "nand2_1"])
def test_listed_mapping_cell_still_fails(tmp_path, short):
    plan, cells, outcome, path, partial = prepared(tmp_path, (short, "nor2_1"))
    path.parent.mkdir(parents=True)
    path.write_text("/* an older run */\n")
    plan.left_out = frozenset({("hd", short, "tt_025C_1v80")})
    outcome.timing["hd", short, "tt"] = timed(short, [ARC])
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    assert outcome.listed == [] and len(outcome.failures) == 1
    assert outcome.failures[0].startswith(f"hd tt_025C_1v80 {short}: left out, a transient measurement failed")
    assert outcome.failures[0].endswith("a library without it cannot be mapped")
    assert not path.exists() and cell_names(partial) == ["sky130_fd_sc_hd__nor2_1"]


def no_points(outcome):
    del outcome.results["hd", "nor2_1", "tt"]


def no_tables(outcome):
    del outcome.timing["hd", "nor2_1", "tt"]


def drawn_power(outcome):
    outcome.results["hd", "nor2_1", "tt"][0].branch.update(vvpwr=3e-12, vvpb=0.0)


@pytest.mark.parametrize("cause, reason", [
    (no_points, "its session failed"),
    (no_tables, "its session gave no tables"),
    (drawn_power, "VPWR and VPB deliver no positive power in !A&!B"),
], ids=["session", "tables", "power"])
def test_listed_cell_left_out_for_another_cause_fails(unmapped, cause, reason):
    plan, cells, outcome, path, partial = unmapped
    plan.left_out = frozenset({("hd", "nor2_1", "tt_025C_1v80")})
    cause(outcome)
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    assert outcome.listed == []
    assert outcome.failures == [f"hd tt_025C_1v80 nor2_1: left out, {reason}"]
    assert not path.exists() and cell_names(partial) == ["sky130_fd_sc_hd__inv_1"]


def test_listed_cell_whose_transients_stopped_fails(unmapped):
    plan, cells, outcome, path, partial = unmapped
    plan.left_out = frozenset({("hd", "nor2_1", "tt_025C_1v80")})
    stopped = "transients stopped: ngspice in build/runs/w0 ended with -9 before 'ogleak mark 7'"
    outcome.timing["hd", "nor2_1", "tt"] = timing.CellTiming(timing.Grid([], []), [], [stopped], 0, 0)
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    assert outcome.listed == [] and len(outcome.failures) == 1 and stopped in outcome.failures[0]
    assert not path.exists() and cell_names(partial) == ["sky130_fd_sc_hd__inv_1"]


def test_timed_cell_without_tables_is_left_out(run):
    plan, cells, outcome, path, partial = run
    assert "buf_1" in flow.TIMED_CELLS
    del outcome.timing["hd", "buf_1", "tt"]
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    assert outcome.failures == ["hd tt_025C_1v80 buf_1: left out, its session gave no tables"]
    assert cell_names(partial) == ["sky130_fd_sc_hd__inv_1"] and not path.exists()


# three-state output

DISABLE = {"rise": [[12e-12], [13e-12], [15e-12]], "fall": [[95e-12], [96e-12], [99e-12]]}
ENABLE = {name: table(600e-12 + 100e-12 * number) for number, name in enumerate(TABLES)}
EINVP_CAPACITANCE = {"A": {"rise": 2.5e-15, "fall": 2.3e-15}, "TE": {"rise": 2.6e-15, "fall": 2.5e-15},
                     "Z": {"rise": 1.9e-15, "fall": 2.0e-15}}


def three_state_tables(disable=DISABLE):
    made = corner_timing("Z").tables
    made += [timing.Table("TE", "Z", edge, "positive_unate", ENABLE[f"cell_{edge}"], ENABLE[f"{edge}_transition"],
                          [f"TE {edge}"], kind="three_state_enable") for edge in ("rise", "fall")]
    made += [timing.Table("TE", "Z", edge, "negative_unate", disable[edge], [], [f"TE {edge}"],
                          kind="three_state_disable") for edge in ("rise", "fall")]
    return made


def einvp(tables=None, capacitance=None):
    states = []
    for index, levels in enumerate(itertools.product((False, True), repeat=2)):
        currents = {"VPWR": 2e-12 * (index + 1), "VPB": 1e-13, "VGND": -2e-12 * (index + 1), "VNB": -1e-13}
        currents.update({pin: 1e-17 if level else -1e-17 for pin, level in zip(("A", "TE"), levels)})
        states.append(StateData("&".join(pin if level else "!" + pin for pin, level in zip(("A", "TE"), levels)),
                                currents))
    cell = CellData("sky130_fd_sc_hd__einvp_1", 6.256, ["A", "TE"], ["Z"], {"Z": "(!A)"}, {"Z": "(!TE)"}, states)
    cell.grid = grid()
    cell.timing = timing.CornerTiming(1.8, 25.0, three_state_tables() if tables is None else tables,
                                      EINVP_CAPACITANCE if capacitance is None else capacitance)
    return cell


def test_three_state_tables_round_trip(tmp_path):
    cell = einvp()
    path, library = write(tmp_path, [cell])
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    assert list(templates) == ["grid_einvp_1", "grid_einvp_1_disable"]
    disable = templates["grid_einvp_1_disable"]
    assert [attribute.name for attribute in disable.attributes] == ["variable_1", "index_1"]
    assert text(disable["variable_1"]) == "input_net_transition"
    assert [text(item) for item in disable["index_1"]] == ["0.01, 0.1, 1"]

    output = library.get_group("cell", cell.name).get_group("pin", "Z")
    groups = output.get_groups("timing")
    written = [tuple(text(group[name]) for name in ("related_pin", "timing_sense", "timing_type")) for group in groups]
    assert written == [
        ("A", "negative_unate", "combinational"),
        ("TE", "positive_unate", "three_state_enable"),
        ("TE", "negative_unate", "three_state_disable")]
    for name, expected in ENABLE.items():
        (tabled,) = groups[1].get_groups(name)
        assert [text(item) for item in tabled.args] == ["grid_einvp_1"]
        assert_table(tabled["values"], expected, NS)

    # one row over the slews, and a scalar zero transition
    assert [group.group_name for group in groups[2].groups] == ["cell_rise", "rise_transition", "cell_fall",
                                                               "fall_transition"]
    for edge in ("rise", "fall"):
        tabled = groups[2].get_group(f"cell_{edge}")
        assert [text(item) for item in tabled.args] == ["grid_einvp_1_disable"]
        assert_table(tabled["values"], [[row[0] for row in DISABLE[edge]]], NS)
        transition = groups[2].get_group(f"{edge}_transition")
        assert [text(item) for item in transition.args] == ["scalar"]
        assert [text(item) for item in transition["values"]] == ["0"]

    assert text(output["three_state"]) == "(!TE)"
    assert (output["capacitance"], output["rise_capacitance"], output["fall_capacitance"]) == pytest.approx(
        (0.00195, 0.0019, 0.002), rel=1e-9, abs=0)
    assert checks.readback(path, [cell], CORNER.vdd).failures == []


def test_no_disable_table_writes_no_disable_template(tmp_path):
    tables = [table for table in three_state_tables() if table.kind != "three_state_disable"]
    _, library = write(tmp_path, [einvp(tables)])
    assert [text(group.args[0]) for group in library.get_groups("lu_table_template")] == ["grid_einvp_1"]
    groups = library.get_group("cell", "sky130_fd_sc_hd__einvp_1").get_group("pin", "Z").get_groups("timing")
    assert [text(group["timing_type"]) for group in groups] == ["combinational", "three_state_enable"]


def test_three_state_output_capacitance_without_tables(tmp_path):
    # a proof corner holds capacitances alone
    _, library = write(tmp_path, [einvp(tables=[])])
    assert library.get_groups("lu_table_template") == []
    output = library.get_group("cell", "sky130_fd_sc_hd__einvp_1").get_group("pin", "Z")
    assert output["capacitance"] == pytest.approx(0.00195, rel=1e-9, abs=0) and output.groups == []

    equal = dict(EINVP_CAPACITANCE, Z={"rise": 1.9e-15, "fall": 1.9e-15})
    _, library = write(tmp_path, [einvp(capacitance=equal)])
    output = library.get_group("cell", "sky130_fd_sc_hd__einvp_1").get_group("pin", "Z")
    assert output["capacitance"] == pytest.approx(0.0019, rel=1e-9, abs=0)
    assert not output.get_attributes("rise_capacitance") and not output.get_attributes("fall_capacitance")


@pytest.mark.parametrize("capacitance", [{"rise": 1.9e-15}, {"fall": 2.0e-15}, None])
def test_three_state_output_without_capacitance_raises(tmp_path, capacitance):
    edges = {pin: value for pin, value in EINVP_CAPACITANCE.items() if pin != "Z"}
    if capacitance is not None:
        edges["Z"] = capacitance
    with pytest.raises(liberty.LibertyError, match="sky130_fd_sc_hd__einvp_1 pin Z has no capacitance"):
        write(tmp_path, [einvp(capacitance=edges)])


@pytest.mark.parametrize("delay", [
    [[12e-12], [13e-12]],
    [[12e-12], [13e-12], [15e-12], [16e-12]],
    [[12e-12, 12e-12], [13e-12, 13e-12], [15e-12, 15e-12]],
    [[12e-12], [], [15e-12]],
])
def test_disable_table_of_another_shape_raises(tmp_path, delay):
    with pytest.raises(liberty.LibertyError, match="TE to Z disable rise needs one delay per slew"):
        write(tmp_path, [einvp(three_state_tables(dict(DISABLE, rise=delay)))])
    assert not (tmp_path / "timed.lib").exists()


def test_table_of_unknown_kind_raises(tmp_path):
    tables = three_state_tables()
    tables[2] = dataclasses.replace(tables[2], kind="three_state")
    with pytest.raises(liberty.LibertyError, match="kind 'three_state'"):
        write(tmp_path, [einvp(tables)])


# disable tables read back for the own disable checks

def test_written_disable_tables_read_back_in_seconds(tmp_path):
    path, _ = write(tmp_path, [einvp()])
    found = checks.written_disable(path, "sky130_fd_sc_hd__einvp_1")
    assert sorted(found) == ["fall", "rise"]
    for edge in ("rise", "fall"):
        slews, delays = found[edge]
        assert slews == pytest.approx(grid().slews, rel=1e-7, abs=0)
        assert delays == pytest.approx([row[0] for row in DISABLE[edge]], rel=1e-7, abs=0)
    # rise is 0 to Z and fall 1 to Z, so the two edges stay apart
    assert found["rise"][1] != found["fall"][1]


@pytest.mark.parametrize("old, new, message", [
    ('timing_type : "three_state_disable"', 'timing_type : "three_state_enable"', "no three_state_disable table"),
    ('time_unit : "1ns"', 'time_unit : "1 fortnight"', "is not understood"),
    ('"0.012, 0.013, 0.015"', '"0.012, 0.0x3, 0.015"', "not a number"),
    ('"0.012, 0.013, 0.015"', '"0.012, 0.013"', "2 delays for 3 slews"),
    ('cell_rise ("grid_einvp_1_disable")', 'cell_rise ("grid_einvp_1")', "not a table over input_net_transition"),
])
def test_garbled_written_disable_table_fails(tmp_path, old, new, message):
    path, _ = write(tmp_path, [einvp()])
    text_before = path.read_text()
    assert old in text_before
    path.write_text(text_before.replace(old, new, 1))
    with pytest.raises(checks.CheckError, match=message):
        checks.written_disable(path, "sky130_fd_sc_hd__einvp_1")


def test_written_disable_of_a_missing_cell_fails(tmp_path):
    path, _ = write(tmp_path, [einvp()])
    with pytest.raises(checks.CheckError, match="given 0 times"):
        checks.written_disable(path, "sky130_fd_sc_hd__einvp_2")


def disable_library(tmp_path, monkeypatch, measured, median):
    """A written einvp_1 at CORNER, its disable check run against measured {(edge, slew): delay} and a kit
    whose tables give the median error."""
    plan = flow.Plan(build=tmp_path / "build", kits=("hd",), cells=("einvp_1",), corners=(CORNER,))
    cells = flow.read_cells(plan)
    path, _ = write(tmp_path, [einvp()])
    outcome = flow.Outcome()
    outcome.libraries.append(("hd", CORNER, path, [einvp()]))
    monkeypatch.setattr(flow.threestate, "run_disable", lambda run, folder: dict(measured))
    slews = grid().slews
    # the error is taken against the kit, so a kit value of d / (1 - median) gives that median
    shipped = {edge: (slews, [1e-15], [[row[0] / (1 - median)] for row in DISABLE[edge]]) for edge in DISABLE}
    monkeypatch.setattr(flow.kit, "shipped_disable", lambda kit_name, corner, cell: shipped)
    (plan.build / "runs").mkdir(parents=True)
    return plan, cells, outcome


def test_disable_table_that_misses_the_separate_run_is_left_out(tmp_path, monkeypatch):
    # 13 ps against 10 ps misses by 3 ps; the fall edge meets its run exactly
    measured = {("rise", 1e-10): 10e-12, ("fall", 1e-10): 96e-12}
    plan, cells, outcome = disable_library(tmp_path, monkeypatch, measured, 0.0)
    assert flow.disable_checks(plan, cells, {("hd", "einvp_1"): Path("einvp_1.sp")}, outcome)
    (reason,) = outcome.disable_missed.values()
    assert list(outcome.disable_missed) == [("hd", "einvp_1", CORNER.name)]
    assert "the separate run by 3.00 ps at rise 100 ps (13.00 ps written, 10.00 ps run" in reason
    assert outcome.failures == []


def test_disable_table_that_meets_both_checks_stays(tmp_path, monkeypatch):
    measured = {("rise", 1e-10): 13.5e-12, ("fall", 1e-10): 96e-12}
    plan, cells, outcome = disable_library(tmp_path, monkeypatch, measured, 0.0)
    assert not flow.disable_checks(plan, cells, {("hd", "einvp_1"): Path("einvp_1.sp")}, outcome)
    assert outcome.disable_missed == {}
    assert [row[:4] for row in outcome.disable_rows] == [("hd", CORNER.name, "einvp_1", "fall"),
                                                          ("hd", CORNER.name, "einvp_1", "rise"),
                                                          ("hd", CORNER.name, "einvp_1", "kit")]


@pytest.mark.parametrize("median, missed", [(0.249, False), (0.251, True)])
def test_disable_table_against_the_kit_median(tmp_path, monkeypatch, median, missed):
    measured = {("rise", 1e-10): 13e-12, ("fall", 1e-10): 96e-12}
    plan, cells, outcome = disable_library(tmp_path, monkeypatch, measured, median)
    assert CORNER.name == kit.REFERENCE_CORNER
    assert flow.disable_checks(plan, cells, {("hd", "einvp_1"): Path("einvp_1.sp")}, outcome) is missed
    if missed:
        assert "the kit's tables by a median of" in outcome.disable_missed["hd", "einvp_1", CORNER.name]


def test_disable_run_that_fails_fails_the_run(tmp_path, monkeypatch):
    plan, cells, outcome = disable_library(tmp_path, monkeypatch, {}, 0.0)
    assert not flow.disable_checks(plan, cells, {("hd", "einvp_1"): Path("einvp_1.sp")}, outcome)
    assert outcome.failures == ["disable check hd tt_025C_1v80 einvp_1: no disable transient to compare"]


def test_cell_whose_disable_table_missed_is_left_out_and_listed(unmapped):
    plan, cells, outcome, path, partial = unmapped
    outcome.disable_missed["hd", "nor2_1", CORNER.name] = "the separate run by 3.00 ps"
    plan.left_out = frozenset({("hd", "nor2_1", CORNER.name)})
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    assert outcome.failures == []
    assert outcome.listed == [f"hd {CORNER.name} nor2_1: left out and listed, its three_state_disable table "
                              f"misses the separate run by 3.00 ps"]
    assert cell_names(path) == ["sky130_fd_sc_hd__inv_1"]

    # unlisted, the same miss fails the run
    plan.left_out = frozenset()
    outcome.listed, outcome.libraries = [], []
    flow.write_libraries(plan, cells, outcome, PROVENANCE)
    assert outcome.failures == [f"hd {CORNER.name} nor2_1: left out, its three_state_disable table misses the "
                                f"separate run by 3.00 ps"]


def test_libraries_written_again_report_each_left_out_cell_once(unmapped, monkeypatch):
    plan, cells, outcome, path, partial = unmapped
    plan.left_out = frozenset({("hd", "nor2_1", CORNER.name), ("hd", "inv_1", "tt_100C_1v80")})
    del outcome.timing["hd", "inv_1", "tt"]

    def missed(plan, cells, paths, outcome):
        outcome.failures.append("disable check: a failure of its own")
        outcome.disable_missed["hd", "nor2_1", CORNER.name] = "the separate run by 3.00 ps"
        return True

    monkeypatch.setattr(flow, "disable_checks", missed)
    flow.write_checked(plan, cells, {}, outcome, PROVENANCE)
    # inv_1 is left out unlisted in both writings and named once; nor2_1 is listed after the second
    assert outcome.failures == ["disable check: a failure of its own",
                                f"hd {CORNER.name} inv_1: left out, its session gave no tables"]
    assert outcome.listed == [f"hd {CORNER.name} nor2_1: left out and listed, its three_state_disable table "
                              f"misses the separate run by 3.00 ps"]
    assert len(outcome.libraries) == 1


def test_separate_run_miss_stands_when_the_kit_table_cannot_be_read(tmp_path, monkeypatch):
    measured = {("rise", 1e-10): 10e-12, ("fall", 1e-10): 96e-12}
    plan, cells, outcome = disable_library(tmp_path, monkeypatch, measured, 0.0)

    def unread(kit_name, corner, cell):
        raise kit.KitError("no cell sky130_fd_sc_hd__einvp_1")

    monkeypatch.setattr(flow.kit, "shipped_disable", unread)
    assert flow.disable_checks(plan, cells, {("hd", "einvp_1"): Path("einvp_1.sp")}, outcome)
    assert "the separate run by 3.00 ps" in outcome.disable_missed["hd", "einvp_1", CORNER.name]
    assert outcome.failures == ["kit disable tables hd tt_025C_1v80 einvp_1: no cell sky130_fd_sc_hd__einvp_1"]


def test_decks_of_a_disable_miss_stay_for_reading(tmp_path, monkeypatch):
    measured = {("rise", 1e-10): 10e-12, ("fall", 1e-10): 96e-12}
    plan, cells, outcome = disable_library(tmp_path, monkeypatch, measured, 0.0)
    real = flow.threestate.run_disable

    def writes(run, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "deck.sp").write_text("* disable deck\n")
        return real(run, folder)

    monkeypatch.setattr(flow.threestate, "run_disable", writes)
    assert flow.disable_checks(plan, cells, {("hd", "einvp_1"): Path("einvp_1.sp")}, outcome)
    assert [path.name for path in (plan.build / "runs").glob("disable-*/r0/deck.sp")] == ["deck.sp"]

    # a pass leaves nothing behind
    plan, cells, outcome = disable_library(tmp_path / "again", monkeypatch, {("rise", 1e-10): 13e-12,
                                                                             ("fall", 1e-10): 96e-12}, 0.0)
    real = flow.threestate.run_disable
    monkeypatch.setattr(flow.threestate, "run_disable", writes)
    assert not flow.disable_checks(plan, cells, {("hd", "einvp_1"): Path("einvp_1.sp")}, outcome)
    assert list((plan.build / "runs").glob("disable-*")) == []
