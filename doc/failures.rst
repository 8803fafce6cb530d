===============================================================================
Design failures
===============================================================================

Each design failure met while building the IP is kept here with its cause and
its fix, in the order found. Figures are from the schematic, with the bench and
corner that showed them.

1. Delay cell lost the clock along the line
===========================================

A single CML stage of about 110 ps per cell, loaded for its delay, left too
little swing after a few cells at the slow corner and 2.0 GHz (line bench,
slow). The cell is now four 0.25 mA stages in series, 1.0 mA in all, so each
stage carries a quarter of the delay with full swing.

2. Interpolator tails forward-biased
====================================

The first interpolator steered each unit tail with an NMOS pair on the
collector side. The tail collector sat at ``vdd`` less the switch's VGS, about
0.65 V against a base near 1.05 V, and fell further during code steps: base to
collector forward bias reached 0.90 V and MOS stress 1.90 V at fast (line
bench). Each unit now has one tail into each pair, with the NMOS switch in the
emitter leg, so no tail collector falls below ``vbn``. Worst forward bias is
0.37 V (line bench, typ and fast). The 62 unit tails run with the kit model's
self-heating off (``selft=0``), because an off tail's floating emitter sent the
thermal node to NaN during the operating point; this is a model simplification
and stays listed until the tails converge with self-heating on.

3. Coarse step larger than the fine range
=========================================

``cover_hi`` reads 0.984 at typ (line bench): the coarse step measured after a
select change is 1.3 to 4.4 ps larger than the interpolator's range. An idle
pair's feedthrough (2.7 ps) was removed with cross-wired cancelling pairs. The
rest is tap loading: a deselected multiplexer input loads its tap more than a
selected one, so deselecting tap 2 delays tap 2 and every later tap by about
2 ps. Open: the multiplexer input load must not depend on the select.

4. Echo alone could toggle the converter
========================================

The plan holds the echo at 0.3 of the ``tx`` current so that it can never
cross the converter's threshold. At the B end the echo sees about 100 ohm
while ``tx`` reaches it through about 50 ohm, so 0.3 of ``tx`` dropped the
B end by 0.12 V, past the 0.1 V threshold, and held ``clk_top`` high (top-die
bench, typ). The echo is now 1.4 unit currents, 0.175 of ``tx``, so that alone
it moves the B end by about 70 mV, 0.7 of the threshold distance (top-die
bench). The receiver's threshold was moved to match. This was superseded by the second
review (finding 11): the echo now comes only on the trailing edge of a
qualified pulse, never on a running clock, and is as strong as ``tx``
(item 12).

5. Wide npn13G2 devices ran away in transient
=============================================

Above ``Nx=15`` the kit model's substrate capacitance turns negative
(23 fF - 1.5 fF x Nx), and the transient diverged (bias bench). Wide tails are
split into devices of ``Nx`` 10 or less.

6. Detector offset spread
=========================

The first detector drove its sampling switches from minimum-length CMOS
inverters. The kit varies each MOS instance's length by a fixed amount
whatever its width, and those stages' delay mismatch gave about 3 to 4 ps of
sigma at typ (pd bench, three seeds) against 6 ps at 3 sigma. The input stages
are now four times wider and built of four repeated instances each, which
averages the length spread: over 30 fixed-seed samples the offset is -4.70 to
+4.43 ps at 3 sigma (pd bench, typ).

That detector was 44 % of the loop bench's settling deck (163 sg13_lv
instances). In the kit's mismatch model the threshold and mobility spread
scale with one over the root of W times L, so one device of the summed width
averages them as well as repeated ones, while the length and width spread
(2 nm and 4 nm) and the npn13G2 area spread (10 %) are drawn once per
instance whatever its size. Runs with mismatch left on in one part of the
detector at a time (twelve seeds each) put most of the offset in the first
latch's hold pair (0.84 ps sigma) and its loads (0.6 ps); the repeated input
devices added 0.39 ps and the repeated latch devices 0.27 ps. The detector now
has one instance a device (77 sg13_lv), a faster first latch (0.5 mA tail,
shorter loads) whose steeper output halves the hold pair's and loads' share,
and the second sample clocked 80 ps after fb through two inverters, where the
old delay chain gave 142 ps. Over 30 fixed-seed samples the offset is -4.75 to
+4.62 ps at 3 sigma, and a 60 ns detector deck takes 20 to 24 s of CPU against
46 to 58 s (``signoff sim`` of the pd bench and a profile deck, typ). Still
open: 2.55 to 2.60 mA against the 2 mA budget, and at fast a MOS stress of
1.338 V against 1.32 V.

7. Converter corrector out of range at fast
===========================================

The duty-cycle corrector's threshold trim reached only about 8 mV referred to
the input, so duty at ``clk_top`` read 44.7 % at fast, 2.0 GHz (top-die bench).
``dcc`` now moves one current tap against a fixed one, about 100 mV either way,
and the corrector compares the sensed clock with its own complement through an
identical path. Settled duty is 51.0 to 51.95 % at typ, fast and slow
(top-die bench), always high by a sense-path delay of about 9 ps. At slow on
the 300 ps channel at 2.0 GHz ``clk_top`` hardly toggled and ``dcc`` ran to
its rail; with the keeper-only B end and the converter of design failures 37
to 41 it settles at 49.27 % there (top-die bench deck, slow, schematic).

8. Idle detector too slow at slow
=================================

The 20 ns timer was a PMOS-starved ramp whose current fell at ss and 125 C, so
``arm`` rose more than 40 ns after the last edge (top-die bench, slow). The
timer is now an rsil and cap_cmim RC compared against one VBE, so the RC
spread and the VBE drift partly cancel: idle to arm is 22 to 38 ns across the
corners (top-die bench).

9. Echo receiver late at slow
=============================

``rx`` switched 0.9 to 1.2 ns after the echo arrived at slow, near the end of
the 1 ns echo (calibration front-end bench), because its CMOS comparator tail
was weak at ss. A second gain stage and an rsil comparator tail bring it to
508 and 784 ps at slow on the 100 and 300 ps channels (same bench). The
margins are thin: 6.4 mV to the pedestal at fast and 11.7 mV of echo overdrive
at slow.

10. The whole loop has no operating point that ngspice finds
============================================================

With both dies, the channel and the replica in one deck, gmin and source
stepping fail, with NaN in the HBT self-heating nodes and at the
interpolator's off tails. Block benches converge with node sets or with solver
retries. The loop deck now starts from a supply ramp with ``uic`` and the
corrector nodes preset to mid-supply. The bias block comes up in about 30 ns,
and a 68 ns window costs about 15 minutes of CPU (window deck, typ, 300 ps
channel, line at P = 124), so a closed-loop run of about 1 us on transistors
would take several hours.

In that window ``clk_base`` ran cleanly at 2.0 GHz, ``clk_ctl`` at 125 MHz,
and the cells measured 134 ps each. ``clk_top`` and the copy's ``clk_top``
came in bursts: from a mid-supply preset the correctors are far from their
settled state on the 300 ps channel, whose clock swing at the B end is only
about 40 mV. Open: the windows need settled corrector states, from a
converter-only settling deck of each corner.

11. The bias block starts slowly
================================

From zero the bias block takes about 170 ns to settle alone (bias bench) and
about 30 ns inside the whole deck, which costs transistor run time on every
loop deck. The error amplifier's 20 uA tail slews its 0.6 pF compensation
capacitor for about 20 ns before ``vbn`` moves. The loop bench's decks now
start the amplifier output and the bandgap nodes at their operating point,
taken from a bias-only operating point at the same corner. ``vbn`` then
reaches its level within about 12 ns of the supply ramp, but overshoots to
about 1.18 V against 1.047 V and recovers with a time constant of about
10 ns (forward-line deck of the loop bench, typ), so the decks still measure
after about 40 ns. Open: the block itself needs a faster start-up.

12. Calibration search lands short
==================================

The echo calibration, run as one transistor trial a code with the
controller's search order, converged to code 3/7 on the 300 ps channel where
the one-way mirror match is 3/28, and never saw ``cal_late`` change on the
100 ps channel (calibration trials, typ). For equal one-way delay the
replica's echo is detected about 100 ps of round trip later than the
channel's. The A-end pedestals settle differently behind ``ch_rep`` and behind
the bench channel, and with a fixed threshold and a 27 mV echo 1 mV of
pedestal moves the crossing by about 20 ps.

