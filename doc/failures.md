# Design failures met on the way

Each entry: what was seen, its cause, the fix. Runs named are the first-cut scratch runs of
the core with ideal phase drives (cell A, cell B, references, comparators and bias) unless said.

## The reference sink carried no current into S
- Seen: with refp on, the current into S from the reference steering was about 7 nA, not -20 uA.
- Cause: the sink's internal node was named `nN` and the source's steered node `NN`; SPICE folds
  names to lower case, so the sink's drain was shorted to the source's output.
- Fix: distinct names, and the schematic tool now refuses two nets that differ only in case.

## Cell A's held current rose by 4.4 uA after its gate switch opened
- Seen: A tracked 34.0 uA and held 38.4 uA; the gate moved about 10 mV during phase 2.
- Cause: A's drain floated in the gaps between phases (it fell to 0.19 V), the cascode bias
  VBNC (a 1.25 uA diode, undecoupled) moved by 100 mV with the cascodes' sources, and S floated
  in phase 2.
- Fix: A's drain goes to the dump whenever it is connected to nothing (ADMP), S is parked at the
  dump while A does not track (SPK), and the bias lines got MOS decoupling (about 3 pF each).

## The bias lines were too slow: J_A looked signal-dependent
- Seen: J_A read 43.3 uA at x = -16 uA and 41.5 uA at x = +12 uA in the transient, yet was
  flat (40.67 uA) at DC over the same range of S.
- Cause: VBP came from a 5 uA diode (about 20 kOhm) with 1.5 pF: the cells' switching kicked
  it, and it recovered over tens of ns.
- Fix: the PMOS diode carries 20 uA, the cascode-bias diodes 10 uA, with 3 pF on each line.
  J_A now stays within 0.05 uA.

## VLOOP and the dump differed by 65 mV at the same current density
- Seen: the dump's diode (W = 48 um) sat at 0.352 V and the VLOOP replica (W = 4 um) at 0.416 V.
- Cause: the kit's narrow-width effect: one 48 um finger is not twelve 4 um fingers.
- Fix: every device of A's family (memory, quarter copies, VLOOP replica, dump) is drawn in
  4 um fingers (ng). Both now read 0.4177 V.

## NMOS current sources at S had 2 %/V output conductance
- Seen: the 2 J_B sink changed by 0.27 uA as S moved by 0.2 V, a gain error near 1 %.
- Cause: units of w = 1 um l = 2 um kept only 0.2 V across the lower device (deep in its
  short-channel region), and the l = 1 um cascode had little gain.
- Fix: units of w = 2 um l = 4 um under w = 2 um l = 2 um cascodes, VBNC raised to about 0.6 V;
  the common-gate Iref input got its own gate bias (VCG) so the pin stays at 0.2 V or less.

## The bias did not start: the IREF pin rose to 2.7 V
- Seen: 400 ns after the Iref edge VBN was 0.15 V and the pin 2.7 V.
- Cause: the start-up device (w = 0.15 um, l = 10 um, gate at AVDD) was too weak, and a stronger
  always-on one would short VBN to the pin in operation.
- Fix: a switched start-up (a 1 um device whose gate a weak pull-up holds on until VBNC rises).
  The bias now settles within 1 us at all four corners.

## The IREF pin sat at 0.235-0.247 V
- Seen: the bench's 1 MOhm source lost 1.2 % at tt and ss_hot.
- Cause: the common-gate device's gate bias was VBNC, set for the units' cascodes.
- Fix: its own gate bias VCG; the pin is at 0.149-0.199 V over the four corners.

## Open: residue gain about 1.96-2.00 at tt
- Seen: the residue bench (whole analog block with the controller, tt) gives 1.996, 1.988 and
  1.962 for d0 = -1, 0, +1.
- Cause, as far as traced: the 2 J_B sink's output conductance as CP follows S (about
  0.3 uA over 0.17 V), B's signal-dependent injection (about 0.05 uA over 16 uA), and A's
  signal-dependent hold error. Pending with its figure.

## Open: memory cells' and gm's sampled noise far above the budgets
- Seen: si_noise estimates 54 nA (A) and 74 nA (B) against 14 nA; the gm 28 nA against 11 nA.
- Cause: undegenerated standing sources at gm/I near 10 inside each cell's tracking loop, and
  tau near 3 ns chosen for settling. Pending with its figures.

## The controller's library was not found from a folder with capitals in its path
- Seen: in a clean clone under /tmp/CI.x, ngspice looked for /tmp/ci.x/.../espra_ctrl_cosim.so.
- Cause: ngspice folds the d_cosim library path given as lib= to lower case.
- Fix: `make cosim` makes a lower-case link to build/cosim and writes the controller's instance
  line with it (build/cosim/ctrl_instance.spice), which the benches include.

## Level index a hair below an integer
- Seen: the tester bench's input changed one frame late.
- Cause: a B-source meant to hold an integer frame index read 1.99999, and floor() took 1.
- Fix: the index is rounded before use in every bench.

## Open: the loop fails at the hot corners and ss_cold does not simulate
- Seen (first sign-off run): residue gain 1.18-1.59 at ss_hot and 1.91-2.02 at ff_hot, so
  levels_16 misses by 30 and 16 LSB there; at ss_cold the whole-circuit transients abort after
  a failed operating point (the core-only benches run there).
- Cause: not traced yet. Pending with its figures; the corners are the next issue's work.
- Revision 2: every whole-circuit bench now simulates at every corner (switches at VLOOP, transmission
  gates on B's node, a clock that starts low); the gain's errors are in the notes below.

# Revision 2 of the residue loop (the residue loop at 1.08 V)

Runs named "scratch" are decks outside the project with ideal phase drives and, unless said, ideal
bias lines; "residue runs" are the residue bench (`signoff sim signoff/espra.toml residue
--samples 0`) and copies of its decks with one more sense source between the cells.

## Attempt 1 at the residue gain: both cells amplifier-assisted
- Seen (scratch loop deck, tt): cell A's loop oscillated (its drain swung 0.19-0.57 V); with a series
  resistor at the gate nothing changed; cell B (folded-cascode amplifier on a 2.7 pF gate) still
  moved its gate by 5-10 mV at the end of phase 2, and the gain read 0.36 to 1.72 across the levels.
- Cause: the drain node and the gate are two integrators, and a resistor in series with the gate adds
  a pole to the gate's voltage, not a zero; B's amplifier slews its 10 uA into 2.7 pF.
- Fix: a capacitor from the amplifier's input to its output (a capacitive diode connection, k = 0.7)
  makes the fast path, the amplifier only restores the drain (slow integral); B went back to a plain
  diode, since its own current is the only one large enough to charge its gate in time.

## Attempt 2: cell A's drain at VLOOP without a cascode
- Seen (scratch, A tracking 28.5 uA then holding into an ideal 0.4 V node): A's transfer 0.926, and
  with a switch drop of 8 mV between A's drain and B's node, about 1 % per 8 mV.
- Cause: the drain moves by the switch drop between track and hold, and MA's gate-drain capacitance
  and output conductance carry that into the held current.
- Fix: cell A has a cascode (MAC) inside the amplifier's loop, so its memory's drain stays at
  VBNC - Vgs(MAC) in track and hold whatever its output node meets.

## Cell A's J source saw B's node in hold
- Seen (scratch): negative levels held 16-22 uA instead of 28.5 uA; A's output rose to 1.04 V in hold.
- Cause: in hold A's node joined B's diode node (0.5-1.0 V), which pushed J_A's cascode out of
  saturation; before that, a missing inverter left the P half of B's input gate floating.
- Fix: J_A is steered (into S in track, to ATEST while routed, else the dump), so its drain stays at
  VLOOP; B carries A's J_A + x, has no J sink of its own, and the 2 J sink removes 2 J_A.

## Attempt 3: cell B's cascode bias
- Seen (scratch, fixed cascode gate AVDD - 0.85 V): B's transfer 1.91-1.96 at the ends of the span at
  ss_hot and ff_hot; at ff_hot the cascodes' sources sat at 1.10 V with B's gate at 0.88-0.99 V.
- Cause: B's cascode is inside B's diode loop; at low current B's node is high and a fixed cascode
  gate leaves B's memory in triode, at high current the copies' cascodes near triode.
- Fix: the cascodes' gate follows B's gate through an NMOS follower (VCC = gB - Vgs); the 2 J sink's
  cascode bias lowered (the bias block's VBNC). Residual errors stay (see the pending list).

## Cell A's amplifier tail
- Seen (residue runs): A's transfer 1.024-1.069 with a 1.6u tail, 1.006-1.029 with 0.4u, 0.996-1.017
  with 0.4u/4u (but ss_cold's region -1 then fell to 1.69).
- Cause: the integral path (amplifier) and the capacitive fast path overlap in frequency; a faster
  integral overshoots before A's gate switch opens.
- Fix: tail 0.4u/2u (about 0.25 uA). The remaining 0.3-2.8 % is pending.

## The residue bench's own script
- Seen: `Error: ambiguous output redirect` and no decision read.
- Cause: `>` inside ngspice's `let` is taken as a redirection.
- Fix: `gt` and `eq`.

## Bias block (helper's block notes)
- Bias stuck at zero: VBP needed VBNC, which needed VBP; a start-up device pulls VBP down while off.
- The IREF pin rose to 5 V: a common-gate device cannot pass Iref up to VBN; a follower input instead.
- Units 4-11 % high at ff_hot: the input device ran at a lower Vds than the units; pin and unit Vds
  now come from matched current-times-rppd replicas.
- Reference asymmetry 0.5-2.7 %: VBP's NMOS sink drain sat at 0.6-0.9 V, not at VLOOP; held at VLOOP
  by a common-gate device; start-up off-leakage and a leaking NMOS decoupling cap removed.
- Dump offset 10-20 mV: level-shift current subtracted from the sense current, replicas of other
  finger widths; identical-geometry replicas.
- Dump rang and recovered in 80-190 ns: two integrating nodes per loop; 200 fF and 100 fF feedforward
  caps from DUMP to each loop's internal node.
- VLOOP moved 13-15 mV with dump steps: the sense devices' gate-source coupling; 25 kOhm isolation.
- Steered current settled in 56-98 ns: the dump kicked VBP; the dump has its own PMOS diode and a
  filtered copy of VBN.
- Comparator 42 ns at ss_cold, 10-52 uA standing: the followers' Vgs did not fit in 1.08 V; PMOS
  follower's body at IN, small followers, small sensing inverter.

## Clock generator (helper's block notes)
- Latch window: the enables' latches were clocked by phi1, which rises a whole gap after the phi1w
  drives open; the latches now close on phi2's fall and phi1w is one inverter after phi2 (window
  1.99 ns at ff_hot).
- Edges of 0.67-1.38 ns on 60 fF: drivers sized for 20 fF and a 3-high PMOS stack for ADMP; 5u/2.5u
  drivers and a NAND3 for ADMP (0.21 ns worst at ss_hot).

## Tester bench (helper's block notes)
- Levels shifted by one frame: ngspice's `compose ... values -0.18 -0.18` reads a subtraction; one
  `let` a level, and the bench checks every gain frame's level.
- A d0 = 0 pair was still 2e-4 off the gain on synthetic records: the loop's offset moves the
  residue's centre; the residual (2 k2 offset/Iref) is stated in the procedure and its test.

## A mismatch sample's operating point did not converge
- Seen (residue bench, 30 samples at tt): sample 7 stopped with "Transient op failed, timestep too
  small" after gmin and source stepping failed.
- Cause: the bench's clock started at half supply at t = 0 (its edge was centred on 0), so the clock
  generator's gates sat between the rails at the operating point.
- Fix: the clock starts low at t = 0 (`benches/chip.spice`); gmin stepping then converges there.
  signoff still notes that some residue runs reach their operating point only by the transient
  fallback (pending list).

## The first conversion after reset read 9 LSB low at ss_hot
- Seen (convert16, ss_hot): level 0 (the first conversion) gave code 24, the line predicted 33; 8.9 LSB.
- Cause: cell A's amplifier integrator starts from the operating point and needs about 1 us of
  clocking; reset was released 0.23 us in.
- Fix: reset is released after 1 us of clocking at any clock rate (`benches/timing.spice`): 1.6 LSB
  there (scratch copy of the deck); the residue bench starts its levels after the same 1 us.

## Comparator thresholds missed with quarter copies
- Seen (sign-off run): 3-sigma threshold errors 13.3 % and 15.4 % of Iref over 30 samples.
- Cause: cell A's quarter copies (10/1 um) against its 40/1 um memory: about 2 % of the copy's current,
  times 4 at the loop.
- Fix: half copies (20/1 um) against J_A/2 +- Iref/8: 10.4 % and 12.0 %. Since then the residue gain's
  region -1 at ss_hot reads 1.83 (it read 1.99 with quarter copies); not traced.

## Point-to-point alternation of the currents into S
- Seen (residue bench waveforms, ss_hot): the sense-source currents alternated by about +-1.7 uA from one
  time point to the next around a steady mean; cell A's gate was steady to 0.2 mV.
- Cause: the sign-off's option line read `gear`, which ngspice does not take as the integration
  method: every bench ran with trapezoidal integration, whose point-to-point ringing this is.
- Fix: `method=gear` in the sign-off configuration's options: the waveforms are smooth, and the plot
  of one residue step no longer draws two-point means. The residue gains read before this fix were
  made under trapezoidal integration, the amplifier-tail trials below included.

## CPU time of the sign-off
- Seen: the first full sign-off run of revision 2 took 160 CPU-minutes (residue 47, convert16 68,
  tester 38), near the 180 CPU-minutes that the whole of CI may take.
- Cause: 0.2 ns transient steps with the new cells' fast and slow loops.
- Fix: 0.5 ns steps in the residue, convert16 and tester decks: 125 CPU-minutes. The residue gains
  moved by up to 0.5 % between 0.2 and 0.5 ns steps at tt, a sign of the simulation's accuracy there.

## The gm bench read full scale 1.35 Iref
- Seen (gm bench, all corners, after Iref went to 30 uA): full_scale_iref 1.23-1.51 and 6 % nonlinearity
  at ss_cold.
- Cause: the deck still set its own Iref of 20 uA after the shared conditions, so the bias ran at 20 uA
  and the ratio divided by 20 uA.
- Fix: the line removed; every bench takes Iref from the shared conditions (0.77-0.99 Iref).

## Cell A's amplifier tail, again
- Seen (residue runs under Gear integration, ss_hot): at the end of A's track its node NA still sat
  about 0.1 V off VLOOP, and A's held current depended on the level before (76-81 uA held for 88.5 uA
  tracked at the top of the span).
- Cause: with a 0.25 uA tail the integral path's time constant (CF over the pair's gm) is about 0.4 us,
  against a 45 ns phase.
