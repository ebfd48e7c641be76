#!/usr/bin/env python3
"""Draw the README's plots from a sign-off run's logs (the generator of doc/*.png).

    python3 doc/plots.py build/signoff/espra

reads RUN/spec/convert16/CORNER/run.log (codes of the 16 levels) for each corner found, and
writes doc/convert16.png: each code against its level with the line through the end levels,
and the distance from that line in LSB.
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def codes(log: Path):
    found = dict(re.findall(r"(?m)^code_(\d+) = (\d+)", log.read_text()))
    return np.array([int(found[str(j)]) for j in range(16)]) if len(found) == 16 else None


def main(run: Path):
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    j = np.arange(16)
    for log in sorted(run.glob("spec/convert16/*/run.log")):
        c = codes(log)
        if c is None:
            continue
        line = c[0] + (c[15] - c[0]) * j / 15
        a.plot(j, c, "o-", ms=3, label=log.parent.name)
        b.plot(j, c - line, "o-", ms=3, label=log.parent.name)
    a.set_ylabel("code")
    a.legend(fontsize=7)
    b.axhline(1.5, color="k", lw=0.8, ls="--")
    b.axhline(-1.5, color="k", lw=0.8, ls="--")
    b.set_ylabel("code - end-point line (LSB)")
    b.set_xlabel("input level j (VINP - VINN = -vfs + 2 vfs j / 15)")
    fig.suptitle("ESPRA 16-level conversion, transistors (sign-off run, schematics)", fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/convert16.png", dpi=90)


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/espra"))
