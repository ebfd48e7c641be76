# design.md -- closing numbers of the blocks and their loops

## 1. Scope

The figures that close each block: operating points, loop gains and margins, settling, timing.
Each section names the deck that makes its figures: a block deck of `benches/blocks/` (run by
`make blocks`, outside CI, each deck at each corner from `build/blocks/CORNER/`, its log there)
or a bench of the sign-off (`signoff sim signoff/espra.toml BENCH --corner CORNER --samples 0`).
The leaves hold their devices and the reason beside each; the whole-circuit rows are in the
README's results table. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
125 C), ff_hot (1.32 V, 125 C); Iref = 30 uA from the benches' source (1 MOhm || 2 pF).

## 2. Bias block

Deck `bias_op` (operating point; test units on the lines drain into VLOOP's potential).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VLOOP (V) | 0.401 | 0.380 | 0.438 | 0.374 |
| VREF (V) | 0.1174 | 0.1045 | 0.1322 | 0.1117 |
| Iref input pin (V) | 0.178 | 0.160 | 0.194 | 0.157 |
| Iref delivered (uA) | 29.82 | 29.84 | 29.81 | 29.84 |
| NMOS unit / (Iref/16) | 1.002 | 1.000 | 1.007 | 1.035 |
| PMOS unit / (Iref/16) | 1.002 | 0.999 | 1.007 | 1.036 |
| DUMP - VLOOP, idle (mV) | +2.3 | +8.7 | +0.5 | -7.1 |
| AVDD current of the block (uA) | 108.7 | 106.8 | 107.2 | 117.7 |

The units run 3.5 % above Iref/16 at ff_hot. VREF is made from eight of the same PMOS units
(section 9), so the span follows them and the converter's gain no longer does (design review R29).
The block's current includes VREF's 15 uA. Figures: runs of `bias_op` on commit 524cb94. NMOS and PMOS units agree within 0.1 % at every corner (VBP's
loop holds 16 PMOS units against 16 NMOS units at one drain potential).

The dump under 120 uA steps (0.2 ns edges), deck `dump_step`: peak of DUMP - VLOOP (mV) and the
time after the step until it stays within +-60 mV (ns). The bias leaf alone: in the converter DUMP
also carries the switches' drains.

| step | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 -> 120 uA drawn out | 342 / 9.2 | 396 / 6.8 | 349 / 15.8 | 204 / 16.5 |
| 120 uA drawn out -> 0 | 201 / 15.9 | 328 / 31.3 | 166 / 13.4 | 95 / 5.8 |
| 0 -> 120 uA pushed in | 164 / 13.7 | 153 / 15.0 | 195 / 23.9 | 164 / 13.2 |
| 120 uA pushed in -> 0 | 108 / 4.4 | 86 / 3.0 | 122 / 6.9 | 110 / 5.7 |
| 120 uA out -> 120 uA in (reversal) | 399 / 34.3 | 542 / 57.7 | 360 / 39.9 | 224 / 17.9 |

DUMP has no decoupling capacitor of its own: a capacitor there (0.3 to 1 pF tried) lowers the
pole that the idle loop's sense device puts on DUMP and took the source loop below 45 degrees near
zero net current at ss_cold (section 3). So a drawn-out step dips DUMP by up to 0.40 V for a few
ns (ss_cold) before the source loop takes it; the reversal recovers in 58 ns at ss_cold, where X
and Z slew back on their 4 and 3 units against the feedforward capacitors (750 fF and 1 pF).
Figures: runs of `dump_step` on the leaves of commit 2939d38.

Start-up from zero (AVDD in a 1 us ramp, Iref with it), bench `startup` (row `bias_startup`, at
most 3 us): time until each line stays within 1 % of its final value.

| line (us) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VBN | 1.05 | 1.30 | 1.47 | 1.57 |
| VBNC | 1.33 | 1.58 | 1.82 | 1.66 |
| VBP | 1.07 | 1.36 | 1.63 | 1.43 |
| VBPC | 1.21 | 1.78 | 1.70 | 1.78 |
| VLOOP (time_us) | 2.03 | 2.32 | 2.93 | 2.59 |

VLOOP's own RC sets the time (RL + RD1 || RD2, about 74 kOhm, against about 4 pF): 0.07 us of
margin at ss_hot. Less capacitance on VLOOP, or twice the current in half the resistance, would
widen it; neither is made yet (both move every residue figure).

VBPC under the chip's switched cascode drains, block deck `vbpc_kick` (the bias leaf with every
PMOS unit that hangs on VBP and VBPC; the 70 units whose drains switch step together by 0.22 V
with 0.2 ns edges, the largest swing of those nodes in a conversion): VBPC moves 6.8 / 7.1 / 10.6
/ 6.3 mV (tt / ss_cold / ss_hot / ff_hot) and is back within 1 mV in 288 / 252 / 400 / 285 ns;
VBP moves 0.13-0.31 mV. Figures: runs of `vbpc_kick` on commit 98ea61b.

