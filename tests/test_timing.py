import json
import re
from types import SimpleNamespace

import pytest

from ogleak import kit, measure, netlist, timing
from ogleak.timing import ArcFailure, Grid, Measured, TimingError

PCT = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
       "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
       "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
       "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80}


def thresholds(derate=0.75):
    return timing.Thresholds.from_header(SimpleNamespace(thresholds=dict(PCT), slew_derate_from_library=derate))


def device(polarity, drain, gate, source):
    return SimpleNamespace(polarity=polarity, drain=drain, gate=gate, source=source)


def cell(name, inputs, outputs, devices):
    return SimpleNamespace(name=name, inputs=inputs, outputs=outputs, devices=devices)


INV = cell("inv", ("A",), ("Y",), [device("p", "Y", "A", "VPWR"), device("n", "Y", "A", "VGND")])
NAND2 = cell("nand2", ("A", "B"), ("Y",), [
    device("p", "Y", "A", "VPWR"), device("p", "Y", "B", "VPWR"),
    device("n", "Y", "A", "n1"), device("n", "n1", "B", "VGND")])


def kit_cell(short):
    return netlist.read_cdl(kit.cdl_path("hd"), kit.full_name("hd", short))


def linear_transition(slew, load):
    return 20e-12 + 0.5 * slew + 1e3 * load


def fake(delay, transition=linear_transition, calls=None):
    """A run whose delay and transition follow analytic surfaces of (slew, load)."""
    def run(transient):
        if calls is not None:
            calls.append(transient)
        charge = -1e-15 if transient.case.edge == "rise" else 1e-15
        return Measured(delay(transient.slew, transient.load), transition(transient.slew, transient.load), charge)
    return run


# cases and senses

def test_inverter_cases():
    found = timing.cases(INV)
    assert [(c.pin, c.edge, c.output, c.output_edge, c.side) for c in found] == [
        ("A", "rise", "Y", "fall", ()), ("A", "fall", "Y", "rise", ())]
    assert {key[2] for key in timing.group(found)} == {"negative_unate"}


def test_nand2_side_state_of_a_is_b_high():
    found = [case for case in timing.cases(NAND2) if case.pin == "A"]
    assert {case.side for case in found} == {(("B", 1),)}
    assert {(case.edge, case.output_edge) for case in found} == {("rise", "fall"), ("fall", "rise")}
    assert found[0].name == "A rise to Y fall (B=1)"


def test_mux_select_gives_both_senses():
    found = timing.cases(kit_cell("mux2i_1"))
    select = [case for case in found if case.pin == "S"]
    rising = {case.side: case.output_edge for case in select if case.edge == "rise"}
    assert rising == {(("A0", 0), ("A1", 1)): "fall", (("A0", 1), ("A1", 0)): "rise"}
    grouped = timing.group(found)
    assert {key: [(case.edge, case.side) for case in members] for key, members in grouped.items()
            if key[0] == "S"} == {
        ("S", "Y", "negative_unate", "fall", "combinational"): [("rise", (("A0", 0), ("A1", 1)))],
        ("S", "Y", "negative_unate", "rise", "combinational"): [("fall", (("A0", 0), ("A1", 1)))],
        ("S", "Y", "positive_unate", "rise", "combinational"): [("rise", (("A0", 1), ("A1", 0)))],
        ("S", "Y", "positive_unate", "fall", "combinational"): [("fall", (("A0", 1), ("A1", 0)))]}
    assert {key[2] for key in grouped if key[0] == "A0"} == {"negative_unate"}


def test_buffer_is_positive_unate():
    found = timing.cases(kit_cell("buf_1"))
    assert {(case.edge, case.output_edge) for case in found} == {("rise", "rise"), ("fall", "fall")}
    assert set(timing.group(found)) == {("A", "X", "positive_unate", "rise", "combinational"),
                                        ("A", "X", "positive_unate", "fall", "combinational")}


# slowest

def test_slowest_picks_larger_delay_in_either_order_and_first_on_tie():
    fast, slow = ("fast", Measured(1e-11, 0, 0)), ("slow", Measured(2e-11, 0, 0))
    assert timing.slowest([fast, slow])[0] == "slow"
    assert timing.slowest([slow, fast])[0] == "slow"
    twin = ("twin", Measured(2e-11, 0, 0))
    assert timing.slowest([slow, twin])[0] == "slow"
    assert timing.slowest([twin, slow])[0] == "twin"
    with pytest.raises(TimingError):
        timing.slowest([])


# thresholds

