ESPRA residue: residue gain of the loop, two levels in each decision region, two clocks a level
* The analog block (bias, gm, clock generator, core) from the operating point with Iref on. The
* controller's enables come from sources: each level takes two clocks, clock 0 (sample: the gm's
* current into S, cell A tracks it, decides d0 in phase 2 while B tracks A) and clock 1 (fb: B's
* copies and the reference -d0*Iref into S while A tracks the residue). The enables change 0.3 ns
* after CLK rises, as the controller's do. d0 of each level is known from its place in its region;
* the bench reads the comparators' decision at the end of clock 0 and prints a region's gain only
* where both its levels decided as placed (else the row has no value and fails).
* Levels (fractions of the span end VREF, the bias block's at this corner): -0.95 -0.5 (d0 = -1), -0.12 +0.12 (d0 = 0), +0.5 +0.95
* (d0 = +1): the ends near +-0.95 of the span, where a stack leaves saturation first. The d0 = 0 levels
* sit 0.13-0.16 Iref inside the thresholds at +-Iref/4, more than the thresholds' 3-sigma limit (Iref/8):
* at +-0.18 of the span (0.02 Iref inside at ff_hot) a threshold within its limit flipped a decision.
* x0 = the current into S at the end of clock 0's phase 1 (vsense_in, mean over its last 6 ns, before
* A's gate switch opens); x1 = the current into S at the end of clock 1's phase 1 (copies vsense_cp +
* references vsense_ref, the same window). Each region's gain is
* (x1b - x1a)/(x0b - x0a): offsets drop out. Prints `gain` three times (d0 = -1, 0, +1), and
* x0_ua_K, x1_ua_K for the six levels.
.include conditions.spice
* The residue gain is a 0.1 % figure: at the sign-off's reltol of 1e-3 the region gains moved by up to
* 4 % against reltol 1e-4 (scratch runs of this deck, design failure notes), so this deck tightens
* it; 1e-4 still leaves up to 0.5 % in region 0 on some mismatch samples (against 3e-5 and 1e-5:
* design failure notes).
.option reltol=1e-4
.include ../netlist/espra_analog.spice
.include chip.spice

* level k (k = 0..5) samples in clock 0 at toff + 2 k tclk: three idle clocks from the operating point
* (against ten: x0 within 1 nA and x1 within 16 nA at tt, region gains within 0.1 % on two mismatch
* samples at reltol 3e-5; design failure notes, the CI's time)
.param toff={3*tclk} ted=0.3n
.func lvl(k) { k < 0.5 ? -0.95 : k < 1.5 ? -0.5 : k < 2.5 ? -0.12 : k < 3.5 ? 0.12 : k < 4.5 ? 0.5 : 0.95 }
.func dz(k) { k < 1.5 ? -1 : k < 3.5 ? 0 : 1 }
* the input changes one clock before its level's clock 0 (while the gm is steered to the dump)
bvin VINS 0 v = vinn + v(VREF)*lvl(max(0, floor((time - toff + tclk)/(2*tclk))))
rvin VINS VINR 100
cvin VINR 0 10p
evin VINP 0 VINR 0 1
* enables: sample in clock 0, fb in clock 1 of every level; refs with fb by the level's d0; both cells
* track in every phase; no route (levels change only while fb is low)
vsmp SAMPLE 0 pulse(0 {dvdd} {toff+ted} 0.2n 0.2n {tclk-0.2n} {2*tclk})
vfbs FB 0 pulse(0 {dvdd} {toff+tclk+ted} 0.2n 0.2n {tclk-0.2n} {2*tclk})
brp REFP 0 v = v(FB) * (dz(floor((time - toff)/(2*tclk))) > 0.5 ? 1 : 0)
brn REFN 0 v = v(FB) * (dz(floor((time - toff)/(2*tclk))) < -0.5 ? 1 : 0)
vtka TRK_A 0 {dvdd}
vtkb TRK_B 0 {dvdd}
vrta ROUTE_A 0 0

.control
* 15.5 clocks of 100 ns (every corner runs 10 MHz)
tran 0.5n 1.55u
let tc = v(TCLKV)[0]
let t0 = 3*tc
let k = 0
let x0 = vector(6)
let x1 = vector(6)
let dok = vector(6)
while k < 6
  let ta = t0 + 2*k*tc + 0.44*tc
  let tb = t0 + 2*k*tc + 0.50*tc
  meas tran m0 avg i(v.xana.xcore.vsense_in) from=$&ta to=$&tb
  let td = t0 + 2*k*tc + 0.95*tc
  meas tran dpk find v(DP) at=$&td
  meas tran dnk find v(DN) at=$&td
  let ta = ta + tc
  let tb = tb + tc
  meas tran mc avg i(v.xana.xcore.vsense_cp) from=$&ta to=$&tb
  meas tran mr avg i(v.xana.xcore.vsense_ref) from=$&ta to=$&tb
  let x0[k] = m0
  let x1[k] = mc + mr
  let half = v(AVDD)[0]/2
  let dk = (dpk gt half) - (dnk gt half)
  let want = -1
  if k gt 1.5
    let want = 0
  end
  if k gt 3.5
    let want = 1
  end
  let dok[k] = (dk eq want)
  let a = m0*1e6
  echo "x0_ua_$&k = $&a"
  let a = (mc + mr)*1e6
  echo "x1_ua_$&k = $&a"
  echo "d0_$&k = $&dk"
  let k = k + 1
end
if dok[0] * dok[1] gt 0.5
  let g = (x1[1] - x1[0])/(x0[1] - x0[0])
  echo "gain = $&g"
else
  echo "residue: levels 0, 1 did not decide d0 = -1 as placed; no gain for that region"
end
if dok[2] * dok[3] gt 0.5
  let g = (x1[3] - x1[2])/(x0[3] - x0[2])
  echo "gain = $&g"
else
  echo "residue: levels 2, 3 did not decide d0 = 0 as placed; no gain for that region"
end
if dok[4] * dok[5] gt 0.5
  let g = (x1[5] - x1[4])/(x0[5] - x0[4])
  echo "gain = $&g"
else
  echo "residue: levels 4, 5 did not decide d0 = +1 as placed; no gain for that region"
end
.endc
.end