The echo now fires on the trailing edge of a pulse that ``idle_det``
qualifies as held active for over 1 ns, at the full ``tx`` current, and
``rx`` switches 0.1 V below ``vcc``, half the settled echo, and only after
the pulse has ended and the A end has recovered. The transistor searches
converge within one trim step of the mirror sweep's match on channels of
100, 150, 200, 250 and 300 ps (calibration trials, typ: errors of -0.79,
-1.92, -2.46, -2.84 and -0.70 ps against trim steps of 2.35 to 2.48 ps).
The search keeps the last late code, so every error is 0.3 to 1.2 steps
short; a rounding step in the controller would halve it. Slow and fast are
not yet run.

13. Calibration sampler handed the grant over
=============================================

The mutual-exclusion latch in ``cal_smp`` passed its grant to the other input
when the first input fell while the second was still high, which flipped
``cal_late`` in the transistor trials. Set and clear now act only while both
inputs are high.

14. Start pulse too short for a 300 ps echo
===========================================

At four reference periods (2 ns at 2.0 GHz) the echo of a 300 ps channel
reached ``rx`` only after the pulse had ended and the A end had returned to
``vcc`` (calibration trials, typ). ``pg`` now makes eight periods.

15. Corrector drifted through a reference gap
=============================================

The corrector integrated for about 20 ns before the 20 ns ``arm`` froze it,
and 10 to 15 ns after the edges returned: 32 to 39 mV of ``dcc`` drift and
53.4 % duty 60 ns after a restart (top-die bench, typ). A 2 ns hold timer in
``conv`` now freezes it; the drift is 2 to 6 mV.

16. Runt at the top die after a reference gap
=============================================

After the start pulse the B end of a 300 ps channel stays above the threshold
for only part of the first half period, so the first ``clk_top`` pulse is
4.8 to 47 % of a period (top-die bench). The converter follows the B end, so
the fix is not in the top die. Open.

17. Slow low band stops after a select change
=============================================

The line bench's low-band run at slow ends with "timestep too small" at the
reference buffer 76.5 ns in, just after a multiplexer select change (line
bench, slow), so no slow line figure exists. Open.

18. Forward path without an operating point with tx enabled
===========================================================

The loop bench's forward-line deck (line, multiplexers, interpolator, ``tx``
and ``tx_rep`` enabled, ``conv_b`` and the dividers) found no operating point:
gmin stepping ended with NaN through the bias block. The line bench converges
with ``tx`` disabled, and so did this deck with ``tx`` disabled and without
``conv_b``, the dividers and the cell library, but any one of those brought
the failure back. The loop bench's decks therefore start from a supply ramp
with ``uic``, with the reference levels ramping with the supplies, so that no
junction is forward biased at the first time point. Open: the whole deck's
operating point (design failure 10).


19. Converter duty wanders after a still start
==============================================

An operating point taken with the clock still leaves the converter's input
pair at unequal temperatures (0.3 K against 2.8 K). At a fixed ``dcc`` the
duty then crept from 34 % to 46 % over 30 ns (corrector bench, typ, 300 ps
channel). The corrector bench's decks now start the clock from a balanced
input, which removes most of it. A wander of about 3 % remains on the
npn13G2 thermal time constant of about 5 ns, against the 40 mV swing at the
B end of the 300 ps channel. Open: it is the same small swing as finding 13.

20. Corrector sense path biased high
====================================

With ``dcc`` held open loop, the corrector's null (equal averages of
``sense`` and ``senseb``) sat at 48.1 to 48.3 % duty at the flops (corrector
bench, typ, 300 ps channel), because ``sense`` crosses mid-supply 1.0 to
1.7 % of a period away from ``out``. The first sense inverter's PMOS is now
3.7 um wide instead of 3 um, which puts the null at 50.2 % (300 ps) and
50.1 % (100 ps). The mirror bench still meets its rows after the change
(typ: 56.5 ps, 547.0 ps, cover 1.292).

21. Base converter cannot reach 50 % duty
=========================================

``conv_b`` driven by the reference buffer reads 41.6 to 42.3 % duty at typ
and 44.1 to 44.7 % at fast whatever ``dcc`` is (corrector bench). The trim
reaches about 18 mV referred to the input, which cannot move a 300 mV input
with fast edges to 50 %. The loop needs only the rising edge of
``clk_base``, so the loop bench presets this corrector at the end of its
range, where it settles. At slow, neither ``conv_b`` nor ``conv`` on the
300 ps channel toggled at 2.0 GHz. The trim now acts on a slewed node
after the limiting gain (design failures 37 to 41): ``conv_b`` from the
reference buffer settles at 49.86 % at typ, 49.75 % at slow and 49.68 % at
fast, with about +/-11 % of range at fast (converter unit deck, schematic).

22. Second echo from the echo's own pull
========================================

With the echo at the ``tx`` current, ``clk_top`` stayed high for 1.1 to
1.3 ns on the echo itself. ``arm`` was still high, because the busy
comparator of ``idle_det`` takes about 9 ns to see an active B end, so the
driver primed again and fired a second echo (qualifier check, 1.0 GHz,
300 ps channel, typ). A ``spent`` latch in ``echo_drv`` now allows one echo
for each arming, and its ``disarm`` output empties the idle timer.

23. Pulse qualifier too slow for slow
=====================================

The first qualifier (7 kohm and 0.2 pF) tripped 1.78 ns into a pulse at typ,
which at slow (x1.64) would pass the 3 ns start pulse. It is now 3.9 kohm and
trips at 1.19 ns at typ. Slow and fast were estimated from the RC spread,
not simulated.

24. Receiver latch stress
=========================

The ``rx`` latch kicked its stack nodes past the rails: 1.38 V gate to source
and 1.43 V drain to source (calibration front-end bench, typ). The toggling
input moved next to the output, and 10 fF cap_cmim sit on the stack nodes,
which brings the worst to 1.292 V.

25. Base clock lost an edge when the tx pulse tail turned on
============================================================

In the first calibration trial deck, ``conv_b`` shared its bias line with
``tx``, and ``clk_base`` lost an edge when the pulse tails of ``tx`` and
``tx_rep`` turned on, so ``pg`` made a pulse of seven periods instead of six
(calibration trials, typ). ``tx`` now switches no tail on ``vbn`` (design
failure 31), and the trial deck clocks ``pg`` from ``clk_base`` through the
reference buffer and ``conv_b`` on ``tx``'s bias, as ``dll_base`` does. With
the old ``tx`` the first trial's pulse was 6.95 periods; with the new one
every trial gives 5.95 (calibration trials, typ, 100 and 300 ps channels).

26. Calibration sampler decides late for near-equal echoes
==========================================================

``cal_smp`` writes ``cal_late`` 0.35 to 0.6 ns after its grant, longer when
the two echoes arrive close together (calibration trials, typ). The trials
run 0.9 ns past the later echo and once more to 9.4 ns when no decision has
come. The controller's calibration idle is long enough for either.


27. Settling run stops with timestep too small
==============================================

The loop bench's settling run (fitted line, transistor copy path and
detector, controller in ``d_cosim``) stopped with "timestep too small" 5 to
40 ns after the controller started ``tx_rep``: at 89 ns on the 100 ps channel
and at 118 ns on the 300 ps channel (loop bench, typ). ngspice reported that
the self-heating temperature function received NaN and named a
diode-connected npn13G2 (``xqvr`` in the copy's ``idle_det``, once the bias
replica ``xqr``). The stop moved, but stayed, with the solver (KLU or not),
trtol 1, 3 or 7, gear, gmin of 1e-10, rshunt of 1e10, a capacitor or more
current on ``xqvr``, the corrector filter presets, and the earlier
``idle_det`` and ``echo_drv``; without the detector (``early`` and
``edge_ok`` held by sources) the deck ran past 100 ns.

The failing decks were run again with parts changed (scratch runs of the
bench's own settling decks at typ):

* The fitted line's clock sources stood at full level from the first time
  point while the supplies ramped from zero, which forward-biased
  ``tx_rep``'s input junctions (a run with a 5 ps maximum step stopped at
  its first time point). The sources now scale with ``vcc`` during the ramp,
  as the reference does; the 5 ps run then starts, but the 10 ps run still
  stopped, at 82 ns.