def test_thresholds_ramp_and_written():
    derated = thresholds(0.75)
    assert derated.lower_rise == 0.2 and derated.upper_fall == 0.8 and derated.input_rise == 0.5
    assert derated.ramp(100e-12, "rise") == pytest.approx(0.75 * 100e-12 / 0.6)
    assert derated.ramp(100e-12, "fall") == pytest.approx(1.25e-10)
    assert derated.written(30e-12) == pytest.approx(40e-12)
    assert thresholds(1.0).ramp(60e-12, "rise") == pytest.approx(100e-12)
    assert thresholds(1.0).written(30e-12) == pytest.approx(30e-12)


# interpolate

INDEX_1, INDEX_2 = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
VALUES = [[1.0, 3.0, 7.0], [2.0, 5.0, 11.0], [6.0, 4.0, 13.0]]


def bilinear(x, y):
    i = 0 if x <= INDEX_1[1] else 1
    j = 0 if y <= INDEX_2[1] else 1
    x1, x2, y1, y2 = INDEX_1[i], INDEX_1[i + 1], INDEX_2[j], INDEX_2[j + 1]
    area = (x2 - x1) * (y2 - y1)
    return (VALUES[i][j] * (x2 - x) * (y2 - y) + VALUES[i + 1][j] * (x - x1) * (y2 - y)
            + VALUES[i][j + 1] * (x2 - x) * (y - y1) + VALUES[i + 1][j + 1] * (x - x1) * (y - y1)) / area


@pytest.mark.parametrize("x, y", [(1.3, 17.0), (3.1, 41.0), (1.7, 44.0), (2.5, 12.0)])
def test_interpolate_off_grid(x, y):
    assert timing.interpolate(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(bilinear(x, y))


def test_interpolate_on_grid_points_and_outside():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert timing.interpolate(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])
    for x, y in ((0.9, 20.0), (4.1, 20.0), (2.0, 9.0), (2.0, 51.0)):
        with pytest.raises(TimingError, match="outside the index"):
            timing.interpolate(INDEX_1, INDEX_2, VALUES, x, y)


# allowance and refinement

SLEWS = timing.geometric(*timing.SLEW_RANGE, timing.GRID_POINTS)
LOADS = timing.geometric(timing.LIGHTEST_LOAD, 100e-15, timing.GRID_POINTS)


def refinement(run):
    return timing.Runner(run, thresholds(1.0)), timing.group(timing.cases(INV))


def test_allowance():
    assert timing.allowance(100e-12) == pytest.approx(5e-12)
    assert timing.allowance(-100e-12) == pytest.approx(5e-12)
    assert timing.allowance(10e-12) == 2e-12
    assert timing.allowance(40e-12) == pytest.approx(2e-12)


def quadratic(base, curve, per_load):
    return lambda slew, load: base + curve * slew ** 2 + per_load * load


def test_centre_errors_of_slew_curvature_are_known():
    base, curve, per_load = 30e-12, 5e7, 200.0
    runner, grouped = refinement(fake(quadratic(base, curve, per_load)))
    _, errors = timing.between_errors(runner, grouped, 1.8, 25, Grid(SLEWS, LOADS))
    assert set(errors) == {(i, j) for i in range(6) for j in range(6)}
    for (i, j), (share, text) in errors.items():
        width, middle = SLEWS[i + 1] - SLEWS[i], (SLEWS[i] + SLEWS[i + 1]) / 2
        actual = base + curve * middle ** 2 + per_load * (LOADS[j] + LOADS[j + 1]) / 2
        assert share == pytest.approx(curve * width ** 2 / 4 / timing.allowance(actual), rel=1e-6)
        assert "delay" in text


def test_refine_adds_slew_points_only_for_slew_curvature():
    runner, grouped = refinement(fake(quadratic(30e-12, 5e7, 200.0)))
    grid, worst = timing.refine(runner, grouped, 1.8, 25, Grid(SLEWS, LOADS))
    assert grid.loads == LOADS
    assert set(SLEWS) < set(grid.slews) and grid.slews == sorted(grid.slews)
    assert worst[0] <= 1


def test_bilinear_surface_needs_no_refinement():
    surface = lambda slew, load: 10e-12 + 0.4 * slew + 3e3 * load + 2e12 * slew * load
    runner, grouped = refinement(fake(surface, transition=surface))
    grid, worst = timing.refine(runner, grouped, 1.8, 25, Grid(SLEWS, LOADS))
    assert (grid.slews, grid.loads) == (SLEWS, LOADS)
    assert worst[0] < 1e-6


