#!/usr/bin/env python3
"""Sense pair offset on mismatch samples"""
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

# usage: sense_offset.py HEADER SPICEINIT_DIR NETLIST COPIES SEED OUT_DIR
# HEADER is the kit header that signoff writes for a corner (a run.sp up to
# its cells include), and SPICEINIT_DIR the spice folder beside it, so that
# ngspice reads the kit as signoff does. Mismatch is switched on here, and
# each copy of the sense front end draws its own devices.

DEVICES = ["MPR", "MPN", "MNR", "MNA", "MNB", "MPK", "MA", "MB", "MPASS"]
SENSE_UA = 26.0
DROP_V = 0.027


def sizes(netlist):
    text = Path(netlist).read_text().replace("\n+", " ")
    found = {}
    for name in DEVICES:
        line = re.search(r"^X%s \S+ \S+ \S+ \S+ (sky130_fd_pr__\w+) (.*)$" % name, text, re.M)
        params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line.group(2)))
        found[name] = (line.group(1), float(params["W"]), float(params["L"]), int(params["mult"]))
    return found


def device(name, model, w, l, m, d, g, s, b):
    area = w * 0.29
    perimeter = 2 * (w + 0.29)
    return (f"X{name} {d} {g} {s} {b} {model} L={l} W={w} nf=1 ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g} nrd={0.29 / w:.4g} nrs={0.29 / w:.4g} "
            f"sa=0 sb=0 sd=0 mult={m} m={m}\n")


def deck(header, found, copies, seed):
    text = Path(header).read_text()
    text = re.sub(r"MC_MM_SWITCH=\d", "MC_MM_SWITCH=1", text)
    text = re.sub(r"seed=\d+", f"seed={seed}", text)
    text += f"vvs vs 0 {{vdd}}\nvsw sws 0 {{vdd-{DROP_V}}}\nvav avdd 0 {{vdd}}\n"
    for k in range(copies):
        # one front end in its sensing state, CT held at 0.4 V
        nets = {
            "MPR": (f"ib{k}", f"ib{k}", "avdd", "avdd"),
            "MPN": (f"nb{k}", f"ib{k}", "avdd", "avdd"),
            "MNR": (f"nb{k}", f"nb{k}", "0", "0"),
            "MNA": (f"vc{k}", f"nb{k}", "0", "0"),
            "MNB": (f"pg{k}", f"nb{k}", "0", "0"),
            "MPK": (f"ct{k}", f"ib{k}", "avdd", "avdd"),
            "MA": (f"vc{k}", f"vc{k}", f"sd{k}", "vs"),
            "MB": (f"pg{k}", f"vc{k}", "sws", "vs"),
            "MPASS": (f"ct{k}", f"pg{k}", f"sd{k}", "vs"),
        }
        for name in DEVICES:
            model, w, l, m = found[name]
            text += device(f"{name}_{k}", model, w, l, m, *nets[name])
        text += f"is{k} vs sd{k} {SENSE_UA}u\nib{k} ib{k} 0 2u\nvct{k} ct{k} 0 0.4\n"
    text += ".control\nset num_threads=1\nop\n"
    for k in range(copies):
        text += f"echo pair {k} $&v(sd{k}) $&v(sws) $&i(vct{k})\n"
    text += ".endc\n.end\n"
    return text


def main():
    header, spiceinit, netlist, copies, seed, out = sys.argv[1:7]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    found = sizes(netlist)
    print("sizes: " + ", ".join(f"{n} W{w:g} L{l:g} x{m}" for n, (_, w, l, m) in found.items()), flush=True)

    # run the copies at one operating point
    path = out / f"sense_offset_{seed}.sp"
    path.write_text(deck(header, found, int(copies), seed))
    print(f"running {path}", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(spiceinit).resolve()))
    run = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=out, env=env)
    log = run.stdout + run.stderr
    (out / f"sense_offset_{seed}.log").write_text(log)

    # offset of SD against SW_SENSE, and the error of the current into C_T
    offset_mv, error_ua = [], []
    for sd, sw, ict in re.findall(r"^pair \d+ (\S+) (\S+) (\S+)", log, re.M):
        offset_mv.append((float(sd) - float(sw)) * 1e3)
        error_ua.append(float(ict) * 1e6 - SENSE_UA)
    if len(offset_mv) != int(copies):
        sys.exit(f"only {len(offset_mv)} of {copies} pairs solved")
    print(f"pairs = {len(offset_mv)}")
    print(f"offset_mean_mv = {statistics.mean(offset_mv):.3f}")
    print(f"offset_sigma_mv = {statistics.pstdev(offset_mv):.3f}")
    print(f"ct_error_sigma_ua = {statistics.pstdev(error_ua):.4f}")


if __name__ == "__main__":
    main()
