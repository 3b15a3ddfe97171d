import hashlib
import itertools
import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ogleak import kit, netlist

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
PARAMETERS = ("w", "l", "m", "ad", "as", "pd", "ps")

# sizes closer than this (um) are equal, well below the 5 nm layout grid
SIZE_TOLERANCE = 1e-4

# search gives up past this many complete matchings of one cell
MAX_MATCHINGS = 10000

# Magic runs without a console, so a stalled session is stopped after this many seconds
MAGIC_TIMEOUT = 600

_HEADER = """\
gds read {{{gds}}}
"""
_BLOCK = """\
if {{[cellname list exists {cell}] == 0}} {{
    puts "ogleak missing {cell}"
}} else {{
    load {cell}
    select top cell
    extract all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice scale off
    ext2spice -o {cell}.spice
    puts "ogleak extracted {cell}"
}}
"""
_FOOTER = """\
quit -noprompt
"""


TECHNOLOGY_FILES = ("sky130A.tech", "sky130A.tcl")


class JunctionError(Exception):
    pass


@dataclass(frozen=True)
class Junction:
    ad: float
    as_: float
    pd: float
    ps: float


# extracted netlist

EXTRACTED = netlist.View("X", {model: model for model in MODELS}, frozenset(PARAMETERS),
                         required=("w", "l", "ad", "as", "pd", "ps"), strict=True)


def read_extracted(path, cell_name):
    try:
        return list(netlist.read_file(path, cell_name, EXTRACTED).devices)
    except netlist.NetlistError as error:
        raise JunctionError(str(error)) from None


# Magic

def _digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for chunk in iter(lambda: stream.read(1 << 20), b""):
            digest.update(chunk)
    return digest.hexdigest()


def magic_version():
    try:
        result = subprocess.run(["magic", "--version"], capture_output=True, text=True, timeout=60, check=False)
    except FileNotFoundError:
        raise JunctionError("magic is not on PATH, so junction areas cannot be extracted") from None
    lines = result.stdout.strip().splitlines()
    if result.returncode != 0 or not lines:
        raise JunctionError(f"magic --version failed ({result.returncode}): {result.stderr.strip()[:200]!r}")
    return lines[0].strip()


def _full_names(kit_name, cell_names):
    library = kit.library_name(kit_name)
    names = []
    for name in cell_names:
        if "__" not in name:
            name = kit.full_name(kit_name, name)
        if not name.startswith(library + "__"):
            raise JunctionError(f"{kit_name}: cell {name} is not in {library}")
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise JunctionError(f"{kit_name}: cell name {name!r} cannot be passed to Magic")
        names.append(name)
    return list(dict.fromkeys(names))


def _stamp(cell, common, folder):
    return dict(common, script=common["script"] + _BLOCK.format(cell=cell),
                spice=_digest(folder / f"{cell}.spice"))


def extract(kit_name, cell_names, folder):
    folder = Path(folder)
    names = _full_names(kit_name, cell_names)
    library = kit.library_name(kit_name)
    gds = kit.gds_path(kit_name)
    magicrc = kit.magicrc()
    header = _HEADER.format(gds=gds)
    common = {
        "gds": {"name": gds.name, "size": gds.stat().st_size, "sha256": _digest(gds)},
        "magicrc": {"name": magicrc.name, "sha256": _digest(magicrc)},
        "technology": {name: _digest(magicrc.parent / name) for name in TECHNOLOGY_FILES},
        "magic": magic_version(),
        "script": header,
    }

    # reuse what an identical setup extracted before
    folder.mkdir(parents=True, exist_ok=True)
    stale = []
    for name in names:
        stamp_path = folder / f"{name}.stamp"
        spice_path = folder / f"{name}.spice"
        try:
            recorded = json.loads(stamp_path.read_text())
            if spice_path.is_file() and recorded == _stamp(name, common, folder):
                continue
        except (OSError, ValueError):
            pass
        stale.append(name)

    if stale:
        for name in stale:
            (folder / f"{name}.stamp").unlink(missing_ok=True)
            (folder / f"{name}.spice").unlink(missing_ok=True)
        script = header + "".join(_BLOCK.format(cell=name) for name in stale) + _FOOTER
        script_path = folder / f"extract_{library}.tcl"
        log_path = folder / f"magic_{library}.log"
        script_path.write_text(script)
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script_path.name]
        try:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                    text=True, timeout=MAGIC_TIMEOUT, check=False)
        except FileNotFoundError:
            raise JunctionError("magic is not on PATH, so junction areas cannot be extracted") from None
        except subprocess.TimeoutExpired as error:
            log_path.write_text(str(error.stdout or "") + str(error.stderr or ""))
            raise JunctionError(f"{kit_name}: Magic did not finish within {MAGIC_TIMEOUT} s "
                                f"extracting {' '.join(stale)}, see {log_path}") from None
        log = result.stdout + result.stderr
        log_path.write_text(log)
        if result.returncode != 0:
            raise JunctionError(f"{kit_name}: Magic exited with {result.returncode} extracting "
                                f"{' '.join(stale)}, see {log_path}")
        done = set(re.findall(r"^ogleak extracted (\S+)\s*$", log, re.M))
        missing = set(re.findall(r"^ogleak missing (\S+)\s*$", log, re.M))
        for name in stale:
            if name in missing:
                raise JunctionError(f"{kit_name}: cell {name} is not in {gds.name}")
            if name not in done or not (folder / f"{name}.spice").is_file():
                raise JunctionError(f"{kit_name}: Magic wrote no extraction of {name}, see {log_path}")

    extracted = {name: read_extracted(folder / f"{name}.spice", name) for name in names}
    for name in stale:
        (folder / f"{name}.stamp").write_text(json.dumps(_stamp(name, common, folder), indent=1) + "\n")
    return extracted


