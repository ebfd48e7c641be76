# ESPRA: 8-bit 1 MS/s switched-current cyclic ADC on IHP SG13G2

ESPRA is the general-purpose analog input of a microcontroller: an 8-bit, 1 MS/s algorithmic
(cyclic) converter built in switched current on IHP SG13G2 (sg13_lv MOS, rppd, MIM), working from
1.08 to 1.32 V and -40 to 125 C from a 10 MHz clock and a 30 uA reference current. An rppd-based
transconductor turns the input VINP-VINN into a current; a loop of two second-generation
switched-current cells, a gain-2 PMOS copy group and a 1.5-bit decision (two rectifying current
comparators at +-Iref/4) iterates x(n+1) = 2 x(n) - d(n) Iref eight times, and a synthesisable
controller adds the redundant digits into the code. A test mode (pin TM) opens the loop after one
residue step and routes cell A's held sample, then its residue, to an analog test pin, so a
production tester can measure the residue gain and both thresholds.

State: the ratiometric front end (architecture revision 3, the front end's issue). The bias block
makes VREF from eight of the loop's own PMOS units through R_ref, an rppd 11/6 the length of the
gm's input resistor: the span +-VREF (0.105-0.132 V over the corners, VINN = 0.20 V) puts about
+-0.91 of the loop's Iref into S at every corner, so the rppd corner and the units' error drop out
of the code. The gm holds its endpoint nonlinearity within 0.1 % with its output anywhere in VLOOP
+- 100 mV; both span ends keep a margin to the redundancy range over 30 samples at ss_cold without
the loop's own offset, but with it counted neither ss_cold's positive end nor ff_hot's -VREF end
keeps one. The tester's gain is within 0.3 % at every corner for the d0 = 0 and d0 = +1 level
pairs its bench runs; a d0 = -1 pair misses (section Test mode). The 16-level conversion, with
VINP and VINN each fed from a 50 Ohm source onto a 1 pF pad, fails at ss_hot (2.33 LSB: the
residue gain of region +1) and at ff_hot (2.0 LSB: the -VREF level converts to code 0); both are pending. The upper threshold's
3-sigma spread, met before the front end, has missed since and is pending; at ss_cold both thresholds
miss (own rows at ss_cold, ss_hot and ff_hot): the comparators' half copies against cell A's memory,
at their highest gm/I at -40 C, set the spread, and three attempts with larger copies each cost the
residue gain at ss_hot and were not kept. Every feedback loop
keeps at least 45 degrees at every corner (least 56.5, at ss_cold), the dump's two loops over its
whole net current from -120 to +120 uA. New rows measure the loop's noise (about 1 LSB rms against
0.31: cell A's gate switch samples most of it) and, in the 16-level bench, the loop's offset (3.5
LSB at tt, 7.9 at ss_cold), which the span's margin does not hold yet.
Still open: the held input (one attempt recorded), the residue gain at ss_hot (regions -1 and +1
after cell A's full-span step), its 30-sample spread, the thresholds' spread at ss_cold and a
threshold bench that runs every sample at every corner, the loop's noise and offset, the crossings'
findings (the dump at ss_cold_rwcs), the CI's cost. See the results and `signoff/pending`. The
layout and the behavioural model come next.

## Block diagram

```
 VINP ──┐ (VINN 0.20 V)          node S (loop input, held at VLOOP)
 VINN ──┴─[gm]── iin ──sample───▶ ● ──track──▶ [si_cell_a] ──hold (TB)──▶ [si_cell_b] ──┐ hold: B's node
                  else dump       ▲            amplifier holds its node       diode PMOS  │ to the dump
                                  │            at VLOOP; regulated cascode;   memory,     │
   ∓Iref [iref_steer] (refp/refn) ┤            J_A steered (S/ATEST/dump);    cascodes on │ x2 PMOS copies on
                                  │            two 1/2 copies ──▶ comparators VCC = gB-Vgs│ B's held gate, less
                                  │            hi: J/2+Iref/8 ─ dp   lo: J/2-Iref/8 ─ dn  │ the 2 J sink
                                  └──fb──── 2x - d·Iref ◀─────────────────────────────────┘ (else dump)
 IREF ─[bias]─ unit currents (Iref/16), cascode lines, VLOOP, class-AB dump at VLOOP,
               VREF = 8 units x R_ref (rppd, 11/6 of the gm's R_in): span ±VREF = ±0.91 Iref
 CLK ─[clkgen]─ φ1, φ2, latched enables, switch drives (latch window 1.80 ns at ss -40 C 1.32 V)
             CLK RST_N TM ─▶ [controller rtl/espra_ctrl.sv] ─▶ CODE[7:0] EOC RAW[1:0]
                              sample fb refp refn trk_a trk_b route_a
```

Cell A (`xschem/si_cell_a.sch`): an NMOS memory under a regulated cascode (a booster holds the
memory's drain at VDA, about 0.2 V, whatever the cell's node meets in hold), and an amplifier that holds
the cell's node at VLOOP in track; a MIM capacitor from the amplifier's input to its output is the fast
path, the amplifier (15 uA tail) the slow one. Its J source (J_A = 67.5 uA, 2.25 Iref, so the memory
never carries less than 1.25 Iref) is steered into S while A tracks, to ATEST
while A is routed, else to the dump, so its drain never leaves VLOOP. The comparators' half copies
sample the amplifier's output on a gate of their own, so their swings never reach the memory's held
gate; that gate's switch has a 1.25 um dummy, which puts both thresholds at +-Iref/4 in held terms. Cell B (`xschem/si_cell_b.sch`): a
PMOS diode-connected memory carrying A's J_A + x, with two copies of its size, every one under a
cascode whose gate follows B's gate through an NMOS follower; the copies less a 2 J sink (72 NMOS
units under one wide cascode) put 2x on S. Leaves are xschem schematics in
`xschem/` (drawn from the device lists in `xschem/src/`, each device with the reason for its size);
the levels above are hand-written SPICE in `netlist/` (`espra_core.spice` states the sign convention,
the potentials and the sense sources; `espra_analog.spice` is the analog top). The controller is
`rtl/espra_ctrl.sv`; the benches run it inside ngspice through d_cosim (Verilator, `make cosim`).

## Test mode

With TM high the controller repeats a 10-clock frame: clock 0 samples the input into cell A and
decides d0, shown on RAW[1:0] = (dp, dn); clock 1 routes A's held sample x0 to ATEST; clock 2 makes
one residue step x1 = G x0 - d0 Iref into A; clock 3 routes A's held residue x1 to ATEST; clocks 4
to 9 idle. The pin carries x as a current into the chip (x = -(current out of ATEST)).

The tester holds ATEST at VLOOP, the loop's input potential (0.374 to 0.438 V over the corners,
design notes, section 2), and reads x0 and x1 as the pin's current averaged over 0.44 to 0.50 of
the clock period from the start of CLK's rising edge, in clock 1 and in clock 3 (44 to 50 ns at
10 MHz, the last 6 ns of phase 1), synchronous to CLK and averaged over frames. This is the window
that the tester bench reads and that the row `tester_gain` judges. The charge over the whole route
clock gives another gain: in the study run below it put the gain -0.37 % (tt) to +0.26 %
(ff_hot) from the loop's for the bench's d0 = 0 pair, up to +1.37 % (ff_hot) for its d0 = +1 pair,
and -2.07 to -5.09 % for the d0 = -1 pair of the table.

