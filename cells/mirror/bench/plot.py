"""Datasheet plots of the mirror bench (numpy + matplotlib only).
   python plot.py hist OUT.png TITLE label1 mc1.txt [label2 mc2.txt ...]
   python plot.py sweep OUT.png TITLE vin label1 sweep1.txt [...]
mc.txt: '# ...' header, then 'run err_OUT1 err_OUT2 ...' (percent).
sweep.txt: ngspice wrdata pairs 'VO err1 VO err2 ...'."""
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

def hist(out, title, pairs):
    n = len(pairs)
    fig, axs = plt.subplots(1, n, figsize=(3.2 * n, 2.6), squeeze=False)
    for ax, (label, f) in zip(axs[0], pairs):
        d = np.loadtxt(f, comments="#", ndmin=2)
        for k in range(1, d.shape[1]):
            e = d[:, k]
            ax.hist(e, bins=20, alpha=0.6, label=f"OUT{k}: {e.mean():+.2f} +- {e.std(ddof=1):.2f} %")
        ax.set_title(f"{label} ({d.shape[0]} runs)", fontsize=8)
        ax.set_xlabel("ratio error (%)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=6)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)

def sweep(out, title, vin, pairs):
    fig, ax = plt.subplots(figsize=(4.5, 2.8))
    for label, f in pairs:
        d = np.loadtxt(f, ndmin=2)
        for k in range(d.shape[1] // 2):
            ax.plot(d[:, 2 * k], d[:, 2 * k + 1], label=f"{label} OUT{k+1}")
    ax.axvline(vin, color="k", lw=0.5)
    ax.set_ylim(-20, 20)
    ax.set_xlabel("VO (V)", fontsize=8); ax.set_ylabel("ratio error (%)", fontsize=8)
    ax.set_title(title, fontsize=9); ax.tick_params(labelsize=7); ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)

if __name__ == "__main__":
    a = sys.argv[1:]
    if a[0] == "hist":
        hist(a[1], a[2], list(zip(a[3::2], a[4::2])))
    else:
        sweep(a[1], a[2], float(a[3]), list(zip(a[4::2], a[5::2])))
