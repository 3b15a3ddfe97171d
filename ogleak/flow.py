import contextlib
import fcntl
import multiprocessing
import os
import shutil
import signal
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ogleak import checks, corners, junctions, kit, liberty, logic, measure, netlist, spice, threestate, timing

ALL_CELLS = ("nand3_1", "nor3_1", "a21oi_2", "o21ai_1", "mux2i_1", "einvp_1",
             "inv_1", "buf_1", "nand2_1", "nor2_1")
BUILT_CELLS = ("inv_1", "buf_1", "nand2_1", "nor2_1", "nand3_1", "nor3_1", "a21oi_2", "o21ai_1", "mux2i_1",
               "einvp_1")
CI_CELLS = ("inv_1", "buf_1", "nand2_1", "nand3_1", "einvp_1")
TIMED_CELLS = BUILT_CELLS

# a library without these cannot be mapped, so a pending row never excuses leaving one out
MAPPING_CELLS = ("inv_1", "buf_1", "nand2_1")


@dataclass
class Plan:
    build: Path
    kits: tuple = kit.KITS
    cells: tuple = BUILT_CELLS
    corners: tuple = corners.SIGNED_OFF
    workers: int = 1
    configuration: str = None
    left_out: frozenset = frozenset()
    proof: dict = field(default_factory=dict)
    proof_libraries: bool = False
    # processes whose shipped proof corners are read at the start of the run
    proof_processes: tuple = ()

    @property
    def netlists(self):
        return Path("build/netlist")

    @property
    def extracted(self):
        return Path("build/extract")

    @property
    def libraries(self):
        return self.build / "lib"

    def proof_corners(self, kit_name):
        """The shipped corners of a kit at which its leakage is compared with the kit."""
        return tuple(self.proof.get(kit_name, ()))

    def written_corners(self, kit_name):
        """Corners whose library is written: the plan's, then the proof corners it lacks."""
        chosen = list(self.corners)
        if self.proof_libraries:
            names = {corner.name for corner in chosen}
            chosen += [corner for corner in self.proof_corners(kit_name) if corner.name not in names]
        return tuple(chosen)


@dataclass
class Outcome:
    sessions: int = 0
    model_loads: int = 0
    seconds: float = 0.0
    libraries: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    results: dict = field(default_factory=dict)
    timing: dict = field(default_factory=dict)
    fresh: set = field(default_factory=set)
    listed: list = field(default_factory=list)
    comparisons: list = field(default_factory=list)
    kit_failures: list = field(default_factory=list)
    # (kit, process) of every process of the run whose kit ships no leakage for it
    no_proof: set = field(default_factory=set)
    # rows of the disable checks, and (kit, cell, corner name) of a cell whose disable table misses
    disable_rows: list = field(default_factory=list)
    disable_missed: dict = field(default_factory=dict)


def say(text):
    print(text, flush=True)


def proof_corners(kits):
    """The shipped corners of each kit that hold leakage values."""
    chosen = {}
    for kit_name in kits:
        found = []
        for shipped in kit.proof_corners(kit_name):
            corner = corners.Corner(shipped.process, shipped.vdd, shipped.temp)
            if corner.name != shipped.corner_name:
                raise kit.KitError(f"{shipped.path.name}: corner {shipped.corner_name} reads as {corner.name}")
            found.append(corner)
        chosen[kit_name] = tuple(found)
    return chosen


def find_proof(plan):
    if plan.proof_processes and not plan.proof:
        plan.proof = {kit_name: tuple(corner for corner in found if corner.process in plan.proof_processes)
                      for kit_name, found in proof_corners(plan.kits).items()}


def read_cells(plan):
    cells = {}
    for kit_name in plan.kits:
        for short in plan.cells:
            name = kit.full_name(kit_name, short)
            cells[kit_name, short] = netlist.read_cdl(kit.cdl_path(kit_name), name)
    return cells


