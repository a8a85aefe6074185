# ---------------------------------------------------------------------------
# limited_check.py    bench runs on the Newton-limited PSP 103 build
# ---------------------------------------------------------------------------
"""Run one of the project's transient benches on the limited PSP 103 build.

The deck, its post script and the corner are the sign-off configuration's.
Only the MOS model library differs: build/psp103_limited/psp103.osdi is
loaded in place of the kit's, so ngspice binds the kit's model cards to it.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/clinic_ohm.toml"
LIMITED = "build/psp103_limited/psp103.osdi"
KIT_OSDI = ["psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
STOPS = ("timestep too small", "simulation(s) aborted", "is nan", "error:", "fatal")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load_config(root):
    """The configuration with its included limits, as one list of corners, benches and rows."""
    path = os.path.join(root, CONFIG)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        with open(os.path.join(root, config["include"]), "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {CONFIG} and its limits: {error}") from None
    return {
        "corners": {corner["name"]: corner for corner in limits.get("corner", [])},
        "benches": {bench["name"]: bench for bench in config.get("bench", [])},
        "specs": limits.get("spec", []) + config.get("spec", []),
        "options": config.get("spice", {}).get("options", ""),
        "cells": config.get("library", {}).get("cells", []),
        "schematic": config.get("library", {}).get("schematic", "cells/{cell}.spice"),
        "drawn": {cell["name"]: cell.get("extracted", f"build/extracted/{cell['name']}.spice")
                  for cell in config.get("cell", []) if cell.get("layout")},
    }


def corner_header(corner, models):
    process = corner.get("process", "tt")
    libraries = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    lines = [f".lib {models}/{name} {section}" for name, section in libraries]
    lines.append(f".include {models}/sg13g2_bondpad.lib")
    return lines


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# The deck's title line is kept, the levels it includes above the leaf cells
# are written in, and the corner's and the run point's parameters follow the
# deck's own, since a later .param wins in ngspice.

def assemble(root, config, bench, corner, point, options, folder=None):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not os.path.isdir(models):
        raise CheckError(f"no model folder {models}")

    deck_path = os.path.join(root, bench["deck"])
    try:
        with open(deck_path) as handle:
            deck = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {bench['deck']}: {error.strerror}") from None
    if not deck:
        raise CheckError(f"{bench['deck']} is empty")

    leaves = {os.path.join(root, config["schematic"].format(cell=cell)) for cell in config["cells"]}
    # ngspice folds the case of a d_cosim path, so a run folder names the root by ".." alone
    body = inline(root, deck[1:], os.path.dirname(deck_path), leaves,
                  os.path.relpath(root, folder) if folder else root)

    params = dict(corner.get("params", {}))
    params.update(point)
    parameters = [f".param vdd={corner['vdd']}"] + [f".param {name}={value}" for name, value in params.items()]

    cells = []
    for cell in config["cells"]:
        if cell in config.get("drawn", {}):
            cells += extracted(root, cell, config["drawn"][cell])
        else:
            cells.append(f".include {os.path.join(root, config['schematic'].format(cell=cell))}")
    header = corner_header(corner, models) + [
        f".option seed=1 {config['options']}".rstrip(),
        f".temp {corner['temp']}",
    ] + parameters + cells

    end = next((index for index, line in enumerate(body) if re.match(r"^\s*\.end\s*$", line, re.IGNORECASE)), len(body))
    extra = [f".option {options}"] if options else []
    return "\n".join([deck[0]] + header + body[:end] + parameters + extra + [".end", ""])


def extracted(root, cell, netlist):
    """The cell's extracted netlist, as the sign-off runs simulate a drawn cell."""
    path = os.path.join(root, netlist)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise CheckError(f"{path} is missing; `make extracted` writes it for the drawn cell {cell}") from None
    if not re.search(rf"(?im)^\.subckt\s+{cell}\b", text):
        raise CheckError(f"{path} holds no subcircuit {cell}")
    return text.splitlines()


def inline(root, lines, folder, leaves, root_name):
    """The deck's lines with the levels above the leaf cells written in, and $ROOT as root_name.

    The leaf cells come once, from the header, as in the sign-off runs.
    """
    body = []
    for line in lines:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            path = os.path.normpath(os.path.join(folder, match.group(1)))
            if path in leaves:
                continue
            try:
                with open(path) as handle:
                    included = handle.read().splitlines()
            except OSError as error:
                raise CheckError(f"cannot read {path}: {error.strerror}") from None
            body.extend(inline(root, included, os.path.dirname(path), leaves, root_name))
            continue
        body.append(line.replace("$ROOT", root_name))
    return body


def spiceinit(root, pdk, model):
    limited = os.path.join(root, model)
    if not os.path.isfile(limited):
        raise CheckError(f"{model} is missing; run make psp-limited first")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {limited}"]
    for name in KIT_OSDI:
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise CheckError(f"the kit's {name} is missing")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Figures and rows
# ---------------------------------------------------------------------------

def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def stopped(log):
    lowered = [line.lower() for line in log.splitlines()]
    return [line for line in lowered if any(stop in line for stop in STOPS)]


def matches_point(spec, point):
    wanted = spec.get("at", {})
    return set(wanted) == set(point) and all(float(point[name]) == float(value) for name, value in wanted.items())


