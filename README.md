# weir-echo

weir-echo is a die-to-die clock deskew delay-locked loop for a two-die stack in IHP SG13G2. A
1.0 to 2.0 GHz reference clock goes up one vertical channel from the base die, and the loop aligns
the top die's flop clock `clk_top` with the base die's flop clock `clk_base` in both edges. The
channel cannot be observed at run time, so the loop closes through a replica of the channel on the
base die, ending in a copy of the whole top die. An echo calibrates the replica before lock: one
pulse goes up the channel and is echoed back by the top die, the same pulse goes round the
replica, and a successive search of the replica's capacitor code equalises the two round trips.

The analog blocks are hand-written SPICE on npn13G2, sg13_lv MOS, rsil and cap_cmim; the
controller is SystemVerilog for sg13g2_stdcell.

## 1. Block diagram

```
 base die                                                                                        | top die
 ref ─ refbuf ─┬─ dl_cell x8 (band, speed) ─ even/odd tapmux ─ pi (5 b) ─ pi_buf ─┬─ tx ══ channel (pi RC) ══╪═ dll_top: conv+dcc ─ clk_top
               │                                                                  │                          │   echo_drv, idle_det
               │                                                                  └─ tx_rep ═ ch_rep ═ dll_top copy ─ fb
               ├─ conv_b ─ clk_base ─────────────────────── pd (clk_base against fb) ─ early, edge_ok
               │   pg ─ one pulse into tx and tx_rep;  rx (channel A end) ─┐
               │                                       x_rep (replica A end) ┴─ cal_smp ─ cal_late
               └─ div2 (CML) ─ div8 (kit flops) ─ clk_ctl ─ dll_ctrl (SystemVerilog) ◄─ clk_aon
```

`clk_ctl` is the reference divided by 16 and runs the loop. `clk_aon` is a CMOS clock at `vdd`
levels of 20 MHz ± 100 ppm that runs whether the reference does or not; it clocks the
controller's loss-of-reference detector and register port, and the controller is designed and
tested at that frequency alone (`doc/interfaces.rst`, the notes on `dll_ctrl`).

Block interfaces, supply levels and the line position code are in `doc/interfaces.rst`; the
design review record is `doc/design_review.rst`, and design failures with their causes and fixes
are in `doc/failures.rst`.

## 2. Results

All figures below come from the schematic, with estimated wire loads and the kit's junction
areas, or from the edge-by-edge model fitted to schematic sweeps (the model rows); nothing is
drawn or extracted yet. Each comes from the named bench at the named corner, as printed by
`signoff run` in the CI run of commit 02e758d (text below the tables); the mirror, channel and
detector rows read the same in the CI run of commit c36cc44. Table 1 lists the binding rows of the
specification and the project's own rows.

Table 1. Binding rows and the project's own rows

