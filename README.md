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
| lock_typ, lock_all, skew, duty, power | | none | none | none | loop | open (3) |
| model_agree, lock_time, relock_time | | | | | model | model not built |
| ripple_dj | ≤ 4 ps | | | | ripple | bench not built |

(1) The line bench's slow run ends with "timestep too small" in the low band after a multiplexer
select change, so sign-off has no slow figure; the slow high-band figures are from a direct run of
`benches/line.py` at slow, printed before it stopped.

(2) From `signoff sim` of the mirror bench at each corner on this commit's blocks (the echo driver,
idle detector and converter changed since the last CI run).

(3) The loop bench (`benches/loop.py`) now runs in sign-off at 100 and 300 ps. At typ its
calibration, corrector, fit and copy-path runs complete, and its settling run stops with "timestep
too small" 5 to 40 ns after the controller starts `tx_rep` (design failure 27), so no loop row has
a figure yet. At slow and fast the CI run stopped earlier: in the echo calibration (slow,
100 ps), at the corrector bisection with no top-die level for 50 % duty (slow 300 ps, fast
100 ps), or at the first time point of the settling run (fast, 300 ps). Table 2 gives what the
typ runs printed before they stopped.

Table 2. Loop bench at typ, direct runs of `benches/loop.py` on this commit (schematic)

| Figure | 100 ps | 300 ps |
|---|---|---|
| channel step delay (`loop.chan_step_ps`) | 100.0 ps | 300.0 ps |
| channel clock delay at 2.0 / 1.0 GHz | 92.4 / 99.1 ps | 176.0 / 247.2 ps |
| calibrated mirror code, coarse/trim | 0/18 | 4/3 |
| calibration error, one way (`loop.cal_error_ps`) | −0.79 ps | −0.70 ps |
| settled corrector, top / copy (`loop.dcc_*_v`) | 0.370 / 0.396 V | 0.643 / 0.647 V |
| largest fine step of the fitted line | 6.04 ps | 6.03 ps |
| CPU: channel, calibration, correctors, line fit | 173, 281, 362, 540 s | 180, 268, 489, 554 s |

The echo calibration now converges on transistors: over channels of 100 to 300 ps at typ every
search ended within one trim step of the mirror sweep's match (calibration trials, design failure
12). The base-die corrector cannot reach 50 % duty at any level (design failure 21); the loop uses
only the rising edge of `clk_base`. A whole-loop transistor window at typ with unsettled
correctors ran earlier at about 14 s of CPU a nanosecond and drew about 163 mW.

The controller's cocotb bench (`logic`, Icarus, no corners) runs 10 cases with 0 failures and 0
unknown outputs after reset. The channel bench (`benches/channel.py`, typ) shows why the mirror
copies the channel network: a channel with a 300 ps step delay delays the 2.0 GHz clock by only
176.6 ps and the 1.0 GHz clock by 248.1 ps.

Every open row stands on `signoff/pending` with its reason. The latest CI run of `.ci/run`
took 2545 s (about 42 minutes) on this machine, with 8 cores, on a clean clone of commit
fbb0f6f; later commits change only documents and the pending reasons.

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
for the fit, and then runs the settling run, which does not yet complete (design failure 27). On
success it would go on to the transistor window and write `doc/lock_transient.png`.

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
