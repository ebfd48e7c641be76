"""ESPRA production test procedure: loop gain and comparator thresholds from test mode.

In test mode (TM = 1) the converter repeats a 10-clock frame (architecture, "Timing"): in
clock 0 cell A samples the input and the comparators decide d0; in clock 1 A's held sample
x0 goes to the analog test pin ATEST; in clock 2 one residue step x1 = G*x0 - d0*Iref goes
into A; in clock 3 A's held residue goes to ATEST; RAW[1:0] = (dp, dn) shows d0. Both
readings leave the same cell through the same switch at the same pin potential, so A's
transfer cancels in their ratio. The tester holds ATEST at the loop's potential (VLOOP),
reads each value as the pin's current averaged over 0.44 to 0.50 of the clock period from
the start of CLK's rising edge in clock 1 and in clock 3 (the last 6 ns of phase 1 at
10 MHz), and averages those readings over several frames at one input level. The charge
over the whole clock gives another gain (README, "Test mode").

Loop quantities
    x     current into the loop's summing node S, in amperes.
    Iref  30 uA nominal.
    d0    +1 when x0 > +Iref/4 (raw_p = 1), -1 when x0 < -Iref/4 (raw_n = 1), else 0.
    x1    G*x0 - d0*Iref, G = 2 nominal.

Sign convention at the pin
    A record's ``held_a`` and ``residue_a`` are currents flowing OUT of the chip's
    ATEST pin into the tester, in amperes. Both come from cell A, an NMOS memory that
    pulls its held current in through ATEST:  x0 = -held_a,  x1 = -residue_a.

Record file (written by the bench), UTF-8 text
    first line exactly ``# espra tm records v1``; other lines starting with '#' are
    comments; data lines have 7 whitespace-separated fields:
        level vin_v frame raw_p raw_n held_a residue_a

Loop gain
    From two levels with the same decision, G = (x1_b - x1_a) / (x0_b - x0_a).
    The offset x1 - G*x0 must then be about -d0*Iref (within OFFSET_TOL of Iref) for
    d0 = +-1, and within +-Iref/4 of 0 for d0 = 0; an offset about +d0*Iref means the
    decision sign is swapped and is reported as such.
    Both readings pass A's readout r(x) = x + e(x). For e = k0 + k2*x^2/Iref a pair's
    gain is off by about 2*k2*(c1 - c0)/Iref (relative), c0 and c1 the centres of its
    x0 and x1. A d0 = 0 pair placed symmetrically about zero (x0 = -a, +a) has c0 = 0
    and c1 = the loop's offset at zero input, so the even-order terms cancel to second
    order: it is the pair for the gain. A pair with d0 = +-1 keeps the error (c1 - c0
    is a fraction of Iref there).
    The gain is within 0.3 % of the in-loop gain at every corner for the d0 = 0 pair at
    -0.12 and +0.12 of the span and the d0 = +1 pair at 0.6 and 0.9 of the span (the
    tester bench's pairs); a d0 = -1 pair (-0.9 and -0.4 of the span) misses 0.3 % at
    every corner (README, "Test mode").

Thresholds
    Bisection of the input on RAW: 'high' finds where raw_p turns on, 'low' where
    raw_n turns on.  The bracket may be given in either order.  The threshold is read
    as the mean of the held currents x0 at the two final bracketing inputs (the last
    input with the output on and the last with it off), and is reported in amperes
    and as an error in % of Iref from +Iref/4 ('high') or -Iref/4 ('low').
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from typing import Callable, Iterable, Mapping, Sequence

HEADER = "# espra tm records v1"
IREF = 30e-6            # nominal reference current, A
N_FIELDS = 7            # level vin_v frame raw_p raw_n held_a residue_a
MIN_DX0_FRACTION = 1 / 50   # two gain levels must differ in x0 by at least Iref/50
OFFSET_TOL = 0.25           # decision offset must lie within 25 % of Iref of -d0*Iref

# Pin-to-loop signs (see "Sign convention at the pin" above): both readings are cell A's,
# an NMOS memory that pulls its held current in through ATEST.
HELD_SIGN = -1.0        # clock 1, A's held sample: x0 = -held_a
RESIDUE_SIGN = -1.0     # clock 3, A's held residue: x1 = -residue_a


class TesterError(Exception):
    """Base class of every failure the test procedure reports."""


class RecordError(TesterError, ValueError):
    """A record file that cannot be used; names the file, line, level and frame."""

    def __init__(self, path, message, line=None, level=None, frame=None):
        self.path = str(path)
        self.line = line
        self.level = level
        self.frame = frame
        where = [self.path]
        if line is not None:
            where.append(f"line {line}")
        if level is not None:
            where.append(f"level {level}")
        if frame is not None:
            where.append(f"frame {frame}")
        super().__init__(", ".join(where) + ": " + message)


class GainError(TesterError, ValueError):
    """Two levels from which no trustworthy loop gain can be taken."""


class BisectError(TesterError, ValueError):
    """A threshold bisection that cannot proceed (bracket, measure output)."""


@dataclass(frozen=True)
class LevelData:
    """One input level, averaged over its frames, in loop quantities (A)."""

    level: int
    vin: float      # differential input, V
    d0: int         # decision: raw_p - raw_n
    x0: float       # mean held sample, A (into S)
    x1: float       # mean residue, A (into S)
    frames: int


def pin_to_loop(held_a: float, residue_a: float) -> tuple[float, float]:
    """Pin currents (out of ATEST) to loop quantities (x0, x1)."""
    return HELD_SIGN * held_a, RESIDUE_SIGN * residue_a


def decision(raw_p: int, raw_n: int) -> int:
    """RAW[1:0] = (dp, dn) to d0 in {-1, 0, +1}."""
    return raw_p - raw_n


# --------------------------------------------------------------------------- records

def _parse_int(text, path, lineno, name):
    try:
        return int(text)
    except ValueError:
        raise RecordError(path, f"{name} '{text}' is not an integer", line=lineno) from None


def _parse_float(text, path, lineno, name, level=None, frame=None):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(path, f"{name} '{text}' is not a number", line=lineno,
                          level=level, frame=frame) from None
    if not math.isfinite(value):
        raise RecordError(path, f"{name} is not finite ({text})", line=lineno,
                          level=level, frame=frame)
    return value


def parse_records(lines: Iterable[str], path="<records>",
                  levels: Sequence[int] | None = None) -> dict[int, LevelData]:
    """Parse record lines into per-level data, keyed by level index.

    If ``levels`` is given, every listed level must be present ("level 3: no record").
    """
    rows: dict[int, list] = {}      # level -> [(lineno, vin, frame, raw_p, raw_n, x0, x1)]
    seen: dict[tuple[int, int], int] = {}
    lineno = 0
    for lineno, raw_line in enumerate(lines, start=1):
        line = raw_line.rstrip("\r\n")
        if lineno == 1:
            if line.strip() != HEADER:
                raise RecordError(path, f"missing or wrong header (expected '{HEADER}', "
                                        f"found '{line.strip()}')", line=1)
            continue
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != N_FIELDS:
            raise RecordError(path, f"expected {N_FIELDS} fields "
                                    "(level vin_v frame raw_p raw_n held_a residue_a), "
                                    f"found {len(fields)}", line=lineno)
        level = _parse_int(fields[0], path, lineno, "level")
        frame = _parse_int(fields[2], path, lineno, "frame")
        vin = _parse_float(fields[1], path, lineno, "vin_v", level, frame)
        raw_p = _parse_int(fields[3], path, lineno, "raw_p")
        raw_n = _parse_int(fields[4], path, lineno, "raw_n")
        for name, value in (("raw_p", raw_p), ("raw_n", raw_n)):
            if value not in (0, 1):
                raise RecordError(path, f"{name} is {value}, not 0 or 1", line=lineno,
                                  level=level, frame=frame)
        if raw_p and raw_n:
            raise RecordError(path, "raw_p and raw_n both set", line=lineno,
                              level=level, frame=frame)
        held = _parse_float(fields[5], path, lineno, "held_a", level, frame)
        residue = _parse_float(fields[6], path, lineno, "residue_a", level, frame)
        key = (level, frame)
        if key in seen:
            raise RecordError(path, f"duplicate record (first at line {seen[key]})",
                              line=lineno, level=level, frame=frame)
        seen[key] = lineno
        x0, x1 = pin_to_loop(held, residue)
        group = rows.setdefault(level, [])
        if group:
            first = group[0]
            if (raw_p, raw_n) != (first[3], first[4]):
                raise RecordError(path, f"RAW {raw_p}{raw_n} disagrees with RAW "
                                        f"{first[3]}{first[4]} of frame {first[2]} "
                                        f"(line {first[0]})",
                                  line=lineno, level=level, frame=frame)
            if vin != first[1]:
                raise RecordError(path, f"vin_v {vin!r} disagrees with {first[1]!r} of "
                                        f"frame {first[2]} (line {first[0]})",
                                  line=lineno, level=level, frame=frame)
        group.append((lineno, vin, frame, raw_p, raw_n, x0, x1))
    if lineno == 0:
        raise RecordError(path, "empty file (missing header)", line=1)
    if not rows:
        raise RecordError(path, f"no frames: no data lines (file ends at line {lineno})",
                          line=lineno)
    if levels is not None:
        for level in levels:
            if level not in rows:
                exc = RecordError(path, f"level {level}: no record")
                exc.level = level
                raise exc
    data = {}
    for level in sorted(rows):
        group = rows[level]
        n = len(group)
        data[level] = LevelData(level=level, vin=group[0][1],
                                d0=decision(group[0][3], group[0][4]),
                                x0=sum(r[5] for r in group) / n,
                                x1=sum(r[6] for r in group) / n,
                                frames=n)
    return data


def read_records(path, levels: Sequence[int] | None = None) -> dict[int, LevelData]:
    """Read a record file into per-level data (see parse_records)."""
    try:
        with open(path, encoding="utf-8") as f:
            return parse_records(f, path=path, levels=levels)
    except UnicodeDecodeError as exc:
        raise RecordError(path, f"not UTF-8 text ({exc.reason})") from None


# --------------------------------------------------------------------------- gain

def gain_and_offset(a: LevelData, b: LevelData, iref: float = IREF,
                    min_dx0: float | None = None) -> tuple[float, float]:
    """Loop gain G and decision offset x1 - G*x0 from two levels of the same d0.

    The result does not depend on the order of a and b.  Raises GainError if the
    decisions differ, the levels are closer than min_dx0 (default Iref/50) in x0,
    the gain is not positive, or the offset does not match the decision.
    """
    if min_dx0 is None:
        min_dx0 = MIN_DX0_FRACTION * iref
    names = f"levels {a.level} and {b.level}"
    if a.d0 != b.d0:
        raise GainError(f"{names}: decisions differ (d0 = {a.d0:+d} and {b.d0:+d}); "
                        "the gain needs two levels on the same side")
    dx0 = b.x0 - a.x0
    if abs(dx0) < min_dx0:
        raise GainError(f"{names}: held samples differ by {abs(dx0):.3e} A, "
                        f"below the minimum {min_dx0:.3e} A")
    g = (b.x1 - a.x1) / dx0
    if not g > 0:
        raise GainError(f"{names}: gain {g:.6g} is not positive "
                        "(check the pin sign convention of held_a and residue_a)")
    offset = 0.5 * ((a.x1 - g * a.x0) + (b.x1 - g * b.x0))
    d0 = a.d0
    if d0 == 0:
        if abs(offset) > iref / 4:
            raise GainError(f"{names}: d0 = 0 but the offset x1 - G*x0 is "
                            f"{offset / iref:+.3f} Iref, beyond +-Iref/4")
    else:
        expected = -d0 * iref
        if abs(offset - expected) > OFFSET_TOL * iref:
            if abs(offset + expected) <= OFFSET_TOL * iref:
                raise GainError(f"{names}: decision sign swapped: d0 = {d0:+d} but the "
                                f"offset x1 - G*x0 is {offset / iref:+.3f} Iref, "
                                f"about +d0*Iref instead of -d0*Iref")
            raise GainError(f"{names}: d0 = {d0:+d} but the offset x1 - G*x0 is "
                            f"{offset / iref:+.3f} Iref, not within "
                            f"{OFFSET_TOL:.0%} of Iref of {-d0:+d} Iref")
    return g, offset


def gain_from_levels(a: LevelData, b: LevelData, iref: float = IREF,
                     min_dx0: float | None = None) -> float:
    """Loop gain G = (x1_b - x1_a) / (x0_b - x0_a) from two levels of the same d0."""
    return gain_and_offset(a, b, iref=iref, min_dx0=min_dx0)[0]


# --------------------------------------------------------------------------- thresholds

Measure = Callable[[list], "Sequence[LevelData] | Mapping[int, LevelData]"]

_NOMINAL = {"high": +0.25, "low": -0.25}    # thresholds in units of Iref
_ON_D0 = {"high": +1, "low": -1}            # decision when raw_p / raw_n is on


@dataclass(frozen=True)
class Threshold:
    """One comparator threshold found by bisection."""

    which: str          # 'high' (raw_p) or 'low' (raw_n)
    x0: float           # threshold read as held current, A (mean of x0_on and x0_off)
    error_pct: float    # (x0 - nominal) / Iref * 100
    nominal: float      # +Iref/4 or -Iref/4, A
    vin: float          # mean of the two final bracketing inputs, V
    v_on: float         # last input with the output on, V
    v_off: float        # last input with the output off, V
    x0_on: float
    x0_off: float
    steps: int


def _measure(measure, vins):
    result = measure(list(vins))
    if isinstance(result, Mapping):
        try:
            result = [result[i] for i in range(len(vins))]
        except KeyError as exc:
            raise BisectError(f"measure returned no level {exc.args[0]} "
                              f"for inputs {vins}") from None
    result = list(result)
    if len(result) != len(vins):
        raise BisectError(f"measure returned {len(result)} levels for {len(vins)} inputs")
    return result


class _Bisection:
    """State of one threshold bisection; independent of the bracket's order."""

    def __init__(self, which, v_lo, v_hi, lv_lo, lv_hi):
        if which not in _ON_D0:
            raise BisectError(f"which must be 'high' or 'low', not {which!r}")
        self.which = which
        on_lo, on_hi = self.is_on(lv_lo), self.is_on(lv_hi)
        if on_lo == on_hi:
            pin = "raw_p" if which == "high" else "raw_n"
            state = "on" if on_lo else "off"
            raise BisectError(f"bracket [{v_lo:g}, {v_hi:g}] V does not straddle the "
                              f"{which} threshold: {pin} is {state} at both ends "
                              f"(d0 = {lv_lo.d0:+d} and {lv_hi.d0:+d})")
        if on_lo:
            self.v_on, self.lv_on, self.v_off, self.lv_off = v_lo, lv_lo, v_hi, lv_hi
        else:
            self.v_on, self.lv_on, self.v_off, self.lv_off = v_hi, lv_hi, v_lo, lv_lo
        self.steps = 0

    def is_on(self, lv):
        return lv.d0 == _ON_D0[self.which]

    def midpoint(self):
        return 0.5 * (self.v_on + self.v_off)

    def update(self, v, lv):
        if self.is_on(lv):
            self.v_on, self.lv_on = v, lv
        else:
            self.v_off, self.lv_off = v, lv
        self.steps += 1

    def result(self, iref):
        nominal = _NOMINAL[self.which] * iref
        x0 = 0.5 * (self.lv_on.x0 + self.lv_off.x0)
        return Threshold(which=self.which, x0=x0, error_pct=(x0 - nominal) / iref * 100,
                         nominal=nominal, vin=0.5 * (self.v_on + self.v_off),
                         v_on=self.v_on, v_off=self.v_off, x0_on=self.lv_on.x0,
                         x0_off=self.lv_off.x0, steps=self.steps)


