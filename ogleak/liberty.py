import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from . import __version__, corners, kit


class LibertyError(ValueError):
    pass


@dataclass
class StateData:
    when: str
    currents: dict[str, float]
    # a state whose three-state output is held at each rail, {"low": {pin: A}, "high": {pin: A}}
    holds: dict = None
    held: str = None


@dataclass
class CellData:
    name: str
    area: float
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]
    three_state: dict[str, str]
    states: list[StateData]
    grid: object = None
    timing: object = None
    leakage: bool = True


def has_tables(cell):
    return cell.timing is not None and bool(cell.timing.tables)


def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"value {value} is not finite")
    # negative zero would print as -0
    return "%.8g" % (value + 0.0)


def quoted(text):
    if '"' in text or "\n" in text:
        raise LibertyError(f"string {text!r} cannot be quoted in Liberty")
    return EscapedString(text)


# states

def parse_when(when, inputs):
    """Input levels of a state written as A&!B&C, every input once and in port order."""
    terms = when.split("&")
    names = [term[1:] if term.startswith("!") else term for term in terms]
    if names != list(inputs):
        raise LibertyError(f"when {when!r} does not name the inputs {' '.join(inputs)} in order")
    return {name: not term.startswith("!") for name, term in zip(names, terms)}


def _check_cell(cell):
    if not cell.inputs or not cell.outputs:
        raise LibertyError(f"{cell.name} needs inputs and outputs")
    for output in cell.outputs:
        if not cell.functions.get(output):
            raise LibertyError(f"{cell.name} output {output} has no function")
    for output in cell.three_state:
        if output not in cell.outputs:
            raise LibertyError(f"{cell.name} three_state names {output}, which is not an output")

    expected = set(kit.POWER_PINS) | set(cell.inputs)
    seen = set()
    for state in cell.states:
        levels = parse_when(state.when, cell.inputs)
        key = tuple(levels[name] for name in cell.inputs)
        if key in seen:
            raise LibertyError(f"{cell.name} state {state.when} is given twice")
        seen.add(key)
        _check_currents(f"{cell.name} state {state.when}", state.currents, expected)
        if state.holds is None and state.held is None:
            continue

        if state.held not in cell.three_state:
            raise LibertyError(f"{cell.name} state {state.when} holds {state.held}, which is not a three-state output")
        if not isinstance(state.holds, dict) or set(state.holds) != {"low", "high"}:
            raise LibertyError(f"{cell.name} state {state.when} needs a low and a high hold of {state.held}")
        for hold in ("low", "high"):
            _check_currents(f"{cell.name} state {state.when} {hold} hold", state.holds[hold], expected | {state.held})
    if len(seen) != 2 ** len(cell.inputs):
        raise LibertyError(f"{cell.name} has {len(seen)} states, expected {2 ** len(cell.inputs)}")


def _check_currents(where, currents, expected):
    if set(currents) != expected:
        raise LibertyError(f"{where} has currents for {sorted(currents)}, expected {sorted(expected)}")
    for source, current in currents.items():
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
            raise LibertyError(f"{where} current {source} is {current!r}")


def group_power(state, vdd):
    """Power in W of the leakage_power group of one state.

    With the output held at VDD the cell draws I(Z) from the other driver and
    dissipates VDD times I(Z), which no pg pin delivers, so the high hold adds it.
    The low hold holds the output at 0 V, where I(Z) dissipates nothing.
    """
    if state.holds is None:
        return vdd * sum(state.currents[pin] for pin in kit.SUPPLY_PINS)
    low, high = state.holds["low"], state.holds["high"]
    low_power = vdd * sum(low[pin] for pin in kit.SUPPLY_PINS)
    high_power = vdd * sum(high[pin] for pin in kit.SUPPLY_PINS) + vdd * high[state.held]
    return (low_power + high_power) / 2


def state_power(state, inputs, vdd):
    """Power in W delivered by every source of one state."""
    levels = parse_when(state.when, inputs)
    return group_power(state, vdd) + sum(vdd * state.currents[name] for name in inputs if levels[name])


# groups