* With ``selft=0`` on only the detector's master latches, only its slave
  latches or only its output stages, or on ``idle_det``, ``echo_drv``,
  ``conv``, ``tx`` or the bias and buffers alone, the 100 ps deck stopped
  between 71 and 96 ns. With ``selft=0`` on the detector's 15 devices it
  ran its 460 ns in four runs of four (100 and 300 ps, the two loop bench
  runs among them), but a 600 ns run from five steps off stopped at 182 ns.
  With ``selft=0`` on every npn13G2 a 600 ns run stopped at 145 ns, with no
  NaN, at the detector's master-latch cascode. Gear integration stopped at
  130 ns; a trapezoidal ``xmu`` of 0.4 stopped at 101 ns and 118 ns; a
  bleed on the master latch's data-pair source still stopped at 83 ns and
  took the detector bench over its base-collector stress limit in 5 of 30
  samples, so it was not kept.

So self-heating is where the stop shows, not its cause, which is still not
found; each stop falls at a detector sampling edge near lock. What stands:
the ramped line sources, and the detector's npn13G2 without self-heating
(``spice/pd.sp``), which lets the bench's 460 ns settling runs complete at
typ. Their temperature rise before the stop was at most 2.9 K (a master
cascode), and the sides of a pair differed by up to 1.5 K with the data the
latch held; the detector bench runs the same netlist (``pd_offset`` −5.03 to
+4.39 ps at 3 sigma, ``signoff sim`` at typ, against −4.70 to +4.43 ps with
self-heating). Listed as ``pd_selft`` on ``signoff/pending``.

28. Window at 300 ps starts far from steady state
=================================================

With the settling run complete (design failure 27), the loop bench reached
its transistor window at typ: on the 300 ps channel in a direct run of
``benches/loop.py`` (settling run from four steps off, 460 ns), on the
100 ps channel by the bench's window function run alone at position 80,
where that channel's settling run dithered, with its run's levels. On the
100 ps channel the window was in lock: ``fb`` against ``clk_base``
3.2 to 5.6 ps, ``clk_top`` against ``clk_base`` 2.5 to 3.1 ps, top-die duty
49.4 %, both dies 146.8 mW. On the 300 ps channel it was not: ``fb`` against
``clk_base`` fell from 62.7 to 32.5 ps over the ten cycles before the step,
``clk_top`` against ``clk_base`` was 53 ps and top-die duty 38.9 %, and the
step traced through three periods where the fit designs two. The correctors
start from levels found by open-loop bisection with a clean tx input, and
the window, 50 ns from the supply ramp, is far shorter than the corrector's
settling; on the 300 ps channel the copy path's delay in the settling run
also drifted by about 70 ps in its first 120 ns of tracking. Open: presets
for the window from closed-loop levels, or a window that starts after the
correctors settle.

29. Copy path of the 300 ps channel does not settle within the loop decks
=========================================================================

After design failure 28 the 300 ps settling run was run again from the CI
run's own deck with more vectors (scratch runs of the bench's settling deck
at typ, 130 to 220 ns, schematic):

* The copy corrector's sense filters, preset at mid-supply, stayed
  connected through the supply ramp while the converter output sat low,
  because the hold timer starts empty and trips only about 6 ns later. They
  came out at 0.43 and 0.71 V; once ``tx_rep`` started (79 ns) the
  integrator resumed 28 ns later on that difference and pulled ``dcc`` from
  0.645 to 0.604 V in 40 ns, which moved the copy delay by about 40 ps.
  The loop decks now preset the hold timer at its threshold as well, so the
  hold is closed from the first time point: the filters then stayed at
  0.578 and 0.574 V until the launch.
* With that, the first 25 ns after ``tx_rep`` starts still run at 22 to
  45 % duty at a fixed ``dcc`` (a still start, design failure 19); the
  filters follow those periods before the integrator resumes, and the same
  pull remains (error 89 ps falling to 49 ps before the first update,
  ``dcc`` 0.645 to 0.620 V by 125 ns).
* With ``tx_rep`` running from the supply ramp, as a band and coarse
  search would leave it (the co-simulation wrapper held ``tx_rep_en`` high
  until the launch), the copy's open-loop duty at the bisected level
  settled near 40 % once ``vbn`` had come down from its start-up overshoot
  (1.108 V at 10 ns, 1.047 V from 30 ns) and the temperatures had settled;
  the preset's change of line position at the launch then upset the
  converter for about 60 ns. Not kept.
* In the corrector bench's own confirming deck at the bisected level (CI
  run of a479466, typ, 300 ps) the duty falls from 53.7 % to 46.5 % over
  the first 20 ns. The bisection measures each level within the first 8 to
  26 ns of its deck, so its level carries the still start's wander.
* The forward-line deck's copy output ran at 20 to 54 % duty between 30 and
  55 ns, where the fit takes the copy delay; the settling run then started
  with an error of +50 ps where the fit put four fine steps (+24 ps).

Cause: on the 300 ps channel the converter sees about 40 mV at the B end,
so a few millivolts at its input (bias start-up, the temperatures of a still
start, the corrector level) move the copy delay by tens of picoseconds, and
the loop decks (50 to 460 ns) are shorter than the copy path takes to
settle. The fitted line's clock now has the interpolator output's common
mode, swing and rise; the first fit's source swung 0.23 V peak to peak on
each side against 0.17 to 0.19 V at the interpolator output, which switches
``tx_rep`` earlier. Open: the B-end swing
or the converter's gain (repair L3 of the first loop's review), and
bisection decks that measure after the still start's wander.

30. The loop decks cannot start from an operating point
=======================================================

The loop bench's decks were to start their measured part within 15 ns from
node sets of the bias, the correctors and the timers. The whole transistor
window (both dies, channel and replica) was tried from an operating point at
full supplies with the reference at rest (scratch runs of the bench's window
deck at typ, 100 ps, schematic):

* ngspice's own operating point fails (gmin stepping, source stepping and the
  transient operating point, which starts from uic at zero), with "Timestep
  too small" at the bias block's ``xq1`` and the self-heating of a bias
  replica turning NaN.
* Node sets for all 2283 nodes, taken from the last point of a 40 ns deck with
  the supplies ramped and the reference at rest, which ran clean in 64 s, do
  not converge either: the operating point falls back on gmin and source
  stepping and fails after 7 minutes. With the reference resting balanced
  instead, that seed deck itself stops at 10.3 ns on NaN in the top die's
  bias replica ``xqr``.
* With uic at full supplies, presetting ``vbn`` at its level stops at the
  first time point on NaN in ``xqr``: uic starts the npn13G2 internal
  collector nodes at zero whatever the node sets say, so every tail's internal
  junction carries about 1 V. Node sets of the external nodes are not even
  kept at the first point (the bias block alone reads 1.174 V on ``vbn`` for a
  set value of 1.047 V, and 1.87 V after 1 ns).

``vbn`` therefore cannot be set, and it comes up with the bias block's own
loop. From the amplifier's operating point it rises for 10 ns and overshoots
(1.117 V at 15 ns in the base die, which carries most of the tails), and it
is within 2 mV only after about 30 ns; a ``vbn`` preset 0.35 V below its
level removes the overshoot in the lightly loaded top die, but with 200 unit
tails on ``vbn`` (bias block alone) no preset of ``vbn`` and the amplifier
tried settles sooner than 29.5 ns. In the window the feedback error falls
from -79 ps at 23 ns to -1.4 ps at 30 ns, and the top-die duty from 57 % to
50 %. The measured parts of the forward-line sweep and the window now start
at 30 ns, against 40 ns before; the correctors, their filters and hold
timers, and the idle timers are preset, and the controller starts tracking
at the end of the supply ramp (2.35 ns), its state deposited through the
co-simulation wrapper. Open: a bias loop that settles within 15 ns under its
full load.

31. tx stack did not fit the keeper-only clock at slow
======================================================

With the B end on its keeper alone the A end swings about 0.6 V at typ and
up to 0.8 V at slow. With the cascode bias 0.15 V below vcc, an A end 0.8 V
down puts the output cascode 0.63 V into forward bias (0.35 to 0.39 V already
at the 0.53 to 0.56 V drop simulated; channel bench's stress print on a
300 ohm channel, slow, schematic). The pair's bases now sit 0.3 V below the
input followers, the cascode bias 0.5 V below vcc, and each tail is a
resistor switched at ground by an NMOS, because a transistor tail on ``vbn``
under the lowered pair saturates at fast. The worst base-collector forward
bias is now 0.30 V at slow (0.29 V at the cascode with the A end 0.8 V
down), and VCE is at most 1.41 V at any corner (same print, three corners).
The tail current now follows vcc through two VBE: about 0.2 % a millivolt,
not yet measured as ripple at the A end.

