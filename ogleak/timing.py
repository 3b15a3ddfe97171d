import math
from dataclasses import dataclass, field
from pathlib import Path

from ogleak import logic

DECKS = Path(__file__).parent / "decks"

# grid, in index units of seconds and farads
GRID_POINTS = 7
SLEW_RANGE = (8e-12, 1.6e-9)
LIGHTEST_LOAD = 0.4e-15
TOP_TRANSITION = 1.5e-9
PROBE_SLEW = 100e-12
PROBE_LOADS = (20e-15, 60e-15)
CAPACITANCE_SLEW = 100e-12

# between-point error, and how far the grid may grow to meet it
ERROR_RELATIVE = 0.05
ERROR_ABSOLUTE = 2e-12
MOST_POINTS = 17
MOST_ROUNDS = 4

# transient window and step
TAIL = 2.0
TAIL_MARGIN = 20e-12
STEPS_PER_EDGE = 100
SMALLEST_STEP = 0.05e-12
MOST_STEPS = 20000
FIRST_GUESS = 100e-12
RETRIES = 3
RETRY_STRETCH = 3.0

# three-state transients
PRESET_MARGIN = 0.1
RELEASE_HOLD = 0.05
RELEASE_END = 0.10
DISABLED_SHARE = 0.1

COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
# charge of a three-state output with its driver off, never a table
HOLD = "hold"
ON_HOLD = (DISABLE, HOLD)

# template and printed values of each kind of transient
TEMPLATES = {
    COMBINATIONAL: ("edge.sp", ("delay", "transition", "charge", "reached")),
    ENABLE: ("enable.sp", ("delay", "transition", "charge", "start", "reached")),
    DISABLE: ("disable.sp", ("delay", "transition", "charge", "enabled", "reached")),
    HOLD: ("hold.sp", ("charge", "reached")),
}


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Header thresholds as fractions of the supply, and the slew derate."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header):
        share = {name: header.thresholds[name] / 100 for name in header.thresholds}
        return cls(share["input_threshold_pct_rise"], share["input_threshold_pct_fall"],
                   share["output_threshold_pct_rise"], share["output_threshold_pct_fall"],
                   share["slew_lower_threshold_pct_rise"], share["slew_lower_threshold_pct_fall"],
                   share["slew_upper_threshold_pct_rise"], share["slew_upper_threshold_pct_fall"],
                   header.slew_derate_from_library)

    def ramp(self, slew, edge):
        """Full 0 to 100% time of the input ramp that an index slew stands for."""
        lower, upper = (self.lower_rise, self.upper_rise) if edge == "rise" else (self.lower_fall, self.upper_fall)
        return self.derate * slew / (upper - lower)

    def written(self, measured):
        """Index value of a measured slew between the slew thresholds."""
        return measured / self.derate


@dataclass(frozen=True)
class Case:
    """One sensitising transition: an input edge with the other inputs held."""
    pin: str
    edge: str
    side: tuple
    output: str
    output_edge: str
    kind: str = COMBINATIONAL

    @property
    def name(self):
        held = " ".join(f"{pin}={level}" for pin, level in self.side)
        if self.kind == HOLD:
            text = f"{self.output} {self.edge} with its driver off"
        else:
            text = f"{self.pin} {self.edge} to {self.output} {self.output_edge}"
            if self.kind != COMBINATIONAL:
                text += f" {self.kind}"
        return text + (f" ({held})" if held else "")


def other(edge):
    return "fall" if edge == "rise" else "rise"


