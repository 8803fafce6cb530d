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
| pd_offset | within ±6 ps, 3σ | −4.70 to +4.43 | | | pd, 30 samples | met |
| lock_typ | `loop.locked` = 1 | 0 / 0 | | | loop (3) | open |
| skew | ≤ 20 ps | 7.2 / 49.9 | none | none | loop (3) | open |
| duty | 48 to 52 % | 49.5 / 38.7 | none | none | loop (3) | open |
| power | ≤ 200 mW | 146.8 / 146.2 | | | loop (3) | met |
| lock_all | `loop.locked` = 1 | 0 / 0 | none | none | loop (3) | open |
| model_agree, lock_time, relock_time | | | | | model | model not built |
| ripple_dj | ≤ 4 ps | | | | ripple | bench not built |

(1) The line bench's slow run ends with "timestep too small" in the low band after a multiplexer
select change, so sign-off has no slow figure; the slow high-band figures are from a direct run of
`benches/line.py` at slow, printed before it stopped.

(2) From `signoff sim` of the mirror bench at each corner on this commit's blocks (the echo driver,
idle detector and converter changed since the last CI run).

(3) Loop figures are given as 100 ps / 300 ps channel, from the loop bench's typ cells in the CI
run of commit 368cdc5 (schematic). At typ the settling run and the window complete on both
channels, and `loop.locked` is 0 on both, after three recorded attempts (design failures 27 to
29). On the 100 ps channel the settling run started 14 ps (about 2.3 fine steps) from where the
detector held the dither, where the fit put four steps, so it checked the direction of only one
update where the judgement asks for two; its window is in lock. On the 300 ps channel the copy
path moves by about 50 ps in the first 40 ns of tracking and does not settle within the decks
(design failure 29): the settling run needs eight steps, only three updates follow the
absorption, and the window starts far from steady state (design failure 28). At slow and fast the
same CI run stopped before the window: in the echo calibration (slow, 100 ps), at the corrector
bisection (slow 300 ps: no top-die level for 50 % duty, design failure 21; fast 100 ps: a
corrector deck's operating point stopped with "Unable to find definition of model" for a `rsil`
in `tx`), or at the 85-minute time-out during the settling run (fast, 300 ps).

Table 2. Loop bench at typ, CI run of commit 368cdc5 (schematic)

| Figure | 100 ps | 300 ps |
|---|---|---|
| channel step delay (`loop.chan_step_ps`) | 100.0 ps | 300.0 ps |
| channel clock delay at 2.0 / 1.0 GHz | 92.4 / 99.1 ps | 176.0 / 247.2 ps |
| calibrated mirror code, coarse/trim | 0/18 | 4/3 |
| calibration error, one way (`loop.cal_error_ps`) | −0.79 ps | −0.70 ps |
| settled corrector, top / copy (`loop.dcc_*_v`) | 0.370 / 0.396 V | 0.643 / 0.647 V |
| largest fine step of the fitted line | 6.04 ps | 6.03 ps |
| settling run: fitted lock position, start | 78, 82 | 177, 181 |
| settling run: updates, directions checked, wrong | 7, 1, 0 | 9, 4, 0 |
| settling run: held positions, updates after absorption | 78 to 80, 5 | 173 to 175, 3 |
| settling run: mean error while held | −3.2 ps | −2.0 ps |
| window: mean `fb` against `clk_base` before the step | 0.7 ps | 43.6 ps, drifting |
| window: step traced, periods (designed) | 1 (1), against the step | 3 (2) |
| window: skew with the largest fine step (`loop.skew_ps`) | 7.2 ps | 49.9 ps |
| window: top-die duty (`loop.duty_pct`) | 49.5 % | 38.7 % |
| window: both dies (`loop.power_mw`) | 146.8 mW | 146.2 mW |
| CPU: channel, calibration, correctors, line fit | 132, 283, 386, 505 s | 125, 276, 531, 513 s |
| CPU: settling run, window | 1995, 1004 s | 2027, 1003 s |

The lock transient of the 300 ps settling run (fitted line, transistor copy path and detector,
controller RTL in `d_cosim`, same CI run) is `doc/lock_transient.png`, written by
`benches/plot_lock.py`: the copy path's error falls from 48 ps to 0 in the first 40 ns of
tracking while the loop takes one step, climbs back to 17 ps, and the loop then walks down one
step an update to dither between positions 173 and 175.

The echo calibration now converges on transistors: over channels of 100 to 300 ps at typ every
search ended within one trim step of the mirror sweep's match (calibration trials, design failure
12). The base-die corrector cannot reach 50 % duty at any level (design failure 21); the loop uses
only the rising edge of `clk_base`.

The controller's cocotb bench (`logic`, Icarus, no corners) runs 10 cases with 0 failures and 0
unknown outputs after reset. The channel bench (`benches/channel.py`, typ) shows why the mirror
copies the channel network: a channel with a 300 ps step delay delays the 2.0 GHz clock by only
176.6 ps and the 1.0 GHz clock by 248.1 ps.

Every open row stands on `signoff/pending` with its reason. The latest CI run of `.ci/run`, on a
clean clone of commit 368cdc5 with an empty `HOME`, ended SIGNOFF OPEN with 8 of 25 items met
(mirror rows, `pd_offset`, `power`, the three logic rows) and took 5691 s (about 95 minutes) of
wall time and 373 minutes of user CPU on this machine with 8 cores: inside the 100 minutes that
CI may take, over the plan's four hours of CPU. Its typ loop figures are those of Table 2. The
loop bench's fast 300 ps cell reached its 85-minute time-out in the settling run; that cell, the
longest, sets the wall time. Later commits change only documents.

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
