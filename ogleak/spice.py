import hashlib
import json
import os
import re
import select
import shutil
import subprocess
import time
from dataclasses import dataclass
from functools import cached_property, lru_cache
from pathlib import Path

from ogleak import kit, logic, measure, timing

DECKS = Path(__file__).parent / "decks"
SETTLE_POINTS = 6
START_VNTOL = 1e-2
FINISH_VNTOL = 1e-6
SESSION_GMIN = 1e-16
FLOOR_GMIN = 1e-17
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I)
LIBRARY = re.compile(r'^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)', re.I)
SECTION = re.compile(r"^\s*\.(lib|endl)\s+(\S+)\s*$", re.I)
FIELD = re.compile(r"@[A-Z]+@")


class SpiceError(Exception):
    pass


HOLD = "hold_"


def source_name(pin, hold=False):
    return ("v" + HOLD if hold else "v") + pin.lower()


def node_name(pin, hold=False):
    return HOLD + pin if hold else pin


def held_output(cell):
    """The three-state output of a cell, which the deck holds at each rail where it floats, or None."""
    _, three_state = logic.functions(cell)
    if len(three_state) > 1:
        raise SpiceError(f"{cell.name} has {len(three_state)} three-state outputs, and the deck holds one")
    return next(iter(three_state), None)


def point_items(cell, held, vdd, temp, state):
    """(vdd, temp, state index) of a state, or one item per hold where the held output floats."""
    if held is not None and logic.outputs(cell, state)[held] is logic.FLOAT:
        return [(vdd, temp, state.index, hold) for hold in measure.HOLDS]
    return [(vdd, temp, state.index)]


class _CellSources:
    @property
    def states(self):
        return logic.states(self.cell)

    @property
    def sources(self):
        return [source_name(pin) for pin in tuple(kit.POWER_PINS) + tuple(self.cell.inputs)]

    @cached_property
    def held(self):
        return held_output(self.cell)

    @property
    def hold_sources(self):
        return [source_name(pin, hold=True) for pin in tuple(kit.POWER_PINS) + tuple(self.cell.inputs) + (self.held,)]

    @property
    def printed(self):
        """The sources printed at each point, by hold."""
        if self.held is None:
            return self.sources
        return {None: self.sources, **{hold: self.hold_sources for hold in measure.HOLDS}}


@dataclass(frozen=True)
class Session(_CellSources):
    """Operating points of one cell and process, then the transients of its timed corners.

    timed lists (vdd, temp) of the corners that get tables, the first being the one at
    which the grid is chosen, and pins_only those that get pin capacitances alone."""
    cell: object
    process: str
    supplies: tuple
    temperatures: tuple
    netlist: Path
    timed: tuple = ()
    thresholds: object = None
    models: tuple = ()
    pins_only: tuple = ()

    @cached_property
    def points(self):
        return [item for vdd in self.supplies for temp in self.temperatures for state in self.states
                for item in point_items(self.cell, self.held, vdd, temp, state)]

    @property
    def settle(self):
        count = len(self.points)
        if count <= SETTLE_POINTS:
            return list(range(count))
        return sorted({round(k * (count - 1) / (SETTLE_POINTS - 1)) for k in range(SETTLE_POINTS)})


@dataclass(frozen=True)
class PointSession(_CellSources):
    """Chosen points of one cell and process, each solved once at the given gmin, with floating
    nodes started at the share floating of the supply."""
    cell: object
    process: str
    chosen: tuple
    netlist: Path
    gmin: float = FLOOR_GMIN
    models: tuple = ()
    floating: float = 0.5

    @property
    def points(self):
        return list(self.chosen)

    @property
    def settle(self):
        return []


def _number(value):
    return f"{value:g}"


def device_path(device, hold=False):
    """The BSIM4 instance inside the kit's device subcircuit, as alter names it."""
    return f"m.{'xhold' if hold else 'xdut'}.x{device.name[1:].lower()}.m{device.model.lower()}"


