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
- Seen (residue bench waveforms, ss_hot): the sense-source currents alternate by about +-1.7 uA from one
  time point to the next around a steady mean; cell A's gate is steady to 0.2 mV.
- Cause: numerical (period two time steps); not traced to a node.
- Fix: none in the circuit; the benches average over windows of several steps, and the plot draws
  two-point means.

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
