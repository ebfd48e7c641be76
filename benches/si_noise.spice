ESPRA si_noise: sampled noise of each memory cell, an estimate from .noise while the cell tracks
* Each cell tracks an ideal (noiseless) current at mid-scale; its gate node's noise voltage,
* integrated over all frequencies, is what the gate switch freezes when it opens (the cell's
* own loop sets the noise bandwidth, and the switch's noise is inside it). The held current's
* noise is that voltage times the memory device's gm, read as dI/dVgate from a .dc step of the
* tracked current. An estimate: it leaves out the noise that the hold phase adds and the
* aliasing of the sampling clock. Sparse solver for .noise (KLU breaks it).
* Prints a_na and b_na: the held current's sampled noise of cells A and B, nA rms.
.include conditions.spice

vdd AVDD 0 {vdd}
xbias AVDD 0 IREF VBN VBNC VBP VBPC VLOOP DUMP VREF bias
* the nodes that the core holds at VLOOP (A's comparator copies, its test route, B's copies) go to an
* ideal copy of it: the bias leaf's VLOOP is a replica that must not take their currents (fed into it,
* the copies' currents lifted VLOOP to 1.15 V at tt and left cell A off)
evlc VLC 0 VLOOP 0 1
* cell A tracking x = 0 from S: TAG, TA high
xa AVDD 0 SA NA ATA DUMP VLOOP TRK TRK 0 0 0 VBP VBPC CHA CLA si_cell_a
iina 0 SA dc 0 ac 0
vcha CHA VLC 0
vcla CLA VLC 0
vata ATA VLC 0
* cell B tracking x = 0 from its input (cell A's J_A drawn from B's node): TBG, TB high; the copies go to the dump
xb AVDD 0 NB CPB DUMP TRK TRK 0 0 TRK VBN VBNC si_cell_b
iinb NB 0 dc 60u ac 0
vcpb CPB VLC 0
vtrk TRK 0 {vdd}

.control
option sparse
op
let a = v(vloop)
echo "vloop_v = $&a"
let a = v(xa.ga)
echo "vga_v = $&a"
dc iina -1u 1u 1u
let gma = 2u/(v(xa.ga)[2] - v(xa.ga)[0])
set v_gma = $&gma
dc iinb 59u 61u 1u
let gmb = 2u/abs(v(xb.gb)[2] - v(xb.gb)[0])
set v_gmb = $&gmb
* after .noise the current plot holds the integrated noise; onoise_total is in V rms
noise v(xa.ga) iina dec 20 1k 100g
let na = onoise_total*$v_gma*1e9
echo "a_na = $&na"
noise v(xb.gb) iinb dec 20 1k 100g
let nb = onoise_total*$v_gmb*1e9
echo "b_na = $&nb"
let a = $v_gma*1e6
echo "gm_a_us = $&a"
let a = $v_gmb*1e6
echo "gm_b_us = $&a"
.endc
.end
