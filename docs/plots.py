#!/usr/bin/env python3
"""Write the README's plots from the typical-corner runs of `signoff run` (build/signoff/recava/spec/...):

    docs/system_tt.png   the whole IP at tt: slow mode, mode rise, six sampling kicks, mode fall (bench system)
    docs/tempco_tt.png   vref against temperature at the trimmed code, tt (bench trim)

The PNGs are generated files: run `make plots` after `make test`, and commit them with this script.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from recava import measure, post, spice  # noqa: E402

SPEC = ROOT / "build/signoff/recava/spec"


def system():
    d = measure.read_wrdata(SPEC / "system/tt/system.txt")
    t, mode, v = (d[k] for k in d)
    rise, fall = post.mode_edges(t, mode)
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    sel = (t > rise - 100e-6) & (t < fall + 300e-6)
    ax.plot((t[sel] - rise) * 1e6, v[sel] * 1e3, lw=0.8)
    ax.set_xlabel("time after mode rises (us)")
    ax.set_ylabel("vref (mV)")
    ax.set_title("system, tt: mode rise, six 200 fF kicks, mode fall", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "docs/system_tt.png")


def tempco():
    f = spice.parse_figures((SPEC / "trim/tt/corner_trimmed.log").read_text())
    temps = np.arange(0, 71, 5)
    v = np.array([f[f"box_{k}"] for k in range(len(temps))])
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    ax.plot(temps, v * 1e3, "o-", ms=3)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("vref (mV)")
    ax.set_title(f"trim, tt, trimmed code: box TC {measure.box_tc_ppm(temps, v):.0f} ppm/C", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "docs/tempco_tt.png")


if __name__ == "__main__":
    system()
    tempco()
