ESPRA threshold: both comparator thresholds in held terms, in the loop's clocked frame
* ---------------------------------------------------------------------------------------------
* threshold.spice -- both thresholds as the current that cell B copies
* ---------------------------------------------------------------------------------------------
* The analog block (bias, gm, clock generator, core) runs as in the residue bench: clkgen makes
* every drive from CLK, both cells track in every phase, B tracks A's held current in phase 2.
* A level is one sample clock: the gm's current into S, cell A tracks it in phase 1, holds it in
* phase 2 while B tracks it and the comparators judge the half copies' held current; DP and DN are
* read at 0.95 of the clock. The held current of a level is B's input current at the end of
* phase 2 (vsense_b, J_A + x_held) less J_eff, which one calibration pair per threshold gives in
* the same frame: a level, then a feedback clock (references off) in which B's copies put
* 2 x_held into S (vsense_cp), so x_held = copies / 2 and J_eff = B's input - copies / 2.
* Search: one transient, stopped at 0.95 of each clock by the script, which sets the next
* level's input (alter of a dc source; the gm is steered to the dump then). The high and the low
* threshold are bisected in turn over +-BR of Iref about +-Iref/4, STEPS steps each, then each
* threshold's calibration level (one more bisection step) with its feedback clock. Each level's
* input comes from a straight line through all (input, x0) pairs so far (x0: the tracked current
* into S, vsense_in), so the bracket is in current terms. The threshold is the mean of the held
* currents of the closest level on each side of the flip. A threshold outside the bracket voids
* the run (no figure). Clocks: TOFF idle ones from the operating point, then 2 STEPS + 4.
* Prints, in % of the Iref delivered (read at the sense source of the Iref input):
*   high_error_pct  (held threshold of dp) - Iref/4     low_error_pct  (held threshold of dn) + Iref/4
* and high_ua, low_ua (held terms), high_x0_ua, low_x0_ua (the same flips in tracked terms),
* jeff_high_ua, jeff_low_ua (the calibrations), iref_ua.
.include conditions.spice
.include ../netlist/espra_analog.spice
.include chip.spice

