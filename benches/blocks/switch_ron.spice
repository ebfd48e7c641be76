* ==============================================================================================
* switch_ron.spice -- on-resistance of the loop's switches at their nodes
* ==============================================================================================
* Block deck (outside CI). Each switch size of the leaves, on (NMOS gate at AVDD, PMOS gate at 0),
* with 10 mV across it about the potential of the node it serves; Ron = 10 mV / I (.op).
*   ron_n32_kohm   NMOS 32/0.13 um, 4 fingers, at 0.40 V: cell A's track switch MST, J_A's MSJ, MSJD,
*                  cell B's MFB, MFD (S, the copies' node and the dump sit at VLOOP, 0.37-0.44 V)
*   ron_n16_kohm   NMOS 16/0.13 um, 2 fingers, at 0.40 V: MSR, MSD, MSJR (NA, ATEST at VLOOP)
*   ron_n8_kohm    NMOS 8/0.13 um at 0.40 V: the references' steering, S's park switch
*   ron_sg_lo_kohm, ron_sg_hi_kohm   NMOS 2/0.13 um at 0.16 V and 0.41 V: cell A's gate switch MSG
*   ron_tg16_K_kohm  cell B's input gate (NMOS + PMOS 16/0.13 um, 2 fingers) at K = 0p5, 0p75, 1p0 (0.5, 0.75, 1.0 V)
*   ron_tg8_K_kohm   cell B's gate switch (NMOS + PMOS 8/0.13 um) at K = 0p5, 0p75, 1p0 (0.5, 0.75, 1.0 V)
.include corner.spice
vdd AVDD 0 {vdd}
.param vs=0.4 vsg1=0.16 vsg2=0.41 vb1=0.5 vb2=0.75 vb3=1.0
* NMOS 32/0.13 ng=4
v1a s1 0 {vs}
v1b d1 0 {vs+0.01}
x1 d1 AVDD s1 0 sg13_lv_nmos w=32u l=0.13u ng=4
* NMOS 16/0.13 ng=2
v2a s2 0 {vs}
v2b d2 0 {vs+0.01}
x2 d2 AVDD s2 0 sg13_lv_nmos w=16u l=0.13u ng=2
* NMOS 8/0.13
v3a s3 0 {vs}
v3b d3 0 {vs+0.01}
x3 d3 AVDD s3 0 sg13_lv_nmos w=8u l=0.13u
* gate switch 2/0.13 at both ends of A's gate range
v4a s4 0 {vsg1}
v4b d4 0 {vsg1+0.01}
x4 d4 AVDD s4 0 sg13_lv_nmos w=2u l=0.13u
v5a s5 0 {vsg2}
v5b d5 0 {vsg2+0.01}
x5 d5 AVDD s5 0 sg13_lv_nmos w=2u l=0.13u
* transmission gates 16u and 8u at B's node range
v6a s6 0 {vb1}
v6b d6 0 {vb1+0.01}
x6n d6 AVDD s6 0 sg13_lv_nmos w=16u l=0.13u ng=2
x6p d6 0 s6 AVDD sg13_lv_pmos w=16u l=0.13u ng=2
v7a s7 0 {vb2}
v7b d7 0 {vb2+0.01}
x7n d7 AVDD s7 0 sg13_lv_nmos w=16u l=0.13u ng=2
x7p d7 0 s7 AVDD sg13_lv_pmos w=16u l=0.13u ng=2
v8a s8 0 {vb3}
v8b d8 0 {vb3+0.01}
x8n d8 AVDD s8 0 sg13_lv_nmos w=16u l=0.13u ng=2
x8p d8 0 s8 AVDD sg13_lv_pmos w=16u l=0.13u ng=2
v9a s9 0 {vb1}
v9b d9 0 {vb1+0.01}
x9n d9 AVDD s9 0 sg13_lv_nmos w=8u l=0.13u
x9p d9 0 s9 AVDD sg13_lv_pmos w=8u l=0.13u
v10a s10 0 {vb2}
v10b d10 0 {vb2+0.01}
x10n d10 AVDD s10 0 sg13_lv_nmos w=8u l=0.13u
x10p d10 0 s10 AVDD sg13_lv_pmos w=8u l=0.13u
v11a s11 0 {vb3}
v11b d11 0 {vb3+0.01}
x11n d11 AVDD s11 0 sg13_lv_nmos w=8u l=0.13u
x11p d11 0 s11 AVDD sg13_lv_pmos w=8u l=0.13u
.control
set numdgt=4
op
let r = 1e-5/abs(i(v1b))
echo "ron_n32_kohm = $&r"
let r = 1e-5/abs(i(v2b))
echo "ron_n16_kohm = $&r"
let r = 1e-5/abs(i(v3b))
echo "ron_n8_kohm = $&r"
let r = 1e-5/abs(i(v4b))
echo "ron_sg_lo_kohm = $&r"
let r = 1e-5/abs(i(v5b))
echo "ron_sg_hi_kohm = $&r"
let r = 1e-5/abs(i(v6b))
echo "ron_tg16_0p5_kohm = $&r"
let r = 1e-5/abs(i(v7b))
echo "ron_tg16_0p75_kohm = $&r"
let r = 1e-5/abs(i(v8b))
echo "ron_tg16_1p0_kohm = $&r"
let r = 1e-5/abs(i(v9b))
echo "ron_tg8_0p5_kohm = $&r"
let r = 1e-5/abs(i(v10b))
echo "ron_tg8_0p75_kohm = $&r"
let r = 1e-5/abs(i(v11b))
echo "ron_tg8_1p0_kohm = $&r"
.endc
.end