@contextlib.contextmanager
def _shared(extracted):
    """Holds the extraction and netlist folders, which every run under this working directory
    shares, so that two runs at once never read a half-written extraction or netlist."""
    extracted.mkdir(parents=True, exist_ok=True)
    with open(extracted / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def write_netlist(cell, junction_table, folder):
    path = folder / f"{cell.name}.sp"
    text = netlist.spice_text(cell, junction_table)
    if not path.is_file() or path.read_text() != text:
        netlist.write_spice(cell, path, junction_table)
    return path


def write_netlists(cells, folder, extracted):
    """Netlists with the junctions of the kit layout, and the area check of each against it."""
    folder.mkdir(parents=True, exist_ok=True)
    paths, failures = {}, []
    with _shared(extracted):
        for kit_name in sorted({kit_name for kit_name, _ in cells}):
            chosen = {short: cell for (owner, short), cell in cells.items() if owner == kit_name}
            layout = junctions.extract(kit_name, [cell.name for cell in chosen.values()], extracted)
            for short, cell in chosen.items():
                path = write_netlist(cell, junctions.assign(cell, layout[cell.name]), folder)
                paths[kit_name, short] = path
                for line in checks.area_differences(path.read_text(), layout[cell.name], cell):
                    failures.append(f"areas {kit_name} {short}: {line}")
    return paths, failures


def netlist_check(folder, extracted):
    """The hd netlists of all ten cells against the kit SPICE view, on every run."""
    failures = []
    spice_path = kit.spice_path("hd")
    folder.mkdir(parents=True, exist_ok=True)
    cells = {}
    for short in ALL_CELLS:
        try:
            cells[short] = netlist.read_cdl(kit.cdl_path("hd"), kit.full_name("hd", short))
        except netlist.NetlistError as error:
            failures.append(f"netlist {short}: {error}")
            say(f"netlist hd {short}: FAIL, {error}")
    with _shared(extracted):
        table = junctions.junctions("hd", list(cells.values()), extracted)
        for cell in cells.values():
            write_netlist(cell, table[cell.name], folder)
    for short, cell in cells.items():
        try:
            differences = checks.compare_with_kit(cell, spice_path, table[cell.name])
        except (netlist.NetlistError, checks.CheckError) as error:
            differences = [str(error)]
        for line in differences:
            failures.append(f"netlist {short}: {line}")
        say(f"netlist hd {short}: {'differs' if differences else 'equal'} to the kit SPICE view")
    return failures


def sessions(plan, cells, paths):
    """One session per kit, cell and process; the first corner of a process in the plan is
    the one at which its grids are chosen.

    The proof corners of the kit are more supplies and temperatures of the same session, and
    get pin capacitances where their libraries are written."""
    jobs = []
    thresholds = {kit_name: timing.Thresholds.from_header(kit.read_header(kit_name)) for kit_name in plan.kits}
    for process in corners.PROCESSES:
        chosen = [corner for corner in plan.corners if corner.process == process]
        timed = tuple((corner.vdd, corner.temp) for corner in chosen)
        for (kit_name, short), cell in cells.items():
            proof = [corner for corner in plan.proof_corners(kit_name) if corner.process == process]
            solved = chosen + proof
            if not solved:
                continue
            pins_only = ()
            if plan.proof_libraries and timed:
                pins_only = tuple(dict.fromkeys((corner.vdd, corner.temp) for corner in proof
                                                if (corner.vdd, corner.temp) not in timed))
            timed_here = short in TIMED_CELLS and timed
            jobs.append((kit_name, short, spice.Session(
                cell, process, tuple(sorted({corner.vdd for corner in solved})),
                tuple(sorted({corner.temp for corner in solved})), paths[kit_name, short],
                timed=timed if timed_here else (), thresholds=thresholds[kit_name],
                pins_only=pins_only if timed_here else ())))
    return jobs


_worker_folder = None


def _start_worker(queue, shield=False):
    """shield keeps SIGINT from the worker and its ngspice, so that the parent alone stops the run."""
    global _worker_folder
    if shield:
        # ngspice installs its own SIGINT handler and would cut a transient short, but it keeps a
        # blocked signal blocked, so SIGINT is blocked as well as ignored
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    _worker_folder = queue.get()


def _run(session, cache_folder):
    started = time.monotonic()
    try:
        points, ran, notes, cell_timing = spice.simulate(session, spice.Cache(cache_folder), _worker_folder)
    except Exception as error:
        return None, False, [], f"{type(error).__name__}: {error}", 0.0, None
    return points, ran, notes, None, time.monotonic() - started, cell_timing


def _stop_workers(pool):
    """Cancels what has not started and stops every worker and its ngspice without waiting."""
    processes = list(pool._processes.values())
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        # ngspice would run on to the end of its command, so it is stopped too, and before its
        # worker, while its pid cannot have been reused
        try:
            children = Path(f"/proc/{process.pid}/task/{process.pid}/children").read_text().split()
        except OSError:
            children = []
        for child in children:
            try:
                os.kill(int(child), signal.SIGTERM)
            except ProcessLookupError:
                pass
        process.terminate()


def run_sessions(plan, jobs, outcome, label="session"):
    """Runs (key, session) jobs on the worker pool and returns the points of those that passed.

    The timing of a session that times its cell goes to outcome.timing under the same key."""
    results = {}
    if not jobs:
        return results
    cache_folder = Path("build/cache")
    # a folder per call, so that runs into one output folder never share a deck
    runs = plan.build / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{label}-", dir=runs))
    workers = max(1, min(plan.workers, len(jobs)))
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    for number in range(workers):
        queue.put(str(folder / f"w{number}"))
    kept = False
    with ProcessPoolExecutor(workers, mp_context=context, initializer=_start_worker,
                             initargs=(queue, True)) as pool:
        try:
            futures = [pool.submit(_run, session, cache_folder) for _, session in jobs]
            for done, ((key, session), future) in enumerate(zip(jobs, futures), 1):
                points, ran, notes, error, seconds, cell_timing = future.result()
                name = " ".join(str(part) for part in key)
                outcome.sessions += 1
                for note in notes:
                    say(f"[{done}/{len(jobs)}] {label} {name}: {note}")
                if error:
                    kept = True
                    outcome.failures.append(f"{label} {name}: {error}")
                    say(f"[{done}/{len(jobs)}] {label} {name}: failed, {error}")
                    continue
                outcome.model_loads += ran
                results[key] = points
                source = f"ngspice {seconds:.1f} s" if ran else "cache"
                tables = ""
                if cell_timing is not None:
                    outcome.timing[key] = cell_timing
                    if ran:
                        outcome.fresh.add(key)
                    tables = (f", {cell_timing.transients} transients on a {len(cell_timing.grid.slews)} by "
                              f"{len(cell_timing.grid.loads)} grid")
                    kept = kept or bool(ran and cell_timing.failures)
                    for failure in cell_timing.failures:
                        say(f"[{done}/{len(jobs)}] {label} {name}: arc failed, {failure}")
                say(f"[{done}/{len(jobs)}] {label} {name}: {len(points)} points{tables} from {source}")
        except KeyboardInterrupt:
            _stop_workers(pool)
            raise

    # the decks of a failure stay for reading, the rest go
    if kept and any(folder.iterdir()):
        say(f"{label} decks and ngspice output kept in {folder}")
    else:
        shutil.rmtree(folder, ignore_errors=True)
    return results


def simulate(plan, jobs, outcome):
    outcome.results.update(run_sessions(plan, [((kit_name, short, session.process), session)
                                               for kit_name, short, session in jobs], outcome))


def floor_check(plan, cells, paths, outcome, listed=()):
    """States below the floor, solved again at a tenth of the session's gmin.

    listed holds the states of the pending list's tool rows that this check stands in for."""
    chosen = {}
    missed = kit_left_out(outcome)
    for (kit_name, short, process), points in outcome.results.items():
        wanted = {(round(corner.vdd, 6), round(corner.temp, 6)) for corner in plan.written_corners(kit_name)
                  if corner.process == process and (kit_name, short, corner.name) not in missed}
        for point in points:
            if point.key[:2] in wanted and abs(supplied(point)) < measure.FLOOR:
                chosen.setdefault((kit_name, short, process), []).append(point.key)
    jobs = [(key, spice.PointSession(cells[key[:2]], key[2], tuple(points), paths[key[:2]]))
            for key, points in sorted(chosen.items())]
    lower = run_sessions(plan, jobs, outcome, label="floor")

    figures, states = [], []
    for (kit_name, short, process), points in lower.items():
        first = {point.key: point for point in outcome.results[kit_name, short, process]}
        names = {state.index: state.when for state in logic.states(cells[kit_name, short])}
        for point in points:
            session = first[point.key]
            corner = corners.Corner(process, point.vdd, point.temp)
            held = f" held {point.hold}" if point.hold else ""
            figures.append((f"{kit_name} {short} {point.vdd:g} V {point.temp:g} C {names[point.state]}{held}",
                            supplied(session), supplied(point)))
            states.append((kit_name, short, corner.name, names[point.state] + held))
    report = checks.below_floor(figures)
    for item, session, lower_current in figures:
        say(f"floor {item}: VPWR and VPB {session:.3e} A at gmin {spice.SESSION_GMIN:g}, "
            f"{lower_current:.3e} A at gmin {spice.FLOOR_GMIN:g}")
    judged = {state for state, (item, _, _) in zip(states, figures) if item not in report.failed}
    written = {corner.name for kit_name in plan.kits for corner in plan.written_corners(kit_name)}
    unbacked = checks.unbacked_rows(listed, judged, plan.kits, plan.cells, written)
    for line in unbacked:
        say(f"FAIL floor {line}")
    missing = [" ".join(key) for key, _ in jobs if key not in lower]
    outcome.failures += [f"floor {line}" for line in report.failures + unbacked]
    if not chosen and not unbacked:
        say(f"floor check: no state lies below {measure.FLOOR:g} A at these corners, so nothing is judged")
    else:
        verdict = "FAIL" if report.failures or unbacked or missing else "pass"
        failed_sessions = f", {len(missing)} floor sessions failed" if missing else ""
        say(f"floor check: {report.judged} states below {measure.FLOOR:g} A{failed_sessions}, {verdict}")


def supplied(point):
    """Current that VPWR and VPB deliver at one operating point, of the hold instance where it is held."""
    return sum(point.delivered(spice.source_name(pin, point.hold is not None)) for pin in kit.SUPPLY_PINS)


def corner_timing(cell_timing, corner):
    """The tables of one corner, or the reason why there are none."""
    for item in cell_timing.corners:
        if (round(item.vdd, 6), round(item.temp, 6)) == (round(corner.vdd, 6), round(corner.temp, 6)):
            return item, None
    return None, "; ".join(cell_timing.failures) or f"no tables at {corner.name}"


def cell_data(kit_name, cell, corner, points, cell_timing=None):
    by_key = {point.key: point for point in points}
    functions, three_state = logic.functions(cell)
    held = spice.held_output(cell)
    pins = tuple(kit.POWER_PINS) + tuple(cell.inputs)
    states = []
    for state in logic.states(cell):
        key = (round(corner.vdd, 6), round(corner.temp, 6), state.index)
        point = by_key.get(key)
        if point is not None:
            states.append(liberty.StateData(state.when, {pin: point.delivered(spice.source_name(pin)) for pin in pins}))
            continue
        holds = {}
        for hold in measure.HOLDS:
            point = by_key.get(key + (hold,))
            if point is None:
                raise KeyError(f"{cell.name} has no point at {corner.name} state {state.when}"
                               + (f" held {hold}" if held else ""))
            holds[hold] = {pin: point.delivered(spice.source_name(pin, True)) for pin in pins + (held,)}
        currents = {pin: sum(holds[hold][pin] for hold in measure.HOLDS) / len(holds) for pin in pins}
        states.append(liberty.StateData(state.when, currents, holds=holds, held=held))
    data = liberty.CellData(name=cell.name, area=kit.cell_area(kit_name, cell.name),
                            inputs=list(cell.inputs), outputs=list(cell.outputs),
                            functions=functions, three_state=three_state, states=states)
    if cell_timing is not None:
        data.grid = cell_timing.grid
        data.timing, _ = corner_timing(cell_timing, corner)
    return data


def compare_with_kit(plan, cells, outcome):
    """The kit comparison of every cell at every proof corner, from the powers as they are written."""
    for kit_name in plan.kits:
        for corner in plan.proof_corners(kit_name):
            chosen = [short for short in plan.cells if (kit_name, short, corner.process) in outcome.results]
            comparison = checks.KitComparison(kit_name, corner.name)
            try:
                if not chosen:
                    raise checks.CheckError("no cell has operating points to compare")
                shipped = kit.shipped_leakage(kit_name, corner.name, [cells[kit_name, short].name for short in chosen])
                for short in chosen:
                    data = cell_data(kit_name, cells[kit_name, short], corner,
                                     outcome.results[kit_name, short, corner.process])
                    written = {state.when: liberty.group_power(state, corner.vdd) for state in data.states}
                    comparison.add(short, written, shipped[data.name])
            except (kit.KitError, checks.CheckError) as error:
                outcome.failures.append(f"kit comparison {kit_name} {corner.name}: {error}")
                outcome.kit_failures.append(checks.KitFailure(kit_name, corner.name,
                                                              f"{kit_name} {corner.name}: {error}"))
                say(f"kit comparison {kit_name} {corner.name}: FAIL, {error}")
                continue
            outcome.comparisons.append(comparison)
            left = ", ".join(f"{short} {checks.percent(comparison.medians[short])}" for short in comparison.left_out)
            say(f"kit comparison {kit_name} {corner.name}: median over {len(comparison.medians)} cells "
                f"{checks.percent(comparison.overall)}, leakage left out of {left or 'no cell'}")

        # processes without a proof corner, and a kit whose shipped files hold no leakage at all
        if not plan.proof_processes:
            continue
        for process in plan.proof_processes:
            if not any(corner.process == process for corner in plan.proof_corners(kit_name)):
                outcome.no_proof.add((kit_name, process))
                say(f"kit comparison {kit_name} {process}: {kit_note(outcome, kit_name, process)}")
        if not plan.proof_corners(kit_name) and not kit.proof_corners(kit_name):
            text = (f"the shipped Liberty files of {kit_name} hold no leakage value at any corner, "
                    f"so nothing was compared")
            outcome.failures.append(f"kit comparison {kit_name}: {text}")
            outcome.kit_failures.append(checks.KitFailure(kit_name, None, text))
            say(f"kit comparison {kit_name}: FAIL, {text}")


def kit_left_out(outcome):
    """(kit, short cell, corner name) of every cell whose leakage misses the kit at a proof corner."""
    return {(item.kit, short, item.corner) for item in outcome.comparisons for short in item.left_out}


def kit_note(outcome, kit_name, process):
    """The header comment of the libraries of a kit and process that has no proof corner or whose
    proof corners leave a cell out."""
    if (kit_name, process) in outcome.no_proof:
        return (f"the {kit_name} kit ships no leakage for process {process}, so the process has no proof corner "
                f"and no cell's leakage is compared with the kit")
    missed = {}
    for item in outcome.comparisons:
        if item.kit == kit_name and item.corner.startswith(process + "_"):
            for short in item.left_out:
                missed.setdefault(short, []).append(f"{item.corner} {checks.percent(item.medians[short])}")
    if not missed:
        return None
    cells_text = "; ".join(f"{short} at {', '.join(found)}" for short, found in sorted(missed.items()))
    return (f"the kit comparison of leakage leaves out, at the proof corners of process {process}, {cells_text} "
            f"(median error against the kit, reports/kit-leakage.md)")


INCOMPLETE = ".incomplete"


def library_path(plan, kit_name, corner):
    return plan.libraries / kit_name / f"{kit.library_name(kit_name)}__{corner.name}.lib"


def write_libraries(plan, cells, outcome, provenance):
    missed = kit_left_out(outcome)
    for kit_name in plan.kits:
        header = kit.read_header(kit_name)
        for corner in plan.written_corners(kit_name):
            data, left_out = [], []
            for short in plan.cells:
                points = outcome.results.get((kit_name, short, corner.process))
                if points is None:
                    left_out.append((short, "its session failed", False))
                    continue
                cell_timing = outcome.timing.get((kit_name, short, corner.process))
                if short in TIMED_CELLS:
                    if cell_timing is None:
                        left_out.append((short, "its session gave no tables", False))
                        continue
                    _, reason = corner_timing(cell_timing, corner)
                    if reason:
                        # a session whose ngspice stopped is a fault of the run, never a listed miss
                        stopped = any(failure.startswith(spice.STOPPED) for failure in cell_timing.failures)
                        left_out.append((short, f"a transient measurement failed: {reason}", not stopped))
                        continue
                missed_disable = outcome.disable_missed.get((kit_name, short, corner.name))
                if missed_disable:
                    left_out.append((short, f"its three_state_disable table misses {missed_disable}", True))
                    continue
                data.append(cell_data(kit_name, cells[kit_name, short], corner, points, cell_timing))
                data[-1].leakage = (kit_name, short, corner.name) not in missed
                drawn = [state.when for state in data[-1].states
                         if not liberty.group_power(state, corner.vdd) > 0]
                if drawn:
                    data.pop()
                    left_out.append((short, f"VPWR and VPB deliver no positive power in {', '.join(drawn)}", False))
                    continue
                kept = f"{len(data[-1].states)} states" if data[-1].leakage else "leakage left out by the kit comparison"
                say(f"{kit_name} {corner.name} {short}: {kept}")

            # a library that lacks a planned cell never takes the normal name, and an older
            # complete one is removed so that it cannot pass for this run's result
            path = library_path(plan, kit_name, corner)
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(path.name + INCOMPLETE)
            details = dict(provenance)
            note = kit_note(outcome, kit_name, corner.process)
            if note:
                details["kit comparison"] = note
            # report_power takes no leakage from these cells and gives no warning, so each is named here
            dropped = [item.name.split("__")[-1] for item in data if not item.leakage]
            if dropped:
                medians = {}
                for item in outcome.comparisons:
                    if (item.kit, item.corner) == (kit_name, corner.name):
                        medians.update(item.medians)
                named = ", ".join(f"{short} {checks.percent(medians[short])}" for short in dropped)
                details["leakage left out"] = (f"{named} (median error against the kit at {corner.name}), so "
                                               f"report_power on this library counts only the cells whose leakage "
                                               f"is written")
            # a cell left out on a row of the pending list leaves the library complete as planned
            unlisted = []
            for short, reason, excusable in left_out:
                listed = (kit_name, short, corner.name) in plan.left_out
                if listed and excusable and short not in MAPPING_CELLS:
                    outcome.listed.append(f"{kit_name} {corner.name} {short}: left out and listed, {reason}")
                    say(outcome.listed[-1])
                    continue
                if listed and excusable:
                    reason += ", and a library without it cannot be mapped"
                unlisted.append((short, reason))
                outcome.failures.append(f"{kit_name} {corner.name} {short}: left out, {reason}")
                say(outcome.failures[-1])
            if left_out and not unlisted:
                details["left out"] = "; ".join(f"{short} (on the pending list)" for short, _, _ in left_out)
            if unlisted:
                path.unlink(missing_ok=True)
                path = partial
                details["incomplete"] = "left out " + "; ".join(f"{short} ({reason})" for short, reason in unlisted)
            else:
                partial.unlink(missing_ok=True)
            liberty.write_library(path, kit_name, corner, header, data, details)
            outcome.libraries.append((kit_name, corner, path, data))
            say(f"{kit_name} {corner.name}: wrote {path}")


def disable_checks(plan, cells, paths, outcome):
    """The written three_state_disable tables against a separate ngspice run at one grid slew and one
    slew between grid points, and against the kit's tables at the kit's reference corner.

    Returns whether a cell missed, so that its libraries are written again without it."""
    thresholds = {kit_name: timing.Thresholds.from_header(kit.read_header(kit_name)) for kit_name in plan.kits}
    missed = kept = False
    (plan.build / "runs").mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="disable-", dir=plan.build / "runs"))
    for number, (kit_name, corner, path, data) in enumerate(outcome.libraries):
        for item in data:
            if not liberty.has_disable_tables(item):
                continue
            short = item.name.split("__")[-1]
            name = f"{kit_name} {corner.name} {short}"
            errors = []
            try:
                written = checks.written_disable(path, item.name)
                run = threestate.DisableRun(cells[kit_name, short], paths[kit_name, short], corner.process,
                                            corner.vdd, corner.temp, thresholds[kit_name],
                                            threestate.check_slews(written["rise"][0]))
                result = threestate.compare_run(written, threestate.run_disable(run, folder / f"r{number}"))
            except (checks.CheckError, threestate.DisableError, spice.SpiceError) as error:
                outcome.failures.append(f"disable check {name}: {error}")
                say(f"disable check {name}: FAIL, {error}")
                kept = True
                continue
            for edge, slew, table, actual, share in result.rows:
                outcome.disable_rows.append((kit_name, corner.name, short, edge, slew, table, actual, share))
                if share > 1:
                    errors.append(f"the separate run by {abs(table - actual) * 1e12:.2f} ps at {edge} "
                                  f"{slew * 1e12:.4g} ps ({table * 1e12:.2f} ps written, {actual * 1e12:.2f} ps "
                                  f"run, {share:.2f} of 5% or 2 ps)")
            worst = max(result.rows, key=lambda row: row[-1])
            say(f"disable check {name}: {len(result.rows)} points, worst {worst[-1]:.2f} of 5% or 2 ps "
                f"({worst[0]} at {worst[1] * 1e12:.4g} ps, {worst[2] * 1e12:.2f} ps written, "
                f"{worst[3] * 1e12:.2f} ps run), {'FAIL' if errors else 'pass'}")
            if corner.name == kit.REFERENCE_CORNER:
                try:
                    reference = checks.kit_disable({edge: written[edge] for edge in written},
                                                   kit.shipped_disable(kit_name, corner.name, item.name), name)
                except (checks.CheckError, kit.KitError) as error:
                    outcome.failures.append(f"kit disable tables {name}: {error}")
                    say(f"kit disable tables {name}: FAIL, {error}")
                    reference = None
                if reference is not None:
                    # the bound takes both edges together; each edge's own median is reported beside it
                    apart = [checks.median([row[-1] for row in reference.rows if row[0] == edge])
                             for edge in ("rise", "fall")]
                    edges = f"rise {checks.percent(apart[0])}, fall {checks.percent(apart[1])}"
                    outcome.disable_rows.append((kit_name, corner.name, short, "kit", *apart, None, reference.median))
                    say(f"kit disable tables {name}: median error {checks.percent(reference.median)} over "
                        f"{len(reference.rows)} entries ({edges}), {'pass' if reference.passed else 'FAIL'}")
                    if not reference.passed:
                        errors.append(f"the kit's tables by a median of {checks.percent(reference.median)} "
                                      f"(bound {checks.percent(checks.KIT_DISABLE_BOUND)})")
            if errors:
                outcome.disable_missed[kit_name, short, corner.name] = "; ".join(errors)
                missed = kept = True

    # the decks of a failure or a miss stay for reading, the rest go
    if kept and any(folder.iterdir()):
        say(f"disable check decks and ngspice output kept in {folder}")
    else:
        shutil.rmtree(folder, ignore_errors=True)
    return missed