def leakage_groups(state, vdd, unit):
    """The leakage_power group of one state.

    The nwell power is added to the VPWR group because OpenSTA's report_power
    counts only groups related to the primary power pin, and would otherwise
    drop the GIDL current that VPB carries. The split stays in leakage_current.
    """
    scale = kit.unit_scale(unit, "W")
    power = group_power(state, vdd)
    # OpenSTA puts cell_leakage_power in place of a group that is not positive
    if not power > 0:
        raise LibertyError(f"state {state.when}: VPWR and VPB deliver {power:.3e} W, not a positive power")
    return [Group("leakage_power", [], [
        Attribute("when", quoted(state.when)),
        Attribute("related_pg_pin", quoted("VPWR")),
        Attribute("value", number(power / scale)),
    ])]


def current_group(when, currents, levels, flipped, unit):
    """One leakage_current group, currents positive into the cell.

    flipped maps each input to the currents of the state that differs from this
    one in that input alone, which supply the other level of its gate_leakage.
    """
    scale = kit.unit_scale(unit, "A")
    groups = [
        Group("pg_current", [pin], [Attribute("value", number(currents[pin] / scale))])
        for pin in kit.POWER_PINS
    ]
    for name, other in flipped.items():
        here, there = currents[name] / scale, other[name] / scale
        low, high = (there, here) if levels[name] else (here, there)
        groups.append(Group("gate_leakage", [name], [
            Attribute("input_low_value", number(low)),
            Attribute("input_high_value", number(high)),
        ]))
    return Group("leakage_current", [], [Attribute("when", quoted(when))], groups)


def current_groups(state, levels, flipped, unit):
    """One group for an ordinary state, one per hold (STATE&!Z, STATE&Z) for a held one."""
    if state.holds is None:
        return [current_group(state.when, state.currents, levels,
                              {name: other.currents for name, other in flipped.items()}, unit)]
    groups = []
    for hold, literal in (("low", "!"), ("high", "")):
        others = {name: other.holds[hold] if other.held == state.held else other.currents
                  for name, other in flipped.items()}
        groups.append(current_group(f"{state.when}&{literal}{state.held}", state.holds[hold], levels, others, unit))
    return groups


def _pg_pin(pin):
    attributes = [
        Attribute("pg_type", quoted(kit.POWER_PINS[pin])),
        Attribute("voltage_name", quoted(pin)),
    ]
    if pin in kit.BIAS_PINS:
        attributes.append(Attribute("related_bias_pin", quoted(kit.BIAS_PINS[pin])))
    else:
        attributes.append(Attribute("physical_connection", quoted("device_layer")))
    return Group("pg_pin", [quoted(pin)], attributes)


def load_scale(header):
    value, name = header.capacitive_load_unit
    prefix = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}.get(str(name).lower())
    if prefix is None:
        raise LibertyError(f"capacitive_load_unit {name!r} is not understood")
    return value * prefix


def template_name(cell):
    return "grid_" + cell.name.split("__")[-1]


def disable_template_name(cell):
    return template_name(cell) + "_disable"


def has_disable_tables(cell):
    return has_tables(cell) and any(table.kind == "three_state_disable" for table in cell.timing.tables)


def _slews(cell, header):
    time_scale = kit.unit_scale(header.time_unit, "s")
    return Attribute("index_1", [quoted(", ".join(number(slew / time_scale) for slew in cell.grid.slews))])


def template_group(cell, header):
    return Group("lu_table_template", [quoted(template_name(cell))], [
        Attribute("variable_1", quoted("input_net_transition")),
        Attribute("variable_2", quoted("total_output_net_capacitance")),
        _slews(cell, header),
        Attribute("index_2", [quoted(", ".join(number(load / load_scale(header)) for load in cell.grid.loads))]),
    ])


def disable_template_group(cell, header):
    return Group("lu_table_template", [quoted(disable_template_name(cell))], [
        Attribute("variable_1", quoted("input_net_transition")),
        _slews(cell, header),
    ])


def _values(rows, scale):
    return Attribute("values", [quoted(", ".join(number(value / scale) for value in row)) for row in rows])