- Fix: tail 8 units (15 uA), time constant about 5 ns: at ss_hot A's tracked current then follows the
  input with slopes 0.997-1.000 (scratch decks of the residue bench). A 30 uA tail was tried after the
  fixes below and made ss_hot worse (region gains 1.93-1.96), so 15 uA stands.

## Cell A's held current moved with B's node (attempt 4 at the residue gain)
- Seen (residue runs with senses at MA's drain and between the cells): when A's node NA stepped from
  VLOOP (track) to B's node (hold: 0.45 V at ss_cold to 0.98 V at ff_hot), MA's drain dA rose by
  10-21 mV and the held current by 0.5-2.4 uA, more at the top of the span: A's transfer about
  +0.75 % at tt, +1.6 % at ff_hot. A DC deck of MA and MAC alone gave the same: a longer cascode
  (160/2 or 320/4 um) or a wider memory only cut the step by a third.
- Cause: MA sits near its Vdsat at 90 uA (dA 0.19 V at ff_hot), so its output conductance is high, and
  a plain cascode's gain at the hot corners is only about 25-40.
- Fix: a regulated cascode: a booster (PMOS pair, 15 uA tail) drives MAC's gate so that dA stays at
  VDA (an Iref-derived current into rppd, 0.19-0.24 V); the half copies' cascodes share that gate.
  With a 3.75 uA booster tail (earlier scratch runs) NA's step kicked VGC by 78 mV and the booster took
  15-20 ns to recover; a capacitor on VGC or a 30 uA booster did not change the held current's level
  dependence (next entry).

## The comparators' half copies moved A's held gate
- Seen (residue runs, ff_hot, regulated cascode): A's hold step still went from 0 to -0.9 uA over the
  span; with the half copies' gates tied to ground (scratch) it fell to within +-0.06 uA.
- Cause: in hold the comparators move CH and CL by 0.3-0.4 V; through the half copies' cascodes that
  reaches their drains, and their gate-drain capacitance (near triode, large) moved the gate they shared
  with MA by up to 1 mV.
- Fix: the half copies have their own gate node gQ with its own switch (MA's switch size, half-size
  dummy), closed with MA's: both sample the amplifier's output, and in hold the copies' kicks stay on
  their own gate. The thresholds then read 1.29 % and 1.22 % of Iref at tt (tt run of `threshold`,
  no mismatch).

## Cell B's cascode follower slewed
- Seen (residue runs, ff_hot): B's memory current was still moving 0.3-0.7 uA at the end of its track;
  the cascode gate VCC was kicked 0.1 V when B's node stepped and came back at the follower's 3.75 uA.
- Cause: the follower's sink slewed the three cascodes' gates (about 1 pF).
- Fix: follower 16/2 um on 8 units (15 uA): B's tracked current then follows A's held one with region slopes
  0.9986-1.0007 at ff_hot.

## The residue gain moved with the simulator's tolerance
- Seen (residue bench at tt, regulated cascode): region -1 read 1.921 at the sign-off's reltol of
  1e-3 and 2.002 at 1e-4; in a scratch deck of the bench a region moved by 0.65 % (2.006 against
  1.993). Runs at reltol 1e-4 and at chgtol 1e-17 agree within 0.05 %.
- Cause: the loop's fast nodes (booster, amplifier, switch edges) at a 1e-3 relative tolerance leave
  errors of the order of the 0.1 % figures the bench reads.
- Fix: the residue deck sets reltol 1e-4 (about 1.6 times the CPU time of its runs).

## The residue bench's levels and windows
- Seen (residue bench, ff_hot): the d0 = 0 level at -0.18 of the span (-7.0 uA, 0.02 Iref inside the
  -Iref/4 threshold) decided d0 = -1, so the region had no gain; at ss_hot the gm's current was still
  drifting 0.24 uA between the bench's x0 window (0.38-0.46 of the clock) and the opening of A's gate
  switch (0.51), which the bench counted as A's error.
- Cause: the d0 = 0 levels sat closer to the thresholds than the thresholds' own 3-sigma limit (Iref/8);
  the window was placed early while the sense currents alternated (entry above).
- Fix: d0 = 0 levels at +-0.12 of the span (0.13-0.16 Iref inside); x0 and x1 read over the last 6 ns
  before A's gate switch opens (0.44-0.50 of the clock), the samples cell A takes.

## Open: region -1 at ss_cold and ss_hot after attempt 4
- Seen (sign-off run of this issue's last commit; README): the residue gain is met at tt and ff_hot
  and in regions 0 and +1 everywhere, and missed in region -1 at ss_cold (2.02) and ss_hot (1.97).
- Cause (residue runs with senses): the first level (-0.95 of the span) follows the largest step of
  the bench at the smallest current (about 31-38 uA in MA): at ss_hot MA's current is still rising
  about 0.1 uA in the last 5 ns before A's gate switch opens (with the gm's current still drifting);
  at ss_cold B rings after its track starts and its held current differs from A's by 0.2 % at the
  next level. Not fixed: settling at the low end of the span (MA's and MB's gm at 30 uA) is the next
  lever.

## The tester bench stopped at ff_hot
- Seen (sign-off run): `levels 0 and 1: decisions differ (d0 = -1 and +0)` at ff_hot, so the row had no
  value there; elsewhere the loop's own gain read 0.3-0.5 % below the residue bench's.
- Cause: the gain level at -0.18 of the span sits 0.02 Iref inside the -Iref/4 threshold at ff_hot, as in
  the residue bench; the loop's x0 and x1 were read early in phase 1 (0.30-0.46 of the clock) while the
  gm's current still moved; the deck ran at reltol 1e-3 (entry above).
- Fix: gain levels -0.12, +0.12, +0.6, +0.9 of the span (at least 0.13 Iref from a threshold at every
  corner), reads over the last 6 ns of phase 1, reltol 1e-4, and one frame a level (two frames agreed
  within 3 nA). The row then reads +0.20/+0.09 % at tt and -0.01/-0.02 % at ss_cold, and misses at
  ss_hot and ff_hot (next entry).

## Open: cell A's settling with the loop's capacitance at S
- Seen (tester frames, sign-off run): at ss_hot and ff_hot the residue cell A holds in test mode
  differs from the loop's x1 by an amount that follows the step from x0 to x1 (-2 to -4 % of it), while
  A's reading of x0 is a constant offset; in a scratch step deck (cell A alone, bias block, 1 pF at S)
  a 1 uA step at 33 uA is still 4-5 % off after 45 ns at ss_hot and ff_hot, and full-span steps
  ring for 40 ns. Without the 1 pF the same deck settles to 0.1 % in 30 ns.
- Cause (by estimate from the device sizes, not simulated apart): cell A's loop is a PI loop: the
  capacitive fast path gives k.gm of MA (about 0.3 mS at 33 uA) against the capacitance at S (about
  1 pF of switches, the copies' node, the gm's output and MAC's drain), and the amplifier's integral
  corner (15 uA tail, 1 pF) is only about twice below that loop's bandwidth. Slower
  tails (4-6 units), a larger fast-path capacitor with the same or twice the tail (2 pF, 4 pF), and a
  shorter mirror in the amplifier were tried in the step deck: none settled better at 1 pF. A 3 kOhm
  rppd in series with the fast-path capacitor settled the step deck's 1 uA steps to 0.2-0.9 % at 45 ns
  (1 pF at S), but in the residue bench's decks (scratch, reltol 1e-4) it made the gains worse: 2.025-
  2.036 at ss_hot, 2.032 in region -1 at ss_cold, A's hold step -0.8 to -1.7 uA at ff_hot; dropped.
- Fix: none yet (pending: residue_gain in region -1 at ss_cold and ss_hot, tester_gain at ss_hot and
  ff_hot). The levers left: less capacitance at S, a larger fast-path gain at the low end of the span.

## CPU time of the sign-off with the tighter tolerance
- Seen: with the residue and tester decks at reltol 1e-4 the sign-off took 159 CPU-minutes on 8 cores
  (28 min 53 s wall), against 125 before; the rest of CI (set-up and tests) added 9 in the last
  clean-clone run.
- Cause: the tighter tolerance and the regulated cascode's fast nodes.
- Fix: one frame a gain level in the tester bench (two frames at 1e-4 took 7.8 CPU-minutes at ss_hot,
  about twice one frame's); the whole of CI has to stay within 180 CPU-minutes (.ci/run prints it).

## Open: the loop is still settling 0.4-1 us after the operating point
- Seen (residue bench, scratch change of its idle clocks from 10 to 4 to save CPU time): the region
  gains moved by up to 0.85 % (tt region +1 1.996 to 2.005; ff_hot region -1 2.013 to 2.016, then
  outside the limit). A reltol of 3e-4 instead of 1e-4 moved tt region 0 by 1.2 % and saved no time.
- Cause: a node of the loop or its bias still moves in the first microsecond after the operating
  point; not traced.
- Fix: none; the bench keeps 10 idle clocks and reltol 1e-4.
- Later: with cell A re-closed (J_A = 2.25 Iref), three idle clocks read x0 within 1 nA of ten at tt
  and the gains within the simulator's spread at ss_hot and ff_hot: the bench now takes three (entry
  "CI past its 120 minutes").

## CI past its CPU budget
- Seen: the clean-clone CI run of the regulated-cascode commit took 193 CPU-minutes (35 min 41 s wall on
  8 cores), past the 180 allowed; the same sign-off had taken 159 in the working tree.
- Cause: the residue and tester decks at reltol 1e-4, and the machine's own spread of CPU time.
- Fix: the tester deck back at the sign-off's reltol of 1e-3 (its figures carry the simulator's error of
  up to about 0.6 % seen in the residue decks); the residue deck keeps 1e-4, as the residue gain needs
  it. A larger time step (1 ns) or idle clocks cut from 10 to 4 in the residue deck saved no time or
  moved the gains (entry above), so neither was taken.


## Attempt 5 at the residue gain, and the tester's gain: cell A's loop after a full-span step
- Seen (scratch decks of the residue bench, reltol 1e-4, MA's drain current sensed, four corners): at
  ss_hot the first level (-0.95 of the span, after the idle clocks at zero) is tracked while S dips
  about 65 mV below VLOOP and recovers over about 40 ns; in the last 6 ns of phase 1 MA's current still
  moves 0.45 uA, and the gm's own current into S differs by 0.22 uA from the same level tracked without
  the step. With the gm on S through the idle clocks (the same input tracked before, no step), region
  -1 reads 1.993 at ss_hot against 1.971: the miss there is the settling after the full-span step. At
  ss_cold the same change leaves region -1 at 2.026: there cell A's hold step at the lowest level (MA at
  32 uA) is +0.01 uA against +0.12 to +0.17 uA at the other levels (the gate switch's charge, most
  likely: trials below). In clock 1 (tracking the residue) the copies' and
  references' current moved by about 2 uA while S dipped by 50 mV and
  came back with it (not traced apart: the sources' output admittance at tens of MHz, the 2 J sink's
  cascode among them, below).
- Cause: cell A's loop leaves S far from VLOOP after a large step (the capacitive fast path's gain,
  k.gm of MA, is about 0.3 mS at the low end of the span: 22 uA moves S by about 70 mV), the
  amplifier's loop that brings S back crosses over at only 12-19 MHz (8-13 ns; phase margin 50-73
  degrees, scratch AC deck in cell A's header), and every source on S follows S's slow recovery; at
  ss_cold the held gate moves by 1-2 mV in the first 10 ns of hold and settles 0 to 0.15 mV off its
  tracked value depending on the level.
