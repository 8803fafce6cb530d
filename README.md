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
the named bench at the named corner, as printed by `signoff run` unless the run column says
otherwise. Table 1 lists the binding rows of the specification.

Table 1. Binding rows

| Row | Limit | typ | fast | slow | Run | State |
|---|---|---|---|---|---|---|
| span_hi | ≥ 550 ps | 1100 | 694 | 1740 (1) | line | open: slow run stops |
| span_lo | ≥ 1100 ps | 1948 | 1212 | none (1) | line | open: slow run stops |
| cover_hi | ≥ 1.0 | 0.984 | 1.001 | 0.976 (1) | line | open: tap loading |
| cover_lo | ≥ 1.0 | 1.001 | 1.002 | none (1) | line | open: slow run stops |
| runt_hi | ≥ 40 % | 49.2 | 49.4 | 45.1 (1) | line | open: slow run stops |
| runt_lo | ≥ 40 % | 49.7 | 49.5 | none (1) | line | open: slow run stops |
| mirror_short | ≤ 100 ps | 56.5 | 36.0 | 93.4 | mirror (2) | met |
| mirror_long | ≥ 300 ps | 547.0 | 337.8 | 906.0 | mirror (2) | met |
| mirror_cover | ≥ 1.0 | 1.292 | 1.290 | 1.294 | mirror (2) | met |
| pd_offset | within ±6 ps, 3σ | −4.75 to +4.62 | | | pd, 30 samples | met |
| lock_typ | `loop.locked` = 1 | 1 / 0 | | | loop (3) | open: met at 100 ps |
| skew | ≤ 20 ps | 9.31 / 35.5 | none / 8.99 | none / none | loop (3) | open |
| duty | 48 to 52 % | 50.40 / 50.28 | none / 49.63 | none / none | loop (3) | open |
| power | ≤ 200 mW | 144.8 / 143.8 | | | loop (3) | met |
| lock_all | `loop.locked` = 1 | 1 / 0 | none / 0 | none / none | loop (3) | open |
| model_agree, lock_time, relock_time | | | | | model | model not built |
| ripple_dj | ≤ 4 ps | | | | ripple | bench not built |

(1) The line bench's slow run ends with "timestep too small" in the low band after a multiplexer
select change, so sign-off has no slow figure; the slow high-band figures are from a direct run of
`benches/line.py` at slow, printed before it stopped.

(2) From the CI run of commit 7501945.

(3) Loop figures are given as 100 ps / 300 ps channel, from the loop bench's typ cells in
the CI run of commit 7501945 (schematic). The loop bench runs the plan's two-run substitute: a settling run of
eleven controller updates from five fine steps off on the fitted line, with the copy path, the
detector and the controller RTL on transistors and in `d_cosim`, then a twenty-cycle window with
both dies on transistors, whose held fine code steps by four fine steps after five cycles. On the
100 ps channel both runs pass and `loop.locked` is 1. On the 300 ps channel the settling run
settles, but in the window the copy path and the top die still drift by 8 to 20 ps a period from
30 ns, with about 40 mV of clock at the top die's input (design review, finding 20); the window's
error reads about −20 ps and its traced period count is off by one, so `loop.locked` is 0 there.

Table 2. Loop bench at typ, CI run of commit 7501945 (schematic)

