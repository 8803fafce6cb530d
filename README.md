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
 base die                                                                        | top die
 ref ─ refbuf ─┬─ dl_cell x8 (band) ─ even/odd tapmux ─ pi (5 b) ─┬─ tx ══ channel (pi RC) ══╪═ dll_top: conv+dcc ─ clk_top
               │                                                  │                          │   echo_drv, idle_det
               │                                                  └─ tx_rep ═ ch_rep ═ dll_top copy ─ fb
               ├─ conv_b ─ clk_base ─────────────────────── pd (clk_base against fb) ─ early, edge_ok
               │   pg ─ one pulse into tx and tx_rep;  rx (channel A end) ─┐
               │                                       x_rep (replica A end) ┴─ cal_smp ─ cal_late
               └─ div2 (CML) ─ div8 (kit flops) ─ clk_ctl ─ dll_ctrl (SystemVerilog) ◄─ clk_aon
```

Block interfaces, supply levels and the line position code are in `doc/interfaces.rst`; the
design review record is `doc/design_review.rst`, and design failures with their causes and fixes
are in `doc/failures.rst`.

## 2. Results

All figures below come from the schematic, with estimated wire loads and the kit's junction
areas; nothing is drawn or extracted yet, and the edge-by-edge model is not built. Each comes from
the named bench at the named corner, as printed by `signoff run` in the CI run of commit
21abad2 unless the run column says otherwise. Table 1 lists the binding rows of the
specification and the project's own rows.

Table 1. Binding rows and the project's own rows

| Row | Limit | typ | fast | slow | Run | State |
|---|---|---|---|---|---|---|
| span_hi | ≥ 550 ps | 1100 | 694 | 1740 (1) | line (3) | open: slow run stops |
| span_lo | ≥ 1100 ps | 1948 | 1212 | none (1) | line (3) | open: slow run stops |
| cover_hi | ≥ 1.0 | 0.984 | 1.001 | 0.976 (1) | line (3) | open: tap loading |
| cover_lo | ≥ 1.0 | 1.001 | 1.002 | none (1) | line (3) | open: slow run stops |
| runt_hi | ≥ 40 % | 49.2 | 49.4 | 45.1 (1) | line (3) | open: slow run stops |
| runt_lo | ≥ 40 % | 49.7 | 49.5 | none (1) | line (3) | open: slow run stops |
| mirror_short | ≤ 100 ps | 59.1 | 39.1 | 92.9 | mirror (4) | open: bench exited 1 |
| mirror_long | ≥ 300 ps | 569.6 | 357.9 | 909.2 | mirror (4) | open: bench exited 1 |
| mirror_cover | ≥ 1.0 | 1.158 | 1.157 | 1.154 | mirror (4) | open: bench exited 1 |
| pd_offset | within ±6 ps, 3σ | −4.75 to +4.62 | | | pd, 30 samples | met |
| lock_typ | `loop.locked` = 1 | 0 / 0 | | | loop (2) | open: a regression at 100 ps |
| skew | ≤ 20 ps | none / 253 | none / none | none / none | loop (2) | open |
| duty | 48 to 52 % | none / 90.8 | none / none | none / none | loop (2) | open |
| power | ≤ 200 mW | none / 141.4 | | | loop (2) | met at 300 ps |
| lock_all | `loop.locked` = 1 | 0 / 0 | 0 / 0 | none / none | loop (2) | open |
| model_agree, lock_time, relock_time | | | | | model | model not built |
| ripple_dj | ≤ 4 ps | | | | ripple | bench not built |
| b_swing (own) | ≥ 100 mV pp | 175.2 | 175.4 | 195.5 | channel | met |
| b_slope (own) | ≤ 1.7 ps/mV | 1.16 | 1.15 | 1.05 | channel | met |

(1) The line bench's slow run ends with "timestep too small" in the low band after a multiplexer
select change, so sign-off has no slow low-band figure; the slow high-band figures are printed
before it stops.

(3) The typ column of the line rows is from the CI run of commit 7501945; the fast and slow
columns read the same in the run of 21abad2, whose typ line cell had not printed when this was
written.

(4) The mirror bench printed these figures in the CI run of 21abad2, then exited 1 in its
die-to-die cases, so sign-off took no value from it; they met their rows in every earlier CI run.

(2) Loop figures are given as 100 ps / 300 ps channel. "none" is a row that stopped before the
figure; `signoff/pending` says where. The loop bench runs the plan's two-run substitute: a
settling run of eleven controller updates from six fine steps off on the fitted line, with the
copy path, the detector and the controller RTL on transistors and in `d_cosim`, then a
twenty-cycle window with both dies on transistors, whose held fine code steps by four fine steps
after five cycles.

The b_swing and b_slope rows are the project's own (`signoff/deskew.toml`): the 2.0 GHz clock at
the top die's converter input on the 300 ps channel, peak to peak, and how far a millivolt there
moves an edge, with the B end on its keeper alone. They hold at every corner since the top die
carries a keeper for the clock and a termination switched in only while the echo is armed
(design review, finding 20); the first loop's top die saw 44 mV there.

Table 2. Loop bench at typ, CI run of commit 21abad2 (schematic)

| Figure | 100 ps | 300 ps |
|---|---|---|
| channel, one side (`loop.chan_c_pf`) | 0.158 pF | 0.724 pF |
| calibrated mirror code (`loop.mirror_code`) | 17 | 118 |
| calibration error, one way (`loop.cal_error_ps`) | −0.82 ps | −0.74 ps |
| correctors in range, top / copy (`loop.dcc_*_in_range`) | 1 / 1 | 1 / 1 |
| settling run | stopped at 408 ns (design failure 54) | 10 of 11 updates, not judged (design failure 55) |
| window: `fb` against `clk_base` | none | −0.8 ps |
| window: skew, top-die duty (`loop.skew_ps`, `loop.duty_pct`) | none | 253 ps, 90.8 % |
| window: periods traced (designed) | none | 7 (2) |
| both dies (`loop.power_mw`) | none | 141.4 mW |
| `loop.locked` | none | 0 |

At typ the echo calibration now lands within a trim step on both channels (about 2.2 ps a
step) and all three correctors have a level inside their range, with the converter whose trim
acts after the gain. Neither loop row locks: the 100 ps settling deck stops on a NaN in the idle
detector's self-heating (design failure 54), and the 300 ps settling run ends one update short
of the eleven judged, because the judgement now reads each update one cycle after its end
(design failure 55). In the 300 ps window the copy path is in lock, but `clk_top` runs at 90.8 %
duty, not yet examined. `lock_typ` was met at 100 ps in the CI run of commit 7501945, so this
landing regresses it; the row stays on `signoff/pending` with these causes.

Every deck of the loop bench starts from a supply ramp with `uic`: the whole deck finds no
operating point, and `vbn` cannot be preset (design failure 30). The bias block's slow nodes,
every corrector with its filters and hold timer, and the idle timers are preset, and the
controller's tracking state is deposited through the co-simulation wrapper at the end of the
2 ns ramp, so the settling run tracks from 2.35 ns. `vbn` settles within 2 mV only after about
30 ns under the base die's load, so the line sweep and the window measure from 30 ns, and the
copy path's drift before the first update (`loop.copy_drift_ps`) includes that start.

The lock transient `doc/lock_transient.png` is still the one drawn from a direct run at typ on commit 29efd7a, before this landing; no settling run of this landing was judged.

The mirror bench's die-to-die cases print the 2.0 GHz clock-delay error left at the mirror code
that the echo picks, with the top die's rsil at ±14 % against the base die's and the top die
10 K warmer (a direct run at typ on commit e242658: 2 to 4 ps where the picked code stays in its coarse cell, 11 to 12 ps where it crosses into the next, 0.5 ps or less for 10 K). At the nominal code the copy's clock delay falls short of the
channel's by about 4 ps on the 100 ps channel and 31 ps on the 300 ps channel, because the
mirror's switched cells show the 2.0 GHz clock less of their capacitance than a pulse sees
(design failure 36); the series-R step is not built.

The top-die bench (`benches/top.py`, run outside sign-off) shows the converter settling at
49.3 to 49.9 % duty at 1.0 and 2.0 GHz on the 100 and 300 ps channels at every corner, the idle
detector arming 23 to 34 ns after the B end goes idle, and no echo after a reference stopped high
for 30 or 100 ns (design failures 37 to 49). The controller's cocotb bench (`logic`, Icarus, no
corners) runs 10 cases with 0 failures.

Every open row stands on `signoff/pending` with its reason. The CI run of `.ci/run` on a clean clone of commit 21abad2 with an empty `HOME` ended SIGNOFF
FAIL (exit 1) after 48 minutes 14 s of wall time and 207 minutes of CPU (12260 s user, 99 s
system) on 8 cores, inside the 75 minutes and six CPU-hours that CI is given, but not green: the
mirror bench exited 1 in its new die-to-die cases (its configuration did not list `cml_buf`,
which the calibration trial deck now holds), so the mirror rows, met before, had no value; the
power row at 100 ps had no figure and was not on that commit's pending list; and the typ and
slow line runs stopped at their operating point. A later commit adds `cml_buf` and the
calibration blocks to the mirror bench's cells and the power row to `signoff/pending`; no CI
run has been made of it. The previous complete CI run, on commit 7501945, ended SIGNOFF OPEN.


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
| `make lock` | runs the loop bench at the typical corner (the main job) |
| `make test` | installs the project's Python package, runs the unit tests and the controller's bench, then `signoff run` on `signoff/deskew.toml` |

`make lock` runs the loop bench at typ on the 300 ps channel: it sizes the channel, runs the
echo calibration and the corrector bisection on transistors, sweeps the forward line and copy path
for the fit, runs the settling run and the transistor window, and writes `doc/lock_transient.png`
from the settling run.

`make line`, `make mirror` and `make loop` run one bench at one corner (`CORNER=typ`, `slow` or
`fast`) while designing. CI runs `.ci/run`, which installs what it uses and calls `make test`.

## 5. Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one leaf block a file, and the levels `dll_base.sp`, `dll_top.sp`, `dll.sp` |
| `rtl/` | the controller `dll_ctrl` and its modules |
| `benches/` | ngspice benches driven from Python, the co-simulation hook-up and the loop bench |
| `weir/` | corners, the ngspice runner, edge measurement and code mapping |
| `tests/` | unit tests of the measurement code, and the controller's cocotb bench in `tests/logic/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | interfaces, design review record and design failures |
