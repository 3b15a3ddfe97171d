import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ogleak import kit, measure, netlist, spice, timing
from ogleak.timing import ArcFailure, Case, Grid, Measured, TimingError

DECK = Path(__file__).parent / "cases" / "timing" / "three_state.sp"
HOLDS = {"A": "vhold_a", "TE": "vhold_te", "Z": "vhold_z"}
HOLD_NODES = {"A": "hold_A", "TE": "hold_TE", "Z": "hold_Z"}
PRESET = ("vpreset", "vrelease")
ENABLE, DISABLE, HOLD = timing.ENABLE, timing.DISABLE, timing.HOLD
SLEWS = timing.geometric(*timing.SLEW_RANGE, timing.GRID_POINTS)
LOADS = timing.geometric(timing.LIGHTEST_LOAD, 100e-15, timing.GRID_POINTS)


def device(polarity, drain, gate, source):
    return SimpleNamespace(polarity=polarity, drain=drain, gate=gate, source=source)


# Z = !A while TE_B is low
ACTIVE_LOW = SimpleNamespace(name="made_up_einvn", inputs=("A", "TE_B"), outputs=("Z",), devices=[
    device("p", "te", "TE_B", "VPWR"), device("n", "te", "TE_B", "VGND"),
    device("p", "up", "TE_B", "VPWR"), device("p", "Z", "A", "up"),
    device("n", "Z", "A", "down"), device("n", "down", "te", "VGND")])


def exactly(value):
    return pytest.approx(value, rel=1e-9, abs=0)


@pytest.fixture(scope="module")
def hd_thresholds():
    return timing.Thresholds.from_header(kit.read_header("hd"))


@pytest.fixture(scope="module")
def einvp():
    return netlist.read_cdl(kit.cdl_path("hd"), kit.full_name("hd", "einvp_1"))


# cases and senses

@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
def test_einvp_cases_edges_kinds_and_senses(kit_name):
    cell = netlist.read_cdl(kit.cdl_path(kit_name), kit.full_name(kit_name, "einvp_1"))
    found = [(case.pin, case.edge, case.side, case.output_edge, case.kind, timing.sense(case))
             for case in timing.cases(cell)]
    assert found == [
        ("A", "rise", (("TE", 1),), "fall", "combinational", "negative_unate"),
        ("A", "fall", (("TE", 1),), "rise", "combinational", "negative_unate"),
        ("TE", "rise", (("A", 0),), "rise", ENABLE, "positive_unate"),
        ("TE", "fall", (("A", 0),), "fall", DISABLE, "negative_unate"),
        ("TE", "rise", (("A", 1),), "fall", ENABLE, "positive_unate"),
        ("TE", "fall", (("A", 1),), "rise", DISABLE, "negative_unate")]
    assert sorted(timing.group(timing.cases(cell))) == sorted([
        ("A", "Z", "negative_unate", "fall", "combinational"), ("A", "Z", "negative_unate", "rise", "combinational"),
        ("TE", "Z", "positive_unate", "rise", ENABLE), ("TE", "Z", "positive_unate", "fall", ENABLE),
        ("TE", "Z", "negative_unate", "fall", DISABLE), ("TE", "Z", "negative_unate", "rise", DISABLE)])


def test_active_low_enable_gives_the_opposite_edges():
    found = [(case.pin, case.edge, case.side, case.output_edge, case.kind, timing.sense(case))
             for case in timing.cases(ACTIVE_LOW) if case.pin == "TE_B"]
    assert found == [
        ("TE_B", "rise", (("A", 0),), "fall", DISABLE, "positive_unate"),
        ("TE_B", "fall", (("A", 0),), "rise", ENABLE, "negative_unate"),
        ("TE_B", "rise", (("A", 1),), "rise", DISABLE, "positive_unate"),
        ("TE_B", "fall", (("A", 1),), "fall", ENABLE, "negative_unate")]
    # A moves Z only while TE_B is low, and no A edge is a three-state case
    assert {(case.side, case.kind) for case in timing.cases(ACTIVE_LOW) if case.pin == "A"} == {
        ((("TE_B", 0),), "combinational")}


