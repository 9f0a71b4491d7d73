"""Datasheet plot of the transmission-gate bench: Ron vs input voltage per corner/netlist.
   python plot.py OUT.png TITLE label1 ron1.txt [label2 ron2.txt ...]   (ngspice wrdata: VIN RON)"""
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
out, title, rest = sys.argv[1], sys.argv[2], sys.argv[3:]
fig, ax = plt.subplots(figsize=(5, 3))
for label, f in zip(rest[0::2], rest[1::2]):
    d = np.loadtxt(f, ndmin=2)
    ax.plot(d[:, 0], d[:, 1], label=label, lw=1)
ax.axvspan(0.8, 1.2, color="k", alpha=0.08, label="signal range")
ax.set_ylim(0, 600)
ax.set_xlabel("IN (V)", fontsize=8); ax.set_ylabel("Ron (ohm)", fontsize=8)
ax.set_title(title, fontsize=9); ax.tick_params(labelsize=7); ax.legend(fontsize=6, ncol=2)
ax.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(out, dpi=80)