def curve_for(share, base, relative):
    """Curvature whose last slew interval misses by share times the allowance at its centre."""
    width, middle = SLEWS[-1] - SLEWS[-2], (SLEWS[-1] + SLEWS[-2]) / 2
    if relative:  # error = share * 5% * (base + curve * middle**2)
        return share * timing.ERROR_RELATIVE * base / (width ** 2 / 4 - share * timing.ERROR_RELATIVE * middle ** 2)
    return share * timing.ERROR_ABSOLUTE * 4 / width ** 2


@pytest.mark.parametrize("share", [0.99, 1.01])
@pytest.mark.parametrize("base, per_load, relative", [(5e-12, 100.0, False), (200e-12, 0.0, True)],
                         ids=["2ps", "5pct"])
def test_error_just_inside_or_past_the_allowance(share, base, per_load, relative):
    curve = curve_for(share, base, relative)
    runner, grouped = refinement(fake(quadratic(base, curve, per_load)))
    _, errors = timing.between_errors(runner, grouped, 1.8, 25, Grid(SLEWS, LOADS))
    worst = max(errors.values())
    assert worst[0] == pytest.approx(share, rel=1e-6)
    middle = (SLEWS[-1] + SLEWS[-2]) / 2
    actual = base + curve * middle ** 2 + per_load * (LOADS[0] + LOADS[1]) / 2
    assert (timing.allowance(actual) > timing.ERROR_ABSOLUTE) == relative
    grid, _ = timing.refine(runner, grouped, 1.8, 25, Grid(SLEWS, LOADS))
    assert grid.loads == LOADS
    if share < 1:
        assert grid.slews == SLEWS
    else:
        assert grid.slews == SLEWS[:-1] + [float(f"{middle:.4g}"), SLEWS[-1]]


def test_refine_that_never_meets_the_bound_fails(monkeypatch):
    rounds = []
    original = timing.between_errors
    monkeypatch.setattr(timing, "between_errors", lambda *args: rounds.append(1) or original(*args))
    step = lambda slew, load: (10e-12 if slew < 3.1416e-10 else 60e-12) + 100.0 * load
    runner, grouped = refinement(fake(step))
    with pytest.raises(ArcFailure, match=r"A to Y (rise|fall) \(negative_unate\) delay at slew \S+ s load \S+ F: table"):
        timing.refine(runner, grouped, 1.8, 25, Grid(SLEWS, LOADS))
    assert len(rounds) == timing.MOST_ROUNDS + 1


# runner

CASE = timing.cases(INV)[0]


def test_runner_retries_with_a_longer_window():
    calls = []

    def run(transient):
        calls.append(transient)
        if len(calls) == 1:
            raise ArcFailure("output did not cross")
        return Measured(20e-12, 30e-12, -1e-15)

    runner = timing.Runner(run, thresholds())
    measured = runner.measure(CASE, 1.8, 25, 100e-12, 20e-15)
    assert measured.transition == pytest.approx(40e-12)
    assert calls[1].stop == pytest.approx(calls[0].stop * timing.RETRY_STRETCH)
    assert (runner.transients, runner.retries) == (2, 1)


def test_runner_gives_up_and_names_the_point():
    calls = []

    def run(transient):
        calls.append(transient)
        raise ArcFailure("no crossing")

    runner = timing.Runner(run, thresholds())
    with pytest.raises(ArcFailure) as failure:
        runner.measure(CASE, 1.8, 25, 100e-12, 20e-15)
    assert len(calls) == timing.RETRIES + 1
    assert runner.retries == timing.RETRIES
    for part in (CASE.name, "slew 1e-10 s", "load 2e-14 F", "no crossing"):
        assert part in str(failure.value)
    with pytest.raises(ArcFailure):
        runner.measure(CASE, 1.8, 25, 100e-12, 20e-15)
    assert len(calls) == timing.RETRIES + 1


def test_step_follows_the_output_edge_not_a_slower_input():
    calls = []

    def run(transient):
        calls.append(transient)
        return Measured(150e-12, 30e-12, -1e-15)

    runner = timing.Runner(run, thresholds(1.0))
    runner.measure(CASE, 1.8, 25, 662e-12, 0.4e-15)
    runner.measure(CASE, 1.8, 25, 1.131e-9, 0.4e-15)
    edge = 30e-12 / 0.6
    assert calls[1].step == pytest.approx(edge / timing.STEPS_PER_EDGE, rel=1e-9, abs=0)
    # the window still grows with the ramp
    assert calls[1].stop > calls[0].stop + (1.131e-9 - 662e-12) / 0.6


