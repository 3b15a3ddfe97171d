import itertools
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ogleak import checks, corners, kit, liberty
from ogleak.liberty import CellData, StateData

CASES = Path(__file__).parent / "cases" / "liberty"
PROVENANCE = {"run": "test run", "command": "pytest tests/test_liberty.py", "ngspice": "none", "date": "none"}
HOT = corners.Corner("tt", 1.80, 125)
EXTRAPOLATED = corners.Corner("tt", 1.80, 150)


def case_header():
    return kit.parse_header(kit.header_text(CASES / "header.lib"), "header.lib")


def made_up_cell(name, inputs, outputs, functions, three_state=None, scale=1.0):
    states = []
    for index, levels in enumerate(itertools.product((False, True), repeat=len(inputs))):
        supply = (index + 1) * 1.3e-12 * scale
        body = (index + 2) * 0.41e-12 * scale
        currents = {"VPWR": supply, "VPB": body, "VGND": -0.7 * supply, "VNB": -0.3 * supply - body}
        for position, pin in enumerate(inputs):
            # distinct per state and pin, negative when low, so a swapped field shows
            magnitude = (index * 7 + position + 1) * 1e-17
            currents[pin] = magnitude if levels[position] else -magnitude
        when = "&".join(pin if level else "!" + pin for pin, level in zip(inputs, levels))
        states.append(StateData(when, currents))
    return CellData(name, 3.75 * len(inputs), list(inputs), list(outputs), functions, three_state or {}, states)


def made_up_cells():
    return [
        made_up_cell("case_inv", ["A"], ["Y"], {"Y": "(!A)"}),
        made_up_cell("case_nand3", ["A", "B", "C"], ["Y"], {"Y": "(!A) | (!B) | (!C)"}, scale=2.5),
        made_up_cell("case_einvp", ["A", "TE"], ["Z"], {"Z": "(!A)"}, {"Z": "(!TE)"}, scale=0.3),
    ]


def write(tmp_path, corner=HOT, header=None, cells=None, name="case.lib"):
    return liberty.write_library(tmp_path / name, "hd", corner, header or case_header(),
                                 made_up_cells() if cells is None else cells, PROVENANCE)


def parsed(path):
    return parse_liberty(path.read_text())


# read-back

def test_read_back_matches_written_values(tmp_path):
    cells = made_up_cells()
    path = write(tmp_path, cells=cells)
    written = checks.read_library(path)
    assert list(written) == [cell.name for cell in cells]

    for cell in cells:
        by_when = {state.when: state for state in cell.states}
        records = written[cell.name].states
        assert [record.when for record in records] == [state.when for state in cell.states]
        for record in records:
            state = by_when[record.when]
            assert set(record.power) == {"VPWR"}
            supplied = state.currents["VPWR"] + state.currents["VPB"]
            assert record.power["VPWR"] == pytest.approx(HOT.vdd * supplied, rel=1e-6)
            assert set(record.current) == {"VPWR", "VGND", "VPB", "VNB"}
            for pin, current in record.current.items():
                assert current == pytest.approx(state.currents[pin], rel=1e-6)
            assert set(record.gate) == set(cell.inputs)
            for position, pin in enumerate(cell.inputs):
                flipped = record.when.split("&")
                flipped[position] = pin if flipped[position].startswith("!") else "!" + pin
                other = by_when["&".join(flipped)]
                high, low = (state, other) if not record.when.split("&")[position].startswith("!") else (other, state)
                assert record.gate[pin]["high"] == pytest.approx(high.currents[pin], rel=1e-6)
                assert record.gate[pin]["low"] == pytest.approx(low.currents[pin], rel=1e-6)
                assert record.gate[pin]["low"] < 0 < record.gate[pin]["high"]