32. Threshold at the running mean while armed
=============================================

The first ``bterm`` held the converter's threshold at the running clock's
mean, about 0.3 V below vcc, while armed. With the termination in, a pulse
steps the B end only 0.15 to 0.26 V down, so ``clk_top`` never rose, no
pulse qualified and no echo fired (channel sizing deck, typ). While armed
the threshold now sits 75 mV below vcc, and the B end's own mean follows only
while disarmed.

33. Sizing deck ran with the termination in
===========================================

The channel sizing decks start from an operating point with ``tx`` off, where
the top die has idled and is armed, so the first sizing timed the step with
the B-end termination in (0.47 pF for 100 ps at typ against 0.14 pF keeper
only). Starting with ``tx`` sinking instead finds no operating point: the
chain alone converges only from node sets of the off state, and the whole
deck then fails with the converter's mean threshold on its own input. The
sizing and mirror decks now send a pulse first, as calibration does, whose
echo disarms the top die; the step follows at 7.5 ns. With a 3 ns pulse and
the step at 6.2 ns the echo at slow was still under way at the step, and the
sizing grid was not monotonic (channel bench, slow).

34. Mirror too slow at its shortest code with the keeper-only B end
===================================================================

Without the B-end pull-up the drivers, pads and top die alone give 81 ps at
slow (channel sizing grid at 5 fF a side), and the mirror's base capacitor,
first cell, trunk and 20 um switches put its shortest code at 135.7 ps at
typ and 126 ps at slow, against 100 ps; an 80 um termination switch on the B
end added about 40 fF more. The mirror's base capacitor is gone, its trunk
estimate follows the smaller bank (12 fF), its coarse cells are 0.18 pF on
4 um switches and its trim 7 to 108 fF, and the termination switch is 24 um
with 50 ohm of rsil: 98.0 ps at slow, 327.9 ps at the longest code at fast
(mirror code delays, schematic).

35. Corrector decks without an operating point
==============================================

With the converter's threshold on the B end's own mean, a still, balanced
clock leaves the converter exactly at its threshold, and the corrector
bench's top-die deck found no operating point (loop bench, typ, 300 ps); its
path seed on the keeper's 8 kohm alone failed too. The decks now hold the
threshold at the running mean for the operating point, and the path seed
ends on 2 kohm.

36. Mirror switches shorten the copy's clock delay
==================================================

At the mirror code that the echo calibration picks, the copy's 2.0 GHz
clock delay falls short of the channel's by 4.1 ps on the 100 ps channel and
by 31.0 ps on the 300 ps channel (mirror bench's die-to-die cases, nominal
row, typ, commit e242658, schematic): 122.0 ps through the copy against
152.9 ps through the channel at the converter input, with equal swings.
The shortfall appears as soon as coarse cells are on. Each coarse cell of
0.18 pF sits behind a 4 um switch of about 150 ohm, 27 ps, which the long
pulse and its echo see whole but the 2.0 GHz clock only in part. Wider
switches shorten that time but add their drain capacitance to every off
cell, and the shortest code at slow has 3.5 ps left to its 100 ps row
(design failure 34). Open: a mirror whose switched cells look like the
channel's capacitance at 2.0 GHz as well as on a pulse.

37. Wide converter devices without fingers
==========================================

A single 90 um finger of the kit's ``sg13_lv_pmos`` carries 3.5 mA at slow
against 12.5 mA as 45 fingers, so the converter's clock buffer (single
fingers of 20 and 72 um) gave 100 to 200 ps edges at slow and swallowed
2.0 GHz pulses (converter unit deck, slow, schematic). ``conv_inv`` takes a
finger count, and every wide device uses fingers of 5 um or less.

38. Converter level-shift sink saturated
========================================

The level shift's npn sink sat at the comparator input, which swings 0.79 to
0.96 V at slow against ``vbn`` at 0.95 V; it saturated, roughly halved the
comparator's drive, and ``cmp`` followed the input as a sine (converter unit
deck, slow). The sinks now sit on the follower emitters, and a compensated
rsil divider sets the comparator's input.

39. Long rsil on the converter's slewed node
============================================

A 15 kohm rsil pull-up on the trimmed node added tens of fF of substrate
capacitance, and at slow the trim became a step (converter unit deck, slow).
The fixed offset is a small PMOS instead.

40. Corrector amplifier starved at fast
=======================================

The integrator's 0.5/2 um PMOS mirror needed 0.97 V of gate drive at fast,
which left its input pair in triode, so ``dcc`` drifted against the error
(converter unit deck, fast). The mirror is now 8/1 um.

41. Corrector null below 50 %
=============================

The integrator now averages ``out`` itself against half of ``vdd`` from a
matched divider, so no sense inverter biases its null. Its filter resistor
carries the whole clock swing, and rsil's body effect lifts the average 6 to
8 mV above the mean of ``out``, so every case settles at 49.3 to 49.9 %
(top-die bench deck, 1.0 and 2.0 GHz, 100 and 300 ps, three corners).
Open: within the 50 +/- 1 % asked for, but biased low.

42. Idle detector starved by the keeper-only B end
==================================================

Without the permanent pull-up the running clock holds the B end 0.3 V below
vcc, and the busy comparator's 0.3/6 um pair, on 2 uA, took 15 to 18 ns to
leave busy, so ``arm`` never rose in the top-die bench's idle at typ. The
pair is now 0.5/1 um on a 10 kohm tail, and the B end is filtered after its
follower, where the filter loads only an emitter.

43. Echo leak through the keeper
================================

Between echoes the echo side of ``echo_drv`` leaked 56 uA at typ and 155 uA
at slow, which through the keeper held the idle B end up to 47 mV low, past
the busy threshold at slow (DC check, slow). A wider steering margin and a
doubled dump transistor bring it to 42 uA.

44. Termination out under the echo
==================================

``disarm`` emptied the idle timer as the echo fired, and a fast busy
comparator dropped ``arm`` within the pulse; either switched the B-end
termination out while the echo pulled the B end, which then fell about
1 V. The timer now empties only after about 8 ns of busy, and ``disarm`` is a
1 ns pulse after the one-shot ends: lowest B end 2.04 V at typ (top-die
bench, stop-high cases).

45. Busy threshold against vcc
==============================

Busy compared the B end with vcc less 52 to 65 mV, while the converter's
base currents sag the idle B end through the keeper (19 mV at slow), so at
slow busy released 15 to 19 ns late and ``arm`` came about 44 ns after the
idle (top-die bench, slow). The B end is now compared with a replica of its
own idle level: keeper copies carrying a copy of those base currents.
Idle to arm is 29.2 ns at typ, 23.4 ns at fast and 34 ns at slow (same
bench). The replica chain costs about 0.15 mA of the block's 0.35 mA,
against 0.1 mA budgeted. Open: the budget.

46. Idle timer spread and arm dropping within the echo
======================================================

The timer's RC spreads 2.6 times from fast to slow, and its VBE trip point
brought that only to about 1.8 times (18 ns at fast, over 40 ns at slow).
It now charges toward 0.67 vdd, near which the fast corner's trip sits, for
about 1.5 times. A first version of that divider discharged while the B end
was busy, so ``arm`` fell within the echo and the B end fell to 1.33 V with
``xqa``'s base-collector junction 0.76 V forward; both ends of the divider
now open while the B end is busy.

47. Floating stack nodes in the echo logic
==========================================

Series-stack nodes of ``echo_drv``'s NOR and AOI cells, left floating with
both devices off, took the gate swing and sat 0.17 V past the rail for tens
of ns (|VDS| 1.38 V at typ, 1.46 V at fast); latch nodes held by a single
0.5 um device were pushed 0.09 to 0.13 V past the rails. 40 fF on the stack
nodes and 20 fF on the latch nodes bring every device of ``echo_drv`` and
``idle_det`` to 1.317 V or less at every corner (top-die bench).

48. Top-die bench without an operating point
============================================

Direct Newton solves of the top-die bench's deck overflowed an HBT's
self-heating, and small netlist changes flipped whether an operating point
was found at all. The bench goes straight to gmin stepping and shunts every
node with 1 Tohm, as the bias, divider and detector benches do.

49. Threshold slow to start in the loop decks
=============================================