def write_checked(plan, cells, paths, outcome, provenance, check=True):
    """The libraries, written again without every cell whose disable table misses a disable check."""
    written_from = len(outcome.failures)
    write_libraries(plan, cells, outcome, provenance)
    checked_from = len(outcome.failures)
    if check and disable_checks(plan, cells, paths, outcome):
        # the second writing replaces the first and what it reported
        outcome.failures[written_from:] = outcome.failures[checked_from:]
        outcome.libraries, outcome.listed = [], []
        write_libraries(plan, cells, outcome, provenance)


def readback(plan, libraries):
    failures = []
    for kit_name, corner, path, data in libraries:
        try:
            report = checks.readback(path, data, corner.vdd)
        except checks.CheckError as error:
            failures.append(f"read-back {path.name}: {error}")
            say(f"read-back {kit_name} {corner.name}: FAIL, {error}")
            continue
        failures += [f"read-back {path.name}: {line}" for line in report.failures]
        say(f"read-back {kit_name} {corner.name}: {report.compared} figures, worst "
            f"{report.worst_text}, {'pass' if not report.failures else 'FAIL'}")
    return failures


def kit_gate(plan, outcome, rows):
    """The kit comparison against the pending list, and every written library at a proof corner
    read back and compared with the kit again."""
    proof = {kit_name: [corner.name for corner in plan.proof_corners(kit_name)] for kit_name in plan.kits}
    failures = checks.kit_gate(outcome.comparisons, rows, plan.configuration, proof, ALL_CELLS)
    missed = kit_left_out(outcome)
    judged = 0
    for kit_name, corner, path, data in outcome.libraries:
        if corner.name not in proof[kit_name]:
            continue
        names = [cell.name for cell in data]
        left_out = {kit.full_name(kit_name, short) for owner, short, name in missed
                    if owner == kit_name and name == corner.name}
        try:
            shipped = kit.shipped_leakage(kit_name, corner.name, names)
            found = checks.written_kit_leakage(path, kit_name, corner.name, shipped, left_out)
        except (kit.KitError, checks.CheckError) as error:
            found = [f"{path.name}: {error}"]
        failures += [checks.KitFailure(kit_name, corner.name, text) for text in found]
        judged += 1
    for failure in failures:
        say(f"FAIL kit comparison: {failure}")
    left = sum(len(item.left_out) for item in outcome.comparisons)
    # a comparison that failed or compared nothing has already failed the run
    verdict = "FAIL" if failures or outcome.kit_failures else "pass"
    say(f"kit comparison: {len(outcome.comparisons)} proof corners, {left} cell corners left out, "
        f"{judged} written proof libraries read back, {verdict}")
    outcome.kit_failures += failures
    return [f"kit comparison {failure}" for failure in failures]