def test_close_values_stay_apart(tmp_path):
    cell = made_up_cell("case_inv", ["A"], ["Y"], {"Y": "(!A)"})
    cell.states[0].currents["VPWR"] = 1e-12
    cell.states[1].currents["VPWR"] = 1e-12 * (1 + 1e-6)
    first, second = checks.read_library(write(tmp_path, cells=[cell]))["case_inv"].states
    assert second.current["VPWR"] > first.current["VPWR"]
    assert second.current["VPWR"] / first.current["VPWR"] == pytest.approx(1 + 1e-6, rel=1e-8)


def test_cell_leakage_power_is_mean_of_all_sources(tmp_path):
    low = {"VPWR": 2e-12, "VPB": 1e-12, "VGND": -2.5e-12, "VNB": -0.5e-12, "A": -3e-15}
    high = {"VPWR": 4e-12, "VPB": 5e-12, "VGND": -6e-12, "VNB": -3.006e-12, "A": 6e-15}
    cell = CellData("case_inv", 3.75, ["A"], ["Y"], {"Y": "(!A)"}, {},
                    [StateData("!A", low), StateData("A", high)])
    corner = corners.Corner("tt", 1.5, 25)
    library = parsed(write(tmp_path, corner=corner, cells=[cell]))
    written = library.get_group("cell", "case_inv")["cell_leakage_power"]
    # in pW, the case header's unit, with A high adding its own power
    assert written == pytest.approx((1.5 * 3e-12 + 1.5 * (9e-12 + 6e-15)) / 2 / 1e-12, rel=1e-7)


def test_leakage_group_holds_vpwr_and_vpb():
    state = StateData("A", {"VPWR": 2e-12, "VPB": 3e-12, "VGND": -4e-12, "VNB": -1e-12, "A": 0.0})
    groups = liberty.leakage_groups(state, 1.6, "1nW")
    assert [group["related_pg_pin"].value for group in groups] == ["VPWR"]
    assert float(groups[0]["value"]) == pytest.approx(8.0e-3, rel=1e-7)


# header

@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
def test_kit_derate_reaches_written_header(tmp_path, kit_name):
    shipped = kit.shipped_liberty(kit_name, "tt_025C_1v80")
    with kit.open_text(shipped) as stream:
        derate = float(re.search(r"slew_derate_from_library\s*:\s*([0-9.]+)", stream.read(200000)).group(1))
    header = kit.read_header(kit_name)
    path = liberty.write_library(tmp_path / f"{kit_name}.lib", kit_name, corners.Corner("ss", 1.60, 125),
                                 header, made_up_cells(), PROVENANCE)
    library = parsed(path)
    assert library.args[0].value == f"sky130_fd_sc_{kit_name}__ss_125C_1v60"
    assert library["slew_derate_from_library"] == derate
    voltage_map = {entry[0]: entry[1] for entry in library.get_attributes("voltage_map")}
    assert voltage_map["VPWR"] == voltage_map["VPB"] == 1.6
    assert voltage_map["VGND"] == voltage_map["VNB"] == 0
    assert library["nom_voltage"] == 1.6 and library["nom_temperature"] == 125
    conditions = library.get_group("operating_conditions", "ss_125C_1v60")
    assert (conditions["voltage"], conditions["process"], conditions["temperature"]) == (1.6, 1, 125)
    assert library["default_operating_conditions"].value == "ss_125C_1v60"


def test_case_header_reaches_written_header(tmp_path):
    library = parsed(write(tmp_path, corner=corners.Corner("ff", 1.95, -40)))
    assert library["time_unit"].value == "1ps"
    assert library["capacitive_load_unit"] == [1, "ff"]
    assert library["input_threshold_pct_fall"] == 55
    assert library["slew_upper_threshold_pct_fall"] == 85
    assert library["slew_derate_from_library"] == 0.6
    assert library["default_max_transition"] == 1.25
    voltage_map = {entry[0]: entry[1] for entry in library.get_attributes("voltage_map")}
    assert voltage_map == {"VPWR": 1.95, "VGND": 0, "VPB": 1.95, "VNB": 0, "KAPWR": 1.95, "VSS": 0}
    assert library.args[0].value == "sky130_fd_sc_hd__ff_n40C_1v95"