Presetting the converter's threshold at the running mean stopped the loop's
line deck at its first time point: with ``uic`` the supplies start at zero,
and 2.2 V on that node forward-biased its switches' wells. Without the
preset the threshold charged from zero at about 70 mV/ns, because the
filter switch's gate came from a level shift on ``vbn``, which settles only
after about 30 ns, and ``fb`` did not toggle within the 43.5 ns deck (line
deck, typ, 300 ps). The shared levels of ``bterm`` now come from a divider
of vcc and the filter switch is 16 um, so the threshold follows the B end
within a few nanoseconds of the supply ramp.

50. Self-heating NaN in the idle detector's reference
=====================================================

The loop's settling deck on the 300 ps channel stopped at 171.5 ns with
"timestep too small" after the temperature of ``idle_det``'s starved VBE
diode went NaN (loop bench, typ). A 0.15 pF capacitor on that reference let
that deck run to its end, but with the later idle detector the 100 ps
settling deck of a CI run stopped the same way at 76.5 ns. The diode, which
dissipates a few microwatts, now runs with the kit's self-heating off
(``selft=0``), with which the CI deck runs past that point; a simulation
choice, listed on ``signoff/pending`` as ``idle_selft``.

51. Too few judged updates when the fit misses the near way
===========================================================

On the 100 ps channel the fit put the lock two fine steps short of where
the loop held, so the settling run started three steps off instead of five:
the first update's votes came before the bias settled, and only one later
update saw an error beyond the detector's offset plus one step, against two
required (loop bench, typ, 100 ps; the window was in lock at 8.65 ps of skew
and 49.89 % duty). The run now starts six steps off, still eleven updates,
which leaves two judged updates for a fit two steps short and reaches the
lock within eight updates for a fit two steps long.

52. A long node-set line leaves ngspice without its models
==========================================================

In CI the copy corrector's deck on the 100 ps channel at typ stopped with
"Unable to find definition of model xbias.xrfeed:rmod_rsil", after warnings
that nodes of the bias block did not exist; the same message about
``xtop.xrterm:rmod_rsil`` stopped the fast 100 ps and slow 300 ps loop rows of
earlier CI runs. The deck's ``.nodeset`` line had grown to 11,347 characters
with the new echo driver's nodes, and ngspice then set up none of the kit's
subcircuit-local models. The same deck with the line split into lines of 40
entries runs to its end (scratch run of the CI deck). Every bench now writes
its ``.nodeset`` and ``.ic`` statements 40 entries a line.

53. A step across a tap read as off the update cadence
======================================================

In CI the 300 ps settling run at typ was not judged: "the code moves off the
controller's update cadence". Where a step changes a multiplexer's tap the
controller moves the tap first and the weight one controller cycle later, so
that move lands a cycle after the others (settling deck of that CI run: one
move of 4.16 ps at cycle 26 of a cadence of five). The judgement now allows a
move one cycle late only where it changes a tap, and reads each update one
cycle after its end.

54. Self-heating NaN in the idle detector's level shift
=======================================================

With its VBE diode's self-heating off (design failure 50), the 100 ps
settling deck of the CI run of commit 21abad2 at typ stopped at 408 ns with
"timestep too small" at ``idle_det``'s level-shift diode ``xqdr``, the
temperature node again the first to fail, and the slow loop rows of that
CI run stopped in the operating point of the calibration's top-die seed
deck with ``xrtop.xidle.xqer``'s temperature NaN. Every npn13G2 of
``idle_det`` (0.1 mA or less, about 0.17 mW at most, under 2 K of rise at the
kit's 11 K/mW) now runs with the kit's self-heating off; with that the slow
seed deck of the CI run converges in 6 s. A simulation choice, listed on
``signoff/pending`` as ``idle_selft``.

55. Settling run one update short
=================================

Reading each update one cycle after its end (design failure 53) needs one
controller cycle more than the settling deck runs, which stops two cycles
after the eleventh update's end: the 300 ps settling run of the CI run of
commit 21abad2 at typ ended after 10 of 11 updates and was not judged; its
57 controller cycles after ``tx_rep`` started held moves at every fifth
from the fifth, so the eleventh update's reading needed a 58th. The unit
tests' synthetic runs are longer than the deck and did not show it. The
updates' phase against the start of tracking is the controller's, so the
deck now runs one whole update more, enough at any phase, for about 40 ns
more of settling run.

56. The idle detector armed at power-up with the clock running
==============================================================

In the loop's window deck of the CI run of commit 21abad2 (typ, 300 ps;
both dies from a supply ramp, the clock on the B end from 4 ns) ``arm`` rose
in both top dies within 8 ns of the ramp, put the B-end terminations in and
held each converter's threshold at its armed level; ``clk_top`` first
toggled at 23 ns, its echo fired into its running clock at 28 ns and
``clk_top`` ran at 90.8 % duty in the window (scratch run of that deck with
more vectors). Three of ``idle_det``'s levels came up slower than its timer
(an ``idle_det`` deck with a supply ramp, typ): the VBE reference, a starved
diode on 0.15 pF, took 24 ns; the replica of the idle B end, four keeper
copies on 0.15 pF, about 40 ns; and the busy threshold ``lt``, slewed up
from zero by its 0.5/1 um taps, over 50 ns. With the timer reading an idle
B end until then, the die armed at 6 to 9 ns. The reference and the replica
now sit on 20 fF, and an NMOS from ``vdd`` with its gate on ``er2`` lifts
``lt`` to a threshold voltage under its level within a nanosecond and is
off once ``lt`` has settled. The same deck with a B end idle from the ramp
arms at 27 to 30 ns at typ, about 28 ns at slow and 21 to 24 ns at fast;
with a 150 mV clock on it from 4 ns, ``busy`` rises at 12 to 21 ns and
``arm`` stays low to 60 ns at the three corners. The window deck of that CI
run with the new detector no longer arms either die.

57. Armed busy comparator on its trip point at slow
===================================================

With the catch of design failure 56 the channel sizing deck's top die alone
found no operating point at slow. In the operating point that converged
without the catch, the armed B end sat 9 mV below ``vcc``, held there by the
echo side's leak through the termination, 1.5 mV above the replica, and
``lt`` only 9 mV under the B end's shifted level: ``cmp`` stood at 0.734 V
against ``xi1``'s trip near 0.75 V. The armed tap now sits 30 mV under the
replica's shifted level and the unarmed 80 mV, as before: ``cmp`` then
stands at 0.798 V, and the deck converges with the catch.

58. A top die solved alone has a second operating point
=======================================================