## 3. Feedback loops

Bench `stability` (row `loop_stability`, least margin at least 45 degrees): each loop broken at
its loop probe, Middlebrook's double injection; lo / hi = x of -Iref / +Iref into S; p2 = phase 2
(B tracks). Phase margin in degrees at the crossover in MHz. Block deck `loop_check`: the deck's
formula on a two-pole loop of known return ratio reads it within 1e-10 dB and 3e-12 degrees (54.56
degrees at 15.92 MHz); the voltage or the current injection alone would read 118.1 or 77.0 degrees.

| loop | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cell A's amplifier, lo / hi | 59.7@17.4 / 70.3@17.8 | 61.4@19.2 / 71.0@19.5 | 60.7@12.3 / 69.8@12.9 | 61.6@13.1 / 66.6@16.0 |
| cell A's booster, lo / hi | 75.0@38.2 / 75.7@37.8 | 72.4@45.8 / 71.3@44.6 | 76.6@30.8 / 76.8@29.7 | 78.4@30.4 / 77.3@29.8 |
| cell A's booster, p2, lo / hi | 81.2@36.5 / 81.8@34.8 | 80.6@41.0 / 82.2@38.9 | 82.8@29.0 / 84.0@26.8 | 82.8@30.9 / 83.9@28.7 |
| the gm's amplifier, lo / hi | 59.9@15.6 / 71.1@9.28 | 57.2@18.7 / 68.2@11.7 | 68.8@8.82 / 77.8@4.95 | 76.3@5.72 / 81.6@3.73 |
| bias, Iref input (FVF) | 77.9@3.44 | 78.2@4.36 | 77.4@2.31 | 81.2@1.84 |
| bias, VBP's loop (Q) | 86.9@2.87 | 86.7@3.23 | 84.0@2.54 | 78.5@2.45 |
| bias, self-bias loop: no crossover, T at 10 Hz | -0.22 | -0.21 | -0.23 | -0.27 |
| bias, start-up loop: no crossover, T at 10 Hz | 3e-6 | 1e-8 | 2e-5 | 4e-4 |
| dump's sink loop, lo / hi | 97.4@216 / 96.9@202 | 100.3@214 / 101.3@176 | 102.2@155 / 101.4@149 | 102.3@174 / 100.2@169 |
| dump's sink loop, 120 uA pushed in (net 184 uA) | 100.4@404 | 115.0@295 | 116.7@210 | 101.6@336 |
| dump's source loop, 120 uA drawn out (net -51 uA) | 89.2@150 | 87.8@167 | 91.8@110 | 104.3@135 |
| cell B's diode loop, p2, lo / hi | 76.0@31.3 / 74.0@49.7 | 58.3@36.2 / 68.6@58.9 | 74.6@26.4 / 73.2@42.5 | 78.8@25.8 / 77.3@41.5 |
| least (phase_margin_deg) | 59.7 | 56.5 | 60.7 | 61.6 |