def judge(config, bench_name, corner_name, point, found, names):
    """The named rows that this run stands in for, each with its value and its limits."""
    rows = []
    known = {spec["name"] for spec in config["specs"]}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CheckError(f"no rows {', '.join(unknown)} in {CONFIG} and its limits")
    for spec in config["specs"]:
        bench, _, figure = spec["figure"].partition(".")
        if spec["name"] not in names:
            continue
        if bench != bench_name or corner_name not in spec.get("corners", [corner_name]):
            raise CheckError(f"row {spec['name']} is not measured by {bench_name} at {corner_name}")
        if spec.get("samples") or not matches_point(spec, point):
            raise CheckError(f"row {spec['name']} is not measured at this run point")
        value = found.get(figure.lower())
        if value is None:
            rows.append((spec["name"], None, False, "no figure"))
            continue
        low, high = spec.get("min"), spec.get("max")
        met = (low is None or value >= low) and (high is None or value <= high)
        bounds = " to ".join(str(bound) for bound in (low, high) if bound is not None)
        rows.append((spec["name"], value, met, f"{'min ' if high is None else 'max ' if low is None else ''}{bounds}"))
    return rows


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run(root, bench_name, corner_name, point, options, tag, model=LIMITED, names=()):
    config = load_config(root)
    if bench_name.endswith(".sp"):
        bench = {"name": os.path.basename(bench_name)[:-3], "deck": bench_name}
        bench_name = bench["name"]
    else:
        bench = config["benches"].get(bench_name)
    if bench is None or "deck" not in bench:
        raise CheckError(f"no deck bench {bench_name} in {CONFIG}")
    corner = config["corners"].get(corner_name)
    if corner is None:
        raise CheckError(f"no corner {corner_name}")

    name = "_".join([bench_name, corner_name] + [f"{key}_{value}" for key, value in sorted(point.items())])
    folder = os.path.join(root, "build", "limited", tag, name) if tag else os.path.join(root, "build", "limited", name)
    os.makedirs(folder, exist_ok=True)
    for old in os.listdir(folder):
        if old.endswith((".dat", ".log", ".raw")):
            os.remove(os.path.join(folder, old))

    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(root, os.environ["PDK_ROOT"], model))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(assemble(root, config, bench, corner, point, options, folder))

    with open(os.path.join(folder, "run.log"), "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    problems = stopped(log)
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"ngspice exit {result.returncode}"
        raise CheckError(f"{bench_name} at {corner_name} did not complete ({detail}); log in {folder}/run.log")
    found = figures(log)

    if "post" in bench:
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_CORNER=corner_name,
                           SIGNOFF_PROCESS=corner.get("process", "tt"), SIGNOFF_VDD=str(corner["vdd"]),
                           SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_SEED="1")
        for key, value in {**corner.get("params", {}), **point}.items():
            environment[f"SIGNOFF_{key.upper()}"] = str(value)
        post = subprocess.run(bench["post"], shell=True, cwd=root, env=environment, capture_output=True, text=True)
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(post.stdout + post.stderr)
        if post.returncode != 0:
            raise CheckError(f"{bench['post']} failed: {(post.stderr or post.stdout).strip().splitlines()[-1:]}")
        found.update(figures(post.stdout))
    return folder, found, judge(config, bench_name, corner_name, point, found, names)


def open_rows(root):
    """Rows that signoff/pending lists as unmet designs; a reason starting 'tool:' is no such row."""
    rows = {}
    try:
        with open(os.path.join(root, "signoff", "pending")) as handle:
            for line in handle:
                key, _, reason = line.strip().partition(" ")
                parts = key.split(":")
                if len(parts) == 3 and parts[1] == "spec" and not reason.strip().startswith("tool:"):
                    rows[parts[2]] = reason.strip()
    except OSError as error:
        raise CheckError(f"cannot read signoff/pending: {error.strerror}") from None
    return rows


def parse_point(words):
    point = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise CheckError(f"--at takes NAME=VALUE, not {word!r}")
        try:
            point[name] = float(value)
        except ValueError:
            raise CheckError(f"--at {word!r} is not a number") from None
    return point


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", help="a deck bench of the configuration, or a deck's path ending in .sp")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--at", action="append", default=[], help="NAME=VALUE of the run point")
    parser.add_argument("--options", default=None, help="ngspice options that override the configuration's and the deck's")
    parser.add_argument("--tag", default="", help="subfolder of build/limited for this run")
    parser.add_argument("--rows", default="", help="comma-separated rows that this run stands in for")
    parser.add_argument("--model", default=LIMITED, help="PSP 103 OSDI file to load (default: the limited build)")
    arguments = parser.parse_args(argv)
    try:
        point = parse_point(arguments.at)
        folder, found, rows = run(ROOT, arguments.bench, arguments.corner, point, arguments.options, arguments.tag, arguments.model,
                                   [name for name in arguments.rows.split(",") if name])
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    name = os.path.basename(arguments.bench).removesuffix(".sp")
    where = ", ".join([arguments.corner] + [f"{name}={value:g}" for name, value in point.items()])
    print(f"{arguments.bench} on {arguments.model} ({where}), run in {os.path.relpath(folder, ROOT)}")
    for figure, value in found.items():
        print(f"{name}.{figure} = {value:g}")
    try:
        listed = open_rows(ROOT)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    missed = 0
    for name, value, met, limit in rows:
        shown = "no figure" if value is None else f"{value:g}"
        verdict = "met" if met else "missed, listed in signoff/pending" if name in listed else "MISSED"
        print(f"row {name}: {shown} ({limit}) {verdict}")
        missed += not met and name not in listed
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
