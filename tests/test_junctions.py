import dataclasses
import json
import os
import re
import stat
from pathlib import Path

import pytest

from ogleak import checks, junctions, kit, netlist
from ogleak.junctions import JunctionError

CASES = Path(__file__).parent / "cases" / "junctions"
CELLS = CASES / "cells.cdl"
TEN = ("nand3_1", "nor3_1", "a21oi_2", "o21ai_1", "mux2i_1", "einvp_1",
       "inv_1", "buf_1", "nand2_1", "nor2_1")


def made_up(name):
    return netlist.read_cdl(CELLS, name)


def values(junction):
    return (junction.ad, junction.as_, junction.pd, junction.ps)


# extracted netlist reader

def test_reads_extracted_devices():
    first, second = junctions.read_extracted(CASES / "inv.spice", "demo__inv")
    assert (first.name, first.drain, first.gate, first.source, first.bulk) == ("X0", "VGND", "A", "Y", "VNB")
    assert (first.model, first.w, first.l, first.m) == ("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1)
    assert (first.ad, first.as_, first.pd, first.ps) == (0.2, 0.1, 2.1, 1.1)
    assert second.line == 5


def test_continuation_line_is_joined():
    devices = junctions.read_extracted(CASES / "nand2.spice", "demo__nand2")
    assert (devices[5].as_, devices[5].ps, devices[5].l) == (0.05, 0.5, 0.15)


@pytest.mark.parametrize("cell, reason", [
    ("demo__bad_number", r"ad=0\.1x6"),
    ("demo__suffix", "w=650n"),
    ("demo__no_ps", "has no ps"),
    ("demo__zero_area", "ad=0,"),
    ("demo__three_nodes", r"too few nodes \(3 of 4\)"),
    ("demo__unknown_model", "unknown model"),
    ("demo__half_m", "m=1.5"),
    ("demo__capacitor", "C0 is not a transistor"),
    ("demo__empty", "no transistors"),
    ("demo__loose_plus", "continuation line has no statement to join"),
    ("demo__other_parameter", "X0 has unknown parameter nrd"),
    ("demo__absent", "not found"),
])
def test_garbled_extraction_raises(cell, reason):
    with pytest.raises(JunctionError, match=rf"^{cell}: .*{reason}"):
        junctions.read_extracted(CASES / "garbled.spice", cell)


def test_unclosed_subcircuit_raises():
    with pytest.raises(JunctionError, match="demo__no_ends: .*no .ends for demo__no_ends"):
        junctions.read_extracted(CASES / "unclosed.spice", "demo__no_ends")


@pytest.mark.parametrize("line, reason", [
    ("X9 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "X9 stands outside a subcircuit"),
    (".ends", ".ends without .subckt"),
])
def test_statement_outside_the_subcircuit_raises(tmp_path, line, reason):
    path = tmp_path / "inv.spice"
    path.write_text((CASES / "inv.spice").read_text() + line + "\n.end\n")
    with pytest.raises(JunctionError, match=rf"^demo__inv: .*inv\.spice:7: {reason}"):
        junctions.read_extracted(path, "demo__inv")


def test_missing_extraction_file_raises():
    with pytest.raises(JunctionError, match="demo__inv: .*absent.spice"):
        junctions.read_extracted(CASES / "absent.spice", "demo__inv")


# matching

def test_swapped_drain_and_source_swap_the_areas():
    found = junctions.assign(made_up("demo__inv"), junctions.read_extracted(CASES / "inv.spice", "demo__inv"))
    assert values(found["MMN0"]) == (0.1, 0.2, 1.1, 2.1)
    assert values(found["MMP0"]) == (0.26, 0.3, 2.52, 2.6)


def test_multiplier_takes_the_mean_of_unequal_fingers():
    cell = made_up("demo__nand2")
    devices = junctions.read_extracted(CASES / "nand2.spice", "demo__nand2")
    for order in (devices, devices[::-1]):
        found = junctions.assign(cell, order)
        assert values(found["MMN0"]) == pytest.approx((0.25, 0.075, 2.5, 0.75), rel=1e-12)
        assert values(found["MMN1"]) == pytest.approx((0.075, 0.3, 0.75, 3.0), rel=1e-12)
        assert values(found["MMP0"]) == (0.135, 0.26, 1.27, 2.52)
        assert list(found) == ["MMP0", "MMP1", "MMN0", "MMN1"]


def test_multiplier_takes_one_extracted_device_with_m():
    devices = junctions.read_extracted(CASES / "nand2_merged.spice", "demo__nand2")
    found = junctions.assign(made_up("demo__nand2"), devices)
    assert values(found["MMN0"]) == (0.2, 0.1, 2.0, 1.0)
    assert values(found["MMN1"]) == (0.1, 0.4, 1.0, 4.0)


@pytest.mark.parametrize("case, device", [
    ("demo__narrow_pmos", "device MMP0 matches no extracted device"),
    ("demo__open_output", "device MMN0 matches no extracted device"),
    ("demo__extra_nmos", "the CDL counts 2 transistors and the extraction 3"),
])
def test_unmatched_device_raises(case, device):
    devices = junctions.read_extracted(CASES / "mismatch.spice", case)
    with pytest.raises(JunctionError, match=f"^demo__inv: {device}"):
        junctions.assign(made_up("demo__inv"), devices)


def test_ambiguous_match_raises():
    cell = made_up("demo__twin")
    unequal = junctions.read_extracted(CASES / "twin.spice", "demo__twin_unequal")
    with pytest.raises(JunctionError, match=r"^demo__twin: device MMN0, MMN1 matches .* more than one way"):
        junctions.assign(cell, unequal)
    with pytest.raises(JunctionError, match="MMN0, MMN1"):
        junctions.assign(cell, unequal[::-1])


def test_matching_limit(monkeypatch):
    # the equal twins match in exactly two ways with the same junctions
    cell = made_up("demo__twin")
    equal = junctions.read_extracted(CASES / "twin.spice", "demo__twin_equal")
    monkeypatch.setattr(junctions, "MAX_MATCHINGS", 2)
    assert values(junctions.assign(cell, equal)["MMN1"]) == (0.1, 0.2, 1.0, 2.0)
    monkeypatch.setattr(junctions, "MAX_MATCHINGS", 1)
    with pytest.raises(JunctionError, match="demo__twin: more than 1 ways"):
        junctions.assign(cell, equal)


def test_size_tolerance(tmp_path):
    text = (CASES / "inv.spice").read_text()
    path = tmp_path / "inv.spice"
    path.write_text(text.replace("w=0.65", "w=0.65009"))
    assert junctions.assign(made_up("demo__inv"), junctions.read_extracted(path, "demo__inv"))
    path.write_text(text.replace("w=0.65", "w=0.65011"))
    with pytest.raises(JunctionError, match="MMN0 matches no extracted device"):
        junctions.assign(made_up("demo__inv"), junctions.read_extracted(path, "demo__inv"))


@pytest.mark.parametrize("value", [0.0, float("nan"), float("inf")])
def test_non_positive_junction_raises(value):
    devices = junctions.read_extracted(CASES / "inv.spice", "demo__inv")
    devices[1] = dataclasses.replace(devices[1], ps=value)
    with pytest.raises(JunctionError, match="demo__inv: device MMP0 .* must be positive"):
        junctions.assign(made_up("demo__inv"), devices)


# Magic runs

def fake_magic(folder, body):
    folder.mkdir()
    path = folder / "magic"
    path.write_text("#!/bin/sh\n"
                    "if [ \"$1\" = --version ]; then echo 8.3.629; exit 0; fi\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(JunctionError, match="magic is not on PATH"):
        junctions.extract("hd", ["inv_1"], tmp_path / "out")


@pytest.mark.parametrize("body, message", [
    ("exit 3", "Magic exited with 3"),
    ("exit 0", "wrote no extraction of sky130_fd_sc_hd__inv_1"),
    ("echo ogleak extracted sky130_fd_sc_hd__inv_1", "wrote no extraction of sky130_fd_sc_hd__inv_1"),
    ("echo ogleak missing sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1 is not in sky130_fd_sc_hd.gds"),
])
def test_failed_magic_run_raises(monkeypatch, tmp_path, body, message):
    bin_folder = fake_magic(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(JunctionError, match=f"^hd: .*{message}"):
        junctions.extract("hd", ["inv_1"], tmp_path / "out")
    assert not list((tmp_path / "out").glob("*.stamp"))


def test_unknown_kit_is_named(tmp_path):
    for call in (kit.gds_path, lambda name: junctions.extract(name, ["inv_1"], tmp_path)):
        with pytest.raises(ValueError, match="nokit"):
            call("nokit")
    with pytest.raises(JunctionError, match="sky130_fd_sc_hdll__inv_1 is not in sky130_fd_sc_hd"):
        junctions.extract("hd", ["sky130_fd_sc_hdll__inv_1"], tmp_path)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("junctions")
    found = {}
    for kit_name in kit.KITS:
        cells = [netlist.read_cdl(kit.cdl_path(kit_name), kit.full_name(kit_name, short)) for short in TEN]
        found[kit_name] = (cells, junctions.junctions(kit_name, cells, folder))
    return folder, found


def test_nand2_1_matches_hand_calculation(extracted):
    _, found = extracted
    nand = found["hd"][1]["sky130_fd_sc_hd__nand2_1"]

    # the 0.65 um NMOS diffusion runs 0.26 um from the Y end to gate A and 0.27 um between the gates,
    # and Magic gives each stack device half of the shared strip
    outer = (0.65 * 0.26, 2 * (0.65 + 0.26))
    shared = (0.65 * 0.135, 0.65 + 2 * 0.135)
    assert values(nand["MMN0"]) == pytest.approx((outer[0], shared[0], outer[1], shared[1]), rel=1e-9)
    assert values(nand["MMN1"]) == pytest.approx((shared[0], outer[0], shared[1], outer[1]), rel=1e-9)


def test_all_twenty_cells_assign(extracted):
    folder, found = extracted
    for kit_name in kit.KITS:
        cells, result = found[kit_name]
        assert sorted(result) == sorted(cell.name for cell in cells)
        for cell in cells:
            assert list(result[cell.name]) == [device.name for device in cell.devices]
            layout = junctions.read_extracted(folder / f"{cell.name}.spice", cell.name)
            written = netlist.spice_text(cell, result[cell.name])
            assert checks.area_differences(written, layout, cell) == [], cell.name


def test_a21oi_2_written_with_junctions_compares_equal(extracted):
    _, found = extracted
    cells, result = found["hd"]
    cell = next(cell for cell in cells if cell.short == "a21oi_2")
    text = netlist.spice_text(cell, result[cell.name])
    device_lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(device_lines) == 6
    for line in device_lines:
        assert re.search(r" ad=[\d.]+ as=[\d.]+ pd=[\d.]+ ps=[\d.]+$", line), line
    assert checks.compare_with_kit(cell, kit.spice_path("hd"), result[cell.name]) == []


def test_extraction_is_reused_until_its_stamp_changes(extracted):
    folder, _ = extracted
    spice = folder / "sky130_fd_sc_hd__inv_1.spice"
    stamp = folder / "sky130_fd_sc_hd__inv_1.stamp"
    before = spice.stat().st_mtime_ns
    junctions.extract("hd", ["inv_1"], folder)
    assert spice.stat().st_mtime_ns == before

    recorded = json.loads(stamp.read_text())
    recorded["magic"] = "8.3.0"
    stamp.write_text(json.dumps(recorded))
    again = junctions.extract("hd", ["inv_1"], folder)
    assert spice.stat().st_mtime_ns != before
    assert json.loads(stamp.read_text())["magic"] != "8.3.0"
    assert [device.name for device in again["sky130_fd_sc_hd__inv_1"]] == ["X0", "X1"]


def test_missing_cell_in_kit_layout_raises(tmp_path):
    with pytest.raises(JunctionError, match="sky130_fd_sc_hd__nokit_1 is not in sky130_fd_sc_hd.gds"):
        junctions.extract("hd", ["nokit_1"], tmp_path)