The seed decks that solve a top die alone for the benches' node sets left
its B end on the keeper. A supply ramp of that deck at slow settled with the
B end at 1.12 V: the echo side's leak, tens of microamps, is more than the
keeper supplies, so ``xqa`` saturates, the B end reads busy and the die
never arms. The armed operating point, with the termination holding the B
end near ``vcc``, also stands, and near the other the solver failed (the
calibration seed of both slow loop rows in the CI run of commit 21abad2,
again at slow with design failure 57's first change). In a product the B end
always has the channel and the A end's termination as its DC path. The top
die alone now carries that path, 300 ohm to ``vcc``, and node sets of the
armed state; the slow seed deck that failed then converges (scratch run).

59. Threshold charged from zero through the filter switch
=========================================================

With design failure 56 repaired, the window deck's converter thresholds
still charged from zero through the filter switch for 20 ns (0.08 V/ns) and
the converters toggled from 25 ns. The threshold's 0.7 pF now goes to
``vcc``, to which every level of the B end is tied, so the threshold rides
up with the supply ramp and moves only the last 0.1 to 0.3 V through the
filter: the converters toggle from 18 ns, and the window's duty is 50.8 to
55.2 % from 30 ns (the same scratch deck, typ, 300 ps).

60. Line bench without an operating point after the tx change
=============================================================

The line bench loads the interpolator with two ``tx``. With their tails
switched at ground (design failure 31) and ``en`` low, each tail node
floated, and the typ and slow line runs of the CI run of commit 21abad2
stopped at their operating point with the self-heating of the reference
buffer's ``xq1`` NaN. The loads now run with ``en`` high, their state
while the interpolator drives them, and the deck starts from node sets of
the line alone and the loads alone on its output; the low band steps at
most 10 ps, since at 20 ps the slow run stopped as a tap's tail turned on.
Both bands then run at the three corners (line bench, direct runs).

61. Echo held off by a clock that restarts at once
==================================================

In the top-die bench's long cases the clock restarts a quarter period after
the 2 ns pulse. With the termination in, that clock holds the B end about
0.1 V under ``vcc``, below the armed threshold, so ``clk_top`` stays high but
for runts, no falling edge reaches the fire latch, and the echo fires 16 ns
late, inside the running clock, once the termination is out (top-die bench,
typ, 2.0 GHz, 300 ps; the same with ``idle_det`` as at commit d3656a3). The
controller leaves a controller cycle between the pulse and the clock, and the
cases with 4 ns of quiet fire on time. Open: listed as ``echo_restart`` on
``signoff/pending``.

62. bterm's level shift over VCE as it turns on
===============================================

As a level shift of ``bterm`` turns on, its switch pulls the emitter down
from ``vdd`` before the collector current has pulled ``g`` down from
``vcc``: VCE reached 1.694 V at fast against 1.6 V (top-die bench, fast,
2.0 GHz, 300 ps, reference stopped high for 30 ns, echo window). 40 fF from
``g`` to the emitter makes ``g`` follow: 1.565 V in the same case, with the
echo, arming and duty figures unchanged.

63. Decks side by side read an empty .spiceinit
===============================================

After design failure 52 the same message came back: the corrector's base
seed deck of a direct loop run at typ on the 300 ps channel stopped with
"Unable to find definition of model xrefbuf.xrt:rmod_rsil", and its lines
are at most 3,600 characters; run again alone, in the same folder, the deck
ran clean twice. The corrector bench runs its searches side by side in one
folder, and every run rewrote the folder's ``.spiceinit`` in place, so for
a moment the file was empty; an ngspice that read it then loaded none of
the kit's OSDI models, ``rsil``'s among them. The file is now replaced whole,
and only when its content differs. Design failure 52's split of long
statements stays; that the long line, not this race, made its failure was
not shown.

64. Self-heating NaN in the echo driver's tail
==============================================

The 300 ps settling deck at typ stopped with "timestep too small" at the
copy's ``echo_drv`` tail ``xqt``, once at 34 ns and once at 268.5 ns, and
the slow 100 ps deck at 169 ns (direct runs of the loop bench on this
change's netlists before the repair), the temperature
again the first value to fail; in the CI run of commit 21abad2 the same deck
had run through. With the kit's self-heating off on ``xqt`` alone, or on the
steered pair and its tail, the deck of the second run passed that point
(scratch runs of that deck). The pair and tail now run with it off, a
simulation choice listed on ``signoff/pending`` as ``echo_selft``.

65. The 300 ps settling deck still stops on a self-heating NaN
==============================================================

With design failure 64's repair the 300 ps settling deck at typ of a
direct run of the loop bench stopped at 259.5 ns with "timestep too small"
at the copy converter's level-shift sink ``xqsn``, within 10 ns of where the
run before had stopped at the echo tail. As in design failures 27, 50, 54
and 64, the stop moves from device to device as each is taken out, so
self-heating is where it shows, not its cause, which is not found. The same
deck from the CI run of commit 7ebc59b stopped at the same time point when
run again as it was, and again with ``itl4=100``; it ran its whole 498.5 ns
with a 5 ps time-step limit in place of 10 ps (1074 CPU seconds), with
``method=gear`` (1127 s), with ``trtol`` 1 in place of 7 (1391 s) and with
``reltol`` 2e-4 (1455 s) (scratch runs of that deck, one change each). The
settling deck now runs at 5 ps, as the line and window decks do; a direct
run of the loop bench at typ on the 300 ps channel then ran the settling
deck whole. The NaN's cause stays unknown, so the same kind of stop may come
back at another time point.

66. Corrector decks start armed at slow
=======================================

In the CI run of commit 212072b both slow loop rows stopped in the corrector
bisection: "the top corrector has no level that gives 50 % duty", with
``clk_top`` rising 6 to 8 times in decks of 17 to 26 ns. The corrector decks
hold the idle timer empty through their operating point (``.ic``), as on a
running channel, but a standalone operating point ignores ``.ic``, so the die
seed of design failure 58 solved the armed state, and its node sets led the
deck's operating point there at slow. The die seed now holds the timer at
zero with a source and starts from node sets of the unarmed state
(``link.running_start``). With that alone the slow 300 ps corrector bench
still found no level, for the cause in design failure 67; with both repairs
it settled the top corrector at 0.628 V and the copy's at 0.656 V
(``benches/corrector.py`` at slow, 300 ps, mirror code 64, schematic).

67. An unarmed echo driver could fire
=====================================

``echo_drv``'s primed latch cleared only on firing, so an operating point or a
power-up that left primed, ready and seen set fired an echo on the first
falling ``clk_top`` with ``arm`` low. In the slow 300 ps corrector deck the
operating point did so: once ``clk_top`` toggled, the echo fired at 18 ns,
pulled the B end from 1.93-2.12 V down to 1.21-1.34 V for 2 ns, and the
converter stopped (scratch run of that deck with the latches recorded). In
the settling deck the copy die's primed and ready latches also came up set
during the supply ramp with ``arm`` low. primed now clears while ``arm`` is
low (a three-input NOR), and ready and seen clear with it. While armed the
spent latch holds either state, and the channel's operating point then
found it set as often as clear, so no echo fired and the B end stayed
terminated (channel sizing at slow: 171.7 ps of step delay on 0.5 pF
against 357.8 ps before the change): the decks that start armed now set a
fresh arming in their ``.ic`` (spent clear, primed set), as the calibration
decks did already, which gives 357.7 ps (scratch runs of the sizing deck).

68. The flop load left out the latch switches
=============================================

The converter's stand-in for the 64 flops' clock pins held only their two
clock inverters, so the second inverter's output carried the inverters'
Miller charge with no load of its own and overshot the rail: ``xmgn`` reached
1.337 V of VDS at fast against 1.32 V (top-die bench, fast, 2.0 GHz, 300 ps,
reference stopped high for 30 ns). Each ``sg13g2_dfrbp_1`` also drives the
gates of its latch switches from both clock phases (N4, N10, P6 and P9 from
the first, N5, N9, P4 and P11 from the second); with those gates in the
stand-in the worst VDS is 1.317 V in the same case, duty 49.59 % against
49.78 % (schematic).

69. The settling run tracked while the bias still rang
======================================================

``loop.copy_drift_ps`` read 87 to 122 ps against one fine step. A recorded
run of the typ 300 ps settling deck's first 60 ns showed why: the bias
comes up with the supply ramp, ``vbn`` overshoots to 1.117 V at 10 ns and
settles to 1.046 V by 28 ns, and the copy path's delay follows it, 2590 ps
at 6 ns, 2531 ps at 16 ns, 2544 ps from 28 ns on within 1 ps; the B end's
threshold stayed within 6 mV of the B end's mean throughout (scratch run,
schematic). The controller, released 0.35 ns after the ramp, took the first
update's votes in that time, so that update could not be judged either.

First fix tried and dropped: releasing the controller's reset at 30 ns.
The copy die then sat 30 ns with no clock, its idle detector armed (arm at
1.2 V by 28 ns), its B end stayed terminated until about 51 ns, and the
copy path's delay jumped 34 ps when the termination let go; the direct
typ runs read ``copy_drift_ps`` 212 ps (300 ps channel) and 201 ps
(100 ps channel), worse than before.

Fix: the copy path runs from the start as before, so its idle detector
never arms, and the controller's first blank after reset lasts
``FIRST_BLANK`` = 4 controller cycles (bench preset ``PRESET_FIRST_BLANK``
deposited with the tracking state), the cycles that end past 30 ns, as on
a product whose bias has long been up when tracking starts. The first
update and the drift window (40 ns before it) follow it.

70. The window judged duty while the top die's corrector still recovered
========================================================================

The typ 300 ps window read 54.4 % duty and 21.8 ps of skew in lock (direct
run of the loop bench, schematic), where the corrector decks had settled
the top die within 1 %. The window's ``clk_top``, read a cycle in four from
its waveform, ran 60.2 % at 22 ns, 55.1 % at 30 ns, 52.0 % at 34 ns and
51.0 % at 38 ns: both dies start from the supply ramp, and until the base
die's bias settles (about 30 ns) the forward line's clock pulls the top
die's duty off; its corrector then returns with a time constant of about
6 ns. The window measured its lock from 30 ns over the five cycles before
the code step, inside that return. The specification's duty is the one
after the corrector settles, so the window now judges lock from 45 ns,
15 ns later (``WINDOW_START_S``); the window deck is 15 ns longer.

Judged from 45 ns, the same cell reads 50.7 % duty and 29.1 ps of skew
(direct run of the loop bench, schematic): ``fb`` sits within 0.6 ps of
``clk_base`` and ``clk_top`` 23 ps from it, the copy path's shortfall of
design failure 36, which the reading at 30 ns had partly hidden.

71. The bias block's cascode PMOS sees 1.365 V from gate to well at fast
=========================================================================

The device-stress walker now counts sg13_lv gate to bulk, and a PMOS whose
well sits on ``vcml`` counts its gate against that well. At fast the bias
block's cascode PMOS ``xmpc``, gate on ``vdd`` and well on ``vcml``, sees
2.625 V less 1.26 V, 1.365 V against 1.32 V (bias bench, direct run,
schematic). The earlier walkers read gate to source and drain to source
only, so the figure was never printed. The same count puts the detector's
CMOS nodes, which overshoot ``vdd`` by up to 78 mV at fast, at 1.336 to
1.340 V.

Fix: not made yet. The cascode's gate wants a level that tracks ``vcml``
(for example ``vcml`` less a fixed drop) rather than ``vdd``; both stand on
``signoff/pending`` (``stress_bias_vgb``, ``stress_pd``).

72. The model absorbed a different phase step from the transistors
===================================================================

The loop bench's agreement started the model from the settling run's codes
on the run's own line fit and copy-path delay. The fit places the lock up to
two fine steps from where the transistors hold it (typ 300 ps: 179.4 against
181.3), so the model walked six steps while the transistors walked four, and
agreement read 47.4 % at typ 300 ps and 28.2 % at slow 300 ps (CI run of
084b988, schematic). The model's positions were also read from the
sequencer's register, a controller cycle ahead of the codes that reach the
line, while the transistor run reads them back from the line's delay, so
every model update came 8 ns early.

Fix: the model's copy delay is shifted by the transistor run's held error
less the fit's error at the same held positions (``loop.agree_shift_ps``,
between −6.8 and +18.4 ps), so both absorb the same phase step, and the
model's position is read from the line's codes. On the six settling runs of
the CI run of 370f596, replayed on the model alone, the model's positions
equal the transistors' update for update in five cells and agreement is 0.0
to 4.2 %; at fast 100 ps the two part in the final dither and it reads
17.2 %. The shift is the fit's static error and is printed, not hidden: the
model bench's own lock and relock figures do not use it.

