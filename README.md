# ESPRA: 8-bit 1 MS/s switched-current cyclic ADC on IHP SG13G2

ESPRA is the general-purpose analog input of a microcontroller: an 8-bit, 1 MS/s algorithmic
(cyclic) converter built in switched current on IHP SG13G2 (sg13_lv MOS and rppd), working
from 1.08 to 1.32 V and -40 to 125 C from a 10 MHz clock and a 20 uA reference current. An
rppd-based transconductor turns the input VINP-VINN into a current; a loop of two
second-generation switched-current cells, a gain-2 PMOS copy group and a 1.5-bit decision
(two rectifying current comparators at +-Iref/4) iterates x(n+1) = 2 x(n) - d(n) Iref eight
times, and a synthesisable controller adds the redundant digits into the code. A test mode
(pin TM) opens the loop after one residue step and routes the held sample and the residue to
an analog test pin, so a production tester can measure the residue gain and both thresholds.
This is the first cut: every block is transistors, converting at the typical corner; corners,
mismatch, layout and the behavioural model come next (see `signoff/pending`).

## Block diagram

```
 VINP ──┐                          node S (loop input)
 VINN ──┴─[gm]── iin ──sample─────▶ ● ──trk_a──▶ [si_cell_a] ──trk_b──▶ [si_cell_b] ──┐ hold: to the dump,
                  else dump         ▲               │ two 1/4 copies, cascoded     │ or ATEST (TM)
                                    │               ▼                              │
   ∓Iref [iref_steer] (refp/refn) ──┤   [comparator hi: J/4+Iref/16] ─ dp ─┐       │ x2 PMOS copies on
                                    │   [comparator lo: J/4-Iref/16] ─ dn ─┤       │ B's held gate, less 2 J_B
                                    └──fb──── 2x - d·Iref ◀────────────────┼───────┘ (else dump)
 IREF ─[bias]─ unit currents (Iref/16), cascode biases, VLOOP, dump    │
 CLK ─[clkgen]─ φ1, φ2, gated enables ─▶ switches                      ▼
             CLK RST_N TM ─▶ [controller rtl/espra_ctrl.sv] ─▶ CODE[7:0] EOC RAW[1:0]
                              sample fb refp refn trk_a trk_b route_a route_b
```

Leaves are xschem schematics in `xschem/` (drawn from the device lists in `xschem/src/`, each
device with the reason for its size); the levels above are hand-written SPICE in `netlist/`
(`espra_core.spice` states the sign convention and holds the sense sources;
`espra_analog.spice` is the analog top). The controller is `rtl/espra_ctrl.sv`; the benches run
it inside ngspice through d_cosim (Verilator, `make cosim`).

## Results

Figures from the first sign-off run (`.ci/run` of this issue: `signoff run signoff/espra.toml`,
schematic netlists, all corners; tests and sign-off took 29 min 52 s on 8 cores). Status: met,
or pending (every pending item stands in `signoff/pending` with its reason). Verdict of that
run: not signed off (SIGNOFF OPEN with the pending list).

| row | limit | tt value | other corners | status |
|---|---|---|---|---|
| residue_gain | 1.986 .. 2.014 | 1.990, 2.000, 2.011 (d0 = -1, 0, +1) | ss_hot 1.18-1.59, ff_hot 1.91-2.02, ss_cold did not simulate | pending |
| residue_gain_mismatch (30 samples, tt) | 1.986 .. 2.014 | 1.971 .. 2.024 | - | pending |
| threshold_high_error (3 sigma, 30 samples) | +-12.5 % of Iref | 8.41 % | - | met |
| threshold_low_error (3 sigma, 30 samples) | +-12.5 % of Iref | -6.01 % | - | met |
| full_scale | <= 1.0 Iref | 0.845 | ss_cold 0.965, ss_hot 0.765, ff_hot 0.969 | met |
| levels_16 | <= 1.5 LSB | 1.67 | ss_hot 30.4, ff_hot 16.1, ss_cold did not simulate | pending |
| avdd_power | <= 1.0 mW (tt) | 0.498 mW | - | met |
| tester_gain | +-0.3 % | -1.66 %, -1.17 % | ss_hot, ff_hot -13 .. +16 %, ss_cold did not simulate | pending |
| dnl, inl, sndr, model_match | model | not built | - | pending (model's issue) |
| controller_bench, _setup, _hold, _drc | controller | not built | - | pending (controller's issue) |
| levels_16_15mhz (stretch) | <= 1.5 LSB | 5.87 (first conversion before the bias settles) | - | stretch, missed |
| sndr_stretch (stretch) | >= 48 dB | not built | - | stretch |
| si_noise_a (own row, plan's budget, estimate) | <= 14 nA rms | 54.0 | 42-50 | pending |
| si_noise_b (own row, plan's budget, estimate) | <= 14 nA rms | 72.9 | 60-73 | pending |

![16-level conversion](doc/convert16.png)

`doc/convert16.png` is drawn by `doc/plots.py` from that run's logs.

## Commands

    make convert16     # sets up (Python packages, netlists, controller library) and runs the 16-level conversion at tt
    make test          # sets up and runs the tests (tester procedure, controller smoke test)

`signoff` is a tool the project needs: `signoff run signoff/espra.toml` (CI runs it through
`.ci/run`) simulates every bench at every corner and compares the project with the locked
specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing
item stands in `signoff/pending` with its reason.

## Files

`xschem/` leaves · `netlist/` levels above · `rtl/` controller · `benches/` decks and
`conditions.spice` · `tester/` production test procedure and its bench · `tests/` pytest
(`cases/`) · `tb/` controller smoke test · `signoff/` configuration, locked limits copy, pending
list · `doc/` review table (`review.md`), design failures (`failures.md`), second review
(`design_review.rst`) · `tools/` the schematic drawing aid · `Makefile` · `.ci/run`.
