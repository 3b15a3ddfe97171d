import math
from dataclasses import dataclass
from pathlib import Path

from ogleak import checks, kit, logic, measure, spice, timing

# the output is off once the current it drives into the held Z has fallen to this share
CURRENT_SHARE = 0.1

# data input level per disable edge, since A low drives 1 and a fall edge takes 1 to Z
SIDE = {"fall": logic.LOW, "rise": logic.HIGH}

# transient window and step
STEPS_PER_RAMP = 100
LONGEST_STEP = 1e-12
TAIL = 1e-9
DONE = "ogleak disable done"


class DisableError(Exception):
    pass


@dataclass(frozen=True)
class DisableRun:
    """Disable transients of one three-state cell at one corner, both edges at every slew."""
    cell: object
    netlist: Path
    process: str
    vdd: float
    temp: float
    thresholds: object
    slews: tuple
    enable: str = "TE"
    models: tuple = ()

    @property
    def output(self):
        if len(self.cell.outputs) != 1:
            raise DisableError(f"{self.cell.name} has {len(self.cell.outputs)} outputs, expected one")
        return self.cell.outputs[0]

    @property
    def transients(self):
        return [(edge, slew) for slew in self.slews for edge in ("rise", "fall")]


def _number(value):
    return f"{value:.6g}"


def data_file(number):
    return f"disable_{number}.txt"


def side_levels(run, edge):
    """Level of every input but the enable pin, checked against the cell's function."""
    levels = {pin: SIDE[edge] for pin in run.cell.inputs if pin != run.enable}
    state = logic.State(0, tuple(logic.HIGH if pin == run.enable else levels[pin] for pin in run.cell.inputs),
                        tuple(run.cell.inputs))
    driven = logic.outputs(run.cell, state)[run.output]
    wanted = logic.HIGH if edge == "fall" else logic.LOW
    if driven != wanted:
        raise DisableError(f"{run.cell.name}: with {run.enable} high and {state.when} the output is {driven}, "
                           f"so the {edge} disable edge does not start at {wanted}")
    return levels


def deck(run):
    cell, vdd = run.cell, run.vdd
    if run.enable not in cell.inputs:
        raise DisableError(f"{cell.name} has no enable input {run.enable}")
    if not run.slews or not all(isinstance(slew, (int, float)) and math.isfinite(slew) and slew > 0 for slew in run.slews):
        raise DisableError(f"disable slews {run.slews!r} must be positive numbers")
    output = run.output

    lines = [f"* ogleak three-state disable of {cell.name} at {run.process} {_number(vdd)} V {_number(run.temp)} C",
             ".option scale=1e-6"]
    lines += [f'.lib "{path}" {section}' if section else f'.include "{path}"'
              for path, section in spice.model_files(run)]
    lines += [f'.include "{Path(run.netlist).resolve()}"', f".option gmin={spice.SESSION_GMIN:g} abstol=1e-16", "",
              f"xdut {' '.join(cell.ports)} {cell.name}"]
    for pin in kit.POWER_PINS:
        lines.append(f"{spice.source_name(pin)} {pin} 0 {_number(vdd) if pin in kit.SUPPLY_PINS else 0}")
    for pin in cell.inputs:
        lines.append(f"{spice.source_name(pin)} {pin} 0 dc 0 pwl(0 0 1 0)")
    lines.append(f"{spice.source_name(output)} {output} 0 {_number(vdd / 2)}")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"option temp={float(run.temp):.4f}"]
    for number, (edge, slew) in enumerate(run.transients):
        ramp = run.thresholds.ramp(slew, "fall")
        step = min(ramp / STEPS_PER_RAMP, LONGEST_STEP)
        stop = math.ceil((ramp + TAIL) / step) * step
        lines.append(f"* {edge} at slew {slew:.6g} s")
        # the op point before a transient may take the dc value, so it is set to the level at time 0 as well
        for pin, level in side_levels(run, edge).items():
            value = _number(vdd if level else 0)
            lines += [f"alter {spice.source_name(pin)} dc={value}",
                      f"alter @{spice.source_name(pin)}[pwl] = [ 0 {value} 1 {value} ]"]
        lines += [f"alter {spice.source_name(run.enable)} dc={_number(vdd)}",
                  f"alter @{spice.source_name(run.enable)}[pwl] = [ 0 {_number(vdd)} {ramp:.12g} 0 ]",
                  f"tran {step:.12g} {stop:.12g} 0 {step:.12g}",
                  f"wrdata {data_file(number)} v({run.enable}) i({spice.source_name(output)})",
                  "destroy all"]
    lines += [f'echo "{DONE}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_data(path, names):
    """Columns of a wrdata file written with one time scale and the vector names."""
    path = Path(path)
    if not path.is_file():
        raise DisableError(f"{path} was not written")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    header = lines[0][1].split() if lines else []
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise DisableError(f"{path.name}: header {header} is not {names}")
    columns = [[] for _ in names]
    for number, line in lines[1:]:
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DisableError(f"{path.name} line {number}: {line.strip()!r} does not parse") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise DisableError(f"{path.name} line {number}: {line.strip()!r} is not {len(names)} numbers")
        for column, value in zip(columns, values):
            column.append(value)
    if not columns[0]:
        raise DisableError(f"{path.name} holds no samples")
    return columns


def _crossing(first, second, level):
    (t0, v0), (t1, v1) = first, second
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0) if v1 != v0 else t1


