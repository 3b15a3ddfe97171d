import itertools
import math
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from ogleak import kit, netlist
from ogleak.measure import FLOOR, KIRCHHOFF_RELATIVE

# the writer prints eight significant digits
PRINTED = 1e-7


class CheckError(Exception):
    pass


@dataclass
class Report:
    compared: int = 0
    worst: float = 0.0
    worst_item: str = ""
    failures: list = field(default_factory=list)

    @property
    def worst_text(self):
        return f"{self.worst:.3g} of its bound ({self.worst_item})" if self.worst_item else "none"

    def compare(self, item, written, expected, bound):
        self.compared += 1
        difference = abs(written - expected)
        share = difference / bound if bound > 0 else (0.0 if difference == 0 else math.inf)
        if share >= self.worst:
            self.worst, self.worst_item = share, item
        if share > 1.0:
            self.failures.append(f"{item}: written {written:.8e}, session {expected:.8e}, bound {bound:.3e}")


# read-back

@dataclass
class StateLeakage:
    when: str
    power: dict = field(default_factory=dict)
    current: dict = field(default_factory=dict)
    gate: dict = field(default_factory=dict)
    # leakage_current groups of a held output, by (output, "low" or "high")
    holds: dict = field(default_factory=dict)


@dataclass
class CellLeakage:
    name: str
    mean: float | None
    states: list


_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
_UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([fpnumk]?)(W|A)\s*$")


def unit_size(text, base):
    """SI size of a Liberty unit, parsed apart from the writer's so that a wrong scale cannot cancel."""
    match = _UNIT.match(str(text))
    if not match or match.group(3) != base:
        raise CheckError(f"unit {text!r} is not a unit of {base}")
    return float(match.group(1)) * _PREFIXES[match.group(2)]


def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _one(group, name, where):
    return kit.single(group, name, where, CheckError)


def _number(group, name, where):
    value = _one(group, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where}: {name} is {value!r}, not a number")
    return float(value)


def _text(group, name, where):
    value = _one(group, name, where)
    if not isinstance(value, str) or not value:
        raise CheckError(f"{where}: {name} is {value!r}, not a string")
    return value


def _name(group, where):
    if len(group.args) != 1:
        raise CheckError(f"{where}: {group.group_name} group needs one name")
    return str(_plain(group.args[0]))


def _read_currents(group, state, where, amperes):
    for pg_current in group.get_groups("pg_current"):
        pin = _name(pg_current, where)
        if pin in state.current:
            raise CheckError(f"{where}: pg_current {pin} is given twice")
        state.current[pin] = _number(pg_current, "value", f"{where} {pin}") * amperes
    for gate in group.get_groups("gate_leakage"):
        pin = _name(gate, where)
        if pin in state.gate:
            raise CheckError(f"{where}: gate_leakage {pin} is given twice")
        state.gate[pin] = {level: _number(gate, f"input_{level}_value", f"{where} {pin}") * amperes
                           for level in ("low", "high")}


def _outputs(cell, where):
    outputs = set()
    for pin in cell.get_groups("pin"):
        name = _name(pin, where)
        if pin.get_attributes("direction") and _text(pin, "direction", f"{where} pin {name}") == "output":
            outputs.add(name)
    return outputs


def read_library(path):
    """Leakage of every cell of a written library, powers in W and currents in A.

    A leakage_current group whose when names an output (A&!TE&Z) is filed as a
    hold of the state named by its other literals."""
    path = Path(path)
    try:
        text = kit.open_text(path).read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot be read ({error})") from error
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CheckError(f"{path}: does not parse ({error})") from error
    if library.group_name != "library":
        raise CheckError(f"{path}: no library group")
    watts = unit_size(_text(library, "leakage_power_unit", path.name), "W")
    amperes = unit_size(_text(library, "current_unit", path.name), "A")

    cells = {}
    for cell in library.get_groups("cell"):
        cell_name = _name(cell, path.name)
        where = f"{path.name} {cell_name}"
        if cell_name in cells:
            raise CheckError(f"{where}: cell is given twice")
        mean = _number(cell, "cell_leakage_power", where) * watts if cell.get_attributes("cell_leakage_power") else None
        outputs = _outputs(cell, where)
        records = {}

        def record(when):
            return records.setdefault(when, StateLeakage(when))

        for group in cell.get_groups("leakage_power"):
            when = _text(group, "when", f"{where} leakage_power")
            pin = _text(group, "related_pg_pin", f"{where} leakage_power {when}")
            power = record(when).power
            if pin in power:
                raise CheckError(f"{where} leakage_power {when}: {pin} is given twice")
            power[pin] = _number(group, "value", f"{where} leakage_power {when}") * watts

        for group in cell.get_groups("leakage_current"):
            when = _text(group, "when", f"{where} leakage_current")
            literals = [literal.strip() for literal in when.split("&")]
            held = [literal for literal in literals if literal.lstrip("!") in outputs]
            if len(held) > 1:
                raise CheckError(f"{where} leakage_current {when}: names more than one output")
            if held:
                holds = record("&".join(literal for literal in literals if literal != held[0])).holds
                key = (held[0].lstrip("!"), "low" if held[0].startswith("!") else "high")
                if key in holds:
                    raise CheckError(f"{where} leakage_current {when}: given twice")
                state = holds[key] = StateLeakage(when)
            else:
                state = record(when)
                if state.current or state.gate:
                    raise CheckError(f"{where} leakage_current {when}: given twice")
            _read_currents(group, state, f"{where} {when}", amperes)
        cells[cell_name] = CellLeakage(cell_name, mean, list(records.values()))
    return cells


