"""The `tester` bench: the production test procedure run on the transistors.

signoff runs this once for each corner and sample (`python3 -m tester.bench`), with the
corner's models and parameters in $SIGNOFF_HEADER (vdd, dvdd and fclk from there alone) and
the leaves' netlists in $SIGNOFF_NETLIST. It writes ngspice decks in $SIGNOFF_DIR that hold
the analog block and the controller in test mode (TM = 1); each runs ONE transient, frame by
frame: the deck's script stops it in clock 4 of each frame (`stop when time`), reads RAW,
sets the next frame's input (`alter` of a dc source) and resumes.
  - Gain run, every corner, at RELTOL_GAIN: four input levels, one frame each. Each frame
    gives the test pin's two readings of cell A (clock 1: held x0, clock 3: held residue;
    currents out of ATEST, held at VLOOP) with RAW, written as a record file
    (tm_records.txt), and the loop's own x0 (current into S in clock 0's phase 1,
    vsense_in) and x1 (the copies' and references' current into S in clock 2's phase 1,
    vsense_cp + vsense_ref).
  - Bisection run, only with ESPRA_TESTER_BISECT=1 in the environment (`make tester-bisect`,
    at tt, outside CI: no row of the specification judges it, and its 16 frames took 40
    CPU-minutes at tt on a loaded machine), at RELTOL_BISECT: the bisection of both thresholds on RAW
    (tester.espra_tester.bisect_both, 2 + 2*BISECT_STEPS frames), run by the deck's
    script; the frames are written as tm_bisect.txt and the procedure is replayed on
    them, which checks that the script took the procedure's inputs, frame by frame.
  - Level-pair study, only with ESPRA_TESTER_PAIRS=1 (`make tester-pairs`, outside CI): the gain
    run takes STUDY_LEVELS after its own four and prints, for each of PAIRS and STUDY_PAIRS, a
    study line with the gain error from the read window and from the whole route clock
    (clocks 1 and 3 entire); gain_error_pct stays that of PAIRS.
Prints dvdd_v (the DVDD the gain run ran, read from its deck) and reltol; for each pair of
gain levels with the same d0, tester_gain, loop_gain and gain_error_pct (the row's figure);
with the bisection, high_ua, low_ua, high_error_pct, low_error_pct (the threshold bench's names: each
threshold as the held current x0 at the pin and its error in % of the Iref delivered, read
at the sense source vsense_iref) and iref_ua.
`--reltol R` sets the gain run's tolerance (the tolerance study runs it by hand).
Exits non-zero when a simulation or the procedure fails.
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tester import espra_tester as tp

# Gain levels as fractions of the span end VREF: a d0 = 0 pair symmetric about zero (it
# cancels A's even-order readout error, see the procedure), then a d0 = +1 pair; the row holds
# for these two, and a d0 = -1 pair (-0.9, -0.4) misses it (README, "Test mode"). Each level
# sits at least 0.13 Iref from a threshold at every corner (span 0.92 Iref), more than
# the thresholds' 3-sigma limit (Iref/8): at -0.18 of the span a threshold within its limit
# flipped the decision at ff_hot (design failure notes).
LEVELS = [-0.12, 0.12, 0.6, 0.9]
PAIRS = [(0, 1), (2, 3)]
# Level-pair study, only with ESPRA_TESTER_PAIRS=1 (`make tester-pairs`, outside CI): more levels
# after the row's four in the same run, and the pairs they make (indices into LEVELS + STUDY_LEVELS),
# each printed as a study line with its gain error from the window and from the whole route clock;
# the row's figure (gain_error_pct) stays that of PAIRS alone.
STUDY_LEVELS = [-0.9, -0.4, 0.4, -0.15, 0.15]
STUDY_PAIRS = [(4, 5), (6, 3), (7, 8)]
FRAMES = 1                  # frames per gain level: the procedure averages what it gets; a simulation has no noise to average (two frames agreed within 3 nA)
WIN = (0.44, 0.50)          # read window: the last 6 ns of phase 1, before A's gate switch opens (clock periods)
STOP = 4                    # the script stops each frame in clock 4 (idle) to set the next input
# Bisection (tt only): bracket -+BRACKET*VREF (raw_n on, raw_p on), both thresholds together:
# 2 + 2*7 = 16 frames, 20 with the gain's 4 in the one transient. 7 steps leave a final
# bracket of 1.2*VREF/128, about 0.9 % of Iref, and the threshold is read at its middle.
BRACKET = 0.6
BISECT_STEPS = 7
# Tolerances: the gain frames run at RELTOL_GAIN, chosen so that gain_error_pct moves by less
# than 0.1 % against a run at a tenth of it (design failure notes); the bisection's frames (tt, a
# threshold to 1 % of Iref) at the sign-off's 1e-3, in a run of their own.
RELTOL_GAIN = 1e-4
RELTOL_BISECT = 1e-3
FIELDS = ("f", "lvl", "rp", "rn", "held", "res", "x0", "x1", "heldw", "resw")


def deck(root: Path, header: str, netlist: str, out: Path, bisect: bool, reltol: float,
         levels: list[float]) -> str:
    """One run's deck: the gain frames (bisect False) or the bisection's frames (bisect True)."""
    timing = (root / "benches/timing.spice").read_text().replace("$ROOT", str(root))
    (out / "timing_tm.spice").write_text(timing)
    ng = 0 if bisect else len(levels) * FRAMES
    nb = 2 + 2 * BISECT_STEPS if bisect else 0
    first = -BRACKET if bisect else levels[0]
    # one element a line: compose would read "-0.18 -0.18" as a subtraction
    glv = "\n".join(f"let glv[{i}] = {v:g}"
                     for i, v in enumerate(v for v in levels for _ in range(FRAMES)))
    w0, w1 = WIN
    return f"""* ESPRA tester bench (written by tester/bench.py)
