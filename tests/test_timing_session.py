import multiprocessing
import os
import shutil
import signal
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from ogleak import cli, flow, kit, logic, measure, spice, timing
from ogleak.netlist import Device

CASES = Path(__file__).parent / "cases" / "spice"
INVERTER = SimpleNamespace(name="test_inv", ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                           inputs=("A",), outputs=("Y",),
                           devices=(Device("XN", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1,
                                           None, None, None, 1),
                                    Device("XP", "Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 1,
                                           None, None, None, 2)))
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


def reference_timing(capacitance):
    return timing.CellTiming(timing.Grid([8e-12], [4e-16]), [timing.CornerTiming(1.8, 25.0, capacitance=capacitance)],
                             [], 2, 0, [0.5, "worst"], 1.0)


def test_summary_gives_the_median_capacitance_error_against_the_kit(tmp_path):
    # the kit ships inv_1 A at 2.390 fF rise and 2.214 fF fall: errors of 10% and 5%, median 7.5%
    outcome = flow.Outcome(sessions=1)
    outcome.timing["hd", "inv_1", "tt"] = reference_timing({"A": {"rise": 2.151e-15, "fall": 2.1033e-15}})
    text = cli.summary(outcome, flow.Plan(build=tmp_path, kits=("hd",)), tmp_path / "summary.md",
                       {"run": "summary test", "command": "pytest"}) or (tmp_path / "summary.md").read_text()
    assert "| hd | 2 (rise and fall of 1 cells) | 7.5% | inv_1 A rise 2.151 fF against 2.390 fF (10.0%) |" in text
    assert not outcome.failures


def test_summary_counts_a_failed_capacitance_comparison(tmp_path):
    outcome = flow.Outcome(sessions=1)
    outcome.timing["hd", "inv_1", "tt"] = reference_timing({"A": {"rise": 2.1e-15}})
    figures = summary_figures(outcome, tmp_path)
    assert figures["failures"] == "1"
    assert "pin capacitance against the kit hd tt_025C_1v80" in outcome.failures[0]


# interrupted transients

RC_STEP = 1e-12


def rc_block(stop):
    """An edge block as edge.sp sends it, on the RC deck of tests/cases/spice."""
    return [f"tran {RC_STEP:g} {stop:g} 0 {RC_STEP:g}",
            "meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1",
            "meas tran transition trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1",
            "meas tran charge integ i(vin) from=0 to=100p",
            "let reached = time[length(time) - 1]",
            "print delay transition charge reached",
            "destroy all"]


def rc_pipe(folder):
    pipe = spice.Pipe(folder)
    shutil.copyfile(CASES / "rc_edge.sp", Path(folder) / "rc_edge.sp")
    pipe.send(["source rc_edge.sp"])
    return pipe


def test_sigint_to_ngspice_fails_the_transient(tmp_path):
    pipe = rc_pipe(tmp_path / "run")
    try:
        block = rc_block(10e-9)
        values = measure.parse_edge(pipe.send(block), block, (10e-9, RC_STEP))
        assert values["reached"] == pytest.approx(10e-9) and values["charge"] < 0

        # about 10 s of transient when nothing stops it
        block = rc_block(1.5e-6)
        timer = threading.Timer(1.0, os.kill, (pipe.process.pid, signal.SIGINT))
        started = time.monotonic()
        timer.start()
        lines = pipe.send(block)
        timer.join()
    finally:
        pipe.close()
    assert time.monotonic() - started < 8, "the transient ran to its end, so SIGINT did not reach ngspice"
    with pytest.raises(measure.MeasureError, match="Interrupted once"):
        measure.parse_edge(lines, block, (1.5e-6, RC_STEP))

    # without its interruption lines the block still fails on the last point that it reached
    quiet = [line for line in lines if not measure.EDGE_FAILURE.search(line)]
    assert any(line.startswith("charge = ") for line in quiet)
    with pytest.raises(measure.MeasureError, match="before its stop time"):
        measure.parse_edge(quiet, block, (1.5e-6, RC_STEP))


def shielded_transient(folder, pids, results):
    try:
        flow._start_worker(SimpleNamespace(get=lambda: str(folder)), shield=True)
        pipe = rc_pipe(flow._worker_folder)
        try:
            pids.put(pipe.process.pid)
            results.put(pipe.send(rc_block(0.4e-6)))
        finally:
            pipe.close()
    except Exception as error:
        pids.put(None)
        results.put(f"{type(error).__name__}: {error}")


def test_sigint_leaves_the_transient_of_a_shielded_worker_whole(tmp_path):
    context = multiprocessing.get_context("fork")
    pids, results = context.Queue(), context.Queue()
    worker = context.Process(target=shielded_transient, args=(tmp_path / "run", pids, results))
    worker.start()
    try:
        pid = pids.get(timeout=60)
        assert pid is not None, results.get(timeout=5)
        time.sleep(0.5)
        assert results.empty(), "the transient ended before SIGINT was sent"
        os.kill(pid, signal.SIGINT)
        lines = results.get(timeout=60)
    finally:
        worker.join(10)
        if worker.is_alive():
            worker.kill()
    assert isinstance(lines, list), lines
    values = measure.parse_edge(lines, rc_block(0.4e-6), (0.4e-6, RC_STEP))
    assert values["reached"] == pytest.approx(0.4e-6)