def _levels(when):
    return {literal.lstrip("!"): not literal.startswith("!") for literal in when.split("&")}


def _printed_bound(value):
    return PRINTED * abs(value)


def _recovered_bound(session, written):
    """How far the held output's current taken by Kirchhoff's law from the written currents may lie
    from the session's: the Kirchhoff bound of the session's point and the printed digits of the
    written currents. Both lie far inside the 5% or 1 pA of the three-state leakage check."""
    return (KIRCHHOFF_RELATIVE * max(abs(value) for value in session.values()) + FLOOR
            + PRINTED * sum(abs(value) for value in written))


def _group_power(state, vdd):
    """VPWR and VPB power of a state, worked out apart from the writer's.

    A held state takes the mean of its two holds, the high hold adding VDD times
    I(Z) that the other driver delivers into the cell."""
    if state.holds is None:
        return vdd * (state.currents["VPWR"] + state.currents["VPB"])
    low, high = state.holds["low"], state.holds["high"]
    return vdd * (low["VPWR"] + low["VPB"] + high["VPWR"] + high["VPB"] + high[state.held]) / 2


def _compare_currents(report, item, written, cell, state, levels, by_levels, currents_of, bound):
    for pin in kit.POWER_PINS:
        if pin not in written.current:
            report.failures.append(f"{item}: no pg_current for {pin}")
            continue
        expected = currents_of(state)[pin]
        report.compare(f"{item} {pin} current", written.current[pin], expected, bound(expected))
    for pin in cell.inputs:
        if pin not in written.gate:
            report.failures.append(f"{item}: no gate_leakage for {pin}")
            continue
        for level in (False, True):
            other = by_levels[frozenset(dict(levels, **{pin: level}).items())]
            expected = currents_of(other)[pin]
            name = "high" if level else "low"
            report.compare(f"{item} {pin} input_{name}_value", written.gate[pin][name], expected, bound(expected))


def _compare_holds(report, item, group, cell, state, levels, by_levels):
    if group.current or group.gate:
        report.failures.append(f"{item}: leakage_current {group.when!r} holds no output")
    expected = {(state.held, "low"), (state.held, "high")}
    for key in sorted(set(group.holds) - expected):
        report.failures.append(f"{item}: leakage_current {group.holds[key].when!r} holds {key[0]}, "
                               f"not {state.held}")
    for hold in ("low", "high"):
        written = group.holds.get((state.held, hold))
        if written is None:
            report.failures.append(f"{item}: no leakage_current with {state.held} held {hold}")
            continue

        def currents_of(other, hold=hold):
            return other.holds[hold] if other.held == state.held else other.currents

        _compare_currents(report, f"{item} {hold} hold", written, cell, state, levels, by_levels, currents_of,
                          _printed_bound)

        # held output by Kirchhoff's law
        if set(kit.POWER_PINS) <= set(written.current) and set(cell.inputs) <= set(written.gate):
            terms = [written.current[pin] for pin in kit.POWER_PINS]
            terms += [written.gate[pin]["high" if levels[pin] else "low"] for pin in cell.inputs]
            expected = state.holds[hold][state.held]
            report.compare(f"{item} {hold} hold {state.held} current", -sum(terms), expected,
                           _recovered_bound(state.holds[hold], terms))