def test_runner_measures_a_point_once():
    calls = []
    runner = timing.Runner(fake(lambda slew, load: 20e-12, calls=calls), thresholds())
    first = runner.measure(CASE, 1.8, 25, 100e-12, 20e-15)
    assert runner.measure(CASE, 1.8, 25, 100e-12, 20e-15) is first
    assert len(calls) == 1 and runner.transients == 1
    runner.measure(CASE, 1.8, 25, 200e-12, 20e-15)
    assert len(calls) == 2


def whole_steps(transient):
    count = transient.stop / transient.step
    return abs(count - round(count))


@pytest.mark.parametrize("slew, load", [(8e-12, 0.4e-15), (37e-12, 20e-15), (1.234e-9, 151e-15)])
def test_runner_stop_is_a_whole_number_of_steps(slew, load):
    calls = []

    def run(transient):
        calls.append(transient)
        if len(calls) in (2, 3):
            raise ArcFailure("output did not cross")
        return Measured(47.3e-12, 61.7e-12, -1e-15)

    runner = timing.Runner(run, thresholds())
    runner.measure(CASE, 1.8, 25, 100e-12, 20e-15)
    # the second point is sized from the first, and its window is stretched twice
    runner.measure(CASE, 1.8, 25, slew, load)
    assert len(calls) == 4
    assert [whole_steps(transient) for transient in calls] == pytest.approx([0] * 4, abs=1e-9)


# loads

@pytest.mark.parametrize("top, fails", [(4.1e-15, False), (3.9e-15, True), (-1.5e-15, True)])
def test_top_load_must_lie_above_ten_lightest_loads(top, fails):
    assert 10 * timing.LIGHTEST_LOAD == pytest.approx(4e-15)
    transition = lambda slew, load: timing.TOP_TRANSITION + 1e4 * (load - top)
    runner = timing.Runner(fake(lambda slew, load: 20e-12, transition), thresholds(1.0))
    if fails:
        with pytest.raises(ArcFailure, match=rf"reaches a transition of 1\.5e-09 s at {top:.3g} F"):
            timing.choose_loads(runner, [CASE], 1.8, 25)
    else:
        loads = timing.choose_loads(runner, [CASE], 1.8, 25)
        assert loads[0] == timing.LIGHTEST_LOAD and loads[-1] == pytest.approx(top, rel=1e-3, abs=0)


# characterise

def nand_delay(case, slew, load):
    return 10e-12 + 0.2 * slew + 4e3 * load + 1e12 * slew * load + (2e-12 if case.pin == "B" else 0.0)


def nand_transition(case, slew, load):
    if case.output_edge == "rise":
        return 20e-12 + 0.3 * slew + 8e3 * load
    return 15e-12 + 0.3 * slew + 5e3 * load


def nand_run(fails=lambda transient: False):
    def run(transient):
        if fails(transient):
            raise ArcFailure("no crossing")
        case, slew, load = transient.case, transient.slew, transient.load
        return Measured(nand_delay(case, slew, load), nand_transition(case, slew, load),
                        -3e-15 if case.edge == "rise" else 2.5e-15)
    return run


@pytest.fixture(scope="module")
def nand2():
    return kit_cell("nand2_1")


def test_characterise_nand2(nand2):
    result = timing.characterise(nand2, [(1.8, 25), (1.6, 100)], nand_run(), thresholds(0.75))
    assert result.failures == []
    assert len(result.grid.slews) == 7
    assert result.grid.slews[0] == timing.SLEW_RANGE[0] and result.grid.slews[-1] == timing.SLEW_RANGE[1]
    # the rising output is the weaker: its written transition (20ps + 0.3*100ps + 8e3*load) / 0.75 reaches 1.5ns
    top = (timing.TOP_TRANSITION * 0.75 - 20e-12 - 0.3 * timing.PROBE_SLEW) / 8e3
    assert len(result.grid.loads) == 7
    assert result.grid.loads[0] == timing.LIGHTEST_LOAD
    assert result.grid.loads[-1] == pytest.approx(top, rel=5e-3)
    assert [(corner.vdd, corner.temp) for corner in result.corners] == [(1.8, 25), (1.6, 100)]
    for corner in result.corners:
        assert {(t.pin, t.output, t.sense, t.edge) for t in corner.tables} == {
            (pin, "Y", "negative_unate", edge) for pin in ("A", "B") for edge in ("rise", "fall")}
        for pin in ("A", "B"):
            assert corner.capacitance[pin]["rise"] == pytest.approx(3e-15 / corner.vdd)
            assert corner.capacitance[pin]["fall"] == pytest.approx(2.5e-15 / corner.vdd)
        for table in corner.tables:
            case = next(c for c in timing.cases(nand2) if c.pin == table.pin and c.output_edge == table.edge)
            for i, slew in enumerate(result.grid.slews):
                for j, load in enumerate(result.grid.loads):
                    assert table.delay[i][j] == pytest.approx(nand_delay(case, slew, load))
                    assert table.transition[i][j] == pytest.approx(nand_transition(case, slew, load) / 0.75)
    restored = timing.CellTiming.from_json(json.loads(json.dumps(result.to_json())))
    assert restored == result
    assert restored.to_json() == result.to_json()


