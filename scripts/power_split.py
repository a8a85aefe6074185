# ---------------------------------------------------------------------------
# power_split.py    each block's share of the channel's power
# ---------------------------------------------------------------------------
# Runs the first 30 conversion periods of the channel bench with an ammeter in
# each block's supply. The ammeters sit in a copy of the top level written to
# the run folder, never in the IP's own netlist.

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START, STOP = 560e-6, 860e-6


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def split_top(text):
    """The top level with every block's VDD pin (and vdiv's VREF) on an ammeter of its own."""
    blocks, lines, joined = [], [], []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if words and words[0].lower().startswith("x") and "VDD" in words:
            name = words[0]
            words = [f"vdd_{name}" if word == "VDD" else word for word in words]
            lines += [" ".join(words), f"vsup_{name} VDD vdd_{name} 0"]
            blocks.append((name, words[-1], "vdd"))
        elif words and words[0] == "xdiv":
            lines += [" ".join(f"vref_xdiv" if word == "VREF" else word for word in words), "vsup_xdiv VREF vref_xdiv 0"]
            blocks.append(("xdiv", "vdiv", "vref"))
        else:
            lines.append(line)
    if not blocks:
        fail("no block instance with a VDD pin in the top level")
    return "\n".join(lines), blocks


def bench_body(text):
    """The channel deck less its title, its include of the top level and its control block."""
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    body = re.sub(r"(?im)^\.include\s+\S*clinic_ohm\.spice\s*$", "", body)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    return "\n".join(body.split("\n")[1:])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this as the power bench")
    try:
        top = open(os.path.join(ROOT, "cells", "clinic_ohm.spice")).read()
        deck = open(os.path.join(ROOT, "benches", "channel.sp")).read()
    except OSError as error:
        fail(f"cannot read {error.filename}")
    # ngspice lowers the case of a sim_args path, so the image is linked here.
    image = os.path.join(ROOT, "build", "seq", "sequencer_cosim.vvp")
    if not os.path.exists(image):
        fail(f"{image} is missing; run make seq")
    link = os.path.join(folder, "cosim.vvp")
    if os.path.lexists(link):
        os.unlink(link)
    os.symlink(image, link)
    split, blocks = split_top(top.replace("$ROOT/build/seq/sequencer_cosim.vvp", "./cosim.vvp"))
    measures = [f"meas tran i_{name} avg i(v.xdut.vsup_{name}) from={START} to={STOP}" for name, _, _ in blocks]
    measures += [f"meas tran i_{source} avg i({source}) from={START} to={STOP}" for source in ("vdd", "vrefsrc", "vdumpsrc", "vsens")]
    measures.append(f"meas tran i_virefp avg v(irefp) from={START} to={STOP}")
    text = "\n".join([
        "* clinic-ohm power split", f".include {header}", f".include {netlist}", split, bench_body(deck),
        ".control", "set num_threads=1", f"tran 1u {STOP + 5e-6}", *measures, ".endc", ".end", ""])
    path = os.path.join(folder, "power_split.sp")
    open(path, "w").write(text)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    open(os.path.join(folder, "power_split.log"), "w").write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*Timestep too small)", done.stdout):
        fail(f"ngspice failed, see {folder}/power_split.log")
    found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(i_\w+)\s*=\s*(\S+)", done.stdout)}
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    wanted = [f"i_{name.lower()}" for name, _, _ in blocks] + ["i_vdd", "i_vrefsrc", "i_vdumpsrc", "i_vsens", "i_virefp"]
    if missing := [name for name in wanted if name not in found]:
        fail(f"the measures {', '.join(missing)} gave no value, see {folder}/power_split.log")
    sensor = abs(found["i_vsens"])
    for name, cell, supply in blocks:
        current = found[f"i_{name.lower()}"]
        if cell == "dac_array":
            current -= sensor
        print(f"{cell}_uw = {abs(current) * (vdd if supply == 'vdd' else vref) * 1e6:.4f}")
    print(f"vdump_uw = {abs(found['i_vdumpsrc']) * vref * 1e6:.4f}")
    iref = float(os.environ["SIGNOFF_IREF"]) * found["i_virefp"]
    print(f"iref_uw = {iref * 1e6:.4f}")
    total = abs(found["i_vdd"]) * vdd + abs(found["i_vrefsrc"]) * vref + abs(found["i_vdumpsrc"]) * vref + iref - sensor * vdd
    print(f"total_uw = {total * 1e6:.4f}")


if __name__ == "__main__":
    main()
