import gzip
import math
from pathlib import Path

import pytest

from ogleak import checks, flow, kit, netlist, threestate, timing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "three_state"
EINVP = "sky130_fd_sc_hd__einvp_1"
PS = 1e-12
FF = 1e-15


def fake_kit(monkeypatch, tmp_path, text, kit_name="hd"):
    if kit_name == "hd":
        folder = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
        folder.mkdir(parents=True)
        (folder / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(text)
    else:
        folder = tmp_path / "sky130_fd_sc_hdll/nldm"
        folder.mkdir(parents=True)
        with gzip.open(folder / "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz", "wt") as stream:
            stream.write(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(kit, "SHIPPED_CELLS", ("einvp_1",))


def case_text(name="einvp.lib"):
    return (CASES / name).read_text()


def read_case(monkeypatch, tmp_path, text, kit_name="hd"):
    fake_kit(monkeypatch, tmp_path, text, kit_name)
    return kit.shipped_disable(kit_name, "tt_025C_1v80", kit.full_name(kit_name, "einvp_1"))


# kit disable tables

def test_disable_tables_in_the_file_units(monkeypatch, tmp_path):
    tables = read_case(monkeypatch, tmp_path, case_text())
    slews, loads, values = tables["rise"]
    assert slews == pytest.approx([10 * PS, 100 * PS, 1000 * PS])
    assert loads == pytest.approx([2 * FF, 20 * FF])
    assert values == [pytest.approx([13 * PS, 13.1 * PS]), pytest.approx([16 * PS, 16.1 * PS]),
                      pytest.approx([44 * PS, 44.1 * PS])]
    assert tables["fall"][2][0] == pytest.approx([95 * PS, 96 * PS])


def test_disable_tables_follow_the_time_unit(monkeypatch, tmp_path):
    tables = read_case(monkeypatch, tmp_path, case_text().replace('"1ns"', '"1ps"'))
    assert tables["fall"][0] == pytest.approx([0.01 * PS, 0.1 * PS, 1 * PS])
    assert tables["fall"][2][0] == pytest.approx([0.095 * PS, 0.096 * PS])
    assert tables["fall"][1] == pytest.approx([2 * FF, 20 * FF])


def test_disable_tables_follow_the_load_unit(monkeypatch, tmp_path):
    tables = read_case(monkeypatch, tmp_path, case_text().replace('"pf"', '"ff"'))
    assert tables["rise"][1] == pytest.approx([0.002 * FF, 0.02 * FF])


def test_one_group_per_edge_reads_as_one_group(monkeypatch, tmp_path):
    tables = read_case(monkeypatch, tmp_path, case_text("split.lib"), "hdll")
    assert tables["rise"][2] == [pytest.approx([15 * PS, 15.1 * PS]), pytest.approx([40 * PS, 40.1 * PS])]
    assert tables["fall"][2] == [pytest.approx([102 * PS, 103 * PS]), pytest.approx([440 * PS, 441 * PS])]


@pytest.mark.parametrize("old, new, message", [
    ('"three_state_disable"', '"three_state_enable"', "no three_state_disable rise table"),
    ('cell_fall ("del_1_3_2")', 'fall_power ("del_1_3_2")', "cell_fall: given 0 times"),
    ('"0.0160000000, 0.0161000000"', '"0.0160000000, 0.01x1000000"', "'0.01x1000000' is not a number"),
    ('"0.0160000000, 0.0161000000"', '"0.0160000000"', "values row 2 holds 1 entries for 2 loads"),
    ('"0.0160000000, 0.0161000000"', '"0.0160000000, nan"', "not a finite number"),
    ('index_1("0.0100000000, 0.1000000000, 1.0000000000")', 'index_1("0.1000000000, 0.0100000000, 1.0000000000")',
     "index_1 does not rise strictly"),
    ('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
     'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";', "template axes"),
])
def test_missing_or_garbled_disable_table_fails(monkeypatch, tmp_path, old, new, message):
    text = case_text()
    assert old in text
    with pytest.raises(kit.KitError, match=message):
        read_case(monkeypatch, tmp_path, text.replace(old, new))


def test_second_table_of_an_edge_fails(monkeypatch, tmp_path):
    text = case_text().replace('"combinational"', '"three_state_disable_rise"')
    with pytest.raises(kit.KitError, match="a second rise disable table"):
        read_case(monkeypatch, tmp_path, text)


def test_missing_cell_is_named(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path, case_text())
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__einvp_2"):
        kit.shipped_disable("hd", "tt_025C_1v80", "sky130_fd_sc_hd__einvp_2")


@pytest.mark.parametrize("kit_name, rise, fall, load", [
    ("hd", 12.8623, 95.7091, 2.4256),
    ("hdll", 15.048, 102.7832, 2.4196),
])
def test_shipped_einvp_tables(kit_name, rise, fall, load):
    """First entries of the kits' own tables, in ps and fF."""
    tables = kit.shipped_disable(kit_name, "tt_025C_1v80", kit.full_name(kit_name, "einvp_1"))
    for edge, first in (("rise", rise), ("fall", fall)):
        slews, loads, values = tables[edge]
        assert len(slews) == len(values) == 7 and all(len(row) == 7 for row in values)
        assert slews[0] == pytest.approx(10 * PS) and slews[-1] == pytest.approx(1500 * PS)
        assert loads[0] == pytest.approx(load * FF)
        assert values[0][0] == pytest.approx(first * PS)


# kit disable check

KIT_SLEWS = [10 * PS, 100 * PS]
KIT_LOADS = [2 * FF, 20 * FF]
WRITTEN_SLEWS = [8 * PS, 50 * PS, 200 * PS]


def kit_tables(rise=(15 * PS, 30 * PS), fall=(80 * PS, 120 * PS)):
    return {edge: (KIT_SLEWS, KIT_LOADS, [[value, value] for value in values])
            for edge, values in (("rise", rise), ("fall", fall))}


def written_at(kit_values, shares):
    """A written table on the line that meets each kit slew at the kit value times (1 + share)."""
    (low, high), (first, second) = kit_values, shares
    low, high = low * (1 + first), high * (1 + second)
    slope = (high - low) / (KIT_SLEWS[1] - KIT_SLEWS[0])
    delays = [low + slope * (slew - KIT_SLEWS[0]) for slew in WRITTEN_SLEWS]
    return WRITTEN_SLEWS, delays


def test_written_table_is_taken_linearly_at_the_kit_slews():
    shipped = kit_tables()
    written = {"rise": written_at((15 * PS, 30 * PS), (0.1, 0.2)), "fall": written_at((80 * PS, 120 * PS), (0.1, 0.2))}
    result = checks.kit_disable(written, shipped)
    assert len(result.rows) == 2 * len(KIT_SLEWS) * len(KIT_LOADS)
    errors = sorted(row[-1] for row in result.rows)
    assert errors == pytest.approx([0.1] * 4 + [0.2] * 4)
    assert result.median == pytest.approx(0.15)
    assert result.passed


@pytest.mark.parametrize("share, passed", [(0.2501, False), (0.2499, True)])
def test_median_bound(share, passed):
    written = {"rise": written_at((15 * PS, 30 * PS), (share, share)),
               "fall": written_at((80 * PS, 120 * PS), (-share, -share))}
    result = checks.kit_disable(written, kit_tables())
    assert result.median == pytest.approx(share)
    assert result.passed is passed


def test_median_is_the_same_with_the_errors_in_either_order():
    shipped = kit_tables()
    first = {"rise": written_at((15 * PS, 30 * PS), (0.05, 0.40)), "fall": written_at((80 * PS, 120 * PS), (0.10, 0.30))}
    second = {"rise": written_at((15 * PS, 30 * PS), (0.30, 0.10)), "fall": written_at((80 * PS, 120 * PS), (0.40, 0.05))}
    errors = [0.05, 0.40, 0.10, 0.30]
    expected = sorted(errors)[1:3]
    for written in (first, second):
        result = checks.kit_disable(written, shipped)
        assert result.median == pytest.approx(sum(expected) / 2)
        assert result.passed


@pytest.mark.parametrize("written_slews", [
    [11 * PS, 50 * PS, 200 * PS],
    [8 * PS, 50 * PS, 100 * PS * (1 - 1e-6)],
])
def test_kit_slew_outside_the_written_slews_fails(written_slews):
    written = {edge: (written_slews, [20 * PS, 30 * PS, 40 * PS]) for edge in ("rise", "fall")}
    with pytest.raises(checks.CheckError, match="outside the written slews"):
        checks.kit_disable(written, kit_tables())


def test_kit_slew_on_the_end_of_the_written_slews_passes():
    written = {edge: ([10 * PS, 100 * PS], [15 * PS, 30 * PS]) for edge in ("rise", "fall")}
    result = checks.kit_disable(written, kit_tables(fall=(15 * PS, 30 * PS)))
    assert result.median == 0


@pytest.mark.parametrize("change, message", [
    (lambda tables: tables.pop("fall"), "no kit fall table"),
    (lambda tables: tables["rise"][2][1].__setitem__(0, float("nan")), "has no relative error"),
    (lambda tables: tables["rise"][2][1].__setitem__(0, 0.0), "has no relative error"),
    (lambda tables: tables["rise"][2][1].__setitem__(0, "0.1"), "has no relative error"),
    (lambda tables: tables["rise"][2][1].pop(), "does not hold 2 by 2 values"),
])
def test_missing_or_garbled_kit_table_fails(change, message):
    shipped = kit_tables()
    change(shipped)
    written = {edge: (WRITTEN_SLEWS, [20 * PS, 30 * PS, 40 * PS]) for edge in ("rise", "fall")}
    with pytest.raises(checks.CheckError, match=message):
        checks.kit_disable(written, shipped)


@pytest.mark.parametrize("written, message", [
    ({"rise": (WRITTEN_SLEWS, [20 * PS, 30 * PS, 40 * PS])}, "no written fall table"),
    ({edge: (WRITTEN_SLEWS, [20 * PS, 30 * PS]) for edge in ("rise", "fall")}, "2 values for 3 slews"),
    ({edge: (WRITTEN_SLEWS, [20 * PS, math.inf, 40 * PS]) for edge in ("rise", "fall")}, "not a number"),
    ({edge: ([8 * PS, 200 * PS, 50 * PS], [20 * PS, 30 * PS, 40 * PS]) for edge in ("rise", "fall")},
     "do not rise strictly"),
])
def test_missing_or_garbled_written_table_fails(written, message):
    with pytest.raises(checks.CheckError, match=message):
        checks.kit_disable(written, kit_tables())


# current crossing

TIMES = [0.0, 10 * PS, 20 * PS, 30 * PS, 40 * PS]
ENABLE = [1.8, 1.8, 0.0, 0.0, 0.0]
# the enable pin crosses 0.9 V halfway between its second and third samples
CROSSING = 15 * PS


def delay(current, enable=ENABLE, times=TIMES):
    return threestate.disable_delay(times, enable, [value * 1e-4 for value in current], 0.9)


def test_current_that_falls_just_past_a_tenth_is_interpolated():
    expected = 20 * PS + (0.5 - 0.1) / (0.5 - 0.099) * 10 * PS - CROSSING
    assert delay([1.0, 1.0, 0.5, 0.099, 0.099]) == pytest.approx(expected, rel=1e-9)


def test_current_into_the_cell_is_taken_by_its_size():
    assert delay([-1.0, -1.0, -0.5, -0.099, -0.099]) == pytest.approx(delay([1.0, 1.0, 0.5, 0.099, 0.099]))


@pytest.mark.parametrize("current", [[1.0, 1.0, 0.5, 0.101, 0.101], [1.0, 1.0, 1.0, 1.0, 1.0]])
def test_current_that_stops_short_or_never_falls_fails(current):
    with pytest.raises(threestate.DisableError, match="never falls to 10%"):
        delay(current)


def test_current_that_rises_first_is_ended_at_its_fall():
    expected = 30 * PS + (2.0 - 0.1) / (2.0 - 0.05) * 10 * PS - CROSSING
    assert delay([1.0, 1.0, 1.5, 2.0, 0.05]) == pytest.approx(expected, rel=1e-9)


def test_current_off_before_the_enable_crossing_gives_a_negative_delay():
    # a slow ramp turns the NMOS stack off before TE reaches its threshold
    expected = (1.0 - 0.1) / (1.0 - 0.05) * 10 * PS - CROSSING
    assert expected < 0
    assert delay([1.0, 0.05, 0.05, 0.05, 0.05]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("current, enable, times, message", [
    ([1.0, 1.0, 0.5, 0.05, 0.05], [1.8, 1.8, 1.8, 1.8, 1.8], TIMES, "never falls through"),
    ([0.0, 1.0, 0.5, 0.05, 0.05], ENABLE, TIMES, "no current while enabled"),
    ([1.0, 1.0, 0.5, 0.05], ENABLE, TIMES, "4 current samples"),
    ([1.0, 1.0, math.nan, 0.05, 0.05], ENABLE, TIMES, "not a number"),
    ([1.0, 1.0, 0.5, 0.05, 0.05], ENABLE, [0.0, 10 * PS, 5 * PS, 30 * PS, 40 * PS], "go back"),
])
def test_garbled_samples_fail(current, enable, times, message):
    with pytest.raises(threestate.DisableError, match=message):
        delay(current, enable, times)


# data files

NAMES = ["time", "v(TE)", "i(vz)"]


def test_data_file_columns():
    times, enable, current = threestate.read_data(CASES / "trace.txt", NAMES)
    assert times == [0.0, 10 * PS, 20 * PS, 30 * PS]
    assert enable == [1.8, 1.8, 0.0, 0.0]
    assert threestate.disable_delay(times, enable, current, 0.9) == pytest.approx(
        20 * PS + (32 - 6.4) / (32 - 3.2) * 10 * PS - CROSSING)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line 4: .* does not parse"),
    ("other_source.txt", "header"),
    ("short_row.txt", "line 3: .* is not 3 numbers"),
    ("absent.txt", "was not written"),
])
def test_garbled_or_missing_data_file_fails(name, message):
    with pytest.raises(threestate.DisableError, match=message):
        threestate.read_data(CASES / name, NAMES)


def test_data_file_without_samples_fails(tmp_path):
    (tmp_path / "empty.txt").write_text((CASES / "trace.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(threestate.DisableError, match="no samples"):
        threestate.read_data(tmp_path / "empty.txt", NAMES)


# deck

def einvp_run(slews=(10 * PS,), **changes):
    cell = netlist.read_cdl(kit.cdl_path("hd"), EINVP)
    thresholds = timing.Thresholds.from_header(kit.read_header("hd"))
    fields = dict(cell=cell, netlist=Path("einvp_1.sp"), process="tt", vdd=1.8, temp=25,
                  thresholds=thresholds, slews=tuple(slews))
    fields.update(changes)
    return threestate.DisableRun(**fields)


def test_deck_holds_z_and_drives_each_edge():
    run = einvp_run((10 * PS, 100 * PS))
    text = threestate.deck(run)
    lines = text.splitlines()
    assert sum(line.startswith(".lib ") for line in lines) == 1
    assert "vz Z 0 0.9" in lines
    assert ".option gmin=1e-16 abstol=1e-16" in lines
    ramp = run.thresholds.ramp(100 * PS, "fall")
    blocks = text.split("\n* ")[1:]
    assert [block.splitlines()[0] for block in blocks] == [
        "rise at slew 1e-11 s", "fall at slew 1e-11 s", "rise at slew 1e-10 s", "fall at slew 1e-10 s"]
    assert "alter @va[pwl] = [ 0 1.8 1 1.8 ]" in blocks[2]
    assert "alter @va[pwl] = [ 0 0 1 0 ]" in blocks[3]
    assert f"alter @vte[pwl] = [ 0 1.8 {ramp:.12g} 0 ]" in blocks[3]
    assert "wrdata disable_3.txt v(TE) i(vz)" in blocks[3]


def test_side_level_that_does_not_give_the_edge_fails(monkeypatch):
    monkeypatch.setattr(threestate, "SIDE", {"fall": 1, "rise": 0})
    with pytest.raises(threestate.DisableError, match="does not start at"):
        threestate.deck(einvp_run())


@pytest.mark.parametrize("changes, message", [
    ({"slews": ()}, "must be positive"),
    ({"slews": (0.0,)}, "must be positive"),
    ({"slews": (math.nan,)}, "must be positive"),
    ({"enable": "OE"}, "no enable input OE"),
])
def test_garbled_run_fails(changes, message):
    with pytest.raises(threestate.DisableError, match=message):
        threestate.deck(einvp_run(**changes))


# comparison with the run

def test_check_slews_are_the_middle_slew_and_the_centre_of_the_last_interval():
    slews = [float(value) for value in range(1, 8)]
    assert threestate.check_slews(slews) == (4.0, 6.5)
    with pytest.raises(threestate.DisableError):
        threestate.check_slews([1.0])


WRITTEN = {"rise": ([10 * PS, 100 * PS], [15 * PS, 33 * PS]), "fall": ([10 * PS, 100 * PS], [75 * PS, 300 * PS])}


@pytest.mark.parametrize("rise, fall, passed", [
    (15 * PS + 1.99 * PS, 300 * PS, True),
    (15 * PS + 2.01 * PS, 300 * PS, False),
    (15 * PS - 2.01 * PS, 300 * PS, False),
    (15 * PS, 300 * PS / 1.049, True),
    (15 * PS, 300 * PS / 1.051, False),
    (15 * PS, 300 * PS / 0.951, True),
    (15 * PS, 300 * PS / 0.949, False),
])
def test_run_bound_is_five_percent_or_two_ps(rise, fall, passed):
    """The table stays at 15 ps and 300 ps, and the allowance is taken from the ngspice delay."""
    result = threestate.compare_run(WRITTEN, {("rise", 10 * PS): rise, ("fall", 100 * PS): fall})
    assert result.passed is passed


def test_run_between_slews_is_linear():
    result = threestate.compare_run(WRITTEN, {("fall", 55 * PS): 187.5 * PS})
    (_, _, estimate, actual, share), = result.rows
    assert estimate == pytest.approx(187.5 * PS)
    assert share == pytest.approx(0)


@pytest.mark.parametrize("measured, message", [
    ({}, "no disable transient"),
    ({("rise", 200 * PS): 40 * PS}, "outside the written slews"),
])
def test_run_comparison_that_cannot_compare_fails(measured, message):
    with pytest.raises(threestate.DisableError, match=message):
        threestate.compare_run(WRITTEN, measured)


def test_run_against_a_missing_table_fails():
    with pytest.raises(threestate.DisableError, match="no written fall"):
        threestate.compare_run({"rise": WRITTEN["rise"]}, {("fall", 10 * PS): 75 * PS})


# real run

def test_einvp_disable_run(tmp_path):
    """hd einvp_1 at tt 1.80 V 25 C and a 10 ps slew, against the probes' 75 ps (1 to Z) and 15 ps (0 to Z)."""
    cell = netlist.read_cdl(kit.cdl_path("hd"), EINVP)
    paths, failures = flow.write_netlists({("hd", "einvp_1"): cell}, tmp_path / "netlist", ROOT / "build/extract")
    assert not failures
    run = einvp_run(netlist=paths["hd", "einvp_1"])
    delays = threestate.run_disable(run, tmp_path / "run")
    assert sorted(delays) == [("fall", 10 * PS), ("rise", 10 * PS)]
    assert delays["fall", 10 * PS] == pytest.approx(75 * PS, rel=0.1)
    assert delays["rise", 10 * PS] == pytest.approx(15 * PS, rel=0.1)