@pytest.mark.parametrize("short", [name for name in kit.SHIPPED_CELLS if name != "einvp_1"])
def test_cells_without_a_three_state_output_keep_their_cases(short):
    cell = netlist.read_cdl(kit.cdl_path("hd"), kit.full_name("hd", short))
    found = timing.cases(cell)
    assert found and {case.kind for case in found} == {"combinational"}
    assert all(case.name == f"{case.pin} {case.edge} to {case.output} {case.output_edge}"
               + (" (" + " ".join(f"{pin}={level}" for pin, level in case.side) + ")" if case.side else "")
               for case in found)
    assert timing.hold_cases(cell) == []


def test_hold_cases_are_both_edges_at_every_floating_state(einvp):
    assert [(case.pin, case.edge, case.side, case.kind) for case in timing.hold_cases(einvp)] == [
        ("Z", "rise", (("A", 0), ("TE", 0)), HOLD), ("Z", "fall", (("A", 0), ("TE", 0)), HOLD),
        ("Z", "rise", (("A", 1), ("TE", 0)), HOLD), ("Z", "fall", (("A", 1), ("TE", 0)), HOLD)]
    assert timing.hold_cases(SimpleNamespace(name="inv", inputs=("A",), outputs=("Y",), devices=[
        device("p", "Y", "A", "VPWR"), device("n", "Y", "A", "VGND")])) == []


# commands

def line(lines, start):
    found = [text for text in lines if text.startswith(start)]
    assert len(found) == 1, (start, lines)
    return found[0]


def three_state_commands(case, thresholds, load=5e-15, **names):
    transient = timing.Transient(case, 1.8, 25, 100e-12, load, 1e-9, 1e-12)
    names = {"holds": HOLDS, "hold_nodes": HOLD_NODES, "preset": PRESET, **names}
    return timing.commands(transient, thresholds, {"A": "va", "TE": "vte"}, ("A", "TE"), "Z", **names)


def test_enable_commands_preset_the_other_rail_and_release_it(hd_thresholds):
    lines = three_state_commands(Case("TE", "rise", (("A", 1),), "Z", "fall", ENABLE), hd_thresholds)
    # hd: the full ramp of 100 ps is 166.667 ps, released from 5% to 10% of it
    assert lines[:5] == ["alter @vte[pwl] = [ 0 0 1.66667e-10 1.8 ]", "alter @va[pwl] = [ 0 1.8 1 1.8 ]",
                         "alter @vpreset[pwl] = [ 0 1.8 1 1.8 ]",
                         "alter @vrelease[pwl] = [ 0 1 8.33333e-12 1 1.66667e-11 0 ]", "alter c_load = 5e-15"]
    assert line(lines, "meas tran delay") == "meas tran delay trig v(TE) val=0.9 rise=1 targ v(Z) val=0.9 fall=1"
    assert line(lines, "meas tran charge") == "meas tran charge integ i(vte) from=0 to=1.66666666667e-10"
    assert line(lines, "meas tran start") == "meas tran start find v(Z) at=1.66666666667e-11"
    assert line(lines, "print") == "print delay transition charge start reached"
    assert lines[-2:] == ["alter @vrelease[pwl] = [ 0 0 1 0 ]", "destroy all"]
    rising = three_state_commands(Case("TE", "rise", (("A", 0),), "Z", "rise", ENABLE), hd_thresholds)
    assert line(rising, "alter @vpreset[pwl]") == "alter @vpreset[pwl] = [ 0 0 1 0 ]"