| Figure | 100 ps | 300 ps |
|---|---|---|
| channel step delay (`loop.chan_step_ps`) | 100.0 ps | 300.0 ps |
| channel clock delay at 2.0 / 1.0 GHz | 92.4 / 99.1 ps | 176.0 / 247.2 ps |
| calibrated mirror code, coarse/trim | 0/18 | 4/3 |
| calibration error, one way (`loop.cal_error_ps`) | −0.79 ps | −0.70 ps |
| settled corrector, top / copy (`loop.dcc_*_v`) | 0.370 / 0.394 V | 0.643 / 0.645 V |
| detector offset, nominal (`loop.pd_offset_ps`) | +0.16 ps | +0.16 ps |
| largest fine step of the fitted line | 6.20 ps | 6.20 ps |
| settling run: fitted lock position, start, tracking from | 77, 82, 2.36 ns | 166, 171, 2.36 ns |
| settling run: updates, moves, directions checked, wrong | 11, 7, 2, 0 | 11, 9, 3, 0 |
| settling run: last four positions' span, mean error | 1, −0.08 ps | 1, −1.34 ps |
| settling run: settled (`loop.settle_settled`) | 1 | 1 |
| window: position, stepped to | 80, 84 | 174, 178 |
| window: mean `fb` against `clk_base` before the step | +1.5 ps | −19.1 ps, drifting |
| window: periods traced (designed) | 1 (1) | 1 (2) |
| window: decisions against the step, judged | 13 of 13 | 14 of 14 |
| window: skew with the largest fine step (`loop.skew_ps`) | 9.31 ps | 35.5 ps |
| window: top-die duty (`loop.duty_pct`) | 50.40 % | 50.28 % |
| window: both dies (`loop.power_mw`) | 144.8 mW | 143.8 mW |
| `loop.locked` | 1 | 0 |
| CPU: channel, calibration, correctors, detector offset | 84, 160, 151, 15 s | 86, 165, 185, 13 s |
| CPU: line sweep (43.5 ns), rate | 177 s, 4.1 s/ns | 196 s, 4.5 s/ns |
| CPU: settling run (458.5 ns), rate | 721 s, 1.6 s/ns | 758 s, 1.7 s/ns |
| CPU: window (40.5 ns), rate | 359 s, 8.9 s/ns | 350 s, 8.7 s/ns |
| CPU of the row (`loop.cpu_s`) | 1666 s (27.8 min) | 1753 s (29.2 min) |

The detector's offset in Table 2 is the detector bench's own bisection at the corner, on nominal
devices, as the settling judgement uses it. An update's direction is checked only where the error
before it exceeds that offset plus one fine step and its votes come after the bias has settled
(30 ns); the settling run is settled when no checked update is wrong, at least two are checked,
the last four hold within two positions and their mean error lies within one fine step plus 6 ps.
The window must show the designed whole periods from the marked interpolator edge to the marked
feedback edge, and every detector decision from its first answer to the marked edge on must ask
for the other way, at least five.

Every deck of the loop bench starts from a supply ramp with `uic`: the whole deck finds no
operating point, and `vbn` cannot be preset (design failure 30). The bias block's slow nodes,
every corrector with its filters and hold timer, and the idle timers are preset, and the
controller's tracking state is deposited through the co-simulation wrapper at the end of the
2 ns ramp, so the settling run tracks from 2.35 ns. `vbn` settles within 2 mV only after about
30 ns under the base die's load, so the line sweep and the window measure from 30 ns, not the
15 ns that design review finding 21 asks for.

The lock transient of the 300 ps settling run (fitted line, transistor copy path and detector,
controller RTL in `d_cosim`) is `doc/lock_transient.png`, written by `benches/plot_lock.py` from a
direct run of `benches/loop.py` at typ on commit 29efd7a (with the detector before its change to
one instance a device): the copy path's error moves from +10 ps to −17 ps over the first
120 ns as its corrector resumes, while the loop walks from position 171 up to dither between 173
and 174 at −4.5 and 0 ps.

The echo calibration now converges on transistors: over channels of 100 to 300 ps at typ every
search ended within one trim step of the mirror sweep's match (calibration trials, design failure
12). The base-die corrector cannot reach 50 % duty at any level (design failure 21); the loop uses
only the rising edge of `clk_base`.

The controller's cocotb bench (`logic`, Icarus, no corners) runs 10 cases with 0 failures and 0
unknown outputs after reset. The channel bench (`benches/channel.py`, typ) shows why the mirror
copies the channel network: a channel with a 300 ps step delay delays the 2.0 GHz clock by only
176.6 ps and the 1.0 GHz clock by 248.1 ps.

Every open row stands on `signoff/pending` with its reason. The latest CI run of `.ci/run`, on a
clean clone of commit 7501945 with an empty `HOME`, ended SIGNOFF OPEN with 8 of 25 items met
(mirror rows, `pd_offset`, `power`, the three logic rows). It took 2707 s (45 minutes) of wall
time and 173 minutes of CPU (10303 s user, 78 s system) on this machine with 8 cores, inside the
75 minutes of wall time and six CPU-hours that CI is given; its loop cells took 1666 s (typ,
100 ps), 1753 s (typ, 300 ps) and 2466 s (fast, 300 ps) of CPU each, and the three others stopped
early (see `lock_all` on `signoff/pending`). On a 2-core machine the same CI would not fit its
120 minutes. Later commits change only documents and one docstring.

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
