import math
import os
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from ogleak.kit import POWER_PINS

MODEL_MAP = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt"}
DIRECTIONS = ("I", "O", "B")

_SUFFIXES = (("meg", 6), ("t", 12), ("g", 9), ("k", 3), ("m", -3), ("u", -6), ("n", -9),
             ("p", -12), ("f", -15), ("a", -18))
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
_VALUES = ("w", "l", "m", "sa", "sb", "sd", "ad", "as", "pd", "ps")
_POSITIVE = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    m: int
    sa: float | None
    sb: float | None
    sd: float | None
    line: int
    ad: float | None = None
    as_: float | None = None
    pd: float | None = None
    ps: float | None = None

    @property
    def polarity(self):
        kind = self.model.removeprefix("sky130_fd_pr__")
        if kind.startswith("nfet"):
            return "n"
        if kind.startswith("pfet"):
            return "p"
        raise ValueError(f"{self.name}: model {self.model} is neither nfet nor pfet")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    directions: dict[str, str]
    devices: tuple[Device, ...]
    source: str

    @property
    def short(self):
        return self.name.split("__", 1)[-1]

    @property
    def inputs(self):
        return tuple(port for port in self.ports
                     if self.directions[port] == "I" and port not in POWER_PINS)

    @property
    def outputs(self):
        return tuple(port for port in self.ports
                     if self.directions[port] == "O" and port not in POWER_PINS)

    @property
    def internal_nodes(self):
        nodes = {node for device in self.devices
                 for node in (device.drain, device.gate, device.source, device.bulk)}
        return tuple(sorted(nodes - set(self.ports)))


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]


@dataclass(frozen=True)
class View:
    element: str
    models: dict
    parameters: frozenset
    required: tuple = ("w", "l")
    suffixes: bool = False

    # a strict view also refuses statements outside the subcircuits
    strict: bool = False


# views

_FULL_MODELS = {model: model for model in MODEL_MAP.values()}

# topography, area and perim are LVS parameters that the kit device subcircuits never read, so they are dropped
CDL = View("M", MODEL_MAP, frozenset({"w", "l", "m", "mult", "sa", "sb", "sd", "topography", "area", "perim"}))

KIT_SPICE = View("X", _FULL_MODELS, frozenset({"w", "l", "m"}), suffixes=True)

# mult is allowed because the kit device subcircuits take it, as a mismatch parameter and not as a
# multiplier, so a device written with mult= alone counts once, as ngspice simulates it
WRITTEN = View("X", _FULL_MODELS, frozenset({"w", "l", "m", "mult", "sa", "sb", "sd", "ad", "as", "pd", "ps"}))


# statements

@dataclass
class _Subckt:
    name: str
    line: int
    statements: list
    pininfo: list
    error: tuple | None = None


@dataclass
class _Netlist:
    subckts: dict
    stray: list


def _split(lines):
    subckts = {}
    stray = []
    current = None
    joinable = False

    def fail(subckt, number, message):
        if subckt.error is None:
            subckt.error = (number, message)

    for number, raw in enumerate(lines, start=1):
        text = raw.strip()
        keyword = text.split()[0].lower() if text else ""

        if keyword == ".subckt":
            if current is not None:
                fail(current, number, f"subcircuit opened before the .ends of {current.name}")
            words = text.split()
            name = words[1] if len(words) > 1 else ""
            current = _Subckt(name, number, [[number, text]], [])
            if name in subckts:
                fail(subckts[name], number, f"{name} is defined again at line {number}")
            else:
                subckts[name] = current
            joinable = True
            continue

        if current is None:
            if keyword == ".ends":
                stray.append((number, ".ends without .subckt"))
            elif text and not text.startswith("*") and keyword != ".end":
                stray.append((number, f"{text.split()[0]} stands outside a subcircuit"))
            continue

        if keyword == ".ends":
            current = None
        elif text.startswith("+"):
            if joinable:
                current.statements[-1][1] += " " + text[1:].strip()
            else:
                fail(current, number, "continuation line has no statement to join")
        elif keyword == "*.pininfo":
            current.pininfo.append((number, text))
            joinable = False
        elif not text or text.startswith("*"):
            joinable = False
        else:
            current.statements.append([number, text])
            joinable = True

    if current is not None:
        fail(current, len(lines), f"no .ends for {current.name}")
    return _Netlist(subckts, stray)