def test_disable_commands_run_on_the_hold_instance_without_a_load(hd_thresholds):
    lines = three_state_commands(Case("TE", "fall", (("A", 0),), "Z", "fall", DISABLE), hd_thresholds, load=0.0)
    assert lines[:3] == ["alter @vhold_a[pwl] = [ 0 0 1 0 ]", "alter @vhold_te[pwl] = [ 0 1.8 1.66667e-10 0 ]",
                         "alter @vhold_z[pwl] = [ 0 0.9 1 0.9 ]"]
    assert not [text for text in lines if "c_load" in text or "vpreset" in text or re.search(r"@v(a|te)\[", text)]
    assert line(lines, "let drive") == "let drive = abs(vhold_z#branch)"
    assert line(lines, "let enabled") == "let enabled = vhold_z#branch[0]"
    assert line(lines, "let ending") == "let ending = 0.1 * abs(enabled)"
    assert line(lines, "meas tran delay") == (
        "meas tran delay trig v(hold_TE) val=0.9 fall=1 targ drive val=$&ending fall=1")
    assert line(lines, "meas tran charge") == "meas tran charge integ i(vhold_te) from=0 to=1.66666666667e-10"
    assert line(lines, "print") == "print delay transition charge enabled reached"


def test_hold_commands_ramp_the_held_output(hd_thresholds):
    lines = three_state_commands(Case("Z", "fall", (("A", 1), ("TE", 0)), "Z", "fall", HOLD), hd_thresholds, load=0.0)
    assert lines[:3] == ["alter @vhold_a[pwl] = [ 0 1.8 1 1.8 ]", "alter @vhold_te[pwl] = [ 0 0 1 0 ]",
                         "alter @vhold_z[pwl] = [ 0 1.8 1.66667e-10 0 ]"]
    assert line(lines, "meas tran charge") == "meas tran charge integ i(vhold_z) from=0 to=1.66666666667e-10"
    assert line(lines, "print") == "print charge reached"


@pytest.mark.parametrize("kind, missing, message", [
    (ENABLE, {"preset": None}, "preset sources"),
    (DISABLE, {"holds": None}, "hold instance"),
    (HOLD, {"hold_nodes": None}, "hold instance"),
    ("three_state_bogus", {}, "no template")])
def test_commands_without_the_names_they_need_fail(hd_thresholds, kind, missing, message):
    with pytest.raises(TimingError, match=message):
        three_state_commands(Case("TE", "rise", (("A", 0),), "Z", "rise", kind), hd_thresholds, **missing)


# judging the printed values

def transient_of(case, vdd=1.8):
    return timing.Transient(case, vdd, 25, 100e-12, 0.0, 1e-9, 1e-12)


ENABLE_FALL = Case("TE", "rise", (("A", 1),), "Z", "fall", ENABLE)
ENABLE_RISE = Case("TE", "rise", (("A", 0),), "Z", "rise", ENABLE)


@pytest.mark.parametrize("case, start, passes", [
    (ENABLE_RISE, 0.1799, True), (ENABLE_RISE, 0.1801, False), (ENABLE_RISE, -0.1801, False),
    (ENABLE_FALL, 1.6201, True), (ENABLE_FALL, 1.6199, False), (ENABLE_FALL, 1.9801, False),
    (ENABLE_RISE, 1.8, False), (ENABLE_FALL, 0.0, False), (ENABLE_RISE, float("nan"), False)])
def test_enable_that_starts_at_the_wrong_rail_fails(case, start, passes):
    values = {"delay": 2e-11, "transition": 3e-11, "charge": -1e-15, "start": start, "reached": 1e-9}
    if passes:
        assert timing.judge(transient_of(case), values) == Measured(2e-11, 3e-11, -1e-15)
    else:
        with pytest.raises(ArcFailure, match="starts at the wrong rail"):
            timing.judge(transient_of(case), values)


@pytest.mark.parametrize("output_edge, enabled, passes", [
    ("fall", 6.40e-05, True), ("fall", -1.49e-04, False), ("fall", 0.0, False),
    ("rise", -1.49e-04, True), ("rise", 6.40e-05, False), ("rise", 0.0, False)])
