import argparse
import datetime
import json
import math
import multiprocessing
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ogleak import __version__, checks, corners, flow, junctions, kit, logic, measure, netlist, spice

CELLS = ("inv_1", "buf_1", "nand2_1", "nor2_1", "nand3_1", "nor3_1", "a21oi_2", "o21ai_1", "mux2i_1")
FOLDER = Path("build/study")
MOST_WORKERS = 3

NGSPICE_MODELS = "sky130A/libs.tech/ngspice"
BINNED_LIBRARY = "sky130.lib.spice"
LEAK_CORNERS = {"leak": "corners/leak.spice", "tt_leak": "corners/tt/leak.spice"}

# the tt section of the binned library includes these beside its transistor corner
RC_FILES = ("r+c/res_typical__cap_typical.spice", "r+c/res_typical__cap_typical__lin.spice")

PER_CELL_CORNERS = ("tt_025C_1v80", "ff_100C_1v95", "ss_100C_1v60", "tt_100C_1v80")

RATIO_PAIRS = (
    ("ss_100C_1v60", "tt_100C_1v80"),
    ("ss_100C_1v40", "tt_100C_1v80"),
    ("ss_100C_1v60", "ss_100C_1v40"),
    ("tt_100C_1v80", "tt_025C_1v80"),
    ("ff_100C_1v95", "tt_100C_1v80"),
)

# states in which every transistor of one polarity is off with the full supply across it, in parallel
OFF_STATES = (
    ("inv_1", "A", "p"),
    ("nand2_1", "A&B", "p"),
    ("nand3_1", "A&B&C", "p"),
    ("inv_1", "!A", "n"),
    ("nor2_1", "!A&!B", "n"),
    ("nor3_1", "!A&!B&!C", "n"),
)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    models: str
    netlist: str
    processes: tuple = corners.PROCESSES


VARIANTS = (
    Variant("combined", "combined", "areas"),
    Variant("binned", "binned", "areas"),
    Variant("leak", "leak", "areas", ("ss", "ff")),
    Variant("tt_leak", "tt_leak", "areas", ("tt",)),
    Variant("no-areas", "combined", "plain"),
    Variant("view", "combined", "view"),
    Variant("view-areas", "combined", "view-areas"),
)
BY_NAME = {variant.name: variant for variant in VARIANTS}

MODEL_TEXT = {
    "combined": "combined models (libs.tech/combined/sky130.lib.spice), section of the corner's process",
    "binned": "binned models (libs.tech/ngspice/sky130.lib.spice), section of the corner's process",
    "leak": "leakage corner (libs.tech/ngspice/corners/leak.spice)",
    "tt_leak": "typical leakage corner (libs.tech/ngspice/corners/tt/leak.spice)",
}
NETLIST_TEXT = {
    "areas": "CDL with junction areas from the kit layout",
    "plain": "CDL without junction areas",
    "view": "kit SPICE view, which has neither sa, sb, sd nor junction areas",
    "view-areas": "kit SPICE view with junction areas from the kit layout",
}

# the leakage corners together, each at the processes it is run at, for ratios across processes
LEAKAGE_LABEL = "leak+tt_leak"
LEAKAGE_VARIANTS = ("leak", "tt_leak")


def say(text):
    print(text, flush=True)


# shipped and written figures

def state_ratios(numerator, denominator, where):
    """Ratio of each state's figure to the figure of the same state on the other side, keyed by the
    denominator's when string. A state on one side only or a denominator that is not positive fails."""
    top = _keyed(numerator, where)
    bottom = _keyed(denominator, where)
    lonely = sorted(set(top) ^ set(bottom), key=sorted)
    if lonely:
        raise StudyError(f"{where}: state {'&'.join(sorted(lonely[0]))} is on one side only")
    ratios = {}
    for key, (when, value) in bottom.items():
        above = top[key][1]
        if not value > 0 or not math.isfinite(value):
            raise StudyError(f"{where}: {when} is {value!r} in the denominator, so it has no ratio")
        if not math.isfinite(above):
            raise StudyError(f"{where}: {when} is {above!r} in the numerator")
        ratios[when] = above / value
    if not ratios:
        raise StudyError(f"{where}: no state to compare")
    return ratios


