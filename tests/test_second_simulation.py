import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ogleak import checks, corners, flow, kit

CASES = Path(__file__).parent / "cases" / "second"


def second_run(folder, netlist_path):
    deck = (CASES / "nand3_high.sp").read_text()
    deck = deck.replace("@MODELS@", str(kit.model_lib())).replace("@NETLIST@", str(netlist_path))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(kit.spinit(), folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return float(values["nwell_current"]), float(values["supply_current"])


def test_nand3_state_against_a_second_deck(tmp_path, monkeypatch):
    """The library's figure for nand3_1 A&B&C at tt_025C_1v80 against a deck of its own.

    Every input is tied to the supply inside that deck, and the cell sits in a wrapper,
    so neither the state encoding nor the session's source names are shared. The library
    is read through the read-back's own units, and 1% tells a factor of 2 or 1000."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(flow, "TIMED_CELLS", ())
    corner = corners.Corner("tt", 1.80, 25)
    plan = flow.Plan(build=Path("build/one"), kits=("hd",), cells=("nand3_1",), corners=(corner,), workers=1)
    outcome = flow.characterise(plan, {"run": "second simulation test", "command": "pytest"}, check=False)
    assert not outcome.failures
    written = checks.read_library(flow.library_path(plan, "hd", corner))["sky130_fd_sc_hd__nand3_1"]
    state = next(record for record in written.states if record.when == "A&B&C")

    nwell, supply = second_run(tmp_path / "second", Path("build/netlist/sky130_fd_sc_hd__nand3_1.sp").resolve())
    assert nwell > 1e-12
    assert state.current["VPB"] == pytest.approx(nwell, rel=0.01)
    assert state.power["VPWR"] == pytest.approx(1.8 * (supply + nwell), rel=0.01)
