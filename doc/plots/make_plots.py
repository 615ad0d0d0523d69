#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py  residue and settling plots for the datasheet
# ----------------------------------------------------------------------------
# python3 doc/plots/make_plots.py [RUN_DIR]     (default build/signoff/okera/spec)
# The PNGs beside this file are its output; the datasheet names the run they came from.
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/okera/spec")
out = Path(__file__).resolve().parent


def table(path):
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}


# Residue: Y over the ch0 word of the third frame (88 % of full scale), with each strobe marked.
c = table(run / "conv/tt/conv_wave.txt")
t, yd, st = c["time"], c["yp"] - c["yn"], c["strobe"]
rises = t[np.where((st[1:] > 0.9) & (st[:-1] <= 0.9))[0]]
first = rises[40]                      # word 4 (ch0, 88 %): strobes 40..49
sel = (t > first - 4e-6) & (t < first + 28e-6)
fig, ax = plt.subplots(figsize=(7, 3.2), dpi=110)
ax.plot((t[sel] - first) * 1e6, yd[sel], lw=0.8, color="tab:blue", label="Y (differential)")
for r in rises[40:50]:
    ax.axvline((r - first) * 1e6, color="0.8", lw=0.6, zorder=0)
    ax.plot((r - first) * 1e6, np.interp(r - 5e-9, t, yd), "o", ms=3, color="tab:red")
for th in (0.125, -0.125):
    ax.axhline(th, color="tab:green", lw=0.6, ls="--")
ax.set_xlabel("time from cycle 1's strobe (us)")
ax.set_ylabel("Y (V)")
ax.set_title("Residue of one conversion, 88 % level, tt (conv bench, core extracted)", fontsize=9)
ax.set_ylim(-0.8, 0.8)
fig.tight_layout()
fig.savefig(out / "residue.png")

# Settling: each phase's window from its falling edge, against its final value.
s = table(run / "settle/tt/settle_wave.txt")
t, y = s["time"], s["yd"]
fig, ax = plt.subplots(figsize=(7, 3.2), dpi=110)
# the windows of the settle bench (signoff/okera.toml): P1 and P3 of ch0, P2 of ch1
for name, t0, t1 in (("P1", 27.0e-6, 31.99e-6), ("P2", 69.0e-6, 73.99e-6), ("P3", 33.5e-6, 38.49e-6)):
    m = (t >= t0) & (t <= t0 + 0.6e-6)
    final = np.interp(t1, t, y)
    err = np.abs(y[m] - final) / (1.0 / 1024)
    ax.semilogy((t[m] - t0) * 1e9, np.maximum(err, 1e-3), lw=0.9, label=name)
ax.axhline(0.25, color="k", lw=0.6, ls="--")
ax.axvline(400, color="k", lw=0.6, ls=":")
ax.set_xlabel("time from the phase's falling edge (ns)")
ax.set_ylabel("|Y - final| (LSB)")
ax.set_title("Settling in P1, P2, P3 from the real gap state, tt (settle bench, core extracted)", fontsize=9)
ax.legend(fontsize=8)
fig.tight_layout()
fig.savefig(out / "settle.png")
print("wrote", out / "residue.png", out / "settle.png")