def _keyed(powers, where):
    keyed = {}
    for when, value in powers.items():
        try:
            key = checks.canonical_when(when)
        except checks.CheckError as error:
            raise StudyError(f"{where}: {error}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise StudyError(f"{where}: {when} is {value!r}, not a number")
        if key in keyed:
            raise StudyError(f"{where}: {when} is given twice")
        keyed[key] = (when, float(value))
    return keyed


def spread(values):
    """Median, least and greatest of some figures."""
    values = list(values)
    return checks.median(values), min(values), max(values)


def written_powers(cell, points, corner):
    """VDD times the current of VPWR and VPB for every state of a cell at one corner."""
    by_key = {point.key: point for point in points}
    powers = {}
    for state in logic.states(cell):
        point = by_key.get((round(corner.vdd, 6), round(corner.temp, 6), state.index))
        if point is None:
            raise StudyError(f"{cell.name} has no point at {corner.name} {state.when}")
        powers[state.when] = corner.vdd * (point.delivered("vvpwr") + point.delivered("vvpb"))
    return powers


def off_width(cell, polarity):
    devices = [device for device in cell.devices if device.polarity == polarity]
    if not devices:
        raise StudyError(f"{cell.name} has no {polarity}-type transistor")
    return math.fsum(device.w * device.m for device in devices)


def per_width(powers, when, vdd, width, where):
    """Current of one state per um of off transistor width, in A/um."""
    wanted = checks.canonical_when(when)
    found = [value for name, value in powers.items() if checks.canonical_when(name) == wanted]
    if len(found) != 1:
        raise StudyError(f"{where}: state {when} is given {len(found)} times")
    return found[0] / vdd / width


# model files and netlists

def binned_library():
    path = kit.pdk_root() / NGSPICE_MODELS / BINNED_LIBRARY
    if not path.is_file():
        raise StudyError(f"{NGSPICE_MODELS}/{BINNED_LIBRARY} not found under PDK_ROOT")
    return path


def leak_models(name, folder):
    """A model file for a leakage corner, which its library leaves to be included bare."""
    library = kit.pdk_root() / NGSPICE_MODELS
    files = [library / LEAK_CORNERS[name]] + [library / item for item in RC_FILES]
    for path in files:
        if not path.is_file():
            raise StudyError(f"{path.relative_to(kit.pdk_root())} not found under PDK_ROOT")
    text = "\n".join([f"* {LEAK_CORNERS[name]} with the switches and resistor files of the tt section",
                      ".param mc_mm_switch=0", ".param mc_pr_switch=0"]
                     + [f'.include "{path}"' for path in files]) + "\n"
    # ngspice runs in the run folder, so the deck must name the file by its absolute path
    path = Path(folder).resolve() / "models" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def model_files(variant, process, folder):
    if variant.models == "combined":
        return ()
    if variant.models == "binned":
        return ((str(binned_library()), process),)
    return ((str(leak_models(variant.models, folder)), None),)


def view_cell(cell, kit_name):
    """The cell with the transistors of the kit SPICE view in place of the CDL's."""
    path = kit.spice_path(kit_name)
    if path is None:
        raise StudyError(f"the {kit_name} kit has no SPICE view")
    view = netlist.read_file(path, cell.name, netlist.KIT_SPICE)
    if set(view.ports) != set(cell.ports):
        raise StudyError(f"{cell.name}: the SPICE view has ports {' '.join(view.ports)}, "
                         f"the CDL {' '.join(cell.ports)}")
    return netlist.Cell(cell.name, cell.ports, cell.directions, view.devices, str(path))


def write_netlists(kits, shorts, variants, folder):
    """Netlist paths keyed by (kind, kit, short), the cells keyed by (kit, short), and failures."""
    cells = {(kit_name, short): netlist.read_cdl(kit.cdl_path(kit_name), kit.full_name(kit_name, short))
             for kit_name in kits for short in shorts}
    kinds = sorted({variant.netlist for variant in variants})
    root = Path(folder) / "netlist"
    paths, failures = {}, []
    for kit_name in kits:
        layout = {}
        if {"areas", "view-areas"} & set(kinds):
            names = [kit.full_name(kit_name, short) for short in shorts]
            layout = junctions.extract(kit_name, names, Path(folder) / "extract")
        for short in shorts:
            for kind in kinds:
                if kind.startswith("view") and kit.spice_path(kit_name) is None:
                    continue
                try:
                    paths[kind, kit_name, short] = _write_netlist(kind, cells[kit_name, short], kit_name, layout,
                                                                  root / kind)
                except (StudyError, netlist.NetlistError, junctions.JunctionError, checks.CheckError) as error:
                    failures.append(f"netlist {kind} {kit_name} {short}: {error}")
    return paths, cells, failures


def _write_netlist(kind, cell, kit_name, layout, folder):
    if kind.startswith("view"):
        cell = view_cell(cell, kit_name)
    table = junctions.assign(cell, layout[cell.name]) if kind in ("areas", "view-areas") else None
    folder.mkdir(parents=True, exist_ok=True)
    path = flow.write_netlist(cell, table, folder)
    if table is not None:
        differences = checks.area_differences(path.read_text(), layout[cell.name], cell)
        if differences:
            raise StudyError(f"junctions differ from the layout: {'; '.join(differences)}")
    return path


# sessions

def proof_corners(kits):
    chosen = {}
    for kit_name in kits:
        found = [corners.Corner(entry.process, entry.vdd, entry.temp) for entry in kit.proof_corners(kit_name)]
        if not found:
            raise StudyError(f"the {kit_name} kit ships no corner with leakage values")
        chosen[kit_name] = tuple(found)
    return chosen


def plan_sessions(proof, variants, shorts, cells, paths, folder):
    """One session per kit, variant, cell, process and temperature of the proof corners.

    A temperature gets a session of its own so that a cold one that fails leaves the hot one standing."""
    jobs = []
    for variant in variants:
        for kit_name, chosen in proof.items():
            groups = {}
            for corner in chosen:
                if corner.process in variant.processes:
                    groups.setdefault((corner.process, corner.temp), set()).add(corner.vdd)
            for short in shorts:
                path = paths.get((variant.netlist, kit_name, short))
                if path is None:
                    continue
                # the device starts of the deck name the devices of the netlist it includes
                cell = cells[kit_name, short]
                if variant.netlist.startswith("view"):
                    cell = view_cell(cell, kit_name)
                for (process, temp), supplies in sorted(groups.items()):
                    session = spice.Session(cell, process, tuple(sorted(supplies)), (temp,), path,
                                            models=model_files(variant, process, folder))
                    jobs.append(((kit_name, variant.name, short, process, temp), session))
    return jobs


def job_name(key):
    kit_name, variant, short, process, temp = key
    return f"{kit_name} {variant} {short} {process} {temp:g} C"


def run_sessions(jobs, folder, workers):
    results, failures, loads = {}, [], 0
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    for number in range(workers):
        queue.put(str(Path(folder) / "runs" / f"w{number}"))
    with ProcessPoolExecutor(workers, mp_context=context, initializer=flow._start_worker, initargs=(queue,)) as pool:
        futures = [pool.submit(flow._run, session, Path(folder) / "cache") for _, session in jobs]
        for done, ((key, _), future) in enumerate(zip(jobs, futures), 1):
            points, ran, notes, error, seconds, _ = future.result()
            name = job_name(key)
            for note in notes:
                say(f"[{done}/{len(jobs)}] {name}: {note}")
            if error:
                failures.append(f"{name}: {error}")
                say(f"[{done}/{len(jobs)}] {name}: failed, {error}")
                continue
            loads += ran
            results[key] = points
            say(f"[{done}/{len(jobs)}] {name}: {len(points)} points from "
                f"{f'ngspice {seconds:.1f} s' if ran else 'the cache'}")
    return results, failures, loads


# figures

def written_by_corner(results, cells, proof):
    """{(kit, variant, corner name): {short: {when: W}}} from the sessions that passed."""
    written = {}
    for (kit_name, variant, short, process, temp), points in results.items():
        for corner in proof[kit_name]:
            if (corner.process, corner.temp) == (process, temp):
                written.setdefault((kit_name, variant, corner.name), {})[short] = \
                    written_powers(cells[kit_name, short], points, corner)
    return written


def compare(written, shipped, variants, proof, shorts, planned):
    """Per-cell median error and median written to shipped ratio for every kit, variant and corner.

    planned holds (kit, variant, process, temp) of every session that was run or tried."""
    figures = {}
    for kit_name, chosen in proof.items():
        for variant in variants:
            for corner in chosen:
                if (kit_name, variant.name, corner.process, corner.temp) not in planned:
                    continue
                made = written.get((kit_name, variant.name, corner.name), {})
                comparison = checks.KitComparison(kit_name, corner.name)
                ratios = {}
                for short in shorts:
                    if short not in made:
                        continue
                    reference = shipped[kit_name, corner.name][kit.full_name(kit_name, short)]
                    comparison.add(short, made[short], reference)
                    where = f"{kit_name} {variant.name} {corner.name} {short}"
                    ratios[short] = checks.median(state_ratios(made[short], reference, where).values())
                figures[kit_name, variant.name, corner.name] = {
                    "errors": dict(comparison.medians),
                    "ratios": ratios,
                    "overall": comparison.overall if comparison.medians else None,
                    "overall_ratio": checks.median(ratios.values()) if ratios else None,
                }
    return figures


def corner_ratios(sources, proof, shorts):
    """Per-cell median, least and greatest state ratio of each corner pair, for the shipped values
    and for each variant that holds both corners of a pair.

    sources maps a label to {(kit, corner name): {short: {when: W}}}."""
    found = {}
    for kit_name, chosen in proof.items():
        names = {corner.name for corner in chosen}
        for top, bottom in RATIO_PAIRS:
            if top not in names or bottom not in names:
                continue
            for label, values in sources.items():
                upper, lower = values.get((kit_name, top)), values.get((kit_name, bottom))
                if upper is None or lower is None:
                    continue
                cells = {}
                for short in shorts:
                    if short in upper and short in lower:
                        where = f"{label} {kit_name} {short} {top} over {bottom}"
                        cells[short] = spread(state_ratios(upper[short], lower[short], where).values())
                if cells:
                    found[kit_name, f"{top} / {bottom}", label] = {
                        "cells": cells, "overall": checks.median(item[0] for item in cells.values())}
    return found


def width_figures(sources, cells, proof, chosen_corners):
    """Current per um of off transistor width in the states of OFF_STATES, for each source."""
    found = {}
    for label, values in sources.items():
        for (kit_name, corner_name), by_cell in values.items():
            if corner_name not in chosen_corners:
                continue
            corner = next(corner for corner in proof[kit_name] if corner.name == corner_name)
            for short, when, polarity in OFF_STATES:
                if short not in by_cell or (kit_name, short) not in cells:
                    continue
                width = off_width(cells[kit_name, short], polarity)
                found[kit_name, corner_name, label, short, when] = per_width(
                    by_cell[short], when, corner.vdd, width, f"{label} {kit_name} {corner_name} {short}")
    return found


# report

def _cell_figure(figures, short):
    if short not in figures["errors"]:
        return "failed"
    return f"{checks.percent(figures['errors'][short])} ({figures['ratios'][short]:.3g})"


def _overall(figures, count):
    if figures["overall"] is None:
        return "failed"
    shown = f"{checks.percent(figures['overall'])} ({figures['overall_ratio']:.3g})"
    found = len(figures["errors"])
    return shown if found == count else f"{shown}, {found} of {count} cells"


def report_text(details, proof, variants, shorts, figures, ratios, widths, floors, failures):
    lines = ["# Kit leakage study", "",
             f"Made by {details['run']} (`{details['command']}`) with {details['ngspice']}. The run took "
             f"{details['seconds']:.0f} s on {details['workers']} workers. Of its {details['sessions']} sessions, "
             f"{details['loads']} ran ngspice and passed, {details['failed']} failed and {details['cached']} came "
             f"from the cache.", "",
             "Each figure is the median over the cells of each cell's median relative error against the "
             "shipped leakage_power of its states. The median over cells of each cell's median ratio of "
             "written to shipped value follows in parentheses. Every session ran at gmin 1e-16 and abstol "
             "1e-16.", "",
             "| variant | models | run at | netlist |", "|---|---|---|---|"]
    for variant in variants:
        lines.append(f"| {variant.name} | {MODEL_TEXT[variant.models]} | {', '.join(variant.processes)} | "
                     f"{NETLIST_TEXT[variant.netlist]} |")

    lines += ["", "## Median over cells", ""]
    header = "| kit | proof corner | " + " | ".join(variant.name for variant in variants) + " |"
    lines += [header, "|" + "---|" * (2 + len(variants))]
    for kit_name, chosen in proof.items():
        for corner in sorted(chosen, key=lambda item: item.name):
            row = [kit_name, corner.name]
            for variant in variants:
                item = figures.get((kit_name, variant.name, corner.name))
                row.append("not run" if item is None else _overall(item, len(shorts)))
            lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## States below the floor", "",
              f"The number of states whose current (leakage_power over VDD) lies below {measure.FLOOR:g} A, where "
              f"gmin still adds to the written figure, out of all states of the cells compared.", "",
              "| kit | proof corner | shipped | combined |", "|---|---|---|---|"]
    for kit_name, chosen in proof.items():
        for corner in sorted(chosen, key=lambda item: item.name):
            row = [kit_name, corner.name]
            for label in ("shipped", "combined"):
                below, total = floors.get((kit_name, corner.name, label), (None, None))
                row.append("" if total is None else f"{below} of {total}")
            lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## Per cell", "",
              "Each entry gives the cell's median error with its median written to shipped ratio."]
    for corner_name in PER_CELL_CORNERS:
        kits = [kit_name for kit_name, chosen in proof.items() if corner_name in {item.name for item in chosen}]
        if not kits:
            continue
        lines += ["", f"### {corner_name}", "", "| kit | cell | " + " | ".join(variant.name for variant in variants)
                  + " |", "|" + "---|" * (2 + len(variants))]
        for kit_name in kits:
            for short in shorts:
                row = [kit_name, short]
                for variant in variants:
                    item = figures.get((kit_name, variant.name, corner_name))
                    row.append("not run" if item is None else _cell_figure(item, short))
                lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## Ratios between corners", "",
              "The median over cells of each cell's median state ratio, with the least and greatest state ratio "
              "over all cells.", ""]
    labels = sorted({label for _, _, label in ratios}, key=lambda label: (label != "shipped", label))
    lines += ["| kit | ratio | " + " | ".join(labels) + " |", "|" + "---|" * (2 + len(labels))]
    for kit_name, pair in sorted({(kit_name, pair) for kit_name, pair, _ in ratios},
                                 key=lambda item: (item[0], [name for name, _ in RATIO_PAIRS].index(
                                     item[1].split(" / ")[0]), item[1])):
        row = [kit_name, pair]
        for label in labels:
            item = ratios.get((kit_name, pair, label))
            if item is None:
                row.append("")
                continue
            least = min(value[1] for value in item["cells"].values())
            greatest = max(value[2] for value in item["cells"].values())
            row.append(f"{item['overall']:.3g} ({least:.3g} to {greatest:.3g})")
        lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## Leakage per um of off transistor", "",
              "Current in pA per um of the total width of the off transistors, in states where every transistor "
              "of one polarity is off in parallel with the full supply across it.", ""]
    labels = sorted({key[2] for key in widths}, key=lambda label: (label != "shipped", label))
    lines += ["| kit | corner | cell | state | type | " + " | ".join(labels) + " |", "|" + "---|" * (5 + len(labels))]
    for kit_name, corner_name, short, when in sorted({(key[0], key[1], key[3], key[4]) for key in widths},
                                                     key=lambda item: (item[0], item[1], _off_order(item[2], item[3]))):
        polarity = next(item[2] for item in OFF_STATES if item[:2] == (short, when))
        row = [kit_name, corner_name, short, when, polarity]
        for label in labels:
            value = widths.get((kit_name, corner_name, label, short, when))
            row.append("" if value is None else f"{value * 1e12:.4g}")
        lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## Failed sessions", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    return "\n".join(lines) + "\n"


