#!/usr/bin/env python3
"""Plot the last switching periods of a steady bench record.

Usage: steady_waveforms.py STEADY.dat OUT.png TITLE
The record is the steady.dat that benches/steady.sp writes in its run folder.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_record(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            fields = line.split()
            if len(fields) != len(names):
                raise SystemExit(f"{path}: a line has {len(fields)} fields, not {len(names)}")
            for name, value in zip(names, fields):
                columns[name].append(float(value))
    return columns


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    path, out, title = sys.argv[1:]
    record = read_record(path)
    time = record["time"]

    # keep the last 4 us
    start = time[-1] - 4e-6
    keep = [i for i, t in enumerate(time) if t >= start]
    t_us = [(time[i] - start) * 1e6 for i in keep]

    figure, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    axes[0].plot(t_us, [record["vout"][i] * 1e3 for i in keep], linewidth=0.8)
    axes[0].set_ylabel("Vout (mV)")
    axes[1].plot(t_us, [record["il"][i] * 1e3 for i in keep], linewidth=0.8)
    axes[1].set_ylabel("coil (mA)")
    axes[2].plot(t_us, [record["hs"][i] for i in keep], linewidth=0.8)
    axes[2].set_ylabel("HS")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=9)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