In the CI run of 8e403ba agreement was met in all six cells, the fast 100 ps
cell included (only the run's failing items were kept).

73. KLU refused the node sets of the line, mirror and corrector decks
=====================================================================

With ``.option klu`` the line sweep's low-band deck at fast stopped before
its first point ("KLU mode cannot create a new element" for a ``.nodeset``),
which is why the calibration and corrector decks had stayed on Sparse.
Searching the deck's node sets one half at a time found the bias block's
divider nodes ``xbias.d1`` to ``xbias.d4``, which only rsil (r3_cmc) joins,
and the base corrector deck's ``clkc``, which only voltage sources join:
neither has a diagonal entry, which Sparse adds for a node set and KLU
cannot. Fix: ``weir/ngspice.run`` drops the node sets of such nodes from
any KLU deck (``weir/deck.klu_node_sets``), and the line, mirror, corrector
and calibration decks run on KLU. The model bench at fast gave every table
within 0.001 ps of Sparse's (direct runs, schematic).

In the CI run of 7377045 the copy's confirming corrector deck at typ on the
300 ps channel, with those node sets dropped, found no operating point
(timestep too small at the bias block's ``xq1``), so that loop cell gave no
figure. The three corrector decks are back on Sparse with every node set;
the line, mirror and calibration decks stay on KLU.

74. The loop's window waited 45 ns for its bias and temperatures
================================================================

The window deck started both dies from the supply ramp and judged only its
last 10.5 ns of 55.5, because vbn settles under the base die's load in about
30 ns (failure 30) and the top die's corrector then needs 15 ns more
(failure 70). A deck-side start was built in steps. Thermal nodes preset by
``.ic`` were ignored under ``uic`` and warmed with a time constant of about
13 ns, so they are pulled by gated B-sources instead. Pulling vbn and the
amplifier's output alone left the mirror gate 80 mV off, so every net of
each die's bias block is pulled. Duty correctors set by bisection left
``clk_base`` 3 ps late, so they start where the line deck and the top die's
confirming deck end. Every level comes from a deck the bench runs at that
corner (the bias operating point, the line deck's end and a 30 ns top-die
bias deck), and the pulls let go at 3.5 ns. The window now starts at 12 ns.
At fast on the 300 ps channel its figures moved by at most 0.3 ps and
0.01 % and its CPU fell from 875 to 298 s. At typ the divider count, taken
from 10 ns, then saw one ``clk_ctl`` edge, so the window counts from 4.5 ns
(direct runs of the loop bench, schematic).

75. A dummy pair per multiplexer input still left the tap load select-dependent
=================================================================================

Failure 3 is fixed in the tap multiplexer by a dummy pair beside each input
pair, a copy of it with its collectors on ``vcc``: the select turns on one
tail or the other, so a tap always sees one pair on and one off. The first
version still moved the tap's cell by -0.30, +0.64 and -0.91 ps between
selected and deselected at typ, fast and slow, against -1.80, +0.76 and
-4.09 ps before (scratch deck of a cell driving one multiplexer input and the
next cell, schematic). Each output device's base-collector capacitance
carries the multiplexer output onto its tap, as Miller gain when selected and
as crosstalk from the selected tap when not. Cross-wired junctions of the same
size beside each output device cancel it, which leaves 0.01 ps or less at
every corner.

76. Interpolator tails with self-heating on found no operating point
====================================================================

With ``selft=0`` removed from the 62 unit tails (failure 2), an off tail's
emitter floated on leakage and the line-alone operating point failed at typ
(gmin and source stepping both failed). A long, always-on NMOS keeper beside
each emitter switch (w=0.15u l=12u) now holds the off emitter about 0.2 V above
the unit resistor with under 1 % of a unit's current. Keepers of 24 um
converged without node sets, but with the benches' node sets of the tail
emitters at 0.6 V the line bench's operating point failed at typ, because the
off emitter then sits near 0.41 V, so the keepers are 12 um. The weight range
is about 1.4 % smaller at slow (interpolator deck, and line bench at slow,
schematic).

77. The delay cell's trim capacitors loaded the cell when switched off
======================================================================

The two-bit speed trim first put switched capacitors on all four stages, and
its off capacitors still loaded the cell: code 0 at slow rose from 104 ps with
bare stages to about 133 ps, outside the 125 ps limit. Three causes were found
in scratch runs of a three-cell chain at slow, high band, code 0. A floating
off plate settled near gnd and its switch clamped it on every falling edge
(131.3 against 125.1 ps with a hold). A hold PMOS of l=10u loaded the plate
with its channel charge (148.1 ps), and l=0.13u cut the inner swing to 0.303 V.
A low-band trim plate behind a band switch in series loaded both plates through
the wide off switch (121.4 against 108.2 ps). The trim now sits on stages 1 and
3 only, each plate with one small switch driven by a local (band AND speed)
gate, and an off plate is held near ``vdd`` by a w=0.15u l=0.5u PMOS: code 0
at slow is 114.2 ps with a multiplexer input as the load.

78. The speed pick assumed 1.2 a code
=====================================

The search picked the slowest code whose delay, taken as the slowest trim's
over 1.2 a code, fits a quarter period. The cell's codes add capacitors rather
than multiply them, and its ratios vary with the corner (code 2 over code 3 is
0.81 at fast and 0.92 at slow), so at slow in the low band, 2.95 taps a period
at code 3, the pick was code 1, whose 266.7 ps is over a quarter period. The
pick now uses the cell's largest measured ratio of each code to code 3 (0.668,
0.787 and 0.920), thresholds of 124, 115 and 98 fine steps, in
``weir/trim.py`` and the sequencer alike (logic bench, ``search_picks_speed``).

With the trimmed cells and the keepers of failure 76, the line bench's
line-alone operating point failed at typ from its node sets of the tail
emitters at 0.6 V, and converged with either the old cell or the old
multiplexer. It now runs without node sets.

79. The line bench read the line before its temperatures settled
================================================================

From the operating point, where one device of every pair carries the whole
tail and the other none, the line's delay settles with the devices'
temperatures: the kit's thermal time constant of a one-emitter npn13G2 is
about 4.7 ns (rth times cth), and a cell at code 3 went from about 148 to
126 ps over 20 ns at typ (a 20 ns run of the line bench's taps deck,
schematic). With the trimmed cells the 5 ns taps probe found tap 8 still below
zero and stopped the bench, and each fine-step run read its first positions
while they still moved: up to 11 ps between two runs at the same position and
a step of -1.1 ps in the high band at typ. The probe, the controller's walk
and each fine-step run's lead state now wait 20 ns.

80. Slower CMOS edges in the detector widened its offset at slow
================================================================

The detector's CMOS nodes overshoot ``vdd`` at fast by up to 78 mV (1.336 to
1.340 V against 1.32 V). Gate resistors on the input and split inverters, a
wider b-side PMOS, a weaker second-sample inverter and an RC clock delay
brought the worst node to 1.318 V at fast (detector bench, nominal and two
mismatch samples). Over 30 mismatch samples the offset at typ, where the row
is judged, stayed within its limit (-5.03 to +5.61 ps, mean and 3 sigma,
against -4.75 to +4.62 ps before), but at slow it reached -6.95 to +7.54 ps
with 25 of the 30 samples giving an offset, one fast sample still saw
1.321 V, and the supply rose by about 0.25 mA at every corner. Along the way,
a wider input PMOS moved the offset by +2.2 ps at fast, and a single gate
resistor on the input inverter left ``early`` still switching at the read
time at slow. The change was not taken; the overshoot stays open.

