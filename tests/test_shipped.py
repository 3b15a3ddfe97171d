from pathlib import Path

import pytest

from ogleak import kit

CASES = Path(__file__).parent / "cases" / "shipped"
NAND2 = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_1"


def case_text(name="nand2.lib"):
    return (CASES / name).read_text()


def fake_kit(monkeypatch, tmp_path, files):
    folder = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    folder.mkdir(parents=True)
    for corner_name, text in files.items():
        (folder / f"sky130_fd_sc_hd__{corner_name}.lib").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(kit, "SHIPPED_CELLS", ("nand2_1", "inv_1"))


def one_corner(monkeypatch, tmp_path, text):
    fake_kit(monkeypatch, tmp_path, {"tt_025C_1v80": text})
    return kit.shipped_leakage("hd", "tt_025C_1v80", [NAND2])


# reading

def test_values_in_the_file_unit(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path, {"tt_025C_1v80": case_text()})
    leakage = kit.shipped_leakage("hd", "tt_025C_1v80", [NAND2, INV])
    assert leakage[NAND2] == pytest.approx({"!A&B": 0.2796e-12, "!A&!B": 0.0300588e-12,
                                            "A&B": 7.9423e-12, "A&!B": 0.2199e-12}, rel=1e-12)
    assert leakage[INV] == pytest.approx({"!A": 0.015e-12, "A": 1.5e-12}, rel=1e-12)
    totals = kit.shipped_cell_leakage("hd", "tt_025C_1v80", [INV, NAND2])
    assert totals == pytest.approx({NAND2: 2.11796e-12, INV: 0.7575e-12}, rel=1e-12)


def test_two_spaces_after_value(monkeypatch, tmp_path):
    assert "value :  7.9423000000;" in case_text()
    assert one_corner(monkeypatch, tmp_path, case_text())[NAND2]["A&B"] == pytest.approx(7.9423e-12, rel=1e-12)


def test_brace_in_a_string_stays_in_the_cell(monkeypatch, tmp_path):
    text = case_text().replace('cell_footprint : "sky130_fd_sc_hd__nand2";', 'cell_footprint : "nand2 } {";')
    assert len(one_corner(monkeypatch, tmp_path, text)[NAND2]) == 4


@pytest.mark.parametrize("when, message", [
    ("A|B", "'A|B'"),
    ("(A&B)", r"'\(A&B\)'"),
    ("A&C", "C is not an input pin"),
    ("A&Y", "Y is not an input pin"),
    ("A&", "'A&'"),
    ("A&!A", "A appears twice"),
])
def test_garbled_when_is_named(monkeypatch, tmp_path, when, message):
    text = case_text().replace('when : "A&B";', f'when : "{when}";')
    with pytest.raises(kit.KitError, match=message) as raised:
        one_corner(monkeypatch, tmp_path, text)
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib" in str(raised.value) and NAND2 in str(raised.value)


@pytest.mark.parametrize("first, second", [("A&B", "A&B"), ("A&B", "B&A"), ("B&A", "A&B")])
def test_same_when_twice_fails(monkeypatch, tmp_path, first, second):
    text = case_text().replace('when : "A&B";', f'when : "{first}";').replace('when : "A&!B";', f'when : "{second}";')
    with pytest.raises(kit.KitError, match="given twice"):
        one_corner(monkeypatch, tmp_path, text)


@pytest.mark.parametrize("old, new, message", [
    ("value : 0.2199000000;", "value : lots;", "'A&!B'.*not a number"),
    ('value : 0.2199000000;', 'value : "0.2199";', "'A&!B'.*not a number"),
    ("value : 0.2199000000;", "", "'A&!B'.*0 values"),
    ('when : "A&!B";', "", "group 4 has 0 when"),
])
def test_garbled_group_fails(monkeypatch, tmp_path, old, new, message):
    with pytest.raises(kit.KitError, match=message):
        one_corner(monkeypatch, tmp_path, case_text().replace(old, new))


def test_missing_cell_is_named(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path, {"tt_025C_1v80": case_text()})
    for call in (kit.shipped_leakage, kit.shipped_cell_leakage):
        with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__nor2_1"):
            call("hd", "tt_025C_1v80", [NAND2, "sky130_fd_sc_hd__nor2_1"])


def test_unclosed_cell_fails(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path, {"tt_025C_1v80": case_text().rstrip().rstrip("}").rstrip().rstrip("}")})
    with pytest.raises(kit.KitError, match="inv_1 is not closed"):
        kit.shipped_leakage("hd", "tt_025C_1v80", [INV])


# classification

def test_file_without_leakage(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path, {"tt_025C_1v80": case_text(), "ss_n40C_1v44": case_text("no_leakage.lib")})
    files = kit.shipped_files("hd")
    assert [(entry.corner_name, entry.role) for entry in files] == [
        ("ss_n40C_1v44", "no leakage"), ("tt_025C_1v80", "proof")]
    assert (files[0].process, files[0].vdd, files[0].temp) == ("ss", 1.44, -40.0)
    assert [entry.corner_name for entry in kit.proof_corners("hd")] == ["tt_025C_1v80"]
    for call in (kit.shipped_leakage, kit.shipped_cell_leakage):
        with pytest.raises(kit.KitError, match="holds no leakage data"):
            call("hd", "ss_n40C_1v44", [NAND2])


