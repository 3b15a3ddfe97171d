import math
import re
from dataclasses import dataclass, field

FLOOR = 1e-15
KIRCHHOFF_RELATIVE = 1e-3
SETTLE_RELATIVE = 1e-3

POINT = re.compile(r"^ogleak (point|settle) (\S+) (\S+) (\d+)\s*$")
VALUE = re.compile(r"^(\S+)#branch = (\S+)\s*$")
FAILURE = re.compile(r"error|singular matrix|timestep too small|no convergence|could not find|aborted", re.I)

# ngspice reports a fallback that worked only as a note, and its point would look settled
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.I)


EDGE_VALUES = ("delay", "transition", "charge")
EDGE_VALUE = re.compile(r"^(\w+) = (\S+)\s*$")
EDGE_FAILURE = re.compile(r"error|failed|not available|warning|timestep too small|no convergence|aborted", re.I)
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

    @property
    def key(self):
        return (round(self.vdd, 6), round(self.temp, 6), self.state)

    def delivered(self, source):
        """Current that a source drives into the cell, in amperes."""
        return -self.branch[source]


def _point_after(lines, number):
    for line in lines[number:]:
        match = POINT.match(line)
        if match:
            kind, vdd, temp, state = match.groups()
            return f"{'settling point' if kind == 'settle' else 'point'} {vdd} V {temp} C state {state}"
    return "the end of the session"


def parse_session(text, sources, expected, settle):
    """Reads the points of one session log, in the order the deck printed them.

    The log must hold ngspice's standard error merged into its output, line by line, so
    that a note stands before the mark of the operating point that printed it. expected
    lists (vdd, temp, state) of the main loop; settle lists the indices of expected that
    the deck solves again at the tighter abstol.
    """
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if FAILURE.search(line) or FALLBACK.search(line):
            raise MeasureError(f"ngspice line {number}, before {_point_after(lines, number)}: {line.strip()}")
    points, repeats = [], []
    done = False
    number = 0
    while number < len(lines):
        line = lines[number]
        number += 1
        if line.strip() == "ogleak done":
            done = True
            continue
        if not line.startswith("ogleak"):
            continue
        if done:
            raise MeasureError(f"ngspice line {number}: output after the end mark")
        match = POINT.match(line)
        if not match:
            raise MeasureError(f"ngspice line {number}: garbled point line {line.strip()!r}")
        kind = match.group(1)
        try:
            point = Point(float(match.group(2)), float(match.group(3)), int(match.group(4)))
        except ValueError:
            raise MeasureError(f"ngspice line {number}: garbled point line {line.strip()!r}") from None
        for source in sources:
            if number >= len(lines):
                raise MeasureError(f"ngspice line {number}: {source} missing after {line.strip()!r}")
            value_line = lines[number]
            number += 1
            value = VALUE.match(value_line)
            if not value or value.group(1).lower() != source.lower():
                raise MeasureError(f"ngspice line {number}: expected {source}#branch, read {value_line.strip()!r}")
            try:
                point.branch[source] = float(value.group(2))
            except ValueError:
                raise MeasureError(f"ngspice line {number}: garbled value {value_line.strip()!r}") from None
        (points if kind == "point" else repeats).append(point)
    if not done:
        raise MeasureError("ngspice log ends without the end mark")
    if [point.key for point in points] != [_key(*item) for item in expected]:
        raise MeasureError(f"ngspice log holds {len(points)} points, {len(expected)} expected or out of order")
    repeats_expected = [_key(*expected[index]) for index in settle]
    if [point.key for point in repeats] != repeats_expected:
        raise MeasureError(f"ngspice log holds {len(repeats)} settling points, {len(settle)} expected")
    return points, repeats


def _key(vdd, temp, state):
    return (round(vdd, 6), round(temp, 6), state)


def kirchhoff(point, sources):
    currents = [point.branch[source] for source in sources]
    residual = abs(sum(currents))
    bound = KIRCHHOFF_RELATIVE * max(abs(value) for value in currents) + FLOOR
    if residual > bound:
        raise MeasureError(f"Kirchhoff residual {residual:.3e} A exceeds {bound:.3e} A "
                           f"at {point.vdd} V {point.temp} C state {point.state}")
    return residual


def settling(points, repeats, settle, sources):
    worst = 0.0
    for index, repeat in zip(settle, repeats):
        first = points[index]
        for source in sources:
            change = abs(repeat.branch[source] - first.branch[source])
            bound = SETTLE_RELATIVE * abs(first.branch[source]) + FLOOR
            if change > bound:
                raise MeasureError(f"{source} moves by {change:.3e} A at abstol=1e-17 (bound {bound:.3e} A) "
                                   f"at {first.vdd} V {first.temp} C state {first.state}")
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


def parse_edge(lines, sent=(), window=None):
    """Delay, transition and charge printed by one transient block of the session.

    In pipe mode ngspice echoes each command after its prompt; such a line is passed over
    only when it repeats a command of sent exactly. window is the (stop, step) of the
    transient."""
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
        if match and match.group(1) in EDGE_VALUES:
            if match.group(1) in values:
                raise MeasureError(f"{match.group(1)} is printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled value {line.strip()!r}") from None
    missing = [name for name in EDGE_VALUES if name not in values]
    if missing:
        raise MeasureError(f"no {' or '.join(missing)} line")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return values
