# ---------------------------------------------------------------------------
# search_sweep.py    search residual over 2 LSB, limited build
# ---------------------------------------------------------------------------
"""Run the search bench over the sweep points on the limited PSP 103 build."""

import argparse
import concurrent.futures
import os
import re
import signal
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweep_points  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECKER = os.path.join("scripts", "limited_check.py")
RANGE_SEL = 1
RESIDUAL_LIMIT = 1.0
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class SweepError(Exception):
    pass


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------

def parse(output):
    """residual_lsb and dac_code from limited_check's output; either missing fails."""
    found = {}
    for name in ("residual_lsb", "dac_code"):
        matches = re.findall(rf"^search\.{name} = {NUMBER}\s*$", output, re.MULTILINE)
        if len(matches) != 1:
            raise SweepError(f"search.{name} printed {len(matches)} times, not once")
        found[name] = float(matches[0])
    if not found["dac_code"].is_integer() or not 0 <= found["dac_code"] <= 255:
        raise SweepError(f"search.dac_code = {found['dac_code']:g} is not a code of 0 to 255")
    found["dac_code"] = int(found["dac_code"])
    return found


def worst(rows):
    """The row of largest |residual|; the first of equals."""
    if not rows:
        raise SweepError("no residual to judge")
    return max(rows, key=lambda row: abs(row["residual_lsb"]))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# Each run is started in its own session, so that a time-out also ends the
# ngspice process that limited_check starts below it.

def run_point(checker, rsensor, tag, timeout):
    command = [sys.executable, checker, "search", "--at", f"rsensor={rsensor}", "--at", f"range_sel={RANGE_SEL}",
               "--tag", tag]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise SweepError(f"timed out after {timeout:g} s") from None
    if process.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise SweepError(f"exit {process.returncode}: {last[0]}")
    return parse(output)


def sweep(checker, values, jobs, tag, timeout):
    rows, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_point, checker, value, tag, timeout): value for value in values}
        for future in concurrent.futures.as_completed(futures):
            value = futures[future]
            try:
                rows.append({"rsensor": value, **future.result()})
            except SweepError as error:
                failures.append((value, str(error)))
    rows.sort(key=lambda row: float(row["rsensor"]))
    failures.sort(key=lambda failure: float(failure[0]))
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="runs at a time, one ngspice thread each")
    parser.add_argument("--tag", default="sweep", help="subfolder of build/limited for the runs")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds allowed to one run")
    parser.add_argument("--checker", default=CHECKER, help="the limited_check script to call")
    arguments = parser.parse_args(argv)

    values = [f"{value:.6g}" for value in sweep_points.points()]
    rows, failures = sweep(arguments.checker, values, arguments.jobs, arguments.tag, arguments.timeout)

    # Table
    print(f"{'rsensor':>12}  {'residual_lsb':>12}  {'dac_code':>8}")
    for row in rows:
        print(f"{row['rsensor']:>12}  {row['residual_lsb']:>12.4f}  {row['dac_code']:>8d}")
    for value, reason in failures:
        print(f"{value:>12}  run failed: {reason}")

    # Verdict
    status = 0
    if failures:
        print(f"search sweep: {len(failures)} of {len(values)} runs failed")
        status = 1
    if rows:
        top = worst(rows)
        print(f"worst residual = {top['residual_lsb']:.4f} LSB at rsensor = {top['rsensor']}")
        outside = [row for row in rows if abs(row["residual_lsb"]) > RESIDUAL_LIMIT]
        if outside:
            print(f"search sweep: {len(outside)} of {len(rows)} residuals beyond +/-{RESIDUAL_LIMIT:g} LSB")
            status = 1
    if status == 0:
        print(f"search sweep: all {len(values)} residuals within +/-{RESIDUAL_LIMIT:g} LSB")
    return status


if __name__ == "__main__":
    sys.exit(main())