def test_ccsnoise_copy(monkeypatch, tmp_path):
    files = {"tt_025C_1v80": case_text(), "tt_025C_1v80_ccsnoise": case_text()}
    fake_kit(monkeypatch, tmp_path, files)
    copy = kit.shipped_files("hd")[1]
    assert (copy.corner_name, copy.role, copy.temp) == ("tt_025C_1v80_ccsnoise", "duplicate", 25.0)
    assert "tt_025C_1v80" in copy.note


@pytest.mark.parametrize("changed", ["copy", "original"])
@pytest.mark.parametrize("old, new, message", [
    ("value : 0.0300588000;", "value : 0.0300589000;", "nand2_1 when '!A&!B' is"),
    ("cell_leakage_power : 0.7575000000;", "cell_leakage_power : 0.7575000001;", "inv_1 when 'cell_leakage_power' is"),
])
def test_ccsnoise_copy_that_differs_fails(monkeypatch, tmp_path, changed, old, new, message):
    assert old in case_text()
    texts = {"tt_025C_1v80": case_text(), "tt_025C_1v80_ccsnoise": case_text()}
    corner_name = "tt_025C_1v80_ccsnoise" if changed == "copy" else "tt_025C_1v80"
    texts[corner_name] = texts[corner_name].replace(old, new)
    fake_kit(monkeypatch, tmp_path, texts)
    with pytest.raises(kit.KitError, match=f"tt_025C_1v80_ccsnoise.lib: sky130_fd_sc_hd__{message}"):
        kit.shipped_files("hd")


def test_ccsnoise_copy_with_another_when_fails(monkeypatch, tmp_path):
    copy = case_text().replace('when : "A&!B";', 'when : "!B&A";')
    fake_kit(monkeypatch, tmp_path, {"tt_025C_1v80": case_text(), "tt_025C_1v80_ccsnoise": copy})
    with pytest.raises(kit.KitError, match="'!B&A' is missing from sky130_fd_sc_hd__tt_025C_1v80.lib"):
        kit.shipped_files("hd")


def test_ccsnoise_without_its_corner_fails(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path, {"tt_100C_1v80": case_text(), "tt_025C_1v80_ccsnoise": case_text()})
    with pytest.raises(kit.KitError, match="tt_025C_1v80, is not shipped"):
        kit.shipped_files("hd")


@pytest.mark.parametrize("corner_name", ["typical", "tt_25C_1v80", "tt_025C_1v8", "tt_025C_1v80_noise"])
def test_corner_name_that_does_not_parse(monkeypatch, tmp_path, corner_name):
    fake_kit(monkeypatch, tmp_path, {"tt_025C_1v80": case_text(), corner_name: case_text()})
    with pytest.raises(kit.KitError, match=f"sky130_fd_sc_hd__{corner_name}.lib"):
        kit.shipped_files("hd")


@pytest.mark.parametrize("call", [kit.shipped_files, kit.proof_corners,
                                  lambda name: kit.shipped_leakage(name, "tt_025C_1v80", [NAND2])])
def test_unknown_kit_is_named(call):
    with pytest.raises(kit.KitError, match="nokit"):
        call("nokit")


# the kits on this machine

def test_kit_roles():
    hd = kit.shipped_files("hd")
    assert len(hd) == 18 and len(kit.proof_corners("hd")) == 16
    duplicates = [(entry.corner_name, entry.note.split(",")[0]) for entry in hd if entry.role == "duplicate"]
    assert duplicates == [("ff_n40C_1v95_ccsnoise", "repeats ff_n40C_1v95"),
                          ("ss_n40C_1v60_ccsnoise", "repeats ss_n40C_1v60")]
    hdll = {entry.corner_name: entry.role for entry in kit.shipped_files("hdll")}
    assert hdll == {"ff_100C_1v95": "proof", "ss_n40C_1v44": "no leakage", "tt_025C_1v80": "proof"}


def test_kit_values_read_by_hand():
    # value : 0.0000300588 and cell_leakage_power : 0.0021179600 in 1nW
    assert kit.shipped_leakage("hd", "tt_025C_1v80", [NAND2])[NAND2]["!A&!B"] == pytest.approx(3.00588e-14, rel=1e-12)
    assert kit.shipped_cell_leakage("hd", "tt_025C_1v80", [NAND2])[NAND2] == pytest.approx(2.11796e-12, rel=1e-12)

    # written as value :  8.900689100
    assert kit.shipped_leakage("hd", "ff_100C_1v65", [NAND2])[NAND2]["A&B"] == pytest.approx(8.9006891e-09, rel=1e-12)
