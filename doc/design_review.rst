Second review of the plan: cases and what became of them
=========================================================

Cases found by reading the plan and the specification (a second review, filed as an issue),
each checked here with the shortest run that shows it. Where a case held for the plan, it is
entered below in the project's words, with its state. Figures name the run that made them.

Case 1: near-Nyquist SNDR at ss_hot, and a distortion term the model lacks
---------------------------------------------------------------------------
Held for the plan, and worse in the first cut. The plan's noise split leaves no room once
quantisation, the -55 dBc static error and cell A's signal-dependent tracking delay are
counted. The first cut's ``si_noise`` bench (``signoff sim signoff/espra.toml si_noise
--corner tt``) estimates cell A at about 54 nA rms and cell B at about 74 nA rms, and the
``gm`` bench the transconductor at about 28 nA rms, against 14, 14 and 11 nA: the standing
bias sources (PMOS units at gm/I near 10, undegenerated) and the short tau (about 3 ns, chosen
for settling) dominate. State: still open, listed (``espra:spec:si_noise_a``,
``espra:spec:si_noise_b`` and ``review:case1`` in ``signoff/pending``). The model, when it
is built, takes a signal-dependent tracking-delay term from a block run with a moving input.

Case 2: cell B cannot settle with L >= 4 um copies
----------------------------------------------------
Held for the plan: with MB and two copies at L = 4 um the gate holds about 3 pF and tau_B is
above 15 ns. The first cut sizes MB and its copies at L = 1 um (W = 10 um, gm/I about 6 at
40 uA), and J_B = 40 uA so that B never carries less than 20 uA; the core run with ideal
phase drives shows B's tracked current within 0.1 uA of A's held output over -16..+12 uA.
The price is matching: the copies' ratio sigma grows as 1/sqrt(WL), so the mismatch row
carries the risk. State: fixed for settling; the mismatch consequence stays with
``residue_gain_mismatch``.

Case 3: the controller's outputs must beat phase 1
----------------------------------------------------
Held: the references for clock n are taken at the same CLK edge that starts phase 1, and the
clock generator's latches close when phase 1 rises, so the controller's clock-to-output
delay must be shorter than the CLK-to-phase-1 gap. In the transistor runs the controller
runs as RTL through d_cosim with 0.1 ns + 0.2 ns of delay, inside the gap. Nothing constrains
the routed controller yet. State: not built yet (the flow comes with the controller's
issue), listed as ``review:case3``: the flow gets an output delay bound below the smallest
CLK-to-phase-1 gap (AVDD and DVDD unequal included), and ``convert16`` gets the routed delay.

Case 4: mismatch offsets against the span's margin
----------------------------------------------------
Held: an offset between the copies' standing current (2 J_B) and the 2 J_B sink, or the gm's
input offset, moves one end of the redundancy range, and no row samples it. State: not built
yet, listed as ``review:case4``: a mismatch run at ss_cold of both span ends against the
redundancy limits comes with the corners-and-mismatch issue.
