import re
from pathlib import Path

import pytest

from ogleak import flow, logic, spice


@pytest.fixture(scope="module")
def o21ai():
    plan = flow.Plan(build=Path("build/tests"), kits=("hd",), cells=("o21ai_1",))
    return flow.read_cells(plan)["hd", "o21ai_1"]


def state_of(cell, when):
    return next(state for state in logic.states(cell) if state.when == when)


def test_device_starts_follow_the_switch_level_nodes(o21ai):
    # A1&A2&!B1: B1 pulls Y high, and sndA1 floats between the two off series PMOS at half
    # the supply; each vector is drain, gate and bulk against the source
    lines = spice.device_starts(o21ai, state_of(o21ai, "A1&A2&!B1"), 1.28)
    assert lines == [
        "alter m.xdut.xmpa0.msky130_fd_pr__pfet_01v8_hvt ic = [ 0.64 0.64 0.64 ]",
        "alter m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_hvt ic = [ -0.64 0 0 ]",
        "alter m.xdut.xmpb0.msky130_fd_pr__pfet_01v8_hvt ic = [ 0 -1.28 0 ]",
        "alter m.xdut.xmna0.msky130_fd_pr__nfet_01v8 ic = [ 0 1.28 0 ]",
        "alter m.xdut.xmna1.msky130_fd_pr__nfet_01v8 ic = [ 0 1.28 0 ]",
        "alter m.xdut.xmnb0.msky130_fd_pr__nfet_01v8 ic = [ 1.28 0 0 ]",
    ]


def test_loop_starts_use_the_loop_supply(o21ai):
    lines = spice.device_starts(o21ai, state_of(o21ai, "A1&A2&!B1"))
    assert lines[0] == "alter m.xdut.xmpa0.msky130_fd_pr__pfet_01v8_hvt ic = [ $half $half $half ]"
    assert lines[1] == "alter m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_hvt ic = [ -$half 0 0 ]"
    assert lines[2] == "alter m.xdut.xmpb0.msky130_fd_pr__pfet_01v8_hvt ic = [ 0 -$vdd 0 ]"


def test_session_deck_starts_every_state_and_resets_before_the_transients(o21ai, tmp_path):
    deck = spice.render(spice.Session(o21ai, "ss", (1.28,), (-40.0,), tmp_path / "o21ai.sp"))
    operating, transients = deck.split("* transients follow")
    assert operating.count("\n    op\n") == 8
    assert len(re.findall(r"^    alter m\.xdut\.\S+ ic = ", operating, re.M)) == 8 * 6
    assert "option vntol=1e-2" in operating
    assert transients.count("ic = [ 0 0 0 ]") == 6 and "option vntol=1e-6" in transients


@pytest.mark.parametrize("kit_name, short, process, supplies, temperatures", [
    # a node floating between off PMOS at the gmin floor, which the default vntol never settles
    ("hd", "o21ai_1", "ss", (1.28, 1.76), (-40.0,)),
    # Newton wanders from the default start to 4 V on an internal node, A&B&!C
    ("hdll", "nor3_1", "ff", (1.76,), (100.0,)),
])
def test_sessions_that_fell_back_converge_without_a_fallback(tmp_path, kit_name, short, process, supplies,
                                                             temperatures):
    plan = flow.Plan(build=tmp_path, kits=(kit_name,), cells=(short,))
    cells = flow.read_cells(plan)
    paths, failures = flow.write_netlists(cells, plan.netlists, plan.extracted)
    assert not failures
    session = spice.Session(cells[kit_name, short], process, supplies, temperatures, paths[kit_name, short])
    points, ran, notes, _ = spice.simulate(session, spice.Cache(tmp_path / "cache"), tmp_path / "run")
    assert ran and not notes and len(points) == len(session.points)


def test_settling_sample_starts_floating_nodes_elsewhere(o21ai, tmp_path):
    state = state_of(o21ai, "A1&A2&!B1")
    lines = spice.device_starts(o21ai, state, 1.28, spice.SETTLE_FLOATING)
    assert lines[:2] == ["alter m.xdut.xmpa0.msky130_fd_pr__pfet_01v8_hvt ic = [ 0.32 0.32 0.32 ]",
                         "alter m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_hvt ic = [ -0.32 0 0 ]"]
    session = spice.Session(o21ai, "ss", (1.28,), (-40.0,), tmp_path / "o21ai.sp")
    assert state.index in [session.points[index][2] for index in session.settle]
    settle = spice.render(session).split("* settling sample")[1].split("* transients follow")[0]
    assert lines[0] in settle and "ic = [ 0.64 0.64 0.64 ]" not in settle


def test_symbolic_starts_serve_half_the_supply_alone(o21ai):
    with pytest.raises(spice.SpiceError, match="numeric supply"):
        spice.device_starts(o21ai, state_of(o21ai, "A1&A2&!B1"), None, 0.75)