| Row | Limit | typ | fast | slow | Run | State |
|---|---|---|---|---|---|---|
| span_hi | ≥ 550 ps | 847 | 654 | 940 | line | met |
| span_lo | ≥ 1100 ps | 1949 | 1282 | 1836 | line | met |
| cover_hi | ≥ 1.0 | 0.972 | 0.997 | 0.970 | line | open: fine range short of the coarse step |
| cover_lo | ≥ 1.0 | 1.008 | 1.011 | 0.987 | line | open: slow |
| runt_hi | ≥ 40 % | 49.7 | 49.2 | 48.1 | line | met |
| runt_lo | ≥ 40 % | 49.5 | 49.7 | 49.6 | line | met |
| mirror_short | ≤ 100 ps | 59.2 | 39.1 | 93.4 | mirror | met |
| mirror_long | ≥ 300 ps | 570.0 | 358.0 | 910.5 | mirror | met |
| mirror_cover | ≥ 1.0 | 1.157 | 1.157 | 1.154 | mirror | met |
| pd_offset | within ±6 ps, 3σ | −4.75 to +4.62 | | | pd, 30 samples | met |
| lock_typ | `loop.locked` = 1 | 1 / 1 | | | loop (1) | met |
| skew | ≤ 20 ps | 7.16 / 30.2 | no value / 22.4 | 24.0 / 56.7 | loop (1) | open: copy path short at 300 ps; slow; fast 100 ps over its time-out |
| duty | 48 to 52 % | 49.5 / 49.6 | no value / 50.4 | 49.1 / 48.5 | loop (1) | failed: fast 100 ps cell over its time-out |
| power | ≤ 200 mW | 174.7 / 174.8 | | | loop (1) | met |
| lock_all | `loop.locked` = 1 | 1 / 1 | no value / 1 | 0 / 0 | loop (1) | open: slow; fast 100 ps over its time-out |
| lock_time | ≤ 10 µs | 7.34 | 8.92 | 9.1 | model (2) | met |
| relock_time | ≤ 2 µs | 0.99 | 0.90 | 0.90 | model (2) | met |
| model_agree | ≤ 20 % | 0.003 / 0.004 | no value / 0.08 | 0.13 / 0.04 | loop (1) | failed: fast 100 ps cell over its time-out |
| ripple_dj | ≤ 4 ps | | | | ripple | bench not built |
| b_swing (own) | ≥ 100 mV pp | 175.2 | 175.3 | 195.9 | channel | met |
| b_slope (own) | ≤ 1.7 ps/mV | 1.16 | 1.15 | 1.05 | channel | met |
| copy_drift (own) | ≤ 6 ps | 1.12 / 2.40 | (0.83 / 2.12) | (2.22 / 7.00) | loop (1) | met at typ; fast and slow printed, not judged |
| swing_hi (own) | ≥ 400 mV pp | 592 | 593 | 583 | line | met |
| swing_lo (own) | ≥ 400 mV pp | 595 | 595 | 587 | line | met |
| step_min_hi (own) | ≥ 0 ps | 2.14 | 0.54 | 1.86 | line | met |
| step_min_lo (own) | ≥ 0 ps | 1.45 | 0.45 | 3.86 | line | met |
| step_max_hi (own) | ≤ 6 ps | 7.61 | 6.64 | 12.35 | line | open: steps at the multiplexer changes |
| step_max_lo (own) | ≤ 1.5 × mean | 5.75 | 10.04 | 1.67 | line | open: the multiplexer's edge is too fast for the low band |

(1) Loop figures are given as 100 ps / 300 ps channel. The loop bench runs the plan's two-run
substitute: a settling run of eleven controller updates from six fine steps off on the fitted
line, with the copy path, the detector and the controller RTL on transistors and in `d_cosim`,
then a window with both dies on transistors, whose held fine code steps by four fine steps five
cycles after the window opens at 12 ns. Skew is the largest |`clk_top` − `clk_base`| in lock plus
one fine step. Agreement (`loop.agree_pct`) compares the time that the settling run takes to
absorb its six-step error with the model's, the model started from the same codes and detector
offset on the run's own fit, with the RTL in cocotb. The fit places the lock up to two fine
steps from where the transistors hold it, so the model's copy delay is shifted by the fit's
error at the positions the transistors hold (`loop.agree_shift_ps`) and both absorb the same
phase step (design failure 72); the model's positions are read from the codes that reach the
line, as the transistor run reads them back from the line's delay.

Figures in parentheses are printed, not judged. In the CI run of 02e758d the loop cell at fast
on the 100 ps channel ran over its 70-minute time-out in its window deck, so its skew, duty,
lock and agreement read no value there; its settling run had settled, with agreement 0.097 %.

(2) Model figures are the worst over the model bench's cases (the model, fitted to schematic
sweeps at that corner). Lock is from reset with calibration; the worst case is 1.0 GHz at every
corner, where a controller cycle is 16 ns. Relock is from the reference's return.

The b_swing and b_slope rows are the project's own (`signoff/deskew.toml`): the 2.0 GHz clock at
the top die's converter input on the 300 ps channel, peak to peak, and how far a millivolt there
moves an edge, with the B end on its keeper alone. They hold at every corner since the top die
carries a keeper for the clock and a termination switched in only while the echo is armed
(design review, finding 20); the first loop's top die saw 44 mV there. The copy_drift row, also
the project's own, is the peak to peak of the copy path's delay over the 40 ns before the
settling run's first update, judged at typ against one fine step.