81. The loop's line deck left a multiplexer select undriven
===========================================================

The loop bench's line deck ties each multiplexer's select to two nets, ``low``
and ``high``, and only ``low`` had a source. With the dummy pairs of failure
75 an undriven select leaves both tails of the input half on, and the
interpolator's output and the copy path stayed still: the bench stopped with
no feedback edge at typ on both channels (direct runs of the loop bench,
schematic). ``high`` now ramps with ``vdd``.

82. The loop's model comparison asked for the reset trim's table
================================================================

The loop bench's model comparison deposits the settling run's tracking state
into the controller and then sets its code outputs, as the co-simulation
wrapper holds them. It set every code output but ``speed``, which the output
register only takes from the sequencer at the next ``clk_ctl`` edge. At that
first edge the driver read the reset trim, code 3, while the tracking file
holds only the held trim's fitted table, and the model stopped with no line
table for band 0 at speed 3: the case wrote no report and ``loop.agree_pct``
was not printed (direct runs of the loop bench at typ on both channels,
schematic). The case now sets ``speed`` with the other outputs; a settling
case run alone on a made-up fit then completes (scratch run, model only).

83. The model bench lacked the trim that the controller picked at slow
======================================================================

The model bench swept the line only at the trims that the line bench's taps
probe picks. At slow the controller on the model picked speed code 1 in the
high band where the probe gives 2.65 taps a period and code 0: the controller
reads a period as the distance between two refined crossings, and the
refinement reads the fine law, which at the slowest trim at slow is far from
even (the taps are about 155 degrees apart at 2.0 GHz). Its cases stopped on
the missing table and the bench printed no lock or relock time there (direct
run of the model bench, slow, schematic). The bench now sweeps the slowest
trim's tables first and picks from their coarse steps, adds the next slower
trim in the high band at 2.0 GHz, and a table that a case still asks for and
the file lacks is swept and every case run again. The
first try of the slowest trim's high-band table at short holds gave no output
rise at a mid code at slow, so that table is the band's own walk, at long
holds; past the first state with no edge at the end of the line the clock is
taken as dead, since a lone weak tap 8 still showed an edge after the state
between taps 7 and 8 showed none.

84. With the trimmed line, CI ran over its time-outs
====================================================

The speed trim adds forty switches and holds to each delay cell, whose
plates move with the signal; with the multiplexer's dummy pairs and the
interpolator's self-heating, a line deck costs about twice its time before
(a 25 ns taps deck took 141 s at typ, 105 s with the holds taken out; scratch
decks, schematic). The CI run that the last session handed over did not
finish in its 7200 s. This session cut the line bench from 66 to 41
CPU-minutes at typ (cell 2's fine steps on the main walk, cell 3's in one
deck a band, a low-band fine step held 1.5 periods) and the model bench from
38 to 22 at typ (the slowest trim's tables in place of the taps probes, the
high band's fine steps every other), and let the line, mirror, detector and
channel benches yield the cores to the loop and model cells. In a CI run of
that session's last commit (lost when the session was cut off) the loop cells at typ and slow then ran on whole cores in 48 to 52
CPU-minutes, but the loop cell at fast on the 100 ps channel ran over its 70
minutes in the window (its settling run 1993 s, 1427 s at typ), and the line
cell at fast over its 60, starved by the loop cells. Neither priority order
fits about 12 CPU-hours into eight cells at a time; the loop's settling run
at fast, the line bench at fast and the model bench's second pass for the
planted fault are where the next cut must come from (``ci_wall`` on the
pending list).

85. Fine steps at a multiplexer's tap change read late at short holds
=====================================================================

To cut the line bench's CPU, cells 2 and 3's fine steps went into one deck a
band, behind a 20 ns lead at the operating point's position, in place of cell
2's steps closing the controller's walk behind a lead of their own. The walk
from 62 to 124 then crosses position 93, where a multiplexer changes its tap,
inside the deck, and at the low band's 1.5-period hold the fall edge there
read 5.7 ps late: the step from 92 to 93 read 9.71 ps and the next -1.66 ps,
so ``step_min_lo`` failed (line bench, typ, schematic, a direct run on commit
67a873a). Before, position 93 was the second deck's lead, held 20 ns. A fine
state where a multiplexer changes its tap is now held 2.8 periods, as the
controller's walk holds its states; the two steps then read 4.96 and 3.04 ps
rising and 4.87 and 3.27 ps falling, and the smallest step 1.45 ps (steps
deck alone, low band, typ, schematic).

86. The fast loop cell on the 100 ps channel ran over its time-out in CI
========================================================================

In the CI run of commit 02e758d the loop cell at fast on the 100 ps channel
spent 3175 s of CPU in its stages before the window and ran over its
70-minute time-out in the window deck, so ``duty`` and ``model_agree`` read no
value there; the sixth loop cell waited about 28 minutes for a slot, and the
run took 101 minutes. A loop cell runs its stages one after another on one
core, while the last part of a CI run leaves most cores idle. The loop
bench now runs the detector offset search, the speed probe and the bias runs
beside the channel, calibration and correctors. The deck cache leaves a
parameter that no line reads, and comment lines, out of its key, so the
loop's speed probe is the line bench's kept probe (the loop cell's header
carries its channel as ``.param chan_ps``), and a run of a deck that another
cell is running waits for that run's result instead of simulating it again.
The line cells, which sign-off starts first, held their slots for 33
minutes in the next CI run (commit 47d3a0e) while the sixth loop cell waited:
each ran its probes, both bands' walks and both bands' fine-step decks. The
fine steps are now a bench of their own (``steps``, whose rows sign-off
starts after the loop and model cells), so a line cell holds its slot for
the probes and the walks alone, and the steps cells take the probes from the
deck cache. The model bench sweeps the line's slowest trim and then only the trims that
its cases ask for: at slow four tables in place of five, 1934 s of CPU in
place of 2318 s, with the same lock and relock times (direct run, slow,
schematic sweeps), and at typ two in place of three (CI run of 47d3a0e).

A first try also ran the window's deck beside the settling run, at the
position where the loop model held the code from the same start, for the
window to take from the deck cache where the settling run held the same
position. In the CI run of 47d3a0e the guess held in one of four cells that
reached it (typ, 100 ps); the other three ran a second window, and the
guessed decks added their load to the middle of the run. That run ended
SIGNOFF FAIL after 100 minutes: four loop cells ran over their 70 minutes,
the typ 300 ps cell after about 2600 s of CPU in its stages before the
window, because a CPU-second takes longer on the loaded machine (the line
bench took 3180, 3139 and 3921 s of CPU at typ, slow and fast in that run
against 2585, 2602 and 3247 s in the run of 02e758d). The guessed window is
gone, and a loop cell is given 85 minutes. The loop's speed probe there was
not the line bench's kept probe: the loop cell's netlist holds the kit's
flip-flop among its subcircuits where the line cell's does not, so the two
keys differ; the two channels' cells at a corner did share it.

