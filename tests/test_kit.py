from pathlib import Path

import pytest

from ogleak import kit

CASES = Path(__file__).parent / "cases" / "liberty"


def case_header_text():
    return kit.header_text(CASES / "header.lib")


# kit names and paths

@pytest.mark.parametrize("call", [
    kit.library_name, kit.cdl_path, kit.spice_path, kit.lef_paths, kit.read_header,
    lambda name: kit.shipped_liberty(name, "tt_025C_1v80"),
    lambda name: kit.cell_area(name, "sky130_fd_sc_hd__inv_1"),
])
def test_unknown_kit_is_named(call):
    with pytest.raises(ValueError, match="nokit"):
        call("nokit")


def test_names():
    assert kit.library_name("hdll") == "sky130_fd_sc_hdll"
    assert kit.full_name("hd", "nand3_1") == "sky130_fd_sc_hd__nand3_1"


def test_unset_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for call in (lambda: kit.cdl_path("hd"), kit.model_lib, kit.spinit, lambda: kit.gds_path("hdll")):
        with pytest.raises(kit.KitError, match="PDK_ROOT"):
            call()


def test_missing_kit_file_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for call in (lambda: kit.cdl_path("hdll"), lambda: kit.lef_paths("hd"), lambda: kit.gds_path("hd"),
                 lambda: kit.shipped_liberty("hd", "tt_025C_1v80"), kit.model_lib):
        with pytest.raises(kit.KitError, match="PDK_ROOT"):
            call()


def test_kit_paths(monkeypatch, tmp_path):
    made = {
        "cdl": ("hdll", "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"),
        "spice": ("hd", "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        "liberty": ("hdll", "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz"),
        "models": (None, "sky130A/libs.tech/combined/sky130.lib.spice"),
    }
    for _, relative in made.values():
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / relative).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.cdl_path("hdll") == tmp_path / made["cdl"][1]
    assert kit.spice_path("hd") == tmp_path / made["spice"][1]
    assert kit.spice_path("hdll") is None
    assert kit.shipped_liberty("hdll", "ff_100C_1v95") == tmp_path / made["liberty"][1]
    assert kit.model_lib() == tmp_path / made["models"][1]
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hdll__tt_150C_1v80.lib.gz not found"):
        kit.shipped_liberty("hdll", "tt_150C_1v80")


# headers

def test_case_header():
    header = kit.parse_header(case_header_text(), "header.lib")
    assert header.library == "case_header"
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ps", "1V", "1uA")
    assert (header.leakage_power_unit, header.pulling_resistance_unit) == ("1pW", "1ohm")
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.thresholds == {
        "input_threshold_pct_rise": 45.0, "input_threshold_pct_fall": 55.0,
        "output_threshold_pct_rise": 40.0, "output_threshold_pct_fall": 60.0,
        "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 15.0,
        "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 85.0,
    }
    assert header.slew_derate_from_library == 0.6
    assert header.nom_voltage == 1.5 and header.nom_process == 1.0
    assert header.voltage_map == {"VPWR": 1.5, "VGND": 0.0, "VPB": 1.5, "VNB": 0.0, "KAPWR": 1.5, "VSS": 0.0}
    assert "cell" not in [group.group_name for group in header.group.groups]


@pytest.mark.parametrize("line, replacement, message", [
    ("  slew_derate_from_library : 0.6;\n", "", "slew_derate_from_library"),
    ("  slew_derate_from_library : 0.6;\n", "  slew_derate_from_library : 0.6;\n" * 2, "slew_derate_from_library"),
    ("  time_unit : \"1ps\";\n", "", "time_unit"),
    ("  leakage_power_unit : \"1pW\";\n", "  leakage_power_unit : \"1pA\";\n", "leakage_power_unit"),
    ("  current_unit : \"1uA\";\n", "  current_unit : \"1 furlong\";\n", "current_unit"),
    ("  input_threshold_pct_fall : 55;\n", "  input_threshold_pct_fall : \"half\";\n", "input_threshold_pct_fall"),
    ("  slew_upper_threshold_pct_rise : 90;\n", "", "slew_upper_threshold_pct_rise"),
    ("  capacitive_load_unit (1, ff);\n", "", "capacitive_load_unit"),
    ("  voltage_map (VNB, 0);\n", "", "VNB"),
    ("  nom_voltage : 1.5;\n", "", "nom_voltage"),
])
def test_garbled_header_raises(line, replacement, message):
    text = case_header_text()
    assert line in text
    with pytest.raises(kit.KitError, match=message):
        kit.parse_header(text.replace(line, replacement), "header.lib")


def test_header_that_does_not_parse_raises():
    with pytest.raises(kit.KitError, match="does not parse"):
        kit.parse_header(case_header_text().replace(";", "", 3).replace("(", "", 2), "header.lib")


def test_file_without_cells_raises(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n  time_unit : "1ns";\n}\n')
    with pytest.raises(kit.KitError, match="no cell group"):
        kit.header_text(path)


def test_unit_scale():
    assert kit.unit_scale("1nW", "W") == pytest.approx(1e-9, rel=1e-12)
    assert kit.unit_scale("1kohm", "ohm") == pytest.approx(1e3, rel=1e-12)
    assert kit.unit_scale("10pA", "A") == pytest.approx(1e-11, rel=1e-12)
    with pytest.raises(kit.KitError):
        kit.unit_scale("1mA", "W")
    with pytest.raises(kit.KitError):
        kit.unit_scale("1xW", "W")
    with pytest.raises(kit.KitError):
        kit.unit_scale("", "W")


# areas

def test_cell_area_from_kit_lef():
    assert kit.cell_area("hd", "sky130_fd_sc_hd__nand3_1") == pytest.approx(1.84 * 2.72, rel=1e-9)
    assert kit.cell_area("hdll", "sky130_fd_sc_hdll__nand3_1") == pytest.approx(2.3 * 2.72, rel=1e-9)


def test_missing_lef_macro_is_named():
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hd__nokit_1"):
        kit.cell_area("hd", "sky130_fd_sc_hd__nokit_1")


def fake_lef(monkeypatch, tmp_path, text):
    path = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_macro_without_size_is_named(monkeypatch, tmp_path):
    fake_lef(monkeypatch, tmp_path, "MACRO case_1\n  CLASS CORE ;\nEND case_1\n")
    with pytest.raises(kit.KitError, match="case_1 has no SIZE"):
        kit.cell_area("hd", "case_1")


def test_macro_name_must_match_whole(monkeypatch, tmp_path):
    fake_lef(monkeypatch, tmp_path, "MACRO case_10\n  SIZE 2.000 BY 3.000 ;\nEND case_10\n")
    assert kit.cell_area("hd", "case_10") == pytest.approx(6.0)
    with pytest.raises(kit.KitError, match="no LEF macro case_1 "):
        kit.cell_area("hd", "case_1")


def test_shipped_pin_capacitance_in_farads():
    found = kit.shipped_capacitance("hd", "tt_025C_1v80", ["sky130_fd_sc_hd__inv_1"])
    assert found == {"sky130_fd_sc_hd__inv_1": {"A": {"rise": pytest.approx(2.390e-15, rel=1e-9),
                                                      "fall": pytest.approx(2.214e-15, rel=1e-9)}}}


def test_shipped_pin_capacitance_of_a_missing_cell_fails():
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__nocell_1"):
        kit.shipped_capacitance("hd", "tt_025C_1v80", ["sky130_fd_sc_hd__nocell_1"])