def cases(cell):
    """Every input edge that moves an output, at every side state that lets it.

    An edge that takes an output from high impedance to a level enables it, and the opposite
    edge at the same side state disables it. A disable case's output_edge follows Liberty:
    "rise" leaves 0 for high impedance and "fall" leaves 1."""
    found = []
    inputs = tuple(cell.inputs)
    for output in cell.outputs:
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for state in logic.states(cell):
                if state.level(pin):
                    continue
                side = tuple((name, state.level(name)) for name in others)
                levels = dict(side)
                low = logic.outputs(cell, logic.State(0, tuple(levels.get(name, 0) for name in inputs), inputs))
                levels[pin] = 1
                high = logic.outputs(cell, logic.State(0, tuple(levels[name] for name in inputs), inputs))
                if low[output] == high[output]:
                    continue
                if logic.FLOAT not in (low[output], high[output]):
                    rising_output = "rise" if high[output] == logic.HIGH else "fall"
                    found.append(Case(pin, "rise", side, output, rising_output))
                    found.append(Case(pin, "fall", side, output, other(rising_output)))
                    continue
                driven = high[output] if low[output] is logic.FLOAT else low[output]
                enabling = "rise" if low[output] is logic.FLOAT else "fall"
                level_edge = "rise" if driven == logic.HIGH else "fall"
                pair = {enabling: Case(pin, enabling, side, output, level_edge, ENABLE),
                        other(enabling): Case(pin, other(enabling), side, output, other(level_edge), DISABLE)}
                found += [pair["rise"], pair["fall"]]
    return found


def hold_cases(cell):
    """Charge transients of every three-state output, both edges at each input state that leaves
    it floating."""
    found = []
    for output in cell.outputs:
        for state in logic.states(cell):
            if logic.outputs(cell, state)[output] is not logic.FLOAT:
                continue
            side = tuple(zip(state.inputs, state.levels))
            found += [Case(output, edge, side, output, edge, HOLD) for edge in ("rise", "fall")]
    return found