Table 2. Loop bench at typ, CI run of commit c36cc44 (schematic)

| Figure | 100 ps | 300 ps |
|---|---|---|
| channel, one side (`loop.chan_c_pf`) | 0.158 pF | 0.724 pF |
| calibrated mirror code (`loop.mirror_code`) | 18 | 119 |
| calibration error, one way (`loop.cal_error_ps`) | +1.55 ps | +1.67 ps |
| correctors in range, top / copy (`loop.dcc_*_in_range`) | 1 / 1 | 1 / 1 |
| settling run | 11 updates, 3 checked, 0 wrong, settled | 11 updates, 2 checked, 0 wrong, settled |
| copy path's drift before the first update (`loop.copy_drift_ps`) | 1.07 ps | 3.26 ps |
| model against the settling run, time to absorb (`loop.agree_pct`) | 0.003 % (192 / 192 ns) | 0.003 % (152 / 152 ns) |
| window: `fb` against `clk_base` | −0.6 ps | −1.1 ps |
| window: periods traced (designed) | 1 (1) | 2 (2) |
| window: decisions against the step | 13 of 13 | 13 of 13 |
| window: skew, top-die duty (`loop.skew_ps`, `loop.duty_pct`) | 10.6 ps, 49.7 % | 29.5 ps, 50.5 % |
| both dies (`loop.power_mw`) | 149.3 mW | 149.3 mW |
| `loop.locked` | 1 | 1 |

The loop locks on transistors at typ on both channels, and at fast: each settling run walks from
six fine steps off to the detector's lock in eleven updates and dithers, and in each window both
dies run from a supply ramp, `fb` lands within 4 ps of `clk_base`, the code step reaches the
feedback in its designed periods, and every detector decision after it asks the other way. The
300 ps settling deck, which had stopped on a self-heating NaN (design failure 65), runs whole at a
5 ps step. The settling run's controller leaves its first blank after four controller cycles,
once the bias has settled from the supply ramp, so that the copy path's drift before the first
update is 1.07 and 3.26 ps (design failure 69; it read 104 to 122 ps before). The window judges
lock from 12 ns: a start aid holds each die's bias nets and every transistor's temperature at
levels that the bench measured at that corner until 3.5 ns, and the correctors start where the
line deck and the top die's confirming deck left them (design failures 70 and 74).

On the 300 ps channel `clk_top` runs 23 ps (typ) and 16 ps (fast) from `fb`, so the skew row
stays open there: at the mirror code that the echo picks, the copy's 2.0 GHz clock delay falls
short of the channel's, because the mirror's switched cells show the clock less of their
capacitance than a pulse sees (design failure 36); the series-R step is not built. At slow the
loop does not lock: on the 100 ps channel the code step takes three periods to reach the
feedback against two designed and the duty is 52.1 %; on the 300 ps channel the interpolator's
2.0 GHz output in the window is about 100 mV peak to peak (330 mV at typ), `tx` hardly switches,
and in the window from 12 ns the B end swings 47 mV and neither `clk_top` nor `fb` toggles, so
that cell's window is not judged and gives no skew or duty (direct run of the loop bench on
9a1fcdb, schematic). Slow calibrations end +0.65 and +15.6 ps from the channel's one-way step
delay (100 and 300 ps).

Every deck of the loop bench starts from a supply ramp with `uic`: the whole deck finds no
operating point, and `vbn` cannot be preset (design failure 30). The bias block's slow nodes,
every corrector with its filters and hold timer, and the idle timers are preset, and the
controller's tracking state is deposited through the co-simulation wrapper at the end of the
2 ns ramp; `vbn` settles within 2 mV only after about 30 ns under the base die's load, so the
line sweep measures from 30 ns and the settling run's first votes come after it. The window
deck adds the start aid above and measures from 12 ns; at fast on the 300 ps channel its
figures moved by at most 0.3 ps and 0.01 % from those of the window from 45 ns, and its CPU
fell from 875 to 298 s (direct runs, schematic).