The procedure (`tester/espra_tester.py`) takes the loop gain G = (x1_b - x1_a)/(x0_b - x0_a) from
two levels a, b with the same d0, and finds both thresholds by bisecting the input on RAW. The
gain is within 0.3 % of the in-loop gain at every corner for the two pairs that the tester bench
runs: the d0 = 0 pair symmetric about zero (-0.12 and +0.12 of the span) and the d0 = +1 pair at
0.6 and 0.9 of the span. Other pairs, from `make tester-pairs` on commit 04931cc (the tester
bench at each corner with five more levels, -0.9, -0.4, 0.4, -0.15 and +0.15 of the span, in the
same run; the two pairs above read as in CI), at tt / ss_cold / ss_hot / ff_hot:

| pair (fraction of the span) | d0 | gain error against the loop (%) |
|---|---|---|
| -0.9, -0.4 | -1 | **+0.58 / +0.42 / +1.14 / +0.36**: misses 0.3 % at every corner |
| 0.4, 0.9 | +1 | +0.08 / -0.01 / -0.23 / -0.28 |
| -0.15, +0.15 | 0 | +0.04 / +0.02 / +0.02 / +0.11 |

Take the gain from the d0 = 0 pair symmetric about zero, the one the procedure's description
recommends (its even-order readout terms cancel), or from the d0 = +1 pair; the d0 = -1 pair run
here misses 0.3 % at every corner.

## Results

