ESPRA startup: bias start-up from zero, AVDD and Iref rising together
* ------------------------------------------------------------------------------------------------
* startup.spice -- time until every bias line and VLOOP settle within 1 %
* ------------------------------------------------------------------------------------------------
* No operating point (tran uic: every node starts at 0 V). AVDD ramps from 0 to vdd in 1 us; the
* bench's Iref source (conditions.spice: 1 MOhm || 2 pF, sense source) rises from 0 to irefdc over
* the same 1 us. Loads: the bias leaf drives the gm and the core (both cells, the references, the
* comparators) as in the other benches; no clock generator and no controller. The switch drives
* come from sources that follow AVDD, held in phase 2 of an idle clock: B tracks A (A holds, its
* gate at its start value), the gm, the references, J_A, S and the copies go to the dump.
* time_us: the last time, from the start of the ramp, that any of VBN, VBNC, VBP, VBPC, VLOOP, VREF lies
* outside 1 % of its value at the end of the run (6 us). Also: each line's own time (t_LINE_us),
* the dump's (dump_us, not a bias line: the steered currents' node), each line's final value, and
* drift_pct, the largest change of a line over the last 1 us (% of its value): the run is long
* enough when it is well below 1.
.include conditions.spice
.include ../netlist/espra_core.spice

* --- supply: 1 us ramp from zero
vdd AVDD 0 pwl(0 0 1u {vdd})
vvinn VINN 0 {vinn}
vvinp VINP 0 {vinn}
* --- switch drives: phase 2 of an idle clock, at AVDD or AVSS
bhi HI 0 v = v(AVDD)
vlo LO 0 0
* --- the blocks
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias
xgm AVDD 0 VINP VINN GMO DUMP LO HI VBN VBNC VBP VBPC gm
* core pins after VBPC: SPK TAG TA RA ADMP TBG TB BDMP FB FBB RP RPB RN RNB DP DN
xcore AVDD 0 GMO ATEST DUMP VLOOP VBN VBNC VBP VBPC HI LO LO LO LO HI HI LO LO HI LO HI LO HI
+ DP DN espra_core
* the tester's side of ATEST, held at VLOOP
eat ATEST 0 VLOOP 0 1

.control
set num_threads=1
* Iref rises with AVDD: the conditions' source, its current as a 1 us ramp to its DC value
let irdc = @iiref[dc]
alter @iiref[pwl] = [ 0 0 1e-6 $&irdc ]
save vbn vbnc vbp vbpc vloop vref dump avdd i(vsense_iref)
tran 2n 6u 0 5n uic
let n = length(time)
let tend = time[n-1]
set tmax = 0
set lines = ( vbn vbnc vbp vbpc vloop vref dump )
set dmax = 0
* the last point at or before 5 us, for the drift over the last 1 us
let i5 = floor(mean(time le 5e-6)*n + 0.5) - 1
foreach w $lines
  let vf = v($w)[n-1]
  let out = abs(v($w) - vf) gt 0.01*abs(vf)
  let idx = vecmax(out*vector(n))
  let tl = 0
  if idx lt n - 1
    let tl = time[idx + 1]*1e6
  else
    let tl = tend*1e6
  end
  let vb1 = v($w)[i5]
  let dr = 100*abs(vf - vb1)/abs(vf)
  echo "final_{$w} = $&vf"
  if $w eq dump
    echo "dump_us = $&tl"
  else
    echo "t_{$w}_us = $&tl"
    if tl gt $tmax
      set tmax = "$&tl"
    end
    if dr gt $dmax
      set dmax = "$&dr"
    end
  end
end
let ir = i(vsense_iref)[n-1]*1e6
echo "iref_ua = $&ir"
echo "drift_pct = $dmax"
echo "time_us = $tmax"
.endc
.end
