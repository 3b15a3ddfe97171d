import math
import re
from dataclasses import dataclass, field

FLOOR = 1e-15
KIRCHHOFF_RELATIVE = 1e-3
SETTLE_RELATIVE = 1e-3
# sixteen of ngspice's 2^-56 A steps; settling changes reached 1.7e-16 A between the floor and 2.2e-13 A
RESOLUTION = 2.0 ** -52

POINT = re.compile(r"^ogleak (point|settle) (\S+) (\S+) (\d+)(?: (low|high))?\s*$")
FINISH = re.compile(r"^ogleak (finish) (\S+) (\S+) (\d+)(?: (low|high))?\s*$")
HOLDS = ("low", "high")
VALUE = re.compile(r"^(\S+)#branch = (\S+)\s*$")
FAILURE = re.compile(r"error|singular matrix|timestep too small|no convergence|could not find|aborted|interrupted|"
                     r"pause requested", re.I)

# ngspice reports a fallback that worked only as a note, and its point would look settled
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.I)


EDGE_VALUES = ("delay", "transition", "charge", "reached")
EDGE_VALUE = re.compile(r"^(\w+) = (\S+)\s*$")
EDGE_FAILURE = re.compile(r"error|failed|not available|warning|timestep too small|no convergence|aborted|"
                          r"interrupted|pause requested", re.I)
LAST_STEP = re.compile(r"timestep too small; time = (\S+),", re.I)
ABORTED = "tran simulation(s) aborted"


class MeasureError(Exception):
    pass


@dataclass
class Point:
    vdd: float
    temp: float
    state: int
    branch: dict = field(default_factory=dict)
    # the fallback note of a finishing op that ngspice could not settle, whose first solution stands
    kept: str = None
    # "low" or "high" for a three-state output held at that rail
    hold: str = None

    @property
    def key(self):
        return _key(self.vdd, self.temp, self.state, self.hold)

    @property
    def name(self):
        return f"{self.vdd:g} V {self.temp:g} C state {self.state}" + (f" held {self.hold}" if self.hold else "")

    def delivered(self, source):
        """Current that a source drives into the cell, in amperes."""
        return -self.branch[source]


def _point_after(lines, number):
    for line in lines[number:]:
        match = POINT.match(line)
        if match:
            kind, vdd, temp, state, hold = match.groups()
            held = f" held {hold}" if hold else ""
            return f"{'settling point' if kind == 'settle' else 'point'} {vdd} V {temp} C state {state}{held}"
    return "the end of the session"


def _values(lines, number, sources, mark):
    """The branch currents printed from line index number on, one line a source in order."""
    branch = {}
    for source in sources:
        if number >= len(lines):
            raise MeasureError(f"ngspice line {number}: {source} missing after {mark.strip()!r}")
        value = VALUE.match(lines[number])
        number += 1
        if not value or value.group(1).lower() != source.lower():
            raise MeasureError(f"ngspice line {number}: expected {source}#branch, read {lines[number - 1].strip()!r}")
        try:
            branch[source] = float(value.group(2))
        except ValueError:
            raise MeasureError(f"ngspice line {number}: garbled value {lines[number - 1].strip()!r}") from None
    return branch, number


def _mark(match, line, number):
    try:
        return float(match.group(2)), float(match.group(3)), int(match.group(4)), match.group(5)
    except ValueError:
        raise MeasureError(f"ngspice line {number}: garbled point line {line.strip()!r}") from None


def _needs_finish(point):
    """Whether the deck finishes a point, None where its largest current is too near the floor for the
    printed digits to tell."""
    own = max(abs(value) for value in point.branch.values())
    if abs(own - FLOOR) <= 1e-9 * FLOOR:
        return None
    return own > FLOOR


def sources_of(sources, hold=None):
    """The sources printed for a point: sources is a list, or a dict by hold (None for a free output)."""
    if isinstance(sources, dict):
        if hold not in sources:
            raise MeasureError(f"no sources are printed for a point held {hold}")
        return sources[hold]
    if hold is not None:
        raise MeasureError(f"a point held {hold} in a session without a held output")
    return sources


