import re

import pytest

from ogleak import checks, corners, kit, liberty
from ogleak.liberty import CellData, StateData

CORNER = corners.Corner("tt", 1.80, 125)
PROVENANCE = {"run": "read-back test", "command": "pytest"}


def inverter(low_vpwr=40e-12, high_vpwr=200e-12):
    low = {"VPWR": low_vpwr, "VGND": -low_vpwr + 1e-12, "VPB": 3e-12, "VNB": -4e-12, "A": -2e-17}
    high = {"VPWR": high_vpwr, "VGND": -high_vpwr - 2e-12, "VPB": 1e-12, "VNB": 1e-12, "A": 5e-17}
    return CellData("case_inv", 3.75, ["A"], ["Y"], {"Y": "(!A)"}, {},
                    [StateData("!A", low), StateData("A", high)])


def written(tmp_path, cell):
    return liberty.write_library(tmp_path / "case.lib", "hd", CORNER, kit.read_header("hd"), [cell], PROVENANCE)


def scaled(cell, when, pin, factor):
    states = [StateData(state.when, dict(state.currents)) for state in cell.states]
    for state in states:
        if state.when == when:
            state.currents[pin] *= factor
    return CellData(cell.name, cell.area, cell.inputs, cell.outputs, cell.functions, cell.three_state, states)


# read-back

def test_clean_library_passes(tmp_path):
    cell = inverter()
    report = checks.readback(written(tmp_path, cell), [cell], CORNER.vdd)
    assert not report.failures
    # per state: the group, four pg pins and both levels of A, then the cell mean
    assert report.compared == 2 * (1 + 4 + 2) + 1


def test_just_past_the_printed_digits_fails(tmp_path):
    cell = inverter()
    path = written(tmp_path, cell)
    assert not checks.readback(path, [scaled(cell, "A", "VGND", 1 + 0.9e-7)], CORNER.vdd).failures
    report = checks.readback(path, [scaled(cell, "A", "VGND", 1 + 1.1e-7)], CORNER.vdd)
    assert [line.split(":")[0] for line in report.failures] == ["case_inv A VGND current"]


def test_wrong_writer_scale_fails(tmp_path, monkeypatch):
    # the writer's own unit table taking mA for uA writes every current 1000 times too large
    cell = inverter()
    monkeypatch.setitem(kit._PREFIXES, "m", 1e-6)
    path = written(tmp_path, cell)
    monkeypatch.undo()
    report = checks.readback(path, [cell], CORNER.vdd)
    currents = [line for line in report.failures if " current:" in line]
    assert len(currents) == 2 * 4


def test_unit_size():
    assert checks.unit_size("1nW", "W") == pytest.approx(1e-9, rel=1e-15)
    assert checks.unit_size("1mA", "A") == pytest.approx(1e-3, rel=1e-15)
    assert checks.unit_size("10uA", "A") == pytest.approx(1e-5, rel=1e-15)
    for text, base in (("1mA", "W"), ("1xA", "A"), ("", "W"), ("mA", "A")):
        with pytest.raises(checks.CheckError):
            checks.unit_size(text, base)


def test_worst_is_the_larger_in_either_order(tmp_path):
    cell = inverter()
    path = written(tmp_path, cell)
    small, large = 1 + 0.3e-7, 1 + 0.8e-7
    first = scaled(scaled(cell, "!A", "VGND", small), "A", "VGND", large)
    second = scaled(scaled(cell, "!A", "VGND", large), "A", "VGND", small)
    worst_first = checks.readback(path, [first], CORNER.vdd)
    worst_second = checks.readback(path, [second], CORNER.vdd)
    assert worst_first.worst_item == "case_inv A VGND current"
    assert worst_second.worst_item == "case_inv !A VGND current"
    assert 0.7 < worst_first.worst < 1.0 and 0.7 < worst_second.worst < 1.0


def test_exchanged_whens_fail(tmp_path):
    cell = inverter()
    path = written(tmp_path, cell)
    text = path.read_text().replace('"!A"', '"X"').replace('"A"', '"!A"').replace('"X"', '"A"')
    path.write_text(text)
    report = checks.readback(path, [cell], CORNER.vdd)
    assert len(report.failures) >= 4


def test_exchanged_gate_levels_fail(tmp_path):
    cell = inverter()
    path = written(tmp_path, cell)
    text = path.read_text().replace("input_low_value", "input_x_value").replace(
        "input_high_value", "input_low_value").replace("input_x_value", "input_high_value")
    path.write_text(text)
    report = checks.readback(path, [cell], CORNER.vdd)
    assert sorted(line.split(":")[0] for line in report.failures) == [
        "case_inv !A A input_high_value", "case_inv !A A input_low_value",
        "case_inv A A input_high_value", "case_inv A A input_low_value"]


