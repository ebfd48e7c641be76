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