def readback(path, cells, vdd):
    """Matches a written library, state by state, with the session currents it was written from.

    cells are the liberty.CellData that went into the library, with currents in amperes.
    Both sides hold the same numbers, so any difference beyond the printed digits is a
    fault of the writer. That holds for a held state's group and the currents of each hold
    too; the held output's current, which no group holds, is taken from each hold's written
    currents by Kirchhoff's law."""
    written = read_library(path)
    report = Report()
    for cell in cells:
        if cell.name not in written:
            report.failures.append(f"{cell.name}: not in the library")
            continue
        if not cell.leakage:
            report.compared += 1
            if written[cell.name].states or written[cell.name].mean is not None:
                report.failures.append(f"{cell.name}: leakage left out by the kit comparison, yet written")
            continue
        by_when = {}
        for group in written[cell.name].states:
            key = canonical_when(group.when)
            if key in by_when:
                report.failures.append(f"{cell.name}: when {group.when!r} appears twice")
            by_when[key] = group
        expected_whens = {canonical_when(state.when) for state in cell.states}
        for key in sorted(set(by_when) - expected_whens, key=sorted):
            report.failures.append(f"{cell.name}: when {by_when[key].when!r} matches no state")
        by_levels = {frozenset(_levels(state.when).items()): state for state in cell.states}

        powers = []
        for state in cell.states:
            levels = _levels(state.when)
            power = _group_power(state, vdd)
            powers.append(power + vdd * sum(state.currents[pin] for pin in cell.inputs if levels[pin]))
            group = by_when.get(canonical_when(state.when))
            if group is None:
                report.failures.append(f"{cell.name}: state {state.when} is missing")
                continue
            item = f"{cell.name} {state.when}"
            if set(group.power) != {"VPWR"}:
                report.failures.append(f"{item}: leakage_power is related to {sorted(group.power)}, not VPWR alone")
            elif state.holds is None:
                report.compare(f"{item} VPWR and VPB power", group.power["VPWR"], power, _printed_bound(power))
            else:
                report.compare(f"{item} power with {state.held} held", group.power["VPWR"], power,
                               _printed_bound(power))

            if state.holds is not None:
                _compare_holds(report, item, group, cell, state, levels, by_levels)
                continue
            for key in sorted(group.holds):
                report.failures.append(f"{item}: leakage_current {group.holds[key].when!r} holds an output "
                                       f"in a state that is not held")
            _compare_currents(report, item, group, cell, state, levels, by_levels,
                              lambda other: other.currents, _printed_bound)
        if written[cell.name].mean is None:
            report.failures.append(f"{cell.name}: no cell_leakage_power")
        elif powers:
            mean = sum(powers) / len(powers)
            report.compare(f"{cell.name} cell_leakage_power", written[cell.name].mean, mean, _printed_bound(mean))
    if report.compared == 0 and not report.failures:
        report.failures.append(f"{path}: nothing was compared")
    return report


def canonical_when(text):
    """A product of literals as a set, so that A&!B and !B&A match."""
    literals = [literal.strip() for literal in text.replace(" ", "").split("&")]
    if not literals or any(not literal or not literal.lstrip("!").isidentifier() for literal in literals):
        raise CheckError(f"when {text!r} is not a product of pin literals")
    return frozenset(literals)


# states below the numerical floor

@dataclass
class FloorReport:
    judged: int = 0
    highest: float = 0.0
    highest_item: str = ""
    failures: list = field(default_factory=list)
    failed: set = field(default_factory=set)


def below_floor(figures):
    """Judges the states whose leakage current lies below the floor at the session's gmin.

    figures holds (item, current at the session's gmin, current at the lower gmin) in A.
    Such a figure says only that the state draws less than the floor, and it says so
    only when the same state stays below the floor with a tenth of the gmin current."""
    report = FloorReport()
    for item, session, lower in figures:
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (session, lower)):
            report.failures.append(f"{item}: current {session!r} or {lower!r} is not a number")
            report.failed.add(item)
            continue
        report.judged += 1
        top = max(abs(session), abs(lower))
        if top >= report.highest:
            report.highest, report.highest_item = top, item
        if top >= FLOOR:
            report.failed.add(item)
            report.failures.append(f"{item}: {session:.3e} A at the session's gmin and {lower:.3e} A at the "
                                   f"lower gmin, not both below {FLOOR:.0e} A")
    return report


_FLOOR_ROW = re.compile(r"^ogleak-(hd|hdll):arcs:sky130_fd_sc_(hd|hdll)__(\w+)/(\w+)/leakage/(\S+)\s+tool:")


def listed_floor_states(text):
    """(kit, cell, corner, when) of every tool row of the pending list about a leakage state."""
    listed = []
    for line in text.splitlines():
        match = _FLOOR_ROW.match(line)
        if match:
            kit_name, library_kit, cell, corner, when = match.groups()
            if kit_name != library_kit:
                raise CheckError(f"pending row names kit {kit_name} and library {library_kit}: {line[:80]}")
            listed.append((kit_name, cell, corner, when))
    return listed


_LEFT_OUT_ROW = re.compile(r"^(ci|ogleak|shipped)-(hd|hdll):liberty:sky130_fd_sc_(hd|hdll)__(\w+)/(\w+)/present\s+\S")


def listed_left_out(text, configuration):
    """(kit, cell, corner) of every row of the pending list that leaves a cell out of a library
    of the signoff configurations named configuration-KIT."""
    listed = set()
    for line in text.splitlines():
        match = _LEFT_OUT_ROW.match(line)
        if match and match.group(1) == configuration:
            _, kit_name, library_kit, cell, corner = match.groups()
            if kit_name != library_kit:
                raise CheckError(f"pending row names kit {kit_name} and library {library_kit}: {line[:80]}")
            listed.add((kit_name, cell, corner))
    return listed