The model bench (`benches/model.py`) sweeps the blocks on transistors at its corner, writes
the model's parameter file and runs the controller's RTL on the model in cocotb on Icarus. The
sweeps are the forward line in both bands (every coarse position, and every other fine step and
step 30 of cells 3 and 4 in the high band at 2.0 GHz; every other fine step of cell 4 in the low
band at 1.0 GHz), first at the slowest speed trim, where the search scans, then at the trims picked
from those tables' coarse steps and, in the high band at 2.0 GHz, the next slower one; a trim that
a case still asks for and the file lacks is swept and every case run again. The other sweeps are the replica's pulse delay at both trim ends of every coarse code and its clock delay
to the copy's `clk_top` at four codes at 1.0 and 2.0 GHz, the detector's offset, metastable band,
second sample and latency, the calibration sampler's offset, the divider and the base clock
path (`benches/line_sweep.py`, `mirror_sweep.py`, `small_sweep.py`). The model
(`weir/model.py`) takes each reference edge through the line at the controller's codes and the
copy path at the mirror code, answers with the detector's sign, band and second sample one
latency later, divides the reference into `clk_ctl` and answers each calibration pulse from the
pulse delays and the sampler's offset; `weir/loopbench.py` drives the RTL from it. Lock is
timed from reset over 1.0, 1.5 and 2.0 GHz and 100, 200 and 300 ps channels, and relock after
the reference stops high or low for 1 and 100 µs at 1.0 and 2.0 GHz, on the 300 ps channel.
The controller's own bench (`logic`) closes around the same model with the parameter file that
the model bench wrote at typ (`tests/cases/model_typ.json`).

The lock transient `doc/lock_transient.png` is drawn by `benches/plot_lock.py` from the 100 ps
settling run at typ of the CI run of commit c98e891.

The mirror bench's die-to-die cases (`benches/mirror.py --cases`, outside sign-off since they
take about 45 minutes at typ) print the 2.0 GHz clock-delay error left at the mirror code that
the echo picks, with the top die's rsil at ±14 % against the base die's and the top die 10 K
warmer. The last complete run of them is a direct run at typ on commit e242658: 2 to 4 ps where
the picked code stays in its coarse cell, 11 to 12 ps where it crosses into the next, 0.5 ps or
less for 10 K. At the nominal code the copy's clock delay falls short of the channel's by about
4 ps on the 100 ps channel and 31 ps on the 300 ps channel (design failure 36).

The top-die bench (`benches/top.py`, run outside sign-off) shows the converter settling at
49.3 to 49.9 % duty at 1.0 and 2.0 GHz on the 100 and 300 ps channels at every corner, the idle
detector arming 23 to 34 ns after the B end goes idle, and no echo after a reference stopped high
for 30 or 100 ns (design failures 37 to 49). Its 30 ns case at fast, 2.0 GHz, 300 ps, run again
with the flops' latch switches in the converter's load (a direct run of the top-die bench on the
converter as committed in c98e891, schematic), gives 49.59 % duty and a worst VDS of
1.317 V (design failure 68), and an echo current of 5.52 mA against `tx`'s 5.96 mA
(`echo_current_fast` on `signoff/pending`). In its long cases, where the clock restarts a
quarter period after the pulse, the echo fires 16 ns late (design failure 61). The controller's
cocotb bench (`logic`, Icarus, no corners) runs 14 cases on the model with 0 failures (CI run
of 807e537).