* first level in clock 0 at toff: four idle clocks from the operating point (against ten, the same
* thresholds within 0.25 % of Iref at tt: design failure notes, the threshold bench's cost)
.param toff={4*tclk}
* the input: a dc source (volts above vinn) that the script alters
vlev LEV 0 dc 0
bvin VINS 0 v = vinn + v(LEV)
rvin VINS VINR 100
cvin VINR 0 10p
evin VINP 0 VINR 0 1
* enables, set by the script: sample (levels) or fb (calibration); no references; both cells
* track; no route
vsmp SAMPLE 0 dc 0
vfbs FB 0 dc 0
vrefp REFP 0 0
vrefn REFN 0 0
vtka TRK_A 0 {dvdd}
vtkb TRK_B 0 {dvdd}
vrta ROUTE_A 0 0
* toff as a node, for the script (the span end VREF is the bias block's node)
vtoff TOFFV 0 {toff}

.control
set numdgt=12
save v(DP) v(DN) v(AVDD) v(DVDD) v(TCLKV) v(TOFFV) v(VREF) v(LEV) vsense_iref#branch
save v.xana.xcore.vsense_in#branch v.xana.xcore.vsense_cp#branch v.xana.xcore.vsense_b#branch
* bracket half-width (fraction of Iref) and steps per threshold before its calibration level:
* a final bracket of 2*BR/2^(STEPS+1) = 0.5 % of Iref, read at its middle
let br = 0.16
let steps = 5
let nl = 2*steps
stop when time = 1n
tran 0.5n 1m
let tc = v(TCLKV)[0]
let t0 = v(TOFFV)[0]
let half = v(AVDD)[0]/2
let dv = v(DVDD)[0]
let vfsn = v(VREF)[length(time)-1]
let irf = -i(vsense_iref)[length(time)-1]
let irf = abs(irf)
* input per current: the gm maps about 0.92 Iref onto VREF; refined from the levels as they come
let gv = 0.92*irf/vfsn
let gx = 0
* levels 0 .. nl-1 interleaved (even: high, odd: low); nl: high calibration level, nl+1 its fb
* clock; nl+2: low calibration level, nl+3 its fb clock
let nc = nl + 4
let lv = 0*vector(nc)
let dd = 0*vector(nc)
let x0 = 0*vector(nc)
let isl = 0*vector(nc)
* bisection bounds in current terms: [lo, hi] brackets the flip
let hlo = irf/4 - br*irf
let hhi = irf/4 + br*irf
let llo = -irf/4 - br*irf
let lhi = -irf/4 + br*irf
* the first level and the sample enable, just before clock 0
let ts = t0 - 0.05*tc
stop when time = $&ts
resume
let lv[0] = (0.5*(hlo + hhi) - gx)/gv
let nxt = lv[0]
alter vlev dc = $&nxt
alter vsmp dc = $&dv
let k = 0
while k < nc
  let ts = t0 + (k + 0.95)*tc
  stop when time = $&ts
  resume
  let n = length(time)
  if time[n-1] lt ts - 1n
    echo "Error: the transient ended before clock $&k's decision"
    quit 1
  end
* a feedback clock: back to sampling, the low calibration level next (after the high's fb)
  let fbk = 0
  if k eq nl + 1
    let fbk = 1
  end
  if k eq nl + 3
    let fbk = 1
  end
  if fbk eq 1
    alter vfbs dc = 0
    alter vsmp dc = $&dv
    if k eq nl + 1
      let lv[nl + 2] = (0.5*(llo + lhi) - gx)/gv
      let nxt = lv[nl + 2]
      alter vlev dc = $&nxt
    end
  else
    let ta = t0 + (k + 0.44)*tc
    let tb = t0 + (k + 0.50)*tc
    meas tran mx avg i(v.xana.xcore.vsense_in) from=$&ta to=$&tb
    let x0[k] = mx
    let ddp = v(DP)[n-1] gt half
    let ddn = v(DN)[n-1] gt half
    let hi_lvl = 0
    if k lt nl
      if k - 2*floor(k/2) eq 0
        let hi_lvl = 1
      end
    end
    if k eq nl
      let hi_lvl = 1
    end
* the bounds move to the current that the level really gave
    if hi_lvl eq 1
      let isl[k] = 1
      let dd[k] = ddp
      if ddp eq 1
        let hhi = min(hhi, mx)
      else
        let hlo = max(hlo, mx)
      end
    else
      let isl[k] = -1
      let dd[k] = ddn
      if ddn eq 1
        let llo = max(llo, mx)
      else
        let lhi = min(lhi, mx)
      end
    end
* the line through the (input, x0) pairs so far: x0 = gx + gv * input
    if k gt 0
      let sx = 0
      let sy = 0
      let sxx = 0
      let sxy = 0
      let m = 0
      let j = 0
      while j le k
        if isl[j] ne 0
          let sx = sx + lv[j]
          let sy = sy + x0[j]
          let sxx = sxx + lv[j]*lv[j]
          let sxy = sxy + lv[j]*x0[j]
          let m = m + 1
        end
        let j = j + 1
      end
      let den = m*sxx - sx*sx
      if abs(den) gt 1e-12
        let gv = (m*sxy - sx*sy)/den
        let gx = (sy - gv*sx)/m
      end
    end
* next: a level (interleaved, then the high calibration level) or a calibration's fb clock
    if k lt nl - 1
      let kn = k + 1
      if kn - 2*floor(kn/2) eq 0
        let lv[kn] = (0.5*(hlo + hhi) - gx)/gv
      else
        let lv[kn] = (0.5*(llo + lhi) - gx)/gv
      end
      let nxt = lv[kn]
      alter vlev dc = $&nxt
    end
    if k eq nl - 1
      let lv[nl] = (0.5*(hlo + hhi) - gx)/gv
      let nxt = lv[nl]
      alter vlev dc = $&nxt
    end
    if k ge nl
      alter vsmp dc = 0
      alter vfbs dc = $&dv
    end
  end
  let k = k + 1
end
* on to the end of the last fb clock's phase 2
let tend = t0 + nc*tc + 3n
stop when time = $&tend
resume
* B's input at the end of each level's phase 2 (J_A + x_held), the calibrations from the fb clocks
let k = 0
while k < nc
  if isl[k] ne 0
    let ta = t0 + (k + 0.94)*tc
    let tb = t0 + (k + 0.995)*tc
    meas tran mb avg i(v.xana.xcore.vsense_b) from=$&ta to=$&tb
    let isl[k] = isl[k]*abs(mb)
  end
  let k = k + 1
end
let ta = t0 + (nl + 1.44)*tc
let tb = t0 + (nl + 1.50)*tc
meas tran mch avg i(v.xana.xcore.vsense_cp) from=$&ta to=$&tb
let ta = t0 + (nl + 3.44)*tc
let tb = t0 + (nl + 3.50)*tc
meas tran mcl avg i(v.xana.xcore.vsense_cp) from=$&ta to=$&tb
let jh = abs(isl[nl]) - mch/2
let jl = abs(isl[nl + 2]) - mcl/2
* held currents; for each threshold the closest level on each side of the flip
* high: on (dp) above the flip, off below; low: on (dn) below the flip, off above
let xh = 0*vector(nc)
let hon = -1
let hoff = -1
let lon = -1
let loff = -1
let k = 0
while k < nc
  if isl[k] gt 0
    let xh[k] = isl[k] - jh
    if dd[k] eq 1
      if hon lt 0
        let hon = k
      else
        if x0[k] lt x0[hon]
          let hon = k
        end
      end
    else
      if hoff lt 0
        let hoff = k
      else
        if x0[k] gt x0[hoff]
          let hoff = k
        end
      end
    end
  end
  if isl[k] lt 0
    let xh[k] = -isl[k] - jl
    if dd[k] eq 1
      if lon lt 0
        let lon = k
      else
        if x0[k] gt x0[lon]
          let lon = k
        end
      end
    else
      if loff lt 0
        let loff = k
      else
        if x0[k] lt x0[loff]
          let loff = k
        end
      end
    end
  end
  let k = k + 1
end
if hon lt 0 or hoff lt 0 or lon lt 0 or loff lt 0
  echo "threshold: a threshold lies outside its bracket (no level on one side); no figures"
  print dd x0
  quit 1
end
let th = 0.5*(xh[hon] + xh[hoff])
let tl = 0.5*(xh[lon] + xh[loff])
let hi_pct = 100*(th - irf/4)/irf
let lo_pct = 100*(tl + irf/4)/irf
echo "high_error_pct = $&hi_pct"
echo "low_error_pct = $&lo_pct"
let a = th*1e6
echo "high_ua = $&a"
let a = tl*1e6
echo "low_ua = $&a"
let a = 0.5*(x0[hon] + x0[hoff])*1e6
echo "high_x0_ua = $&a"
let a = 0.5*(x0[lon] + x0[loff])*1e6
echo "low_x0_ua = $&a"
let a = jh*1e6
echo "jeff_high_ua = $&a"
let a = jl*1e6
echo "jeff_low_ua = $&a"
let a = irf*1e6
echo "iref_ua = $&a"
.endc
.end