- Tried (residue decks at the four corners, region gains for d0 = -1, 0, +1; the same decks without a
  change read 1.971/1.987/1.999 ss_hot, 2.021/1.997/1.996 ss_cold, 2.001/1.997/1.997 tt and
  2.014/1.989/2.003 ff_hot; adding the 0 V sense source alone had moved tt region 0 by 0.25 %, a
  measure of the decks' spread):
  - amplifier tail 16 units (faster integral path): 2.076/1.989/1.948 ss_hot, 1.940/1.960/1.961 ff_hot;
    A rings in clock 1.
  - fast-path capacitor 18/18 um (half the capacitance): 1.961/1.972/1.955 ss_hot; 37/37 um (twice):
    2.190/2.183/2.128 ss_hot (the slower integral path leaves S off at the end of the phase).
  - the amplifier's input switches MAI, MAV 16 um instead of 4 (less lag between NA and the fast-path
    capacitor): 1.965/1.985/2.001 ss_hot, 2.016/2.001/1.995 ss_cold, 2.000/1.999/1.999 tt,
    2.014/1.990/2.003 ff_hot, within the decks' spread; with a 12-unit tail as well 1.943/1.969/1.978
    ss_hot. The tester (scratch `signoff sim ... tester` runs, sign-off reltol): -1.44/+0.23 % ss_hot,
    -0.62/-0.61 % ff_hot; with the 12-unit tail -1.17/-0.55 % and -1.47/-0.96 %. Dropped.
  - the amplifier's loop gain (return ratio at its input, scratch AC deck of cell A; cell A's header):
    crossover 12-19 MHz and phase margin 50-73 degrees over corners, signal and 0.2-1 pF on S; a faster
    tail buys bandwidth with margin (16 units: 24-27 MHz at 37-46 degrees at the low end, tt) and a larger
    fast-path capacitor margin with bandwidth (37 um: 8-9 MHz at 66-70 degrees): no pair of the two gives
    both at MA's 30 uA, which matches the residue decks' trials above.
  - the 2 J sink's cascode as one 96/0.5 um device (16 fingers) instead of 64 unit cascodes (384 um2
    of gate on its source node). Seen from S at 14-40 MHz, the copy node (B tracking 60 uA, scratch AC
    deck of cell B at ss_hot) then shows 0.32 pF and 7-9 uS instead of 0.50 pF and 9-16 uS; the sink's
    current moves by -1.3 uA (ss_cold) to +1.2 uA (ff_hot) against the units' (nK 18 mV lower at
    ss_cold). Residue 1.966/1.987/1.998 ss_hot, 2.032/2.002/1.993 ss_cold,
    2.001/2.005/2.001 tt, 2.003/1.989/2.002 ff_hot; tester -0.42/-0.27 % ss_hot (against -1.21/+0.05 %
    in the same runs without the change) and -0.28/-0.19 % ff_hot (against -0.60/-0.54 %). Taken.
  - J_A's cascodes as one 48/0.5 um device as well: residue 1.972/1.996/1.999 ss_hot, 2.029/2.002/
    1.994 ss_cold; tester -0.61/+1.25 % ss_hot, -0.32/-0.23 % ff_hot. Dropped.
  - the 2 J sink's current source as one 192/4 um device of 6 um fingers: the sink moved by about
    17 uA (6 um fingers against the units' 3 um: the kit's narrow-width effect is the likely cause, as
    with the dump's diode above). Dropped.
  - the 2 J sink's cascode as one 96/1 um device of 3 um fingers (the units' width and squares): the
    loop's offset grew to +1.7 to +3.2 uA, and the 16-level run at ff_hot stopped with a time step too
    small (scratch `signoff sim ... convert16 --corner ff_hot`). Dropped.
  - cell A's gate-switch dummies (MSGD, MSGQD) 0.7 um or 1.4 um instead of 1 um, aimed at the hold
    step's level dependence at ss_cold: A's hold step became -1.3 to -1.9 uA or +1.8 to +3.0 uA over the
    levels (against +0.01 to +0.17 uA), and the region gains moved by 1.5-2.4 % (1.958-1.971 or
    2.032-2.048 at tt). The half-size dummy stays; the hold step's residual level dependence is most
    likely the gate switch's charge split between the amplifier's output (with the fast-path capacitor)
    and the gate.
- Fix: the 2 J sink's cascode as one device (cell B's leaf). Sign-off run with it (README): tester
  -0.05/-0.15 % tt, -0.14/-0.09 % ss_cold, -0.42/-0.27 % ss_hot, -0.19/-0.28 % ff_hot; residue gain
  2.002/2.005/2.001 tt, 2.032/2.002/1.995 ss_cold, 1.965/1.987/1.998 ss_hot, 2.003/1.988/2.002 ff_hot.
  Left: region -1 at ss_hot (the full-span step's settling in cell A's loop) and at ss_cold (A's hold
  step at the lowest level), the tester's gain at ss_hot, and the 16-level run at ff_hot (next entry).

## The 16-level run at ff_hot after the 2 J sink's change
- Seen (sign-off run): levels_16 at ff_hot 1.8 LSB (1.40 before the change above); codes 2 ... 230, the
  lower half's steps 15.43 codes on average against 15.00 in the upper half; tt, ss_cold, ss_hot 0.8,
  0.6, 0.6 LSB. The same deck without the change (scratch `signoff sim ... convert16 --corner ff_hot`
  of the previous commit) reads codes 7 ... 236 with the same bend (steps 15.43 against 15.14).
