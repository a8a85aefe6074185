# ---------------------------------------------------------------------------
# check.py    DC and AC results of the limited PSP 103 against the kit's
# ---------------------------------------------------------------------------
"""Compare the limited PSP 103 build with the kit's on one DC and AC deck.

The deck tests/cases/psp103_limit_check.sp runs once with a .spiceinit that
loads the kit's psp103.osdi and once with build/psp103_limited/psp103.osdi;
both load the kit's psp103_nqs, r3_cmc and mosvar. Every figure of every
result file (terminal currents of the DC sweeps, complex terminal currents
of the AC runs) is compared.

Bound: |kit - limited| <= 1e-6 max(|kit|, |limited|) + 1e-15 A. The runs
agree to rounding, not bit for bit: the kit's source compiled here without
the patch gives the kit's figures bit for bit, the limited build gives drain
and bulk currents and AC figures within about 1e-15 relative. The gate
currents flow through the model's internal gate node (rint 1e-12), and
their differences reach about 1.1e-16 A. The floor of 1 fA stays about ten
times above that and more than five decades below the smallest current of
interest here (the 0.2 nA DAC LSB of the 50 nA range); the relative term is
the deck's reltol.

The tests:
  patch        the committed patch is make_patch.py's output for this kit
  limiting     the first operating point takes a different number of Newton
               iterations on the two builds, so the limited build is loaded
               and limits
  <result>     each result file agrees within the bound (8 files)
  negative     a run of the limited build with every W scaled by 1.001 is
               reported different from the kit's run, so the comparison
               can fail
A run that can't run (missing file, ngspice error, unparsed output, NaN,
time-out) fails. The last line is 'N passed, N failed'; the exit status is
non-zero on any failure.
"""

import cmath
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import make_patch  # noqa: E402

