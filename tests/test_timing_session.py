import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from ogleak import cli, flow, kit, logic, measure, spice, timing

CASES = Path(__file__).parent / "cases" / "spice"
INVERTER = SimpleNamespace(name="test_inv", ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                           inputs=("A",), outputs=("Y",), devices=())
TIMED = ((1.8, 25.0),)


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "inv.sp"
    shutil.copyfile(CASES / "inv.sp", path)
    return path


def timed_session(netlist_path):
    thresholds = timing.Thresholds.from_header(kit.read_header("hd"))
    return spice.Session(INVERTER, "tt", (1.8,), (25.0,), netlist_path, timed=TIMED, thresholds=thresholds)


# deck that fails to load

def test_deck_that_fails_to_load_ends_the_session(tmp_path, netlist, monkeypatch):
    # a hang would otherwise last the full 900 s of SILENCE
    monkeypatch.setattr(spice, "SILENCE", 60)
    netlist.write_text(netlist.read_text().replace(".subckt test_inv ", ".subckt test_inv_renamed "))
    session = spice.Session(INVERTER, "tt", (1.8,), (25.0,), netlist)
    started = time.monotonic()
    with pytest.raises(spice.SpiceError) as failure:
        spice.run_session(session, spice.render(session), tmp_path / "run")
    assert time.monotonic() - started < 60
    message = str(failure.value)
    assert str(tmp_path / "run" / "deck.sp") in message
    assert "stopped before its operating points ended" in message
    transcript = (tmp_path / "run" / "ngspice.out").read_text()
    quoted = [line.strip() for line in transcript.splitlines() if measure.FAILURE.search(line)]
    assert quoted and "unknown subckt" in quoted[0] and quoted[0] in message


# transients that stop

@pytest.mark.parametrize("error", [spice.SpiceError("ngspice stopped reading commands"),
                                   timing.TimingError("1e-16 lies outside the index 4e-16 to 2e-14")],
                         ids=["spice", "timing"])
def test_stopped_transients_keep_the_points_and_skip_the_cache(tmp_path, netlist, monkeypatch, error):
    def stopped(*arguments):
        raise error

    monkeypatch.setattr(timing, "characterise", stopped)
    session = timed_session(netlist)
    cache = spice.Cache(tmp_path / "cache")
    points, ran, notes, cell_timing = spice.simulate(session, cache, tmp_path / "run")
    assert ran and notes == []
    assert [point.key for point in points] == [(1.8, 25.0, 0), (1.8, 25.0, 1)]
    assert points[0].delivered("vvpwr") > 0
    assert cell_timing.failures == [f"transients stopped: {error}"]
    assert cell_timing.corners == [] and cell_timing.transients == 0
    assert not list(tmp_path.glob("cache/*"))


# cache key and run report

@pytest.fixture
def fresh_digest():
    spice.rules_digest.cache_clear()
    yield
    spice.rules_digest.cache_clear()


@pytest.mark.parametrize("extra, changes", [(b"", False), (b"\n", True)], ids=["same", "one-byte"])
def test_rules_digest_follows_logic(tmp_path, monkeypatch, fresh_digest, extra, changes):
    before = spice.rules_digest()
    copy = tmp_path / "logic.py"
    copy.write_bytes(Path(logic.__file__).read_bytes() + extra)
    monkeypatch.setattr(logic, "__file__", str(copy))
    spice.rules_digest.cache_clear()
    assert (spice.rules_digest() != before) == changes


def test_cache_key_follows_the_spinit(tmp_path, netlist, monkeypatch):
    deck = spice.render(timed_session(netlist))
    before = spice.cache_key(deck, ((str(kit.model_lib()), "tt"),))
    copy = tmp_path / "spinit"
    copy.write_bytes(kit.spinit().read_bytes() + b"set ngbehavior=ps\n")
    monkeypatch.setattr(kit, "spinit", lambda: copy)
    assert spice.cache_key(deck, ((str(kit.model_lib()), "tt"),)) != before


def summary_figures(outcome, tmp_path):
    path = tmp_path / "characterise.md"
    plan = flow.Plan(build=tmp_path, kits=("hd",), cells=("inv_1", "nand2_1"), workers=2)
    cli.summary(outcome, plan, path, {"run": "summary test", "command": "pytest"})
    figures = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 2:
            figures[cells[0]] = cells[1]
    return figures


@pytest.mark.parametrize("fresh", ["inv_1", "nand2_1"])
def test_summary_counts_transients_of_fresh_sessions_apart(tmp_path, fresh):
    outcome = flow.Outcome(sessions=2, model_loads=1)
    counts = {"inv_1": (120, 6.0), "nand2_1": (3000, 90.0)}
    for short, (transients, seconds) in counts.items():
        outcome.timing["hd", short, "tt"] = timing.CellTiming(
            timing.Grid([8e-12, 1.6e-9], [4e-16, 2e-14]), [], [], transients, 0, [0.5, "worst"], seconds)
    outcome.fresh.add(("hd", fresh, "tt"))
    cached = "nand2_1" if fresh == "inv_1" else "inv_1"
    figures = summary_figures(outcome, tmp_path)
    transients, seconds = counts[fresh]
    assert figures["transients run"] == str(transients)
    assert figures["transient time"] == f"{seconds:.0f} s, {seconds / transients * 1e3:.1f} ms per transient"
    assert figures["transients of sessions from the cache"] == str(counts[cached][0])


def test_summary_of_a_run_from_the_cache_runs_no_transients(tmp_path):
    outcome = flow.Outcome(sessions=1)
    outcome.timing["hd", "inv_1", "tt"] = timing.CellTiming(timing.Grid([8e-12], [4e-16]), [], [], 2796, 3,
                                                             [0.5, "worst"], 41.0)
    figures = summary_figures(outcome, tmp_path)
    assert figures["transients run"] == "0"
    assert figures["transient time"] == "0 s, none per transient"
    assert figures["transients of sessions from the cache"] == "2796"