def geometric(low, high, count):
    ratio = (high / low) ** (1 / (count - 1))
    return [float(f"{low * ratio ** k:.3g}") for k in range(count - 1)] + [float(f"{high:.3g}")]


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a table at (x, y), as an NLDM reader takes it inside the grid."""
    def bracket(index, value):
        if not index[0] <= value <= index[-1]:
            raise TimingError(f"{value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
        for k in range(len(index) - 1):
            if value <= index[k + 1]:
                return k
        return len(index) - 2

    i, j = bracket(index_1, x), bracket(index_2, y)
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    low = values[i][j] * (1 - ty) + values[i][j + 1] * ty
    high = values[i + 1][j] * (1 - ty) + values[i + 1][j + 1] * ty
    return low * (1 - tx) + high * tx


def interpolate_slew(index, values, x):
    """Linear value of a one-column table at slew x, inside its index."""
    if not index[0] <= x <= index[-1]:
        raise TimingError(f"{x:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    k = next((k for k in range(len(index) - 1) if x <= index[k + 1]), len(index) - 2)
    share = (x - index[k]) / (index[k + 1] - index[k])
    return values[k][0] * (1 - share) + values[k + 1][0] * share


def allowance(value):
    return max(ERROR_RELATIVE * abs(value), ERROR_ABSOLUTE)


@dataclass
class Measured:
    delay: float
    transition: float
    charge: float


def slowest(entries):
    """The (case, Measured) whose delay is the largest; the first one on a tie."""
    if not entries:
        raise TimingError("no side state gives this edge")
    best = entries[0]
    for entry in entries[1:]:
        if entry[1].delay > best[1].delay:
            best = entry
    return best


@dataclass(frozen=True)
class Transient:
    case: Case
    vdd: float
    temp: float
    slew: float
    load: float
    stop: float
    step: float


def _number(value):
    return f"{value:.6g}"


def _flat(source, level):
    return f"alter @{source}[pwl] = [ 0 {_number(level)} 1 {_number(level)} ]"


def commands(transient, thresholds, sources, inputs, output, holds=None, hold_nodes=None, preset=None):
    """Control lines of one transient, from the template of its kind.

    sources names the input sources of the free instance. A disable or hold transient runs on
    the hold instance, whose sources and nodes holds and hold_nodes give by pin (the output's
    among them), and an enable transient needs the (preset, release) sources of the output."""
    case, vdd = transient.case, transient.vdd
    if case.kind not in TEMPLATES:
        raise TimingError(f"{case.name}: no template for a {case.kind} transient")
    template = TEMPLATES[case.kind][0]
    on_hold = case.kind in ON_HOLD
    if on_hold and not (holds and hold_nodes):
        raise TimingError(f"{case.name}: a {case.kind} transient needs the hold instance's sources and nodes")
    if case.kind == ENABLE and not preset:
        raise TimingError(f"{case.name}: an enable transient needs the preset sources of {output}")
    driven = holds if on_hold else sources
    nodes = hold_nodes if on_hold else {pin: pin for pin in (*inputs, output)}

    ramp = thresholds.ramp(transient.slew, case.edge)
    start, end = (0.0, vdd) if case.edge == "rise" else (vdd, 0.0)
    held = dict(case.side)
    sides = [_flat(driven[name], vdd if held[name] else 0.0) for name in inputs if name != case.pin]
    crossing = thresholds.input_rise if case.edge == "rise" else thresholds.input_fall
    arrival = thresholds.output_rise if case.output_edge == "rise" else thresholds.output_fall
    if case.output_edge == "rise":
        first, second = thresholds.lower_rise, thresholds.upper_rise
    else:
        first, second = thresholds.upper_fall, thresholds.lower_fall
    fields = {
        "source": driven[case.pin],
        "ramp": f"0 {_number(start)} {_number(ramp)} {_number(end)}",
        "sides": "\n".join(sides),
        "load": _number(transient.load),
        # twelve digits keep the window on the whole number of steps the runner sized
        "step": f"{transient.step:.12g}",
        "stop": f"{transient.stop:.12g}",
        "ramp_end": f"{ramp:.12g}",
        "input": nodes[case.pin],
        "output": nodes[output],
        "input_level": _number(crossing * vdd),
        "output_level": _number(arrival * vdd),
        "first_level": _number(first * vdd),
        "second_level": _number(second * vdd),
        "input_edge": case.edge,
        "output_edge": case.output_edge,
    }
    if case.kind == ENABLE:
        level = 0.0 if case.output_edge == "rise" else vdd
        fields.update(preset=preset[0], release=preset[1], preset_level=_number(level),
                      release_ramp=f"0 1 {_number(RELEASE_HOLD * ramp)} 1 {_number(RELEASE_END * ramp)} 0",
                      release_end=f"{RELEASE_END * ramp:.12g}")
    if case.kind == DISABLE:
        fields.update(output_source=holds[output], half=_number(vdd / 2), share=_number(DISABLED_SHARE),
                      upper=_number(1 - DISABLED_SHARE))

    text = (DECKS / template).read_text()
    for name, value in fields.items():
        text = text.replace("{" + name + "}", value)
    if "{" in text:
        raise TimingError(f"{template} leaves a field unfilled: {text[text.index('{'):][:40]!r}")
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def judge(transient, values):
    """Measured of one transient from the values its template printed, or ArcFailure where an
    enable starts away from its rail or a disable's driver current has the wrong sign."""
    case, vdd = transient.case, transient.vdd
    if case.kind == ENABLE:
        rail = 0.0 if case.output_edge == "rise" else vdd
        if not abs(values["start"] - rail) <= PRESET_MARGIN * vdd:
            raise ArcFailure(f"an enable that starts at the wrong rail fails: {case.output} starts at "
                             f"{values['start']:.4g} V, more than {PRESET_MARGIN:.0%} of {vdd:g} V from {rail:g} V")
    if case.kind == DISABLE:
        # a driver that holds 1 pushes current into the held output, and one that holds 0 draws it
        sign = 1.0 if case.output_edge == "fall" else -1.0
        if not sign * values["enabled"] > 0:
            raise ArcFailure(f"the enabled driver current {values['enabled']:.4g} A into {case.output} does "
                             f"not have the sign of a driven {1 if sign > 0 else 0}")
    if case.kind == HOLD:
        return Measured(0.0, 0.0, values["charge"])
    return Measured(values["delay"], values["transition"], values["charge"])