# a split file is reused while its text is unchanged, not its mtime, which a rewrite within one clock
# tick leaves as it was
_parsed = {}


def _parse_file(path, cell_name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{cell_name}: {path} cannot be read ({error.strerror})") from None
    key = str(path.resolve())
    if key not in _parsed or _parsed[key][0] != text:
        _parsed[key] = (text, _split(text.splitlines()))
    return _parsed[key][1]


def _find(parsed, cell_name, source, view):
    if view.strict and parsed.stray:
        number, message = parsed.stray[0]
        raise NetlistError(f"{cell_name}: {source}:{number}: {message}")
    subckt = parsed.subckts.get(cell_name)
    if subckt is None:
        raise NetlistError(f"{cell_name}: subcircuit not found in {source}")
    if subckt.error is not None:
        number, message = subckt.error
        raise NetlistError(f"{cell_name}: {source}:{number}: {message}")
    return subckt


def _words(text):
    return re.sub(r"\s*=\s*", "=", text).split()


def _ports(subckt):
    return tuple(_words(subckt.statements[0][1])[2:])


# devices

def _number(text, suffixes):
    match = _NUMBER.match(text)
    if match is None:
        return None
    mantissa, suffix = match.groups()
    value = Decimal(mantissa)
    if suffix:
        if not suffixes:
            return None
        exponents = [exponent for prefix, exponent in _SUFFIXES if suffix.lower().startswith(prefix)]
        if not exponents:
            return None
        value = value.scaleb(exponents[0])
    value = float(value)
    return value if math.isfinite(value) else None


def _device(where, number, text, view):
    words = _words(text)
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    parameters = {}
    for word in words[len(positional):]:
        if "=" not in word:
            raise NetlistError(f"{where}: {word!r} follows the parameters of {words[0]}")
        key, value = word.split("=", 1)
        if key.lower() in parameters:
            raise NetlistError(f"{where}: {key} is given twice on {words[0]}")
        parameters[key.lower()] = value

    if len(positional) < 6:
        raise NetlistError(f"{where}: {words[0]} has too few nodes ({max(len(positional) - 2, 0)} of 4)")
    if len(positional) > 6:
        raise NetlistError(f"{where}: {words[0]} has too many nodes ({len(positional) - 2} of 4)")
    name, drain, gate, source, bulk, model = positional
    if model not in view.models:
        raise NetlistError(f"{where}: {name} uses unknown model {model}")
    unknown = [key for key in parameters if key not in view.parameters]
    if unknown:
        raise NetlistError(f"{where}: {name} has unknown parameter {' '.join(unknown)}")
    missing = [key for key in view.required if key not in parameters]
    if missing:
        raise NetlistError(f"{where}: {name} has no {' '.join(missing)}")

    values = {}
    for key in _VALUES:
        if key not in parameters:
            continue
        values[key] = _number(parameters[key], view.suffixes)
        if values[key] is None:
            raise NetlistError(f"{where}: {name} has {key}={parameters[key]}, which does not parse")
        if key in _POSITIVE and values[key] <= 0:
            raise NetlistError(f"{where}: {name} has {key}={parameters[key]}, which must be positive")
    multiplier = values.get("m", 1.0)
    if multiplier < 1 or multiplier != int(multiplier):
        raise NetlistError(f"{where}: {name} has m={parameters['m']}, which must be a whole number from 1")

    device = Device(name, drain, gate, source, bulk, view.models[model], values["w"], values["l"],
                    int(multiplier), values.get("sa"), values.get("sb"), values.get("sd"), number,
                    values.get("ad"), values.get("as"), values.get("pd"), values.get("ps"))
    return device, parameters


def _devices(subckt, cell_name, source, view):
    found = []
    seen = set()
    for number, text in subckt.statements[1:]:
        where = f"{cell_name}: {source}:{number}"
        if text[0].upper() != view.element:
            raise NetlistError(f"{where}: {text.split()[0]} is not a transistor")
        device, parameters = _device(where, number, text, view)
        if device.name in seen:
            raise NetlistError(f"{where}: device {device.name} appears twice")
        seen.add(device.name)
        found.append((device, parameters))
    if not found:
        raise NetlistError(f"{cell_name}: {source}:{subckt.line}: the subcircuit holds no transistors")
    return found


def read_file(path, cell_name, view):
    subckt = _find(_parse_file(path, cell_name), cell_name, path, view)
    devices = _devices(subckt, cell_name, path, view)
    return Subcircuit(cell_name, _ports(subckt), tuple(device for device, _ in devices))


def read_text(text, cell_name, view, source="written netlist"):
    subckt = _find(_split(text.splitlines()), cell_name, source, view)
    devices = _devices(subckt, cell_name, source, view)
    return Subcircuit(cell_name, _ports(subckt), tuple(device for device, _ in devices))


# CDL

def read_cdl(path, cell_name):
    subckt = _find(_parse_file(path, cell_name), cell_name, path, CDL)
    ports = _ports(subckt)
    where = f"{cell_name}: {path}"

    directions = {}
    for number, text in subckt.pininfo:
        for word in text.split()[1:]:
            port, _, direction = word.rpartition(":")
            if port not in ports or direction not in DIRECTIONS:
                raise NetlistError(f"{where}:{number}: *.PININFO entry {word} is not a port with I, O or B")
            directions[port] = direction
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"{where}:{subckt.line}: no *.PININFO direction for {' '.join(missing)}")

    devices = []
    for device, parameters in _devices(subckt, cell_name, path, CDL):
        # mult is dropped because the kit device subcircuits read it as a mismatch parameter
        if "mult" in parameters and _number(parameters["mult"], False) != 1:
            raise NetlistError(f"{where}:{device.line}: {device.name} has mult={parameters['mult']}, "
                               "and only mult=1 can be dropped")
        devices.append(device)
    return Cell(cell_name, ports, directions, tuple(devices), str(path))


