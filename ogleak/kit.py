import bisect
import gzip
import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

KITS = ("hd", "hdll")

REFERENCE_CORNER = "tt_025C_1v80"

POWER_PINS = {
    "VPWR": "primary_power",
    "VGND": "primary_ground",
    "VPB": "nwell",
    "VNB": "pwell",
}
BIAS_PINS = {"VPWR": "VPB", "VGND": "VNB"}
SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")

UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
    "pulling_resistance_unit": "ohm",
}
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

# kit views, relative to PDK_ROOT
_FILES = {
    "hd": {
        "cdl": "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl",
        "spice": "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "lef": ("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",),
        "liberty": ("sky130A/libs.ref/sky130_fd_sc_hd/lib", "*.lib"),
        "gds": "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
    },
    "hdll": {
        "cdl": "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
        "spice": None,
        "lef": ("sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",),
        "liberty": ("sky130_fd_sc_hdll/nldm", "*.lib.gz"),
        "gds": "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds",
    },
}
_MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
_SPINIT = "sky130A/libs.tech/combined/spinit"
_MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


class KitError(ValueError):
    pass


def _check_kit(kit):
    if kit not in _FILES:
        raise KitError(f"unknown kit {kit!r}, expected one of {', '.join(KITS)}")
    return _FILES[kit]


def library_name(kit):
    _check_kit(kit)
    return f"sky130_fd_sc_{kit}"


def full_name(kit, short):
    return f"{library_name(kit)}__{short}"


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit files cannot be found")
    return Path(root)


def _kit_file(relative):
    path = pdk_root() / relative
    if not path.is_file():
        raise KitError(f"{relative} not found under PDK_ROOT ({pdk_root()})")
    return path


def cdl_path(kit):
    return _kit_file(_check_kit(kit)["cdl"])


def spice_path(kit):
    relative = _check_kit(kit)["spice"]
    return None if relative is None else _kit_file(relative)


def lef_paths(kit):
    return [_kit_file(relative) for relative in _check_kit(kit)["lef"]]


def shipped_liberty(kit, corner_name):
    folder, pattern = _check_kit(kit)["liberty"]
    suffix = pattern.lstrip("*")
    return _kit_file(f"{folder}/{library_name(kit)}__{corner_name}{suffix}")


def gds_path(kit):
    return _kit_file(_check_kit(kit)["gds"])


def magicrc():
    return _kit_file(_MAGICRC)


def model_lib():
    return _kit_file(_MODEL_LIB)


def spinit():
    return _kit_file(_SPINIT)


def open_text(path):
    path = Path(path)
    if path.suffix == ".gz":
        return gzip.open(path, "rt", encoding="utf-8")
    return open(path, encoding="utf-8")


# header

@dataclass
class Header:
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple
    pulling_resistance_unit: str
    thresholds: dict
    slew_derate_from_library: float
    delay_model: str
    voltage_map: dict
    nom_process: float
    nom_voltage: float
    group: Group = field(repr=False)


_FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


def header_text(path):
    """Text of a Liberty file up to its first cell group."""
    chunks = []
    with open_text(path) as stream:
        while True:
            chunk = stream.read(1 << 16)
            if not chunk:
                break
            chunks.append(chunk)
            text = "".join(chunks)
            match = _FIRST_CELL.search(text)
            if match:
                return text[: match.start()]
    raise KitError(f"{path} holds no cell group")


def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def single(group, name, where, error=KitError):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise error(f"{where}: {name} is given {len(values)} times, expected once")
    return _plain(values[0])


def _string(group, name, source):
    value = single(group, name, source)
    if not isinstance(value, str) or not value:
        raise KitError(f"{source}: {name} is not a string")
    return value