def _disable_values(cell, table, scale):
    if len(table.delay) != len(cell.grid.slews) or any(len(row) != 1 for row in table.delay):
        raise LibertyError(f"{cell.name} {table.pin} to {table.output} disable {table.edge} needs one delay "
                           f"per slew, not {table.delay!r}")
    return Attribute("values", [quoted(", ".join(number(row[0] / scale) for row in table.delay))])


TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")


def timing_groups(cell, output, header):
    """One timing group per related pin, timing type and sense, in pin order, negative_unate first."""
    time_scale = kit.unit_scale(header.time_unit, "s")
    for table in cell.timing.tables:
        if table.kind not in TIMING_TYPES:
            raise LibertyError(f"{cell.name} {table.pin} to {table.output} table is of kind {table.kind!r}")

    groups = []
    for pin in cell.inputs:
        for kind in TIMING_TYPES:
            for sense in ("negative_unate", "positive_unate"):
                tables = {table.edge: table for table in cell.timing.tables
                          if (table.pin, table.output, table.kind, table.sense) == (pin, output, kind, sense)}
                if not tables:
                    continue
                tabled = []
                for edge in ("rise", "fall"):
                    if edge not in tables:
                        continue
                    # a disabled output's delay does not follow the load, and it has no transition of its
                    # own; OpenSTA warns of a disable arc without one, so a scalar zero is written
                    if kind == "three_state_disable":
                        tabled.append(Group(f"cell_{edge}", [quoted(disable_template_name(cell))],
                                            [_disable_values(cell, tables[edge], time_scale)]))
                        tabled.append(Group(f"{edge}_transition", [quoted("scalar")],
                                            [Attribute("values", [quoted("0")])]))
                        continue
                    tabled.append(Group(f"cell_{edge}", [quoted(template_name(cell))],
                                        [_values(tables[edge].delay, time_scale)]))
                    tabled.append(Group(f"{edge}_transition", [quoted(template_name(cell))],
                                        [_values(tables[edge].transition, time_scale)]))
                groups.append(Group("timing", [], [
                    Attribute("related_pin", quoted(pin)),
                    Attribute("timing_sense", quoted(sense)),
                    Attribute("timing_type", quoted(kind)),
                ], tabled))
    return groups


def _capacitance(cell, name, header):
    edges = cell.timing.capacitance.get(name)
    if not edges or set(edges) != {"rise", "fall"}:
        raise LibertyError(f"{cell.name} pin {name} has no capacitance of both edges")
    rise, fall = (number(edges[edge] / load_scale(header)) for edge in ("rise", "fall"))
    attributes = [Attribute("capacitance", number((edges["rise"] + edges["fall"]) / 2 / load_scale(header)))]
    if rise != fall:
        attributes += [Attribute("rise_capacitance", rise), Attribute("fall_capacitance", fall)]
    return attributes


def _pin(cell, name, header):
    output = name in cell.outputs
    attributes = [Attribute("direction", quoted("output" if output else "input"))]
    groups = []
    if output:
        attributes.append(Attribute("function", quoted(cell.functions[name])))
        if name in cell.three_state:
            attributes.append(Attribute("three_state", quoted(cell.three_state[name])))
            if cell.timing is not None:
                attributes += _capacitance(cell, name, header)
        if has_tables(cell):
            attributes.append(Attribute("max_capacitance", number(cell.grid.loads[-1] / load_scale(header))))
            groups = timing_groups(cell, name, header)
    elif cell.timing is not None:
        attributes += _capacitance(cell, name, header)
    attributes += [
        Attribute("related_power_pin", quoted("VPWR")),
        Attribute("related_ground_pin", quoted("VGND")),
    ]
    return Group("pin", [quoted(name)], attributes, groups)


def cell_group(cell, vdd, header):
    _check_cell(cell)
    levels = [parse_when(state.when, cell.inputs) for state in cell.states]
    by_levels = {tuple(level.values()): state for level, state in zip(levels, cell.states)}

    powers = [state_power(state, cell.inputs, vdd) for state in cell.states]
    mean = sum(powers) / len(powers) / kit.unit_scale(header.leakage_power_unit, "W")

    groups = [_pg_pin(pin) for pin in kit.POWER_PINS]
    attributes = [Attribute("area", number(cell.area))]
    if cell.leakage:
        for state in cell.states:
            groups += leakage_groups(state, vdd, header.leakage_power_unit)
        for level, state in zip(levels, cell.states):
            flipped = {}
            for name in cell.inputs:
                other = dict(level)
                other[name] = not other[name]
                flipped[name] = by_levels[tuple(other.values())]
            groups += current_groups(state, level, flipped, header.current_unit)
        attributes.append(Attribute("cell_leakage_power", number(mean)))
    groups += [_pin(cell, name, header) for name in cell.inputs + cell.outputs]
    return Group("cell", [quoted(cell.name)], attributes, groups)