def device_starts(cell, state, vdd=None, floating=0.5, hold=None):
    """alter lines that start every device of one state from its switch-level node levels.

    Without them Newton can cycle on a node that floats between off devices, where only
    the junctions' gmin holds it, and ngspice falls back to gmin stepping or a transient
    op. A floating node starts at the share floating of the supply. vdd None writes the
    loop's $vdd and $half, which serve the share 0.5 alone. hold "low" or "high" starts the
    devices of the hold instance, whose three-state output sits at that rail."""
    if vdd is None and floating != 0.5:
        raise SpiceError(f"a floating start at {floating} of the supply needs a numeric supply")
    shares = {"VPWR": 1.0, "VPB": 1.0, "VGND": 0.0, "VNB": 0.0}
    shares.update({pin: 1.0 if level else 0.0 for pin, level in zip(state.inputs, state.levels)})
    fixed = {}
    if hold is not None:
        held = held_output(cell)
        if held is None:
            raise SpiceError(f"{cell.name} has no three-state output to hold {hold}")
        fixed[held] = logic.HIGH if hold == "high" else logic.LOW
        shares[held] = float(fixed[held])
    for node, level in logic.evaluate(cell, state, fixed).items():
        shares[node] = floating if level is None else float(level)

    def text(share):
        if share == 0:
            return "0"
        if vdd is not None:
            return _number(share * vdd)
        return ("-" if share < 0 else "") + ("$vdd" if abs(share) == 1 else "$half")

    lines = []
    for device in cell.devices:
        values = [shares[node] - shares[device.source] for node in (device.drain, device.gate, device.bulk)]
        started = " ".join(text(value) for value in values)
        lines.append(f"alter {device_path(device, hold is not None)} ic = [ {started} ]")
    return lines


def device_finish(cell, sources, mark, hold=False):
    """Lines that, where the point just solved and printed carries a current above the floor,
    start every device from that solution, solve it once more at the default vntol and print
    it again after the mark line.

    The first op at 10 mV ends Newton as soon as its steps are small, so a current above the
    floor still depends on where a floating node started. A node held by little more than
    gmin can keep Newton from settling at the default vntol even from that solution, and
    ngspice then falls back to stepping; the parser keeps the first solution of such a point
    and counts it."""
    lines = [f"let ogleak_own = abs({sources[0]}#branch)"]
    for source in sources[1:]:
        lines.append(f"let ogleak_own = (ogleak_own + abs({source}#branch) "
                     f"+ abs(ogleak_own - abs({source}#branch))) / 2")
    lines.append(f"if ogleak_own > {measure.FLOOR:g}")
    for number, device in enumerate(cell.devices):
        # BSIM4 keeps its terminal voltages multiplied by the type, while ic takes them as they are
        sign = "-" if device.polarity == "p" else ""
        path = device_path(device, hold)
        lines += [f"  let ogleak_{part}{number} = {sign}@{path}[v{part}]" for part in ("ds", "gs", "bs")]
    for number, device in enumerate(cell.devices):
        lines.append(f"  alter {device_path(device, hold)} ic = [ $&ogleak_ds{number} $&ogleak_gs{number} "
                     f"$&ogleak_bs{number} ]")
    printed = "print " + " ".join(f"{source}#branch" for source in sources)
    # a failed source stepping leaves its state behind and spoils every later point, so a finish, whose
    # fallback keeps the first solution, never tries it; elsewhere any fallback fails the session
    return lines + [f"  {mark}", f"  option vntol={FINISH_VNTOL:g} srcsteps=0", "  op",
                    f"  option vntol={START_VNTOL:g} srcsteps=1", f"  {printed}", "end"]


def device_resets(cell):
    lines = [f"alter {device_path(device)} ic = [ 0 0 0 ]" for device in cell.devices]
    if held_output(cell) is not None:
        lines += [f"alter {device_path(device, True)} ic = [ 0 0 0 ]" for device in cell.devices]
    return lines