def _number(group, name, source):
    value = single(group, name, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{source}: {name} is {value!r}, not a number")
    return float(value)


def parse_header(text, source):
    """Library header from the text of a Liberty file before its first cell."""
    try:
        group = parse_liberty(text.rstrip() + "\n}\n")
    except Exception as error:
        raise KitError(f"{source}: header does not parse ({error})") from error
    if group.group_name != "library" or not group.args:
        raise KitError(f"{source}: no library group")

    units = {name: _string(group, name, source) for name in UNITS}
    for name, text_value in units.items():
        try:
            unit_scale(text_value, UNITS[name])
        except KitError as error:
            raise KitError(f"{source}: {name} {error}") from error

    load_unit = single(group, "capacitive_load_unit", source)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"{source}: capacitive_load_unit is missing or garbled")
    load_value, load_name = load_unit[0], _plain(load_unit[1])
    if not isinstance(load_value, (int, float)) or not isinstance(load_name, str):
        raise KitError(f"{source}: capacitive_load_unit is garbled")

    voltage_map = {}
    for entry in group.get_attributes("voltage_map"):
        if len(entry) != 2 or not isinstance(entry[1], (int, float)):
            raise KitError(f"{source}: voltage_map entry {entry} is garbled")
        voltage_map[str(_plain(entry[0]))] = float(entry[1])
    for pin in POWER_PINS:
        if pin not in voltage_map:
            raise KitError(f"{source}: voltage_map has no {pin}")

    return Header(
        library=str(_plain(group.args[0])),
        capacitive_load_unit=(float(load_value), load_name),
        thresholds={name: _number(group, name, source) for name in THRESHOLDS},
        slew_derate_from_library=_number(group, "slew_derate_from_library", source),
        delay_model=_string(group, "delay_model", source),
        voltage_map=voltage_map,
        nom_process=_number(group, "nom_process", source),
        nom_voltage=_number(group, "nom_voltage", source),
        group=group,
        **units,
    )


def read_header(kit):
    path = shipped_liberty(kit, REFERENCE_CORNER)
    return parse_header(header_text(path), path.name)


_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
_UNIT = re.compile(r"^\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumkM]?)(s|V|A|W|ohm)\s*$")


def unit_scale(text, base=None):
    """Size in SI of a Liberty unit string, 1e-9 for 1nW."""
    match = _UNIT.match(text)
    if not match:
        raise KitError(f"unit {text!r} is not understood")
    number, prefix, unit = match.groups()
    if base is not None and unit != base:
        raise KitError(f"unit {text!r} is not in {base}")
    return float(number) * _PREFIXES[prefix]


# layout

@lru_cache(maxsize=None)
def _lef_text(path):
    with open(path, encoding="utf-8") as stream:
        return stream.read()


def cell_area(kit, full_cell_name):
    """Cell area in um^2 from the SIZE of the kit LEF macro."""
    macro = re.compile(
        rf"^MACRO\s+{re.escape(full_cell_name)}\s*$(.*?)^END\s+{re.escape(full_cell_name)}\s*$",
        re.MULTILINE | re.DOTALL,
    )
    for path in lef_paths(kit):
        match = macro.search(_lef_text(str(path)))
        if not match:
            continue
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
        if not size:
            raise KitError(f"LEF macro {full_cell_name} has no SIZE")
        return round(float(size.group(1)) * float(size.group(2)), 6)
    raise KitError(f"no LEF macro {full_cell_name} in the {kit} kit")


# shipped leakage

SHIPPED_CELLS = ("nand3_1", "nor3_1", "a21oi_2", "o21ai_1", "mux2i_1", "einvp_1",
                 "inv_1", "buf_1", "nand2_1", "nor2_1")
DUPLICATE_SUFFIX = "_ccsnoise"


@dataclass(frozen=True)
class ShippedFile:
    kit: str
    path: Path
    corner_name: str
    process: str
    vdd: float
    temp: float
    role: str
    note: str = ""


_CORNER_NAME = re.compile(r"^([a-z]{2})_(n[0-9]{2}|[0-9]{3})C_([0-9])v([0-9]{2})(_ccsnoise)?$")
_CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"()\s]+)"?[ \t]*\)[ \t]*\{', re.MULTILINE)
_LEAKAGE_GROUP = re.compile(r"^[ \t]*leakage_power[ \t]*\([ \t]*\)[ \t]*\{", re.MULTILINE)
_BRACE_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)
_LITERAL = re.compile(r"^(!?)([A-Za-z_][A-Za-z0-9_]*)$")