@dataclass
class Grid:
    slews: list
    loads: list


@dataclass
class Table:
    """One output edge of one related pin and sense, each entry the largest over its side states.

    A three_state_disable table holds one delay per slew ([[d] for each slew]) and no transition."""
    pin: str
    output: str
    edge: str
    sense: str
    delay: list
    transition: list
    cases: list
    kind: str = COMBINATIONAL

    @property
    def key(self):
        return self.pin, self.output, self.sense, self.edge, self.kind


@dataclass
class CornerTiming:
    vdd: float
    temp: float
    tables: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)


@dataclass
class CellTiming:
    grid: Grid
    corners: list
    failures: list
    transients: int
    retries: int
    between: list = field(default_factory=list)
    seconds: float = 0.0

    def to_json(self):
        return {
            "grid": [self.grid.slews, self.grid.loads],
            "corners": [{"vdd": corner.vdd, "temp": corner.temp, "capacitance": corner.capacitance,
                         "tables": [[t.pin, t.output, t.edge, t.sense, t.delay, t.transition, t.cases, t.kind]
                                    for t in corner.tables]}
                        for corner in self.corners],
            "failures": self.failures, "transients": self.transients, "retries": self.retries,
            "between": self.between,
        }

    @classmethod
    def from_json(cls, body):
        corners = []
        for item in body["corners"]:
            corner = CornerTiming(item["vdd"], item["temp"],
                                  capacitance={pin: dict(edges) for pin, edges in item["capacitance"].items()})
            corner.tables = [Table(*entry) for entry in item["tables"]]
            corners.append(corner)
        return cls(Grid(*body["grid"]), corners, body["failures"], body["transients"], body["retries"],
                   body.get("between", []))


class ArcFailure(Exception):
    pass


class Runner:
    """Runs the transients of one cell through a callable that returns Measured or raises ArcFailure.

    The window of each transient is scaled from the nearest point already measured for the
    same case and corner, and a transient whose output does not finish inside its window is
    run again in a longer one, a fixed number of times."""

    def __init__(self, run, thresholds):
        self.run = run
        self.thresholds = thresholds
        self.done = {}
        self.failed = {}
        self.transients = 0
        self.retries = 0

    def expected(self, case, vdd, temp, slew, load):
        """Delay and transition to size the window and step, from the nearest point measured,
        scaled up with the load and never down. A longer input ramp lengthens the expected
        delay alone, because the output edge of a buffer stays fast under a slow input, and a
        transition grown with the ramp would size the step for an edge far slower than it is."""
        near = self.done.get((case, vdd, temp), {})
        if not near:
            return FIRST_GUESS, FIRST_GUESS

        # a transient without a load (disable and hold) is measured at load 0
        def distance(item):
            (near_slew, near_load), _ = item
            apart = abs(math.log(near_slew / slew))
            return apart + abs(math.log(near_load / load)) if near_load > 0 and load > 0 else apart

        (near_slew, near_load), value = min(near.items(), key=distance)
        scale = max(1.0, load / near_load) if near_load > 0 else 1.0
        longer = max(0.0, self.thresholds.ramp(slew, case.edge) - self.thresholds.ramp(near_slew, case.edge))
        return abs(value.delay) * scale + longer, value.transition * scale

    def measure(self, case, vdd, temp, slew, load):
        key = (case, vdd, temp, slew, load)
        if key in self.failed:
            raise ArcFailure(self.failed[key])
        known = self.done.get(key[:3], {}).get((slew, load))
        if known is not None:
            return known
        delay, transition = self.expected(case, vdd, temp, slew, load)
        ramp = self.thresholds.ramp(slew, case.edge)
        edge = transition * self.thresholds.derate / 0.6
        stop = ramp + TAIL * (abs(delay) + edge) + TAIL_MARGIN
        step = max(min(ramp, edge) / STEPS_PER_EDGE, SMALLEST_STEP, stop / MOST_STEPS)
        stop = math.ceil(stop / step) * step
        error = None
        for attempt in range(RETRIES + 1):
            self.transients += 1
            try:
                measured = self.run(Transient(case, vdd, temp, slew, load, stop, step))
            except ArcFailure as failure:
                error = failure
                self.retries += attempt < RETRIES
                step = max(step, stop * RETRY_STRETCH / MOST_STEPS)
                stop = math.ceil(stop * RETRY_STRETCH / step) * step
                continue
            measured = Measured(measured.delay, self.thresholds.written(measured.transition), measured.charge)
            self.done.setdefault(key[:3], {})[slew, load] = measured
            return measured
        self.failed[key] = f"{case.name} at {vdd:g} V {temp:g} C, slew {slew:.4g} s, load {load:.4g} F: {error}"
        raise ArcFailure(self.failed[key])