# the settling sample starts a floating node elsewhere, so that a point where the voltage
# test alone ends Newton cannot repeat its first answer
SETTLE_FLOATING = 0.75


def _split(item):
    """(vdd, temp, state index, hold) of a point item, hold None for a free output."""
    vdd, temp, index, *rest = item
    return vdd, temp, index, rest[0] if rest else None


def parked_state(cell, held):
    """The state in which an instance that is not measured waits: its output driven low, so that
    no node of it floats and, on the hold instance, the driver agrees with the hold at 0 V."""
    for state in logic.states(cell):
        if logic.outputs(cell, state)[held] == logic.LOW:
            return state
    raise SpiceError(f"{cell.name} never drives {held} low")


def supply_lines(session, supply):
    lines = [f"alter vvpwr dc={supply}", f"alter vvpb dc={supply}"]
    if session.held is not None:
        lines += [f"alter {source_name('VPWR', True)} dc={supply}", f"alter {source_name('VPB', True)} dc={supply}"]
    return lines


def state_lines(session, state, hold=None, vdd=None, floating=0.5):
    """alter lines that set one state on the instance it is measured on, with its device starts;
    the other instance of a three-state cell waits in its parked state."""
    cell, held = session.cell, session.held
    supply = "$vdd" if vdd is None else _number(vdd)

    def inputs(chosen, on_hold):
        return [f"alter {source_name(pin, on_hold)} dc={supply if chosen.level(pin) else 0}" for pin in cell.inputs]

    lines = inputs(state, hold is not None)
    if held is not None:
        parked = parked_state(cell, held)
        if hold is None:
            lines += inputs(parked, True) + [f"alter {source_name(held, True)} dc=0"]
        else:
            lines += [f"alter {source_name(held, True)} dc={supply if hold == 'high' else 0}"] + inputs(parked, False)
    return lines + device_starts(cell, state, vdd, floating, hold)


def _one_point(session, vdd, temp, state, mark, floating=0.5, hold=None):
    printed = measure.sources_of(session.printed, hold)
    lines = supply_lines(session, _number(vdd)) + [f"option temp={float(temp):.4f}"]
    lines += state_lines(session, state, hold, vdd, floating)
    where = f"{_number(vdd)} {_number(temp)} {state.index}" + (f" {hold}" if hold else "")
    lines += ["op", f'echo "ogleak {mark} {where}"', "print " + " ".join(f"{source}#branch" for source in printed)]
    return lines + device_finish(session.cell, printed, f'echo "ogleak finish {where}"', hold is not None)


def hold_lines(session):
    """The hold instance of a three-state cell and its own sources."""
    cell = session.cell
    first_supply = session.points[0][0]
    ports = " ".join(node_name(pin, True) for pin in cell.ports)
    lines = [f"xhold {ports} {cell.name}"]
    for pin in kit.POWER_PINS:
        level = first_supply if pin in kit.SUPPLY_PINS else 0
        lines.append(f"{source_name(pin, True)} {node_name(pin, True)} 0 {_number(level)}")
    for pin in tuple(cell.inputs) + (session.held,):
        lines.append(f"{source_name(pin, True)} {node_name(pin, True)} 0 dc 0 pwl(0 0 1 0)")
    return lines