def _corner_of(kit, path):
    name = path.name
    prefix = f"{library_name(kit)}__"
    suffix = _check_kit(kit)["liberty"][1].lstrip("*")
    corner_name = name[len(prefix):-len(suffix)] if name.startswith(prefix) and name.endswith(suffix) else ""
    match = _CORNER_NAME.match(corner_name)
    if not match:
        raise KitError(f"{name}: file name does not give a corner as PROC_TEMPC_VvMM")
    process, degrees, volts, hundredths, _ = match.groups()
    temp = -float(degrees[1:]) if degrees.startswith("n") else float(degrees)
    return corner_name, process, float(f"{volts}.{hundredths}"), temp


def _cell_group(text, start, source, cell):
    depth = 0
    for token in _BRACE_TOKEN.finditer(text, text.index("{", start)):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                body = text[start:token.end()]
                break
    else:
        raise KitError(f"{source}: cell {cell} is not closed")

    # the parser only takes a whole library, so the cell is wrapped in one
    try:
        library = parse_liberty(f"library (shipped) {{\n{body}\n}}\n")
    except Exception as error:
        raise KitError(f"{source}: cell {cell} does not parse ({error})") from error
    return library.get_groups("cell")[0]


@dataclass(frozen=True)
class _ShippedText:
    cell_count: int
    leaky_cells: int
    groups: dict = field(repr=False)


@lru_cache(maxsize=None)
def _read_shipped(path, stamp, cells):
    source = Path(path).name
    with open_text(path) as stream:
        text = stream.read()

    starts = {}
    for match in _CELL_START.finditer(text):
        starts.setdefault(match.group(1), []).append(match.start())
    groups = {}
    for cell in cells:
        found = starts.get(cell, [])
        if len(found) > 1:
            raise KitError(f"{source}: cell {cell} is given {len(found)} times")
        groups[cell] = _cell_group(text, found[0], source, cell) if found else None

    ordered = sorted(start for found in starts.values() for start in found)
    leaky = {bisect.bisect(ordered, match.start()) for match in _LEAKAGE_GROUP.finditer(text)}
    return _ShippedText(len(ordered), len(leaky - {0}), groups)


def _shipped_text(kit, path, cells):
    # the kit's own cells are always read along, so that later calls for some of them find the file cached
    wanted = {*cells, *(full_name(kit, short) for short in SHIPPED_CELLS)}
    status = Path(path).stat()
    return _read_shipped(str(path), (status.st_mtime_ns, status.st_size), tuple(sorted(wanted)))


def _has_leakage(group):
    return bool(group.get_groups("leakage_power"))


@lru_cache(maxsize=None)
def _leakage_scale(path):
    path = Path(path)
    return unit_scale(parse_header(header_text(path), path.name).leakage_power_unit, "W")


def _input_pins(group, where):
    pins = set()
    for pin in group.get_groups("pin"):
        if _plain(single(pin, "direction", f"{where} pin {pin.args}")) == "input":
            pins.update(str(_plain(name)) for name in pin.args)
    return pins


def _state(when, inputs, where):
    levels = {}
    for literal in when.split("&"):
        match = _LITERAL.match(literal.strip())
        if not match:
            raise KitError(f"{where} when {when!r}: {literal!r} is not a literal, expected a product such as A&!B")
        low, pin = match.groups()
        if pin not in inputs:
            raise KitError(f"{where} when {when!r}: {pin} is not an input pin of the cell")
        if pin in levels:
            raise KitError(f"{where} when {when!r}: {pin} appears twice")
        levels[pin] = not low
    return frozenset(levels.items())