- Cause: the bend was there before; the change moved every code down by about 5 (the loop's offset at
  ff_hot went from about +0.7 to -0.5 uA, region 0 of the residue bench), and the bend's largest
  distance from the end-point line, in whole codes, from 1.4 to 1.8. An offset alone shifts the codes
  without bending them: the bend is in the region gains of the eight cycles (not traced further).
- Fix: none yet; the row is pending at ff_hot (met at tt, as this issue asks; every corner is the front
  end's issue).
- Later: with cell A re-closed (J_A = 2.25 Iref) the clean-clone CI run of commit 9ee6232 reads 1.0 LSB
  at ff_hot (0.6 / 0.87 / 0.6 at tt / ss_cold / ss_hot); the row is met at every corner and left the
  pending list. R26's gm bench over S's range stays with the front end's issue.

## The dump's loops below 45 degrees
- Seen (`stability` deck at tt, before its fix): the dump's sink loop 38-40 degrees at 59-61 MHz,
  its source loop 26 degrees at 64 MHz with 120 uA drawn out.
- Cause: the dump node (about 1 pF of decoupling at about 4 kOhm) puts a pole near 30 MHz, below the
  loops' crossover near 60 MHz; the 200 fF (DUMP to X) and 100 fF (DUMP to Z) capacitors put their
  zeros too high to help. More capacitance on DUMP made the margins worse (runs of the deck).
- Fix: 500 fF and 600 fF (MCCX, MCCZ in the bias leaf): 52.6-57.4 degrees least margin over the
  corners. Price: X and Z slew back on their 4 and 3 units after the dump's large steps, so the dump
  recovers within +-60 mV in 20 ns instead of 15 at tt after a 120 uA step, 30 ns instead of 19 after
  a 240 uA reversal (block deck `dump_step`); 600/800 fF slowed it to 37 ns and was dropped.

## The stability deck took a wrong operating point without an error
- Seen: an operating point failed gmin and source stepping and fell back to ngspice's transient
  operating point; the held gates (tied through 1 TOhm) are open in that run, so x came out 37 uA off
  at tt, and the deck still printed a margin. The first version also took 6.3 CPU-minutes at tt.
- Cause: direct Newton fails on this circuit and its end point seeds gmin stepping, so whether a state
  converges depended on the runs before it.
- Fix: `noopiter` (every operating point starts gmin stepping afresh: the same result in every
  repeat), 10 TOhm node shunts, and a guard that withholds `phase_margin_deg` when x lands more than
  1.5 uA from +-Iref. First guesses by nodeset were tried and dropped: their help changed from state
  to state.

## The tester's tolerance (design review R24)
- Seen: the tester bench ran its frames at the sign-off's reltol 1e-3, which moves `gain_error_pct`
  by about as much as the row's margin.
- Study (tester bench by hand at ss_hot, `python3 -m tester.bench --reltol R` in a copy of the
  sign-off's folder, the leaves of commit e81a8d8, before cell A's re-closing): `gain_error_pct`
  -0.570 / +0.517 % at 1e-3, -0.681 / +0.613 % at 1e-4, -0.667 / +0.596 % at 1e-5 (the two level
  pairs). 1e-3 moves the figure by 0.11 / 0.10 against 1e-4; 1e-4 by 0.014 / 0.017 against 1e-5.
  CPU of the gain run: 7.8, 13.3 and 22 minutes (one ngspice each, the machine carrying four to six
  other simulations).
- Fix: the gain frames run at 1e-4 (`RELTOL_GAIN`), the bisection's frames (tt, a threshold to 1 % of
  Iref) at the sign-off's 1e-3 in a run of their own; the bench prints `reltol` and `dvdd_v`. The
  corner's vdd, dvdd and fclk come from the sign-off's header alone: the shared bench conditions no
  longer define them (a later `.param` wins in ngspice).

## The threshold bench in held terms cost 4.7 CPU-minutes a run
- Seen: the first held-terms bench (two clocks a level: a sample clock, then a feedback clock whose
  copies give the held current; ten idle clocks; six bisection steps a threshold) took 4.7
  CPU-minutes at tt: 140 for the rows' 30 samples, most of the CI budget.
- Cause: every level paid a feedback clock, and the clock generator and both cells cost about 8 s of
  CPU a clock.
- Fix: one clock a level; the held current of each level is cell B's input current at the end of
  phase 2 (a sense source at B's input) less J_eff, which one calibration pair a threshold gives in
  the same frame (its level, then a feedback clock: J_eff = B's input - copies / 2); four idle
  clocks; five steps a threshold plus the calibration level as a sixth. 2.25 CPU-minutes at tt, the
  same figures within 0.25 % of Iref (high +5.02 / +4.97 %, low +4.96 / +5.20 %, new / old deck).
  The two calibrations agree within 5 nA.

## The copy ratio's closing left out the kit's L mismatch (design review R23)
- Seen: the 30-sample run spread the region gains by 0.37 / 0.29 / 0.23 % of 2 (regions -1, 0, +1),
  where cell B's closing had written 0.16 %.
- Cause: the kit's mismatch draws L once a device with 2 nm sigma, whatever its area: at L = 1.2 um
  that alone gives 0.18 % of region gain, as much as the threshold term. Block deck
  `copy_sensitivity` (tt; delvto +1 mV, factuo +1 %, L and W steps on MB, MC1, MC2 in turn, scaled
  back) predicts 0.28 / 0.26 / 0.25 % (Vt 0.21 / 0.18 / 0.16, L 0.18, beta 0.04, W 0.01), against
  the run's 0.37 / 0.29 / 0.23: regions 0 and +1 agree, region -1 carries cell A's settling as well.
- Fix: none that settles. Attempt 1 (MB, MC1, MC2 at 80/2.4 um, 192 um2 each): 0.148 / 0.136 /
  0.129 % predicted, but B left 2.15 % after a step down at ss_hot (block deck `cell_b_settle`; the
  gate's own time constant, about 10 ns against 4.5: 2.16 % with an ideal follower too). A point
  at 80/1.5 um with a 30 uA follower: 0.233 / 0.220 / 0.200 %, 0.079 % left at ss_hot. The L term
  needs L near 2.4 um, which B cannot settle at J_A = 67.5 uA within its phase: it needs more
  current in B at the low end or a longer phase for B, an architecture decision. Pending
  (`residue_gain_mismatch`).

## Cell B's loop rings after a full-span step
- Seen (block deck `cell_b_settle`, ss_hot): about 1.4 % swings with a period near 17 ns after
  A's held current steps from 97.5 to 37.5 uA, 0.10 % left at the end of B's track (the budget
  of revision 3 is 0.1 %); ff_hot 0.03 %.
- Cause: the lag of the cascode follower MF with the load on dB: with an ideal follower 0.008 % is
  left.
- Fix tried (attempt 2): cascodes at 40/0.3 um settled it (0.014 / 0.038 % at ss_hot) but moved the
  region gains up by 0.3 % at tt and 0.7 % at ff_hot (the short cascodes' output resistance while S
  moves), the residue bench's operating point failed at ss_cold, and MB's room fell to 36 mV at
  ff_hot: dropped. Other points (the follower at 30 uA, cascodes 60/0.5 or 80/0.3 um, 0.5 or 1 pF
  from gB to VCC) left 0.07-0.13 %. Not tried: a follower of MBC's own, so the memory's cascode gate
  no longer shares MF with the copies'.

## Cell A's re-closing (design review R22): three attempts, none kept
- Seen: with J_A at 2.25 Iref the residue gain's region -1 still reads 1.972 at ss_hot (residue bench,
  cell A at the previous sizes); block deck `cell_a_loop` gives tau_p 2.75 ns at ss_hot and 3.21 ns at
  ff_hot at the low end of the span (target 2.3), block deck `cell_a_step` leaves MA 0.69-0.70 % off
  and S 0.75-4.3 mV off 6 ns before A's gate switch opens at ss_hot (targets 0.05 % and 1 mV).
- Cause: the capacitance the loop deck measures on S includes the fast path's series branch (about
  k.Cgate), so tau_p is about C_par/(k.gm) + Cgate/gm: widening MA at L = 1 um adds gate capacitance
  without much gm (MA at 44/1 um with KF 28 um: 2.58 ns; with KF 36 um and a 14-unit tail 2.34 ns, but
  the crossover fell to 8.4 MHz); narrower switches on S (C_S 0.72 to 0.68 pF) lowered k.gm as well
  (tau_p stayed 2.75 ns). Cell B's copy node is 0.24 pF of the 0.72. And the error 6 ns before the
  gate switch opens is set by the slow integral mode, not tau_p: cutting tau_p from 2.75 to 1.75 ns
  did not cut it (an overshoot remains; J_A moves by -0.06 to -0.13 uA as S's dip kicks VBP; MA's
  drain swings +42 to +57 mV while the booster lags).
- Attempt 1: MA 80/0.5 um, half copies 40/0.5 um, KF 28 um, a 16-unit tail, a 20 um input pair:
  regions 1.976 / 1.973 / 1.766 at ss_hot (residue bench).
- Attempt 2: MA 80/0.5 um (16 fingers), copies 40/0.5 um, KF 28 um: tau_p 1.75 ns at ss_hot; residue
  gain met at ss_hot (2.0035 / 2.0116 / 1.9955) and tt (2.0019 / 1.9996 / 1.9988), region -1 at
  ss_cold 2.0147 (limit 2.014); but the thresholds' 3 sigma at tt (30 samples, the bench then in use)
  rose to 19.65 % and 14.89 % of Iref (sigma 5.36 / 4.43 %): at W/L 160 the copies sit deeper in weak
  inversion and the gate switch's hold step doubles with gm. Not kept.
- Attempt 3: attempt 2 with the gate switches at 1.5 um (0.75 um dummies): ss_cold region -1 2.0118,
  but ss_hot region 0 2.0202. Not kept.
- Left: cell A at its sizes (MA 40/1 um, KF 26 um, 15 uA tail); `residue_gain` pending at ss_hot.
  Untried: L = 0.7 um (MA 60/0.7, copies 30/0.7 um: tau_p 2.15 ns at ss_hot in the loop deck, no
  residue or threshold run). The loop deck's margins stay at 61 degrees or more at every corner and
  both ends of the span in all three.

## The thresholds sat 5 % of Iref above +-Iref/4 in held terms
- Seen (threshold bench in held terms, tt, no mismatch): both thresholds +5.0 % of Iref (held
  currents 8.95 and -5.98 uA against +-7.46); in the tracked current x0 +4.1 and +4.3 %.
- Cause: not the comparator (block deck `comparator_decision`: static threshold 0.5 nA, 9 ns to
  decide at 1 uA with 200 fF on its input); the half copies' gate switch MSGQ leaves charge on their
  own gate gQ that its half-size dummy does not take back, so in hold they carry less than half of
  A's current, both comparators then flip about 1.2 uA of x late.
- Fix: MSGQ's dummy at 1.25 um (0.625 of the switch): -0.36 % and +0.04 % (the same bench by hand on
  the sign-off's deck, the dummy changed); 1.5 um over-corrects to -5.5 and -3.7 %. A's own
  gate-switch dummy is not changed: its charge sets the loop's offset, the front end's issue (design
  review R29).

## The 16-level run timed out under load
- Seen: `signoff sim ... convert16 --corner ff_hot` stopped at the sign-off's default 30-minute
  time-out with nine other simulations running; at tt the same bench had taken 28.6 minutes.
- Cause: 16 conversions with the controller in d_cosim are 173 clocks, about 10 s of CPU a clock on
  this machine when it is loaded eight-wide.
- Fix: the bench's time-out set to 75 minutes (the tester's, which runs its gain and bisection decks
  one after the other at tt, to 90); no level dropped. The CI budget stays open (`ci-budget`).