def entry(runner, members, vdd, temp, slew, load):
    """Delay and transition of one table entry, each the largest over the side states."""
    measured = [(case, runner.measure(case, vdd, temp, slew, load)) for case in members]
    _, slow = slowest(measured)
    return slow.delay, max(value.transition for _, value in measured)


def table_values(runner, grouped, vdd, temp, slews, loads):
    tables = []
    for (pin, output, sense_name, edge, kind), members in grouped.items():
        delay, transition = [], []
        for slew in slews:
            if kind == DISABLE:
                delay.append([entry(runner, members, vdd, temp, slew, 0.0)[0]])
                continue
            values = [entry(runner, members, vdd, temp, slew, load) for load in loads]
            delay.append([value[0] for value in values])
            transition.append([value[1] for value in values])
        tables.append(Table(pin, output, edge, sense_name, delay, transition, [case.name for case in members], kind))
    return tables


def sense(case):
    if case.kind == COMBINATIONAL:
        return "positive_unate" if case.edge == case.output_edge else "negative_unate"
    return "positive_unate" if case.edge == "rise" else "negative_unate"


def group(all_cases):
    """Cases by related pin, output, sense, output edge and kind.

    A pin whose side states give both senses (mux2i_1 pin S) gets a table set for each sense, so
    that no entry switches between side states of opposite sense where their delays cross. A
    three-state arc is positive_unate when its pin rises and negative_unate when it falls."""
    grouped = {}
    for case in all_cases:
        grouped.setdefault((case.pin, case.output, sense(case), case.output_edge, case.kind), []).append(case)
    return grouped


def choose_loads(runner, all_cases, vdd, temp):
    """Loads from the lightest to the one at which the weakest edge's written transition reaches
    TOP_TRANSITION, from two probe loads on a straight line."""
    tops = []
    for case in (case for case in all_cases if case.kind in (COMBINATIONAL, ENABLE)):
        light, heavy = (runner.measure(case, vdd, temp, PROBE_SLEW, load) for load in PROBE_LOADS)
        slope = (heavy.transition - light.transition) / (PROBE_LOADS[1] - PROBE_LOADS[0])
        if not slope > 0:
            raise ArcFailure(f"{case.name}: the transition does not grow with the load ({light.transition:.3e} s "
                             f"at {PROBE_LOADS[0]:g} F, {heavy.transition:.3e} s at {PROBE_LOADS[1]:g} F)")
        tops.append(PROBE_LOADS[0] + (TOP_TRANSITION - light.transition) / slope)
    top = min(tops)
    if not top > 10 * LIGHTEST_LOAD:
        raise ArcFailure(f"the weakest edge reaches a transition of {TOP_TRANSITION:g} s at {top:.3g} F, "
                         f"too close to the lightest load of {LIGHTEST_LOAD:g} F for a grid")
    return geometric(LIGHTEST_LOAD, top, GRID_POINTS)


