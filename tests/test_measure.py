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