## The threshold bench read a level's index as its current
- Seen: the first run of the one-clock bench printed a high threshold of 1080 % of Iref.
- Cause: ngspice's `vector(n)` holds 0 .. n-1, not zeros: the feedback clocks' unset entries kept
  their index, and were taken as levels.
- Fix: every per-level vector starts as `0*vector(n)`.

## CI past its 120 minutes
- Seen: the CI run of this issue's first stop did not finish within its 120 minutes. A clean-clone
  run here (commit 2c90be3) spent 45 minutes wall on the 34 residue runs, and the 16-level runs,
  queued after the threshold runs, were still running when it was stopped.
- Cause: the benches' cost a clock, measured here with rusage on copies of the sign-off's run
  folders (tt; the machine carrying three to eight other simulations, so CPU seconds are loose and
  iteration counts are quoted): the residue bench at reltol 1e-4 takes about 3 200 Newton
  iterations a clock (69 845 for its 22.5 clocks, 236 s), the threshold bench at 1e-3 about 2 000
  (36 528 for 18 clocks), the 16-level bench about 3 700 (123 382 for 33 clocks: ngspice lowers
  trtol from 7 to 1 in any circuit with XSPICE devices, here the controller's d_cosim and its
  bridges); device evaluation is 90 % of it (load time 201 of 225 s in the residue run), and the
  clock generator holds 202 of the 359 MOS devices. One 16-level run cost 35 CPU-minutes (tt and
  15 MHz, 70 CPU-minutes together, 37 minutes wall). The tester's bisection at tt ran after its gain
  run, 16 frames of 10 clocks.
- Fix: the residue bench starts its levels after three idle clocks instead of ten (15.5 clocks a
  run, 161 s against 236 s): x0 within 1 nA and x1 within 16 nA of the ten-clock run at tt; region
  gains at ss_hot 1.9762 / 1.9948 / 1.9933 and at ff_hot 2.0046 / 1.9978 / 2.0073 against
  1.976 / 1.996 / 1.991 and 2.002 / 1.996 / 2.008 (the clean-clone CI run's). The tester's bisection
  runs outside CI (`make tester-bisect`): no row of the specification judges it. The 16-level bench
  keeps only the vectors its script reads.
- Tried and not taken (same folders): a 1 ns or 2 ns maximum step cut the threshold bench's
  iterations by 9 or 15 % (thresholds within its 0.5 % bracket) but moved the residue gains by
  -0.1 to -0.4 %; trtol 20 moved them by up to -0.7 %; itl4 = 40 changed nothing (the rejected
  steps are the truncation error's, not Newton's); `set xtrtol=7` in the 16-level bench saved 30 % of
  its iterations but moved codes 0, 15 and 1 by one LSB each (19, 234, 33 against 20, 233, 34).
  Reltol 1e-5 read region -1 at 2.0019 against 2.0020 at 1e-4 and 1.9967 at 1e-3 (tt, three idle
  clocks); on mismatch samples 1e-4 is not enough in region 0 (entry below).
- Open: the whole of CI still costs well above its 180 CPU-minutes (`ci-budget`).

## The tester's thresholds sit about 2 % of Iref below the held terms
- Seen (`signoff sim ... tester --corner tt` with the bisection, commit 8bb52b4's leaves, no
  mismatch): the bisection on RAW reads +Iref/4 at -2.48 % and -Iref/4 at -1.74 % of Iref (6.717
  and -7.973 uA at the test pin); the threshold bench reads -0.28 % and +0.02 % in held terms (7.371
  and -7.449 uA, the current B copies) and -1.11 % and -0.80 % in tracked terms. The two disagree by
  2.2 and 1.8 % of Iref, against the 1 % the re-closing issue asks.
- Cause (from the two runs' printed figures, not traced in a block deck): both thresholds move the
  same way, by 0.52 to 0.65 uA. In every gain frame the pin reads A's held current 0.27 uA below the
  current A tracked (x0: -0.267, -0.267, -0.266 uA; x1: -0.278 uA), while the threshold bench's held
  current sits 0.25 uA above the tracked one at both flips (7.371 against 7.124 uA, -7.449 against
  -7.696 uA): 0.51 uA in all, within the bisection's last step (0.27 uA) of what was seen. The
  tester's gain takes differences of pin readings, so the offset cancels there.
- Cause, by the terms each reading holds (the figures of `signoff sim ... threshold --corner tt`,
  leaves of commit 5d4893b: high_ua 7.371, high_x0_ua 7.124, jeff_high_ua 66.676, iref_ua 29.822;
  J_A and J_eff were not measured apart in a block deck): the two readings differ by the loop's own
  offset, not by A's held current. At the test pin A's J_A is routed with its held current, so the
  pin reads x + h (h, A's hold step: -0.27 uA in the tester's frames). B's input is J_A + x + h, and
  the held terms subtract J_eff, the 2 J sink's half less B's copy error (its calibration clock):
  they read x + h + (J_A - J_eff). B's input at the flip, 74.05 uA, less x0 (7.12) and h gives J_A =
  67.19 uA (36 PMOS units; 2.25 Iref = 67.10) against J_eff = 66.68 uA (72 NMOS units and the
  copies): 0.51 uA, 1.7 % of Iref, the disagreement seen. The same term with A's hold step is the
  loop's static offset: each residue is 2 (x + h + J_A - J_eff) - d Iref.
- Fix: none in this issue. Matching the 2 J sink to J_A over the corners is the loop's offset, which
  the front end's issue owns (its span-margin item); `tester-threshold-terms` stays pending with
  these figures.

## The residue bench's reltol of 1e-4 leaves up to 0.5 % of error in region 0
- Seen (sample 10 and sample 8 of the residue row's 30, run by hand from the clean-clone CI run's
  folders of commit 9ee6232; region gains d0 = -1 / 0 / +1):
  sample 10: ten idle clocks at 1e-4 2.0013 / 2.0123 / 2.0022; three idle clocks at 1e-4 (the CI
  run) 2.0028 / 2.0048 / 2.0025; ten at 3e-5 2.0019 / 2.0029 / 2.0013; three at 3e-5
  2.0006 / 2.0037 / 2.0018. Sample 8: ten at 1e-4 2.0051 / 2.0153 / 2.0071 (the value outside the
  limit in the ten-clock CI run); three at 1e-4 2.0045 / 2.0092 / 2.0088; ten at 3e-5
  2.0081 / 2.0086 / 2.0064; three at 3e-5 2.0080 / 2.0095 (region +1 not decided as placed).
- Cause: the simulator's error on the held currents: at 1e-4 x1 moves by up to 0.05 uA between runs
  that differ only in their idle clocks (level 3 of sample 10: 5.482 against 5.428 uA), and region
  0's levels are only 6 uA of x0 apart, so 0.05 uA moves its gain by 0.008, 0.4 % of 2 (seen: up to
  0.47 %, sample 10). At 3e-5 the idle clocks change the gains by 0.1 % at most: the loop itself has
  settled after three.
- Fix: none yet. The residue rows stay pending; the mismatch row's one value outside and part of its
  sigma may be the simulator's. The bench at 3e-5 costs about 1.5 times as much (249 against 161 s
  a run, three idle clocks), which the CI's time does not hold now (`ci-budget`).