def test_cell_mean_is_checked(tmp_path):
    cell = inverter()
    path = written(tmp_path, cell)
    text = path.read_text()
    mean = re.search(r"^ +cell_leakage_power : (\S+);", text, re.M)
    path.write_text(text.replace(mean.group(0), f"cell_leakage_power : {2 * float(mean.group(1))};"))
    report = checks.readback(path, [cell], CORNER.vdd)
    assert [line.split(":")[0] for line in report.failures] == ["case_inv cell_leakage_power"]


def test_missing_state_and_cell_fail(tmp_path):
    cell = inverter()
    path = written(tmp_path, cell)
    other = CellData("case_other", 1.0, ["A"], ["Y"], {"Y": "(A)"}, {}, cell.states)
    report = checks.readback(path, [cell, other], CORNER.vdd)
    assert report.failures == ["case_other: not in the library"]
    three = CellData("case_inv", 3.75, ["A", "B"], ["Y"], {}, {},
                     [StateData("!A&B", dict(cell.states[0].currents, B=0.0))]
                     + [StateData(state.when + "&!B", dict(state.currents, B=0.0)) for state in cell.states]
                     + [StateData("A&B", dict(cell.states[1].currents, B=0.0))])
    failures = checks.readback(path, [three], CORNER.vdd).failures
    assert "case_inv: state !A&B is missing" in failures


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(checks.CheckError, match="cannot be read"):
        checks.readback(tmp_path / "none.lib", [inverter()], CORNER.vdd)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (y) { leakage_power () { when : ")
    with pytest.raises(checks.CheckError, match="does not parse"):
        checks.readback(garbled, [inverter()], CORNER.vdd)


@pytest.mark.parametrize("old, new, message", [
    ('leakage_power_unit : "1nW";', "", "leakage_power_unit"),
    ('current_unit : "1mA";', 'current_unit : "1 mW";', "current_unit|unit of A"),
    ('current_unit : "1mA";', 'current_unit : "1furlong";', "unit of A"),
])
def test_missing_or_garbled_unit_raises(tmp_path, old, new, message):
    path = written(tmp_path, inverter())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(checks.CheckError, match=message):
        checks.readback(path, [inverter()], CORNER.vdd)


def test_garbled_value_raises(tmp_path):
    path = written(tmp_path, inverter())
    text = path.read_text()
    value = re.search(r"value : (\S+);", text[text.index("pg_current"):]).group(0)
    path.write_text(text.replace(value, 'value : "lots";', 1))
    with pytest.raises(checks.CheckError, match="not a number"):
        checks.readback(path, [inverter()], CORNER.vdd)


def test_nothing_compared_fails(tmp_path):
    report = checks.readback(written(tmp_path, inverter()), [], CORNER.vdd)
    assert report.failures and "nothing was compared" in report.failures[0]


def test_garbled_when_raises():
    with pytest.raises(checks.CheckError):
        checks.canonical_when("A&&B")
    assert checks.canonical_when("!B&A") == checks.canonical_when("A&!B")


def test_group_without_the_nwell_power_fails(tmp_path):
    cell = inverter()
    path = written(tmp_path, cell)
    low = cell.states[0].currents
    text = path.read_text()
    group = text.index('when : "!A"')
    value = re.search(r"value : (\S+);", text[group:])
    vpwr_only = f"value : {CORNER.vdd * low['VPWR'] / 1e-9:.8g};"
    path.write_text(text[:group] + text[group:].replace(value.group(0), vpwr_only, 1))
    report = checks.readback(path, [cell], CORNER.vdd)
    assert [line.split(":")[0] for line in report.failures] == ["case_inv !A VPWR and VPB power"]


def test_leftover_nwell_group_fails(tmp_path):
    cell = inverter()
    path = written(tmp_path, cell)
    text = path.read_text()
    start = text.index("    leakage_power () {")
    end = text.index("    }\n", start) + len("    }\n")
    extra = text[start:end].replace('related_pg_pin : "VPWR"', 'related_pg_pin : "VPB"')
    path.write_text(text[:end] + extra + text[end:])
    report = checks.readback(path, [cell], CORNER.vdd)
    assert any("not VPWR alone" in line for line in report.failures)


def test_repeated_group_raises(tmp_path):
    path = written(tmp_path, inverter())
    text = path.read_text()
    start = text.index("    leakage_power () {")
    end = text.index("    }\n", start) + len("    }\n")
    path.write_text(text[:end] + text[start:end] + text[end:])
    with pytest.raises(checks.CheckError, match="twice"):
        checks.read_library(path)


def test_kit_units_by_hand(tmp_path):
    # hd writes power in nW and currents in mA
    cell = inverter()
    text = written(tmp_path, cell).read_text()
    assert 'leakage_power_unit : "1nW"' in text and 'current_unit : "1mA"' in text
    vpwr = re.findall(r'pg_current \("?VPWR"?\) \{\s*value : (\S+);', text)
    assert [float(value) for value in vpwr] == pytest.approx([40e-12 / 1e-3, 200e-12 / 1e-3], rel=1e-7)
    power = re.findall(r'related_pg_pin : "VPWR";\s*value : (\S+);', text)
    assert [float(value) for value in power] == pytest.approx([1.8 * 43e-12 / 1e-9, 1.8 * 201e-12 / 1e-9], rel=1e-7)


# states below the floor

def test_floor_just_past_the_limit():
    inside = checks.below_floor([("case", 0.99e-15, 0.2e-15)])
    assert not inside.failures and inside.judged == 1
    for figures in ([("case", 1.01e-15, 0.2e-15)], [("case", 0.2e-15, 1.01e-15)], [("case", 0.2e-15, -1.01e-15)]):
        report = checks.below_floor(figures)
        assert len(report.failures) == 1 and report.failures[0].startswith("case:")


def test_floor_highest_in_either_order():
    one, two = ("first", 3e-16, 1e-16), ("second", 2e-16, 6e-16)
    for figures in ([one, two], [two, one]):
        report = checks.below_floor(figures)
        assert (report.highest_item, report.highest) == ("second", 6e-16)


def test_floor_garbled_figure_fails():
    for bad in (float("nan"), None, "1e-16"):
        report = checks.below_floor([("case", 3e-16, bad)])
        assert len(report.failures) == 1 and report.judged == 0


ROWS = """# key  reason
ogleak-hd:arcs:sky130_fd_sc_hd__nand3_1/tt_n40C_1v80/leakage/!A&!B&!C  tool: below the floor
ogleak-hdll:arcs:sky130_fd_sc_hdll__nand2_1/tt_n40C_1v80/leakage/!A&!B  tool: below the floor
ogleak-hd:arcs:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/leakage/!A&!B  a row of another kind
ogleak:gmin:low-temperature  tool: not a leakage item
"""


def test_listed_floor_states():
    assert checks.listed_floor_states(ROWS) == [("hd", "nand3_1", "tt_n40C_1v80", "!A&!B&!C"),
                                               ("hdll", "nand2_1", "tt_n40C_1v80", "!A&!B")]
    with pytest.raises(checks.CheckError, match="kit hd and library hdll"):
        checks.listed_floor_states("ogleak-hd:arcs:sky130_fd_sc_hdll__inv_1/tt_n40C_1v80/leakage/!A  tool: x")


def test_row_without_a_judged_state_fails():
    listed = checks.listed_floor_states(ROWS)
    judged = {("hd", "nand3_1", "tt_n40C_1v80", "!A&!B&!C")}
    both = (("hd", "hdll"), ("nand3_1", "nand2_1"), {"tt_n40C_1v80"})
    failures = checks.unbacked_rows(listed, judged, *both)
    assert len(failures) == 1 and "hdll nand2_1 tt_n40C_1v80 !A&!B" in failures[0]
    assert checks.unbacked_rows(listed, judged, ("hd",), ("nand3_1", "nand2_1"), {"tt_n40C_1v80"}) == []
    assert checks.unbacked_rows(listed, set(), *both[:2], {"tt_025C_1v80"}) == []


# held three-state output

def balanced(currents):
    currents["VNB"] = -sum(currents.values())
    return currents


def einvp(scale=1.0, outputs=("Z",)):
    """Enabled states draw from VPWR; with TE low Z is held at 0 V (I(Z) out of the cell) and at VDD (into it)."""
    states = []
    for index, (a, enabled) in enumerate([(False, False), (False, True), (True, False), (True, True)]):
        when = ("A" if a else "!A") + "&" + ("TE" if enabled else "!TE")
        factor = (1 + 0.1 * index) * scale
        gates = {"A": 3e-17 if a else -3e-17, "TE": 7e-17 if enabled else -7e-17}
        if enabled:
            states.append(StateData(when, balanced(dict(gates, VPWR=90e-12 * factor, VPB=4e-12 * scale,
                                                        VGND=-70e-12 * factor))))
            continue
        low = balanced(dict(gates, VPWR=60e-12 * factor, VPB=3e-12 * scale, VGND=-8e-12 * scale, Z=-50e-12 * factor))
        high = balanced(dict(gates, VPWR=20e-12 * factor, VPB=2e-12 * scale, VGND=-55e-12 * scale, Z=40e-12 * factor))
        mean = {pin: (low[pin] + high[pin]) / 2 for pin in list(kit.POWER_PINS) + ["A", "TE"]}
        states.append(StateData(when, mean, {"low": low, "high": high}, "Z"))
    functions = {"Z": "(!A)", "Y": "(A)"}
    return CellData("case_einvp", 6.25, ["A", "TE"], list(outputs), {name: functions[name] for name in outputs},
                    {"Z": "(!TE)"}, states)


def shifted(cell, when, hold, pin, factor=1.0, offset=0.0):
    """A copy of the cell data with one current of one hold changed."""
    copied = CellData(cell.name, cell.area, cell.inputs, cell.outputs, cell.functions, cell.three_state, [])
    for state in cell.states:
        holds = None if state.holds is None else {name: dict(currents) for name, currents in state.holds.items()}
        if state.when == when:
            holds[hold][pin] = holds[hold][pin] * factor + offset
        copied.states.append(StateData(state.when, dict(state.currents), holds, state.held))
    return copied


def leakage_current_text(text, when):
    start = text.index(f'    leakage_current () {{\n      when : "{when}";')
    end = text.index("\n    }\n", start) + len("\n    }\n")
    return start, end


def test_held_cell_passes(tmp_path):
    cell = einvp()
    report = checks.readback(written(tmp_path, cell), [cell], CORNER.vdd)
    assert report.failures == []
    # enabled states: the group, four pg pins, two levels of two inputs; held states: the group and per hold
    # four pg pins, two levels of two inputs and I(Z); then the cell mean
    assert report.compared == 2 * (1 + 4 + 4) + 2 * (1 + 2 * (4 + 4 + 1)) + 1


def group_value(path, when):
    text = path.read_text()
    group = text.index(f'when : "{when}";')
    value = re.search(r"value : (\S+);", text[group:])
    return text, group, value


def write_group(path, when, watts):
    text, group, value = group_value(path, when)
    path.write_text(text[:group] + text[group:].replace(value.group(0), f"value : {watts / 1e-9:.8g};", 1))


@pytest.mark.parametrize("share, passes", [(0.5e-7, True), (2e-7, False), (-0.5e-7, True), (-2e-7, False)])
def test_held_power_just_past_the_printed_digits_fails(tmp_path, share, passes):
    cell = einvp()
    path = written(tmp_path, cell)
    _, _, value = group_value(path, "A&!TE")
    write_group(path, "A&!TE", float(value.group(1)) * 1e-9 * (1 + share))
    failures = checks.readback(path, [cell], CORNER.vdd).failures
    assert [line.split(":")[0] for line in failures] == ([] if passes else ["case_einvp A&!TE power with Z held"])


def faulty_groups(state, vdd):
    """Groups that a wrong writer could make of a held state."""
    low, high = state.holds["low"], state.holds["high"]
    supplied = {hold: vdd * (currents["VPWR"] + currents["VPB"]) for hold, currents in state.holds.items()}
    right = (supplied["low"] + supplied["high"] + vdd * high["Z"]) / 2
    return {"without VDD times I(Z)": (supplied["low"] + supplied["high"]) / 2,
            "the low hold's I(Z)": (supplied["low"] + supplied["high"] + vdd * low["Z"]) / 2,
            "doubled": 2 * right}


@pytest.mark.parametrize("scale", [1.0, 0.001])
@pytest.mark.parametrize("fault", ["without VDD times I(Z)", "the low hold's I(Z)", "doubled"])
def test_writer_fault_of_a_held_group_fails_at_any_size(tmp_path, scale, fault):
    # at 0.001 the whole group lies near 0.1 pW, far below the 1 pA floor of the three-state bound
    cell = einvp(scale=scale)
    path = written(tmp_path, cell)
    state = next(state for state in cell.states if state.when == "A&!TE")
    write_group(path, "A&!TE", faulty_groups(state, CORNER.vdd)[fault])
    failures = checks.readback(path, [cell], CORNER.vdd).failures
    assert [line.split(":")[0] for line in failures] == ["case_einvp A&!TE power with Z held"]


def recovered_bound(cell, when, hold):
    state = next(state for state in cell.states if state.when == when)
    session = state.holds[hold]
    terms = [session[pin] for pin in list(kit.POWER_PINS) + ["A", "TE"]]
    return checks._recovered_bound(session, terms)


@pytest.mark.parametrize("scale", [1.0, 0.001])
@pytest.mark.parametrize("hold", ["low", "high"])
@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_output_current_just_past_its_bound_fails(tmp_path, scale, hold, share, passes):
    cell = einvp(scale=scale)
    path = written(tmp_path, cell)
    bound = recovered_bound(cell, "A&!TE", hold)
    assert bound < 0.05 * abs(cell.states[2].holds[hold]["Z"]) or bound < 1e-12
    failures = checks.readback(path, [shifted(cell, "A&!TE", hold, "Z", offset=share * bound)], CORNER.vdd).failures
    items = [line.split(":")[0] for line in failures]
    assert (f"case_einvp A&!TE {hold} hold Z current" in items) is not passes
    # the high hold's I(Z) is part of the group, which the printed digits hold far tighter
    others = ["case_einvp A&!TE power with Z held", "case_einvp cell_leakage_power"] if hold == "high" else []
    assert [item for item in items if "Z current" not in item] == others


def test_worst_held_current_in_either_order(tmp_path):
    cell = einvp()
    path = written(tmp_path, cell)
    held, other = recovered_bound(cell, "A&!TE", "low"), recovered_bound(cell, "!A&!TE", "low")
    first = shifted(shifted(cell, "A&!TE", "low", "Z", offset=0.3 * held), "!A&!TE", "low", "Z", offset=0.6 * other)
    second = shifted(shifted(cell, "A&!TE", "low", "Z", offset=0.6 * held), "!A&!TE", "low", "Z", offset=0.3 * other)
    worst_first = checks.readback(path, [first], CORNER.vdd)
    worst_second = checks.readback(path, [second], CORNER.vdd)
    assert worst_first.failures == worst_second.failures == []
    assert worst_first.worst_item == "case_einvp !A&!TE low hold Z current"
    assert worst_second.worst_item == "case_einvp A&!TE low hold Z current"


def test_missing_hold_group_fails(tmp_path):
    cell = einvp()
    path = written(tmp_path, cell)
    text = path.read_text()
    start, end = leakage_current_text(text, "A&!TE&Z")
    path.write_text(text[:start] + text[end:])
    failures = checks.readback(path, [cell], CORNER.vdd).failures
    assert failures == ["case_einvp A&!TE: no leakage_current with Z held high"]


def test_doubled_hold_group_fails(tmp_path):
    cell = einvp()
    path = written(tmp_path, cell)
    text = path.read_text()
    start, end = leakage_current_text(text, "!A&!TE&!Z")
    path.write_text(text[:end] + text[start:end] + text[end:])
    with pytest.raises(checks.CheckError, match="!A&!TE&!Z: given twice"):
        checks.read_library(path)

    path.write_text(text[:end] + text[start:end].replace('"!A&!TE&!Z"', '"!TE&!Z&!A"') + text[end:])
    failures = checks.readback(path, [cell], CORNER.vdd).failures
    assert failures[0] == "case_einvp: when '!TE&!A' appears twice"


def test_hold_of_another_output_fails(tmp_path):
    cell = einvp(outputs=("Z", "Y"))
    path = written(tmp_path, cell)
    assert not checks.readback(path, [cell], CORNER.vdd).failures
    path.write_text(path.read_text().replace('when : "A&!TE&Z";', 'when : "A&!TE&Y";'))
    assert checks.readback(path, [cell], CORNER.vdd).failures == [
        "case_einvp A&!TE: leakage_current 'A&!TE&Y' holds Y, not Z",
        "case_einvp A&!TE: no leakage_current with Z held high"]


def test_hold_of_an_enabled_state_fails(tmp_path):
    cell = einvp()
    path = written(tmp_path, cell)
    path.write_text(path.read_text().replace('when : "A&TE";\n      pg_current', 'when : "A&TE&Z";\n      pg_current'))
    failures = checks.readback(path, [cell], CORNER.vdd).failures
    assert failures[0] == "case_einvp A&TE: leakage_current 'A&TE&Z' holds an output in a state that is not held"
    assert "case_einvp A&TE: no pg_current for VPWR" in failures


def test_garbled_hold_value_raises(tmp_path):
    path = written(tmp_path, einvp())
    text = path.read_text()
    start, end = leakage_current_text(text, "!A&!TE&Z")
    value = re.search(r"value : (\S+);", text[start:end]).group(0)
    path.write_text(text[:start] + text[start:end].replace(value, 'value : "lots";', 1) + text[end:])
    with pytest.raises(checks.CheckError, match="!A&!TE&Z VPWR: value is 'lots', not a number"):
        checks.readback(path, [einvp()], CORNER.vdd)