def _off_order(short, when):
    return [item[:2] for item in OFF_STATES].index((short, when))


def to_json(details, figures, ratios, widths, floors, failures):
    medians = {}
    for (kit_name, variant, corner_name), item in figures.items():
        medians.setdefault(kit_name, {}).setdefault(variant, {})[corner_name] = item
    pairs = {}
    for (kit_name, pair, label), item in ratios.items():
        pairs.setdefault(kit_name, {}).setdefault(pair, {})[label] = {
            "overall": item["overall"],
            "cells": {short: dict(zip(("median", "least", "greatest"), values))
                      for short, values in item["cells"].items()}}
    width = {}
    for (kit_name, corner_name, label, short, when), value in widths.items():
        width.setdefault(kit_name, {}).setdefault(corner_name, {}).setdefault(label, {})[f"{short} {when}"] = value
    below = {}
    for (kit_name, corner_name, label), (count, total) in floors.items():
        below.setdefault(kit_name, {}).setdefault(corner_name, {})[label] = {"below": count, "states": total}
    return {"run": details, "medians": medians, "corner_ratios": pairs, "amperes_per_um": width,
            "below_floor": below, "failures": failures}


def study(kits, shorts, variants, folder, workers, details):
    started = time.monotonic()
    proof = proof_corners(kits)
    paths, cells, failures = write_netlists(kits, shorts, variants, folder)
    for failure in failures:
        say(failure)
    jobs = plan_sessions(proof, variants, shorts, cells, paths, folder)
    say(f"{len(jobs)} sessions on {workers} workers")
    results, failed, loads = run_sessions(jobs, folder, workers)
    failures += failed

    shipped = {}
    for kit_name, chosen in proof.items():
        names = [kit.full_name(kit_name, short) for short in shorts]
        for corner in chosen:
            shipped[kit_name, corner.name] = kit.shipped_leakage(kit_name, corner.name, names)
    written = written_by_corner(results, cells, proof)
    planned = {(kit_name, variant, process, temp) for (kit_name, variant, _, process, temp), _ in jobs}
    figures = compare(written, shipped, variants, proof, shorts, planned)

    sources = gather_sources(shipped, written, shorts)
    ratios = corner_ratios(sources, proof, shorts)
    widths = width_figures(sources, cells, proof, PER_CELL_CORNERS)
    floors = floor_counts(sources, proof)

    details = dict(details, seconds=time.monotonic() - started, workers=workers, sessions=len(jobs), loads=loads,
                   failed=len(failed), cached=len(results) - loads)
    folder = Path(folder)
    (folder / "kit-leakage-study.md").write_text(
        report_text(details, proof, variants, shorts, figures, ratios, widths, floors, failures))
    (folder / "kit-leakage-study.json").write_text(
        json.dumps(to_json(details, figures, ratios, widths, floors, failures), indent=1, default=_plain) + "\n")
    (folder / "kit-leakage-states.json").write_text(json.dumps(state_table(sources), indent=1) + "\n")
    say(f"wrote {folder / 'kit-leakage-study.md'} after {details['seconds']:.0f} s, {len(failures)} failures")
    return figures, failures


