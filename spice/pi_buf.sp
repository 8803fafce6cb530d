* -----------------------------------------------------------------------------
* pi_buf.sp  interpolator buffer, two limiting stages, 2 mA
* -----------------------------------------------------------------------------
* Both stages drop 0.3 V on a load at the full tail current, as the pi does,
* which puts the output at the levels the tx input followers were set for. The
* swing holds at every corner because load and tail resistors are both rsil.
.subckt pi_buf inp inn outp outn vcc gnd vbn

* first stage
xq1     midn inp  tail1 gnd npn13G2 Nx=1                  $ 1 mA at typ, under half of ikf
xq2     midp inn  tail1 gnd npn13G2 Nx=1                  $ matched to xq1
xqt1    tail1 vbn emit1 gnd npn13G2 Nx=2                  $ two unit tails, 1 mA
xrt1    emit1 gnd gnd       rsil w=1u l=28u               $ two units wide, 0.2 V at 1 mA
xr1p    vcc  midp gnd       rsil w=1u l=42u               $ 300 ohm, 0.3 V swing at 1 mA
xr1n    vcc  midn gnd       rsil w=1u l=42u               $ matched to xr1p

* second stage
xq3     outn midp tail2 gnd npn13G2 Nx=1                  $ matched to xq1
xq4     outp midn tail2 gnd npn13G2 Nx=1                  $ matched to xq1
xqt2    tail2 vbn emit2 gnd npn13G2 Nx=2                  $ matched to xqt1
xrt2    emit2 gnd gnd       rsil w=1u l=28u               $ matched to xrt1
xr2p    vcc  outp gnd       rsil w=1u l=42u               $ 300 ohm, common mode 0.15 V below vcc as from pi
xr2n    vcc  outn gnd       rsil w=1u l=42u               $ matched to xr2p

* wire loads
xwmp    midp gnd            cparasitic c=5f               $ estimated wire load, between the stages
xwmn    midn gnd            cparasitic c=5f               $ estimated wire load, between the stages
xwp     outp gnd            cparasitic c=10f              $ estimated wire load, to tx and tx_rep
xwn     outn gnd            cparasitic c=10f              $ estimated wire load, to tx and tx_rep
.ends pi_buf
