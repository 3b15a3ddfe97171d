import re

import pytest

from ogleak import checks, junctions, kit, netlist


@pytest.fixture(scope="module")
def a21oi(tmp_path_factory):
    name = kit.full_name("hd", "a21oi_2")
    cell = netlist.read_cdl(kit.cdl_path("hd"), name)
    layout = junctions.extract("hd", [name], tmp_path_factory.mktemp("extract"))[name]
    text = netlist.spice_text(cell, junctions.assign(cell, layout))
    return cell, layout, text


def edit_device(text, index, change):
    lines = text.splitlines()
    devices = [number for number, line in enumerate(lines) if line.startswith("X")]
    lines[devices[index]] = change(lines[devices[index]])
    return "\n".join(lines) + "\n"


def test_written_areas_match_the_layout(a21oi):
    cell, layout, text = a21oi
    assert checks.area_differences(text, layout, cell) == []


def test_finger_sum_in_place_of_mean_fails(a21oi):
    cell, layout, text = a21oi
    doubled = re.sub(r" m=2 (.*) ad=(\S+)", lambda match: f" m=2 {match.group(1)} ad={2 * float(match.group(2)):.6g}",
                     text, count=1)
    assert doubled != text
    assert any("junction area" in line for line in checks.area_differences(doubled, layout, cell))


def test_exchanged_drain_and_source_areas_fail(a21oi):
    cell, layout, text = a21oi

    def swap(line):
        return re.sub(r" ad=(\S+) as=(\S+)", r" ad=\2 as=\1", line)

    unequal = 0
    for index, line in enumerate(line for line in text.splitlines() if line.startswith("X")):
        drain, source = re.search(r" ad=(\S+) as=(\S+)", line).groups()
        if drain == source:
            continue
        unequal += 1
        assert checks.area_differences(edit_device(text, index, swap), layout, cell), line
    assert unequal


def test_missing_junction_value_fails(a21oi):
    cell, layout, text = a21oi
    with pytest.raises(checks.CheckError, match=r"written netlist:3: XMPA0 lacks a junction value \(pd\)"):
        checks.area_differences(re.sub(r" pd=\S+", "", text, count=1), layout, cell)
    with pytest.raises(netlist.NetlistError, match="subcircuit not found in written netlist"):
        checks.area_differences("* nothing\n", layout, cell)