DECK = os.path.join(ROOT, "tests", "cases", "psp103_limit_check.sp")
LIMITED = os.path.join(ROOT, "build", "psp103_limited", "psp103.osdi")
RUNS = os.path.join(ROOT, "build", "psp103_limited", "check")
KIT_OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
OTHER_OSDI = ["mosvar.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.M)
RESULTS = ["n_vgs", "p_vgs", "n_vds", "p_vds", "n_vbs", "p_vbs", "ac_gate", "ac_drain"]
DONE = "psp103_limit_check: done"
STOPS = re.compile(r"\b(error|aborted|fatal|nan|too small|could not|cannot|not found)\b", re.I)

RELATIVE = 1e-6
FLOOR = 1e-15
WIDER = 1.001
TIMEOUT = 600


class RunError(Exception):
    pass


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def spiceinit(pdk, psp):
    """The .spiceinit of one run: psp103 from psp, the other OSDI files from the kit."""
    osdi = os.path.join(pdk, KIT_OSDI)
    paths = [os.path.join(osdi, name) for name in OTHER_OSDI] + [psp]
    for path in paths:
        if not os.path.isfile(path):
            raise RunError(f"OSDI file missing: {path}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in paths]
    return "\n".join(lines) + "\n"


def run(name, pdk, psp, wscale=None):
    """Run the deck in build/psp103_limited/check/<name>; the folder of its raw files."""
    folder = os.path.join(RUNS, name)
    raw = os.path.join(folder, "raw")
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(raw)
    try:
        with open(DECK, encoding="utf-8") as handle:
            deck = handle.read()
    except OSError as error:
        raise RunError(f"cannot read the deck: {error}") from None
    deck = deck.replace("{PDK_ROOT}", pdk).replace("{RAW}", raw)
    if wscale is not None:
        if deck.count(".param wscale=1\n") != 1:
            raise RunError("the deck has no '.param wscale=1' line to change")
        deck = deck.replace(".param wscale=1\n", f".param wscale={wscale}\n")
    with open(os.path.join(folder, "deck.sp"), "w", encoding="utf-8") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(spiceinit(pdk, psp))

    log_path = os.path.join(folder, "ngspice.log")
    try:
        with open(log_path, "w", encoding="utf-8") as log:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT).returncode
    except FileNotFoundError:
        raise RunError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{name}: ngspice ran over {TIMEOUT} s") from None
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        log = handle.read()
    if status != 0:
        raise RunError(f"{name}: ngspice exited with status {status}, see {log_path}")
    if DONE not in log:
        raise RunError(f"{name}: the deck did not reach its end, see {log_path}")
    for line in log.splitlines():
        if line.startswith("Title:") or line.startswith("psp103_limit_check"):
            continue
        if STOPS.search(line):
            raise RunError(f"{name}: ngspice said '{line.strip()}', see {log_path}")
    return raw


def iterations(raw):
    """Newton iterations of the deck's first operating point, from its log."""
    path = os.path.join(os.path.dirname(raw), "ngspice.log")
    with open(path, encoding="utf-8", errors="replace") as handle:
        found = ITERATIONS.findall(handle.read())
    if len(found) != 1:
        raise RunError(f"{path}: {len(found)} iteration counts, expected one")
    return int(found[0])


# ---------------------------------------------------------------------------
# ASCII raw files
# ---------------------------------------------------------------------------

def number(text, path):
    try:
        if "," in text:
            real, imag = text.split(",")
            value = complex(float(real), float(imag))
        else:
            value = float(text)
    except ValueError:
        raise RunError(f"{path}: unparsed value '{text}'") from None
    if not cmath.isfinite(value):
        raise RunError(f"{path}: value {text} is not finite")
    return value


def read_raw(path):
    """Plot name, variable names and one list of values per variable."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    header, names, values_at = {}, [], None
    for index, line in enumerate(lines):
        if line == "Values:":
            values_at = index + 1
            break
        if line == "Variables:":
            continue
        if line.startswith("\t"):
            fields = line.split()
            if len(fields) < 2:
                raise RunError(f"{path}: unparsed variable line '{line}'")
            names.append(fields[1])
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        else:
            raise RunError(f"{path}: unparsed header line '{line}'")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RunError(f"{path}: header without variable or point count") from None
    if values_at is None or count != len(names) or points < 1:
        raise RunError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")

    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise RunError(f"{path}: {len(fields)} fields, expected {points * (count + 1)}")
    columns = [[] for _ in names]
    for point in range(points):
        row = fields[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RunError(f"{path}: point {point} is numbered '{row[0]}'")
        for column, text in zip(columns, row[1:]):
            column.append(number(text, path))
    return header.get("Plotname", ""), names, columns


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def compare(kit_path, other_path):
    """Figures compared, figures out of the bound, and the worst of them."""
    kit_plot, kit_names, kit_columns = read_raw(kit_path)
    plot, names, columns = read_raw(other_path)
    if (plot, names) != (kit_plot, kit_names):
        raise RunError(f"{other_path}: plot or vectors differ from {kit_path}")
    if [len(column) for column in columns] != [len(column) for column in kit_columns]:
        raise RunError(f"{other_path}: point count differs from {kit_path}")

    compared, out, worst = 0, 0, None
    # the first vector is the sweep (voltage or frequency): equal by construction
    for name, kit_column, column in zip(names, kit_columns, columns):
        for point, (a, b) in enumerate(zip(kit_column, column)):
            compared += 1
            bound = RELATIVE * max(abs(a), abs(b)) + FLOOR
            excess = abs(a - b) / bound
            if excess > 1:
                out += 1
                if worst is None or excess > worst[0]:
                    worst = (excess, name, point, kit_columns[0][point], a, b)
    return compared, out, worst


def describe(worst, other="limited"):
    excess, name, point, sweep, a, b = worst
    sweep = sweep.real if isinstance(sweep, complex) else sweep
    return (f"worst {name} at point {point} (sweep {sweep:.6g}): kit {a:.9g}, {other} {b:.9g}, "
            f"{excess:.3g} x the bound")


def main():
    pdk = os.environ.get("PDK_ROOT")
    passed, failed = 0, 0

    def result(ok, name, text):
        nonlocal passed, failed
        print(f"{'PASS' if ok else 'FAIL'} {name}: {text}")
        if ok:
            passed += 1
        else:
            failed += 1

    # the committed patch is the generator's output for this kit
    try:
        source = make_patch.kit_source(pdk)
        with open(os.path.join(source, make_patch.TARGET), encoding="utf-8", newline="") as handle:
            old = handle.read()
        generated = make_patch.unified_diff(old, make_patch.limited_text(old))
        with open(make_patch.PATCH, encoding="utf-8", newline="") as handle:
            committed = handle.read()
        result(generated == committed, "patch",
               "psp103_limit.patch is make_patch.py's output" if generated == committed
               else "psp103_limit.patch differs from make_patch.py's output; run make_patch.py")
    except (make_patch.PatchError, OSError) as error:
        result(False, "patch", str(error))

    try:
        if not pdk:
            raise RunError("PDK_ROOT is not set")
        if not os.path.isfile(LIMITED):
            raise RunError(f"limited build missing: {LIMITED} (make psp-limited)")
        kit = run("kit", pdk, os.path.join(pdk, KIT_OSDI, "psp103.osdi"))
        limited = run("limited", pdk, LIMITED)
        wider = run("wider", pdk, LIMITED, wscale=WIDER)
    except RunError as error:
        result(False, "runs", str(error))
        print(f"{passed} passed, {failed} failed")
        return 1

    try:
        kit_count, limited_count = iterations(kit), iterations(limited)
        result(kit_count != limited_count, "limiting",
               f"first operating point: {kit_count} Newton iterations on the kit's build, "
               f"{limited_count} on the limited build")
    except RunError as error:
        result(False, "limiting", str(error))

    for name in RESULTS:
        try:
            compared, out, worst = compare(os.path.join(kit, f"{name}.raw"),
                                           os.path.join(limited, f"{name}.raw"))
        except RunError as error:
            result(False, name, str(error))
            continue
        if out:
            result(False, name, f"{out} of {compared} figures out of the bound; {describe(worst)}")
        else:
            result(True, name, f"{compared} figures within the bound")

    # negative case: W scaled by 1.001 must be seen in the results
    try:
        outs, total, worst_all = 0, 0, None
        for name in RESULTS:
            compared, out, worst = compare(os.path.join(kit, f"{name}.raw"),
                                           os.path.join(wider, f"{name}.raw"))
            total += compared
            outs += out
            if worst and (worst_all is None or worst[0] > worst_all[0]):
                worst_all = worst
        if outs:
            result(True, "negative", f"W x {WIDER}: {outs} of {total} figures reported different; "
                   f"{describe(worst_all, 'wider')}")
        else:
            result(False, "negative", f"W x {WIDER}: no figure reported different")
    except RunError as error:
        result(False, "negative", str(error))

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