The figures below come from the clean-clone CI run of commit 5890c0c (`.ci/run` with an empty HOME
on this 8-core machine: 43 min 33 s wall, 246 CPU-minutes against a budget of 180; SIGNOFF OPEN:
every failing item stands in `signoff/pending`), unless a row names another run. `signoff/pending`
holds every row that fails, with its reason. `.ci/run` prints the wall and CPU time of its own run
(tests and sign-off). The clean-clone CI run of commit a4fdd7f, with the threshold rows at three
more corners, printed the same figures for the other rows in 50 min 29 s wall and 381 CPU-minutes;
that of commit 26cd170 (this issue's read-outs) printed them again in 59 min 0 s and 446.
Pending `ci-budget`: out of reach by analysis after three recorded attempts (design failure notes,
"The CI's cost"); a 2-core machine could not finish this CI in 120 minutes.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status, run |
|---|---|---|---|---|---|---|
| residue_gain (d0 = -1, 0, +1) | 1.986 .. 2.014 | 2.0026, 2.0020, 2.0002 | 2.0071, 2.0055, 1.9862 | 1.9732, 1.9941, 1.9655 | 1.9907, 1.9957, 2.0104 | pending (regions -1 and +1 at ss_hot: cell A after the full-span step; best 1.9765, 1.9697) |
| residue_gain_mismatch (30 samples, tt) | 1.986 .. 2.014 | 90 gains 1.9833 .. 2.0184, 7 outside | - | - | - | pending |
| threshold_high_error (3 sigma, 30 samples) | +-12.5 % of Iref | -12.06 .. +13.77 % (mean +0.86, sigma 4.30 %) | - | - | - | pending (-10.65 .. +10.63 before the front end; the half copy MQH against cell A's memory, design failure notes, "The thresholds at ss_cold") |
| threshold_low_error (3 sigma, 30 samples) | +-12.5 % of Iref | -10.71 .. +9.23 % (mean -0.74, sigma 3.32 %) | - | - | - | met |
| threshold_high_error_corners (own row, 30 samples each; clean-clone CI run of commit a4fdd7f) | +-12.5 % of Iref | - | not measured: 6 samples without an operating point; the other 24 -15.91 .. +14.37 % | not measured: sample 7 stops mid-search; 29: -11.61 .. +8.62 % | not measured: 2 stop; 28: -6.51 .. +15.16 % | pending (the half copy MQH against cell A's memory; three attempts not kept) |
| threshold_low_error_corners (own row, 30 samples each; same run) | +-12.5 % of Iref | - | not measured (as above); 24: -15.34 .. +9.59 % | not measured; 29: -10.33 .. +5.10 % | not measured; 28: -8.58 .. +8.97 % | pending (the half copy MQL against cell A's memory; three attempts not kept) |
| full_scale | <= 1.0 Iref | 0.928 | 0.934 | 0.918 | 0.993 | met (span +-VREF); at ff_hot the -VREF end has no margin to the redundancy range once the loop's offset is counted: the 16-level run samples -30.3 uA there against the loop's own reference of 30.88-30.92 uA, its residue over clocks 1 to 7 runs out from -30.40 to -30.92 uA at reltol 1e-4 (in from -30.28 to -15.42 uA at the sign-off's 1e-3), and the level converts to code 0 at both (signoff sim of convert16 at ff_hot on commit 04931cc, res0_ua_N and ref0_ua_N, and its deck by hand at 1e-4; pending `span-margin-offset`) |
| gm_nonlinearity (own row, output over VLOOP +-100 mV) | <= 0.1 % | 0.023 | 0.019 | 0.065 | 0.097 | met (0.104-0.108 % at two crossings: design notes, section 10) |
| span_margin (own row, 30 samples, ss_cold) | >= 0 Iref | - | least 0.0190 | - | - | met, without the loop's offset (pending `span-margin-offset`) |
| loop_stability (least margin; the dump's loops over net -120 .. +120 uA) | >= 45 deg | 59.7 | 56.5 | 60.7 | 61.6 | met |
| bias_startup | <= 3 us | 2.05 | 2.31 | 2.94 | 2.61 | met |
| levels_16, levels_16_tt (VINP, VINN from 50 Ohm onto 1 pF) | <= 1.5 LSB | 0.6 | 0.8 | 2.33 | 2.0 | fails at ss_hot (region +1's residue gain bends the upper half; best 1.67) and at ff_hot (the -VREF level converts to code 0); pending |
| offset_lsb (convert16, printed) | - | 3.48 | 7.95 | 1.39 | -1.82 | the loop's offset against the sampled current (pending `span-margin-offset`) |
| avdd_power | <= 1.0 mW (tt) | 0.733 mW | - | - | - | met |
| levels_16_15mhz (stretch) | <= 1.5 LSB | 0.8 | - | - | - | stretch, met |
| tester_gain (d0 = 0 pair at +-0.12 of the span, d0 = +1 pair at 0.6 and 0.9) | +-0.3 % | +0.08, +0.06 | -0.14, +0.08 | +0.20, -0.14 | +0.18, -0.27 | met at every corner for these two pairs; a d0 = -1 pair misses at every corner (section Test mode) |
| input_noise (own row, estimate) | <= 0.31 LSB rms | 1.09 | 1.22 | 0.97 | 1.01 | pending (cell A's gate switch samples most of it) |
| planted fault (cell A's fast path at half its side) | loop_stability fails | | | | | caught: loop_stability 17.8 / 15.1 / 19.8 / 25.2 deg with it |
| dnl, inl, sndr, model_match | model | not built | | | | pending (model's issue) |
| controller_bench, _setup, _hold, _drc | controller | not built | | | | pending (controller's issue) |
| si_noise_a, si_noise_b (own rows) | <= 14 nA rms | 234, 59.4 | 257, 60.2 | 211, 58.0 | 206, 58.1 | pending (out of reach by analysis, R20) |

Thresholds at tt without mismatch (the threshold bench by hand on the sign-off's deck, the leaves of
commit 9b6d880): +Iref/4 at -0.36 %, -Iref/4 at +0.04 % of Iref in held terms (they were +5.0 % and
+5.0 % with the half copies' dummy at 1 um). The tester's bisection on RAW (the tester bench with
its bisection at tt, leaves of commit 8bb52b4) reads them at -2.48 % and -1.74 % of Iref at the test
pin: 2.2 and 1.8 % below the held terms, where the issue asks for 1 % (pending
`tester-threshold-terms`): the pin reads x + h (A's held current with its hold step h, J_A routed
with it), the held terms x + h + (J_A - J_eff), and J_A - J_eff, 0.51 uA at tt, is the loop's static
offset (J_A's 36 PMOS units against the 2 J sink's 72 NMOS units and B's copies), which the front
end's issue owns.

Each block's closing figures (bias, dump, switches, comparator, clock generator, loops, cell A,
cell B, the front end's span and gm, and the crossings of supply, temperature and rppd) are in
`doc/design.md`, each with the block deck that makes it (`make blocks`).

![One residue step at ss_cold and ss_hot](doc/residue_step.png)

`doc/residue_step.png`: level 0's residue clock (a full-span step at S), then level 1 (input -0.5 of
the span end, d0 = -1, region -1) at ss_cold and ss_hot: the current into S from the gm, the copies
and the reference, S against VLOOP (its dip and recovery), cell A's gate and the switch drives;
drawn by `doc/residue_step.py` from the residue bench's decks of run S.
![16-level conversion](doc/convert16.png)

`doc/convert16.png`: the 16 levels' codes at every corner and at 15 MHz, and their distance from the
line through the end levels; drawn by `doc/plots.py` from the convert16 logs of the clean-clone CI
run of commit 9ee6232, before the front end (not drawn again for this issue).

## Commands

    make convert16     # sets up (Python packages, netlists, controller library) and runs the 16-level conversion at tt
    make test          # sets up and runs the tests (tester procedure, controller smoke test)

`make blocks` runs the block decks of `benches/blocks/` at the four corners (outside CI; `DECKS=`,
`CORNERS=` narrow it; `CORNERS="ss_cold_hv ff_hot_lv ss_hot_rbcs ff_hot_rwcs ss_cold_rwcs"` runs the
crossings of `benches/blocks/corners.lib`): the figures that close each block, gathered in
`doc/design.md`.
`make tester-bisect` runs the tester's bisection of both thresholds on the transistors at tt (outside
CI: no row of the specification judges it; 40 CPU-minutes at tt on a loaded machine).
`make tester-pairs` runs the tester bench's level-pair study at the four corners (outside CI;
`CORNERS=` narrows it; about 20 CPU-minutes a corner): the section Test mode's table.

`signoff` is a tool the project needs: `signoff run signoff/espra.toml` (CI runs it through
`.ci/run`) simulates every bench at every corner and compares the project with the locked
specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing
item stands in `signoff/pending` with its reason.

## Files

`xschem/` leaves · `netlist/` levels above · `rtl/` controller · `benches/` decks, `conditions.spice`,
`chip.spice` (the block's surroundings) and `timing.spice` (reset and the controller) · `tester/`
production test procedure and its bench · `tests/` pytest (`cases/`) · `tb/` controller smoke test ·
`benches/blocks/` block decks (`make blocks`) · `signoff/` configuration, locked limits copy, pending
list · `tests/faults/` planted faults (patches the sign-off applies to a copy) · `doc/` design notes
(`design.md`, each block's closing figures and the deck that makes them), design review table
(`design_review.rst`), design failures (`failures.md`), plots and their generators · `tools/`
the schematic drawing aid · `Makefile` · `.ci/run`.