The dump's loops over its net current (into the bias's DUMP port, sink positive; lo end, phase 1,
set by the bench's current on DUMP). MDN hands over to MDP near -8 uA, where the sense devices'
4 units flow into DUMP; a loop whose device is off has no crossover (|T| below 1, not listed).

| net current (uA) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sink, +120 | 99.2@309 | 104.4@291 | 106.3@200 | 102.6@246 |
| sink, +70 | 97.5@218 | 100.4@217 | 102.2@155 | 102.3@172 |
| sink, +40 | 95.1@154 | 96.8@157 | 99.0@112 | 102.0@120 |
| sink, +20 | 91.2@104 | 92.2@108 | 95.0@76.4 | 101.8@80.0 |
| sink, 0 | 79.9@42.5 | 80.1@43.2 | 84.8@30.1 | 109.3@32.2 |
| sink, -5 | 73.1@22.6 | 77.1@19.5 | 83.4@15.2 | 123.7@19.8 |
| source, -10 | 73.2@5.82 | 56.5@8.55 | 102.2@4.73 | 137.6@3.93 |
| source, -12 | 64.3@17.7 | 58.5@24.2 | 75.9@11.9 | 135.7@6.21 |
| source, -15 | 75.0@32.1 | 69.1@42.6 | 82.0@22.3 | 142.2@12.4 |
| source, -20 | 80.5@54.8 | 75.1@67.4 | 85.3@39.0 | 125.0@50.2 |
| source, -40 | 87.6@121 | 85.3@136 | 90.4@89.3 | 106.5@113 |
| source, -70 | 90.8@193 | 90.3@207 | 93.5@146 | 101.5@181 |
| source, -120 | 93.0@280 | 93.8@293 | 95.9@216 | 99.4@268 |

Each dump loop has two integrating nodes (X or Z, and DUMP); the idle loop's sense device (MD3 or
MD1) loads DUMP with its gm and puts DUMP's pole at a few MHz. The feedforward capacitors (MCCX
750 fF, MCCZ 1 pF) put each loop's zero below its crossover even with a few uA in MDN or MDP, MCDF
(800 fF) keeps the level shift flat from X to MDN's gate, and DUMP carries no decoupling capacitor
(section 2). With 184 uA in the sink the crossover reaches 404 MHz at tt: these margins rest on the
schematic's capacitances, and the drawn core's extraction (pending with the layout) is to confirm
them. The comparator's own loop (inverter and followers) has no loop probe and is not in the
deck. Figures: `signoff sim signoff/espra.toml stability --corner CORNER --samples 0` on the leaves
of commit 2939d38.

## 4. Switches

Deck `switch_ron`: on-resistance with 10 mV across, at the node each switch serves (kOhm).