def unbacked_rows(listed, judged, kits, cells, corner_names):
    """Rows at a corner of this run whose state the floor check did not find below the floor."""
    failures = []
    for row in listed:
        kit_name, cell, corner, when = row
        if kit_name in kits and cell in cells and corner in corner_names and row not in judged:
            failures.append(f"pending row {kit_name} {cell} {corner} {when} stands in for a state that the "
                            f"check of states below the floor did not find below it in this run")
    return failures


# netlist against the kit view

# reduction gives up past this many labellings of symmetric internal nodes
MAX_LABELLINGS = 40320


def _reverse(element):
    if element[0] == "d":
        return element
    if element[0] == "p":
        return ("p", tuple(sorted((_reverse(child), count) for child, count in element[1])))
    return ("s", tuple((_reverse(child), count) for child, count in reversed(element[1])))


def _rename(element, names):
    if element[0] == "d":
        kind, model, w, l, gate, bulk = element
        return (kind, model, w, l, names(gate), names(bulk))
    if element[0] == "p":
        return ("p", tuple(sorted((_rename(child, names), count) for child, count in element[1])))
    return ("s", tuple((_rename(child, names), count) for child, count in element[1]))


def _leaves(element):
    if element[0] == "d":
        yield element
    else:
        for child, _ in element[1]:
            yield from _leaves(child)