def gather_sources(shipped, written, shorts):
    """{label: {(kit, corner name): {short: {when: W}}}} of the shipped values and of every variant."""
    sources = {"shipped": {key: {short: by_name[kit.full_name(key[0], short)] for short in shorts}
                           for key, by_name in shipped.items()}}
    for (kit_name, variant, corner_name), by_cell in written.items():
        sources.setdefault(variant, {})[kit_name, corner_name] = by_cell
        if variant in LEAKAGE_VARIANTS:
            sources.setdefault(LEAKAGE_LABEL, {})[kit_name, corner_name] = by_cell
    return sources


def state_table(sources):
    """{kit: {corner: {short: {when: {source: W}}}}} of every state of every source."""
    table = {}
    for label, values in sources.items():
        for (kit_name, corner_name), by_cell in values.items():
            for short, powers in by_cell.items():
                for when, value in powers.items():
                    table.setdefault(kit_name, {}).setdefault(corner_name, {}).setdefault(short, {}) \
                        .setdefault(when, {})[label] = value
    return table


def floor_counts(sources, proof):
    """Number of states below the numerical floor, and of all states, per kit, corner and source."""
    counts = {}
    for label, values in sources.items():
        for (kit_name, corner_name), by_cell in values.items():
            vdd = next(corner.vdd for corner in proof[kit_name] if corner.name == corner_name)
            powers = [value for by_when in by_cell.values() for value in by_when.values()]
            counts[kit_name, corner_name, label] = (sum(value / vdd < measure.FLOOR for value in powers), len(powers))
    return counts