| switch (node) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| NMOS 32/0.13 um (S, copies, dump at 0.40 V) | 0.051 | 0.157 | 0.112 | 0.035 |
| NMOS 16/0.13 um (NA, ATEST at 0.40 V) | 0.101 | 0.314 | 0.224 | 0.071 |
| NMOS 8/0.13 um (references, S's park at 0.40 V) | 0.203 | 0.628 | 0.448 | 0.142 |
| A's gate switch 2/0.13 um at 0.16 V / 0.41 V | 0.44 / 1.05 | 0.67 / 4.25 | 0.74 / 2.55 | 0.43 / 0.65 |
| B's input gate 16/0.13 um N+P at 0.5 / 0.75 / 1.0 V | 0.17 / 0.36 / 0.17 | 1.45 / 0.53 / 0.19 | 0.47 / 0.44 / 0.21 | 0.08 / 0.14 / 0.15 |
| B's gate switch 8/0.13 um N+P at 0.5 / 0.75 / 1.0 V | 0.34 / 0.72 / 0.34 | 2.90 / 1.06 / 0.37 | 0.94 / 0.88 / 0.42 | 0.17 / 0.28 / 0.30 |

## 5. Comparator

Deck `comparator_decision` (the leaf alone, an ideal current into IN; case 1: 60 fF, 75 nA;
2: 60 fF, 1 uA; 3: 200 fF, 75 nA; 4: 200 fF, 1 uA, after 7.5 uA the other way for 100 ns).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| static threshold (nA drawn out) | 0.5 | 0.5 | -0.2 | 17.9 |
| IN's rest, 7.5 uA in / out (V) | 0.575 / 0.489 | 0.602 / 0.413 | 0.551 / 0.430 | 0.592 / 0.534 |
| decision, drawn out, cases 1 / 2 / 3 / 4 (ns) | 22.3 / 4.1 / 52.4 / 8.8 | 36.5 / 7.6 / 79.5 / 16.7 | 18.7 / 5.0 / 47.9 / 10.7 | 11.4 / 2.7 / 34.1 / 5.9 |
| decision, pushed in, cases 1 / 2 / 3 / 4 (ns) | 10.6 / 2.9 / 30.3 / 6.0 | 31.7 / 6.6 / 68.4 / 14.3 | 12.0 / 4.1 / 34.7 / 8.5 | 2.8 / 1.8 / 7.1 / 3.4 |

At 1 uA of overdrive (3.3 % of Iref) the comparator decides within 17 ns at every corner with
200 fF on its input, inside phase 2 (about 45 ns).

## 6. Clock generator

Deck `clkgen_timing` (10 MHz, CLK from 50 Ohm with 1 ns edges at DVDD levels, enables 0.5 ns
after CLK, 60 fF on every output; fifth clock, times at 50 %).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CLK rise to phi2's fall: latch window (ns) | 2.12 | 2.80 | 3.29 | 1.99 |
| CLK rise to phi1's rise (ns) | 4.38 | 5.54 | 6.80 | 4.29 |
| phi1 fall to phi2 rise / phi2 fall to phi1 rise (ns) | 2.26 / 2.26 | 2.74 / 2.74 | 3.51 / 3.51 | 2.30 / 2.30 |
| TAG's fall before TA's / TBG's before TB's (ns) | 1.67 / 1.67 | 2.07 / 2.07 | 2.62 / 2.62 | 1.67 / 1.67 |
| TA's 10-90 % rise (ns) | 0.14 | 0.19 | 0.21 | 0.11 |
| AVDD current, every drive switching (uA) | 22.7 | 19.9 | 20.1 | 28.3 |

The smallest latch window, 1.99 ns at ff_hot, bounds the controller's clock-to-output delay
(second review, case 3; the controller's issue).

## 7. Cell A

MA: NMOS 40/1 um (8 fingers), J_A = 36 PMOS units = 67.5 uA = 2.25 Iref, so MA carries 37.5-97.5 uA
over x = -Iref .. +Iref; KF 26 um MIM (about 1 pF); amplifier tail 8 units (15 uA); half copies
MQH, MQL 20/1 um on their own gate gQ, whose switch's dummy is 1.25 um (failure notes, "The thresholds
sat 5 % of Iref above +-Iref/4 in held terms").

Amplifier loop in track, block deck `cell_a_loop` (cell A with the bias, both comparators, the
reference steering and cell B's copy node on S; an ideal current into S at the span's ends; the
return ratio at MP1's gate by double injection). Low end of the span (MA at J_A - Iref) / high end:

| corner | tau_p (ns) | crossover (MHz) | margin (deg) | integral time (ns) |
|---|---|---|---|---|
| tt | 2.19 / 1.10 | 17.7 / 17.9 | 61.3 / 71.2 | 8.4 |
| ss_cold | 1.59 / 1.16 | 19.4 / 19.5 | 63.4 / 72.1 | 8.1 |
| ss_hot | 2.75 / 1.44 | 12.5 / 12.9 | 61.8 / 70.8 | 11.6 |
| ff_hot | 3.21 / 1.77 | 13.1 / 16.0 | 61.9 / 67.2 | 8.5 |

tau_p = C_S/(k.gm_MA) misses the 2.3 ns of design review R22 at ss_hot and ff_hot; the integral
time (CF over the input pair's gm) is 2.6-5.1 tau_p at the low end.

Full-span step in the clocked frame, block deck `cell_a_step` (the clock generator at 10 MHz; MA's
current and S against their final values 6 ns before A's gate switch opens; step down / up):

| corner | MA's error (%) | S's error (mV) | S's dip (mV) |
|---|---|---|---|
| ss_hot | +0.69 / +0.70 | -0.75 / +4.30 | -129 |
| ss_cold | -0.22 / +0.24 | -2.18 / +2.27 | -108 |

Targets 0.05 % and 1 mV (design review R22): missed; the slow integral mode sets the error, not
tau_p (failure notes, "Cell A's re-closing"). The row `residue_gain` stays pending at ss_hot.

Figures: runs of these decks on cell A at the sizes above (commit 00551a6); the dummy of gQ's switch changed
after it (1 um to 1.25 um) and these two decks were not run again.

## 8. Cell B and the copy group

MB, MC1, MC2: PMOS 80/1.2 um (96 um2 each), B carries A's held J_A + x = 37.5-97.5 uA.

The x2 ratio's matching, block deck `copy_sensitivity` (B tracking an ideal sink; each of the
kit's mismatch parameters moved on MB, MC1, MC2 in turn; regions -1 / 0 / +1 at the residue
bench's tt levels):

| figure | tt | ss_cold |
|---|---|---|
| gm/I of MB at 37.5 / 67.5 / 97.5 uA (1/V) | 13.9 / 11.1 / 9.5 | - |
| region gain per mV on MB (%) | +0.77 / +0.65 / +0.58 | - |
| region gain per mV on one copy (%) | -0.39 / -0.33 / -0.29 | - |
| predicted sigma of the region gain (%) | 0.282 / 0.259 / 0.246 | 0.302 / 0.276 / 0.259 |
| of which threshold, L, beta, W (%) | 0.21-0.16, 0.18, 0.04, 0.01 | 0.24-0.18, 0.18, -, - |

The kit draws L once a device (2 nm sigma), so the L term does not fall with area: 0.15 % needs L
near 2.4 um, which B cannot settle (design failure notes, "The copy ratio's closing left out the
kit's L mismatch"). The row `residue_gain_mismatch` stays pending.

Settling, block deck `cell_b_settle` (the clock generator at 10 MHz, A's held current an ideal
37.5 <-> 97.5 uA step; the copies' current at the end of B's track against its third track):
+0.044 % (step up) and +0.100 % (step down) at ss_hot, -0.027 % and 0.000 % at ff_hot. B's loop
rings (about 17 ns) after a step down at ss_hot (failure notes).

Room beyond saturation (mV), block deck `cell_b_headroom`, at 37.5 / 97.5 uA: MB 123 / 84
(ss_hot), 90 / 62 (ff_hot); MBC, inside the diode loop, -26 / +34 (ss_hot), -94 / -41 (ff_hot),
5 / 51 (tt); the follower's bias MFS 60 / -2.4 (ss_cold), 111 / 25 (ss_hot). The plan's 50 mV is
not met by MBC and MFS (pending `headroom`).

Figures: runs of these decks on cell B as committed (commit 58c5287).

## 9. Front end: span reference and gm

VREF is eight PMOS units (Iref/2, the reference steering's +Iref units, cascoded) through R_ref,
an rppd of 2/60.5 um; the gm's input resistor is the same rppd at 2/33 um (11/6 and 6/11 of each
other's length; one device each: a chain of unit segments left the operating point singular,
design failure notes, "R_ref in segments"). The span +-VREF therefore puts about
+-(11/6)(8/16) = +-0.917 of the loop's own Iref into S whatever the rppd corner and the units'
error (0.913 with the resistors' end resistance). VINN = 0.20 V keeps VINN >= VREF + 50 mV at
every corner and crossing (largest VREF 0.136 V, ff_hot_rwcs) and leaves M1 its headroom to S
(design failure notes, "The gm left saturation 100 mV below VLOOP").

Block deck `gm_span` (the bias leaf and the gm; output held at VLOOP + vos, vos = -0.1, 0,
+0.1 V; span ends over a test group of 16 PMOS units, the loop's +Iref):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VREF (V) | 0.1174 | 0.1045 | 0.1322 | 0.1117 |
| span at +VREF / -VREF (loop Iref) | +0.899 / -0.926 | +0.889 / -0.935 | +0.910 / -0.912 | +0.861 / -0.959 |
| offset at mid-scale (uA) | -0.39 | -0.68 | +0.01 | -1.46 |
| nonlinearity over VLOOP +-100 mV (% of span) | 0.023 | 0.019 | 0.065 | 0.097 |
| M1's drain-source voltage at -VREF, S at VLOOP - 0.1 V (mV) | 93 | 66 | 121 | 66 |

The span's mean is 0.911-0.912 of the loop's Iref at every corner; the offset, X's uncascoded sink
against the cascoded source at Y, moves it by up to 1.4 uA (ff_hot, where the NMOS units' Vds
under their cascode sits furthest below X's 0.20 V). The sign-off's `gm` bench reads the same
span over the Iref delivered (row `full_scale`) and the nonlinearity (row `gm_nonlinearity`);
`span` reads both ends against Iref/(G-1) over mismatch at ss_cold (row `span_margin`).
At the crossings (section 10) the nonlinearity reads 0.108 % at ff_hot_lv and 0.104 % at
ss_hot_rbcs, where VLOOP is lowest (0.370 and 0.379 V) and M1 keeps 60 and 66 mV.

The input is not held yet: VINP drives R_in directly (design failure notes, "The held input").
Figures: runs of `gm_span` and `bias_op` on commit 524cb94 (make blocks at the nine corners).

## 10. Crossings of the operating ranges

The sign-off corners pair slow with 1.08 V and fast with 1.32 V, and the rppd's high end with
ss_hot and its low end with ss_cold and ff_hot. Five crossings that the specification's ranges
allow, sections of `benches/blocks/corners.lib`: ss_cold_hv (ss, -40 C, 1.32 V, res_bcs),
ff_hot_lv (ff, 125 C, 1.08 V, res_bcs), ss_hot_rbcs (ss, 125 C, 1.08 V, res_bcs), ff_hot_rwcs
(ff, 125 C, 1.32 V, res_wcs), ss_cold_rwcs (ss, -40 C, 1.08 V, res_wcs). The rppd's sheet
resistance is 234 / 260 / 286 Ohm/sq at res_bcs / typ / wcs: each rppd crossing steps every rppd
of a leaf by 22 % against its sign-off corner. Every block deck that takes a corner ran once at
each crossing and at the sign-off corner it is set against (`make blocks`), with the leaves of
commit 71c838f (before VREF); `bias_op` and `gm_span` ran again with the front end of commit
524cb94 (section 9), `clkgen_timing` with its phase-pair nodeset at ss_cold_hv and tt, `dump_step`
with the dump of commit 2939d38 (section 2; the reversal within +-60 mV in 47 ns at ss_cold_hv).

| deck | ss_cold_hv (vs ss_cold) | ss_cold_rwcs (vs ss_cold) | ss_hot_rbcs (vs ss_hot) | ff_hot_lv (vs ff_hot) | ff_hot_rwcs (vs ff_hot) |
|---|---|---|---|---|---|
| `bias_op` | holds | holds (VLOOP +51 mV) | holds (VLOOP -59 mV) | holds | holds (VLOOP +60 mV) |
| `gm_span` | holds (0.013 %) | holds (0.018 %) | **0.104 %** nonlinearity | **0.108 %** | holds (0.067 %) |
| `dump_step` | holds | **fails**: 120 uA pushed in, DUMP rests 68 mV above VLOOP | holds | holds | holds |
| `switch_ron` | holds | holds (at S's own potential 2 times the deck's Ron; Ron.C within tau/3) | as ss_hot | holds | as ff_hot |
| `comparator_decision` | holds | holds | holds | holds | holds |
| `clkgen_timing` | holds: latch window 1.80 ns (with the nodeset) | holds | holds | holds (2.54 ns) | holds |
| `cell_a_loop` | holds | holds | tau_p 2.79 ns, as ss_hot | tau_p 3.18 ns, as ff_hot | tau_p 3.17 ns, as ff_hot |
| `cell_a_step` | as ss_cold | **twice ss_cold's error** (-0.665 / +0.618 %): the dump | as ss_hot | as ff_hot | step down +0.331 % (ff_hot -0.023 %), cause not isolated |
| `cell_b_headroom` | MBC 47.1 mV at 37.5 uA | as ss_cold | as ss_hot | **MB 41.7, MC1 47.9 mV** at 97.5 uA | as ff_hot |
| `cell_b_settle` | holds | **fails**: copies 0.68 % short in track, 1.29 % held | **fails**: 0.115 % held | holds | holds |
| `copy_sensitivity` | as ss_cold | as ss_cold | as ss_hot | as ff_hot | as ff_hot |

"As" a sign-off corner: no worse than that corner, where it already misses its budget (design
notes above, `signoff/pending`). The findings, with their causes:

1. The dump's sink loop at ss_cold_rwcs: its level shift is a unit current through an rppd (RDF),
   0.417 V at res_bcs and 0.499 V at res_wcs; with 120 uA pushed in, MDN needs its gate near
   0.52 V at -40 C, so X must reach 1.017 V, 63 mV under AVDD, where MD1P leaves saturation. The
   same dump swings move cell B's held current and cell A's step error at that crossing (a scratch
   copy of `cell_b_settle` with an ideal dump read 0.015 % or less: a diagnosis, not a figure of
   this section). `cell_b_settle` at ss_cold itself
   holds the copies' current 1.02 % off after a step down (0.10 % at ss_hot, section 8).
2. `cell_a_loop` at ss_hot does not reach its operating point at x = -Iref (NaN figures, the deck
   still exits 0); a scratch copy with nodesets on the bias lines read the figures of section 7
   (tau_p 2.75 ns, 61.8 deg). The deck is not mended yet.
3. `switch_ron` measures at a fixed 0.40 V; VLOOP rises 51-60 mV at the res_wcs crossings, and a
   scratch copy at S's own potential read the track switch at 0.31 kOhm at S's high end at
   ss_cold_rwcs (0.157 at 0.40 V): Ron.C 0.16 ns against tau_p/3 = 0.48 ns there.
4. The gm's nonlinearity passes 0.1 % where VLOOP is lowest (0.370 V at ff_hot_lv, 0.379 V at
   ss_hot_rbcs): M1 keeps 60-66 mV to S at VLOOP - 100 mV.
5. Everything else holds: bias lines, Iref pin (at most 0.192 V), units, comparator (case 4 within
   16.7 ns), non-overlap 1.80-3.51 ns, cell A's loop margin at least 61.5 deg, the copy ratio's
   systematic gain within 0.2 % of 2.

None of these is mended in this issue; `signoff/pending` lists them (`crossings`). The latch
window of 1.80 ns at ss_cold_hv, not ff_hot's 1.99 ns, is the smallest over every corner and
crossing run.
