import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

from ogleak import corners, flow, kit, spice, timing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "timing"
SHORT = "inv_1"
# slew_derate_from_library of the kits' headers, written here rather than read through ogleak
DERATE = {"hd": 1.0, "hdll": 0.75}
SLEW_INDEX = LOAD_INDEX = 3
SUPPLY = 1.8
# pin charge against the second decks, relative; the decks agree with the session to about 1e-5
CHARGE_BOUND = 1e-3


def near(value):
    """Within 2% or 1 ps, whichever is larger."""
    return pytest.approx(value, rel=0.02, abs=1e-12)


@lru_cache(maxsize=None)
def session_timing(kit_name, short=SHORT):
    """Netlist path and CellTiming of one cell at tt 1.80 V 25 C, from a session built as the flow builds it.

    The working directory is the project root, so that the session shares build/cache with the CI run."""
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        plan = flow.Plan(build=Path("build/ci"), kits=(kit_name,), cells=(short,),
                         corners=(corners.Corner("tt", 1.80, 25),))
        cells = flow.read_cells(plan)
        paths, failures = flow.write_netlists(cells, plan.netlists, plan.extracted)
        assert not failures
        (_, _, session), = flow.sessions(plan, cells, paths)
        _, _, _, cell_timing = spice.simulate(session, spice.Cache("build/cache"),
                                              Path(f"build/runs/second-{kit_name}"))
        netlist_path = paths[kit_name, short].resolve()
    assert cell_timing is not None and not cell_timing.failures
    corner, = cell_timing.corners
    assert (corner.vdd, corner.temp) == (1.8, 25)
    return netlist_path, cell_timing


def tables(cell_timing):
    """The A to Y tables of the one corner, by output edge."""
    found = {table.edge: table for table in cell_timing.corners[0].tables if (table.pin, table.output) == ("A", "Y")}
    assert sorted(found) == ["fall", "rise"]
    return found


def run_deck(name, folder, kit_name, netlist_path, short=SHORT, **parameters):
    """The name = value lines that one deck written for the test prints under ngspice -b."""
    deck = (CASES / name).read_text()
    fields = {"MODELS": str(kit.model_lib()), "NETLIST": str(netlist_path), "CELL": kit.full_name(kit_name, short)}
    fields.update({key.upper(): repr(float(value)) for key, value in parameters.items()})
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", value)
    assert "@" not in deck, deck[deck.index("@"):][:40]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(kit.spinit(), folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True)
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M)}


def edges(folder, kit_name):
    """Table values at grid point (3, 3) and the inv_edges.sp deck's figures there."""
    netlist_path, cell_timing = session_timing(kit_name)
    slew, load = cell_timing.grid.slews[SLEW_INDEX], cell_timing.grid.loads[LOAD_INDEX]
    got = run_deck("inv_edges.sp", folder, kit_name, netlist_path, slew=slew, load=load, derate=DERATE[kit_name])
    for name in ("fall_delay", "fall_slew", "rise_delay", "rise_slew", "stim_slew"):
        assert name in got, f"the deck printed no {name}"
    # the deck's input has the 20%-80% time that the index slew stands for
    assert got["stim_slew"] == pytest.approx(DERATE[kit_name] * slew, rel=1e-3, abs=0)
    return tables(cell_timing), got


def test_hd_inv_1_delay_and_transition_against_a_second_deck(tmp_path):
    """hd inv_1 Y fall (A rising) and Y rise (A falling) delay and transition at grid point (3, 3) against a
    deck written for the test, within 2% or 1 ps; the two edges differ by far more than that, so a swapped edge
    or a factor of 2 fails."""
    found, got = edges(tmp_path / "edges", "hd")
    fall, rise = found["fall"], found["rise"]
    assert got["rise_delay"] != near(got["fall_delay"])
    assert got["rise_slew"] != near(got["fall_slew"])
    assert fall.delay[SLEW_INDEX][LOAD_INDEX] == near(got["fall_delay"])
    assert fall.transition[SLEW_INDEX][LOAD_INDEX] == near(got["fall_slew"])
    assert rise.delay[SLEW_INDEX][LOAD_INDEX] == near(got["rise_delay"])
    assert rise.transition[SLEW_INDEX][LOAD_INDEX] == near(got["rise_slew"])


def test_hdll_inv_1_transition_is_derated(tmp_path):
    """hdll inv_1 at grid point (3, 3), driven by a ramp whose 20%-80% time is 0.75 times the index slew:
    the table's transition must be the deck's output 20%-80% time divided by 0.75, within 2% or 1 ps, and
    the undivided time must miss, so a missing derate fails (the delays are compared too)."""
    found, got = edges(tmp_path / "edges", "hdll")
    for edge in ("fall", "rise"):
        table, measured = found[edge], got[f"{edge}_slew"]
        assert table.transition[SLEW_INDEX][LOAD_INDEX] == near(measured / 0.75)
        assert table.transition[SLEW_INDEX][LOAD_INDEX] != near(measured)
        assert table.delay[SLEW_INDEX][LOAD_INDEX] == near(got[f"{edge}_delay"])