def bisect_threshold(measure: Measure, v_lo: float, v_hi: float, which: str = "high",
                     steps: int = 12, iref: float = IREF) -> Threshold:
    """Bisect the input on RAW for one threshold ('high': raw_p, 'low': raw_n).

    measure(vins) returns per-level data for the inputs, in order (a sequence, or a
    mapping keyed 0..n-1).  One call measures both bracket ends, then one call per step.
    """
    lv_lo, lv_hi = _measure(measure, [v_lo, v_hi])
    b = _Bisection(which, v_lo, v_hi, lv_lo, lv_hi)
    for _ in range(steps):
        v = b.midpoint()
        (lv,) = _measure(measure, [v])
        b.update(v, lv)
    return b.result(iref)


def bisect_both(measure: Measure, v_lo: float, v_hi: float, steps: int = 12,
                iref: float = IREF) -> tuple[Threshold, Threshold]:
    """Bisect both thresholds together: one measure call per step with two inputs.

    The bracket must have raw_p on at one end and raw_n on at the other.
    Returns (high, low).
    """
    lv_lo, lv_hi = _measure(measure, [v_lo, v_hi])
    hi = _Bisection("high", v_lo, v_hi, lv_lo, lv_hi)
    lo = _Bisection("low", v_lo, v_hi, lv_lo, lv_hi)
    for _ in range(steps):
        v_h, v_l = hi.midpoint(), lo.midpoint()
        lv_h, lv_l = _measure(measure, [v_h, v_l])
        hi.update(v_h, lv_h)
        lo.update(v_l, lv_l)
    return hi.result(iref), lo.result(iref)