def test_disable_whose_enabled_current_has_the_other_sign_fails(output_edge, enabled, passes):
    case = Case("TE", "fall", (("A", 0 if output_edge == "fall" else 1),), "Z", output_edge, DISABLE)
    values = {"delay": 7.4e-11, "transition": 5e-11, "charge": 1e-15, "enabled": enabled, "reached": 1e-9}
    if passes:
        assert timing.judge(transient_of(case), values) == Measured(7.4e-11, 5e-11, 1e-15)
    else:
        with pytest.raises(ArcFailure, match="does not have the sign"):
            timing.judge(transient_of(case), values)


# parse_edge by the template's names

DISABLE_CASE = Case("TE", "fall", (("A", 0),), "Z", "fall", DISABLE)
DISABLE_NAMES = timing.TEMPLATES[DISABLE][1]
DISABLE_PRINTED = ["delay = 7.42e-11", "transition = 5.1e-11", "charge = 3.6e-15", "enabled = 6.4e-05",
                   "reached = 1e-09"]


@pytest.mark.parametrize("printed, message", [
    (DISABLE_PRINTED[:3] + DISABLE_PRINTED[4:], "no enabled line"),
    (DISABLE_PRINTED[:3] + ["enabled = 6.4x-05"] + DISABLE_PRINTED[4:], "garbled value"),
    (["delay = 7.42e-11", "transition = 5.1e-11"] + DISABLE_PRINTED[3:], "no charge line"),
], ids=["missing-enabled", "garbled-enabled", "missing-charge"])
def test_parse_edge_reads_the_names_of_the_disable_template(printed, message):
    assert measure.parse_edge(DISABLE_PRINTED, (), (1e-9, 1e-12), DISABLE_NAMES)["enabled"] == 6.4e-05
    with pytest.raises(measure.MeasureError, match=message):
        measure.parse_edge(printed, (), (1e-9, 1e-12), DISABLE_NAMES)


def test_parse_edge_without_reached_among_its_names_fails():
    with pytest.raises(measure.MeasureError, match="leave out reached"):
        measure.parse_edge(DISABLE_PRINTED, (), (1e-9, 1e-12), ("delay", "charge"))


def test_missing_line_fails_that_arc_alone(hd_thresholds):
    other = Case("TE", "fall", (("A", 1),), "Z", "rise", DISABLE)

    def run(transient):
        printed = DISABLE_PRINTED[:4] if transient.case == DISABLE_CASE else [
            "delay = 1.5e-11", "transition = 2e-11", "charge = 3.6e-15"]
        printed = printed + [f"reached = {transient.stop!r}"]
        values = measure.parse_edge(printed, (), (transient.stop, transient.step), DISABLE_NAMES)
        return timing.judge(transient, values)

    def guarded(transient):
        try:
            return run(transient)
        except measure.MeasureError as error:
            raise ArcFailure(str(error)) from None

    runner = timing.Runner(guarded, hd_thresholds)
    assert runner.measure(DISABLE_CASE, 1.8, 25, 100e-12, 0.0).delay == 7.42e-11
    with pytest.raises(ArcFailure) as failure:
        runner.measure(other, 1.8, 25, 100e-12, 0.0)
    assert other.name in str(failure.value) and "no enabled line" in str(failure.value)
    assert runner.measure(DISABLE_CASE, 1.8, 25, 200e-12, 0.0).delay == 7.42e-11
    assert list(runner.failed) == [(other, 1.8, 25, 100e-12, 0.0)]


# disable tables, one delay per slew

def test_interpolation_of_a_disable_table_in_slew():
    index, values = [1.0, 2.0, 4.0, 8.0], [[1.0], [3.0], [2.0], [10.0]]
    assert timing.interpolate_slew(index, values, 1.5) == exactly(2.0)
    assert timing.interpolate_slew(index, values, 3.0) == exactly(2.5)
    # last interval
    assert timing.interpolate_slew(index, values, 6.0) == exactly(6.0)
    assert timing.interpolate_slew(index, values, 7.9) == exactly(2.0 + 8.0 * 3.9 / 4.0)
    for x, value in zip(index, values):
        assert timing.interpolate_slew(index, values, x) == exactly(value[0])
    for x in (0.999, 8.001):
        with pytest.raises(TimingError, match="outside the index"):
            timing.interpolate_slew(index, values, x)


