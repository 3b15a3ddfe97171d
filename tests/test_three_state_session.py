import re
from pathlib import Path

import pytest

from ogleak import corners, flow, kit, liberty, measure, netlist, spice

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def einvp():
    return netlist.read_cdl(kit.cdl_path("hd"), kit.full_name("hd", "einvp_1"))


def session(cell, temperatures=(25.0, 125.0), path="build/netlist/sky130_fd_sc_hd__einvp_1.sp"):
    return spice.Session(cell, "tt", (1.8,), temperatures, Path(path))


def test_points_hold_z_at_both_rails_where_te_is_low(einvp):
    assert spice.held_output(einvp) == "Z"
    points = session(einvp, (25.0,)).points
    # states in port order A TE: !A&!TE, !A&TE, A&!TE, A&TE
    assert points == [(1.8, 25.0, 0, "low"), (1.8, 25.0, 0, "high"), (1.8, 25.0, 1),
                      (1.8, 25.0, 2, "low"), (1.8, 25.0, 2, "high"), (1.8, 25.0, 3)]


def test_deck_places_the_hold_instance_and_the_preset(einvp):
    deck = spice.render(session(einvp, (25.0,)))
    assert "xhold hold_A hold_TE hold_VGND hold_VNB hold_VPB hold_VPWR hold_Z sky130_fd_sc_hd__einvp_1" in deck
    assert "vhold_z hold_Z 0 dc 0 pwl(0 0 1 0)" in deck and "vhold_vpwr hold_VPWR 0 1.8" in deck
    assert "bpreset Z preset i = v(Z, preset) * v(release)" in deck
    assert "vrelease release 0 dc 0 pwl(0 0 1 0)" in deck
    assert "  alter vhold_vpwr dc=$vdd" in deck and "  alter vhold_vpb dc=$vdd" in deck
    for hold, level in (("low", "0"), ("high", "$vdd")):
        block = deck.split(f'echo "ogleak point $vdd $celsius 2 {hold}"')[0].rsplit("    op\n", 1)[0]
        block = block.rsplit("end\n", 1)[-1]
        assert f"alter vhold_z dc={level}" in block
        assert "alter vhold_a dc=$vdd" in block and "alter vhold_te dc=0" in block
        # the free instance waits driving Z low, and only the hold instance's devices are started
        assert "alter va dc=$vdd" in block and "alter vte dc=$vdd" in block
        assert "m.xhold." in block and "m.xdut." not in block
    free = deck.split('echo "ogleak point $vdd $celsius 1"')[0].rsplit("end\n", 1)[-1]
    assert "alter va dc=0" in free and "alter vte dc=$vdd" in free
    assert "alter vhold_z dc=0" in free and "alter vhold_te dc=$vdd" in free and "alter vhold_a dc=$vdd" in free
    assert "m.xdut." in free and "m.xhold." not in free
    printed = re.findall(r"^\s*print (.*)$", deck, re.M)
    assert "vhold_vpwr#branch vhold_vgnd#branch vhold_vpb#branch vhold_vnb#branch vhold_a#branch "\
           "vhold_te#branch vhold_z#branch" in printed
    assert "vvpwr#branch vvgnd#branch vvpb#branch vvnb#branch va#branch vte#branch" in printed


def test_cell_without_a_three_state_output_has_no_hold(einvp):
    inverter = netlist.read_cdl(kit.cdl_path("hd"), kit.full_name("hd", "inv_1"))
    deck = spice.render(session(inverter, (25.0,), "build/netlist/sky130_fd_sc_hd__inv_1.sp"))
    assert spice.held_output(inverter) is None
    assert "xhold" not in deck and "bpreset" not in deck and "vhold" not in deck


def test_held_operating_points(einvp, tmp_path):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        plan = flow.Plan(build=tmp_path, kits=("hd",), cells=("einvp_1",))
        cells = flow.read_cells(plan)
        paths, failures = flow.write_netlists(cells, plan.netlists, plan.extracted)
        assert not failures
        this = session(cells["hd", "einvp_1"], path=str(paths["hd", "einvp_1"].resolve()))
        log = spice.run_ngspice(spice.render(this), tmp_path / "run")
    points = spice._judge(this, log, tmp_path / "run")
    corner = corners.Corner("tt", 1.8, 125)
    data = flow.cell_data("hd", cells["hd", "einvp_1"], corner, points)
    held = {state.when: state for state in data.states}
    state = held["A&!TE"]
    assert state.held == "Z" and held["A&TE"].holds is None
    low, high = state.holds["low"]["Z"], state.holds["high"]["Z"]
    # the NMOS stack draws from a Z held at VDD, and the PMOS stack feeds a Z held at 0 V
    assert high > 1e-12 and low < -1e-12
    assert state.currents["VPWR"] == pytest.approx((state.holds["low"]["VPWR"] + state.holds["high"]["VPWR"]) / 2)
    supplied = {hold: 1.8 * (state.holds[hold]["VPWR"] + state.holds[hold]["VPB"]) for hold in measure.HOLDS}
    assert liberty.group_power(state, 1.8) == pytest.approx((supplied["low"] + supplied["high"] + 1.8 * high) / 2,
                                                            rel=1e-12)
    # Kirchhoff's law of each hold takes in the current of Z
    for hold in measure.HOLDS:
        assert abs(sum(state.holds[hold].values())) < 1e-3 * max(map(abs, state.holds[hold].values())) + 1e-15
