# Design review findings and their guards

The plan's design review (ESPRA plan design review, findings R1 to R9): for each finding, the
test or run that guards it and its state now. Figures name the run that made them; "first
sign-off run" is `signoff run signoff/espra.toml` of this issue (its report is
build/signoff/espra/report.json), "tt run" is `signoff sim signoff/espra.toml BENCH --corner tt`.

| finding | guard | state now |
|---|---|---|
| R1 loop path into S not gated | `clkgen` gates every enable into its phase; copies, references and gm are steered make-before-break to the dump; `convert16` alternates high and low codes (`levels_16`); the controller's smoke test checks each enable clock by clock and a reset in mid-conversion | built; `levels_16`: see the results table in the README; the cocotb bench comes with the controller's issue |
| R2 test mode not schedulable, long holds drooped | the 10-clock TM frame in `rtl/espra_ctrl.sv` (one-clock windows); `tester` bench: `tester_gain` at every corner, ff_hot included | built; figures in the README; the TM frame's waveform plot is not made yet (pending `review:R2_plot`) |
| R3 thresholds of wrong scale and sign | `threshold` bench: `threshold_high_error`, `threshold_low_error` (30 samples, 3 sigma) | met at tt: 3 sigma 8.41 % and -6.01 % of Iref (tt run of `threshold`, 30 samples) |
| R4 full-scale margin left out the Iref lost | common-gate Iref input held at 0.149-0.199 V over the four corners (bias start-up runs, doc/failures.md); `full_scale` divides by the Iref read at the input's sense source; `levels_16` at ss_cold | `full_scale` met: 0.845 tt, 0.965 ss_cold, 0.765 ss_hot, 0.969 ff_hot (first sign-off run); `levels_16` at ss_cold did not simulate (pending) |
| R5 gain-2 mirror could not match on the planned capacitance | `residue_gain_mismatch` (30 samples), `residue_gain` at ss_hot, `avdd_power` | MB and its copies at L = 1 um for settling (second review, case 2); gain pending with its figures |
| R6 per-cell noise budget below physics | `si_noise` bench, own rows `si_noise_a`, `si_noise_b` at 14 nA at every corner | missed: 54 nA and 73 nA at tt (tt run of `si_noise`); pending |
| R7 SNDR split left out the DNL budget's errors | the model's `dnl`, `inl`, `sndr` with each error's share | not built yet (the model's issue) |
| R8 mismatch budgets on the limits | threshold sigma budget Iref/40, systematic Iref/32; ratio sigma 0.12 % | threshold sigma 1.53 % and 1.85 % of Iref (budget 2.5 %), systematic +3.4 % high (budget 3.1 %), tt run of `threshold`; ratio sigma not read out yet |
| R9 sign-off time not budgeted | thresholds from a .dc sweep plus one transient; levels batched per transient; `.ci/run` prints its time | the first sign-off run with the tests took 29 min 52 s on 8 cores |

## Review of the first cut and of revision 2 (findings R10 to R21)

The design review's findings on the first cut and on revision 2 of the plan: the guard of each and its
state after the residue loop's rebuild (this issue). "Sign-off run" is `signoff run
signoff/espra.toml` of this issue's last commit (its report is build/signoff/espra/report.json);
the README's results table lists its figures per corner. Items of the next issue (front end, noise,
mismatch) are marked so.

| finding | guard | state now |
|---|---|---|
| R10 switches on mid-supply nodes barely conduct at 1.08 V | `residue` levels at +-0.95 of the span in every decision region, `residue_gain` and `levels_16` at every corner | built: S, cell A's node and the copies' node sit at VLOOP (0.37-0.44 V), NMOS switches 32/0.13 um there; B's node (0.5-1.0 V) has transmission gates; every whole-circuit bench simulates at every corner (ss_cold included); gains still off (R11, R17 rows below) |
| R11 A's output stack hung on B's Vsg | the same, with the plan's 50 mV saturation margin | built: A's memory sits under a regulated cascode (a booster holds its drain at VDA, 0.19-0.24 V) inside the amplifier's loop, so B's node may sit anywhere from 0.45 to 1.0 V: from track to hold A's held current moves by 0.1-0.4 uA, injection included, and from level to level within 0.25 uA of that at ff_hot, the first level after the idle clocks excepted (scratch decks of the residue bench, reltol 1e-4, doc/failures.md); the 50 mV margin is not met at the hot corners (MA's Vds 0.20-0.24 V against a Vdsat near 0.2 V at 90 uA; pending `headroom`) |
| R12 bare gate switches inject signal-dependent charge | `residue_gain` at every corner, `levels_16` | built: half-size dummies on the opposite phase (cell A NMOS, cell B transmission gate); cell A's gate switch moves the held current by 0.1-0.2 uA, the same at every level within 0.08 uA (scratch decks of the residue bench at tt and ff_hot); the comparators' half copies have their own gate and switch, so their kicks stay off MA's gate |
| R13 noise budgeted per cell; the loop samples every neighbour | `input_noise` in the loop, the model's `sndr` | not built yet (next issue); `si_noise` estimates for the new cells are in the README |
| R14 the tester compared two signal chains | `tester_gain` at every corner | built: test mode reads cell A twice (clock 1 x0, clock 3 the residue); the tester bench runs at every corner, and its bisection of both thresholds on RAW runs at tt in one transient; `tester_gain` met at tt, ss_cold and ff_hot, missed at ss_hot (-0.42 %, sign-off run; pending, three attempts in doc/failures.md) |
| R15 the span moved with the rppd corner | `full_scale` at every corner, `span_margin` | not built yet (next issue: VREF); `full_scale` met with the fixed span |
| R16 sign-off time budgeted on 8 cores | `.ci/run` prints the sign-off run's CPU time | built: `.ci/run` prints wall and CPU time of the sign-off run and of the whole of CI |
| R17 without a cascode A's gain moves with supply and corner | `residue_gain` at every corner, `span_margin` | built: regulated cascode in A's loop, J_A steered so its drain stays at VLOOP; residue gain met at tt and ff_hot, missed in region -1 at ss_cold and ss_hot (sign-off run; pending, five attempts in doc/failures.md: at ss_hot the settling after the full-span step, at ss_cold A's hold step at the lowest level) |
| R18 S's potential and the gm's input range | `gm` over the span at every corner (`full_scale`), `levels_16` | S set by design (VLOOP per corner in the core's header); the gm keeps the fixed span (next issue) |
| R19 no room for A's tracking delay | the model's `sndr` | not built yet (the model's issue); the gm still tracks a continuous input in clock 0 |
| R20 per-cell noise rows out of reach | `input_noise` | rows `si_noise_a`, `si_noise_b` stay pending with their figures; `input_noise` comes with the next issue |
| R21 the CPU budget did not close | `.ci/run` prints CPU time; 180 CPU-minutes | residue bench from the operating point, two clocks a level, enables from sources; threshold by .dc; bisection batched in one transient; 0.5 ns transient steps; figure in the README |