def surface(slew, load):
    return 10e-12 + 0.4 * slew + 3e3 * load + 2e12 * slew * load


def einvp_run(disable_delay, charges=None, calls=None):
    """Bilinear combinational and enable surfaces, a disable delay of the slew alone, and charges
    by (kind, edge, side) where given."""
    def run(transient):
        case = transient.case
        if calls is not None:
            calls.append(transient)
        assert (transient.load == 0.0) == (case.kind in timing.ON_HOLD), case.name
        charge = (charges or {}).get((case.kind, case.edge, case.side))
        if charge is None:
            charge = -1e-15 if case.edge == "rise" else 1e-15
        if case.kind == DISABLE:
            return Measured(disable_delay(transient.slew), 40e-12, charge)
        return Measured(surface(transient.slew, transient.load), surface(transient.slew, transient.load), charge)
    return run


def curve_for(share):
    """Slew curvature whose last interval misses by share times the 2 ps allowance at its centre."""
    return share * timing.ERROR_ABSOLUTE * 4 / (SLEWS[-1] - SLEWS[-2]) ** 2


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_disable_error_between_slews_just_inside_or_past(einvp, share, hd_thresholds):
    curve = curve_for(share)
    runner = timing.Runner(einvp_run(lambda slew: 5e-12 + curve * slew ** 2), hd_thresholds)
    grouped = timing.group(timing.cases(einvp))
    tables, errors = timing.between_errors(runner, grouped, 1.8, 25, Grid(SLEWS, LOADS))
    disable = [table for table in tables if table.kind == DISABLE]
    assert len(disable) == 2 and all(table.transition == [] for table in disable)
    assert disable[0].delay == [[exactly(5e-12 + curve * slew ** 2)] for slew in SLEWS]
    middle = (SLEWS[-1] + SLEWS[-2]) / 2
    assert timing.allowance(5e-12 + curve * middle ** 2) == timing.ERROR_ABSOLUTE
    worst = max(errors.values())
    assert worst[0] == pytest.approx(share, rel=1e-6) and "three_state_disable delay" in worst[1]
    # every load interval of the last slew interval carries the same disable error
    assert {errors[len(SLEWS) - 2, j][0] for j in range(len(LOADS) - 1)} == {worst[0]}
    grid, _ = timing.refine(runner, grouped, 1.8, 25, Grid(SLEWS, LOADS))
    assert grid.loads == LOADS
    assert grid.slews == (SLEWS if share < 1 else SLEWS[:-1] + [float(f"{middle:.4g}"), SLEWS[-1]])


def test_characterise_einvp_writes_disable_tables_per_slew(einvp, hd_thresholds):
    calls = []
    delay = lambda slew: 60e-12 + 0.1 * slew
    result = timing.characterise(einvp, [(1.8, 25)], einvp_run(delay, calls=calls), hd_thresholds,
                                 pins_only=[(1.6, 100)])
    assert result.failures == []
    tables = {(table.pin, table.edge, table.kind): table for table in result.corners[0].tables}
    assert set(tables) == {("A", "rise", "combinational"), ("A", "fall", "combinational"),
                           ("TE", "rise", ENABLE), ("TE", "fall", ENABLE), ("TE", "rise", DISABLE),
                           ("TE", "fall", DISABLE)}
    for edge, side in (("fall", (("A", 0),)), ("rise", (("A", 1),))):
        table = tables["TE", edge, DISABLE]
        assert table.sense == "negative_unate" and table.transition == []
        assert table.delay == [[exactly(delay(slew))] for slew in result.grid.slews]
        assert table.cases == [Case("TE", "fall", side, "Z", edge, DISABLE).name]
    assert {tables["TE", edge, ENABLE].sense for edge in ("rise", "fall")} == {"positive_unate"}
    # one disable transient per slew and side state, grid slews and interval centres alike, never at a load
    disable_points = [(transient.vdd, transient.case.side, transient.slew, transient.load) for transient in calls
                      if transient.case.kind == DISABLE]
    assert len(set(disable_points)) == len(disable_points)
    assert {load for *_, load in disable_points} == {0.0}
    assert {(side, slew) for vdd, side, slew, _ in disable_points if vdd == 1.8} >= {
        (side, slew) for side in ((("A", 0),), (("A", 1),)) for slew in result.grid.slews}
    # the probe loads choose the grid from the combinational and enable cases alone
    assert not [transient for transient in calls if transient.case.kind in timing.ON_HOLD and transient.load]
    assert [corner.capacitance.keys() for corner in result.corners] == [{"A", "TE", "Z"}] * 2


