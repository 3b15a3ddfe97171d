import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from ogleak import kit, measure, spice
from ogleak.netlist import Device

CASES = Path(__file__).parent / "cases" / "spice"
INVERTER = SimpleNamespace(name="test_inv", ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                           inputs=("A",), outputs=("Y",),
                           devices=(Device("XN", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1,
                                           None, None, None, 1),
                                    Device("XP", "Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 1,
                                           None, None, None, 2)))


def session(netlist):
    return spice.Session(INVERTER, "tt", (1.8,), (25.0, 125.0), netlist)


def canned_log(session):
    lines = []

    def block(kind, vdd, temp, state):
        values = [f"vvpwr#branch = {-3e-12 - state * 1e-12:.11e}", f"vvgnd#branch = {3e-12 + state * 1e-12:.11e}",
                  "vvpb#branch = 0.0", "vvnb#branch = 0.0", "va#branch = 0.0"]
        lines.append(f"ogleak {kind} {vdd:g} {temp:g} {state}")
        lines.extend(values)
        # every point lies above the floor, so each is finished
        lines.append(f"ogleak finish {vdd:g} {temp:g} {state}")
        lines.extend(values)

    for vdd, temp, state in session.points:
        block("point", vdd, temp, state)
    for index in session.settle:
        block("settle", *session.points[index])
    lines.append("ogleak done")
    return "\n".join(lines)


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "inv.sp"
    shutil.copyfile(CASES / "inv.sp", path)
    return path


@pytest.fixture
def fake_ngspice(monkeypatch):
    calls = []

    def run(deck, folder):
        calls.append(deck)
        return canned_log(current["session"])

    current = {}
    monkeypatch.setattr(spice, "run_ngspice", run)
    return calls, current


def test_deck_carries_the_leakage_options(netlist):
    deck = spice.render(session(netlist))
    assert "set num_threads=1" in deck
    assert ".option gmin=1e-16 abstol=1e-16" in deck
    assert "option abstol=1e-17" in deck
    assert deck.count("\n    op\n") == 2
    assert "foreach celsius 25 125" in deck


def test_settling_sample_is_solved_at_its_own_points(netlist):
    # each repeat must set the supply, temperature and inputs of the point it repeats
    this = spice.Session(INVERTER, "tt", (1.6, 1.8), (-40.0, 25.0, 125.0), netlist)
    settle = spice.render(this).split("option abstol=1e-17", 1)[1]
    blocks = settle.split("\nop\n")[:-1]
    assert len(blocks) == len(this.settle) == 6
    for block, index in zip(blocks, this.settle):
        vdd, temp, state = this.points[index]
        assert f"alter vvpwr dc={vdd:g}" in block and f"alter vvpb dc={vdd:g}" in block
        assert f"option temp={temp:.4f}" in block
        level = f"{vdd:g}" if state else "0"
        assert f"alter va dc={level}" in block
    assert len({block.split("option temp=")[1].split()[0] for block in blocks}) == 3


def test_chosen_points_deck(netlist):
    chosen = spice.PointSession(INVERTER, "ss", ((1.6, -40.0, 1), (1.8, 125.0, 0)), netlist)
    deck = spice.render(chosen)
    assert ".option gmin=1e-17 abstol=1e-16" in deck and ".lib" in deck and " ss\n" in deck
    assert 'echo "ogleak point 1.6 -40 1"' in deck and 'echo "ogleak point 1.8 125 0"' in deck
    assert "option temp=-40.0000" in deck and "alter va dc=1.6" in deck and "alter va dc=0" in deck
    assert "settle" not in deck and "foreach" not in deck and not spice.FIELD.search(deck)


def test_fallback_is_named_by_its_point(tmp_path):
    # noopiter sends the second operating point straight to gmin stepping
    deck = "\n".join(["* fallback order", "vvpwr a 0 1.8", "r1 a 0 1k", ".control",
                      "op", 'echo "ogleak point 1.8 25 0"', "print vvpwr#branch",
                      "option noopiter",
                      "op", 'echo "ogleak point 1.8 25 1"', "print vvpwr#branch",
                      'echo "ogleak done"', "quit", ".endc", ".end", ""])
    log = spice.run_ngspice(deck, tmp_path)
    with pytest.raises(measure.MeasureError, match=r"before point 1\.8 V 25 C state 1: Note: Starting dynamic gmin"):
        measure.parse_session(log, ["vvpwr"], [(1.8, 25, 0), (1.8, 25, 1)], [])


