"""plot_mc.py -- comparator offset histogram and yield-versus-offset-limit table (the seed
paper's method: probability density of the input offset over the Monte Carlo runs, mean,
sigma, and the yield = share of runs with |offset| within each limit).

usage: python plot_mc.py --png OUT.png --table OUT.md --title TEXT LABEL=mc_offsets.txt[:COL] ...
Each input file: whitespace columns, '#' comments; COL (default 0) = comparator threshold,
1 = preamp-only zero crossing (run_bench.tcl writes both).  Values in V.  Prints the table.
"""
import argparse
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMITS_MV = [1.0, 2.0, 3.0, 5.0, 7.5, 10.0, 15.0]


def read(path, col):
    vals = []
    with open(path) as fh:
        for line in fh:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            w = line.split()
            if len(w) > col:
                vals.append(float(w[col]))
    return np.array(vals) * 1e3  # mV


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--png", required=True)
    ap.add_argument("--table", required=True)
    ap.add_argument("--title", default="")
    ap.add_argument("inputs", nargs="+")
    a = ap.parse_args()
    sets = []
    for item in a.inputs:
        label, _, spec = item.partition("=")
        path, _, col = spec.partition(":")
        v = read(path, int(col) if col else 0)
        if len(v) < 2:
            sys.exit(f"plot_mc: {path} has {len(v)} values")
        sets.append((label, v))
    rows = ["| netlist | runs | mean (mV) | sigma (mV) | yield at " + " | ".join(f"±{l:g} mV" for l in LIMITS_MV) + " |",
            "|---|---:|---:|---:|" + "---:|" * len(LIMITS_MV)]
    for label, v in sets:
        y = [100.0 * np.mean(np.abs(v) <= l) for l in LIMITS_MV]
        rows.append(f"| {label} | {len(v)} | {v.mean():.3f} | {v.std(ddof=1):.3f} | "
                    + " | ".join(f"{x:.1f} %" for x in y) + " |")
    table = "\n".join(rows) + "\n"
    with open(a.table, "w") as fh:
        fh.write(table)
    print(table, end="")
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    span = max(np.abs(v).max() for _, v in sets) * 1.05
    bins = np.linspace(-span, span, 31)
    xs = np.linspace(-span, span, 300)
    for label, v in sets:
        m, s = v.mean(), v.std(ddof=1)
        ax.hist(v, bins=bins, density=True, alpha=0.45, label=f"{label}: mean {m:.2f} mV, sigma {s:.2f} mV, n={len(v)}")
        ax.plot(xs, np.exp(-0.5 * ((xs - m) / s) ** 2) / (s * np.sqrt(2 * np.pi)), lw=1.2)
    ax.set_xlabel("input offset (mV)")
    ax.set_ylabel("probability density (1/mV)")
    ax.set_title(a.title, fontsize=10)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(a.png)


if __name__ == "__main__":
    main()