@pytest.mark.parametrize("heavier", [0, 1])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_three_state_capacitance_is_the_largest_over_a(einvp, hd_thresholds, heavier, order):
    """TE rise from the enables, TE fall from the disables and Z from the holds, each the larger over A."""
    charges = {}
    for level in (0, 1):
        heavy = level == heavier
        charges[ENABLE, "rise", (("A", level),)] = -(3.0e-15 if heavy else 2.0e-15)
        charges[DISABLE, "fall", (("A", level),)] = 2.5e-15 if not heavy else 1.5e-15
        charges[HOLD, "rise", (("A", level), ("TE", 0))] = -(4.1e-15 if heavy else 3.8e-15)
        charges[HOLD, "fall", (("A", level), ("TE", 0))] = 3.6e-15 if not heavy else 3.3e-15
    every = timing.cases(einvp) + timing.hold_cases(einvp)
    if order == "reversed":
        every.reverse()
    runner = timing.Runner(einvp_run(lambda slew: 60e-12, charges), hd_thresholds)
    found = timing.capacitance(runner, every, 1.8, 25, timing.LIGHTEST_LOAD)
    assert found["TE"] == {"rise": exactly(3.0e-15 / 1.8), "fall": exactly(2.5e-15 / 1.8)}
    assert found["Z"] == {"rise": exactly(4.1e-15 / 1.8), "fall": exactly(3.6e-15 / 1.8)}
    assert found["A"] == {"rise": exactly(1e-15 / 1.8), "fall": exactly(1e-15 / 1.8)}


def test_runner_sizes_a_transient_without_a_load_from_its_nearest_slew(hd_thresholds):
    calls = []
    runner = timing.Runner(einvp_run(lambda slew: 80e-12, calls=calls), hd_thresholds)
    runner.measure(DISABLE_CASE, 1.8, 25, 100e-12, 0.0)
    runner.measure(DISABLE_CASE, 1.8, 25, 200e-12, 0.0)
    longer = hd_thresholds.ramp(200e-12, "fall") - hd_thresholds.ramp(100e-12, "fall")
    edge = 40e-12 / 0.6
    assert calls[1].stop == pytest.approx(hd_thresholds.ramp(200e-12, "fall") + timing.TAIL * (80e-12 + longer + edge)
                                          + timing.TAIL_MARGIN, rel=1e-3)


def test_kind_survives_the_cache_and_an_older_entry_is_combinational():
    disable = timing.Table("TE", "Z", "fall", "negative_unate", [[7e-11], [8e-11]], [], ["name"], DISABLE)
    plain = timing.Table("A", "Z", "rise", "negative_unate", [[1e-11]], [[2e-11]], ["other"])
    cell_timing = timing.CellTiming(Grid([1e-11, 2e-11], [1e-15]), [timing.CornerTiming(1.8, 25.0, [disable, plain])],
                                    [], 4, 0)
    body = cell_timing.to_json()
    again = timing.CellTiming.from_json(body)
    assert again.corners[0].tables == [disable, plain]
    body["corners"][0]["tables"] = [entry[:7] for entry in body["corners"][0]["tables"]]
    assert [table.kind for table in timing.CellTiming.from_json(body).corners[0].tables] == ["combinational"] * 2


