from pathlib import Path

import pytest

from ogleak import measure

LOG = (Path(__file__).parent / "cases" / "measure" / "session.txt").read_text()
SOURCES = ["vvpwr", "vvgnd", "vvpb", "vvnb", "va"]
EXPECTED = [(1.8, 25, 0), (1.8, 25, 1)]


def parse(text):
    return measure.parse_session(text, SOURCES, EXPECTED, [1])


def test_clean_log():
    points, repeats = parse(LOG)
    assert [point.state for point in points] == [0, 1]
    assert points[0].delivered("vvpwr") == pytest.approx(2e-12)
    assert repeats[0].branch["vvpwr"] == pytest.approx(-5.001e-12)


def test_garbled_value_fails():
    with pytest.raises(measure.MeasureError, match="garbled"):
        parse(LOG.replace("vvpb#branch = -1.00000000000e-13", "vvpb#branch = -1.0000000x000e-13"))


def test_missing_line_fails():
    with pytest.raises(measure.MeasureError, match="expected vvnb"):
        parse(LOG.replace("vvnb#branch = 6.00000000000e-13\n", "", 1))


def test_garbled_point_line_fails():
    with pytest.raises(measure.MeasureError, match="garbled point"):
        parse(LOG.replace("ogleak point 1.8 25 1", "ogleak point 1.8 2x5 1"))


def test_missing_point_fails():
    start = LOG.index("ogleak point 1.8 25 1")
    end = LOG.index("ogleak settle")
    with pytest.raises(measure.MeasureError, match="points"):
        parse(LOG[:start] + LOG[end:])


def test_missing_end_mark_fails():
    with pytest.raises(measure.MeasureError, match="end mark"):
        parse(LOG.replace("ogleak done", ""))


@pytest.mark.parametrize("line", [
    "Error: unknown parameter (w)",
    "singular matrix: check node xdut.n1",
    "doAnalyses: TRAN:  Timestep too small",
    "no convergence in op",
    "could not find a valid modelname",
    "run simulation(s) aborted",
])
def test_ngspice_error_fails(line):
    with pytest.raises(measure.MeasureError, match="before the end of the session"):
        parse(LOG.replace("ogleak done", line + "\nogleak done"))


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Note: Starting true gmin stepping",
    "Note: True gmin stepping completed",
    "Note: Starting spice3 gmin stepping",
    "Note: Starting source stepping",
    "Note: Source stepping completed",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
])
def test_fallback_fails_naming_its_point(line):
    fallback = LOG.replace("ogleak point 1.8 25 1", line + "\nogleak point 1.8 25 1")
    with pytest.raises(measure.MeasureError, match=r"before point 1\.8 V 25 C state 1: " + line):
        parse(fallback)
    settle = LOG.replace("ogleak settle 1.8 25 1", line + "\nogleak settle 1.8 25 1")
    with pytest.raises(measure.MeasureError, match=r"before settling point 1\.8 V 25 C state 1"):
        parse(settle)


def point(currents):
    return measure.Point(1.8, 25, 0, dict(zip(SOURCES, currents)))


def test_kirchhoff_floor():
    largest = 2e-12
    bound = measure.KIRCHHOFF_RELATIVE * largest + measure.FLOOR
    inside = point([-largest, largest - 0.9 * bound, 0, 0, 0])
    past = point([-largest, largest - 1.1 * bound, 0, 0, 0])
    assert measure.kirchhoff(inside, SOURCES) == pytest.approx(0.9 * bound)
    with pytest.raises(measure.MeasureError, match="Kirchhoff"):
        measure.kirchhoff(past, SOURCES)


def test_kirchhoff_noise_floor_alone():
    assert measure.kirchhoff(point([0, 0.9e-15, 0, 0, 0]), SOURCES) == pytest.approx(0.9e-15)
    with pytest.raises(measure.MeasureError):
        measure.kirchhoff(point([0, 1.1e-15, 0, 0, 0]), SOURCES)


def test_settling_bound():
    first = point([-4e-12, 4e-12, 0, 0, 0])
    bound = measure.SETTLE_RELATIVE * 4e-12 + measure.FLOOR
    inside = point([-4e-12 - 0.9 * bound, 4e-12, 0, 0, 0])
    past = point([-4e-12 - 1.1 * bound, 4e-12, 0, 0, 0])
    assert measure.settling([first], [inside], [0], SOURCES) == pytest.approx(0.9 * bound)
    with pytest.raises(measure.MeasureError, match="moves"):
        measure.settling([first], [past], [0], SOURCES)


def test_settling_picks_worst_in_either_order():
    first = [point([-4e-12, 4e-12, 0, 0, 0]), point([-4e-12, 4e-12, 0, 0, 0])]
    small = point([-4e-12 - 1e-16, 4e-12, 0, 0, 0])
    large = point([-4e-12 - 2e-16, 4e-12, 0, 0, 0])
    assert measure.settling(first, [small, large], [0, 1], SOURCES) == pytest.approx(2e-16, rel=1e-3)
    assert measure.settling(first, [large, small], [0, 1], SOURCES) == pytest.approx(2e-16, rel=1e-3)


