# ---------------------------------------------------------------------------
# reltol_check.py    1 % step at two values of reltol
# ---------------------------------------------------------------------------
"""Run the channel at the configuration's reltol and at a quarter of it, on
the limited PSP build, and print how far the 1 % step at 1 MOhm moved."""

import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "clinic_ohm.toml")
BOUND_CODES = 0.5


def config_reltol(path):
    """The reltol of the configuration's [spice] options, which every deck runs at."""
    try:
        with open(path, "rb") as handle:
            options = tomllib.load(handle).get("spice", {}).get("options", "")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"error: cannot read {path}: {error}")
    found = re.findall(r"\breltol\s*=\s*([0-9.eE+-]+)", options)
    if len(found) != 1:
        raise SystemExit(f"error: {path} sets reltol {len(found)} times in [spice] options, not once")
    return float(found[0])


def step(output):
    match = re.search(r"^channel\.step_codes = (\S+)$", output, re.MULTILINE)
    if not match:
        raise SystemExit("error: a channel run printed no step_codes")
    return float(match.group(1))


def main():
    base = config_reltol(CONFIG)
    tight = base / 4
    runs = {}
    for name, reltol in (("base", base), ("tight", tight)):
        command = [sys.executable, os.path.join(ROOT, "scripts", "limited_check.py"), "channel",
                   "--tag", f"reltol_{name}", "--options", f"reltol={reltol:g}"]
        runs[name] = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    outputs = {}
    for name, process in runs.items():
        outputs[name] = process.communicate()[0]
        if process.returncode != 0 and "channel.step_codes" not in outputs[name]:
            print(outputs[name])
            raise SystemExit(f"error: the {name} run did not complete")

    steps = {name: step(text) for name, text in outputs.items()}
    moved = steps["tight"] - steps["base"]
    print(f"step at reltol {base:g}: {steps['base']:g} codes")
    print(f"step at reltol {tight:g}: {steps['tight']:g} codes")
    print(f"reltol_move_codes = {moved:g}")
    met = abs(moved) < BOUND_CODES
    print(f"the step moved by {abs(moved):g} codes, {'within' if met else 'beyond'} {BOUND_CODES} codes")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