# --------------------------------------------------------------------------- CLI

def _cmd_gain(args):
    data = read_records(args.file, levels=args.levels)
    a, b = (data[i] for i in args.levels)
    print(f"gain = {gain_from_levels(a, b, iref=args.iref):.6f}")


def _cmd_check(args):
    data = read_records(args.file, levels=args.levels)
    print(f"# {args.file}: {len(data)} levels; x0 = -held_a, x1 = -residue_a")
    print(f"{'level':>5} {'vin_v':>12} {'d0':>3} {'frames':>6} "
          f"{'x0_a':>13} {'x1_a':>13} {'x0/Iref':>8} {'x1/Iref':>8}")
    for lv in data.values():
        print(f"{lv.level:5d} {lv.vin:12.6g} {lv.d0:+3d} {lv.frames:6d} "
              f"{lv.x0:13.6e} {lv.x1:13.6e} {lv.x0 / args.iref:8.4f} {lv.x1 / args.iref:8.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tester.espra_tester",
                                     description="ESPRA production test procedure")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--iref", type=float, default=IREF, help="Iref in A (default 30e-6)")
    sub = parser.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("gain", parents=[common],
                       help="loop gain from two levels of the same decision")
    p.add_argument("file")
    p.add_argument("--levels", type=int, nargs=2, required=True, metavar=("I", "J"))
    p.set_defaults(func=_cmd_gain)
    p = sub.add_parser("check", parents=[common],
                       help="parse a record file and print per-level data")
    p.add_argument("file")
    p.add_argument("--levels", type=int, nargs="+", default=None,
                   help="levels that must be present")
    p.set_defaults(func=_cmd_check)
    args = parser.parse_args(argv)
    try:
        args.func(args)
    except (TesterError, OSError) as exc:
        print(f"espra_tester: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