def test_odd_voltage_map_entry_raises(tmp_path):
    header = case_header()
    header.voltage_map["LOWLVPWR"] = 1.2
    with pytest.raises(liberty.LibertyError, match="LOWLVPWR"):
        write(tmp_path, header=header)


def test_extrapolated_corner_is_marked(tmp_path):
    text = write(tmp_path, corner=EXTRAPOLATED).read_text()
    preamble = text[: text.index("library (")]
    assert f"/* {corners.EXTRAPOLATED_NOTE} */" in preamble
    assert parsed(tmp_path / "case.lib")["comment"].value == corners.EXTRAPOLATED_NOTE

    qualified = write(tmp_path, corner=HOT, name="hot.lib").read_text()
    assert corners.EXTRAPOLATED_NOTE not in qualified
    assert "comment :" not in qualified


def test_preamble_names_the_run(tmp_path):
    lines = write(tmp_path).read_text().splitlines()
    assert lines[0].startswith("/* generated by ogleak") and "sky130_fd_sc_hd__tt_125C_1v80" in lines[0]
    for key, value in PROVENANCE.items():
        assert f"/* {key}: {value} */" in lines


@pytest.mark.parametrize("provenance", [
    {"command": "ogleak lib"},
    {"run": "one", "command": ""},
    {"run": "one */ two", "command": "ogleak lib"},
])
def test_bad_provenance_raises(tmp_path, provenance):
    with pytest.raises(liberty.LibertyError):
        liberty.write_library(tmp_path / "case.lib", "hd", HOT, case_header(), made_up_cells(), provenance)
    assert not (tmp_path / "case.lib").exists()


# refused input

def replace_state(cell, index, **changes):
    state = cell.states[index]
    cell.states[index] = StateData(changes.get("when", state.when), changes.get("currents", state.currents))
    return cell


def broken_cells():
    inv = lambda: made_up_cell("case_inv", ["A"], ["Y"], {"Y": "(!A)"})
    nand = lambda: made_up_cell("case_nand2", ["A", "B"], ["Y"], {"Y": "(!A) | (!B)"})
    without_vnb = {pin: value for pin, value in inv().states[0].currents.items() if pin != "VNB"}
    with_output = dict(inv().states[0].currents, Y=1e-15)
    with_nan = dict(inv().states[0].currents, VPB=float("nan"))
    short = inv()
    short.states.pop()
    return {
        "missing current": (replace_state(inv(), 0, currents=without_vnb), "has currents for"),
        "extra current": (replace_state(inv(), 0, currents=with_output), "has currents for"),
        "nan current": (replace_state(inv(), 0, currents=with_nan), "current VPB is nan"),
        "missing state": (short, "has 1 states, expected 2"),
        "repeated state": (replace_state(nand(), 1, when="!A&!B"), "given twice"),
        "inputs out of order": (replace_state(nand(), 1, when="B&!A"), "in order"),
        "unknown input": (replace_state(inv(), 1, when="X"), "in order"),
        "no function": (CellData("case_inv", 1.0, ["A"], ["Y"], {}, {}, inv().states), "has no function"),
        "three_state on an input": (CellData("case_inv", 1.0, ["A"], ["Y"], {"Y": "!A"}, {"A": "1"}, inv().states),
                                    "not an output"),
    }


@pytest.mark.parametrize("case", list(broken_cells()))
def test_bad_cell_data_raises(tmp_path, case):
    cell, message = broken_cells()[case]
    with pytest.raises(liberty.LibertyError, match=message):
        write(tmp_path, cells=[cell])


@pytest.mark.parametrize("name, message", [
    ("garbled.lib", "does not parse"),
    ("no_when.lib", "when"),
    ("bad_value.lib", "not a number"),
    ("no_unit.lib", "leakage_power_unit"),
    ("absent.lib", "cannot be read"),
])
def test_bad_library_raises(name, message):
    with pytest.raises(checks.CheckError, match=message):
        checks.read_library(CASES / name)