def _leakage_figure(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{where}: value {value!r} is not a number")
    return float(value)


def _wanted_groups(kit, path, cells):
    shipped = _shipped_text(kit, path, cells)
    if not shipped.leaky_cells:
        raise KitError(f"{path.name} holds no leakage data, no cell in it has a leakage_power group")
    for cell in cells:
        if shipped.groups[cell] is None:
            raise KitError(f"{path.name}: no cell {cell}")
        if not _has_leakage(shipped.groups[cell]):
            raise KitError(f"{path.name} holds no leakage data for {cell}, the cell has no leakage_power group")
    return shipped.groups


def _file_leakage(kit, path, cells):
    groups = _wanted_groups(kit, path, cells)
    scale = _leakage_scale(str(path))
    leakage = {}
    for cell in cells:
        where = f"{path.name}: {cell}"
        inputs = _input_pins(groups[cell], where)
        states = {}
        seen = {}
        for index, entry in enumerate(groups[cell].get_groups("leakage_power"), start=1):
            whens = entry.get_attributes("when")
            values = entry.get_attributes("value")
            if len(whens) != 1:
                raise KitError(f"{where}: leakage_power group {index} has {len(whens)} when attributes, expected one")
            when = _plain(whens[0])
            if not isinstance(when, str):
                raise KitError(f"{where}: leakage_power group {index} has when {when!r}, not a string")
            if len(values) != 1:
                raise KitError(f"{where} when {when!r}: {len(values)} values, expected one")
            state = _state(when, inputs, where)
            if state in seen:
                raise KitError(f"{where} when {when!r}: the state is given twice (first as {seen[state]!r})")
            seen[state] = when
            states[when] = _leakage_figure(_plain(values[0]), f"{where} when {when!r}") * scale
        leakage[cell] = states
    return leakage


def _file_cell_leakage(kit, path, cells):
    groups = _wanted_groups(kit, path, cells)
    scale = _leakage_scale(str(path))
    return {
        cell: _leakage_figure(single(groups[cell], "cell_leakage_power", f"{path.name}: {cell}"),
                              f"{path.name}: {cell} cell_leakage_power") * scale
        for cell in cells
    }


def shipped_leakage(kit, corner_name, cells):
    """Shipped leakage_power of each cell in W, keyed by its when string as written."""
    return _file_leakage(kit, shipped_liberty(kit, corner_name), list(cells))


def shipped_cell_leakage(kit, corner_name, cells):
    """Shipped cell_leakage_power of each cell in W."""
    return _file_cell_leakage(kit, shipped_liberty(kit, corner_name), list(cells))


def _compare_copy(path, original, copy, first):
    for cell in copy:
        for when in sorted(set(copy[cell]) | set(first[cell])):
            if when not in copy[cell] or when not in first[cell]:
                lacking = path.name if when not in copy[cell] else original.name
                raise KitError(f"{path.name}: {cell} when {when!r} is missing from {lacking}")
            if not math.isclose(copy[cell][when], first[cell][when], rel_tol=1e-12, abs_tol=0.0):
                raise KitError(f"{path.name}: {cell} when {when!r} is {copy[cell][when]:.6e} W, "
                               f"but {first[cell][when]:.6e} W in {original.name}")


def _check_duplicate(kit, path, original, cells):
    _compare_copy(path, original, _file_leakage(kit, path, cells), _file_leakage(kit, original, cells))

    # cell_leakage_power goes through the same comparison under its own name in place of a when
    totals = [{cell: {"cell_leakage_power": value} for cell, value in _file_cell_leakage(kit, source, cells).items()}
              for source in (path, original)]
    _compare_copy(path, original, *totals)


def shipped_files(kit):
    """Every shipped Liberty file of the kit in name order, with its role."""
    folder, pattern = _check_kit(kit)["liberty"]
    directory = pdk_root() / folder
    paths = sorted(directory.glob(pattern), key=lambda path: path.name)
    if not paths:
        raise KitError(f"no {pattern} files in {folder} under PDK_ROOT ({pdk_root()})")
    by_corner = {_corner_of(kit, path)[0]: path for path in paths}
    cells = [full_name(kit, short) for short in SHIPPED_CELLS]

    files = []
    for path in paths:
        corner_name, process, vdd, temp = _corner_of(kit, path)
        shipped = _shipped_text(kit, path, cells)
        lacking = [cell for cell in cells if shipped.groups[cell] is not None and not _has_leakage(shipped.groups[cell])]
        if corner_name.endswith(DUPLICATE_SUFFIX):
            repeated = corner_name[:-len(DUPLICATE_SUFFIX)]
            if repeated not in by_corner:
                raise KitError(f"{path.name}: the corner it repeats, {repeated}, is not shipped")
            _check_duplicate(kit, path, by_corner[repeated], cells)
            role, note = "duplicate", f"repeats {repeated}, with equal leakage for the {len(cells)} cells read"
        elif not shipped.leaky_cells:
            role, note = "no leakage", "no leakage_power group in any cell"
        elif len(lacking) == len(cells):
            role = "no leakage"
            note = (f"none of the {len(cells)} cells read has a leakage_power group, "
                    f"{shipped.leaky_cells} of its {shipped.cell_count} cells have one")
        else:
            role, note = "proof", ""
            if lacking:
                note = f"no leakage_power group for {', '.join(lacking)}"
        files.append(ShippedFile(kit, path, corner_name, process, vdd, temp, role, note))
    return files


def proof_corners(kit):
    return [entry for entry in shipped_files(kit) if entry.role == "proof"]


def shipped_capacitance(kit, corner_name, cells):
    """rise_capacitance and fall_capacitance of every input pin of each cell in a shipped file, in F."""
    path = shipped_liberty(kit, corner_name)
    groups = _shipped_text(kit, path, list(cells)).groups
    value, name = parse_header(header_text(path), path.name).capacitive_load_unit
    prefix = {"ff": 1e-15, "pf": 1e-12}.get(str(name).lower())
    if prefix is None:
        raise KitError(f"{path.name}: capacitive_load_unit {name!r} is not understood")
    found = {}
    for cell in cells:
        if groups[cell] is None:
            raise KitError(f"{path.name}: no cell {cell}")
        where = f"{path.name}: {cell}"
        pins = {}
        for pin in groups[cell].get_groups("pin"):
            if _plain(single(pin, "direction", f"{where} pin {pin.args}")) != "input":
                continue
            edges = {edge: _leakage_figure(_plain(single(pin, f"{edge}_capacitance", f"{where} pin {pin.args}")),
                                           f"{where} pin {pin.args} {edge}_capacitance") * value * prefix
                     for edge in ("rise", "fall")}
            for pin_name in pin.args:
                pins[str(_plain(pin_name))] = edges
        if not pins:
            raise KitError(f"{where}: no input pin")
        found[cell] = pins
    return found


# shipped disable tables

# tables of each disable timing_type, since hd writes both edges in one group and hdll one group per edge
_DISABLE_TYPES = {
    "three_state_disable": ("cell_rise", "cell_fall"),
    "three_state_disable_rise": ("cell_rise",),
    "three_state_disable_fall": ("cell_fall",),
}
_DISABLE_EDGES = {"cell_rise": "rise", "cell_fall": "fall"}
_TABLE_AXES = ("input_net_transition", "total_output_net_capacitance")


def table_numbers(entries, where):
    numbers = []
    for entry in entries:
        for item in str(_plain(entry)).split(","):
            try:
                number = float(item)
            except ValueError:
                raise KitError(f"{where}: {item.strip()!r} is not a number") from None
            if not math.isfinite(number):
                raise KitError(f"{where}: {item.strip()!r} is not a finite number")
            numbers.append(number)
    return numbers


def one_list(group, name, where):
    entries = group.get_attributes(name)
    if len(entries) != 1:
        raise KitError(f"{where}: {name} is given {len(entries)} times, expected once")
    return entries[0] if isinstance(entries[0], list) else [entries[0]]


def _axis(group, name, where):
    values = table_numbers(one_list(group, name, where), f"{where} {name}")
    if not values or any(low >= high for low, high in zip(values, values[1:])):
        raise KitError(f"{where}: {name} does not rise strictly")
    return values


def _disable_table(table, templates, where, seconds, farads):
    if len(table.args) != 1 or str(_plain(table.args[0])) not in templates:
        raise KitError(f"{where}: table template {table.args} is not in the header")
    template = templates[str(_plain(table.args[0]))]
    axes = tuple(str(_plain(single(template, f"variable_{k}", f"{where} template"))) for k in (1, 2))
    if axes != _TABLE_AXES:
        raise KitError(f"{where}: template axes are {axes}, expected {_TABLE_AXES}")

    slews, loads = _axis(table, "index_1", where), _axis(table, "index_2", where)
    rows = one_list(table, "values", where)
    if len(rows) != len(slews):
        raise KitError(f"{where}: {len(rows)} rows of values for {len(slews)} slews")
    values = []
    for number, row in enumerate(rows, start=1):
        row_values = table_numbers([row], f"{where} values row {number}")
        if len(row_values) != len(loads):
            raise KitError(f"{where}: values row {number} holds {len(row_values)} entries for {len(loads)} loads")
        values.append([value * seconds for value in row_values])
    return [slew * seconds for slew in slews], [load * farads for load in loads], values


def shipped_disable(kit_name, corner_name, cell):
    """The three_state_disable delay tables of one cell in a shipped file, as
    {"rise": (slews in s, loads in F, delays in s), "fall": ...}, with delays by slew then load.

    rise is cell_rise (0 to Z) and fall is cell_fall (1 to Z)."""
    path = shipped_liberty(kit_name, corner_name)
    header = parse_header(header_text(path), path.name)
    seconds = unit_scale(header.time_unit, "s")
    load_value, load_name = header.capacitive_load_unit
    prefix = {"ff": 1e-15, "pf": 1e-12}.get(str(load_name).lower())
    if prefix is None:
        raise KitError(f"{path.name}: capacitive_load_unit {load_name!r} is not understood")
    templates = {str(_plain(group.args[0])): group for group in header.group.get_groups("lu_table_template")
                 if len(group.args) == 1}

    group = _shipped_text(kit_name, path, [cell]).groups[cell]
    if group is None:
        raise KitError(f"{path.name}: no cell {cell}")
    found = {}
    for pin in group.get_groups("pin"):
        for timing_group in pin.get_groups("timing"):
            kind = timing_group.get_attributes("timing_type")
            kind = str(_plain(kind[0])) if len(kind) == 1 else None
            if kind not in _DISABLE_TYPES:
                continue
            for table_name in _DISABLE_TYPES[kind]:
                where = f"{path.name}: {cell} pin {pin.args} {kind} {table_name}"
                tables = timing_group.get_groups(table_name)
                if len(tables) != 1:
                    raise KitError(f"{where}: given {len(tables)} times, expected once")
                edge = _DISABLE_EDGES[table_name]
                if edge in found:
                    raise KitError(f"{where}: a second {edge} disable table")
                found[edge] = _disable_table(tables[0], templates, where, seconds, load_value * prefix)
    for edge in ("rise", "fall"):
        if edge not in found:
            raise KitError(f"{path.name}: {cell} has no three_state_disable {edge} table")
    return found


# twins

@lru_cache(maxsize=None)
def _subcircuits(path, stamp):
    with open_text(path) as stream:
        return frozenset(re.findall(r"^\s*\.subckt\s+(\S+)", stream.read(), re.IGNORECASE | re.MULTILINE))


def cdl_cells(kit_name):
    path = cdl_path(kit_name)
    status = path.stat()
    return _subcircuits(str(path), (status.st_mtime_ns, status.st_size))


@dataclass(frozen=True)
class Twin:
    kit: str
    cell: str
    present: bool
    other: str
    twin: str | None


def twins(cells, kits=KITS):
    """Each short cell name of each kit with its twin, the same short name in every other kit's CDL."""
    found = {kit_name: cdl_cells(kit_name) for kit_name in kits}
    rows = []
    for kit_name in kits:
        for other in kits:
            if other == kit_name:
                continue
            for cell in cells:
                twin = full_name(other, cell)
                rows.append(Twin(kit_name, cell, full_name(kit_name, cell) in found[kit_name], other,
                                 twin if twin in found[other] else None))
    return rows


def twin_table(rows):
    """Markdown table of the twin rows, followed by a sentence naming every missing twin."""
    lines = ["| kit | cell | in its kit | twin kit | twin |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.kit} | {row.cell} | {'yes' if row.present else 'no'} | {row.other} | "
                     f"{row.twin or 'missing'} |")
    missing = [f"{row.kit} {row.cell} (no {full_name(row.other, row.cell)} in the {row.other} CDL)"
               for row in rows if row.twin is None]
    lines.append("")
    lines.append("Missing twins: " + ", ".join(missing) + "." if missing else "Every cell has its twin.")
    return "\n".join(lines) + "\n"