def render(session):
    cell = session.cell
    sources = []
    first_supply = session.points[0][0]
    for pin in kit.POWER_PINS:
        level = first_supply if pin in kit.SUPPLY_PINS else 0
        sources.append(f"{source_name(pin)} {pin} 0 {_number(level)}")
    for pin in cell.inputs:
        sources.append(f"{source_name(pin)} {pin} 0 dc 0 pwl(0 0 1 0)")
    if isinstance(session, Session):
        if len(cell.outputs) != 1:
            raise SpiceError(f"{cell.name} has {len(cell.outputs)} outputs, and the session deck loads one")
        sources.append(f"c_load {cell.outputs[0]} 0 1e-15")
        if session.held is not None:
            # release at 0 leaves the preset carrying exactly nothing, so the operating points never see it
            sources += ["vpreset preset 0 dc 0 pwl(0 0 1 0)", "vrelease release 0 dc 0 pwl(0 0 1 0)",
                        f"bpreset {session.held} preset i = v({session.held}, preset) * v(release)"]
        if session.timed:
            corners = " ".join(f"{_number(vdd)}V/{_number(temp)}C" for vdd, temp in session.timed)
            if session.pins_only:
                corners += " and pins alone at " + " ".join(f"{_number(vdd)}V/{_number(temp)}C"
                                                            for vdd, temp in session.pins_only)
            sources.insert(0, f"* timed at {corners} with {session.thresholds}")
    if session.held is not None:
        sources += hold_lines(session)
    fields = {
        "CELL": cell.name,
        "PROCESS": session.process,
        "MODELS": "\n".join(f'.lib "{path}" {section}' if section else f'.include "{path}"'
                            for path, section in model_files(session)),
        "NETLIST": str(Path(session.netlist).resolve()),
        "PORTS": " ".join(cell.ports),
        "SOURCES": "\n".join(sources),
    }

    if isinstance(session, PointSession):
        template = (DECKS / "points.sp").read_text()
        chosen = []
        for item in session.points:
            vdd, temp, index, hold = _split(item)
            chosen += _one_point(session, vdd, temp, session.states[index], "point", session.floating, hold)
        fields.update(GMIN=f"{session.gmin:g}", POINTS="\n".join(chosen))
    else:
        template = (DECKS / "leakage.sp").read_text()
        states = []
        for state in session.states:
            for item in point_items(cell, session.held, 0, 0, state):
                hold = _split(item)[3]
                printed = measure.sources_of(session.printed, hold)
                where = f"$vdd $celsius {state.index}" + (f" {hold}" if hold else "")
                states += ["    " + line for line in state_lines(session, state, hold)]
                states += ["    op", f'    echo "ogleak point {where}"',
                           "    print " + " ".join(f"{source}#branch" for source in printed)]
                states += ["    " + line for line in device_finish(cell, printed, f'echo "ogleak finish {where}"',
                                                                    hold is not None)]
        settle = []
        for index in session.settle:
            vdd, temp, state_index, hold = _split(session.points[index])
            settle += _one_point(session, vdd, temp, session.states[state_index], "settle", SETTLE_FLOATING, hold)
        fields.update(
            GMIN=f"{SESSION_GMIN:g}",
            SUPPLIES=" ".join(_number(vdd) for vdd in session.supplies),
            SUPPLY="\n".join("  " + line for line in supply_lines(session, "$vdd")),
            TEMPERATURES=" ".join(_number(temp) for temp in session.temperatures),
            STATES="\n".join(states),
            SETTLE="\n".join(settle),
            RESETS="\n".join(device_resets(cell)),
        )
    text = template
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    unfilled = FIELD.search(text)
    if unfilled:
        raise SpiceError(f"deck template leaves a field unfilled: {text[unfilled.start():][:40]!r}")
    return text


def expand_includes(text, depth=0, skip=frozenset()):
    """Deck text with every .include replaced by the file it names, for the cache key.

    Model files in skip stay as they are, since model_digest covers them."""
    if depth > 8:
        raise SpiceError("includes nest deeper than 8 levels")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and match.group(1) not in skip:
            path = Path(match.group(1))
            if not path.is_file():
                raise SpiceError(f"included file {path} is missing")
            lines.append(f"* begin {path}")
            lines.append(expand_includes(path.read_text(), depth + 1))
            lines.append(f"* end {path}")
        else:
            lines.append(line)
    return "\n".join(lines)