def test_group_must_hold_a_positive_power():
    tiny = StateData("A", {"VPWR": 1e-18, "VPB": 0.0, "VGND": -1e-18, "VNB": 0.0, "A": 0.0})
    assert float(liberty.leakage_groups(tiny, 1.8, "1nW")[0]["value"]) == pytest.approx(1.8e-9)
    for vpwr in (0.0, -1e-18):
        drawn = StateData("A", {"VPWR": vpwr, "VPB": 0.0, "VGND": -vpwr, "VNB": 0.0, "A": 0.0})
        with pytest.raises(liberty.LibertyError, match="not a positive power"):
            liberty.leakage_groups(drawn, 1.8, "1nW")


# signed zero

@pytest.mark.parametrize("value, text", [(-0.0, "0"), (0.0, "0"), (-1e-300, "-1e-300"), (5e-324, "4.9406565e-324")])
def test_zero_is_written_without_a_sign(value, text):
    assert liberty.number(value) == text


def test_gate_leakage_of_a_zero_current_reads_0(tmp_path):
    inv = made_up_cell("case_inv", ["A"], ["Y"], {"Y": "(!A)"})
    inv.states[0].currents["A"] = -0.0
    text = write(tmp_path, cells=[inv]).read_text()
    # !A is state 0, so its input current is the low value of both states' gate_leakage
    assert re.findall(r"input_low_value : (\S+);", text) == ["0", "0"]
    assert not re.search(r"[:,\"]\s*-0(?![.\de])", text)
    written = checks.read_library(tmp_path / "case.lib")["case_inv"]
    assert written.states[0].gate["A"] == {"low": 0.0, "high": pytest.approx(8e-17)}


# held three-state output

def balanced(currents):
    """VNB takes what the others leave, so that Kirchhoff's law holds exactly."""
    currents["VNB"] = -sum(currents.values())
    return currents


def held_einvp():
    states = []
    for index, (a, enabled) in enumerate(itertools.product((False, True), repeat=2)):
        when = ("A" if a else "!A") + "&" + ("TE" if enabled else "!TE")
        factor = 1 + 0.1 * index
        gates = {"A": (index + 1) * 1e-17 if a else -(index + 1) * 1e-17,
                 "TE": (index + 5) * 1e-17 if enabled else -(index + 5) * 1e-17}
        if enabled:
            states.append(StateData(when, balanced(dict(gates, VPWR=90e-12 * factor, VPB=4e-12, VGND=-70e-12))))
            continue
        low = balanced(dict(gates, VPWR=60e-12 * factor, VPB=3e-12, VGND=-8e-12, Z=-50e-12 * factor))
        high = balanced({"A": 2 * gates["A"], "TE": 2 * gates["TE"], "VPWR": 20e-12 * factor, "VPB": 2e-12,
                         "VGND": -55e-12, "Z": 40e-12 * factor})
        mean = {pin: (low[pin] + high[pin]) / 2 for pin in list(kit.POWER_PINS) + ["A", "TE"]}
        states.append(StateData(when, mean, {"low": low, "high": high}, "Z"))
    return CellData("case_einvp", 6.25, ["A", "TE"], ["Z"], {"Z": "(!A)"}, {"Z": "(!TE)"}, states)


def leakage_current_groups(library, cell_name):
    return {group["when"].value: group for group in library.get_group("cell", cell_name).get_groups("leakage_current")}


@pytest.mark.parametrize("swapped", [False, True])
def test_group_power_adds_the_high_hold_output_alone(swapped):
    first = {"VPWR": 30e-12, "VPB": 2e-12, "VGND": -25e-12, "VNB": -1e-12, "A": 0.0, "Z": -6e-12}
    second = {"VPWR": 10e-12, "VPB": 1e-12, "VGND": -48e-12, "VNB": -3e-12, "A": 0.0, "Z": 40e-12}
    low, high = (second, first) if swapped else (first, second)
    state = StateData("A", {}, {"low": low, "high": high}, "Z")
    # 1.8 V times the mean of 32 pA and 11 pA + 40 pA, or of 11 pA and 32 pA - 6 pA
    assert liberty.group_power(state, 1.8) == pytest.approx(3.33e-11 if swapped else 7.47e-11, rel=1e-12, abs=0)