def _combine(kind, terms):
    flat = []
    for child, count in terms:
        if child[0] == kind:
            flat.extend((grandchild, inner * count) for grandchild, inner in child[1])
        else:
            flat.append((child, count))
    if kind == "p":
        merged = Counter()
        for child, count in flat:
            merged[child] += count
        flat = sorted(merged.items())
        if len(flat) == 1:
            return flat[0]

    # an m=2 stack equals two stacks with their own midpoints
    common = math.gcd(*(count for _, count in flat))
    return (kind, tuple((child, count // common) for child, count in flat)), common


def _oriented(edge, start):
    first, second, element, count = edge
    if first == start:
        return second, element, count
    return first, _reverse(element), count


def _merge_parallel(edges):
    groups = {}
    for edge in edges:
        first, second = sorted(edge[:2])
        groups.setdefault((first, second), []).append(_oriented(edge, first)[1:])
    merged = []
    for (first, second), terms in sorted(groups.items()):
        element, count = terms[0] if len(terms) == 1 else _combine("p", terms)
        merged.append((first, second, element, count))
    return merged


def _merge_one_series(edges, ports, controls):
    ends = Counter()
    for first, second, _, _ in edges:
        ends[first] += 1
        ends[second] += 1
    loops = {edge[0] for edge in edges if edge[0] == edge[1]}
    for node in sorted(ends):
        if ends[node] != 2 or node in ports or node in controls or node in loops:
            continue
        pair = [edge for edge in edges if node in edge[:2]]
        start, element_in, count_in = _oriented(pair[0], node)
        end, element_out, count_out = _oriented(pair[1], node)
        element, count = _combine("s", [(_reverse(element_in), count_in), (element_out, count_out)])
        rest = [edge for edge in edges if node not in edge[:2]]
        return rest + [(start, end, element, count)]
    return None


def _masked(element, ports):
    return _rename(element, lambda node: node if node in ports else "*")


def _signature(node, edges, ports):
    def show(other):
        return "@" if other == node else other if other in ports else "*"

    marks = []
    for edge in edges:
        if node in edge[:2]:
            other, element, count = _oriented(edge, node)
            element = _masked(element, ports)
            if other == node:
                element = min(element, _reverse(element))
            marks.append(("e", show(other), element, count))
        for leaf in _leaves(edge[2]):
            if node in leaf[4:]:
                roles = tuple(role for role, net in zip("gb", leaf[4:]) if net == node)
                marks.append(("c", roles, _masked(leaf, ports)))
    return tuple(sorted(marks))


def _canonical(edges, ports, internal):
    classes = {}
    for node in internal:
        classes.setdefault(_signature(node, edges, ports), []).append(node)
    groups = [classes[key] for key in sorted(classes)]
    if math.prod(math.factorial(len(group)) for group in groups) > MAX_LABELLINGS:
        raise CheckError(f"{len(internal)} internal nodes are too symmetric to label")

    best = None
    for orders in itertools.product(*(itertools.permutations(group) for group in groups)):
        labels = {node: f"~{index}" for index, node in enumerate(itertools.chain(*orders))}

        def names(node):
            return labels.get(node, node)

        form = []
        for first, second, element, count in edges:
            element = _rename(element, names)
            form.append(min((names(first), names(second), element, count),
                            (names(second), names(first), _reverse(element), count)))
        form = tuple(sorted(form))
        if best is None or form < best:
            best = form
    return best


def reduce(devices, ports):
    ports = frozenset(ports)
    edges = [(device.drain, device.source, ("d", device.model, device.w, device.l, device.gate, device.bulk),
              device.m) for device in devices]
    controls = {net for device in devices for net in (device.gate, device.bulk)}

    edges = _merge_parallel(edges)
    while True:
        merged = _merge_one_series(edges, ports, controls)
        if merged is None:
            break
        edges = _merge_parallel(merged)

    internal = sorted(({node for edge in edges for node in edge[:2]} | controls) - ports)
    return _canonical(edges, ports, internal)


def _describe(element, count=1):
    times = f"{count}x " if count != 1 else ""
    if element[0] == "d":
        _, model, w, l, gate, bulk = element
        return f"{times}{model.removeprefix('sky130_fd_pr__')} w={w!r} l={l!r} g={gate} b={bulk}"
    inner = ", ".join(_describe(child, inner_count) for child, inner_count in element[1])
    return f"{times}{'series' if element[0] == 's' else 'parallel'}({inner})"


def compare_with_kit(cell, kit_spice_path, junctions=None):
    text = netlist.spice_text(cell) if junctions is None else netlist.spice_text(cell, junctions)
    written = netlist.read_text(text, cell.name, netlist.WRITTEN)
    kit_view = netlist.read_file(kit_spice_path, cell.name, netlist.KIT_SPICE)

    differences = []
    if written.ports != kit_view.ports:
        differences.append(f"ports: written {' '.join(written.ports)}, kit {' '.join(kit_view.ports)}")

    def sizes(devices):
        totals = Counter()
        for device in devices:
            totals[device.model.removeprefix("sky130_fd_pr__"), device.w, device.l] += device.m
        return totals

    written_sizes, kit_sizes = sizes(written.devices), sizes(kit_view.devices)
    for key in sorted(set(written_sizes) | set(kit_sizes)):
        if written_sizes[key] != kit_sizes[key]:
            model, w, l = key
            differences.append(f"{model} w={w!r} l={l!r}: written {written_sizes[key]} devices, "
                               f"kit {kit_sizes[key]}")

    try:
        written_form = Counter(reduce(written.devices, written.ports))
        kit_form = Counter(reduce(kit_view.devices, kit_view.ports))
    except CheckError as error:
        raise CheckError(f"{cell.name}: {error}") from None
    for label, extra in (("written", written_form - kit_form), ("kit", kit_form - written_form)):
        for first, second, element, count in sorted(extra.elements()):
            differences.append(f"only in {label}: {first} to {second}: {_describe(element, count)}")
    return differences


# junction areas against the layout

def _totals(devices, ports):
    totals = {}
    for device in devices:
        for net, area, perimeter in ((device.drain, device.ad, device.pd), (device.source, device.as_, device.ps)):
            key = (device.model, net if net in ports else "internal")
            area_sum, perimeter_sum = totals.get(key, (0.0, 0.0))
            totals[key] = (area_sum + device.m * area, perimeter_sum + device.m * perimeter)
    return totals


def area_differences(written_text, extracted_devices, cell):
    """Junction totals of a written netlist against the layout extraction.

    Areas and perimeters are summed per port and over the internal nets, for each model,
    because the layout may split an internal net that the CDL holds once."""
    devices = netlist.read_text(written_text, cell.name, netlist.WRITTEN).devices
    for device in devices:
        missing = [key for key in ("ad", "as_", "pd", "ps") if getattr(device, key) is None]
        if missing:
            raise CheckError(f"{cell.name}: written netlist:{device.line}: {device.name} lacks a junction value "
                             f"({' '.join(key.rstrip('_') for key in missing)})")

    ports = set(cell.ports)
    written = _totals(devices, ports)
    layout = _totals(extracted_devices, ports)
    differences = []
    for key in sorted(set(written) | set(layout)):
        mine, theirs = written.get(key, (0.0, 0.0)), layout.get(key, (0.0, 0.0))
        for label, first, second in (("area", mine[0], theirs[0]), ("perimeter", mine[1], theirs[1])):
            if abs(first - second) > 1e-6 * max(abs(first), abs(second), 1.0):
                model, net = key
                differences.append(f"{model} {net} junction {label}: written {first:.6g}, layout {second:.6g}")
    return differences


# kit comparison of leakage

# a cell whose median error at a proof corner exceeds this has its leakage left out there
KIT_BOUND = 0.50

# a pending row's median may differ from the measured one by a point
ROW_TOLERANCE = 0.01


def median(values):
    """Median of a list of numbers, the mean of the middle pair for an even count."""
    values = list(values)
    if not values:
        raise CheckError("a median of no values is undefined")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise CheckError(f"a median of {values!r} needs finite numbers")
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2


def _keyed(powers, where, side):
    keyed = {}
    for when, value in powers.items():
        try:
            key = canonical_when(when)
        except CheckError as error:
            raise CheckError(f"{where}: {side} {error}") from None
        if key in keyed:
            raise CheckError(f"{where}: {side} when {when!r} is given twice")
        keyed[key] = (when, value)
    return keyed


def state_errors(written, shipped, where):
    """Relative error of each state's written leakage_power against the shipped value of the same when.

    Both sides map a when string to watts. A state on one side only, a when that does not
    parse, or a shipped value that is not positive is an error naming it."""
    mine = _keyed(written, where, "written")
    theirs = _keyed(shipped, where, "shipped")
    for key in sorted(set(mine) ^ set(theirs), key=sorted):
        side, other = ("written", "shipped") if key in mine else ("shipped", "written")
        when = (mine.get(key) or theirs.get(key))[0]
        raise CheckError(f"{where}: state {when} is {side} and not {other}")
    errors = {}
    for key in sorted(theirs, key=sorted):
        when, reference = theirs[key]
        value = mine[key][1]
        for label, number in (("written", value), ("shipped", reference)):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise CheckError(f"{where}: {label} value of {when} is {number!r}, not a number")
        if not reference > 0:
            raise CheckError(f"{where}: shipped value of {when} is {reference!r}, so it has no relative error")
        errors[when] = abs(value - reference) / reference
    if not errors:
        raise CheckError(f"{where}: no state to compare")
    return errors


@dataclass
class KitComparison:
    """The kit comparison of one kit and proof corner, medians per short cell name."""
    kit: str
    corner: str
    errors: dict = field(default_factory=dict)
    medians: dict = field(default_factory=dict)

    def add(self, cell, written, shipped):
        where = f"{self.kit} {self.corner} {cell}"
        self.errors[cell] = state_errors(written, shipped, where)
        self.medians[cell] = median(self.errors[cell].values())

    @property
    def left_out(self):
        return sorted(cell for cell, value in self.medians.items() if value > KIT_BOUND)

    @property
    def emptied(self):
        return bool(self.medians) and len(self.left_out) == len(self.medians)

    @property
    def overall(self):
        """The median over the cells of the corner, written or left out."""
        return median(self.medians.values())


def percent(share):
    """A share in percent to one decimal, or more where a median above the bound would print as it."""
    for digits in (1, 2, 3, 4):
        text = f"{share * 100:.{digits}f}"
        if not share > KIT_BOUND or float(text) > KIT_BOUND * 100:
            return text + "%"
    return text + "%"


_KIT_ROW = re.compile(r"^ogleak:kit-leakage:(\w+)/(\S+)\s+(\S.*)$")
_CORNER_NAME = re.compile(r"^(tt|ss|ff)_(n?\d+)C_(\d)v(\d\d)$")
_CORNER_MEDIAN = re.compile(r"\b((?:tt|ss|ff)_n?\d+C_\dv\d\d) \((\d+(?:\.\d+)?)%\)")
# the median of an emptied corner, over all cells of the full run or over the CI sample
_SCOPE_MEDIAN = {"ogleak": re.compile(r"\b(\d+(?:\.\d+)?)% over all cells\b"),
                 "ci": re.compile(r"\b(\d+(?:\.\d+)?)% over the CI sample\b")}


@dataclass
class KitRows:
    cells: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)


def listed_kit_rows(text):
    """The kit comparison's rows of the pending list.

    cells maps (kit, short cell) to {corner: median}, corners maps (kit, corner) to
    {configuration: median} for the configurations ogleak (all cells) and ci (the CI sample)."""
    rows = KitRows()
    for line in text.splitlines():
        match = _KIT_ROW.match(line)
        if not match:
            continue
        kit_name, item, reason = match.groups()
        if kit_name not in kit.KITS:
            raise CheckError(f"pending row names kit {kit_name}, which is not one of {', '.join(kit.KITS)}: "
                             f"{line[:80]}")
        if (kit_name, item) in rows.cells or (kit_name, item) in rows.corners:
            raise CheckError(f"pending row ogleak:kit-leakage:{kit_name}/{item} is given twice")
        if _CORNER_NAME.match(item):
            figures = {scope: float(found.group(1)) / 100 for scope, pattern in _SCOPE_MEDIAN.items()
                       for found in [pattern.search(reason)] if found}
            if not figures:
                raise CheckError(f"pending row ogleak:kit-leakage:{kit_name}/{item} gives no median over all "
                                 f"cells or over the CI sample")
            rows.corners[kit_name, item] = figures
            continue
        missed = {}
        for corner, value in _CORNER_MEDIAN.findall(reason):
            if corner in missed:
                raise CheckError(f"pending row ogleak:kit-leakage:{kit_name}/{item} names {corner} twice")
            missed[corner] = float(value) / 100
        if not missed:
            raise CheckError(f"pending row ogleak:kit-leakage:{kit_name}/{item} names no corner with its median")
        rows.cells[kit_name, item] = missed
    return rows


@dataclass(frozen=True)
class KitFailure:
    kit: str
    corner: str | None
    text: str

    def __str__(self):
        return self.text


def kit_gate(comparisons, rows, configuration, proof=None, cells=()):
    """Failures of the kit comparison against the pending list's rows, as KitFailure.

    comparisons are the KitComparison of this run. A cell's row is judged at the corners and
    cells of this run, and a corner's row only for configuration ogleak (every cell) or ci.
    For those two, proof maps each kit of the run to the names of its proof corners, and a row
    of such a kit naming neither one of cells nor one of those corners fails."""
    failures = []
    measured = {(item.kit, item.corner): item for item in comparisons}
    compared = {(item.kit, cell) for item in comparisons for cell in item.medians}

    def fail(kit_name, corner, text):
        failures.append(KitFailure(kit_name, corner, text))

    for item in comparisons:
        for cell, value in sorted(item.medians.items()):
            listed = rows.cells.get((item.kit, cell), {}).get(item.corner)
            where = f"{item.kit} {cell} at {item.corner}"
            if value > KIT_BOUND and listed is None:
                fail(item.kit, item.corner, f"{where}: median {percent(value)} misses the kit and has no pending "
                                            f"row ogleak:kit-leakage:{item.kit}/{cell} naming the corner")
            elif value > KIT_BOUND and abs(listed - value) > ROW_TOLERANCE:
                fail(item.kit, item.corner, f"{where}: median {percent(value)}, but its pending row gives "
                                            f"{percent(listed)}")
            elif value <= KIT_BOUND and listed is not None:
                fail(item.kit, item.corner, f"{where}: median {percent(value)} passes, but its pending row still "
                                            f"lists it at {percent(listed)}")

        if configuration in _SCOPE_MEDIAN:
            listed = rows.corners.get((item.kit, item.corner), {}).get(configuration)
            where = f"{item.kit} {item.corner}"
            if item.emptied and listed is None:
                fail(item.kit, item.corner, f"{where}: every cell is left out (median {percent(item.overall)}) "
                                            f"and no pending row ogleak:kit-leakage:{item.kit}/{item.corner} gives it")
            elif item.emptied and abs(listed - item.overall) > ROW_TOLERANCE:
                fail(item.kit, item.corner, f"{where}: every cell is left out with median "
                                            f"{percent(item.overall)}, but its pending row gives {percent(listed)}")
            elif not item.emptied and listed is not None:
                fail(item.kit, item.corner, f"{where}: not every cell is left out, but its pending row says so")

    for (kit_name, cell), missed in sorted(rows.cells.items()):
        if (kit_name, cell) not in compared:
            continue
        for corner in sorted(missed):
            if (kit_name, corner) not in measured:
                fail(kit_name, None, f"pending row ogleak:kit-leakage:{kit_name}/{cell} names {corner}, which is "
                                     f"not a proof corner of this run")

    if configuration in _SCOPE_MEDIAN and proof is not None:
        for (kit_name, cell), missed in sorted(rows.cells.items()):
            if kit_name not in proof:
                continue
            if cell not in cells:
                fail(kit_name, None, f"pending row ogleak:kit-leakage:{kit_name}/{cell} names no cell of the kit "
                                     f"comparison ({' '.join(cells)})")
            for corner in sorted(set(missed) - set(proof[kit_name])):
                if (kit_name, cell) not in compared:
                    fail(kit_name, None, f"pending row ogleak:kit-leakage:{kit_name}/{cell} names {corner}, which "
                                         f"is not a proof corner of {kit_name}")
        for kit_name, corner in sorted(rows.corners):
            if kit_name in proof and corner not in proof[kit_name]:
                fail(kit_name, None, f"pending row ogleak:kit-leakage:{kit_name}/{corner} names no proof corner of "
                                     f"{kit_name}")
    return failures


def written_kit_leakage(path, kit_name, corner, shipped, left_out):
    """Failures of a written library at a proof corner: leakage of a left-out cell, or of a cell
    whose written states miss the kit by more than the bound.

    shipped maps full cell names to {when: watts}, left_out holds full cell names."""
    failures = []
    written = read_library(path)
    for name in sorted(written):
        cell = written[name]
        held = bool(cell.states) or cell.mean is not None
        if name in left_out:
            if held:
                failures.append(f"{Path(path).name} {name}: left out at {corner}, but the library holds its leakage")
            continue
        if not held:
            continue
        if name not in shipped:
            failures.append(f"{Path(path).name} {name}: holds leakage that has no shipped value to compare")
            continue
        powers = {}
        for state in cell.states:
            if set(state.power) != {"VPWR"}:
                failures.append(f"{Path(path).name} {name} {state.when}: leakage_power related to "
                                f"{sorted(state.power)}, not VPWR alone")
                continue
            powers[state.when] = state.power["VPWR"]
        value = median(state_errors(powers, shipped[name], f"{kit_name} {corner} {name}").values())
        if value > KIT_BOUND:
            failures.append(f"{Path(path).name} {name}: holds leakage whose median error against the kit is "
                            f"{percent(value)}, above {percent(KIT_BOUND)}")
    return failures


# kit disable tables

# median error of the written disable delays against the kit's own tables, over both edges
KIT_DISABLE_BOUND = 0.25

# a slew this close to an end of the written slews is taken as on it, so that unit scaling cannot push it out
SLEW_TOLERANCE = 1e-9


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def along_slews(slews, values, slew, where):
    """Value of a 1-D table at one slew, linear between its slews and never extrapolated."""
    slews, values = list(slews), list(values)
    if not slews or len(slews) != len(values):
        raise CheckError(f"{where}: {len(values)} values for {len(slews)} slews")
    if not all(_finite(value) for value in slews + values):
        raise CheckError(f"{where}: the table holds a value that is not a number")
    if any(low >= high for low, high in zip(slews, slews[1:])):
        raise CheckError(f"{where}: the slews do not rise strictly")
    if not _finite(slew) or not slews[0] * (1 - SLEW_TOLERANCE) <= slew <= slews[-1] * (1 + SLEW_TOLERANCE):
        raise CheckError(f"{where}: slew {slew!r} s lies outside the written slews, {slews[0]:.4g} s to "
                         f"{slews[-1]:.4g} s")
    slew = min(max(slew, slews[0]), slews[-1])
    for k in range(len(slews) - 1):
        if slew <= slews[k + 1]:
            share = (slew - slews[k]) / (slews[k + 1] - slews[k])
            return values[k] + share * (values[k + 1] - values[k])
    return values[-1]


@dataclass
class KitDisable:
    """Rows (edge, slew, load, written, kit, relative error) and their median."""
    rows: list
    median: float

    @property
    def passed(self):
        return self.median <= KIT_DISABLE_BOUND


def kit_disable(written, shipped, where="disable"):
    """The written 1-D disable tables, {edge: (slews, delays)}, at every entry of the kit's
    tables, {edge: (slews, loads, delays by slew then load)}, all in s and F."""
    rows = []
    for edge in ("rise", "fall"):
        for label, side in (("written", written), ("kit", shipped)):
            if edge not in side:
                raise CheckError(f"{where}: no {label} {edge} table")
        slews, delays = written[edge]
        kit_slews, loads, values = shipped[edge]
        if len(values) != len(kit_slews) or any(len(row) != len(loads) for row in values):
            raise CheckError(f"{where}: the kit {edge} table does not hold {len(kit_slews)} by {len(loads)} values")
        for slew, row in zip(kit_slews, values):
            value = along_slews(slews, delays, slew, f"{where} written {edge}")
            for load, reference in zip(loads, row):
                if not _finite(reference) or not reference > 0:
                    raise CheckError(f"{where}: kit {edge} delay {reference!r} at slew {slew:.4g} s and load "
                                     f"{load:.4g} F has no relative error")
                rows.append((edge, slew, load, value, reference, abs(value - reference) / reference))
    return KitDisable(rows, median(row[-1] for row in rows))


def written_disable(path, cell_name):
    """The three_state_disable tables of one cell in a written library, {edge: (slews in s, delays in s)},
    read through the file's own time unit and 1-D template."""
    path = Path(path)
    try:
        library = parse_liberty(kit.open_text(path).read())
    except Exception as error:
        raise CheckError(f"{path}: does not parse ({error})") from error
    time_text = _text(library, "time_unit", path.name)
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", time_text)
    if not match:
        raise CheckError(f"{path.name}: time_unit {time_text!r} is not understood")
    seconds = float(match.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[match.group(2)]
    templates = {_name(group, path.name): group for group in library.get_groups("lu_table_template")}
    cells = [group for group in library.get_groups("cell") if _name(group, path.name) == cell_name]
    if len(cells) != 1:
        raise CheckError(f"{path.name}: cell {cell_name} is given {len(cells)} times")

    found = {}
    for pin in cells[0].get_groups("pin"):
        for group in pin.get_groups("timing"):
            kinds = group.get_attributes("timing_type")
            if [_plain(kind) for kind in kinds] != ["three_state_disable"]:
                continue
            for edge in ("rise", "fall"):
                where = f"{path.name} {cell_name} three_state_disable cell_{edge}"
                tables = group.get_groups(f"cell_{edge}")
                if len(tables) != 1 or edge in found:
                    raise CheckError(f"{where}: given {len(tables) + (edge in found)} times, expected once")
                template = templates.get(_name(tables[0], where))
                if template is None:
                    raise CheckError(f"{where}: its template is not in the library")
                if _text(template, "variable_1", where) != "input_net_transition" or template.get_attributes(
                        "variable_2"):
                    raise CheckError(f"{where}: the template is not a table over input_net_transition alone")
                slews = _table_numbers(template, "index_1", where)
                delays = _table_numbers(tables[0], "values", where)
                if len(delays) != len(slews):
                    raise CheckError(f"{where}: {len(delays)} delays for {len(slews)} slews")
                found[edge] = ([slew * seconds for slew in slews], [delay * seconds for delay in delays])
    if set(found) != {"rise", "fall"}:
        raise CheckError(f"{path.name}: {cell_name} has no three_state_disable table of both edges")
    return found


def _table_numbers(group, name, where):
    try:
        return kit.table_numbers(kit.one_list(group, name, where), f"{where} {name}")
    except kit.KitError as error:
        raise CheckError(str(error)) from None