def test_characterise_keeps_corners_before_a_failing_one(nand2):
    corners = [(1.8, 25), (1.6, 100)]
    good = timing.characterise(nand2, corners, nand_run(), thresholds(0.75))
    fails = lambda t: t.case.pin == "B" and t.case.edge == "rise" and t.vdd == 1.6
    result = timing.characterise(nand2, corners, nand_run(fails), thresholds(0.75))
    assert [(corner.vdd, corner.temp) for corner in result.corners] == [(1.8, 25)]
    assert result.corners[0] == good.corners[0]
    assert len(result.failures) == 1
    assert result.failures[0].startswith("1.6 V 100 C: B rise to Y fall (A=1) at 1.6 V 100 C")


# mux2i_1

def unate(case):
    return "positive_unate" if case.edge == case.output_edge else "negative_unate"


def mux_values(case, slew, load, slower):
    """Delay and transition of a mux2i_1 case.

    On S the negative_unate side state is slower below a slew of 250 ps and the positive_unate
    one above it, with transitions 150 ps apart. On A0 the side state A1=slower is 20 ps slower
    and the other has the 30 ps longer transition."""
    delay, transition = 40e-12 + 0.2 * slew + 3e3 * load, 60e-12 + 0.2 * slew + 5e3 * load
    if case.pin == "S":
        if unate(case) == "negative_unate":
            return 100e-12 + 0.1 * slew + 2e3 * load, 300e-12 + 0.1 * slew + 5e3 * load
        return 50e-12 + 0.3 * slew + 2e3 * load, 150e-12 + 0.1 * slew + 5e3 * load
    if case.pin == "A0":
        if dict(case.side)["A1"] == slower:
            return delay + 20e-12, transition
        return delay, transition + 30e-12
    return delay, transition


