"""Timing plot of the timing block: the four sampling-switch gate pulses P0..P3 (n gates) and
PB0..PB3 (p gates) over two channel cycles, from a tb_timing.tcl wave file (wrdata, single scale:
time, P0..P3, PB0..PB3, SEL0..SEL3).   python3 plot_timing.py WAVE.txt OUT.png ?VDD?"""
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

wave, out = sys.argv[1], sys.argv[2]
d = np.loadtxt(wave)
t = d[:, 0] * 1e12
t0 = t[0] + 0.25 * (t[-1] - t[0])
m = (t >= t0) & (t <= t0 + 1600)
vdd = float(sys.argv[3]) if len(sys.argv) > 3 else 1.2
fig, ax = plt.subplots(2, 1, figsize=(8, 4.2), sharex=True)
cols = ["C0", "C1", "C2", "C3"]
for k in range(4):
    ax[0].plot(t[m] - t0, d[m, 1 + k], color=cols[k], lw=1.2, label="P%d" % k)
    ax[1].plot(t[m] - t0, d[m, 5 + k], color=cols[k], lw=1.2, label="PB%d" % k)
for a, name in zip(ax, ["n-switch gates P", "p-switch gates PB"]):
    a.axhline(vdd / 2, color="0.6", lw=0.6, ls="--")
    a.set_ylabel("V")
    a.set_title(name, fontsize=9, loc="left")
    a.legend(ncol=4, fontsize=7, loc="upper right")
    a.grid(alpha=0.3)
ax[1].set_xlabel("time (ps), two 800 ps channel cycles, tt 27 C 1.2 V, extracted")
fig.tight_layout()
fig.savefig(out, dpi=90)
print("plot_timing: wrote", out)
