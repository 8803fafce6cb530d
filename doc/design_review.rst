===============================================================================
Design review record
===============================================================================

The plan was reviewed before design by reviewers who saw only the
specification and the plan, and again later on a second reading (R2 rows).
Table 1 keeps each failing case, its severity, the fix taken and the test or
run that covers it now. "Not yet covered" means that no bench in the project
exercises the case yet, and the case stands on ``signoff/pending``.

.. list-table:: Table 1. Findings and their coverage
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 300 ps RC channel delays a lone step by about 317 ps but the 2.0 GHz
       clock by about 178 ps, so a CML mirror matched to the step leaves
       ``clk_top`` 100 ps or more early.
     - high
     - The mirror is a replica of the channel network (``ch_rep``: same
       series rsil, switched cap_cmim), driven and terminated like the channel
       and ending in a copy of the top die.
     - The channel bench (``benches/channel.py``, run outside sign-off)
       prints the step and the 1.0 and 2.0 GHz clock delays at 100, 200 and
       300 ps, and the loop bench prints them for its own channel. Rows
       ``skew`` and ``duty`` run in the loop bench at 100 and 300 ps at every
       corner; they are met only where ``signoff/pending`` does not list
       them.
   * - 2
     - A fixed echo threshold in ``rx`` is not halfway through the echo, so it
       crosses late or never on a lossy 300 ps channel.
     - high
     - ``rx`` and ``x_rep`` are identical at identical A ends; the threshold
       follows the settled pedestal plus half the settled echo.
     - Calibration front-end bench and the transistor calibration trials
       (``benches/calibrate.py``), both run outside sign-off. The trials show
       a systematic error (design failure 12), so this is not yet covered.
   * - 3
     - The second pass through a CML mirror line had no defined edge.
     - high
     - Removed with finding 1: the replica is driven by an identical
       ``echo_drv``.
     - As finding 2.
   * - 4
     - The top-die flops were clocked during the coarse search; a coarse step
       left a runt and the armed echo fired on the clock's first edges.
     - high
     - The search runs on ``tx_rep`` alone; ``tx`` starts at fine tracking
       with one 2 ns pulse; ``echo_drv`` fires once after an idle.
     - Logic bench case on ``tx_en`` through the search (in sign-off). The
       top-die bench prints the narrowest pulse at ``clk_top`` on an armed
       start; it is not yet within 40 % (design failure 16).
   * - 5
     - Relock took 1.02 us of qualification on top of 1.1 us; a 20 MHz
       sample of ``clk_ctl`` can alias.
     - high
     - Four qualifying updates after loss of reference; the detector watches
       ``clk_ctl``/16 over three periods; correctors freeze.
     - Model bench relock runs, reference stopped high and low for 1 and
       100 us at 1.0 and 2.0 GHz: worst 0.99 us at typ and slow, 0.90 us at
       fast (CI run of 370f596, model on schematic sweeps). Logic bench cases
       ``loss_of_reference`` (codes unchanged through the gap, relock within
       2 us) and ``lor_no_false_alarm`` (``clk_ctl`` from 62.5 to 125 MHz
       against ``clk_aon`` at +/-100 ppm). The copy's corrector has no freeze
       yet (``review_r2_3`` on the pending list).
   * - 6
     - A 40 ns reference gap re-armed the top die and reset its corrector
       while ``lock`` stayed high.
     - high
     - One ``idle_det`` design in the top die and its copy freezes the
       corrector; the echo current is at most 0.3 of ``tx``.
     - Top-die bench, 60 ns gap and restart, outside sign-off: ``dcc`` drifts
       2 to 6 mV. The model bench's relock runs and the logic case
       ``loss_of_reference`` keep every code through the gap (CI run of
       370f596); the top die's restart through its missing-edge gate is not
       built (``threshold_hold`` on the pending list).
   * - 7
     - The coarse search could stop at a line end and lock there.
     - high
     - Only an early-to-late change with ``edge_ok`` counts, the whole band is
       scanned, the change farthest from both ends is kept, and a pinned code
       raises ``lol``.
     - Logic bench cases: ``early`` stuck at 0 and 1, crossings 5 ps from each
       end.
   * - 8
     - Switched-off HBT tails saw 2.0 to 2.33 V collector to emitter.
     - medium
     - Switched tails are cascoded, or their pairs driven through always-on
       emitter followers.
     - Every block bench prints its worst VCE in each state.
   * - 9
     - RC corner spread moved delays by x0.62 to x1.64, breaking the spans at
       fast and the mirror's short end at slow.
     - high
     - Cells sized at the fast corner; mirror range 55 to 480 ps at typ.
     - Rows ``span_hi``, ``span_lo`` and ``mirror_short`` at every corner.
   * - 10
     - The transistor loop run did not fit 30 minutes a corner.
     - medium
     - Two decks in one loop script, calibration then the loop from the
       calibrated code with presets; each prints its CPU time.
     - The loop bench, in sign-off, prints the CPU time of each deck
       (channel, calibration, corrector, detector offset, line fit, settling
       run, window); the README records CI's wall time. In the CI run of
       7501945 a typ cell took 28 to 29 minutes of CPU and the fast 300 ps
       cell 41 minutes.
   * - 11
     - A 27 mV echo was timed by the A-end pedestal, about 20 ps per mV; the
       search converged to 3/7 where the match is 3/28.
     - high
     - The echo fires on the trailing edge of a pulse qualified as active
       for over 1 ns, at one to two times the ``tx`` current.
     - Transistor calibration trials (``benches/calibrate.py``, outside
       sign-off) and the loop bench's calibration error, printed as
       ``loop.cal_error_ps``.
   * - 12
     - The whole transistor loop costs hours a corner.
     - high
     - The two-run substitute: a settling run on the fitted line with the
       copy path on transistors and the controller in ``d_cosim``, then a
       twenty-cycle transistor window.
     - The loop bench, in sign-off: at typ both runs complete on the 100
       and 300 ps channels (the settling run after design failure 27, with
       the detector's self-heating off). The loop row is not met: see
       ``lock_typ`` on ``signoff/pending`` and design failure 28.
   * - 13
     - At slow, 2.0 GHz, 300 ps the top die barely toggles, and settled duty
       sits high by a sense-path delay.
     - medium
     - Symmetric sense path (design failure 20); more swing or converter
       gain for slow is not built.
     - Corrector bench at typ (settled duty at the found level 50.3 to
       51.7 %). Slow is not yet covered: the converter does not toggle there
       (design failure 21).
   * - 14
     - A gap shorter than 20 ns put a runt on the top die's flops.
     - high
     - Missing-edge detector closing a clock gate, reopened after an edge
       count.
     - Not yet covered: the gate and its edge count are not built.
   * - 15
     - A check of detector decisions against the error in lock fails a
       correct loop with a detector offset.
     - high
     - The window starts in lock and steps the held fine code by four fine
       steps after five cycles (finding 29); every decision on a feedback edge
       that carries the step must ask for the other way. The settling run
       checks an update's direction only where the error before it exceeds the
       detector bench's offset plus one fine step (finding 25).
     - The loop bench's judgement (``loop.window_against_step``,
       ``loop.settle_wrong``, ``loop.settle_checked``), tested on synthetic
       clocks in the unit tests: the step traced in one to four periods, a
       detector that answers late, updates against the error, an offset that
       narrows the checked updates.
   * - 16
     - Two series-R codes leave 5 to 8 ps of shape error.
     - high
     - Four or more R codes spaced in clock delay.
     - Not yet covered (``review_r2_2`` on ``signoff/pending``).
   * - 17
     - The echo's timing slope was overstated tenfold.
     - medium
     - Receivers' relative offset zeroed before the search; the slope
       measured.
     - Calibration front-end bench, outside sign-off.
   * - 18
     - The substitute's runs cost more than the run they replace.
     - medium
     - Corrector levels by bisection on short decks; a settling run of a
       fixed count of updates; a twenty-cycle window.
     - The loop bench prints each run's CPU seconds (``loop.cpu_*_s``) and,
       for the line sweep, settling run and window, its rate in seconds a
       nanosecond; README gives the figures of the CI run. See finding 21.
   * - 19
     - The high-band cell runs slow of the plan, so the dither takes more of
       the skew.
     - medium
     - Size the high-band cell nearer the plan; bring the interpolator's end
       steps within 1.2 times the mean.
     - Not yet covered: the cell and interpolator are unchanged. The loop
       bench prints the largest fine step of its fit
       (``loop.fine_step_max_ps``) and adds it to ``loop.skew_ps``.
   * - 20
     - A B-end pull-up equal to the A end's leaves the converter 44 mV of
       clock on the 300 ps channel at 2.0 GHz, 3.6 ps a millivolt, so bias
       start-up, self-heating and the corrector level move the copy path by
       40 to 90 ps.
     - high
     - B-end termination switched in only while the echo is armed; the clock
       sees a keeper of at least 5 kohm.
     - The channel bench's rows of the project's own, ``b_swing`` and
       ``b_slope`` (2.0 GHz, 300 ps channel, keeper only): 175.2 mV and
       1.16 ps/mV at typ, 195.9 mV and 1.05 ps/mV at slow, 175.4 mV and
       1.15 ps/mV at fast (CI run of commit c98e891, schematic). The loop
       bench prints the copy path's drift over the 40 ns before the first
       update (``loop.copy_drift_ps``), a row of the project's own at typ
       against one fine step: 1.07 and 3.26 ps on the 100 and 300 ps
       channels in that run (0.38 and 1.86 ps at fast, 4.54 and 25.1 ps at
       slow, printed, not judged), after design failures 67 and 69.
   * - 21
     - A loop row took 72 minutes of CPU, mostly in start-up: the window
       spent 40 of its 50 ns and the line sweep 40 of 53 ns before the first
       measured edge, and the settling run tracked only from 80 ns.
     - high
     - Decks start their measured part from node sets within 15 ns; the
       settling run tracks within 20 ns; each run prints its CPU and rate;
       a row is budgeted at 50 minutes.
     - Partly: the settling run tracks from 2.35 ns, the controller's state
       deposited through the co-simulation wrapper, and its first votes come
       after 30 ns (design failure 69). The line sweep measures from 30 ns,
       because ``vbn`` cannot be set and the bias loop needs about 30 ns
       under the base die's load (design failure 30). The window measures
       from 12 ns: a start aid holds each die's bias nets and every
       transistor's temperature at levels measured at that corner until
       3.5 ns (design failures 70 and 74). In the CI run of c36cc44 the loop
       cells took 1995 and 2003 s of CPU at typ, 2893 and 2704 s at fast and
       2121 and 2123 s at slow (100 and 300 ps), each within the 50 minutes
       budgeted, and CI 67 minutes of wall time and 366 minutes of CPU.
       CPU seconds and rates are printed by the loop bench. In the CI run of
       c98e891 the loop cells took 2475 and 2512 s of CPU at typ (100 and
       300 ps), 3511 and 3333 s at fast and 2707 and 2778 s at slow, every
       one run whole, and CI 63 minutes of wall time and 346 minutes of CPU
       on 8 cores. The channel is sized from a seven-point grid and false
       position (about 120 s a cell against 250 s from the twenty-point
       grid), and once one calibration trial has needed the long run the
       others start with it (slow calibrations 670 to 690 s against about
       1095 s); the window's 15 ns more (design failure 70) cost 140 to
       250 s a cell. The loop bench's time-out is 70 minutes.
   * - 22
     - The converter neither toggles at slow on the 300 ps channel nor moves
       ``conv_b`` off 42 % duty, because its trim acts at the input and its
       threshold sits 0.1 V below ``vcml``.
     - high
     - Limiting gain before the CMOS stage, a threshold that follows the B
       end's own mean, a corrector after the gain with at least 6 % of range.
     - The top-die bench (``benches/top.py``, run outside sign-off; its deck
       at 1.0 and 2.0 GHz on 100 and 300 ps) settles at 49.27 to 49.87 % at
       typ, slow and fast, and the corrector's range at 2.0 GHz is about
       +/-18 % at typ and +/-11 % at fast (converter unit decks, schematic;
       design failures 37 to 41). ``conv_b`` settles at 49.68 to 49.86 % from
       the reference buffer (same unit decks). The loop bench prints the
       three correctors' bisected levels and whether each is in range
       (``loop.dcc_*``), and its window, judged from 12 ns after the start
       aid (design failures 70 and 74), reads 49.7 and 50.5 % at typ and
       49.5 and 50.7 % at fast (100 and 300 ps, CI run of commit c36cc44,
       schematic). At slow it reads 46.9 % on the 100 ps channel and gives
       no value on the 300 ps channel, where the interpolator's 2.0 GHz
       output is about 100 mV peak to peak, the B end swings 47 mV and
       ``clk_top`` does not toggle in the window (``lock_all`` on
       ``signoff/pending``).
   * - 23
     - A permanent light B-end load makes the series-R step measure the top
       die's own resistor, which differs from its copy by the die-to-die
       spread of ``rsil``.
     - high
     - The B-end termination equal to the A end's is switched in while armed,
       at the top die and its copy.
     - Partly: ``bterm`` switches the termination in while armed. The mirror
       bench's die-to-die cases (top die's rsil at +/-14 %, top die 10 K
       warmer; ``benches/mirror.py --cases``, outside sign-off for their
       45 minutes at typ) print the 2.0 GHz clock-delay error at the code
       the echo picks; a direct run at typ on commit e242658 gave 2 to 4 ps from the
       spread within a coarse cell and 11 to 12 ps where the code crosses
       into the next one, and 0.5 ps or less for 10 K. The series-R step is
       not built (``review_r2_2``).
   * - 24
     - ``tx``'s cascoded stack does not fit at slow with a larger A-end
       swing.
     - high
     - ``tx`` stays at 4 mA with the keeper-only clock; current sized at fast
       and stack at slow.
     - The channel bench's stress print on a 300 ohm channel by state (keeper
       only clock, a long terminated pulse, off) at every corner, with the
       cascode's base-collector bias at an A end 0.8 V down (design failure
       31).
   * - 25
     - Nine updates cannot show four held ones when the fit misses the
       detector's lock the far way, and a direction check on held updates
       fails a correct loop whose detector offset exceeds half a step.
     - medium
     - Eleven updates from six steps off, stopped by count; directions
       checked only above the detector bench's offset plus one fine step, at
       least two of them, and only on votes taken after the bias has settled
       (30 ns, design failure 30); the last four updates within two
       positions.
     - The loop bench's settling judgement (``loop.settle_*``), with unit
       tests on a synthetic controller: a fixed count, an offset that
       narrows the checked updates, a wrong update, a start too far off to
       hold, a run too short, updates off the cadence. The controller's
       first blank after reset lasts four controller cycles, so that the
       first update's votes come after 30 ns (design failure 69); in the
       CI run of commit c98e891 every loop cell settled in eleven updates with
       none of the checked ones wrong.
   * - 26
     - A reference that stops with ``tx`` sinking arms an echo into the
       restarting clock.
     - medium
     - Arm only after 20 ns at the inactive level; qualify only a pulse that
       starts after arming.
     - The top-die bench (``benches/top.py``, run outside sign-off) with the
       reference stopped high for 30 and 100 ns at 1.0 and 2.0 GHz: no echo
       at typ, slow and fast; idle to arm 29.2 ns at typ, 23.4 ns at fast,
       34 ns at slow (design failure 45). Runts after such a restart remain,
       because the missing-edge clock gate is not built. From power-up the
       detector arms only after the same idle time, and not at all with a
       clock on the B end (``idle_det`` deck with a supply ramp at three
       corners, design failure 56); a clock that restarts a quarter period
       after the pulse delays the echo into it (design failure 61,
       ``echo_restart``). An echo driver whose primed latch comes up set
       from power-up could fire unarmed; primed now clears while arm is low
       (design failure 67).
   * - 27
     - The high band's last fine step runs backwards at slow, a false lock
       point, and the slow low band stops with "timestep too small".
     - medium
     - Load the last tap as the others; end steps within 1.2 times the mean.
     - Partly: the slow low band now runs whole in the line bench (design
       failure 60); its cover is 0.994 and the high band's last fine step at
       slow still runs backwards, -6.8 ps (direct runs of the line bench,
       schematic; ``cover_hi`` and ``cover_lo`` on ``signoff/pending``).
   * - 28
     - A 1 us ripple deck at 200 steps a cycle costs more than CI's budget.
     - medium
     - The delay spread between ``vcml`` +/- 15 mV from short decks, bounded
       by one 40 ns deck of 50 MHz ripple.
     - Not yet covered: the ripple bench is not built.
   * - 29
     - A reference step closes again once it reaches ``fb``, so the window's
       sign check rested on one detector decision.
     - medium
     - The window steps the held fine code by four fine steps after five
       cycles, so the error stays; every decision from the detector's answer
       to the marked feedback edge on must read against the step, at least
       five.
     - The loop bench's window (``loop.window_decisions``,
       ``loop.window_against``, ``loop.window_periods``), with unit tests on
       synthetic clocks.
   * - 30
     - At slow, 2.0 GHz, adjacent high-band taps sit about 215 ps (155
       degrees) apart, so the interpolator's output at mid code falls to 0.22
       of its input swing (about 100 mV peak to peak against 330 mV at typ)
       and ``tx`` hardly switches; the fine steps crowd at mid code.
     - high
     - ``pi_buf`` (two limiting CML stages) between ``pi`` and the split into
       ``tx`` and ``tx_rep``; a speed trim in ``dl_cell`` (finding 35).
     - Line bench rows ``swing_hi`` and ``swing_lo`` (``pi_buf``'s smallest
       output over every fine code of two adjacent coarse cells, at least
       400 mV), and the speed trim that the line bench picks at each corner
       (``line.speed_hi``, ``line.speed_lo``): 592 and 595 mV at typ, 593
       and 595 mV at fast and 583 and 587 mV at slow in the CI run of
       02e758d. In that run the loop's 300 ps window at slow toggles and is
       judged (duty 48.5 %); the loop's state at slow is on
       ``signoff/pending``.
   * - 31
     - A pulse sees each coarse capacitor of ``ch_rep`` whole, the 2.0 GHz
       clock sees it through its switch (27 ps), so at the echo's code the
       copy's clock delay falls short of the channel's: skew 29.1 ps at typ
       on the 300 ps channel.
     - high
     - Wider coarse switches, and a coarse-code-dependent offset added to the
       mirror code after the search.
     - Not yet covered: the correction is not built; the loop bench's skew
       at 300 ps shows the case (``skew`` on ``signoff/pending``).
   * - 32
     - The plan's line table used a fast-to-slow spread of 2.24 where the kit
       gives 2.65, which understated the slow cell and the dither.
     - medium
     - The plan's tables use the kit's spread, with the dither term the
       largest step over every code at slow.
     - Line bench rows ``step_max_hi``, ``step_min_hi``, ``step_max_lo``
       and ``step_min_lo`` at every corner, with the trim the search picks
       there.
   * - 33
     - The remaining benches would take CI past six CPU-hours.
     - medium
     - A CPU budget per bench, faults aimed at short benches, loop rows under
       50 CPU-minutes each, CI under 85 minutes of wall time.
     - The README gives CI's wall and CPU time and each loop cell's CPU from
       the CI run; the model bench prints its CPU (``model.cpu_s``). Not met
       with the trimmed line: the CI run of 807e537 took 91.1 minutes and
       579 CPU-minutes, and its loop cells 2621 to 3894 s of CPU (``ci_wall`` on the
       pending list); the fine steps are a bench of their own and the loop
       runs its side stages beside its chain (design failure 86). The
       detector fault's model runs take the unchanged line and mirror sweeps
       from the deck cache (both faults in 361 s in the CI run of 02e758d).
   * - 34
     - A mirror correction measured at typ alone leaves the copy tens of
       picoseconds short at slow and long at fast on the 300 ps channel,
       because the switches' resistance spreads by 0.83 to 1.39.
     - high
     - The correction scaled by a measure of the corner and by the reference
       frequency squared, with entries from the mirror bench at three
       corners.
     - Not yet covered: the correction is not built. The model already
       scales the copy's clock shortfall by the frequency squared between its
       1.0 and 2.0 GHz sweeps (``weir/model.py``).
   * - 35
     - With taps 0.4 of a period apart no slewing of the interpolator's
       inputs evens its steps: they run from 1.6 to 15.6 ps at slow.
     - high
     - A two-bit speed trim in ``dl_cell`` picked by the band search from
       the measured taps per period.
     - Logic bench case ``search_picks_speed`` at the six measured corners
       and bands, which fails on a pick one code off either way; the line
       bench judges span, cover, runt and the fine steps at the trim that the
       same rule picks from its own taps a period (``weir/trim.py``), and the
       loop bench runs at it.
   * - 36
     - A correction added to the trim can pass the 31 trim steps (a coarse
       cell is about 26), leaving the copy about 13 ps short on channels of
       274 to 285 ps at typ.
     - high
     - The corrected code carries into the next coarse cell at the capacitor
       ratio.
     - Not yet covered: the correction is not built.
   * - 37
     - The skew budget's lines were tighter than the rows that verify them, so
       a design passing every row could sum to 23.6 ps.
     - medium
     - The rows carry the budget's values (copy within 4 ps, largest
       high-band step 6 ps); the budget sums to 18.4 ps.
     - Line bench row ``step_max_hi`` (6 ps). The mirror's copy row (4 ps)
       is not built yet.
   * - 38
     - CI's budget left out the every-code sweep and the model fault.
     - medium
     - The sweep covers every fine code of two adjacent cells in parallel
       decks; the model fault is budgeted on the model bench.
     - The model fault (``pd_edge_ok_inverted``) reruns the model bench at
       three corners in the CI run, its unchanged line and mirror sweeps
       from the deck cache (355, 69 and 77 s of CPU in the CI run of
       02e758d). The every-code sweep runs in the line bench, cells 2 and 3
       in one deck a band behind a lead, beside the controller's walk; it
       takes about 20 CPU-minutes at typ against 16 (``line_step_cpu`` on
       the pending list).
   * - 39
     - No document gave ``clk_aon``'s frequency, which the detector's
       16-cycle window assumes.
     - medium
     - Block interfaces and README: 20 MHz +/- 100 ppm, the only frequency
       designed and tested.
     - Logic bench cases ``lor_no_false_alarm``, ``loss_of_reference``.
   * - R2.1
     - With the trim at mid-scale during the coarse trials, a channel between
       coarse cells (133 ps at typ) leaves a remainder that the trim cannot
       reach, about 8 ps of skew at 2.0 GHz with ``cal_late`` still changing.
     - high
     - The controller runs one successive search over the combined mirror
       code, coarse bits first with the trim bits at zero, so the remainder of
       0 to 1 cell lies inside the 1.3-cell trim range.
     - Logic bench case ``calibration_converges`` at 137, 200 and 311 ps (on
       the bench's own stand-in). Channels between 100 and 300 ps on
       transistors are not yet covered.
   * - R2.2
     - ``ch_rep`` trims only C and the bench channel scales only C, so the
       skew row never sees a channel whose series R differs from the
       replica's: at 270 ps, 50 ohm against 150 ohm gives 19 ps of skew after
       a matched calibration.
     - high
     - None yet: a switched series resistance in ``ch_rep``, set from the
       settled A-end levels before the capacitor search, is the proposed fix.
     - Not yet covered; listed on ``signoff/pending``.
   * - R2.3
     - ``conv_b`` has an integrating corrector but no freeze, so during a loss
       of reference it runs to a rail and ``clk_base`` edges move after the
       reference returns, while relock raises ``lock`` after four updates.
     - high
     - None yet: ``conv_b``'s ``freeze`` is tied low in ``dll_base``. A freeze
       within a few ns of the last reference edge is the proposed fix.
     - Not yet covered; listed on ``signoff/pending``.
   * - R2.4
     - On a long channel a capacitor change moves the pulse delay more than
       the 2.0 GHz clock delay, so a 10 ps converter mismatch reaches the skew
       as about 8.8 ps instead of 5 ps.
     - medium
     - None yet: a calibration with a settled clock-rate burst is the proposed
       fix.
     - Not yet covered; listed on ``signoff/pending``.