def test_held_states_write_a_group_per_hold(tmp_path):
    cell = held_einvp()
    library = parsed(write(tmp_path, corner=corners.Corner("tt", 1.5, 25), cells=[cell]))
    states = {state.when: state for state in cell.states}
    groups = leakage_current_groups(library, "case_einvp")
    assert list(groups) == ["!A&!TE&!Z", "!A&!TE&Z", "!A&TE", "A&!TE&!Z", "A&!TE&Z", "A&TE"]

    # in uA, the case header's unit
    held = groups["A&!TE&Z"]
    high = states["A&!TE"].holds["high"]
    for pin in kit.POWER_PINS:
        assert held.get_group("pg_current", pin)["value"] == pytest.approx(high[pin] / 1e-6, rel=1e-7, abs=0)
    gate = held.get_group("gate_leakage", "A")
    assert (gate["input_low_value"], gate["input_high_value"]) == pytest.approx(
        (states["!A&!TE"].holds["high"]["A"] / 1e-6, high["A"] / 1e-6), rel=1e-7, abs=0)
    gate = held.get_group("gate_leakage", "TE")
    assert (gate["input_low_value"], gate["input_high_value"]) == pytest.approx(
        (high["TE"] / 1e-6, states["A&TE"].currents["TE"] / 1e-6), rel=1e-7, abs=0)
    gate = groups["!A&!TE&!Z"].get_group("gate_leakage", "A")
    assert gate["input_high_value"] == pytest.approx(states["A&!TE"].holds["low"]["A"] / 1e-6, rel=1e-7, abs=0)

    # an enabled state takes the mean of a held neighbour
    gate = groups["A&TE"].get_group("gate_leakage", "TE")
    assert gate["input_low_value"] == pytest.approx(states["A&!TE"].currents["TE"] / 1e-6, rel=1e-7, abs=0)

    powers = {group["when"].value: group["value"]
              for group in library.get_group("cell", "case_einvp").get_groups("leakage_power")}
    low = states["A&!TE"].holds["low"]
    by_hand = 1.5 * (low["VPWR"] + low["VPB"] + high["VPWR"] + high["VPB"] + high["Z"]) / 2
    assert powers["A&!TE"] == pytest.approx(by_hand / 1e-12, rel=1e-7, abs=0)
    mean = sum(liberty.state_power(state, cell.inputs, 1.5) for state in cell.states) / 4
    assert library.get_group("cell", "case_einvp")["cell_leakage_power"] == pytest.approx(mean / 1e-12, rel=1e-7, abs=0)


def broken_holds():
    def changed(change):
        cell = held_einvp()
        change(cell.states[2])
        return cell

    def without(hold, pin):
        return lambda state: state.holds[hold].pop(pin)

    def only_low(state):
        del state.holds["high"]

    def held_input(state):
        state.held = "A"

    inverter = held_einvp()
    inverter.three_state = {}
    return {
        "low hold without VPB": (changed(without("low", "VPB")), "A&!TE low hold has currents for"),
        "high hold without TE": (changed(without("high", "TE")), "A&!TE high hold has currents for"),
        "high hold without Z": (changed(without("high", "Z")), "A&!TE high hold has currents for"),
        "one hold": (changed(only_low), "needs a low and a high hold"),
        "input held": (changed(held_input), "holds A, which is not a three-state output"),
        "output not three-state": (inverter, "holds Z, which is not a three-state output"),
    }


@pytest.mark.parametrize("case", list(broken_holds()))
def test_bad_hold_raises(tmp_path, case):
    cell, message = broken_holds()[case]
    with pytest.raises(liberty.LibertyError, match=message):
        write(tmp_path, cells=[cell])