def _errors(runner, grouped, tables, vdd, temp, grid, slew, load):
    """Share of the allowance by which each table misses ngspice at one point, worst first."""
    found = []
    for table in tables:
        members = grouped[table.key]
        if table.kind == DISABLE:
            delay, _ = entry(runner, members, vdd, temp, slew, 0.0)
            estimate = interpolate_slew(grid.slews, table.delay, slew)
            found.append((abs(estimate - delay) / allowance(delay),
                          f"{table.pin} to {table.output} {table.edge} ({table.sense}) {table.kind} delay at slew "
                          f"{slew:.4g} s: table {estimate:.4e} s, ngspice {delay:.4e} s"))
            continue
        delay, transition = entry(runner, members, vdd, temp, slew, load)
        for kind, values, actual in (("delay", table.delay, delay), ("transition", table.transition, transition)):
            estimate = interpolate(grid.slews, grid.loads, values, slew, load)
            found.append((abs(estimate - actual) / allowance(actual),
                          f"{table.pin} to {table.output} {table.edge} ({table.sense}) {kind} at slew {slew:.4g} s "
                          f"load {load:.4g} F: table {estimate:.4e} s, ngspice {actual:.4e} s"))
    return sorted(found, key=lambda item: -item[0])


def between_errors(runner, grouped, vdd, temp, grid):
    """The worst error at the centre of each grid interval, keyed by the interval."""
    tables = table_values(runner, grouped, vdd, temp, grid.slews, grid.loads)
    errors = {}
    for i in range(len(grid.slews) - 1):
        for j in range(len(grid.loads) - 1):
            slew = (grid.slews[i] + grid.slews[i + 1]) / 2
            load = (grid.loads[j] + grid.loads[j + 1]) / 2
            errors[i, j] = _errors(runner, grouped, tables, vdd, temp, grid, slew, load)[0]
    return tables, errors


def _split(runner, grouped, tables, vdd, temp, grid, i, j):
    """Which axes of a failing interval to split: an axis whose own midpoints, on the grid
    lines of the other axis, miss as well, or both where only the centre misses."""
    slew = (grid.slews[i] + grid.slews[i + 1]) / 2
    load = (grid.loads[j] + grid.loads[j + 1]) / 2
    along_slew = max(_errors(runner, grouped, tables, vdd, temp, grid, slew, edge)[0][0]
                     for edge in (grid.loads[j], grid.loads[j + 1]))
    along_load = max(_errors(runner, grouped, tables, vdd, temp, grid, edge, load)[0][0]
                     for edge in (grid.slews[i], grid.slews[i + 1]))
    if along_slew <= 1 and along_load <= 1:
        return True, True
    return along_slew > 1, along_load > 1


def refine(runner, grouped, vdd, temp, grid):
    """Adds interval centres where the between-point error exceeds its allowance.

    Returns the grid and the worst error found on it, as (share of the allowance, text)."""
    for _ in range(MOST_ROUNDS + 1):
        tables, errors = between_errors(runner, grouped, vdd, temp, grid)
        failing = [where for where, (share, _) in errors.items() if share > 1]
        worst = max(errors.values(), key=lambda item: item[0])
        if not failing:
            return grid, worst
        rows, columns = set(), set()
        for i, j in failing:
            slew_axis, load_axis = _split(runner, grouped, tables, vdd, temp, grid, i, j)
            if slew_axis:
                rows.add(i)
            if load_axis:
                columns.add(j)
        slews = sorted(set(grid.slews) | {float(f"{(grid.slews[i] + grid.slews[i + 1]) / 2:.4g}") for i in rows})
        loads = sorted(set(grid.loads) | {float(f"{(grid.loads[j] + grid.loads[j + 1]) / 2:.4g}") for j in columns})
        if len(slews) > MOST_POINTS or len(loads) > MOST_POINTS:
            break
        grid = Grid(slews, loads)
    raise ArcFailure(f"between grid points the error stays {worst[0]:.2f} times its allowance of "
                     f"{ERROR_RELATIVE:.0%} or {ERROR_ABSOLUTE * 1e12:g} ps: {worst[1]}")