@lru_cache(maxsize=None)
def model_digest(library, section):
    """Hash of every model file that one .lib section of the kit reaches."""
    digest = hashlib.sha256()
    seen = set()

    def visit(path, wanted):
        path = Path(path).resolve()
        if (path, wanted) in seen:
            return
        seen.add((path, wanted))
        if not path.is_file():
            raise SpiceError(f"model file {path} is missing")
        text = path.read_text(errors="replace")
        digest.update(str(path.name).encode() + b"\0" + (wanted or "").encode() + b"\0")
        active = wanted is None
        found = wanted is None
        for line in text.splitlines():
            section_mark = SECTION.match(line)
            if wanted is not None and section_mark:
                if section_mark.group(1).lower() == "lib" and section_mark.group(2) == wanted:
                    active = found = True
                elif section_mark.group(1).lower() == "endl" and active:
                    active = False
                continue
            if not active:
                continue
            digest.update(line.encode() + b"\n")
            included = INCLUDE.match(line)
            library_line = LIBRARY.match(line)
            if included:
                visit(path.parent / included.group(1), None)
            elif library_line:
                visit(path.parent / library_line.group(1), library_line.group(2))
        if not found:
            raise SpiceError(f"section {wanted} not found in {path}")

    visit(library, section)
    return digest.hexdigest()


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise SpiceError(f"ngspice -v printed no version line: {result.stdout[:200]!r}")


@lru_cache(maxsize=None)
def rules_digest():
    """Hash of the code that runs ngspice and judges its log, so that a cached session
    passed under older rules is run and judged again."""
    digest = hashlib.sha256()
    for module in (measure.__file__, __file__, timing.__file__, logic.__file__, *sorted(DECKS.glob("*.sp"))):
        digest.update(Path(module).read_bytes())
    return digest.hexdigest()


def model_files(session):
    """(path, section) of each model file of a session; a study names other model sets, and a
    section of None is included whole."""
    return session.models or ((str(kit.model_lib()), session.process),)


def cache_key(deck, models):
    # the project root is masked so that a copy of the project (signoff's fault runs) reuses the cache
    skip = frozenset(str(path) for path, section in models if section is None)
    text = expand_includes(deck, skip=skip).replace(str(Path.cwd().resolve()), "$ROOT")
    digest = hashlib.sha256()
    digest.update(text.encode())
    digest.update(ngspice_version().encode())
    for path, section in models:
        digest.update(model_digest(str(path), section).encode())
    digest.update(rules_digest().encode())
    digest.update(kit.spinit().read_bytes())
    return digest.hexdigest()


class CacheError(Exception):
    pass


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / f"{key}.json"

    def get(self, key):
        """The body stored under key, None when there is none, CacheError when it is damaged."""
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
            body = entry["body"]
            intact = entry["key"] == key and entry["sha256"] == _body_hash(body)
        except (ValueError, KeyError, TypeError):
            intact = False
        if not intact:
            raise CacheError(f"cache entry {path.name} does not parse or fails its hash")
        return body

    def put(self, key, body):
        self.folder.mkdir(parents=True, exist_ok=True)
        entry = {"key": key, "sha256": _body_hash(body), "body": body}
        temporary = self.path(key).with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(entry))
        os.replace(temporary, self.path(key))


def _body_hash(body):
    return hashlib.sha256(json.dumps(body, sort_keys=True).encode()).hexdigest()


# notes go to standard error and marks to standard output, so both are line-buffered
# into one stream to keep each note ahead of the mark of the point that printed it
NGSPICE = ["stdbuf", "-oL", "-eL", "ngspice"]


