#!/usr/bin/env python3
"""Draw doc/residue_step.png: residue steps of the loop at ss_cold and ss_hot (generator of that plot).

    python3 doc/residue_step.py build/signoff/espra.sim.residue/spec/residue

takes the residue bench's deck of each corner as signoff wrote it (RUN/CORNER/run.sp with its
cells.spice), runs it again in a scratch folder with its measurements replaced by a waveform dump,
and plots three clocks: level 0's feedback clock (the residue of -0.95 of the span end, a full-span
step at S), then level 1 (input -0.5 of the span end, d0 = -1: region -1) in its clock 0 (the gm's
current into S, cell A tracking it) and clock 1 (cell B's copies and the reference into S while A
tracks the residue): the current into S from each source, S's potential against VLOOP (its dip and
recovery), cell A's gate, and the switch drives.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

VECS = ["i(v.xana.xcore.vsense_in)", "i(v.xana.xcore.vsense_cp)", "i(v.xana.xcore.vsense_ref)",
        "v(xana.xcore.xa.ga)", "v(xana.smp)", "v(xana.tag)", "v(xana.ta)", "v(xana.fbs)",
        "v(xana.xcore.s)", "v(VLOOP)"]
LEVEL = 1            # the bench's level index: -0.5 of vfs, d0 = -1 (region -1), after level 0's clock 1


def run(src: Path, work: Path) -> np.ndarray:
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (work / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{osdi / m}'\n" for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    (work / "cells.spice").write_text((src / "cells.spice").read_text())
    deck = (src / "run.sp").read_text()
    tran = re.search(r"(?m)^tran .*$", deck).group(0)
    deck = re.sub(r"(?s)\.control.*?\.endc", f".control\n{tran}\nwrdata wave.txt {' '.join(VECS)}\n.endc", deck)
    (work / "run.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    if r.returncode != 0 or not (work / "wave.txt").exists():
        sys.exit(f"residue_step: ngspice failed in {work}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    d = np.loadtxt(work / "wave.txt")
    return np.column_stack([d[:, 0]] + [d[:, 2 * k + 1] for k in range(len(VECS))])


def main(runs: Path):
    fig, axes = plt.subplots(4, 2, figsize=(8, 7.5), sharex=True)
    for col, corner in enumerate(("ss_cold", "ss_hot")):
        with tempfile.TemporaryDirectory() as tmp:
            d = run(runs / corner, Path(tmp))
        tclk = 1e-7
        toff = float(re.search(r"(?m)^\.param toff=\{(\d+)\*tclk\}", (runs / corner / "run.sp").read_text()).group(1))
        t0 = (toff + 2 * LEVEL) * tclk
        m = (d[:, 0] >= t0 - tclk) & (d[:, 0] <= t0 + 2 * tclk)
        t = (d[m, 0] - t0) * 1e9
        a, s_ax, b, c = axes[:, col]
        s_ax.plot(t, (d[m, 9] - d[m, 10]) * 1e3, color="C3")
        s_ax.set_ylim(-80, 40)
        s_ax.grid(True, alpha=0.3)
        a.plot(t, d[m, 1] * 1e6, label="gm")
        a.plot(t, d[m, 2] * 1e6, label="copies")
        a.plot(t, d[m, 3] * 1e6, label="reference")
        a.set_title(corner)
        b.plot(t, d[m, 4], color="k")
        for k, name in enumerate(("SMP", "TAG", "TA", "FB")):
            c.plot(t, d[m, 5 + k] + 1.5 * k, label=name)
        a.grid(True, alpha=0.3); b.grid(True, alpha=0.3); c.grid(True, alpha=0.3)
        c.set_xlabel("time from clock 0 of level 1 (ns)")
    axes[0, 0].set_ylabel("current into S (uA)")
    axes[1, 0].set_ylabel("S - VLOOP (mV)")
    axes[2, 0].set_ylabel("cell A's gate (V)")
    axes[3, 0].set_ylabel("drives (V, offset)")
    axes[0, 1].legend(fontsize=7)
    axes[3, 1].legend(fontsize=7, loc="upper right")
    fig.suptitle("Level 0's residue clock, then level 1 (input -0.5 of the span end, d0 = -1); "
                 "residue bench deck", fontsize=9)
    fig.tight_layout()
    out = Path(__file__).with_name("residue_step.png")
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/espra.sim.residue/spec/residue"))
