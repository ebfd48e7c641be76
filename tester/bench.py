"""The `tester` bench: the production test procedure run on the transistors.

signoff runs this once for each corner and sample (`python3 -m tester.bench`), with the
corner's models in $SIGNOFF_HEADER and the leaves' netlists in $SIGNOFF_NETLIST. It writes
one ngspice deck in $SIGNOFF_DIR that holds the analog block and the controller in test mode
(TM = 1), converts four input levels for two frames each, and reads in the same run:
  - the test pin: B's held sample in window 1 and A's held residue in window 3 (currents
    out of ATEST, held at VLOOP), with RAW, written as a record file (tm_records.txt);
  - the loop: x0 = the current into S at the end of clock 0's phase 1 (sense source
    vsense_in) and x1 = the current into S at the end of clock 2's phase 1 (the copies'
    and references' sense sources), the in-loop residue step of the same frame.
The tester procedure (tester.espra_tester) reads the records and takes the gain from each
pair of levels with the same d0; the in-loop gain of the same pair comes from the sense
sources. Prints `gain_error_pct` for each pair (the row's figure), with both gains.
Exits non-zero when the simulation or the procedure fails.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from tester import espra_tester as tp

# Input levels as fractions of the span end vfs: pairs with the same d0 (0, then +1).
LEVELS = [-0.18, 0.18, 0.48, 0.72]
PAIRS = [(0, 1), (2, 3)]
FRAMES = 2                  # frames per level: the tester averages them
WIN = (0.30, 0.46)          # read window inside phase 1, in clock periods


def deck(root: Path, header: str, netlist: str, out: Path) -> str:
    timing = (root / "benches/timing.spice").read_text().replace("$ROOT", str(root))
    (out / "timing_tm.spice").write_text(timing)
    nframes = len(LEVELS) * FRAMES
    levels = " ".join(f"{v:g}" for v in LEVELS)
    return f"""* ESPRA tester bench (written by tester/bench.py)
.include {header}
.include {netlist}
.include {root}/benches/conditions.spice
.include {root}/netlist/espra_analog.spice
.include {root}/netlist/espra_ctrl_cosim.spice
.include {out}/timing_tm.spice
vtm TM 0 {{dvdd}}
* frame f (10 clocks from t0 + 10 f tclk) converts level floor(f / {FRAMES}); set 2 clocks before
bfr FIDX 0 v = max(0, floor((time - t0 + 2*tclk)/(10*tclk)))
.func lvl(l) {{ {" : ".join(f"l < {i + 0.5} ? {v:g}" for i, v in enumerate(LEVELS[:-1]))} : {LEVELS[-1]:g} }}
bvin VINS 0 v = vinn + vfs*lvl(floor((v(FIDX) + 0.5)/{FRAMES}))
rvin VINS VINR 100
cvin VINR 0 10p
evin VINP 0 VINR 0 1
.control
tran 0.2n {1.2e-6 + nframes * 1e-6 + 0.1e-6:.4g}
let tc = v(TCLKV)[0]
let t0 = 12*tc
let f = 0
while f < {nframes}
  let fs = t0 + 10*f*tc
  let ta = fs + {WIN[0]}*tc
  let tb = fs + {WIN[1]}*tc
  meas tran x0 avg i(v.xana.xcore.vsense_in) from=$&ta to=$&tb
  let ta = fs + (1 + {WIN[0]})*tc
  let tb = fs + (1 + {WIN[1]})*tc
  meas tran held avg i(v.xana.xcore.vsense_at) from=$&ta to=$&tb
  let ta = fs + (2 + {WIN[0]})*tc
  let tb = fs + (2 + {WIN[1]})*tc
  meas tran xc avg i(v.xana.xcore.vsense_cp) from=$&ta to=$&tb
  meas tran xr avg i(v.xana.xcore.vsense_ref) from=$&ta to=$&tb
  let ta = fs + (3 + {WIN[0]})*tc
  let tb = fs + (3 + {WIN[1]})*tc
  meas tran res avg i(v.xana.xcore.vsense_at) from=$&ta to=$&tb
  let tr = fs + 2.5*tc
  meas tran rp find v(RAW1) at=$&tr
  meas tran rn find v(RAW0) at=$&tr
  let x1 = xc + xr
  echo "REC $&f $&rp $&rn $&held $&res $&x0 $&x1"
  let f = f + 1
end
.endc
.end
"""


def main() -> int:
    root = Path.cwd()
    out = Path(os.environ.get("SIGNOFF_DIR", "build/tester_bench"))
    out.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    dvdd = float(os.environ.get("SIGNOFF_DVDD", os.environ.get("SIGNOFF_VDD", "1.2")))
    vfs = float(re.search(r"vfs=([0-9.eE+-]+)", (root / "benches/conditions.spice").read_text())[1])
    path = out / "tester.spice"
    path.write_text(deck(root, header, netlist, out))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=out, capture_output=True, text=True)
    (out / "tester.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?m)^Error", run.stdout + run.stderr):
        print("tester bench: ngspice failed; see tester.log", file=sys.stderr)
        return 1
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("REC ")]
    if len(rows) != len(LEVELS) * FRAMES:
        print(f"tester bench: {len(rows)} frames read, {len(LEVELS) * FRAMES} expected", file=sys.stderr)
        return 1
    loop = {}
    lines = [tp.HEADER, "# written by tester/bench.py from one transistor-level run"]
    for f, rp, rn, held, res, x0, x1 in rows:
        f = int(float(f))
        level, frame = divmod(f, FRAMES)
        raw_p, raw_n = int(float(rp) > dvdd / 2), int(float(rn) > dvdd / 2)
        vin = LEVELS[level] * vfs
        lines.append(f"{level} {vin:.6f} {frame} {raw_p} {raw_n} {float(held):.6e} {float(res):.6e}")
        loop.setdefault(level, []).append((float(x0), float(x1)))
    rec = out / "tm_records.txt"
    rec.write_text("\n".join(lines) + "\n")
    data = tp.read_records(rec, levels=list(range(len(LEVELS))))
    for a, b in PAIRS:
        g_test = tp.gain_from_levels(data[a], data[b])
        (x0a, x1a), (x0b, x1b) = (tuple(sum(v) / len(v) for v in zip(*loop[i])) for i in (a, b))
        g_loop = (x1b - x1a) / (x0b - x0a)
        print(f"tester_gain = {g_test:.6f}")
        print(f"loop_gain = {g_loop:.6f}")
        print(f"gain_error_pct = {100 * (g_test / g_loop - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