def _run_folder(folder):
    """The run folder with the kit's spinit, and the environment for one ngspice thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spinit(), folder / ".spiceinit")
    for program in ("stdbuf", "ngspice"):
        if shutil.which(program) is None:
            raise SpiceError(f"{program} is not on PATH")
    return folder, dict(os.environ, OMP_NUM_THREADS="1")


def run_ngspice(deck, folder):
    folder, environment = _run_folder(folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(NGSPICE + ["-b", "deck.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment,
                            check=False)
    (folder / "ngspice.out").write_text(result.stdout)
    if result.returncode != 0:
        tail = result.stdout.strip().splitlines()[-3:]
        raise SpiceError(f"ngspice exited with {result.returncode} on {folder / 'deck.sp'}: {' | '.join(tail)}")
    return result.stdout


# marks timing whose ngspice process stopped, which a pending row never excuses
STOPPED = "transients stopped"

# a block that prints nothing for this long has hung, since one transient takes well under a second
SILENCE = 900


class Pipe:
    """One ngspice process in pipe mode, fed a block of commands at a time."""

    def __init__(self, folder):
        self.folder, environment = _run_folder(folder)
        self.transcript = open(self.folder / "ngspice.out", "w")
        self.process = subprocess.Popen(NGSPICE + ["-p"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        env=environment, bufsize=0)
        self.pending = b""
        self.marks = 0
        self.seconds = 0.0

    def send(self, lines, mark=None):
        """Output of the lines up to and including the mark line, which the block ends with."""
        if mark is None:
            self.marks += 1
            mark = f"ogleak mark {self.marks}"
            lines = list(lines) + [f'echo "{mark}"']
        started = time.monotonic()
        try:
            self.process.stdin.write(("\n".join(lines) + "\n").encode())
        except BrokenPipeError:
            raise SpiceError(f"ngspice in {self.folder} stopped reading commands") from None
        output = []
        while True:
            if b"\n" not in self.pending:
                ready, _, _ = select.select([self.process.stdout], [], [], SILENCE)
                if not ready:
                    raise SpiceError(f"ngspice in {self.folder} printed nothing for {SILENCE} s before {mark!r}")
                chunk = os.read(self.process.stdout.fileno(), 1 << 16)
                if not chunk:
                    self.process.wait()
                    raise SpiceError(f"ngspice in {self.folder} ended with {self.process.returncode} before "
                                     f"{mark!r}: {' | '.join(item.strip() for item in output[-3:])}")
                self.pending += chunk
                continue
            raw, self.pending = self.pending.split(b"\n", 1)
            line = raw.decode(errors="replace")
            self.transcript.write(line + "\n")
            output.append(line)
            if line.strip() == mark:
                self.seconds += time.monotonic() - started
                return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.transcript.close()


def _edge_runner(pipe, session):
    cell = session.cell
    sources = {pin: source_name(pin) for pin in cell.inputs}
    output = cell.outputs[0]
    holds = hold_nodes = preset = None
    parked = {}
    if session.held is not None:
        pins = (*cell.inputs, session.held)
        holds = {pin: source_name(pin, True) for pin in pins}
        hold_nodes = {pin: node_name(pin, True) for pin in pins}
        preset = ("vpreset", "vrelease")
        state = parked_state(cell, session.held)
        parked = {on_hold: [(source_name(pin, not on_hold), state.level(pin)) for pin in cell.inputs]
                  for on_hold in (False, True)}
        parked[False].append((source_name(session.held, True), 0))

    def run(transient):
        vdd = transient.vdd
        lines = supply_lines(session, _number(vdd)) + [f"option temp={float(transient.temp):.4f}"]
        # the instance not measured waits with its output driven, since a pwl left from an earlier
        # transient could leave it disabled and its output floating while the transient starts
        for source, level in parked.get(transient.case.kind in timing.ON_HOLD, []):
            value = _number(vdd if level else 0)
            lines.append(f"alter @{source}[pwl] = [ 0 {value} 1 {value} ]")
        lines += timing.commands(transient, session.thresholds, sources, cell.inputs, output, holds, hold_nodes, preset)
        names = timing.TEMPLATES[transient.case.kind][1]
        try:
            values = measure.parse_edge(pipe.send(lines), lines, (transient.stop, transient.step), names)
        except measure.MeasureError as error:
            raise timing.ArcFailure(str(error)) from None
        return timing.judge(transient, values)

    return run


def _judge(session, log, folder):
    deck_name = f"{session.cell.name} {session.process} deck {Path(folder) / 'deck.sp'}"
    try:
        points, repeats = measure.parse_session(log, session.printed, session.points, session.settle)
        for point in points + repeats:
            measure.kirchhoff(point, session.printed)
        measure.settling(points, repeats, session.settle, session.printed)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{deck_name}: {error}") from None
    return points


def _body(points):
    return {"points": [[p.vdd, p.temp, p.state, p.branch, p.hold] for p in points], "ngspice": ngspice_version(),
            "kept": [[p.vdd, p.temp, p.state, p.kept, p.hold] for p in points if p.kept]}


def run_session(session, deck, folder):
    """Operating points and, where the session times its cell, the tables, in one ngspice process."""
    pipe = Pipe(folder)
    try:
        (Path(folder) / "deck.sp").write_text(deck)
        # a deck that fails to load skips its .control block, so the mark after it ends the wait
        log = pipe.send(["source deck.sp"])
        ends = [number for number, line in enumerate(log) if line.strip() == "ogleak done"]
        if not ends:
            errors = [line.strip() for line in log if measure.FAILURE.search(line)] or log[-3:]
            raise SpiceError(f"{session.cell.name} {session.process} deck {Path(folder) / 'deck.sp'} stopped "
                             f"before its operating points ended: {' | '.join(errors[:3])}")
        points = _judge(session, "\n".join(log[:ends[0] + 1]), folder)
        body = _body(points)
        if session.timed:
            before = pipe.seconds
            try:
                result = timing.characterise(session.cell, session.timed, _edge_runner(pipe, session),
                                             session.thresholds, session.pins_only)
            except (SpiceError, timing.TimingError) as error:
                # the operating points stand, and the session is not cached so that it runs again
                result = timing.CellTiming(timing.Grid([], []), [], [f"{STOPPED}: {error}"], 0, 0)
                body["cacheable"] = False
            body["timing"] = result.to_json()
            body["transient_seconds"] = pipe.seconds - before
    finally:
        pipe.close()
    return body


def simulate(session, cache, folder):
    """Currents of every point of one session, from the cache or a fresh ngspice run.

    Returns (points, ran, notes, timing) where points is a list of measure.Point, notes holds
    the lines the run log must show, such as a damaged cache entry run again, and timing is
    the cell's timing.CellTiming with the transient time, or None."""
    deck = render(session)
    key = cache_key(deck, model_files(session))
    notes = []
    try:
        body = cache.get(key)
    except CacheError as error:
        notes.append(f"{error}, so the session runs again")
        body = None
    ran = False
    if body is None:
        if isinstance(session, Session) and session.timed:
            body = run_session(session, deck, folder)
        else:
            log = run_ngspice(deck, folder)
            points = _judge(session, log, folder)
            body = _body(points)
        if body.pop("cacheable", True):
            cache.put(key, body)
        ran = True
    points = [measure.Point(vdd, temp, state, dict(branch), hold=hold)
              for vdd, temp, state, branch, hold in body["points"]]
    kept = body.get("kept", [])
    if kept:
        vdd, temp, state, note, hold = kept[0]
        first = measure.Point(vdd, temp, state, hold=hold).name
        notes.append(f"{len(kept)} points above the floor keep their solution at vntol {START_VNTOL:g}, because "
                     f"ngspice falls back at vntol {FINISH_VNTOL:g} (first {first}: {note})")
    if [point.key for point in points] != [measure._key(*item) for item in session.points]:
        raise SpiceError(f"cache entry {key} does not match the session of {session.cell.name}")
    cell_timing = None
    if "timing" in body:
        cell_timing = timing.CellTiming.from_json(body["timing"])
        cell_timing.seconds = body.get("transient_seconds", 0.0)
    return points, ran, notes, cell_timing
