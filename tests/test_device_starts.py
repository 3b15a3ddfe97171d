import re
from pathlib import Path

import pytest

from ogleak import flow, logic, measure, spice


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
    assert operating.count("\n    op\n") == 8 and operating.count("\n      op\n") == 8
    assert len(re.findall(r"^    alter m\.xdut\.\S+ ic = \[ (?!\$&)", operating, re.M)) == 8 * 6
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


def test_finish_starts_each_device_from_the_first_solution(o21ai):
    lines = spice.device_finish(o21ai, ["vvpwr", "vvgnd"], 'echo "ogleak finish 1.8 25 0"')
    assert lines[:3] == ["let ogleak_own = abs(vvpwr#branch)",
                         "let ogleak_own = (ogleak_own + abs(vvgnd#branch) + abs(ogleak_own - abs(vvgnd#branch))) / 2",
                         "if ogleak_own > 1e-15"]
    # BSIM4 reports a PMOS's voltages times its type of -1
    assert "  let ogleak_ds0 = -@m.xdut.xmpa0.msky130_fd_pr__pfet_01v8_hvt[vds]" in lines
    assert "  let ogleak_bs5 = @m.xdut.xmnb0.msky130_fd_pr__nfet_01v8[vbs]" in lines
    assert ("  alter m.xdut.xmnb0.msky130_fd_pr__nfet_01v8 ic = [ $&ogleak_ds5 $&ogleak_gs5 $&ogleak_bs5 ]"
            in lines)
    assert lines[-6:] == ['  echo "ogleak finish 1.8 25 0"', "  option vntol=1e-06 srcsteps=0", "  op",
                          "  option vntol=0.01 srcsteps=1",
                          "  print vvpwr#branch vvgnd#branch", "end"]


def test_o21ai_state_above_the_floor_does_not_follow_its_start(o21ai, tmp_path):
    """hd o21ai_1 !A1&!A2&!B1 at tt 1.80 V 25 C (about 7.6e-15 A on VPWR), from floating starts at a
    quarter, half and three quarters of the supply: the VPWR current agrees within a thousandth. With
    the 10 mV solution alone the three starts gave 1.3734e-14, 1.3709e-14 and 1.3736e-14 W (0.20%).
    VPB is left out, because in this state it carries only the Kirchhoff residual."""
    plan = flow.Plan(build=tmp_path, kits=("hd",), cells=("o21ai_1",))
    paths, failures = flow.write_netlists({("hd", "o21ai_1"): o21ai}, plan.netlists, plan.extracted)
    assert not failures
    state = state_of(o21ai, "!A1&!A2&!B1")
    currents = []
    for floating in (0.25, 0.5, 0.75):
        session = spice.PointSession(o21ai, "tt", ((1.8, 25.0, state.index),), paths["hd", "o21ai_1"],
                                     gmin=spice.SESSION_GMIN, floating=floating)
        (found,), ran, notes, _ = spice.simulate(session, spice.Cache(tmp_path / "cache"), tmp_path / f"run{floating}")
        assert ran and not notes and found.kept is None
        currents.append(found.delivered("vvpwr"))
    assert min(currents) > 5e-15
    assert (max(currents) - min(currents)) / min(currents) < measure.SETTLE_RELATIVE


def test_finish_that_falls_back_leaves_the_later_points_alone(tmp_path):
    """hdll a21oi_2 A1&A2&B1 at ss 1.28 V -40 C has a node 2 mV above the supply, and its finish falls
    back. A failed source stepping there spoiled every later point of the session (the 1.30 V states
    read up to 3.9 times a 1.30 V session alone, design review I1), so the 1.30 V points must equal
    those of a session that never met the fallback."""
    plan = flow.Plan(build=tmp_path, kits=("hdll",), cells=("a21oi_2",))
    cells = flow.read_cells(plan)
    paths, failures = flow.write_netlists(cells, plan.netlists, plan.extracted)
    assert not failures
    cell, netlist_path = cells["hdll", "a21oi_2"], paths["hdll", "a21oi_2"]
    found = {}
    for supplies in ((1.28, 1.30), (1.30,)):
        session = spice.Session(cell, "ss", supplies, (-40.0,), netlist_path)
        points, ran, notes, _ = spice.simulate(session, spice.Cache(tmp_path / "cache"), tmp_path / f"run{len(supplies)}")
        assert ran
        found[supplies] = ({point.key: point for point in points}, notes)
    both, notes = found[1.28, 1.30]
    assert any("keep their solution" in note for note in notes)
    alone, _ = found[(1.30,)]
    for key, point in alone.items():
        for source, value in point.branch.items():
            assert both[key].branch[source] == pytest.approx(value, rel=1e-3, abs=measure.FLOOR)