def pin_charges(folder, deck, netlist_path, short, load, **sides):
    """Charge into the pin over 1.8 V per input edge, from one run of a pin charge deck for each edge at
    CAPACITANCE_SLEW and the given load."""
    found = {}
    for edge, start, end in (("rise", 0.0, SUPPLY), ("fall", SUPPLY, 0.0)):
        got = run_deck(deck, folder / edge, "hd", netlist_path, short=short, slew=timing.CAPACITANCE_SLEW,
                       load=load, start=start, end=end, **sides)
        for name in ("charge", "out_start", "out_end"):
            assert name in got, f"the {edge} run printed no {name}"
        # the edge moves the output from one rail to the other
        for name in ("out_start", "out_end"):
            assert min(abs(got[name]), abs(got[name] - SUPPLY)) < 0.01 * SUPPLY, f"{edge} {name} is {got[name]} V"
        assert abs(got["out_end"] - got["out_start"]) > 0.98 * SUPPLY
        found[edge] = (got["charge"] if edge == "rise" else -got["charge"]) / SUPPLY
    return found


def same_charge(value):
    """Within CHARGE_BOUND of the deck's figure; abs=0, since pytest.approx would otherwise allow 1e-12 F."""
    return pytest.approx(value, rel=CHARGE_BOUND, abs=0)


def test_hd_inv_1_pin_capacitance_per_edge_against_a_second_deck(tmp_path):
    """Catches a swapped edge, a window past the input ramp, or a load other than the lightest in inv_1 pin A."""
    assert timing.CAPACITANCE_SLEW == 100e-12
    netlist_path, cell_timing = session_timing("hd")
    light = pin_charges(tmp_path / "light", "inv_pin_edges.sp", netlist_path, SHORT, cell_timing.grid.loads[0])
    heavy = pin_charges(tmp_path / "heavy", "inv_pin_edges.sp", netlist_path, SHORT, timing.PROBE_LOADS[1])
    written = cell_timing.corners[0].capacitance["A"]
    assert all(value > 0 for value in light.values())
    assert written["rise"] == same_charge(light["rise"])
    assert written["fall"] == same_charge(light["fall"])

    # the edges differ by more than twice the bound, so a swapped edge misses
    assert abs(light["rise"] - light["fall"]) > 2 * CHARGE_BOUND * max(light.values())
    assert written["rise"] != same_charge(light["fall"])
    assert written["fall"] != same_charge(light["rise"])

    # the same deck at 60 fF misses as well
    for edge in ("rise", "fall"):
        assert written[edge] != same_charge(heavy[edge])


def test_hd_mux2i_1_select_capacitance_is_the_largest_side_state(tmp_path):
    """Catches mux2i_1 pin S capacitance taken from a side state other than the largest, per edge."""
    netlist_path, cell_timing = session_timing("hd", "mux2i_1")
    found = {}
    for a0, a1 in ((0, 1), (1, 0)):
        found[a0, a1] = pin_charges(tmp_path / f"a0{a0}_a1{a1}", "mux_select_edges.sp", netlist_path, "mux2i_1",
                                    cell_timing.grid.loads[0], side_a0=a0 * SUPPLY, side_a1=a1 * SUPPLY)
    written = cell_timing.corners[0].capacitance["S"]
    for edge in ("rise", "fall"):
        low, high = sorted(charges[edge] for charges in found.values())
        assert low > 0
        assert high - low > 2 * CHARGE_BOUND * high, f"S {edge} side states differ by less than twice the bound"
        assert written[edge] == same_charge(high)
        assert written[edge] != same_charge(low)


def test_hd_buf_1_transition_under_the_slowest_input(tmp_path):
    """hd buf_1 X fall and X rise at the slowest index slew and the lightest load against a deck written for the test
    stepped at 0.1 ps, within 2% or 1 ps. The output edge stays near 30 ps under a ramp of over 2 ns, so a
    step sized from the ramp rather than from the output edge reads the transition several percent high."""
    netlist_path, cell_timing = session_timing("hd", "buf_1")
    slew, load = cell_timing.grid.slews[-1], cell_timing.grid.loads[0]
    got = run_deck("buf_slow_input.sp", tmp_path / "buf", "hd", netlist_path, short="buf_1", slew=slew, load=load)
    found = {table.edge: table for table in cell_timing.corners[0].tables}
    for edge in ("fall", "rise"):
        assert f"{edge}_slew" in got, f"the deck printed no {edge}_slew"
        assert got[f"{edge}_slew"] < 0.1 * slew
        assert found[edge].transition[-1][0] == near(got[f"{edge}_slew"])
        assert found[edge].delay[-1][0] == near(got[f"{edge}_delay"])
