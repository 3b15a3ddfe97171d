import gzip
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
