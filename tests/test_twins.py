import shutil
from pathlib import Path

import pytest

from ogleak import flow, kit

CASES = Path(__file__).parent / "cases" / "three_state"


def fake_kit(monkeypatch, tmp_path):
    for kit_name, relative in (("hd", "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"),
                               ("hdll", "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")):
        path = tmp_path / relative
        path.parent.mkdir(parents=True)
        shutil.copyfile(CASES / f"twins_{kit_name}.cdl", path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def by_kit(rows):
    return {(row.kit, row.cell): row for row in rows}


def test_every_cell_has_its_twin_on_this_machine():
    rows = kit.twins(flow.ALL_CELLS)
    assert len(rows) == 2 * len(flow.ALL_CELLS)
    for row in rows:
        assert row.present
        assert row.twin == kit.full_name(row.other, row.cell)
        assert {row.kit, row.other} == {"hd", "hdll"}
    text = kit.twin_table(rows)
    assert "| hd | einvp_1 | yes | hdll | sky130_fd_sc_hdll__einvp_1 |" in text
    assert "| hdll | einvp_1 | yes | hd | sky130_fd_sc_hd__einvp_1 |" in text
    assert text.rstrip().endswith("Every cell has its twin.")
    assert "missing" not in text


def test_made_up_cell_is_missing_in_both_kits():
    rows = by_kit(kit.twins(flow.ALL_CELLS + ("madeup_1",)))
    for kit_name, other in (("hd", "hdll"), ("hdll", "hd")):
        row = rows[kit_name, "madeup_1"]
        assert (row.present, row.other, row.twin) == (False, other, None)
    text = kit.twin_table(rows.values())
    assert "| hd | madeup_1 | no | hdll | missing |" in text
    assert "| hdll | madeup_1 | no | hd | missing |" in text
    assert ("Missing twins: hd madeup_1 (no sky130_fd_sc_hdll__madeup_1 in the hdll CDL), "
            "hdll madeup_1 (no sky130_fd_sc_hd__madeup_1 in the hd CDL).") in text


def test_cell_of_one_kit_is_missing_in_the_other_alone(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path)
    rows = by_kit(kit.twins(("inv_1", "onlyhd_1", "onlyhdll_1", "commented_1")))
    found = {key: (row.present, row.twin) for key, row in rows.items()}
    assert found == {
        ("hd", "inv_1"): (True, "sky130_fd_sc_hdll__inv_1"),
        ("hd", "onlyhd_1"): (True, None),
        ("hd", "onlyhdll_1"): (False, "sky130_fd_sc_hdll__onlyhdll_1"),
        ("hd", "commented_1"): (False, None),
        ("hdll", "inv_1"): (True, "sky130_fd_sc_hd__inv_1"),
        ("hdll", "onlyhd_1"): (False, "sky130_fd_sc_hd__onlyhd_1"),
        ("hdll", "onlyhdll_1"): (True, None),
        ("hdll", "commented_1"): (False, None),
    }
    text = kit.twin_table(rows.values())
    assert "hd onlyhd_1 (no sky130_fd_sc_hdll__onlyhd_1 in the hdll CDL)" in text
    assert "hdll onlyhdll_1 (no sky130_fd_sc_hd__onlyhdll_1 in the hd CDL)" in text


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.twins(("inv_1",), kits=("hd", "nokit"))


def test_missing_cdl_fails(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path)
    (tmp_path / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl").unlink()
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hdll.cdl not found"):
        kit.twins(("inv_1",))