def capacitance(runner, all_cases, vdd, temp, load):
    """Charge over swing of every pin, per edge, the largest over the pin's side states.

    A disable case gives its pin's edge on the hold instance, and a hold case the three-state
    output's own edge with its driver off, both without a load."""
    result = {}
    for case in all_cases:
        measured = runner.measure(case, vdd, temp, CAPACITANCE_SLEW, 0.0 if case.kind in ON_HOLD else load)
        # charge is the integral of the source's branch current, which flows out of the pin
        value = -measured.charge / vdd if case.edge == "rise" else measured.charge / vdd
        if not value > 0:
            raise ArcFailure(f"{case.name}: charge over swing {value:.3e} F is not positive")
        edges = result.setdefault(case.pin, {})
        edges[case.edge] = max(edges.get(case.edge, 0.0), value)
    return result


def characterise(cell, corners, run, thresholds, pins_only=()):
    """Tables of one cell at the (vdd, temp) corners of one process, the grid chosen at the first,
    and the pin capacitances alone at the corners of pins_only."""
    all_cases = cases(cell)
    if not all_cases:
        raise TimingError(f"{cell.name} has no input edge that moves an output")
    grouped = group(all_cases)
    charged = all_cases + hold_cases(cell)
    runner = Runner(run, thresholds)
    failures = []
    vdd, temp = corners[0]
    try:
        grid = Grid(geometric(*SLEW_RANGE, GRID_POINTS), choose_loads(runner, all_cases, vdd, temp))
        grid, worst = refine(runner, grouped, vdd, temp, grid)
        between = list(worst)
    except ArcFailure as failure:
        return CellTiming(Grid([], []), [], [str(failure)], runner.transients, runner.retries)

    results = []
    for vdd, temp in corners:
        corner = CornerTiming(vdd, temp)
        try:
            corner.tables = table_values(runner, grouped, vdd, temp, grid.slews, grid.loads)
            corner.capacitance = capacitance(runner, charged, vdd, temp, grid.loads[0])
        except ArcFailure as failure:
            failures.append(f"{vdd:g} V {temp:g} C: {failure}")
            continue
        results.append(corner)
    for vdd, temp in pins_only:
        corner = CornerTiming(vdd, temp)
        try:
            corner.capacitance = capacitance(runner, charged, vdd, temp, grid.loads[0])
        except ArcFailure as failure:
            failures.append(f"{vdd:g} V {temp:g} C: {failure}")
            continue
        results.append(corner)
    return CellTiming(grid, results, failures, runner.transients, runner.retries, between)


def kit_capacitance(written, shipped):
    """(cell, pin, edge, written, shipped, relative error) of every input pin and edge, from
    {cell: {pin: {edge: F}}} of the written library and of the kit."""
    rows = []
    for cell, pins in sorted(written.items()):
        if cell not in shipped:
            raise TimingError(f"the kit ships no {cell}")
        if sorted(pins) != sorted(shipped[cell]):
            raise TimingError(f"{cell} has input pins {sorted(pins)} written and {sorted(shipped[cell])} shipped")
        for pin, edges in sorted(pins.items()):
            for edge in ("rise", "fall"):
                value, reference = edges.get(edge), shipped[cell][pin].get(edge)
                if value is None or reference is None or not reference > 0 or not value > 0:
                    raise TimingError(f"{cell} pin {pin} {edge} capacitance {value!r} written, {reference!r} shipped")
                rows.append((cell, pin, edge, value, reference, abs(value - reference) / reference))
    if not rows:
        raise TimingError("no pin capacitance was compared with the kit")
    return rows