# transients in ngspice on the made-up cell of tests/cases/timing

T1, T2 = 100e-12, 200e-12
# the deck's made-up cell is behavioural; these switches give the runner its logic, Z = !A while TE is high
MADE_UP = SimpleNamespace(name="made_up_einvp", inputs=("A", "TE"), outputs=("Z",), devices=[
    device("p", "teb", "TE", "VPWR"), device("n", "teb", "TE", "VGND"),
    device("p", "up", "teb", "VPWR"), device("p", "Z", "A", "up"),
    device("n", "Z", "A", "down"), device("n", "down", "TE", "VGND")])


def made_up_pipe(folder, pull=1e12, drive=0.0, share=0.0):
    pipe = spice.Pipe(folder)
    text = DECK.read_text().replace("@PULL@", f"{pull:g}").replace("@DRIVE@", f"{drive:g}")
    (Path(folder) / "deck.sp").write_text(text.replace("@SHARE@", f"{share:g}"))
    loaded = pipe.send(["source deck.sp"])
    assert not [text for text in loaded if measure.FAILURE.search(text)], loaded
    return pipe


def made_up_runner(pipe, thresholds):
    return spice._edge_runner(pipe, SimpleNamespace(cell=MADE_UP, held="Z", thresholds=thresholds))


def disable_transient(side, slew=100e-12):
    case = Case("TE", "fall", (("A", side),), "Z", "fall" if side == 0 else "rise", DISABLE)
    return timing.Transient(case, 1.8, 25.0, slew, 0.0, 400e-12, 0.5e-12)


def test_disable_delay_ends_at_a_tenth_of_the_enabled_current(tmp_path, hd_thresholds):
    """A driver current of 64 uA that falls from T1 to 0.099 of itself at T2, against one that stops at 0.101."""
    pipe = made_up_pipe(tmp_path / "inside", drive=64e-6, share=0.099)
    try:
        measured = made_up_runner(pipe, hd_thresholds)(disable_transient(0))
    finally:
        pipe.close()
    ramp = hd_thresholds.ramp(100e-12, "fall")
    crossing = T1 + (T2 - T1) * (1 - timing.DISABLED_SHARE) / (1 - 0.099)
    assert measured.delay == pytest.approx(crossing - ramp * (1 - hd_thresholds.input_fall), rel=1e-5)
    assert measured.transition == pytest.approx((T2 - T1) * (1 - 2 * timing.DISABLED_SHARE) / (1 - 0.099), rel=1e-5)
    # 2 fF on TE, which falls by 1.8 V
    assert measured.charge == pytest.approx(2e-15 * 1.8, rel=1e-3)

    pipe = made_up_pipe(tmp_path / "past", drive=64e-6, share=0.101)
    try:
        runner = timing.Runner(made_up_runner(pipe, hd_thresholds), hd_thresholds)
        with pytest.raises(ArcFailure) as failure:
            runner.measure(disable_transient(0).case, 1.8, 25.0, 100e-12, 0.0)
    finally:
        pipe.close()
    assert runner.transients == timing.RETRIES + 1
    assert disable_transient(0).case.name in str(failure.value) and "out of interval" in str(failure.value)


@pytest.mark.parametrize("side, drive, passes", [(0, 64e-6, True), (0, -64e-6, False), (1, -64e-6, True),
                                                 (1, 64e-6, False)])
def test_disable_current_of_the_other_sign_fails_in_ngspice(tmp_path, hd_thresholds, side, drive, passes):
    pipe = made_up_pipe(tmp_path / "run", drive=drive, share=0.05)
    try:
        run = made_up_runner(pipe, hd_thresholds)
        if passes:
            assert run(disable_transient(side)).delay > 0
        else:
            with pytest.raises(ArcFailure, match="does not have the sign"):
                run(disable_transient(side))
    finally:
        pipe.close()