# finishing ops

FINISHED = (Path(__file__).parent / "cases" / "measure" / "session_finish.txt").read_text()
FINISH_BLOCK = "ogleak finish 1.8 25 0\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"


def test_finish_replaces_the_first_solution_above_the_floor():
    points, repeats = parse(FINISHED)
    assert points[0].branch["vvpwr"] == -2.01e-12 and points[0].branch["vvgnd"] == 1.51e-12
    assert points[0].kept is None
    # below the floor the deck prints no finish, and the first solution stands
    assert points[1].branch["vvpwr"] == -4e-16 and repeats[0].branch["vvpwr"] == -4.1e-16


@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "Note: Transient op started"])
def test_fallback_in_a_finish_keeps_the_first_solution(line):
    points, _ = parse(FINISHED.replace(FINISH_BLOCK, FINISH_BLOCK + line + "\n"))
    assert points[0].branch["vvpwr"] == -2e-12 and points[0].branch["vvgnd"] == 1.5e-12
    assert points[0].kept == line


def test_fallback_after_a_finish_fails_the_next_point():
    line = "Note: Starting source stepping"
    broken = FINISHED.replace("ogleak point 1.8 25 1", line + "\nogleak point 1.8 25 1")
    with pytest.raises(measure.MeasureError, match=r"before point 1\.8 V 25 C state 1: " + line):
        parse(broken)


def test_finish_of_another_point_fails():
    with pytest.raises(measure.MeasureError, match="follows no such point"):
        parse(FINISHED.replace("ogleak finish 1.8 25 0", "ogleak finish 1.8 25 1"))
    with pytest.raises(measure.MeasureError, match="expected vvpwr"):
        parse(FINISHED.replace("ogleak finish 1.8 25 0", "ogleak finish 1.8 25 0\nogleak finish 1.8 25 0"))
    second = FINISHED.replace("ogleak point 1.8 25 1", FINISH_BLOCK.split("\n")[0] + "\n" +
                              "\n".join(FINISHED.split("ogleak finish 1.8 25 0\n")[1].split("\n")[3:8]) +
                              "\nogleak point 1.8 25 1")
    with pytest.raises(measure.MeasureError, match="follows no such point"):
        parse(second)


def test_finish_with_a_missing_current_fails():
    broken = FINISHED.replace("vvgnd#branch = 1.51000000000e-12\n", "")
    with pytest.raises(measure.MeasureError, match="expected vvgnd"):
        parse(broken)


def test_error_inside_a_finish_fails():
    with pytest.raises(measure.MeasureError, match="no convergence"):
        parse(FINISHED.replace(FINISH_BLOCK, FINISH_BLOCK + "no convergence in op\n"))


@pytest.mark.parametrize("line", ["Interrupted once . . .", "doAnalyses: pause requested",
                                  "tran simulation interrupted"])
def test_interruption_fails_the_session(line):
    with pytest.raises(measure.MeasureError, match="before the end of the session"):
        parse(LOG.replace("ogleak done", line + "\nogleak done"))


def test_settling_above_the_floor_is_held_to_its_own_current():
    # 7.6e-15 A, hd o21ai_1 !A1&!A2&!B1 at tt 1.80 V 25 C, where the floor alone allowed 13%
    own = 7.6e-15
    first = point([-own, 0.8 * own, 0, 0.2 * own, 0])
    bound = measure.SETTLE_RELATIVE * own + measure.SETTLE_RELATIVE * own + measure.RESOLUTION
    assert bound < 0.04 * own
    inside = point([-own - 0.99 * bound, 0.8 * own, 0, 0.2 * own, 0])
    past = point([-own - 1.01 * bound, 0.8 * own, 0, 0.2 * own, 0])
    assert measure.settling([first], [inside], [0], SOURCES) == pytest.approx(0.99 * bound)
    with pytest.raises(measure.MeasureError, match="moves"):
        measure.settling([first], [past], [0], SOURCES)


def test_settling_of_a_small_source_follows_the_largest_current_of_its_state():
    own = 5e-14
    first = point([-own, own, 0, 0, 0])
    bound = measure.SETTLE_RELATIVE * own + measure.RESOLUTION
    assert measure.settling([first], [point([-own, own, 0.99 * bound, 0, 0])], [0], SOURCES) > 0
    with pytest.raises(measure.MeasureError, match="vvpb moves"):
        measure.settling([first], [point([-own, own, 1.01 * bound, 0, 0])], [0], SOURCES)


def test_settling_of_a_large_state_keeps_the_floor():
    own = 4e-11
    first = point([-own, own, 0, 0, 0])
    assert measure.settling([first], [point([-own, own, 0.99e-15, 0, 0])], [0], SOURCES) > 0
    with pytest.raises(measure.MeasureError, match="vvpb moves"):
        measure.settling([first], [point([-own, own, 1.01e-15, 0, 0])], [0], SOURCES)