The last CI run is `.ci/run` on a clean clone of commit 807e537 with an empty `HOME`. It ended
SIGNOFF OPEN after 91 minutes 8 s of wall time and 579 CPU-minutes (34526 s user, 202 s
system) on 8 cores, over the 85 minutes that CI is given (`ci_wall` on `signoff/pending`): 24 of
34 specification items passed, every failing one stands on `signoff/pending`, and both planted
faults were caught (403 s). Its loop cells took 2690 and 2648 s of CPU at typ, 3029 and 2621 s
at slow and 3894 and 3475 s at fast (100 and 300 ps channels); the line bench 1447, 1480 and
1798 s and the fine-step bench 1134, 1111 and 1665 s at typ, slow and fast; the model bench
1067, 1974 and 1209 s. Its loop figures (schematic) read: typ skew 7.16 and 30.2 ps, duty 49.5
and 49.6 %, locked 1 and 1; slow 24.0 and 56.7 ps, 49.1 and 48.5 %, locked 0 and 0; fast 14.8
and 22.4 ps, 50.07 and 50.39 %, locked 1 and 1, agreement with the model 0.097 and 0.082 %. The line
figures below read the same there as in the run of 02e758d. The run before it, of commit
5f8dbab, gave the same loop figures and ended SIGNOFF OPEN after 99 minutes 41 s (610 CPU-minutes).
The run of commit 47d3a0e ended SIGNOFF FAIL after 100 minutes 4 s (607
CPU-minutes): four loop cells ran over their then 70-minute time-out on the loaded machine
(design failure 86). The run of commit 02e758d, the first with the forward line's speed trim,
`pi_buf`, the multiplexer's dummy pairs and the interpolator's self-heating, ended SIGNOFF FAIL
after 100 minutes 54 s and 589 CPU-minutes, its loop cell at fast on the 100 ps channel over
its time-out. Figures in the next three paragraphs come from the run of 02e758d (schematic;
the model from schematic sweeps) unless another run is named.