## The residue gain against tighter tolerances (the simulator's share)
- Seen (the residue bench's run folders of the clean-clone CI run of commit de53608, run by hand with
  only the method and reltol changed; region gains d0 = -1 / 0 / +1; CPU seconds with seven runs
  side by side on this machine):
  sample 10: gear 1e-4 (the CI run) 2.0028 / 2.0048 / 2.0025, 199 s; gear 1e-5 2.0004 / 2.0061 /
  2.0031, 342 s; trap 1e-4 2.0000 / 2.0024 / 2.0014, 162 s; trap 3e-5 2.0012 / 2.0039 / 2.0026,
  207 s; trap 1e-5 2.0014 / 2.0036 / 2.0024, 308 s.
  sample 8: gear 1e-4 (CI) 2.0045 / 2.0092 / 2.0088; gear 1e-5 2.0084 / 2.0094 / 2.0069, 306 s;
  trap 1e-4 2.0087 / 2.0085 / 2.0052, 156 s; trap 3e-5 2.0087 / 2.0094 / 2.0072, 206 s; trap 1e-5
  2.0085 / 2.0095 / 2.0070, 271 s.
  ss_hot: gear 1e-4 (CI) 1.9762 / 1.9948 / 1.9933; gear 1e-5 region -1 1.9772 (the run then stopped
  at 0.7 us with a time step too small on the REFN source); trap 3e-5 1.9764 / 1.9959 / 1.9926.
  tt, ff_hot at trap 3e-5: 2.0016 / 2.0025 / 2.0009 and 2.0049 / 1.9967 / 2.0070 (CI: 2.0020 /
  2.0013 / 2.0035 and 2.0046 / 1.9978 / 2.0073). ss_cold at trap 3e-5: the operating point failed
  ("Transient op failed, timestep too small" on the Iref source's node).
- Cause: the held currents carry the simulator's error (entry above); at 1e-4 the region gains sit
  within 0.19 % of gear at 1e-5, and even at 1e-5 gear and trap differ by 0.12 % in region 0 of
  sample 10 (under 0.01 % on sample 8): region 0's levels are 6 uA of x0 apart, so a few tens of nA
  of error in a held current is one or two tenths of a per cent of its gain.
- Fix: none; the bench stays at gear 1e-4. Region -1 at ss_hot reads 1.976-1.977 at every setting:
  that miss is the circuit's (cell A after the full-span step), not the simulator's. On the mismatch
  row, a value within about 0.2 % of a limit is not decided by the bench at any affordable tolerance.

## The CI's cost: integration method, the XSPICE tolerance and the operating point
- Seen: the clean-clone CI run of commit de53608 took 484 CPU-minutes against the 180 allowed
  (attempt 1 at it: "CI past its 120 minutes" above). The residue deck of commit 19e7b5d (the
  previous issue's, 22.5 clocks at 1e-4), run here now, took 438 CPU-seconds: its 34 runs alone would
  be 248 CPU-minutes, where that commit's whole clean-clone CI printed 148. This machine runs the same
  deck at least 1.7 times slower than it did then; every CPU figure here is this machine's of the day.
- Attempt 2, the integration method (residue deck, entry above): trap costs about 20 % less than gear
  at 1e-4 (156-162 s against 199 s), but its operating point at ss_cold fails. Not taken.
- Attempt 3, the 16-level deck's XSPICE tolerance: ngspice lowers trtol to 1 in a circuit with
  XSPICE devices (the controller's d_cosim); `set xtrtol=7` (the run folders of the same CI run)
  took 1441-1932 CPU-seconds a run (six runs side by side), where the CI run's took 1990-2815 s of
  wall time, but the codes moved: at tt 15 of 16 codes one or two LSB lower and max_error_lsb 2.67
  against 0.6, at 15 MHz 2.67 against 0.67, at ss_hot 14 codes one LSB lower (0.8 against 0.6 LSB),
  ss_cold 0.8 against 0.87, ff_hot 1.0 as before. The same deck at tt at a tenth of the tolerance
  (reltol 1e-4, trtol 1; 3906 CPU-seconds) read all 16 codes as the CI run did (max_error_lsb 0.6,
  avdd_mw 0.7143 against 0.7149): the 16-level figure at the sign-off's 1e-3 is settled, and xtrtol
  7's is 1-2 LSB off. Not taken: the 16-level figure needs trtol 1.
- Also tried, the operating point: every run starts from an operating point that takes about 4300
  Newton iterations (18 CPU-seconds at tt, about 7 % of a residue run and 14 % of a threshold run;
  20 of the CI run's 85 transient runs needed ngspice's transient fallback). With a `.nodeset` on
  every node from tt's operating point it converged in 14 iterations on mismatch sample 1, but the
  clock generator's 83 nodes alone at their logic levels (the part that holds at every corner) left
  2000-5000 iterations, the analog nodes alone 2248, and tt's values at ss_cold 9456. Not taken.
- Cause (analysis): the 30-sample rows alone, 30 residue runs of 15.5 clocks at reltol 1e-4 and 30
  threshold runs of 18 clocks, cost 188 CPU-minutes in that CI run, more than the whole budget; the
  residue bench needs 1e-4 (1e-3 moved its gains by up to 4 %), and the rows need the loop clocked by
  the clock generator (202 of the 359 MOS devices), whose edges set three quarters of the time steps
  (a clock of the residue deck at tt: about 640 time points, about 460 of them in the 10 ns after its
  two CLK edges, most of the rest at the 0.5 ns maximum step; the clock generator alone, with the
  same CLK and enables and no load, takes 4107 of the whole deck's 4807 time points over the same
  7.5 clocks: its phase and gap edges, not the analog settling, set the step).
- Fix: none within the budget. `ci-budget` stays pending as out of reach with its best figure (484
  CPU-minutes, 82 min 46 s wall, clean-clone CI run of commit de53608).

## The gm left saturation 100 mV below VLOOP (design review R26)
- Seen: the gm bench with its output held at VLOOP - 0.1 V (`signoff sim` of the gm bench at each
  corner, VINN 0.25 V, VREF 0.15-0.19 V, R_in 6.2 kOhm): endpoint nonlinearity 0.87 % of the span at
  ss_cold and 0.85 % at ff_hot (0.01-0.06 % with the output at VLOOP); the span current moved by 1.3 %
  (ss_cold) and 2.9 % (ff_hot) between VLOOP - 0.1 V and + 0.1 V. The mid-scale offset was -1.1 uA
  at tt and -2.0 uA at ff_hot, so full_scale read 1.015 at ff_hot.
- Cause: the gm holds X at VINN and M1 runs from the output down to X: with S at VLOOP - 0.1 V
  (0.27-0.34 V) M1 kept 20-90 mV at -VREF, where it carries 61 uA. The offset: X's sink of 18 NMOS
  units has no cascode; at 0.25 V its units run above their cascoded Vds in the bias block, 3 % of
  33.75 uA at tt and 6 % at ff_hot against the cascoded PMOS source at Y.
- Fix: VINN 0.20 V, with VREF scaled to keep VINN >= VREF(ss_hot) + 50 mV (R_ref and R_in segments
  of 2/5.5 um, then single devices of the same total: entry "R_ref in segments"; VREF 0.110 / 0.123
  / 0.137 / 0.117 V at ss_cold / tt / ss_hot / ff_hot with the segments). The gm bench then read 0.018 / 0.022 / 0.064 / 0.095 % (ss_cold / tt / ss_hot / ff_hot) over VLOOP +- 100 mV,
  offsets -0.69 / -0.40 / +0.02 / -1.48 uA and full_scale 0.938 / 0.931 / 0.921 / 0.996. The gm's
  sampled-noise estimate rose from 37 to 42 nA (R_in 4.5 kOhm against 6.2). ff_hot's offset still
  sets its full_scale within 0.5 % of the limit.

## The held input: a buffer's loop beside the gm's (not kept)
- Seen (attempt 1 at the plan's held input, design review R19; scratch leaves, not committed): VINP
  sampled on a 2 pF MIM capacitor (an NMOS track switch with a half-size dummy, driven in clock 9's
  phase 2 by a new latch in the clock generator and a new controller output) and a buffer (a second
  folded-cascode amplifier) holding R_in's far end P at the held voltage. With an NMOS common-source
  device sinking from P, the buffer's error P - H reached -6 to -23 mV at ff_hot (the device in
  triode at P = 0.06 V needs a gate beyond the amplifier's range at ss_cold, and runs 6 uA with its
  gate at 0.3 V at ff_hot): nonlinearity 1.8 %. With a PMOS source into P and a fixed sink of 36
  NMOS units, the gm bench met 0.015-0.059 % at every corner, but the stability bench at tt read the
  buffer's loop at 72 deg (crossover 4.5 MHz) at the span's low end and 1.4 deg (31 MHz) at its high
  end, and the gm's own loop fell from 70.8 to 3.5 deg there; three variants (the buffer's
  compensation 0.5 pF; 2 pF with 1 pF at P; 4 pF with 4 pF at P) left the high end at -39, -18 and
  +15 deg.
- Cause: the two loops are in series through R_in. The buffer's load is R_in plus X's impedance, and
  X's impedance is 1/gm of M1, which carries 6 uA at +VREF and 61 uA at -VREF: the buffer's loop gain
  moves by about ten times over the span, and its output impedance (rising with frequency above its
  crossover) sits in the gm loop's path. A held input needs a gm with one loop.
- Fix: not built in this issue (the design is as before the attempt: VINP drives R_in). The next
  attempt: the capacitor flipped onto the gm amplifier's gate (held H = VINN - (VINP - VINN)), R_in
  from X to AVSS (VINN >= VREF + 50 mV keeps its current one-signed) and VINN/R taken off the output
  by a replica of R_in held at VINN: one loop, the signal through no mirror; the step on X at each
  sample then has to settle within clock 9's phase 2 and clock 0's phase 1.

## The loop's noise is three to four times its budget (design review R13, R20)
- Seen: the loop noise bench (.noise in each tracking configuration with the loop's neighbours, an
  estimate) at tt on commit 0f6d482: cell A alone (the gm ideal) 186 nA rms sampled, with the gm
  199 nA (the gm's share 69 nA), B tracking A's held current 86 nA, a feedback clock 216 nA;
  input-referred 254 nA, 1.09 LSB rms against 0.31 (72 nA). On the leaves before the front end
  (VINN 0.25 V, R_in 8.8 kOhm), the same deck read 0.96-1.21 LSB over the four corners (ss_cold
  worst, 1.21).
- Cause: a scratch run of that deck with ngspice's per-device output (tt, the gm's
  configuration, 1 MHz to 100 GHz) put 101 nA of A's 194 nA in its gate switch's channel noise:
  the switch's kT/C on MA's 0.26 pF gate times MA's gm of 1 mS (full kT/C alone is 127 nA), then
  MA, J_A's source, the booster's VDA source, the gm's source units and A's amplifier, 38-60 nA
  each. The plan's budget (loop <= 70 nA) needs the gate's capacitance or the memory's gm/C of
  about a tenth, which moves A's settling (tau_p = C_S/(k gm) <= 2.3 ns) and its loop.
- Also seen: the per-cell noise bench had its comparator copies' and B's copies' outputs tied to
  the bias block's VLOOP, a replica, which they lifted to 1.15 V at tt: cell A was off and
  si_noise_a's 132-1225 nA were not its noise. Mended (an ideal copy of VLOOP takes them): 234 nA
  at tt. Its node, A's gate voltage integrated to 100 GHz, still counts MA's induced gate noise
  above the switch's corner, which moves the gate against its channel but brings no charge
  through the switch; the loop bench integrates the switch's charge instead.
- Fix: none in this issue. `input_noise` stays pending with its figures.

## The loop's own offset: 3.4 LSB at tt, 8.0 LSB at ss_cold
- Seen: the 16-level bench now prints each conversion's sampled current (the gm's current into S at
  the end of clock 0's phase 1) and the mean distance of the codes from that current's code:
  offset_lsb 3.40 at tt and 7.95 at ss_cold (`signoff sim` of convert16 on commit 0f6d482's leaves
  and this bench): +0.80 and +1.86 uA, as design review R29 read from its transfer.
- Effect: the span deck reads both ends without it (a .dc of the bias block, the gm and the
  references): at ss_cold over 30 samples the positive end keeps at least 0.062 Iref (1.85 uA), the
  negative end 0.018 Iref. Counted, the offset takes the positive end's least margin to about 0.
- Cause: not traced in this issue. Its parts by the terms each reading holds: cell A's hold step
  (its gate switch's charge, which the comparators' thresholds in held terms also carry), cell B's
  hold step through the x2 copies, and J_A against the 2 J sink's half (0.51 uA at tt, design
  failure notes, "The tester's thresholds sit about 2 % of Iref below the held terms").
- Fix: none yet; pending (`span-margin-offset`).

## The residue gain in region +1 at ss_hot fell with the ratiometric span
- Seen: the residue bench at ss_hot (`signoff sim`, commit 0f6d482's leaves): region gains 1.9737 /
  1.9970 / 1.9689 (d0 = -1 / 0 / +1), against 1.9762 / 1.9948 / 1.9933 with the fixed span. At
  tt 1.9973 / 2.0013 / 1.9997 (2.0020 / 2.0013 / 2.0035 before), ss_cold 1.9882 .. 2.0065, ff_hot
  1.9968 .. 2.0104.
- Cause: the levels sit at fractions of the span; at ss_hot the span grew from 0.77 to 0.92 Iref,
  so the +0.95 level puts 26.1 uA into S where it put about 22: a larger full-span step for cell A,
  whose slow settling after such a step is the open cause of region -1's miss (design failure
  notes, "Cell A's re-closing"). The tester's gain at ss_hot, judged on the same steps by the
  ratio of two readings of A, moved the other way: -0.17 and +0.14 % (limit +-0.3 %).
- Fix: none in this issue (cell A's settling is the residue loop's item).

## A long run at ff_hot stopped on VBPC (design review R29): not reproduced
- Seen (design review R29): a whole-converter transient of 40 conversions at ff_hot stopped after
  38 us with "timestep too small" on the bias line VBPC.
- Runs here (the 16-level bench's deck at ff_hot, extended to 40 conversions and run by hand from a
  sign-off run folder, leaves of commit 71c838f, before the front end): 40 even levels alternating
  ends and, again, 40 uneven levels from a fixed seed; both reached 41.4 us (401 clocks after the
  first conversion) without a time-step failure, in about 70 minutes each. VBPC stayed within
  0.6246-0.6309 V; VBP, VBN, VBNC and the start-up node SU did not drift from one conversion to the
  next; VBPC's fastest move was a step of about 1 mV at cell A's track edge each conversion.
- Cause: not found. The block deck `vbpc_kick` bounds the kick that the switched cascode drains give
  VBPC (6-11 mV over the corners, back within 1 mV in 0.25-0.4 us: design notes, section 2), which
  speaks against a kick; VBPC's decoupling MOS capacitor has 0.69-0.80 V of gate drive at every
  corner; no loop closes through VBPC. The review's run may have used older leaves (a dropped form
  of the 2 J sink's cascode stopped the 16-level run at ff_hot with the same message, entry above).
- Fix: none; pending (`long-runs`): the long run again on this issue's front end and at the other
  corners.

## The crossings: three blocks out of range, two decks that did not run
- Seen (the block decks at five crossings of supply, temperature and rppd; design notes, section
  10): with 120 uA pushed into the dump at ss_cold_rwcs (ss, -40 C, 1.08 V, rppd high) DUMP rests
  68 mV above VLOOP (20 mV at ss_cold), and cell B's held current there is 1.29 % off after a step
  (`cell_b_settle`; 0.115 % at ss_hot_rbcs, 1.02 % at ss_cold itself); the gm's nonlinearity
  reads 0.105 % at ff_hot_lv and 0.102 % at ss_hot_rbcs; `clkgen_timing` found no operating point
  at ss_cold_hv (every node NaN, make stopped), and `cell_a_loop` found none at x = -Iref at the
  sign-off corner ss_hot, printed NaN figures and still exited 0.
- Cause: the dump's sink loop shifts X above MDN's gate by a unit current through an rppd (0.417 V
  at res_bcs, 0.499 V at res_wcs); at -40 C MDN needs its gate near 0.52 V for 120 uA, so X must
  reach 1.017 V, where its PMOS source leaves saturation at 1.08 V. The gm: VLOOP is lowest there
  (0.370-0.379 V), so M1 keeps 60-66 mV at VLOOP - 100 mV. The clock generator's phase pair has two
  DC states; the other clocked decks set it with a nodeset, `clkgen_timing` did not. `cell_a_loop`
  starts the bias block's self-biased loops from no guess.
- Fix: `clkgen_timing` sets the pair (`.nodeset`, as the benches do): latch window 1.80 ns at
  ss_cold_hv, the smallest of every corner and crossing run. The dump (a level shift that does not
  grow with the rppd, or a wider MDN), the gm's headroom at the low-VLOOP crossings and
  `cell_a_loop`'s start are not mended in this issue (pending `crossings`).

## R_ref in segments: singular operating points
- Seen: the clean-clone CI run of commit 685898e: three of the threshold bench's 30 mismatch samples
  at tt (4, 17, 21) found no operating point ("singular matrix" at an internal node of R_ref's
  tenth segment during gmin stepping, then "Transient op failed, timestep too small"), so both
  threshold rows had no value; the stability bench at ss_cold reached its high-end states only by
  ngspice's transient fallback and read the dump's sink loop at 38.5 deg (18 MHz), where it read
  54.9 deg before the front end. The same CI run: 62 min 17 s wall, 371 CPU-minutes.
- Cause: R_ref was 11 rppd segments of 2/5.5 um and R_in 6 (each the kit's rppd with its own
  internal nodes), so that their ratio would hold with the end resistance; the chain made the
  operating point's path fragile on the bench decks that carry the whole analog block. The sample
  runs with one device each (the run folders of that CI run by hand, R_ref 2/60.5 um and R_in
  2/33 um): all three samples reach their operating point, and the stability bench at ss_cold
  reads the sink loop at 55.1 deg and its least margin at 51.1 deg.
- Fix: R_ref and R_in one device each, the same width and material, lengths 11/6 of each other;
  their end resistance takes the span from 0.917 to about 0.913 of the loop's Iref (block deck
  gm_span). In the layout they are to be drawn as matched unit segments again; the schematic keeps
  one device each.

