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

State: the residue loop after its re-closing issue (architecture revision 3). J_A is 2.25 Iref; the
thresholds are read in held terms in the clocked frame and sit at +-Iref/4 at tt (a 1.25 um dummy on
the half copies' gate switch); every feedback loop has its margin shown (least 52.6 degrees over the
corners) and the bias starts from zero within 3 us. Still open: the residue gain in region -1 at
ss_hot (1.976 against 1.986-2.014; three more attempts at cell A recorded), its 30-sample spread (the
kit's L mismatch of the copy group, an architecture decision), the tester's gain at ss_hot, the
16-level run at ff_hot (the gm's output: the front end's issue); see the results and
`signoff/pending`. The front end's ratiometric span, the noise in the loop, the layout and the
behavioural model come next.

## Block diagram

```
 VINP ──┐                        node S (loop input, held at VLOOP)
 VINN ──┴─[gm]── iin ──sample───▶ ● ──track──▶ [si_cell_a] ──hold (TB)──▶ [si_cell_b] ──┐ hold: B's node
                  else dump       ▲            amplifier holds its node       diode PMOS  │ to the dump
                                  │            at VLOOP; regulated cascode;   memory,     │
   ∓Iref [iref_steer] (refp/refn) ┤            J_A steered (S/ATEST/dump);    cascodes on │ x2 PMOS copies on
                                  │            two 1/2 copies ──▶ comparators VCC = gB-Vgs│ B's held gate, less
                                  │            hi: J/2+Iref/8 ─ dp   lo: J/2-Iref/8 ─ dn  │ the 2 J sink
                                  └──fb──── 2x - d·Iref ◀─────────────────────────────────┘ (else dump)
 IREF ─[bias]─ unit currents (Iref/16), cascode lines, VLOOP, class-AB dump at VLOOP
 CLK ─[clkgen]─ φ1, φ2, latched enables, switch drives (latch window 1.99 ns at ff_hot)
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

## Results

This issue's figures come from runs of its commits named beside each (no whole sign-off run of the
last commit finished here: one of commit 9b6d880 was stopped after its 34 residue runs to save time,
run S below). `signoff/pending` holds every row that fails, with its reason. `.ci/run` prints the wall
and CPU time of its own run (tests and sign-off; budget 180 CPU-minutes). The previous issue's
clean-clone CI run (19e7b5d) took 23 min 8 s and 148 CPU-minutes on 8 cores; this issue adds the
threshold bench's 30 clocked runs (2.25 CPU-minutes each on a quiet machine), the tester's gain frames
at reltol 1e-4 and the stability and start-up benches, so the whole of CI now costs more than the
budget (the closing note of this issue gives the clean-clone figures that were reached).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status, run |
|---|---|---|---|---|---|---|
| residue_gain (d0 = -1, 0, +1) | 1.986 .. 2.014 | 2.001, 2.003, 2.005 | 1.994, 2.000, 1.990 | 1.976, 1.996, 1.991 | 2.002, 1.996, 2.008 | pending (region -1 at ss_hot); run S, the same in the clean-clone CI run of 2c90be3 |
| residue_gain_mismatch (30 samples, tt) | 1.986 .. 2.014 | 1.988 .. 2.015, 1 value of 90 outside; sigma 0.28 / 0.33 / 0.24 % of 2 | - | - | - | pending; clean-clone CI run of 2c90be3 (its residue runs) |
| threshold_high_error (3 sigma, 30 samples) | +-12.5 % of Iref | -10.65 .. +10.63 % (mean -0.01, sigma 3.55 %) | - | - | - | met; clean-clone CI run of 2c90be3 |
| threshold_low_error (3 sigma, 30 samples) | +-12.5 % of Iref | -9.45 .. +9.02 % (mean -0.22, sigma 3.08 %) | - | - | - | met; same run |
| full_scale | <= 1.0 Iref | 0.871 | 0.986 | 0.770 | 0.970 | met; same run |
| loop_stability (least margin) | >= 45 deg | 54.3 | 52.6 | 57.2 | 57.4 | met; clean-clone CI run of 2c90be3 (each loop: design notes, section 3) |
| bias_startup | <= 3 us | 2.03 | 2.32 | 2.92 | 2.59 | met; clean-clone CI run of 2c90be3 |
| levels_16, levels_16_tt | <= 1.5 LSB | 0.6 | - | - | - | met at tt (convert16 at tt, commit e81a8d8); ff_hot pending |
| avdd_power | <= 1.0 mW (tt) | 0.723 mW | - | - | - | met (same run) |
| levels_16_15mhz (stretch) | <= 1.5 LSB | 0.67 | - | - | - | stretch, met (same run) |
| tester_gain (two level pairs) | +-0.3 % | (not finished) | -0.09, +0.00 | -0.64, +0.39 | +0.00, -0.27 | pending (ss_hot); clean-clone CI run of 2c90be3, gain frames at 1e-4, dvdd_v 1.08 / 1.08 / 1.32 V as the corners ask |
| dnl, inl, sndr, model_match | model | not built | | | | pending (model's issue) |
| controller_bench, _setup, _hold, _drc | controller | not built | | | | pending (controller's issue) |
| si_noise_a, si_noise_b (own rows) | <= 14 nA rms | not run again | | | | pending |

Thresholds at tt without mismatch (the threshold bench by hand on the sign-off's deck, the leaves of
commit 9b6d880): +Iref/4 at -0.36 %, -Iref/4 at +0.04 % of Iref in held terms (they were +5.0 % and
+5.0 % with the half copies' dummy at 1 um). The tester's bisection on the present leaves was not
run (pending `tester-threshold-terms`).

Each block's closing figures (bias, dump, switches, comparator, clock generator, loops, cell A,
cell B) are in `doc/design.md`, each with the block deck that makes it (`make blocks`).

![One residue step at ss_cold and ss_hot](doc/residue_step.png)

`doc/residue_step.png`: level 0's residue clock (a full-span step at S), then level 1 (input -0.5 of
the span end, d0 = -1, region -1) at ss_cold and ss_hot: the current into S from the gm, the copies
and the reference, S against VLOOP (its dip and recovery), cell A's gate and the switch drives;
drawn by `doc/residue_step.py` from the residue bench's decks of run S.
![16-level conversion](doc/convert16.png)

`doc/convert16.png`: the 16 levels' codes at every corner and at 15 MHz, and their distance from the
line through the end levels; drawn by `doc/plots.py` from the convert16 logs of the previous issue's
sign-off run (not drawn again here).

## Commands

    make convert16     # sets up (Python packages, netlists, controller library) and runs the 16-level conversion at tt
    make test          # sets up and runs the tests (tester procedure, controller smoke test)

`make blocks` runs the block decks of `benches/blocks/` at the four corners (outside CI; `DECKS=`,
`CORNERS=` narrow it): the figures that close each block, gathered in `doc/design.md`.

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