def enable_transient(side, load=5e-15):
    case = Case("TE", "rise", (("A", side),), "Z", "rise" if side == 0 else "fall", ENABLE)
    return timing.Transient(case, 1.8, 25.0, 100e-12, load, 600e-12, 0.5e-12)


@pytest.mark.parametrize("pull, passes", [(1e12, True), (100.0, False)])
def test_enable_that_starts_at_the_wrong_rail_fails_in_ngspice(tmp_path, hd_thresholds, pull, passes):
    """Z is read when the preset has let go, so a pull of 100 ohm to ground, which the 1 ohm preset
    overrides while it holds, has drawn Z away from its rail by then and fails the enable."""
    pipe = made_up_pipe(tmp_path / "run", pull=pull)
    try:
        run = made_up_runner(pipe, hd_thresholds)
        if passes:
            run(enable_transient(1))
        else:
            with pytest.raises(ArcFailure, match=r"wrong rail fails: Z starts at 1\.1\d* V"):
                run(enable_transient(1))
    finally:
        pipe.close()


def test_enable_delay_and_the_preset_released_for_the_next_transient(tmp_path, hd_thresholds):
    """Catches a preset left active, which would start the next A edge's Z at the enable's rail."""
    edge = timing.Transient(Case("A", "fall", (("TE", 1),), "Z", "rise"), 1.8, 25.0, 100e-12, 5e-15, 600e-12, 0.5e-12)
    pipe = made_up_pipe(tmp_path / "fresh")
    try:
        alone = made_up_runner(pipe, hd_thresholds)(edge)
    finally:
        pipe.close()
    pipe = made_up_pipe(tmp_path / "after")
    try:
        run = made_up_runner(pipe, hd_thresholds)
        rising = run(enable_transient(0))
        falling = run(enable_transient(1))
        after = run(edge)
    finally:
        pipe.close()
    assert rising.delay > 0 and falling.delay > 0 and rising.transition > 0
    assert after == alone


def test_output_capacitance_with_the_driver_off(tmp_path, hd_thresholds):
    """1.5 fF from Z to ground in the made-up cell, by charge over swing on the hold instance."""
    holds = [Case("Z", edge, (("A", level), ("TE", 0)), "Z", edge, HOLD)
             for level in (0, 1) for edge in ("rise", "fall")]
    pipe = made_up_pipe(tmp_path / "run")
    try:
        runner = timing.Runner(made_up_runner(pipe, hd_thresholds), hd_thresholds)
        found = timing.capacitance(runner, holds, 1.8, 25.0, timing.LIGHTEST_LOAD)
    finally:
        pipe.close()
    assert found == {"Z": {"rise": pytest.approx(1.5e-15, rel=1e-3), "fall": pytest.approx(1.5e-15, rel=1e-3)}}
    assert runner.transients == 4


class RecordingPipe:
    def __init__(self):
        self.sent = []

    def send(self, lines):
        self.sent.append(list(lines))
        return []


@pytest.mark.parametrize("kind, parked, measured", [
    (DISABLE, ["alter @va[pwl] = [ 0 1.8 1 1.8 ]", "alter @vte[pwl] = [ 0 1.8 1 1.8 ]"], "vhold_te"),
    (ENABLE, ["alter @vhold_a[pwl] = [ 0 1.8 1 1.8 ]", "alter @vhold_te[pwl] = [ 0 1.8 1 1.8 ]",
              "alter @vhold_z[pwl] = [ 0 0 1 0 ]"], "vte"),
])
def test_instance_not_measured_waits_with_its_output_driven(hd_thresholds, kind, parked, measured):
    pipe = RecordingPipe()
    run = made_up_runner(pipe, hd_thresholds)
    transient = disable_transient(1) if kind == DISABLE else enable_transient(1)
    with pytest.raises(ArcFailure):
        run(transient)
    (lines,) = pipe.sent
    ramp = next(number for number, text in enumerate(lines) if text.startswith(f"alter @{measured}[pwl]"))
    assert all(text in lines[:ramp] for text in parked)
