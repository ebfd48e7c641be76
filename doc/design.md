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
| Iref input pin (V) | 0.178 | 0.160 | 0.194 | 0.157 |
| Iref delivered (uA) | 29.82 | 29.84 | 29.77 | 29.84 |
| NMOS unit / (Iref/16) | 1.002 | 1.000 | 1.009 | 1.035 |
| PMOS unit / (Iref/16) | 1.002 | 0.999 | 1.008 | 1.036 |
| DUMP - VLOOP, idle (mV) | +2.3 | +8.7 | +0.5 | -7.1 |
| AVDD current of the block (uA) | 93.7 | 91.8 | 92.3 | 102.2 |

The units run 3.5 % above Iref/16 at ff_hot: the converter's gain at ff_hot follows (design
review R29, the front end's issue). NMOS and PMOS units agree within 0.1 % at every corner (VBP's
loop holds 16 PMOS units against 16 NMOS units at one drain potential).

The dump under 120 uA steps (0.2 ns edges), deck `dump_step`: peak of DUMP - VLOOP (mV) and the
time after the step until it stays within +-60 mV (ns).

| step | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 -> 120 uA drawn out | 244 / 8.1 | 255 / 7.0 | 269 / 10.7 | 175 / 12.1 |
| 120 uA drawn out -> 0 | 122 / 20.4 | 141 / 29.7 | 127 / 20.1 | 87 / 9.9 |
| 0 -> 120 uA pushed in | 177 / 13.6 | 175 / 15.4 | 220 / 23.7 | 177 / 13.8 |
| 120 uA pushed in -> 0 | 92 / 10.3 | 75 / 7.1 | 108 / 13.5 | 100 / 9.2 |
| 120 uA out -> 120 uA in (reversal) | 449 / 29.5 | 689 / 51.8 | 463 / 42.9 | 251 / 17.3 |

The reversal recovers in 52 ns at ss_cold: the dump's loops' zeros (500 fF and 600 fF, set for
the loops' margins, section 3) slow X's and Z's return (design failure notes, "The dump's loops
below 45 degrees").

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

## 3. Feedback loops

Bench `stability` (row `loop_stability`, least margin at least 45 degrees): each loop broken at
its loop probe, Middlebrook's double injection; lo / hi = x of -Iref / +Iref into S; p2 = phase 2
(B tracks). Phase margin in degrees at the crossover in MHz. Block deck `loop_check`: the deck's
formula on a two-pole loop of known return ratio reads it within 1e-10 dB and 3e-12 degrees (54.56
degrees at 15.92 MHz); the voltage or the current injection alone would read 118.1 or 77.0 degrees.

@LOOPS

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

@CELLA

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
