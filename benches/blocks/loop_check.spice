ESPRA loop_check: double injection checked against a known two-pole loop
* ------------------------------------------------------------------------------------------------
* loop_check.spice -- the stability deck's return-ratio formula on a loop of known T
* ------------------------------------------------------------------------------------------------
* Loop: x -> G1 (-1 mS) -> m (100 kOhm || 4 pF) -> G2 (+0.1 mS) -> y; y joins x through the
* 0 V probe. x carries 10 kOhm || 1 pF and y 10 kOhm || 0.5 pF, so neither side of the break is
* ideal and Tv, Ti alone are both wrong. Known return ratio:
*   T(s) = g1 g2 Zm(s) Zxy(s), Zm = 100k || 4p, Zxy = (10k || 10k) || 1.5p: T(0) = 50,
*   poles 0.40 and 21.2 MHz, |T| = 1 near 15.9 MHz with 54.6 deg of margin.
* The same measurement as benches/stability.spice: voltage injection (probe AC) gives
* Tv = -v(y)/v(x), current injection into x gives Ti = -i_p/(i_p + 1) (i_p the probe's current,
* y to x), T = (Tv Ti - 1)/(Tv + Ti + 2). Prints the margin and crossover of T measured, of T
* known, and of Tv and Ti alone; err_db and err_deg, the largest difference of T measured from T
* known over 10 Hz - 10 GHz. Runs from the project root or its own folder (no includes).
* --- the loop
vlp y x dc 0 ac 0
rx x 0 10k
cx x 0 1p
g1 m 0 x 0 1m
rm m 0 100k
cm m 0 4p
g2 0 y m 0 0.1m
ry y 0 10k
cy y 0 0.5p
* --- current injector at the break's x side
ij 0 x dc 0 ac 0

.control
set num_threads=1
alter vlp acmag = 1
ac dec 20 10 10g
set pv = $curplot
let tv = -v(y)/v(x)
alter vlp acmag = 0
alter ij acmag = 1
ac dec 20 10 10g
let ip = i(vlp)
let ti = -ip/(ip + 1)
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
* known T
let f = real(frequency)
let s = j(2*pi*f)
let zm = 100e3/(1 + s*100e3*4e-12)
let zxy = 5e3/(1 + s*5e3*1.5e-12)
let tk = 1e-3*0.1e-3*zm*zxy
let err_db = maximum(abs(db(t) - db(tk)))
let err_deg = maximum(abs(180/pi*(cph(t) - cph(tk))))
echo "err_db = $&err_db"
echo "err_deg = $&err_deg"
* margin at the first crossing of |.| = 1 for each of the four
foreach w t tk tv ti
  let mag = abs($w)
  let ph = 180/pi*cph($w)
  let off = 360*floor(ph[0]/360 + 0.5)
  meas ac fcx when mag=1 cross=1
  meas ac phx find ph at=fcx
  let pmx = 180 + phx - off
  let fmx = fcx/1e6
  echo "pm_$w = $&pmx"
  echo "fc_{$w}_mhz = $&fmx"
end
.endc
.end