def _plain(value):
    if isinstance(value, (set, frozenset, tuple)):
        return list(value)
    raise TypeError(f"{type(value).__name__} is not written to JSON")


def main(words=None):
    parser = argparse.ArgumentParser(prog="python -m ogleak.study")
    parser.add_argument("--kit", action="append", choices=kit.KITS)
    parser.add_argument("--cell", action="append", choices=CELLS)
    parser.add_argument("--variant", action="append", choices=list(BY_NAME))
    parser.add_argument("--workers", type=int, default=MOST_WORKERS)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    arguments = parser.parse_args(words)
    if not 1 <= arguments.workers <= MOST_WORKERS:
        parser.error(f"--workers must lie between 1 and {MOST_WORKERS}")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    given = words if words is not None else sys.argv[1:]
    details = {"run": f"ogleak {__version__} study {stamp}",
               "command": " ".join(["python -m ogleak.study"] + [shlex.quote(word) for word in given]),
               "ngspice": spice.ngspice_version()}
    variants = tuple(BY_NAME[name] for name in arguments.variant) if arguments.variant else VARIANTS
    try:
        _, failures = study(tuple(arguments.kit or kit.KITS), tuple(arguments.cell or CELLS), variants,
                            arguments.folder, arguments.workers, details)
    except (StudyError, kit.KitError, netlist.NetlistError, junctions.JunctionError, spice.SpiceError,
            checks.CheckError, OSError) as error:
        say(f"study failed: {error}")
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