def characterise(plan, provenance, check=True, listed=(), kit_rows=None):
    started = time.monotonic()

    # an output folder that cannot be written would otherwise show only after every session
    for folder in (plan.build, plan.libraries, *(plan.libraries / kit_name for kit_name in plan.kits),
                   Path("build/cache"), plan.netlists, plan.extracted):
        try:
            folder.mkdir(parents=True, exist_ok=True)
            with tempfile.NamedTemporaryFile(dir=folder, prefix=".probe-"):
                pass
        except OSError as error:
            raise OSError(f"output folder {folder} cannot be written ({error.strerror or error})") from None

    outcome = Outcome()
    if check:
        outcome.failures += netlist_check(plan.netlists, plan.extracted)
    cells = read_cells(plan)
    paths, failures = write_netlists(cells, plan.netlists, plan.extracted)
    outcome.failures += failures
    find_proof(plan)
    simulate(plan, sessions(plan, cells, paths), outcome)
    compare_with_kit(plan, cells, outcome)
    if check:
        floor_check(plan, cells, paths, outcome, listed)
    write_checked(plan, cells, paths, outcome, provenance, check)
    if check:
        outcome.failures += readback(plan, outcome.libraries)
    if check and kit_rows is not None:
        outcome.failures += kit_gate(plan, outcome, kit_rows)
    outcome.seconds = time.monotonic() - started
    return outcome


def readback_only(plan):
    """The read-back of libraries already written, against the direct runs in the cache."""
    outcome = Outcome()
    cells = read_cells(plan)
    paths, failures = write_netlists(cells, plan.netlists, plan.extracted)
    outcome.failures += failures
    find_proof(plan)
    simulate(plan, sessions(plan, cells, paths), outcome)
    compare_with_kit(plan, cells, outcome)
    missed = kit_left_out(outcome)
    libraries = []
    for kit_name in plan.kits:
        for corner in plan.written_corners(kit_name):
            data = [cell_data(kit_name, cells[kit_name, short], corner, outcome.results[kit_name, short, corner.process],
                              outcome.timing.get((kit_name, short, corner.process)))
                    for short in plan.cells if (kit_name, short, corner.process) in outcome.results]
            for item in data:
                item.leakage = (kit_name, item.name.split("__")[-1], corner.name) not in missed
            libraries.append((kit_name, corner, library_path(plan, kit_name, corner), data))
    return outcome.failures + readback(plan, libraries)