def test_missing_stdbuf_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda program: None if program == "stdbuf" else "/bin/true")
    with pytest.raises(spice.SpiceError, match="stdbuf is not on PATH"):
        spice.run_ngspice("* nothing\n.end\n", tmp_path)


def test_cache_hit_and_corrupted_entry_rerun(tmp_path, netlist, fake_ngspice):
    calls, current = fake_ngspice
    current["session"] = session(netlist)
    cache = spice.Cache(tmp_path / "cache")
    points, ran, notes, _ = spice.simulate(current["session"], cache, tmp_path / "run")
    assert ran and len(calls) == 1 and len(points) == 4 and notes == []
    points, ran, notes, _ = spice.simulate(current["session"], cache, tmp_path / "run")
    assert not ran and len(calls) == 1 and notes == []
    entry = next((tmp_path / "cache").glob("*.json"))
    entry.write_text(entry.read_text().replace("-3", "-7", 1))
    points, ran, notes, _ = spice.simulate(current["session"], cache, tmp_path / "run")
    assert ran and len(calls) == 2
    assert notes == [f"cache entry {entry.name} does not parse or fails its hash, so the session runs again"]
    entry.write_text("{ not json")
    points, ran, notes, _ = spice.simulate(current["session"], cache, tmp_path / "run")
    assert ran and len(calls) == 3 and len(notes) == 1
    assert points[1].delivered("vvpwr") == pytest.approx(4e-12)


def test_netlist_change_misses_the_cache(tmp_path, netlist, fake_ngspice):
    calls, current = fake_ngspice
    current["session"] = session(netlist)
    cache = spice.Cache(tmp_path / "cache")
    spice.simulate(current["session"], cache, tmp_path / "run")
    netlist.write_text(netlist.read_text().replace("w=0.65", "w=0.52"))
    points, ran, notes, _ = spice.simulate(current["session"], cache, tmp_path / "run")
    assert ran and len(calls) == 2


def test_changed_rules_miss_the_cache(tmp_path, netlist, fake_ngspice, monkeypatch):
    calls, current = fake_ngspice
    current["session"] = session(netlist)
    cache = spice.Cache(tmp_path / "cache")
    spice.simulate(current["session"], cache, tmp_path / "run")
    monkeypatch.setattr(spice, "rules_digest", lambda: "rules of another parser")
    points, ran, notes, _ = spice.simulate(current["session"], cache, tmp_path / "run")
    assert ran and len(calls) == 2


def test_failed_settling_is_not_cached(tmp_path, netlist, monkeypatch):
    this = session(netlist)
    log = canned_log(this)
    settle_at = log.index("ogleak settle")
    moved = log[:settle_at] + log[settle_at:].replace("vvpwr#branch = -3", "vvpwr#branch = -4", 2).replace(
        "vvgnd#branch = 3", "vvgnd#branch = 4", 2)
    monkeypatch.setattr(spice, "run_ngspice", lambda deck, folder: moved)
    cache = spice.Cache(tmp_path / "cache")
    with pytest.raises(measure.MeasureError, match=r"test_inv tt deck .*deck\.sp: .*moves"):
        spice.simulate(this, cache, tmp_path / "run")
    assert not list((tmp_path / "cache").glob("*.json"))


def test_missing_include_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.expand_includes(f'.include "{tmp_path / "none.sp"}"')


def test_moved_project_keeps_its_cache_key(tmp_path, monkeypatch):
    keys = []
    for root in (tmp_path / "first", tmp_path / "second"):
        (root / "build" / "netlist").mkdir(parents=True)
        shutil.copyfile(CASES / "inv.sp", root / "build" / "netlist" / "inv.sp")
        monkeypatch.chdir(root)
        deck = spice.render(session(Path("build/netlist/inv.sp")))
        assert str(root) in deck
        keys.append(spice.cache_key(deck, ((str(kit.model_lib()), "tt"),)))
    assert keys[0] == keys[1]
