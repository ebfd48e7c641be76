* ==============================================================================================
* comparator_decision.spice -- current comparator: static threshold and decision time
* ==============================================================================================
* Block deck (outside CI). The comparator leaf alone, its input IN loaded by CIN (the rows below
* for 60 fF and 200 fF: the leaf's own figure and a load near CH's, the half copy's and the
* references' cascode drains). An ideal current into IN: i_in > 0 pushes current in (the
* reference wins, OUT low), < 0 draws it out (the copy wins, OUT high).
* Prints at this corner:
*   thr_na        static threshold: the current drawn out of IN at which OUT crosses AVDD/2 (.dc)
*   in_lo_v, in_hi_v   IN's rest potentials after 7.5 uA pushed in and drawn out (the dead zone)
*   t_out_ns_K    after 7.5 uA pushed in for 100 ns, the case's current drawn out: time to OUT at AVDD/2
*   t_in_ns_K     after 7.5 uA drawn out, the case's current pushed in: time to OUT at AVDD/2
*   cases K: 1 = 60 fF, 75 nA; 2 = 60 fF, 1 uA; 3 = 200 fF, 75 nA; 4 = 200 fF, 1 uA
.include corner.spice
.option method=gear reltol=1e-4
.include ../../build/xschem/comparator.spice
.param cin=60f
vdd AVDD 0 {vdd}
xc AVDD 0 IN OUT OUTB comparator
cin IN 0 {cin}
iin 0 IN dc 0
.control
set numdgt=6
* static threshold: sweep the current drawn out of IN
dc iin 1u -1u -1n
let h = v(avdd)[0]/2
set hv = "$&h"
meas dc thr when v(out)=$&h cross=1
let thr_na = -thr*1e9
echo "thr_na = $&thr_na"
* dead zone: rest potentials
alter iin dc = 7.5u
op
let a = v(in)
echo "in_lo_v = $&a"
alter iin dc = -7.5u
op
let a = v(in)
echo "in_hi_v = $&a"
* decision times at two loads and two overdrives: case 1 = 60 fF, 75 nA; 2 = 60 fF, 1 uA;
* 3 = 200 fF, 75 nA; 4 = 200 fF, 1 uA (shell variables: they outlive each run's plot)
set ci = 1
foreach cv 60f 60f 200f 200f
  if $ci = 1 or $ci = 3
    set od = 75n
  else
    set od = 1u
  end
  alter cin = $cv
  alter iin pwl = [ 0 7.5u 100n 7.5u 100.1n -$od 400n -$od ]
  tran 0.05n 400n
  meas tran tx when v(out)=$hv rise=1 from=100n
  let t = (tx - 100n)*1e9
  echo "t_out_ns_$ci = $&t"
  alter iin pwl = [ 0 -7.5u 100n -7.5u 100.1n $od 400n $od ]
  tran 0.05n 400n
  meas tran tx when v(out)=$hv fall=1 from=100n
  let t = (tx - 100n)*1e9
  echo "t_in_ns_$ci = $&t"
  let cn = $ci + 1
  set ci = "$&cn"
end
.endc
.end
