from functools import lru_cache
from pathlib import Path

import pytest
from test_timing_second import DERATE, ROOT, SUPPLY, near, run_deck, session_timing

from ogleak import corners, flow, spice, timing

SHORT = "einvp_1"
SLEW_INDEX = 1
HOT = corners.Corner("tt", 1.80, 125)
HELD_STATE = "A&!TE"
# relative bound on the charge, where the session and the second deck agree within 2e-4
CHARGE_BOUND = 0.01


def same_charge(value):
    return pytest.approx(value, rel=CHARGE_BOUND, abs=0)


def same_current(value):
    """Within 1% or 1e-15 A."""
    return pytest.approx(value, rel=0.01, abs=1e-15)


@lru_cache(maxsize=None)
def held_session():
    """Netlist path and CellData of hd einvp_1 at tt 1.80 V 125 C, from an operating point session
    without timing, built as the flow builds it and sharing build/cache with the CI run."""
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        plan = flow.Plan(build=Path("build/ci"), kits=("hd",), cells=(SHORT,), corners=(HOT,))
        cells = flow.read_cells(plan)
        paths, failures = flow.write_netlists(cells, plan.netlists, plan.extracted)
        assert not failures
        cell = cells["hd", SHORT]
        session = spice.Session(cell, "tt", (SUPPLY,), (25.0, 125.0), paths["hd", SHORT])
        points, _, _, cell_timing = spice.simulate(session, spice.Cache("build/cache"),
                                                   Path("build/runs/second-hd-held"))
        netlist_path = paths["hd", SHORT].resolve()
    assert cell_timing is None
    return netlist_path, flow.cell_data("hd", cell, HOT, points)


def test_hd_einvp_1_disable_delay_per_edge_against_a_second_deck(tmp_path):
    """TE falling with Z held at VDD/2 at the second grid slew: cell_rise (0 to Z, A high) and
    cell_fall (1 to Z, A low) against a deck written for the test, within 2% or 1 ps. The edges differ
    several times over, so a swapped edge or a factor of 2 fails."""
    netlist_path, cell_timing = session_timing("hd", SHORT)
    slew = cell_timing.grid.slews[SLEW_INDEX]
    found = {table.edge: table for table in cell_timing.corners[0].tables
             if (table.pin, table.output, table.kind) == ("TE", "Z", timing.DISABLE)}
    assert sorted(found) == ["fall", "rise"]

    got = {}
    for edge, data in (("rise", SUPPLY), ("fall", 0.0)):
        values = run_deck("einvp_disable.sp", tmp_path / edge, "hd", netlist_path, short=SHORT, slew=slew,
                          derate=DERATE["hd"], data=data)
        for name in ("start_current", "disable_delay"):
            assert name in values, f"the {edge} run printed no {name}"
        got[edge] = values

    # a driver holding 0 sinks current from the held output, one holding 1 sources it
    assert got["rise"]["start_current"] > 0 > got["fall"]["start_current"]
    assert got["rise"]["disable_delay"] != near(got["fall"]["disable_delay"])
    for edge in ("rise", "fall"):
        table = found[edge]
        assert table.sense == "negative_unate"
        assert len(table.delay) == len(cell_timing.grid.slews) and table.transition == []
        assert table.delay[SLEW_INDEX][0] == near(got[edge]["disable_delay"])


def test_hd_einvp_1_off_output_capacitance_against_a_second_deck(tmp_path):
    """Z capacitance with TE low, per edge the larger over A low and A high, against the charge of a
    deck written for the test over the 100 ps index ramp, within 1%. The smaller side state and the other
    edge must miss, so a swapped edge, the wrong side state or a factor of 2 fails."""
    assert timing.CAPACITANCE_SLEW == 100e-12
    netlist_path, cell_timing = session_timing("hd", SHORT)
    found = {}
    for data in (0.0, SUPPLY):
        for edge, start, end in (("rise", 0.0, SUPPLY), ("fall", SUPPLY, 0.0)):
            got = run_deck("einvp_off_charge.sp", tmp_path / f"a{data:g}_{edge}", "hd", netlist_path, short=SHORT,
                           slew=timing.CAPACITANCE_SLEW, derate=DERATE["hd"], data=data, start=start, end=end)
            assert "charge" in got, f"the {edge} run at A = {data:g} V printed no charge"
            found.setdefault(edge, []).append((got["charge"] if edge == "rise" else -got["charge"]) / SUPPLY)

    written = cell_timing.corners[0].capacitance["Z"]
    largest = {}
    for edge in ("rise", "fall"):
        low, high = sorted(found[edge])
        assert low > 0
        assert written[edge] == same_charge(high)
        assert written[edge] != same_charge(low)
        largest[edge] = high
    assert written["rise"] != same_charge(largest["fall"])
    assert written["fall"] != same_charge(largest["rise"])


def test_hd_einvp_1_held_output_current_against_a_second_deck(tmp_path):
    """I(Z) of both holds of state A&!TE at tt 1.80 V 125 C against operating points of the cell alone
    from ngspice's own start, within 1% or 1e-15 A. The high hold draws current into the cell and the
    low hold gives it out, so swapped holds or a factor of 2 fail."""
    netlist_path, data = held_session()
    state, = (state for state in data.states if state.when == HELD_STATE)
    assert state.held == "Z"
    got = run_deck("einvp_held_output.sp", tmp_path / "held", "hd", netlist_path, short=SHORT, temp=HOT.temp,
                   supply=SUPPLY, data=SUPPLY)
    for name in ("low_current", "high_current"):
        assert name in got, f"the deck printed no {name}"

    assert got["high_current"] > 0 > got["low_current"]
    assert state.holds["high"]["Z"] > 0 > state.holds["low"]["Z"]
    assert state.holds["low"]["Z"] == same_current(got["low_current"])
    assert state.holds["high"]["Z"] == same_current(got["high_current"])