def parse_session(text, sources, expected, settle):
    """Reads the points of one session log, in the order the deck printed them.

    The log must hold ngspice's standard error merged into its output, line by line, so
    that a note stands before the mark of the operating point that printed it. expected
    lists (vdd, temp, state) of the main loop; settle lists the indices of expected that
    the deck solves again at the tighter abstol.

    A point above the floor is followed by a finish mark and the same point solved again
    from its first solution at the default vntol, whose currents replace the first ones. A
    fallback note between the finish mark and those currents leaves the first currents in
    place and marks the point as kept; a fallback anywhere else fails the session.
    """
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if FAILURE.search(line):
            raise MeasureError(f"ngspice line {number}, before {_point_after(lines, number)}: {line.strip()}")
    points, repeats = [], []
    last = None
    done = False
    number = 0
    while number < len(lines):
        line = lines[number]
        number += 1
        if FALLBACK.search(line):
            raise MeasureError(f"ngspice line {number}, before {_point_after(lines, number)}: {line.strip()}")
        if not line.startswith("ogleak"):
            continue
        finish = FINISH.match(line)
        if last is not None and not finish and _needs_finish(last):
            raise MeasureError(f"ngspice line {number}: the point {last.name} "
                               f"lies above the floor and has no finish")
        if line.strip() == "ogleak done":
            done = True
            last = None
            continue
        if done:
            raise MeasureError(f"ngspice line {number}: output after the end mark")
        match = POINT.match(line)
        if finish:
            if last is None or _key(*_mark(finish, line, number)) != last.key:
                raise MeasureError(f"ngspice line {number}: finish mark {line.strip()!r} follows no such point")
            if _needs_finish(last) is False:
                raise MeasureError(f"ngspice line {number}: the point {last.name} "
                                   f"lies below the floor and has a finish")
            fallback = None
            while number < len(lines) and not VALUE.match(lines[number]):
                if FAILURE.search(lines[number]) or lines[number].startswith("ogleak"):
                    break
                if FALLBACK.search(lines[number]):
                    fallback = fallback or lines[number].strip()
                number += 1
            branch, number = _values(lines, number, sources_of(sources, last.hold), line)
            if fallback:
                last.kept = fallback
            else:
                last.branch = branch
            last = None
            continue
        if not match:
            raise MeasureError(f"ngspice line {number}: garbled point line {line.strip()!r}")
        vdd, temp, state, hold = _mark(match, line, number)
        point = Point(vdd, temp, state, hold=hold)
        point.branch, number = _values(lines, number, sources_of(sources, point.hold), line)
        (points if match.group(1) == "point" else repeats).append(point)
        last = point
    if not done:
        raise MeasureError("ngspice log ends without the end mark")
    if [point.key for point in points] != [_key(*item) for item in expected]:
        raise MeasureError(f"ngspice log holds {len(points)} points, {len(expected)} expected or out of order")
    repeats_expected = [_key(*expected[index]) for index in settle]
    if [point.key for point in repeats] != repeats_expected:
        raise MeasureError(f"ngspice log holds {len(repeats)} settling points, {len(settle)} expected")
    return points, repeats


def _key(vdd, temp, state, hold=None):
    key = (round(vdd, 6), round(temp, 6), state)
    return key if hold is None else key + (hold,)


def kirchhoff(point, sources):
    currents = [point.branch[source] for source in sources_of(sources, point.hold)]
    residual = abs(sum(currents))
    bound = KIRCHHOFF_RELATIVE * max(abs(value) for value in currents) + FLOOR
    if residual > bound:
        raise MeasureError(f"Kirchhoff residual {residual:.3e} A exceeds {bound:.3e} A "
                           f"at {point.name}")
    return residual


def settling(points, repeats, settle, sources):
    """The largest change of a source current between the session and its settling sample.

    Each source may move by a share of its own current and an absolute part. That part is the
    floor for a state whose largest terminal current lies below the floor, and otherwise a
    share of that largest current plus the resolution of ngspice's source currents, never
    more than the floor."""
    worst = 0.0
    for index, repeat in zip(settle, repeats):
        first = points[index]
        printed = sources_of(sources, first.hold)
        own = max(abs(first.branch[source]) for source in printed)
        absolute = FLOOR if own <= FLOOR else min(FLOOR, SETTLE_RELATIVE * own + RESOLUTION)
        for source in printed:
            change = abs(repeat.branch[source] - first.branch[source])
            bound = SETTLE_RELATIVE * abs(first.branch[source]) + absolute
            if change > bound:
                raise MeasureError(f"{source} moves by {change:.3e} A at abstol=1e-17 (bound {bound:.3e} A) "
                                   f"at {first.name}")
            worst = max(worst, change)
    return worst


PROMPT = re.compile(r"^ngspice \d+ -> ")


def _last_step(line, window):
    """Whether a line reports a step too small at the very end of the window (stop, step)."""
    match = LAST_STEP.search(line)
    if not match or window is None:
        return False
    stop, step = window
    try:
        return float(match.group(1)) >= stop - step
    except ValueError:
        return False


def parse_edge(lines, sent=(), window=None, names=EDGE_VALUES):
    """The values that one transient block of the session prints, by the names of its template.

    In pipe mode ngspice echoes each command after its prompt; such a line is passed over
    only when it repeats a command of sent exactly. window is the (stop, step) of the
    transient, and names must hold reached."""
    if "reached" not in names:
        raise MeasureError(f"the values {', '.join(names)} leave out reached, so the end cannot be checked")
    values = {}
    commands = {command.strip() for command in sent}
    ended = False
    for line in lines:
        line = PROMPT.sub("", line)
        if line.strip() in commands:
            continue
        # ngspice can stop on a step of about 1e-24 s as it lands on the stop time, and every
        # point of the window is then solved, so only that report and its abort line pass
        if _last_step(line, window):
            ended = True
            continue
        if ended and line.strip() == ABORTED:
            continue
        if EDGE_FAILURE.search(line) or FALLBACK.search(line):
            raise MeasureError(f"ngspice: {line.strip()}")
        match = EDGE_VALUE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise MeasureError(f"{match.group(1)} is printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled value {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no {' or '.join(missing)} line")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    # an interrupted transient keeps the points it reached, and integ then ends there unasked
    if window is None:
        raise MeasureError("the transient's stop time is not known, so its end cannot be checked")
    stop, step = window
    if values["reached"] < stop - step:
        raise MeasureError(f"the transient ends at {values['reached']:.6g} s, before its stop time {stop:.6g} s")
    return values
