* -----------------------------------------------------------------------------
* dll_top.sp  top die: B-end termination, converter, echo, idle
* -----------------------------------------------------------------------------

.subckt dll_top b clk_top vcc vdd gnd vbn

* -----------------------------------------------------------------------------
* B-end termination and converter threshold
* -----------------------------------------------------------------------------
xrterm vcc b gnd rsil w=4u l=85u                      $ 150 ohm, wide for 5.2 mA
xrtop  vcc bref gnd rsil w=1u l=34u                   $ 0.1 V below vcc with xrbot
xrbot  bref gnd gnd rsil w=0.5u l=410u                $ ratio holds at every corner
xcref  bref gnd cap_cmim w=26u l=26u                  $ 1 pF, quiet threshold
xwb    b gnd cparasitic c=30f                         $ estimated wire load, pad to blocks

* The B end falls while tx sinks, so it goes to the inverting input and
* clk_top rises at the start of a tx pulse.
xconv  bref b arm clk_top vcc vdd gnd vbn conv
xecho  clk_top arm qual b disarm vcc vdd gnd vbn echo_drv
xidle  b clk_top disarm arm qual vcc vdd gnd vbn idle_det
.ends dll_top
