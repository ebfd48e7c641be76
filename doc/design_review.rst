==============================================================================================
design_review.rst -- design review cases: severity, fix, covering test
==============================================================================================

1. Scope
========

One table for every case that the reviews of the plan and of the design found: the plan's design
review (findings R1 to R9), its review of the first cut and of revision 2 (R10 to R21), its
review of the residue loop as built (R22 to R29), and the second review of the plan (cases 1 to
4). Each row gives the failing case in short, its severity, the fix or the reason for none, and
the test or run that covers it, with its state. Figures name the run that made them: "sign-off
run" is the ``signoff run signoff/espra.toml`` of the issue that closed the residue loop (the
README's results table has the figures of the front end's issue per corner, with their run), "tt
run" is ``signoff sim signoff/espra.toml BENCH --corner CORNER`` (tt unless a corner is named),
"block deck" a deck of ``benches/blocks/`` run by ``make blocks`` (outside CI; the design notes
give its figures).

2. Severity
===========

- **high**: a row of the specification misses, or could not be judged, until the fix.
- **medium**: a figure's margin, a budget or a test's power was at risk; no row missed by it alone.
- **low**: the plan's or the project's record was wrong or missing; no figure moved.

3. Cases
========

.. list-table::
   :header-rows: 1
   :widths: 22 8 38 32

   * - Case
     - Severity
     - Fix, or the reason for none
     - Covering test or run, state
   * - R1 The loop path into S was not gated: copies, references and gm had nowhere to go
     - high
     - ``clkgen`` gates every enable into its phase; copies, references and gm are steered make
       before break to the dump
     - ``convert16`` (``levels_16``, levels alternating high and low codes); the controller's
       smoke test checks each enable clock by clock and a reset in mid-conversion. Built
   * - R2 Test mode could not be scheduled and its long holds drooped
     - high
     - the controller's test-mode frame (one-clock windows), gated tracking, the tester reads
       each window synchronously
     - ``tester_gain`` at every corner (the ``tester`` bench). Built; the frame's waveform plot
       is not made yet (pending ``review:R2_plot``)
   * - R3 The comparator thresholds had the wrong scale and no sign
     - high
     - references J_A/2 +- Iref/8 against half copies of A (x into S, dp = 1 when x > +Iref/4,
       the core's header)
     - ``threshold_high_error``, ``threshold_low_error`` (30 samples, 3 sigma, held terms)
   * - R4 The full-scale margin left out the Iref that the source loses
     - high
     - common-gate Iref input held at 0.16-0.19 V; ``full_scale`` divides by the delivered Iref
     - ``full_scale`` at every corner; ``bias_op`` block deck (the pin). Met
   * - R5 The gain-2 mirror could not match on the planned node capacitance and power
     - high
     - the x2 group sized first (cell B, PMOS, about twice the first gate area, see R23)
     - ``residue_gain_mismatch`` (30 samples), ``residue_gain`` at ss_hot, ``avdd_power``
   * - R6 The per-cell noise budget was below what physics allows at 125 C
     - medium
     - none within this issue: the per-cell rows stay at the plan's 14 nA, out of reach by
       analysis (R20); the in-loop noise row comes with the front end
     - ``si_noise`` (own rows ``si_noise_a``, ``si_noise_b``, pending with their figures)
   * - R7 The SNDR split left out the errors that the DNL budget allows
     - medium
     - the model lists each error's share (model's issue)
     - ``dnl``, ``inl``, ``sndr``: not built yet (pending)
   * - R8 The mismatch budgets sat on the limits
     - medium
     - half copies of A for the comparators (not quarter); the x2 group sized first (R23)
     - the threshold rows and ``residue_gain_mismatch`` (30 samples)
   * - R9 Sign-off time was not budgeted
     - medium
     - levels batched in one transient per bench; ``.ci/run`` prints wall and CPU time
     - ``.ci/run``'s printed CPU minutes (README)
   * - R10 Single switches on nodes near mid-supply barely conduct at 1.08 V
     - high
     - S, NA and the copies' node at VLOOP (0.37-0.44 V), NMOS switches there; transmission gates
       on B's node (0.5-1.0 V)
     - ``residue_gain`` and ``levels_16`` at every corner; ``switch_ron`` block deck. Built
   * - R11 A's output stack hung on B's Vsg
     - high
     - A's memory under a regulated cascode (booster holds its drain at VDA)
     - ``residue_gain`` at every corner; the 50 mV margin at the hot corners is pending
       (``headroom``)
   * - R12 Bare gate switches inject a signal-dependent charge
     - high
     - half-size dummies on the opposite phase; the comparators' half copies on their own gate
     - ``residue_gain`` at every corner, ``levels_16``
   * - R13 Noise budgeted per cell alone; the loop samples every neighbour
     - medium
     - the in-loop noise row: the ``loop_noise`` bench (.noise in each tracking configuration with
       the loop's neighbours, the gate switch's charge integrated, an estimate); no circuit fix
       yet: cell A alone samples 186 nA at tt, half of it its gate switch's kT/C
     - ``input_noise``: missed, 1.09 LSB rms at tt against 0.31 (pending; tt run)
   * - R14 The tester row compared two signal chains
     - high
     - test mode reads cell A twice (clock 1 x0, clock 3 the residue); the bench compares with the
       loop's own x1/x0 in the same frames
     - ``tester_gain`` at every corner
   * - R15 The span moved with the rppd corner
     - medium
     - VREF = 8 PMOS units (the loop's +Iref units) through R_ref, an rppd 11/6 the length of the
       gm's input resistor: +-VREF maps to about +-0.91 of the loop's Iref at every corner
     - ``full_scale``: met, 0.92-1.00 (tt runs at each corner); ``span_margin`` (30 samples at
       ss_cold): met, least 0.0190 Iref, without the loop's offset (pending ``span-margin-offset``);
       block deck ``gm_span``: the span's mean 0.911-0.912 of the loop's Iref at every corner
   * - R16 The sign-off time was budgeted on 8 cores; CI may get 2
     - medium
     - ``.ci/run`` prints the CPU minutes of the whole of CI; budget 180
     - every clean-clone CI run (README)
   * - R17 Without a cascode, A's gain moves with supply and corner
     - high
     - regulated cascode in A's loop; J_A steered so its drain stays at VLOOP
     - ``residue_gain`` at every corner
   * - R18 S's potential and the gm's input range
     - medium
     - S set by design at VLOOP; VINN 0.20 V >= VREF + 50 mV at every corner and crossing (largest
       VREF 0.136 V, ff_hot_rwcs)
     - ``gm`` (``full_scale``, ``gm_nonlinearity``), ``levels_16``; block deck ``gm_span`` at the
       crossings
   * - R19 The SNDR split had no room for A's tracking delay
     - medium
     - the held input: not built; one attempt recorded (a buffer in series with the gm's loop left
       both loops near 0 deg at the span's high end; design failure notes, "The held input")
     - ``gm-held-input`` and ``sndr``: not built yet (pending)
   * - R20 The per-cell noise rows of the first plan cannot be met
     - low
     - none: out of reach by analysis; the rows stay pending with their figures
     - ``si_noise_a``, ``si_noise_b`` (pending; the per-cell bench's cell A was off until this
       issue: 234 nA at tt now), ``input_noise`` (pending)
   * - R21 The CPU budget did not close on R16's own figures
     - medium
     - benches short at their source: residue from the operating point, two clocks a level, three
       idle clocks; threshold one clock a level; the tester's bisection and block figures outside
       CI. Not closed: the whole of CI costs 484 CPU-minutes; out of reach by analysis after three
       recorded attempts (the 30-sample rows alone cost 188; pending ``ci-budget``; design failure
       notes, "CI past its 120 minutes" and "The CI's cost: integration method, the XSPICE
       tolerance and the operating point")
     - ``.ci/run``'s CPU minutes (README)
   * - R22 Cell A cannot settle after a full-span step at the low end of the span
     - high
     - J_A raised to 2.25 Iref (36 units), its references and the 2 J sink with it; three recorded attempts at MA, the fast-path capacitor, the tail and the gate switches (design failure notes, "Cell A's re-closing"): the one that met the row at ss_hot and tt widened the thresholds' spread past their limit and was not kept
     - ``residue_gain`` at every corner, ``loop_stability``, block deck ``cell_a_step``: met at tt, ss_cold and ff_hot, missed in regions -1 and +1 at ss_hot (1.974, 1.969 with the ratiometric span; pending ``residue_gain``); ``loop_stability`` met; the step deck's targets missed (design notes, section 7)
   * - R23 The copy ratio's mismatch was closed with half the weak-inversion sensitivity
     - high
     - none kept: the kit's L mismatch (2 nm a device, whatever its area) gives 0.18 % alone at L = 1.2 um; twice the gate area at L = 2.4 um meets 0.15 % but cell B does not settle in its phase (design failure notes, "The copy ratio's closing left out the kit's L mismatch"); an architecture decision (more current in B at the low end, or a longer phase)
     - ``residue_gain_mismatch`` (30 samples); block deck ``copy_sensitivity``: missed (pending): the deck predicts 0.28 / 0.26 / 0.25 % at tt
   * - R24 The tester bench ran DVDD at 1.2 V at every corner, at too coarse a tolerance
     - high
     - corner parameters from the signoff header alone (the shared conditions no longer define
       vdd, dvdd or fclk); the bench prints ``dvdd_v``; its gain frames at reltol 1e-4, chosen by
       the tolerance study (design failure notes, "The tester's tolerance")
     - ``tester_gain`` at every corner: met with the ratiometric span, -0.17 .. +0.14 % (tt runs at each corner); the tolerance study in the failure notes
   * - R25 The thresholds were corrected by a hold shift from another frame
     - high
     - the ``threshold`` bench reads both thresholds in held terms in the clocked frame
       (``clkgen``'s drives, B tracking, one clock a level, the held current calibrated by a
       feedback clock per threshold)
     - ``threshold_high_error``, ``threshold_low_error`` (30 samples): met before the front end: 3 sigma about the mean -10.65 .. +10.63 % and -9.45 .. +9.02 % of Iref (clean-clone CI run of commit 2c90be3); now (clean-clone CI run of commit 5890c0c) the high threshold -12.06 .. +13.77 % (pending; its spread is the half copy MQH against cell A's memory MA, design failure notes, "The thresholds at ss_cold"), the low one -10.71 .. +9.23 % (met); the nominal thresholds -0.36 % and +0.04 %; the tester's bisection on RAW (``make tester-bisect``, outside CI) reads them 1.8-2.2 % of Iref lower: the pin's reading holds x + h, the held terms x + h + (J_A - J_eff), and J_A - J_eff (0.51 uA at tt) is the loop's static offset, the front end's issue (pending ``tester-threshold-terms``)
   * - R26 The 16-level bend at ff_hot is the gm's output, not the region gains
     - high
     - VINN lowered to 0.20 V, so M1 keeps 66-121 mV to S at VLOOP - 100 mV (design failure notes,
       "The gm left saturation 100 mV below VLOOP"); the ``gm`` bench sweeps its output over VLOOP
       +- 100 mV (row ``gm_nonlinearity``, 0.1 %); R22 cuts S's dip
     - ``gm_nonlinearity``: met, 0.019-0.097 % over the corners (0.104-0.108 % at two crossings, pending ``crossings``); ``levels_16`` at every corner
   * - R27 Stability and start-up were not locked
     - high
     - rows ``loop_stability``, ``bias_startup``, ``levels_16_tt`` in the lock; the ``stability``
       deck (double injection at each loop's probe) and the ``startup`` deck (from zero)
     - ``loop_stability``: met, 59.7 / 56.5 / 60.7 / 61.6 degrees at tt / ss_cold / ss_hot / ff_hot, the dump's loops over their net current included (``signoff sim`` of commit 2939d38); ``bias_startup``, ``levels_16_tt``: the README's results; the first circuit fault (cell A's fast-path capacitor at half its side) fails ``loop_stability`` (17.8 degrees at tt)
   * - R28 Figures that no committed run makes
     - low
     - leaves keep their banner and the reason beside each device; closing numbers and loop
       figures in the design notes, each naming its block deck (``make blocks``); every fault not
       built is listed
     - this table names the block decks; ``signoff/pending`` lists the faults not built
   * - R29 Offsets, the converter's gain and a long run, from a transfer at four corners
     - high
     - VREF from the loop's units (R15); the loop's offset measured, not traced: ``convert16``
       prints it (3.40 LSB at tt, 7.95 LSB at ss_cold); a 40-conversion run at ff_hot completed
       (41.4 us) on the leaves before the front end: the stop on VBPC did not reproduce
     - ``span_margin`` (met without the offset; pending ``span-margin-offset``), ``levels_16`` at
       every corner, ``long-runs`` (pending); block deck ``vbpc_kick``
   * - The 16-level bench drove VINP from an ideal source
     - high
     - VINP and VINN each from 50 Ohm onto a 1 pF pad; no circuit fix: the residue gain at ss_hot
       is past three attempts
     - ``levels_16``: 2.33 LSB at ss_hot, 2.0 at ff_hot (pending)
   * - The dump's loops were measured only where they carry much current
     - high
     - the ``stability`` bench sweeps the dump's net current; larger feedforward and level-shift
       capacitors, no DUMP decoupling
     - ``loop_stability``: met; the dump's loops at least 56.5 degrees
   * - The thresholds were judged at tt only; the bench's operating point failed at ss_cold
     - high
     - own 30-sample rows at ss_cold, ss_hot, ff_hot; three circuit attempts and a start from zero
       not kept
     - ``threshold_*_corners``: pending (ss_cold misses)
   * - Second review, case 1: near-Nyquist SNDR at ss_hot, and a distortion term the model lacks
     - medium
     - none yet: the in-loop noise reads about 1 LSB rms (``input_noise``), the input is not held,
       and there is no model (model's issue)
     - ``review:case1`` (pending), ``sndr``, ``input_noise``
   * - Second review, case 2: cell B cannot settle with L >= 4 um copies
     - high
     - MB and its copies at L = 1-1.2 um (PMOS), sized by settling first and matching second (R23)
     - ``residue_gain`` at ss_hot; block deck ``cell_b_settle``
   * - Second review, case 3: the controller's outputs must beat phase 1
     - medium
     - the flow's output-delay bound below the clock generator's latch window (1.80 ns at the
       crossing ss_cold_hv, 1.99 ns at ff_hot; block deck ``clkgen_timing``), the routed delay in
       ``convert16`` (controller's issue)
     - ``review:case3`` (pending)
   * - Second review, case 4: mismatch offsets against the span's margin
     - medium
     - the ``span`` bench: both span ends against Iref/(G-1) of the loop's own references, G at
       2.014, over 30 samples at ss_cold
     - ``span_margin``: met, least 0.0190 Iref (clean-clone CI run of commit 5890c0c); the loop's offset (7.95 LSB at
       ss_cold) is not in it and takes the positive end's least margin to about 0 (pending
       ``span-margin-offset``)
   * - Documents claimed full scale's margin at ff_hot, the tester's gain for any pair; no read
       window
     - low
     - README: the -VREF end's missing margin, the two gain pairs, the d0 = -1 miss, ATEST's window
     - ``tester_gain`` (two pairs), ``span-margin-offset`` (pending)
