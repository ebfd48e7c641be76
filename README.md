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

Figures from the sign-off run of this issue's last design commit (`signoff run signoff/espra.toml`,
working tree, schematic netlists, all corners; its report build/signoff/espra/report.json): 21 min 20 s
of spec checks on 8 cores. Its verdict was SIGNOFF FAIL because `levels_16`, which it missed at ff_hot,
was not yet in `signoff/pending`; the row is there now, and every row that failed stands in
`signoff/pending`. `.ci/run` prints the wall and CPU time of its own run (tests and sign-off; budget
180 CPU-minutes, so about 90 minutes on two cores). The clean-clone CI run of the design commit
(7dae5db, `.ci/run` with an empty HOME): SIGNOFF OPEN, 55 tests passed, the sign-off 22 min 23 s wall
and 142 CPU-minutes, the whole of CI 22 min 33 s and 142 CPU-minutes on 8 cores; its figures equal the
table's. The commit after it (19e7b5d) adds comments and notes only (cell A's loop gain, cell B's
sink); its clean-clone CI run: SIGNOFF OPEN, 55 tests passed, the whole of CI 23 min 8 s wall and 148
CPU-minutes, the same figures.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| residue_gain (d0 = -1, 0, +1) | 1.986 .. 2.014 | 2.002, 2.005, 2.001 | 2.032, 2.002, 1.995 | 1.965, 1.987, 1.998 | 2.003, 1.988, 2.002 | pending (region -1 at ss_cold, ss_hot) |
| residue_gain_mismatch (30 samples, tt) | 1.986 .. 2.014 | 1.983 .. 2.017, 4 values outside, 1 region without a value | - | - | - | pending (next issue) |
| threshold_high_error (3 sigma, 30 samples) | +-12.5 % of Iref | 11.84 % | - | - | - | met |
| threshold_low_error (3 sigma, 30 samples) | +-12.5 % of Iref | 9.24 % | - | - | - | met |
| full_scale | <= 1.0 Iref | 0.871 | 0.986 | 0.770 | 0.970 | met |
| levels_16 | <= 1.5 LSB | 0.8 | 0.6 | 0.6 | 1.8 | met at tt (this issue's goal); pending at ff_hot |
| avdd_power | <= 1.0 mW (tt) | 0.678 mW | (0.592) | (0.592) | (0.821) | met |
| tester_gain (two level pairs) | +-0.3 % | -0.05, -0.15 | -0.14, -0.09 | -0.42, -0.27 | -0.19, -0.28 | pending (ss_hot) |
| dnl, inl, sndr, model_match | model | not built | | | | pending (model's issue) |
| controller_bench, _setup, _hold, _drc | controller | not built | | | | pending (controller's issue) |
| levels_16_15mhz (stretch) | <= 1.5 LSB | 0.8 | - | - | - | stretch, met |
| sndr_stretch (stretch) | >= 48 dB | not built | | | | stretch |
| si_noise_a (own row, estimate) | <= 14 nA rms | 118 | 171 | 140 | 1018 | pending (bench unfit for the cell) |
| si_noise_b (own row, estimate) | <= 14 nA rms | 59.1 | 58.5 | 57.7 | 58.2 | pending |

The tester's bisection of both thresholds on RAW, on the transistors at tt in one transient (same
run): +Iref/4 at +3.01 % and -Iref/4 at +3.01 % of Iref in the pin's terms, beside the threshold
bench's +1.29 % and +1.21 % in the loop's terms (`signoff sim signoff/espra.toml threshold --corner
tt --samples 0`; pending row `tester-threshold-terms`). Power at the
other corners is printed in brackets: the row is judged at tt only.

Each block's own figures (scratch runs named in the leaf headers): the bias holds VLOOP at 0.40,
0.38, 0.44, 0.37 V (tt, ss_cold, ss_hot, ff_hot) and the class-AB dump within +-40 mV of it at
+-120 uA, on 15 uA quiescent; the clock generator's latch window is 1.99 ns at ff_hot (its
smallest), non-overlap 2.26-3.51 ns; the comparators decide in 11-37 ns at 75 nA.

![One residue step at ss_cold and ss_hot](doc/residue_step.png)

`doc/residue_step.png`: one residue step (input +0.5 of the span end, d0 = +1) at ss_cold and
ss_hot: the current into S from the gm, the copies and the reference, cell A's gate and the switch
drives; drawn by `doc/residue_step.py` from the residue bench's decks of the sign-off run above.
![16-level conversion](doc/convert16.png)

`doc/convert16.png`: the 16 levels' codes at every corner and at 15 MHz, and their distance from the
line through the end levels; drawn by `doc/plots.py` from the convert16 logs of the sign-off run above.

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
