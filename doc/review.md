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