# written netlist

def _shown_source(source):
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + Path(source).resolve().relative_to(Path(root).resolve()).as_posix()
        except ValueError:
            pass
    return str(source)


def _junction_words(cell, device, junctions):
    junction = junctions.get(device.name)
    if junction is None:
        raise NetlistError(f"{cell.name}: device {device.name} has no junction areas")
    values = {"ad": junction.ad, "as": junction.as_, "pd": junction.pd, "ps": junction.ps}
    for key, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NetlistError(f"{cell.name}: device {device.name} has {key}={value!r}, which must be positive")
    return [f"{key}={value:.6g}" for key, value in values.items()]


def spice_text(cell, junctions=None):
    source = _shown_source(cell.source)
    if junctions is not None:
        unknown = sorted(set(junctions) - {device.name for device in cell.devices})
        if unknown:
            raise NetlistError(f"{cell.name}: junction areas given for unknown device {unknown[0]}")
        source += ", junction areas from the kit layout"
    lines = [f"* generated by ogleak from {source}",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        words = ["X" + device.name[1:], device.drain, device.gate, device.source, device.bulk,
                 device.model, f"w={device.w!r}", f"l={device.l!r}", f"m={device.m}"]
        for key in ("sa", "sb", "sd"):
            if getattr(device, key) is not None:
                words.append(f"{key}={getattr(device, key)!r}")
        if junctions is not None:
            words += _junction_words(cell, device, junctions)
        lines.append(" ".join(words))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_spice(cell, path, junctions=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice_text(cell) if junctions is None else spice_text(cell, junctions))