def test_settling_below_the_floor_keeps_the_floor():
    first = point([-4e-16, 3e-16, 0, 1e-16, 0])
    bound = measure.SETTLE_RELATIVE * 4e-16 + measure.FLOOR
    assert measure.settling([first], [point([-4e-16 - 0.99 * bound, 3e-16, 0, 1e-16, 0])], [0], SOURCES) > 0
    with pytest.raises(measure.MeasureError, match="moves"):
        measure.settling([first], [point([-4e-16 - 1.01 * bound, 3e-16, 0, 1e-16, 0])], [0], SOURCES)


def test_point_above_the_floor_without_its_finish_fails():
    start = FINISHED.index("ogleak finish 1.8 25 0")
    end = FINISHED.index("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nogleak point 1.8 25 1")
    with pytest.raises(measure.MeasureError, match=r"1\.8 V 25 C state 0 lies above the floor and has no finish"):
        parse(FINISHED[:start] + FINISHED[end:])


def test_point_below_the_floor_with_a_finish_fails():
    block = ("ogleak finish 1.8 25 1\n" + "\n".join(FINISHED.split("ogleak point 1.8 25 1\n")[1].split("\n")[:5])
             + "\n")
    broken = FINISHED.replace("ogleak settle 1.8 25 1", block + "ogleak settle 1.8 25 1")
    with pytest.raises(measure.MeasureError, match=r"state 1 lies below the floor and has a finish"):
        parse(broken)


def test_finish_is_optional_where_the_printed_current_is_the_floor():
    at_floor = FINISHED.replace("vvpwr#branch = -4.00000000000e-16", "vvpwr#branch = -1.00000000000e-15", 1)
    points, _ = parse(at_floor)
    assert points[1].branch["vvpwr"] == -1e-15


# held three-state output

HELD_LOG = (Path(__file__).parent / "cases" / "measure" / "held.txt").read_text()
FREE = ["vvpwr", "vvgnd", "vvpb", "vvnb", "va", "vte"]
HELD = ["vhold_vpwr", "vhold_vgnd", "vhold_vpb", "vhold_vnb", "vhold_a", "vhold_te", "vhold_z"]
PRINTED = {None: FREE, "low": HELD, "high": HELD}
HELD_EXPECTED = [(1.8, 125, 0, "low"), (1.8, 125, 0, "high"), (1.8, 125, 1)]


def parse_held(text):
    return measure.parse_session(text, PRINTED, HELD_EXPECTED, [])


def test_held_points_carry_their_hold_and_the_current_of_z():
    points, _ = parse_held(HELD_LOG)
    assert [point.key for point in points] == [(1.8, 125, 0, "low"), (1.8, 125, 0, "high"), (1.8, 125, 1)]
    low, high, free = points
    assert low.delivered("vhold_z") == pytest.approx(-4.9805e-11, rel=1e-12)
    assert high.delivered("vhold_z") == pytest.approx(3.4754e-11, rel=1e-12)
    assert free.hold is None and "vhold_z" not in free.branch
    for point in points:
        measure.kirchhoff(point, PRINTED)


def test_held_point_printed_with_the_free_sources_fails():
    text = HELD_LOG.replace("ogleak point 1.8 125 1\n", "ogleak point 1.8 125 1 low\n", 1)
    with pytest.raises(measure.MeasureError, match="expected vhold_vpwr"):
        parse_held(text)


def test_missing_hold_fails():
    start = HELD_LOG.index("ogleak point 1.8 125 0 high")
    end = HELD_LOG.index("ogleak point 1.8 125 1\n")
    with pytest.raises(measure.MeasureError, match="2 points, 3 expected"):
        parse_held(HELD_LOG[:start] + HELD_LOG[end:])


def test_finish_of_the_other_hold_fails():
    text = HELD_LOG.replace("ogleak finish 1.8 125 0 high", "ogleak finish 1.8 125 0 low", 1)
    with pytest.raises(measure.MeasureError, match="follows no such point"):
        parse_held(text)


@pytest.mark.parametrize("mark", ["ogleak point 1.8 125 0 middle", "ogleak point 1.8 125 0 low high"])
def test_garbled_hold_fails(mark):
    with pytest.raises(measure.MeasureError, match="garbled point"):
        parse_held(HELD_LOG.replace("ogleak point 1.8 125 0 high", mark, 1))


def test_held_point_in_a_session_without_a_held_output_fails():
    with pytest.raises(measure.MeasureError, match="without a held output"):
        measure.parse_session(HELD_LOG, FREE, HELD_EXPECTED, [])


def test_kirchhoff_of_a_held_point_takes_in_the_current_of_z():
    points, _ = parse_held(HELD_LOG)
    high = points[1]
    del high.branch["vhold_z"]
    with pytest.raises(KeyError):
        measure.kirchhoff(high, PRINTED)
    high.branch["vhold_z"] = 0.0
    with pytest.raises(measure.MeasureError, match="Kirchhoff residual"):
        measure.kirchhoff(high, PRINTED)