The line bench picks speed code 2 in the high band and 3 in the low band at typ, 3 and 3 at
fast and 0 and 0 at slow. It gives spans of 847 and 1949 ps at typ, 654 and 1282 ps at fast,
940 and 1836 ps at slow; cover 0.972 and 1.008, 0.997 and 1.011, 0.970 and 0.987; narrowest
pulses of 48.1 % or more; a smallest `pi_buf` swing of 583 mV or more; high-band fine steps of
2.14 to 7.61 ps at typ, 0.54 to 6.64 ps at fast and 1.86 to 12.35 ps at slow, the largest where a
multiplexer changes its tap; and a largest low-band step 5.75, 10.04 and 1.67 times the mean.
Its fine steps run in one deck a band over cells 2 and 3 behind a 20 ns lead, and the
controller's walk in another (design failure 85); since commit 9e5ed9f the fine-step decks are
a sign-off bench of their own, `steps` (`benches/steps.py`), which takes the line bench's probe
decks from the deck cache, so that a line cell holds its slot only for the probes and the walks
(design failure 86). In the run of 02e758d the line bench with both took 2585, 3247 and 2602 s of CPU
at typ, fast and slow beside the other cells (2205 s at typ in a direct run of commit 67a873a's
line bench on a lightly loaded machine, schematic, against 2837 s with cell 2's steps on the main
walk in the cut-off session's CI run, whose commit was lost with that session).

The model bench sweeps the slowest trim's tables first, picks from their coarse steps, and adds
the high band's next slower trim; at slow the controller on the model picks that one, code 1,
where the coarse steps give code 0 (design failure 83; `model_speed_slow` on
`signoff/pending`). It locks in 7.34, 8.92 and 9.1 µs at typ, fast and slow and relocks in 0.99,
0.90 and 0.90 µs, taking 1539, 1259 and 2318 s of CPU with three, two and five line tables.
Since commit 47d3a0e it sweeps the slowest trim's tables and then only the trims that its
cases ask for: two, two and four tables, 1087, 1419 and 2093 s of CPU, and the same lock and
relock times (CI run of 47d3a0e, schematic sweeps). A
finished ngspice run is kept under `build/deck_cache` by the content of its deck (the
subcircuits that it does not instantiate and the project's root left out of the key;
`weir/deckcache.py`), and the planted detector fault's copy of the project carries that folder,
so its model runs took the line and mirror sweeps that the fault leaves unchanged from there:
355, 69 and 77 s of CPU, and 361 s of wall time for both faults.

The loop locks at typ on both channels at speed code 2: each settling run settles in eleven
updates, the window's code step reaches the feedback in its designed period with 13 of 13
decisions against it, skew is 7.16 and 30.2 ps, duty 49.5 and 49.6 %, both dies draw 174.7 mW,
and the model absorbs the settling run's step in the same time within 0.003 and 0.004 % (100
and 300 ps; each cell 2745 and 2952 s of CPU). At slow, at code 0, the code step takes two
periods to reach the feedback against one designed on both channels, so neither cell is
locked: skew 24.0 and 56.7 ps, duty 49.1 and 48.5 %, agreement 0.13 and 0.04 % (2954 and
2942 s). At fast, at code 3, the 300 ps cell locks: skew 22.4 ps, duty 50.4 %, agreement
0.08 %, 3768 s of CPU; the 100 ps cell settled (agreement 0.097 %) and ran over its time-out in
the window, after 3175 s of CPU in its stages before it. The settling run now steps at most
7.5 ps (1546 and 1559 s at fast against 1993 s at 5 ps in the cut-off session's CI run); every loop cell is
still near or over the plan's 50 CPU-minutes, and the fast cells well over it. Every bench now
runs at one priority: with the line, mirror, detector and channel benches yielding the cores,
the line cells kept their slots for most of an hour and the sixth loop cell waited for one (a
CI run of a7f98b4, stopped at 30 minutes); at one priority the first five loop cells share the
cores with the line cells' decks for the first half hour, which is where the fast 100 ps cell
lost its margin.

The last CI run that ended SIGNOFF OPEN is `.ci/run` on a clean clone of commit c36cc44 with an empty
`HOME`. It ended SIGNOFF OPEN: 19 of 28 specification items passed, every failing one stood on
`signoff/pending`, and both planted faults were caught. It took 67 minutes 5 s of wall time
and 366 CPU-minutes (21788 s user, 171 s system) on 8 cores; 270 unit tests passed and the
logic bench ran 12 cases with 0 failures. Its loop cells took 1995 and 2003 s of CPU at typ,
2893 and 2704 s at fast and 2121 and 2123 s at slow (100 and 300 ps), inside the plan's
50 CPU-minutes a cell, and the model bench 577, 717 and 641 s at typ, fast and slow.
The window decks took 197 to 475 s of CPU, against 875 s at fast on the 300 ps channel before
the start aid. At slow on the 300 ps channel neither `clk_top` nor `fb` toggles in the window
from 12 ns, so that cell prints no skew or duty (`lock_all`, `skew` and `duty` on
`signoff/pending`).

The CI run of commit 7377045 (73 minutes 18 s of wall time, 358 CPU-minutes) ended SIGNOFF
FAIL: the loop cell at typ on the 300 ps channel stopped in the copy's confirming corrector
deck, which found no operating point on KLU without the node sets that KLU refuses, so seven
items read no value there (design failure 73). Commit 445171f puts the corrector decks back on
Sparse. That run's line, mirror and model figures equal the CI run of b91e331's, and its
model bench took 605, 769 and 697 s at typ, fast and slow.

The landing run of commit 8e403ba took 4979 s (83 minutes) of wall time and ended SIGNOFF FAIL
on one item, the pending row of `model_agree`, under which nothing failed any more; commit
b691a5a took that row off and moved the line, mirror, corrector and calibration decks from
Sparse to KLU.

The CI run before it, `.ci/run` on a clean clone of commit b91e331 with an empty `HOME`, ended
SIGNOFF FAIL: the loop cell at fast on the 100 ps channel ran over its 70-minute time-out in
its window deck and gave no value, so `model_agree`, `lock_all`, `skew` and `duty` read no value
there. Every loop cell took 25 to 40 % more CPU than the same decks in the run of 370f596 below
(typ 2937 and 2984 s, fast 3815 s on the 300 ps channel, slow 3178 and 3218 s; the typ 300 ps
settling deck 1519 s against 1087 s), and the model bench 788, 985 and 927 s, so the machine ran
slower; the run took 87 minutes 4 s of wall time, over the 85 that CI is given, and 492
CPU-minutes (29300 s user, 210 s system). Its five completed loop cells read agreement of
0.003 to 0.12 %, both planted faults were caught, 248 unit tests passed and the logic bench ran
12 cases with 0 failures; every other figure equals the run of 370f596. The fast loop cells are
over the plan's 50 CPU-minutes a cell on either machine (`model_agree` on `signoff/pending`).

Every open row stands on `signoff/pending` with its reason. The CI run of `.ci/run` on a clean
clone of commit 370f596 with an empty `HOME` ended SIGNOFF OPEN (exit 0): 18 of 28
specification items passed with every failing one on `signoff/pending`, and both planted
faults were caught (`pd_edge_ok_inverted` on the model bench at three corners, `lock_time`;
`track_early_swapped` on the logic bench, `logic_failures`). It took 70 minutes 24 s of wall
time and 410 minutes of CPU (24419 s user, 169 s system) on 8 cores, inside the 85 minutes
that CI is given; 239 unit tests passed, and its figures equal those of the run of 084b988
below. The loop cells took 2539 and 2542 s of CPU at typ, 3451 and 3261 s at fast and 2735
and 2737 s at slow (100 and 300 ps; run of 084b988), each now also running the model from its
settling run's start (about 4 s). The model bench took 748, 836 and 847 s at typ, fast and
slow, against the plan's 600 s a corner (`model_cpu` on `signoff/pending`).

The CI run of commit 084b988 (73 minutes 43 s of wall time, 429 CPU-minutes) ended SIGNOFF
FAIL on one item: the planted logic fault was voided, because the logic bench exited 1 on the
fault's failed cases, which reads as a bench that could not run. Commit 370f596 makes it exit 1
only when no case ran. Later commits change README and `signoff/pending`, and remove two
unused helpers from `weir/loopbench.py` (unit tests and the logic bench rerun, not CI).

## 3. Tools

The project needs `signoff`, the project's sign-off command (`signoff help`), together with
ngspice 45 with XSPICE and its Icarus co-simulation, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3.11 with the packages in `requirements.txt`. The last line that `signoff`
prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands on `signoff/pending` with its reason.

## 4. Set-up and use

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | runs the loop bench at the typical corner on both channels (the main job) |
| `make test` | installs the project's Python package, runs the unit tests and the controller's bench, then `signoff run` on `signoff/deskew.toml` |

`make lock` runs the loop bench at typ on the 100 ps and then the 300 ps channel: each run sizes
the channel, runs the echo calibration and the corrector bisection on transistors, sweeps the
forward line and copy path for the fit, runs the settling run, the model from the same start and
the transistor window. It then writes `doc/lock_transient.png` from the 100 ps settling run. Each run takes about 46 to 49 minutes
of CPU at typ (2745 and 2952 s in the CI run of 02e758d).

`python3 benches/mirror.py --cases` runs the mirror bench's die-to-die cases at the corner in
`SIGNOFF_CORNER`, outside sign-off (about 45 minutes at typ), and `benches/top.py` the top-die
bench, also outside sign-off.

`python3 benches/model.py` runs the model bench at the corner in `SIGNOFF_CORNER` (21 to 39
CPU-minutes in the CI run of 02e758d; its three sweeps run side by side), and `--write PATH` also copies the parameter
file there; `tests/cases/model_typ.json` was written that way at typ.

`make line`, `make steps`, `make mirror`, `make model` and `make loop` run one bench at one corner (`CORNER=typ`, `slow` or
`fast`) while designing. CI runs `.ci/run`, which installs what it uses and calls `make test`.

## 5. Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one leaf block a file, and the levels `dll_base.sp`, `dll_top.sp`, `dll.sp` |
| `rtl/` | the controller `dll_ctrl` and its modules |
| `benches/` | ngspice benches driven from Python, the model's block sweeps, the co-simulation hook-up and the loop bench |
| `weir/` | corners, the ngspice runner, edge measurement, code mapping, device stress, the loop model and its cocotb drive |
| `tests/` | unit tests, the controller's cocotb bench in `tests/logic/`, the model's parameter file in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | interfaces, design review record and design failures |
