"""Cases for the tester bench's reading of its deck (tester.bench), without ngspice.

The deck runs the threshold bisection in its own script; the bench replays the procedure
(tester.espra_tester.bisect_both) on the recorded frames, which must be the inputs the
procedure asks for, frame by frame.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tester import bench  # noqa: E402
from tester import espra_tester as et  # noqa: E402

IREF = 30e-6
VREF = 0.17                 # span end VREF (about its value at tt), V
TH_HIGH = +0.27 * IREF      # thresholds of the synthetic loop, off nominal
TH_LOW = -0.23 * IREF


def synthetic(v):
    """One frame of a synthetic loop: x0 = Iref*v/VREF, comparators at TH_HIGH and TH_LOW."""
    x0 = IREF * v / VREF
    d0 = +1 if x0 > TH_HIGH else (-1 if x0 < TH_LOW else 0)
    return x0, d0


def bisection_frames():
    """The frames that bisect_both asks for, in order, as the deck would record them."""
    asked = []

    def measure(vins):
        out = []
        for v in vins:
            x0, d0 = synthetic(v)
            asked.append(v)
            out.append(et.LevelData(level=len(asked) - 1, vin=v, d0=d0, x0=x0,
                                    x1=2 * x0 - d0 * IREF, frames=1))
        return out

    expected = et.bisect_both(measure, -bench.BRACKET * VREF, bench.BRACKET * VREF,
                              steps=bench.BISECT_STEPS, iref=IREF)
    return asked, expected


def as_data(vins, shift=None):
    data = {}
    for i, v in enumerate(vins):
        if shift and i == shift[0]:
            v += shift[1]
        x0, d0 = synthetic(v)
        data[i] = et.LevelData(level=i, vin=v, d0=d0, x0=x0, x1=2 * x0 - d0 * IREF, frames=1)
    return data


def test_bisection_fits_the_frame_budget():
    asked, _ = bisection_frames()
    assert len(asked) == 2 + 2 * bench.BISECT_STEPS
    assert len(asked) + len(bench.LEVELS) * bench.FRAMES <= 25


def test_replay_gives_the_procedures_thresholds():
    asked, (high, low) = bisection_frames()
    r_high, r_low = bench.replay_bisection(as_data(asked), VREF, IREF)
    assert (r_high, r_low) == (high, low)
    # the final bracket (1.2 VREF / 2^7) read at its middle: within half of it in x0
    half = 0.5 * IREF * 2 * bench.BRACKET / 2 ** bench.BISECT_STEPS
    assert abs(r_high.x0 - TH_HIGH) <= half and abs(r_low.x0 - TH_LOW) <= half


def test_replay_catches_a_frame_off_the_procedure():
    asked, _ = bisection_frames()
    with pytest.raises(et.BisectError, match="frame 5: the deck set"):
        bench.replay_bisection(as_data(asked, shift=(5, 0.01 * VREF)), VREF, IREF)


def test_replay_catches_missing_and_extra_frames():
    asked, _ = bisection_frames()
    with pytest.raises(et.BisectError, match="asks for input"):
        bench.replay_bisection(as_data(asked[:-1]), VREF, IREF)
    with pytest.raises(et.BisectError, match="left unused"):
        bench.replay_bisection(as_data(asked + [0.0]), VREF, IREF)


OUTPUT = """iref                =  2.99e-05
iref = 2.990000000000e-05
x0                  =  1.0e-06
REC
f = 0.000000000000e+00
lv = -1.800000000000e-01
rp = 0.000000000000e+00
rn = 0.000000000000e+00
held = 7.500000000000e-06
res = 1.500000000000e-05
x0 = -7.400000000000e-06
x1 = -1.480000000000e-05
heldw = 3.700000000000e-06
resw = 7.400000000000e-06
END
x0                  =  2.0e-06
"""


def test_parse_frames():
    iref, frames = bench.parse_frames(OUTPUT)
    assert iref == pytest.approx(2.99e-5)
    assert len(frames) == 1
    assert frames[0]["lvl"] == -0.18 and frames[0]["x0"] == -7.4e-6
    assert frames[0]["held"] == 7.5e-6 and frames[0]["x1"] == -1.48e-5
    assert frames[0]["heldw"] == 3.7e-6 and frames[0]["resw"] == 7.4e-6


@pytest.mark.parametrize("broken", [OUTPUT.replace("held = 7.5", "held = 7.x5"),
                                    OUTPUT.replace("res = 1.5", "resx = 1.5")])
def test_parse_frames_refuses_a_garbled_frame(broken):
    with pytest.raises(et.TesterError, match="frame 0: unreadable record"):
        bench.parse_frames(broken)


def test_parse_frames_needs_iref():
    with pytest.raises(et.TesterError, match="no iref"):
        bench.parse_frames(OUTPUT.replace("iref", "iin"))