.include {header}
.include {netlist}
.include {root}/benches/conditions.spice
.include {root}/netlist/espra_analog.spice
.include {root}/netlist/espra_ctrl_cosim.spice
.include {out}/timing_tm.spice
* this run's tolerance (gain frames: RELTOL_GAIN; bisection frames: RELTOL_BISECT)
.option reltol={reltol:g}
vtm TM 0 {{dvdd}}
* t0 (clock 0 of the first frame, from the timing file) as a node, for the script
vt0 T0V 0 {{t0}}
* the input in units of the span end VREF (the bias block's, at this corner): a dc source that
* the script alters in clock {STOP}
vlev LEV 0 dc {first:g}
bvin VINS 0 v = vinn + v(VREF)*v(LEV)
rvin VINS VINR 100
cvin VINR 0 10p
evin VINP 0 VINR 0 1
.control
set numdgt=12
save v(RAW1) v(RAW0) v(DVDD) v(T0V) v(TCLKV) v(VREF) vsense_iref#branch v.xana.xcore.vsense_in#branch
save v.xana.xcore.vsense_cp#branch v.xana.xcore.vsense_ref#branch v.xana.xcore.vsense_at#branch
* a first stop at 1 ns gives t0 and the clock; then one stop a frame, in clock {STOP}
stop when time = 1n
tran 0.5n 1m
let tc = v(TCLKV)[0]
let t0 = v(T0V)[0]
let half = v(DVDD)[0]/2
let dvddv = v(DVDD)[0]
echo "dvdd = $&dvddv"
let vrefv = v(VREF)[length(time)-1]
echo "vref = $&vrefv"
let ng = {ng}
let nfr = {ng + nb}
let glv = vector(ng + 1)*0
{glv}
let lvl = vector(nfr)*0
let dd = vector(nfr)*0
let lvl[0] = {first:g}
* bisection state: on and off inputs of the high (raw_p) and low (raw_n) searches
let bb = {BRACKET:g}
let hon = 0
let hoff = 0
let lon = 0
let loff = 0
let f = 0
while f < nfr
  let ts = t0 + (10*f + {STOP})*tc
  stop when time = $&ts
  resume
  let n = length(time)
  if time[n-1] lt ts - 1n
    echo "Error: the transient ended before frame $&f's stop"
    quit 1
  end
  let dd[f] = (v(RAW1)[n-1] gt half) - (v(RAW0)[n-1] gt half)
  let j = f - ng - 2
  if j ge 0
    if j - 2*floor(j/2) eq 0
      if dd[f] eq 1
        let hon = lvl[f]
      else
        let hoff = lvl[f]
      end
    else
      if dd[f] eq -1
        let lon = lvl[f]
      else
        let loff = lvl[f]
      end
    end
  end
  if f eq ng + 1
    if dd[ng] eq 1
      let hon = lvl[ng]
      let hoff = lvl[ng + 1]
    else
      let hon = lvl[ng + 1]
      let hoff = lvl[ng]
    end
    if dd[ng] eq -1
      let lon = lvl[ng]
      let loff = lvl[ng + 1]
    else
      let lon = lvl[ng + 1]
      let loff = lvl[ng]
    end
  end
  if f + 1 lt nfr
    let k = f + 1
    let j = k - ng - 2
    if k lt ng
      let lvl[k] = glv[k]
    end
    if k eq ng
      let lvl[k] = -bb
    end
    if k eq ng + 1
      let lvl[k] = bb
    end
    if j ge 0
      if j - 2*floor(j/2) eq 0
        let lvl[k] = 0.5*(hon + hoff)
      else
        let lvl[k] = 0.5*(lon + loff)
      end
    end
    let next = lvl[k]
    alter vlev dc = $&next
  end
  let f = f + 1
end
* the frames' readings: the test pin in clocks 1 and 3, the loop in clocks 0 and 2
let tb = t0 + 10*nfr*tc
meas tran iref avg i(vsense_iref) from=$&t0 to=$&tb
print iref
let f = 0
while f < nfr
  let fs = t0 + 10*f*tc
  let ta = fs + {w0}*tc
  let tb = fs + {w1}*tc
  meas tran x0 avg i(v.xana.xcore.vsense_in) from=$&ta to=$&tb
  let ta = fs + (1 + {w0})*tc
  let tb = fs + (1 + {w1})*tc
  meas tran held avg i(v.xana.xcore.vsense_at) from=$&ta to=$&tb
  let ta = fs + (2 + {w0})*tc
  let tb = fs + (2 + {w1})*tc
  meas tran xc avg i(v.xana.xcore.vsense_cp) from=$&ta to=$&tb
  meas tran xr avg i(v.xana.xcore.vsense_ref) from=$&ta to=$&tb
  let ta = fs + (3 + {w0})*tc
  let tb = fs + (3 + {w1})*tc
  meas tran res avg i(v.xana.xcore.vsense_at) from=$&ta to=$&tb
  let ta = fs + tc
  let tb = fs + 2*tc
  meas tran heldw avg i(v.xana.xcore.vsense_at) from=$&ta to=$&tb
  let ta = fs + 3*tc
  let tb = fs + 4*tc
  meas tran resw avg i(v.xana.xcore.vsense_at) from=$&ta to=$&tb
  let tr = fs + 2.5*tc
  meas tran rp find v(RAW1) at=$&tr
  meas tran rn find v(RAW0) at=$&tr
  let x1 = xc + xr
  let lv = lvl[f]
  echo "REC"
  print f lv rp rn held res x0 x1 heldw resw
  echo "END"
  let f = f + 1
end
.endc
.end
"""


def parse_frames(text: str) -> tuple[float, list[dict]]:
    """The deck's output: the Iref delivered and, per frame, FIELDS as floats."""
    m = re.search(r"(?m)^iref\s*=\s*(\S+)", text)
    if not m:
        raise tp.TesterError("no iref in the deck's output")
    iref = float(m[1])
    frames = []
    for block in re.findall(r"(?ms)^REC\s*$(.*?)^END\s*$", text):
        values = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", block))
        try:
            frame = {"lvl" if k == "lv" else k: float(values[k])
                     for k in ("f", "lv") + FIELDS[2:]}
        except (KeyError, ValueError) as exc:
            raise tp.TesterError(f"frame {len(frames)}: unreadable record ({exc})") from None
        frames.append(frame)
    return iref, frames


def record_lines(frames: list[dict], vref: float, half: float, level_of) -> list[str]:
    """Record lines (the procedure's file format) for frames; level_of(i) -> (level, frame)."""
    lines = []
    for i, fr in enumerate(frames):
        level, frame = level_of(i)
        raw_p, raw_n = int(fr["rp"] > half), int(fr["rn"] > half)
        lines.append(f"{level} {fr['lvl'] * vref:.9f} {frame} {raw_p} {raw_n} "
                     f"{fr['held']:.9e} {fr['res']:.9e}")
    return lines


def replay_bisection(data: dict[int, tp.LevelData], vref: float, iref: float,
                     tol: float = 1e-5) -> tuple[tp.Threshold, tp.Threshold]:
    """bisect_both on the recorded bisection frames (level i = i-th frame, in order).

    Each input that the procedure asks for must be the one the deck's script set
    (within tol of vref): otherwise the script left the procedure, a BisectError.
    """
    queue = list(range(len(data)))

    def measure(vins):
        out = []
        for v in vins:
            if not queue:
                raise tp.BisectError(f"the procedure asks for input {v:g} V after the "
                                     f"{len(data)} frames of the run")
            lv = data[queue.pop(0)]
            if abs(lv.vin - v) > tol * vref:
                raise tp.BisectError(f"frame {lv.level}: the deck set {lv.vin:.6g} V where "
                                     f"the procedure asks for {v:.6g} V")
            out.append(lv)
        return out

    result = tp.bisect_both(measure, -BRACKET * vref, BRACKET * vref, steps=BISECT_STEPS,
                            iref=iref)
    if queue:
        raise tp.BisectError(f"{len(queue)} frames of the run left unused by the procedure")
    return result


def run_deck(root: Path, header: str, netlist: str, out: Path, bisect: bool,
             reltol: float, levels: list[float]) -> tuple[float, float, float, list[dict]]:
    """Write and run one deck; returns (dvdd, vref, iref, frames). Raises TesterError on a failure."""
    name = "tester_bisect" if bisect else "tester_gain"
    path = out / f"{name}.spice"
    path.write_text(deck(root, header, netlist, out, bisect, reltol, levels))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=out, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (out / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?m)^Error", log):
        raise tp.TesterError(f"ngspice failed; see {name}.log")
    m = re.search(r"(?m)^dvdd\s*=\s*(\S+)", run.stdout)
    if not m:
        raise tp.TesterError(f"no dvdd in the deck's output; see {name}.log")
    mv = re.search(r"(?m)^vref\s*=\s*(\S+)", run.stdout)
    if not mv:
        raise tp.TesterError(f"no vref in the deck's output; see {name}.log")
    iref, frames = parse_frames(run.stdout)
    want = 2 + 2 * BISECT_STEPS if bisect else len(levels) * FRAMES
    if len(frames) != want:
        raise tp.TesterError(f"{len(frames)} frames read, {want} expected; see {name}.log")
    return float(m[1]), float(mv[1]), iref, frames


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--reltol", type=float, default=RELTOL_GAIN,
                    help=f"tolerance of the gain frames' run (default {RELTOL_GAIN:g})")
    args = ap.parse_args(argv)
    root = Path.cwd()
    out = Path(os.environ.get("SIGNOFF_DIR", "build/tester_bench"))
    out.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    bisect = os.environ.get("ESPRA_TESTER_BISECT") == "1"
    study = os.environ.get("ESPRA_TESTER_PAIRS") == "1"
    levels = LEVELS + STUDY_LEVELS if study else LEVELS
    try:
        dvdd, vref, iref, frames = run_deck(root, header, netlist, out, False, args.reltol, levels)
    except tp.TesterError as exc:
        print(f"tester bench: {exc}", file=sys.stderr)
        return 1
    # the DVDD the deck ran (the corner's, from the header): the records' logic threshold
    print(f"dvdd_v = {dvdd:.4f}")
    print(f"reltol = {args.reltol:g}")
    print(f"vref_v = {vref:.5f}")
    for i, fr in enumerate(frames):
        if abs(fr["lvl"] - levels[i // FRAMES]) > 1e-9:
            print(f"tester bench: frame {i} ran at level {fr['lvl']:g}, not "
                  f"{levels[i // FRAMES]:g}", file=sys.stderr)
            return 1
    note = "# written by tester/bench.py from one transistor-level run"
    rec = out / "tm_records.txt"
    rec.write_text("\n".join([tp.HEADER, note] + record_lines(
        frames, vref, dvdd / 2, lambda i: divmod(i, FRAMES))) + "\n")
    data = tp.read_records(rec, levels=list(range(len(levels))))
    loop: dict[int, list] = {}
    whole: dict[int, list] = {}
    for i, fr in enumerate(frames):
        loop.setdefault(i // FRAMES, []).append((fr["x0"], fr["x1"]))
        whole.setdefault(i // FRAMES, []).append((fr["heldw"], fr["resw"]))
    mean = lambda rows, i: tuple(sum(v) / len(v) for v in zip(*rows[i]))
    for a, b in PAIRS + (STUDY_PAIRS if study else []):
        (x0a, x1a), (x0b, x1b) = mean(loop, a), mean(loop, b)
        g_loop = (x1b - x1a) / (x0b - x0a)
        try:
            g_test = tp.gain_from_levels(data[a], data[b], iref=iref)
        except tp.TesterError as exc:
            if (a, b) in PAIRS:
                raise
            print(f"study pair {levels[a]:+g} {levels[b]:+g}: the procedure refuses it: {exc}")
            continue
        if (a, b) in PAIRS:
            print(f"tester_gain = {g_test:.6f}")
            print(f"loop_gain = {g_loop:.6f}")
            print(f"gain_error_pct = {100 * (g_test / g_loop - 1):.4f}")
        if study:
            # the whole route clock's charge: x = -(current out of ATEST), as the procedure's signs
            (ha, ra), (hb, rb) = mean(whole, a), mean(whole, b)
            g_whole = (rb - ra) / (hb - ha)
            print(f"study pair {levels[a]:+g} {levels[b]:+g} d0 {data[a].d0:+d}: window error "
                  f"{100 * (g_test / g_loop - 1):+.4f} %, whole-clock error "
                  f"{100 * (g_whole / g_loop - 1):+.4f} %")
    if bisect:
        try:
            dvdd_b, vref_b, iref_b, frames_b = run_deck(root, header, netlist, out, True,
                                                        RELTOL_BISECT, LEVELS)
            bis = out / "tm_bisect.txt"
            bis.write_text("\n".join([tp.HEADER, note + ": the bisection's frames, a level each"]
                                     + record_lines(frames_b, vref_b, dvdd_b / 2,
                                                    lambda i: (i, 0))) + "\n")
            high, low = replay_bisection(tp.read_records(bis), vref_b, iref_b)
        except tp.TesterError as exc:
            print(f"tester bench: bisection: {exc}", file=sys.stderr)
            return 1
        print(f"high_ua = {high.x0 * 1e6:.4f}")
        print(f"low_ua = {low.x0 * 1e6:.4f}")
        print(f"high_error_pct = {high.error_pct:.4f}")
        print(f"low_error_pct = {low.error_pct:.4f}")
        print(f"iref_ua = {iref_b * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
