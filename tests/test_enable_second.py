import math

import pytest
from test_timing_second import DERATE, SUPPLY, near, run_deck, session_timing

from ogleak import timing

SHORT = "einvp_1"
# index slew of the hdll item that signoff's arcs check fails at tt_025C_1v80
SIGNOFF_SLEW = 46.8e-12
# stack nodes at the start against a held bus, in volts
NODE_BOUND = 0.02
# level of A per output edge, which is also the rail Z starts at
LEVELS = {"fall": SUPPLY, "rise": 0.0}
PRINTED = ("enable_delay", "stim_slew", "out_start", "out_end", "snda_start", "snda_held", "sndteb_start",
           "sndteb_held")


def enable_tables(cell_timing):
    found = {table.edge: table for table in cell_timing.corners[0].tables
             if (table.pin, table.output, table.kind) == ("TE", "Z", timing.ENABLE)}
    assert sorted(found) == ["fall", "rise"]
    return found


def nearest(index, value):
    return min(range(len(index)), key=lambda k: abs(math.log(index[k] / value)))


@pytest.mark.parametrize("where", ["signoff", "middle"])
def test_hdll_einvp_1_enable_delay_against_a_second_deck(tmp_path, where):
    """hdll einvp_1 TE to Z three_state_enable delay, Z fall (A high) and Z rise (A low), against a
    deck written for the test, which starts from an operating point with Z alone held at the rail it
    leaves, within 2% or 1 ps. The points are the signoff item (the grid slew nearest 46.8 ps at the lightest
    load) and the middle of the table. The two edges differ by far more than the bound, so a swapped
    edge or a factor of 2 fails."""
    netlist_path, cell_timing = session_timing("hdll", SHORT)
    grid = cell_timing.grid
    if where == "signoff":
        i, j = nearest(grid.slews, SIGNOFF_SLEW), 0
        assert grid.slews[i] == pytest.approx(SIGNOFF_SLEW, rel=1e-3)
        assert grid.loads[j] == pytest.approx(timing.LIGHTEST_LOAD, rel=1e-3)
    else:
        i, j = len(grid.slews) // 2, len(grid.loads) // 2
    slew, load = grid.slews[i], grid.loads[j]
    found = enable_tables(cell_timing)

    got = {}
    for edge, level in LEVELS.items():
        values = run_deck("einvp_enable.sp", tmp_path / edge, "hdll", netlist_path, short=SHORT, slew=slew,
                          load=load, derate=DERATE["hdll"], data=level, start=level)
        for name in PRINTED:
            assert name in values, f"the {edge} run printed no {name}"
        got[edge] = values

    # deck start and finish
    for edge, values in got.items():
        assert values["stim_slew"] == pytest.approx(DERATE["hdll"] * slew, rel=1e-3, abs=0)
        assert abs(values["out_start"] - LEVELS[edge]) < 1e-3, f"{edge}: Z starts at {values['out_start']} V"
        end = values["out_end"]
        assert abs(end - (SUPPLY - LEVELS[edge])) < 0.01 * SUPPLY, f"{edge}: Z ends at {end} V"
        for node in ("snda", "sndteb"):
            start, held = values[f"{node}_start"], values[f"{node}_held"]
            assert abs(start - held) < NODE_BOUND, f"{edge}: {node} starts at {start} V, a held bus leaves {held} V"

    # the edges differ by more than the bound on both sides
    assert got["rise"]["enable_delay"] != near(got["fall"]["enable_delay"])
    assert found["rise"].delay[i][j] != near(found["fall"].delay[i][j])

    for edge in ("fall", "rise"):
        table = found[edge]
        assert table.sense == "positive_unate"
        written, measured = table.delay[i][j], got[edge]["enable_delay"]
        assert written == near(measured), \
            f"{edge} at slew {slew:g} s, load {load:g} F: table {written:.4e} s, deck {measured:.4e} s"
