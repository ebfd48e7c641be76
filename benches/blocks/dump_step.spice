ESPRA dump_step: the dump's potential after 120 uA steps
* ------------------------------------------------------------------------------------------------
* dump_step.spice -- the bias leaf's class-AB dump under 0 <-> 120 uA steps
* ------------------------------------------------------------------------------------------------
* Block deck (outside CI): the bias leaf alone, Iref from the bench source, a current on DUMP that
* steps (0.2 ns edges) 0 -> 120 uA drawn out -> 0 -> 120 uA pushed in -> 0 -> drawn out -> pushed in,
* 200 ns each. Prints, for each step K, the peak of DUMP - VLOOP in the 195 ns after it (pk_K_mv) and
* the time after the step at which DUMP - VLOOP is back inside +-60 mV for good (ts_K_ns).
* Run: make blocks DECKS=dump_step (corner.spice and the kit's start-up in the folder it runs from).
.include corner.spice
.include ../conditions.spice
.include ../../build/xschem/bias.spice

vdd AVDD 0 {vdd}
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias
* current drawn out of DUMP (negative: pushed in)
idmp DUMP 0 pwl(0 0 100n 0 100.2n 120u 300n 120u 300.2n 0 500n 0 500.2n -120u 700n -120u
+ 700.2n 0 900n 0 900.2n 120u 1100n 120u 1100.2n -120u 1300n -120u)

.control
set num_threads=1
save vloop dump
tran 0.05n 1300n 0 0.05n
let e = v(dump) - v(vloop)
set tsteps = ( 100n 300n 500n 700n 900n 1100n )
set names = ( out_on out_off in_on in_off out_on2 reverse )
let k = 1
while k le 6
  set t0 = $tsteps[$&k]
  set nm = $names[$&k]
  let w = (time ge $t0)*(time le $t0 + 195n)
  let pk = vecmax(abs(e)*w)*1e3
  let last = vecmax((abs(e) gt 0.06)*w*time)
  let ts = (last - $t0)*1e9
  echo "pk_{$nm}_mv = $&pk"
  echo "ts_{$nm}_ns = $&ts"
  let k = k + 1
end
.endc
.end
