#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_plots.py  the model's spectrum and INL/DNL plots
# ----------------------------------------------------------------------------
# python3 doc/plots/model_plots.py SNDR_DIR INL_DNL_TABLE   (make model-plots)
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

run, table = Path(sys.argv[1]), Path(sys.argv[2])
out = Path(__file__).resolve().parent
fs = 7680.0

# spectrum of the mains wave, ch1, no window
rows = np.loadtxt(run / "wave_codes.txt", dtype=int)
codes = rows[rows[:, 1] == 1][:, 2]
x = (codes - 511.5) / 1024.0
n = len(x)
spec = np.abs(np.fft.rfft(x)) ** 2 * 2 / n ** 2
spec[0] /= 2
full = 0.5 ** 2 / 2
db = 10 * np.log10(np.maximum(spec, 1e-20) / full)
f = np.arange(len(spec)) * fs / n
fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
ax.plot(f, db, lw=0.6)
ax.set_xlim(0, fs / 2)
ax.set_ylim(-140, 5)
ax.set_xlabel("frequency (Hz)")
ax.set_ylabel("power (dBFS)")
ax.set_title(f"model, mains wave at -1 dBFS peak, {n} samples, tt")
ax.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(out / "model_spectrum.png")

# INL and DNL of every code
t = np.loadtxt(table)
fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
a1.plot(t[:, 0], t[:, 1], lw=0.6)
a1.set_ylabel("INL (LSB)")
a2.plot(t[:, 0], t[:, 2], lw=0.6)
a2.set_ylabel("DNL (LSB)")
a2.set_xlabel("code")
a1.set_title("model, slow ramp, noise off, tt")
for a in (a1, a2):
    a.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(out / "model_inl_dnl.png")