## Since the front end: the upper threshold's spread and the stability bench at ff_hot
- Seen (clean-clone CI run of commit 524cb94): threshold_high_error's 3 sigma about the mean reads
  -16.04 .. +17.29 % of Iref over 30 samples at tt (sigma 5.55 %; extremes sample 19 at -8.81 %,
  sample 22 at +14.99 %), where it read -10.65 .. +10.63 % (sigma 3.55 %) before the front end;
  the low threshold reads -10.06 .. +11.68 % (sigma 3.62). The stability bench at ff_hot printed
  no phase margin: its low end's operating point had x = -69 uA at S instead of -31, and the deck's
  guard voided the figure (tt 55.0, ss_cold 51.1, ss_hot 58.3 deg). Residue sample 14 at tt found
  no operating point at all.
- Cause: not traced. Neither the comparators nor the loop's leaves changed; the bias block gained
  VREF's branch and the benches' input moved to VINN = 0.20 V with a span of +-VREF. Scratch
  reruns of threshold sample 4 gave +0.77 / -4.13 % with R_ref in one device and R_in in six
  segments, and -5.14 / -0.51 % with both in one device (entry "R_ref in segments"): a sample's
  thresholds move by several per cent of Iref with the path its operating point takes, which
  points at the operating point (many runs reach it only by ngspice's transient fallback) more
  than at the comparators.
- Fix: none in this issue (no time was left for a run of the whole sign-off after a change); all
  three stand in `signoff/pending` with these figures.

## The 16-level run through 50 Ohm sources misses at ss_hot and ff_hot
- Seen: with VINP and VINN each from a 50 Ohm source onto a 1 pF pad (`signoff sim` of convert16 at
  each corner, commit 1edabca) the largest distance from the end-point line reads 0.6 LSB at tt,
  0.8 at ss_cold, 1.67 at ss_hot and 2.0 at ff_hot (limit 1.5); the bench had driven VINP from an
  ideal source and read 1.4 at ss_hot and 0.8 at ff_hot (clean-clone CI run of commit 524cb94).
- Cause: at ss_hot, region +1's residue gain (about 1.97) bends the upper half of the transfer by
  1.5 to 2 LSB, and where the levels fall against the code edges decides the figure; the 50 Ohm
  source takes about 1.2 % off the span (R_in 4.3 kOhm) and moves the end codes. At ff_hot the
  -VREF level converts to code 0 with either source (sampled current -30.70 uA ideal, -30.31 uA
  through 50 Ohm; the same run on commit 0a50269's bench at ff_hot read codes 0 and 237 at the
  ends, 0.8 LSB): the -VREF end sits at the redundancy range's edge once the loop's offset
  (-1.93 LSB) is counted, and the ideal run's line through 0 happened to fit.
- Fix: none in this issue. The residue gain at ss_hot has had its three recorded attempts (entry
  "Cell A's re-closing", after five before), so by the project's rule no fourth attempt comes
  before the rest of the specification is built; `levels_16` stands pending at ss_hot and ff_hot
  with these figures, and the -VREF end's margin with `span-margin-offset`.

## VINN's 50 Ohm pad in the shared surroundings left the residue bench without an operating point
- Seen: with VINN fed from 50 Ohm onto a 1 pF pad in the benches' shared surroundings (commit
  1edabca), the clean-clone CI run of commit 6c557b7 found no operating point for the residue bench
  at ss_cold (gmin and source stepping and the transient fallback all failed; "timestep too small"),
  where the same bench with VINN's ideal source converges (`signoff sim` of residue at ss_cold on
  commit 0a50269 and with the fix: gains 2.0038 / 1.9975 / 1.9892).