def exactly(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def mux_timing(slower=0):
    mux = kit_cell("mux2i_1")

    def run(transient):
        delay, transition = mux_values(transient.case, transient.slew, transient.load, slower)
        return Measured(delay, transition, -1e-15 if transient.case.edge == "rise" else 1e-15)

    result = timing.characterise(mux, [(1.8, 25)], run, thresholds(1.0))
    assert result.failures == []
    cases = {case.name: case for case in timing.cases(mux)}
    return result, result.corners[0].tables, cases


def test_mux_select_tables_follow_their_own_side_state():
    result, tables, cases = mux_timing()
    falling = {table.sense: table for table in tables if (table.pin, table.edge) == ("S", "fall")}
    assert falling["negative_unate"].delay[0][0] > falling["positive_unate"].delay[0][0]
    assert falling["negative_unate"].delay[-1][0] < falling["positive_unate"].delay[-1][0]
    # both tables are as smooth as their side state, so the grid needs no added point
    assert len(result.grid.slews) == len(result.grid.loads) == timing.GRID_POINTS
    assert result.between[0] < 1e-6
    select = [table for table in tables if table.pin == "S"]
    assert sorted((table.sense, table.edge) for table in select) == [
        ("negative_unate", "fall"), ("negative_unate", "rise"), ("positive_unate", "fall"), ("positive_unate", "rise")]
    for table in select:
        (name,) = table.cases
        case = cases[name]
        assert unate(case) == table.sense and case.output_edge == table.edge
        for i, slew in enumerate(result.grid.slews):
            for j, load in enumerate(result.grid.loads):
                delay, transition = mux_values(case, slew, load, 0)
                assert table.delay[i][j] == exactly(delay)
                assert table.transition[i][j] == exactly(transition)


@pytest.mark.parametrize("slower", [0, 1])
def test_mux_entry_takes_largest_delay_and_largest_transition_apart(slower):
    result, tables, cases = mux_timing(slower)
    for table in (table for table in tables if table.pin == "A0"):
        assert table.sense == "negative_unate" and len(table.cases) == 2
        members = [cases[name] for name in table.cases]
        slow = next(case for case in members if dict(case.side)["A1"] == slower)
        long = next(case for case in members if dict(case.side)["A1"] != slower)
        for i, slew in enumerate(result.grid.slews):
            for j, load in enumerate(result.grid.loads):
                assert table.delay[i][j] == exactly(mux_values(slow, slew, load, slower)[0])
                assert table.transition[i][j] == exactly(mux_values(long, slew, load, slower)[1])
                assert mux_values(long, slew, load, slower)[1] > mux_values(slow, slew, load, slower)[1]


# commands

def line(lines, start):
    found = [text for text in lines if text.startswith(start)]
    assert len(found) == 1, (start, lines)
    return found[0]


def test_commands_inverter_rise():
    transient = timing.Transient(CASE, 1.8, 25, 100e-12, 5e-15, 1e-9, 1e-12)
    lines = timing.commands(transient, thresholds(0.75), {"A": "va"}, ("A",), "Y")
    ramp = re.search(r"\[ (.*) \]", line(lines, "alter @va[pwl]")).group(1).split()
    assert [float(word) for word in ramp] == pytest.approx([0, 0, 1.25e-10, 1.8])
    assert line(lines, "meas tran delay") == "meas tran delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1"
    assert line(lines, "meas tran transition") == (
        "meas tran transition trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1")
    assert line(lines, "alter c_load") == "alter c_load = 5e-15"
    assert line(lines, "tran ") == "tran 1e-12 1e-09 0 1e-12"


def test_commands_inverter_fall_transition_goes_up():
    fall = timing.cases(INV)[1]
    lines = timing.commands(timing.Transient(fall, 1.8, 25, 100e-12, 5e-15, 1e-9, 1e-12),
                            thresholds(0.75), {"A": "va"}, ("A",), "Y")
    assert line(lines, "alter @va[pwl]") == "alter @va[pwl] = [ 0 1.8 1.25e-10 0 ]"
    assert line(lines, "meas tran transition") == (
        "meas tran transition trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1")


def test_commands_hold_side_inputs_flat():
    sources = {"A": "va", "B": "vb"}
    case = timing.cases(NAND2)[0]
    lines = timing.commands(timing.Transient(case, 1.8, 25, 100e-12, 5e-15, 1e-9, 1e-12),
                            thresholds(0.75), sources, ("A", "B"), "Y")
    assert line(lines, "alter @vb[pwl]") == "alter @vb[pwl] = [ 0 1.8 1 1.8 ]"
    low = timing.Case("A", "rise", (("B", 0),), "Y", "fall")
    lines = timing.commands(timing.Transient(low, 1.8, 25, 100e-12, 5e-15, 1e-9, 1e-12),
                            thresholds(0.75), sources, ("A", "B"), "Y")
    assert line(lines, "alter @vb[pwl]") == "alter @vb[pwl] = [ 0 0 1 0 ]"


def test_commands_print_stop_and_step_to_twelve_digits():
    transient = timing.Transient(CASE, 1.8, 25, 100e-12, 5e-15, 5.74552123456789e-10, 1.23456789012345e-13)
    lines = timing.commands(transient, thresholds(0.75), {"A": "va"}, ("A",), "Y")
    assert line(lines, "tran ") == "tran 1.23456789012e-13 5.74552123457e-10 0 1.23456789012e-13"
    # the charge ends with the input ramp, 0.75 times 100 ps over 0.6
    assert line(lines, "meas tran charge") == "meas tran charge integ i(va) from=0 to=1.25e-10"


# parse_edge

STOP, STEP = 1e-9, 1e-12
SENT = timing.commands(timing.Transient(CASE, 1.8, 25, 100e-12, 5e-15, STOP, STEP),
                       thresholds(0.75), {"A": "va"}, ("A",), "Y")
ECHO = [f"ngspice {number} -> {command}" for number, command in enumerate(SENT, 12)]
VALUES_PRINTED = ["delay = 1.2e-11", "transition = 3e-11", "charge = -2e-15", "reached = 1e-09"]

# what ngspice 45 prints in pipe mode when SIGINT reaches it during tran
INTERRUPTED = ["Interrupted once . . .", "doAnalyses: pause requested", "tran simulation interrupted"]


def test_parse_edge_good_block():
    values = measure.parse_edge(ECHO + VALUES_PRINTED, SENT, (STOP, STEP))
    assert values == {"delay": 1.2e-11, "transition": 3e-11, "charge": -2e-15, "reached": 1e-9}


@pytest.mark.parametrize("lines, message", [
    (ECHO + ["delay = 1.2e-11", "charge = -2e-15", "reached = 1e-09"], "no transition line"),
    (ECHO + ["delay = 1.2e-11", "transition = 3e-11", "charge = -2e-15"], "no reached line"),
    (ECHO + ["delay = 1.2x-11", "transition = 3e-11", "charge = -2e-15", "reached = 1e-09"], "garbled value"),
    (ECHO + VALUES_PRINTED[:3] + ["reached = 1e-0x9"], "garbled value"),
    (ECHO + ["Error: measure  delay  when(WHEN) : out of interval"] + VALUES_PRINTED, "out of interval"),
    (ECHO + [" meas tran delay trig v(A) val=0.9 rise=1 failed!"] + VALUES_PRINTED, "failed!"),
    (ECHO + ["Warning from checkvalid: vector delay is not available"] + VALUES_PRINTED, "not available"),
    (ECHO + VALUES_PRINTED + ["delay = 1.2e-11"], "delay is printed twice"),
    (ECHO + VALUES_PRINTED + ["reached = 1e-09"], "reached is printed twice"),
    (ECHO + ["ngspice 30 -> meas tran delay Error: no such vector"] + VALUES_PRINTED, "no such vector"),
    (ECHO + ["delay = nan", "transition = 3e-11", "charge = -2e-15", "reached = 1e-09"], "delay is nan"),
    (ECHO + VALUES_PRINTED[:3] + ["reached = nan"], "reached is nan"),
], ids=["missing", "no-reached", "garbled", "garbled-reached", "out-of-interval", "failed", "not-available", "twice",
        "reached-twice", "unsent-prompt", "nan", "reached-nan"])
def test_parse_edge_failures(lines, message):
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.parse_edge(lines, SENT, (STOP, STEP))


def test_parse_edge_fails_without_a_window():
    with pytest.raises(measure.MeasureError, match="stop time is not known"):
        measure.parse_edge(ECHO + VALUES_PRINTED, SENT)


@pytest.mark.parametrize("line", INTERRUPTED)
def test_each_interruption_line_fails_the_block(line):
    # reached is left at the stop time so that the line alone must fail the block
    with pytest.raises(measure.MeasureError, match=re.escape(line)):
        measure.parse_edge(ECHO + [line] + VALUES_PRINTED, SENT, (STOP, STEP))


def test_interrupted_block_as_ngspice_prints_it_fails():
    # integ then ends at the last point reached without an error of its own
    printed = ["delay = 1.2e-11", "transition = 3e-11", "charge = -1.1e-15", "reached = 2.947280e-10"]
    with pytest.raises(measure.MeasureError, match="Interrupted once"):
        measure.parse_edge(ECHO + INTERRUPTED + printed, SENT, (STOP, STEP))


@pytest.mark.parametrize("reached, passes", [(STOP, True), (STOP - STEP, True), (STOP - 1.001 * STEP, False),
                                             (STOP - 50 * STEP, False)],
                         ids=["at-stop", "one-step-short", "just-past-one-step", "far-short"])
def test_transient_may_end_at_most_one_step_before_its_stop(reached, passes):
    lines = ECHO + VALUES_PRINTED[:3] + [f"reached = {reached!r}"]
    if passes:
        assert measure.parse_edge(lines, SENT, (STOP, STEP))["reached"] == reached
    else:
        with pytest.raises(measure.MeasureError, match="before its stop time"):
            measure.parse_edge(lines, SENT, (STOP, STEP))


def too_small(time):
    return [f'doAnalyses: TRAN:  Timestep too small; time = {time:g}, timestep = 9.51283e-25: '
            f'trouble with node "va#branch"', "", "tran simulation(s) aborted"]


@pytest.mark.parametrize("time, passes", [(1e-9, True), (1e-9 - 0.9e-12, True), (1e-9 - 1.1e-12, False)],
                         ids=["at-stop", "inside-last-step", "past-last-step"])
def test_step_too_small_passes_only_at_the_end_of_the_window(time, passes):
    lines = ECHO + too_small(time) + VALUES_PRINTED
    if passes:
        assert measure.parse_edge(lines, SENT, (1e-9, 1e-12))["delay"] == 1.2e-11
    else:
        with pytest.raises(measure.MeasureError, match="Timestep too small"):
            measure.parse_edge(lines, SENT, (1e-9, 1e-12))


def test_abort_without_a_last_step_fails():
    with pytest.raises(measure.MeasureError, match="aborted"):
        measure.parse_edge(ECHO + ["tran simulation(s) aborted"] + VALUES_PRINTED, SENT, (1e-9, 1e-12))


def test_step_too_small_fails_without_a_window():
    with pytest.raises(measure.MeasureError, match="Timestep too small"):
        measure.parse_edge(ECHO + too_small(1e-9) + VALUES_PRINTED, SENT)


# pin capacitance against the kit

def test_kit_capacitance_errors_per_pin_and_edge():
    written = {"c": {"A": {"rise": 2.081e-15, "fall": 2.052e-15}, "B": {"rise": 1e-15, "fall": 3e-15}}}
    shipped = {"c": {"A": {"rise": 2.390e-15, "fall": 2.214e-15}, "B": {"rise": 2e-15, "fall": 2e-15}}}
    rows = timing.kit_capacitance(written, shipped)
    errors = {(pin, edge): error for _, pin, edge, _, _, error in rows}
    assert errors == pytest.approx({("A", "rise"): 0.129289, ("A", "fall"): 0.073171,
                                    ("B", "rise"): 0.5, ("B", "fall"): 0.5}, rel=1e-4)


@pytest.mark.parametrize("written, shipped, message", [
    ({"c": {"A": {"rise": 1e-15}}}, {"c": {"A": {"rise": 1e-15, "fall": 1e-15}}}, "fall capacitance None"),
    ({"c": {"A": {"rise": 1e-15, "fall": 1e-15}}}, {"c": {"A": {"rise": 1e-15, "fall": 0.0}}}, "fall capacitance"),
    ({"c": {"A": {"rise": 1e-15, "fall": 1e-15}}}, {"c": {"B": {"rise": 1e-15, "fall": 1e-15}}}, "input pins"),
    ({"c": {"A": {"rise": 1e-15, "fall": 1e-15}}}, {}, "ships no c"),
    ({}, {}, "no pin capacitance"),
])
def test_kit_capacitance_refuses_what_it_cannot_compare(written, shipped, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.kit_capacitance(written, shipped)


# pin capacitance over side states, slew and load

def side_charges(heavier):
    """A run whose S charge is larger for rise at side state A0=heavier and for fall at the other one."""
    def run(transient):
        case = transient.case
        heavy_side = dict(case.side)["A0"] == heavier
        if case.edge == "rise":
            return Measured(30e-12, 40e-12, -(2.0e-15 if heavy_side else 1.5e-15))
        return Measured(30e-12, 40e-12, 1.0e-15 if heavy_side else 1.2e-15)
    return run


@pytest.mark.parametrize("heavier", [0, 1])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_capacitance_is_the_largest_over_side_states(heavier, order):
    """Catches the pin capacitance kept from the first side state of an edge in place of the largest."""
    select = [case for case in timing.cases(kit_cell("mux2i_1")) if case.pin == "S"]
    assert sorted(case.side for case in select if case.edge == "rise") == [
        (("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))]
    if order == "reversed":
        select.reverse()
    runner = timing.Runner(side_charges(heavier), thresholds(1.0))
    found = timing.capacitance(runner, select, 1.8, 25, timing.LIGHTEST_LOAD)
    assert found == {"S": {"rise": exactly(2.0e-15 / 1.8), "fall": exactly(1.2e-15 / 1.8)}}


def load_charge(slew, load):
    return 2e-15 + 0.01 * load + 1e-6 * slew


def test_capacitance_is_measured_at_its_slew_and_the_lightest_load(nand2):
    """Catches the pin capacitance measured at a probe load (60 fF) or at any load but the grid's lightest."""
    calls = []
    nand = nand_run()

    def run(transient):
        calls.append(transient)
        measured = nand(transient)
        charge = load_charge(transient.slew, transient.load)
        return Measured(measured.delay, measured.transition, -charge if transient.case.edge == "rise" else charge)

    result = timing.characterise(nand2, [(1.8, 25)], run, thresholds(0.75), pins_only=[(1.6, 100)])
    assert result.failures == []
    lightest = result.grid.loads[0]
    assert lightest == timing.LIGHTEST_LOAD and timing.CAPACITANCE_SLEW not in result.grid.slews
    # the pin-only corner runs the capacitance transients alone
    assert {(transient.slew, transient.load) for transient in calls if transient.vdd == 1.6} == {
        (timing.CAPACITANCE_SLEW, lightest)}
    for corner in result.corners:
        value = load_charge(timing.CAPACITANCE_SLEW, lightest) / corner.vdd
        assert corner.capacitance == {pin: {"rise": exactly(value), "fall": exactly(value)} for pin in ("A", "B")}


@pytest.mark.parametrize("charge", [1e-15, 0.0, float("nan")], ids=["wrong-sign", "zero", "nan"])
def test_capacitance_of_a_charge_that_is_not_positive_fails(charge):
    """Catches a pin charge of the wrong sign, zero or nan being written as a capacitance."""
    runner = timing.Runner(lambda transient: Measured(30e-12, 40e-12, charge), thresholds(1.0))
    with pytest.raises(ArcFailure, match="is not positive"):
        timing.capacitance(runner, [CASE], 1.8, 25, timing.LIGHTEST_LOAD)