def disable_delay(times, enable, current, level, share=CURRENT_SHARE):
    """Time from the enable pin falling through level to the first time at which the magnitude of
    the output current has fallen to share of its value at the first sample, linear between
    samples. Under a slow ramp the current can fall that far before the pin reaches level, and
    the delay is then negative, as the session's measure gives it."""
    count = len(times)
    if count < 2 or len(enable) != count or len(current) != count:
        raise DisableError(f"{count} times, {len(enable)} enable and {len(current)} current samples")
    if not all(math.isfinite(value) for value in (*times, *enable, *current)):
        raise DisableError("a sample is not a number")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise DisableError("the sample times go back")

    start = None
    for k in range(1, count):
        if enable[k - 1] > level >= enable[k]:
            start = _crossing((times[k - 1], enable[k - 1]), (times[k], enable[k]), level)
            break
    if start is None:
        raise DisableError(f"the enable pin never falls through {level:.4g} V")

    target = share * abs(current[0])
    if not target > 0:
        raise DisableError("the output carries no current while enabled")
    for m in range(1, count):
        if abs(current[m]) <= target:
            end = _crossing((times[m - 1], abs(current[m - 1])), (times[m], abs(current[m])), target)
            return end - start
    lowest = min(abs(value) for value in current)
    raise DisableError(f"the output current never falls to {share:.0%} of {abs(current[0]):.4g} A "
                       f"(lowest {lowest:.4g} A)")


def run_disable(run, folder):
    """{(edge, slew): delay in s} of every transient of the run, from one ngspice process in folder."""
    folder = Path(folder)
    # an older data file could pass for this run's, so every one is removed first
    for number in range(len(run.transients)):
        (folder / data_file(number)).unlink(missing_ok=True)
    text = deck(run)
    try:
        log = spice.run_ngspice(text, folder)
    except spice.SpiceError as error:
        raise DisableError(f"{run.cell.name}: {error}") from None
    where = f"{run.cell.name} disable deck {folder / 'deck.sp'}"
    failures = [line.strip() for line in log.splitlines() if measure.FAILURE.search(line)]
    if failures or DONE not in log:
        raise DisableError(f"{where} did not finish: {' | '.join(failures[:3] or log.strip().splitlines()[-3:])}")

    names = ["time", f"v({run.enable})", f"i({spice.source_name(run.output)})"]
    level = run.thresholds.input_fall * run.vdd
    delays = {}
    for number, (edge, slew) in enumerate(run.transients):
        times, enable, current = read_data(folder / data_file(number), names)
        if times[0] != 0 or not math.isclose(enable[0], run.vdd, rel_tol=1e-6):
            raise DisableError(f"{where}: {run.enable} is {enable[0]:.4g} V at {times[0]:.4g} s, not {run.vdd:g} V "
                               f"at 0 s")
        try:
            delays[edge, slew] = disable_delay(times, enable, current, level)
        except DisableError as error:
            raise DisableError(f"{where}: {edge} at slew {slew:.4g} s: {error}") from None
    return delays


def check_slews(slews):
    """The middle slew of a grid and the centre of its last interval."""
    if len(slews) < 2:
        raise DisableError(f"a grid of {len(slews)} slews has no interval")
    return slews[len(slews) // 2], (slews[-2] + slews[-1]) / 2


@dataclass
class RunDisable:
    """Rows (edge, slew, table delay, ngspice delay, share of the allowance)."""
    rows: list

    @property
    def passed(self):
        return bool(self.rows) and all(row[-1] <= 1 for row in self.rows)


def compare_run(written, measured):
    """The written 1-D disable tables, {edge: (slews, delays)}, against {(edge, slew): delay} of
    run_disable, each within 5% or 2 ps of ngspice."""
    if not measured:
        raise DisableError("no disable transient to compare")
    rows = []
    for (edge, slew), actual in sorted(measured.items()):
        if edge not in written:
            raise DisableError(f"no written {edge} disable table")
        slews, delays = written[edge]
        try:
            estimate = checks.along_slews(slews, delays, slew, f"written {edge} disable")
        except checks.CheckError as error:
            raise DisableError(str(error)) from None
        rows.append((edge, slew, estimate, actual, abs(estimate - actual) / timing.allowance(actual)))
    return RunDisable(rows)