- Cause: at ss_cold that bench's plain Newton iteration fails and its operating point is found by
  gmin stepping (the run with VINN's ideal source); one more node and capacitor changed that path,
  and no fallback found another. The pending rows residue_gain_mismatch and loop_stability name the
  same fragility of the loop's operating points. Not studied further here.
- Fix: the pad is a bench setting (vinn_pad, conditions.spice): the 16-level bench sets it, every
  other bench keeps VINN's ideal source and the netlist it had.

## The dump's loops near zero net current
- Seen: the `stability` bench with the dump's net current swept from -120 to +120 uA (lo end,
  phase 1; `signoff sim` at each corner on the leaves of commit 7c3a637): the sink loop 34.3 /
  35.2 / 43.2 degrees at net 0 (tt / ss_cold / ss_hot, crossover 21 MHz at tt) and 52.3 at +20 uA
  (ff_hot); the source loop 42.4 / 39.6 degrees at -20 uA (tt / ss_cold). Scratch runs of the
  bench's dump runs at finer points read the source loop at 34.9 (tt) and 31.7 degrees (ss_cold) at
  -12 uA, just past the handover from MDN to MDP near -8 uA (the sense devices' 4 units). The bench
  had measured the dump only with B's held current in it and at 120 uA.
- Cause: each dump loop has two integrating nodes (X or Z, and DUMP). The idle loop's sense device
  loads DUMP with its gm, which with DUMP's 1 pF decoupling and the switches' drains puts a pole at
  a few MHz; the feedforward zeros (500 / 600 fF) sat near 40 MHz, and MCDF's 100 fF against MDN's
  gate added a pole-zero pair at 5-15 MHz. With a few uA in MDN or MDP the crossover fell between
  pole and zero (the sink loop's phase -145 degrees at 20 MHz, tt, net 0).
- Attempts (scratch runs of the dump runs with the bias leaf patched): MD1, MD3 and their replica at
  W/L 1/4 (a lower sense gm) lifted the sink loop to 44.4 and the source loop to 38.8 degrees at tt
  but widened the dead band from 20 to 60 mV (DUMP 60 mV below VLOOP with current drawn out):
  dropped. MCDF 800 fF with MCCX 750 fF mended the sink loop (at least 51.9 degrees, at tt); the source loop stayed at 32.5 degrees at ss_cold, and at
  40.5-44.5 with MCCZ at 1-2 pF and DUMP's decoupling at 0.3-1 pF.
- Fix: MCDF 800 fF, MCCX 750 fF, MCCZ 1 pF, DUMP's decoupling capacitor removed. The bench reads the
  dump's loops at least 56.5 degrees (source loop, -10 uA, ss_cold) and `loop_stability` 59.7 /
  56.5 / 60.7 / 61.6 degrees (design notes, section 3). Price: the bias leaf alone dips DUMP by up to
  0.40 V for a few ns under a 120 uA step drawn out (0.26 V before), and the reversal recovers in
  58 ns at ss_cold (52 before; block deck `dump_step`). With 184 uA in the sink the loop crosses
  over at 404 MHz: the extraction of the drawn core is to confirm it.
- The residue bench at each corner on the new leaf (`signoff sim`): 2.0026 / 2.0020 / 2.0002 (tt),
  2.0071 / 2.0055 / 1.9862 (ss_cold), 1.9732 / 1.9941 / 1.9655 (ss_hot), 1.9907 / 1.9957 / 2.0104
  (ff_hot), against 1.9948 / 2.0013 / 2.0006, 2.0038 / 1.9975 / 1.9892, 1.9765 / 1.9970 / 1.9697 and
  1.9962 / 1.9976 / 2.0108 before (clean-clone CI run of commit a287e13). The old leaf with only
  DUMP's decoupling line moved to the top of the bias netlist read 1.9947 / 2.0011 / 1.9992 (tt),
  2.0067 / 1.9999 / 1.9883 (ss_cold) and 1.9749 / 1.9971 / 1.9697 (ss_hot): the bench moves by up
  to 0.003 with the netlist's order alone. Region +1 at ss_hot (pending) moved by 0.004, more than
  that. In the clean-clone CI run of commit 5890c0c the pending rows read: levels_16 2.33 LSB at
  ss_hot (1.67 before; its top code 242 where it was 243), residue_gain_mismatch 7 of 90 gains
  outside (before: 3 of 87, sample 14 without an operating point), threshold_high_error -12.06 ..
  +13.77 % (before -16.04 .. +17.29); every row met before is met.
- The bench itself: a run whose analysis failed had printed no figure for its loops and still
  printed the least margin of the others (the phase-1 hi run at tt on the new leaf: the ac's own
  operating point failed where the op had converged). The bench now voids the figure on any failed
  analysis, starts phase 1's ac analyses from the state its guard checked, and reaches each net
  current by Newton from the state with none drawn (afresh, one net at ss_cold landed in a second
  state, x = -67 uA at S). The lo
  state at ff_hot, off the span's end before, is now found (x = -30.87 uA) since the bench senses
  DUMP's current through a 0 V source: the operating points stay fragile, and the guards are what
  keeps a wrong one from giving a figure.

## The thresholds at ss_cold: the half copies and the memory (three attempts, none kept)
- Seen: the threshold bench, 30 samples at ss_cold, missed the lower threshold's 3 sigma (issue's
  own runs: sigma 4.1-4.6 % of Iref against 3.6 at tt), and found no operating point on 9 of the
  30 samples ("Transient op failed, timestep too small"); the sign-off ran the rows at tt only.
- The bench's start: from a 1 us ramp of AVDD, DVDD and Iref with no operating point and CLK low
  until 4 us, all 30 samples ran at ss_cold (`signoff sim` of the bench then), but one sample of a
  scratch leaf stopped 3 ns after the first rising edge; with CLK held high through the start
  (cell A tracking, its loop closed) the two starts agree within 0.5 % of Iref, the search's final
  bracket, on the 24 samples compared. That start, with the conditions' Iref source altered into a
  PWL ramp, then stopped mid-search on tt samples 19 and ff_hot 28 ("timestep too small", trouble
  at the Iref source's node, 2-4 ns after a rising edge); a 10 pA current tolerance (1 pA before)
  moved the stops to tt samples 5 and 6 and ff_hot 24, and more Newton iterations (itl4 100)
  did not help. Without the PWL (Iref stepped at t = 0, or ramped by a behavioural source that
  takes back the DC one) each of ff_hot 28, tt 5 and ff_hot 24 ran; but with the behavioural ramp
  over all 120 samples tt 19 and 21 and ff_hot 12 stopped the same way (commit 1ed25e3). From the
  operating point, the 10 pA tolerance did not cure the start (5 of the first 22 samples at ss_cold
  failed). The stop is not traced; the rows' locked tt runs measured every sample from the
  operating point (clean-clone CI run of commit 5890c0c), so the bench keeps that start. From the
  operating point the same stop then met ss_hot sample 7 and ff_hot samples 17 and 28, and ss_cold
  samples 4, 9, 12, 25, 26 and 27 found no operating point (clean-clone CI run of commit a4fdd7f):
  the stop is the bench's, whatever its start.
- Cause, traced at ss_cold without mismatch (scratch copies of the bench's run, one device's
  delvto at +1 sigma at a time, sigma the kit's 3.9 / 2.2 mV um over sqrt(mWL); thresholds -2.42 /
  -1.60 % unmoved): the lower threshold moves +3.25 % of Iref with MQL (its half copy, 0.87 mV),
  -2.21 with MA (the memory, 0.62 mV), +0.60 with MB, -0.45 with MRL, +0.44 with MKS, -0.30 each
  with MC1 and MC2; the other devices traced (MJA, MK, the cascodes MQLC, MRLC, MJAC and MAC,
  both gate switches and their dummies, the amplifier's MP1, MP2, MN1, MN2 and the booster's pair)
  0.09 or less; the low comparator's MI1P, MI1N, MF1 and MF2 under 0.01 each. In
  quadrature 4.05 %, against 3.90 over the 30 samples. The upper threshold: MQH +3.62, MA -2.55.
  At tt MQL +2.67, MQH +2.77 and MA -1.89 / -2.38: the half copy's error against A's held current
  is (gm/I)(J_A + x) times the two devices' sigma of V_T, and gm/I rises to about 18 /V at -40 C.
  The comparator is not it.
- Attempt 1: full copies (MQH, MQL 40/1 um as MA, cascodes 160/0.5 um, references 40 and 32
  units; scratch leaf): at ss_cold the lower threshold's sigma 3.01 % (mean +0.09; 29 of 30 ran),
  the upper's 4.22; but the gate area on A's amplifier output goes from 80 to 120 um2: tau_p
  3.42 ns at ss_hot (2.75; block deck `cell_a_loop`) and the residue gain at ss_hot 1.9122 /
  1.9690 / 1.9524 against 1.9732 / 1.9941 / 1.9655 (`signoff sim` of the residue bench). Not kept.
- Attempt 2: the low comparator's copy alone full (MQL 40/1 um, 32 units): tau_p 3.09 ns, the
  residue gain at ss_hot 1.9534 / 1.9843 / 1.9607. Not kept.
- Attempt 3: attempt 1 with gQ fed from the amplifier's output through 5 kOhm (an ideal resistor,
  scratch netlist), so that the copies' gate is off A's fast loop: tau_p 2.60 ns, but the residue
  gain at ss_hot 1.9266 / 1.9525 / 1.9418. Not kept.
- Fix: none kept (each attempt worsened the residue gain at ss_hot, a pending row, by far more than
  a tenth), and the bench keeps its start from the operating point. Two own rows run both
  thresholds over 30 samples at ss_cold, ss_hot and ff_hot; they are not measured at any of the
  three (a missing operating point or the stop on 1-6 samples each). Left: MA's own share (2.2 %)
  does not fall with the copies, and the copies' gate area costs A's settling; comparators that
  judge cell B's held current through PMOS half copies on B's gate (the kit's 2.2 mV um and B's
  fingers: about 1 % of Iref by the same estimate, none of it on A's amplifier) are an architecture
  decision, not tried (a fourth attempt waits until the rest of the specification is built).

## Three statements that claimed more than held: full scale, the gain pairs, the read window
- Seen (`make tester-pairs` on commit 04931cc: the tester bench at each corner with five more levels
  in the same run and each frame's pin current also averaged over the whole of clocks 1 and 3; its
  two own pairs read as in CI): the README gave the tester's gain as within 0.3 % at every corner,
  and the procedure took it from any two levels with the same d0. A d0 = -1 pair (-0.9, -0.4)
  reads +0.58 / +0.42 / +1.14 / +0.36 % against the loop's gain at tt / ss_cold / ss_hot / ff_hot;
  the d0 = +1 pair at 0.4 and 0.9 -0.28 % at ff_hot, a d0 = 0 pair at +-0.15 +0.11 %. The
  whole-clock charge put the gain up to -5.09 % away (the d0 = -1 pair, tt) and +1.37 % for the
  bench's own d0 = +1 pair at ff_hot; no document named the window the bench reads.
- Seen (`signoff sim` of convert16 at ff_hot on the same commit, which now prints the -VREF level's
  residues, the copies' and references' current into S over 0.44-0.50 of clocks 1 to 7; the same
  deck by hand at reltol 1e-4): the results table gave `full_scale` as met at ff_hot (0.993) with no
  caveat. The -VREF level samples -30.3 uA against the loop's own reference of 30.88-30.92 uA; at
  1e-4 its residue runs out from -30.40 to -30.92 uA, at 1e-3 in from -30.28 to -15.42 uA; code 0
  at both (max_error_lsb 1.8 and 2.0, offset -2.33 and -1.82 LSB).
- Cause: the row `full_scale` is a .dc of the gm against the Iref delivered, without the loop's
  offset; the tester's row is judged on the bench's two pairs alone. The procedure's description
  says a d0 = +-1 pair keeps A's even-order readout term; why the d0 = -1 pair's share passes 0.3 %
  and the d0 = +1 pairs' does not is not traced.
- Fix (documents and read-outs): the README's full_scale and tester_gain rows and its section "Test
  mode" (the read window 0.44-0.50 of clocks 1 and 3, ATEST at VLOOP, the pairs the row holds for
  and the d0 = -1 miss), the procedure's description and the pending row `span-margin-offset`; the
  two read-outs above are committed with them. No circuit changed.