def _voltage_map(header, vdd):
    levels = {}
    for name, volts in header.voltage_map.items():
        if name in kit.SUPPLY_PINS:
            levels[name] = vdd
        elif name in kit.GROUND_PINS or volts == 0:
            levels[name] = 0.0
        elif math.isclose(volts, header.nom_voltage):
            levels[name] = vdd
        else:
            raise LibertyError(
                f"{header.library} voltage_map {name} is {volts} V, neither 0 nor the kit supply"
            )
    return levels


def library_group(kit_name, corner, header, cells):
    name = f"{kit.library_name(kit_name)}__{corner.name}"
    defined = {define.attribute_name for define in header.group.defines}
    attributes = [
        Attribute("technology", ["cmos"]),
        Attribute("delay_model", quoted(header.delay_model)),
    ]
    for unit in kit.UNITS:
        attributes.append(Attribute(unit, quoted(getattr(header, unit))))
    load, load_unit = header.capacitive_load_unit
    attributes.append(Attribute("capacitive_load_unit", [number(load), load_unit]))
    for threshold in kit.THRESHOLDS:
        attributes.append(Attribute(threshold, number(header.thresholds[threshold])))
    attributes.append(Attribute("slew_derate_from_library", number(header.slew_derate_from_library)))

    # kit defaults that need neither a define nor a wire-load group
    for attribute in header.group.attributes:
        if (attribute.name.startswith("default_") and attribute.name not in defined
                and not attribute.name.startswith("default_wire_load")
                and attribute.name != "default_operating_conditions"):
            attributes.append(Attribute(attribute.name, attribute.value))

    attributes += [
        Attribute("nom_process", number(header.nom_process)),
        Attribute("nom_temperature", number(corner.temp)),
        Attribute("nom_voltage", number(corner.vdd)),
    ]
    for pin, volts in _voltage_map(header, corner.vdd).items():
        attributes.append(Attribute("voltage_map", [pin, number(volts)]))
    attributes.append(Attribute("default_operating_conditions", quoted(corner.name)))
    if corner.extrapolated:
        attributes.append(Attribute("comment", quoted(corners.EXTRAPOLATED_NOTE)))

    conditions = Group("operating_conditions", [quoted(corner.name)], [
        Attribute("voltage", number(corner.vdd)),
        Attribute("process", number(1)),
        Attribute("temperature", number(corner.temp)),
    ])
    groups = [conditions] + [template_group(cell, header) for cell in cells if has_tables(cell)]
    groups += [disable_template_group(cell, header) for cell in cells if has_disable_tables(cell)]
    groups += [cell_group(cell, corner.vdd, header) for cell in cells]
    return Group("library", [quoted(name)], attributes, groups)


def _comment(text):
    text = str(text)
    if "*/" in text or "\n" in text:
        raise LibertyError(f"provenance {text!r} cannot go in a comment")
    return f"/* {text} */"


def write_library(path, kit_name, corner, header, cells, provenance):
    for key in ("run", "command"):
        if not provenance.get(key):
            raise LibertyError(f"provenance has no {key}")
    library = library_group(kit_name, corner, header, cells)
    lines = [_comment(f"generated by ogleak {__version__}: {library.args[0].value}")]
    lines += [_comment(f"{key}: {value}") for key, value in provenance.items()]
    if corner.extrapolated:
        lines.append(_comment(corners.EXTRAPOLATED_NOTE))
    text = "\n".join(lines) + "\n" + str(library) + "\n"

    # rename into place so that a parallel reader never sees half a file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    with os.fdopen(handle, "w", encoding="utf-8") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)
    return path