# matching

def _same_size(first, second):
    return abs(first - second) <= SIZE_TOLERANCE


def _compatible(cdl_net, extracted_net, ports):
    if cdl_net in ports or extracted_net in ports:
        return cdl_net == extracted_net
    return True


def _orientations(device, extracted, ports):
    if extracted.model != device.model or not _same_size(extracted.w, device.w) \
            or not _same_size(extracted.l, device.l) or not _compatible(device.gate, extracted.gate, ports):
        return ()
    found = []
    for swapped in (False, True):
        drain, source = (extracted.source, extracted.drain) if swapped else (extracted.drain, extracted.source)
        if _compatible(device.drain, drain, ports) and _compatible(device.source, source, ports):
            found.append(swapped)
    return tuple(found)


def _nets(device, extracted, swapped):
    drain, source = (extracted.source, extracted.drain) if swapped else (extracted.drain, extracted.source)
    return ((device.gate, extracted.gate), (device.drain, drain), (device.source, source))


def _bind(mapping, pairs, ports):
    # split fingers of one multiplied device may map two extracted nets onto one CDL net
    added = {}
    for cdl_net, extracted_net in pairs:
        if extracted_net in ports:
            continue
        known = mapping.get(extracted_net, added.get(extracted_net))
        if known is None:
            added[extracted_net] = cdl_net
        elif known != cdl_net:
            return None
    return added


def _junction(device, fingers):
    count = sum(extracted.m for extracted, _ in fingers)

    def mean(drain_key, source_key):
        return math.fsum(getattr(extracted, source_key if swapped else drain_key) * extracted.m
                         for extracted, swapped in fingers) / count

    return Junction(mean("ad", "as_"), mean("as_", "ad"), mean("pd", "ps"), mean("ps", "pd"))


def assign(cell, extracted_devices):
    ports = frozenset(cell.ports)
    extracted_devices = list(extracted_devices)
    options = {device.name: [_orientations(device, extracted, ports) for extracted in extracted_devices]
               for device in cell.devices}

    # every device on both sides needs a partner of its own model, size and ports
    for device in cell.devices:
        if not any(options[device.name]):
            raise JunctionError(f"{cell.name}: device {device.name} matches no extracted device")
    for index, extracted in enumerate(extracted_devices):
        if not any(options[device.name][index] for device in cell.devices):
            raise JunctionError(f"{cell.name}: extracted device {extracted.name} matches no CDL device")
    wanted = sum(device.m for device in cell.devices)
    found = sum(extracted.m for extracted in extracted_devices)
    if wanted != found:
        raise JunctionError(f"{cell.name}: the CDL counts {wanted} transistors and the extraction {found}")

    groups = {}
    for device in cell.devices:
        candidates = [index for index, found in enumerate(options[device.name]) if found]
        groups[device.name] = [group for size in range(1, device.m + 1)
                               for group in itertools.combinations(candidates, size)
                               if sum(extracted_devices[index].m for index in group) == device.m]
        if not groups[device.name]:
            raise JunctionError(f"{cell.name}: device {device.name} (m={device.m}) matches no set of "
                                f"extracted devices with that multiplier")
    order = sorted(cell.devices, key=lambda device: (len(groups[device.name]),
                                                     -sum(net in ports for net in (device.drain, device.source))))

    # depth-first over every complete matching, keeping each distinct result
    results = {}
    count = 0
    deepest = [0]

    def search(position, used, mapping, chosen):
        nonlocal count
        if position == len(order):
            count += 1
            if count > MAX_MATCHINGS:
                raise JunctionError(f"{cell.name}: more than {MAX_MATCHINGS} ways to match the extraction")
            result = tuple((device.name, _junction(device, fingers)) for device, fingers in chosen)
            results.setdefault(result, chosen)
            return True
        device = order[position]
        placed = False
        for group in groups[device.name]:
            if used.intersection(group):
                continue
            for turns in itertools.product(*(options[device.name][index] for index in group)):
                pairs = [pair for index, swapped in zip(group, turns)
                         for pair in _nets(device, extracted_devices[index], swapped)]
                added = _bind(mapping, pairs, ports)
                if added is None:
                    continue
                fingers = [(extracted_devices[index], swapped) for index, swapped in zip(group, turns)]
                if search(position + 1, used | set(group), {**mapping, **added}, chosen + [(device, fingers)]):
                    placed = True
        if not placed:
            deepest[0] = max(deepest[0], position)
        return placed

    if not search(0, frozenset(), {}, []):
        stuck = order[deepest[0]]
        raise JunctionError(f"{cell.name}: device {stuck.name} matches no extracted device "
                            f"consistently with the other devices")

    if len(results) > 1:
        differing = sorted({name for result in results for name, junction in result
                            if any(dict(other)[name] != junction for other in results)})
        raise JunctionError(f"{cell.name}: device {', '.join(differing)} matches extracted devices in "
                            f"more than one way with different junctions")

    (result,) = results
    junctions = {}
    for name, junction in result:
        values = (junction.ad, junction.as_, junction.pd, junction.ps)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise JunctionError(f"{cell.name}: device {name} has junction {junction}, which must be positive")
        junctions[name] = junction
    return {device.name: junctions[device.name] for device in cell.devices}


def junctions(kit_name, cells, folder):
    extracted = extract(kit_name, [cell.name for cell in cells], folder)
    return {cell.name: assign(cell, extracted[cell.name]) for cell in cells}
