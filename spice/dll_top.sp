* -----------------------------------------------------------------------------
* dll_top.sp  top die: B-end keeper and termination, converter, echo, idle
* -----------------------------------------------------------------------------

.subckt dll_top b clk_top vcc vdd gnd vbn

* -----------------------------------------------------------------------------
* B end
* -----------------------------------------------------------------------------
* The termination is in only while the echo is armed; the converter's
* threshold is then fixed, and otherwise the B end's own mean.
xbterm b mean arm arm vcc vdd gnd bterm
xwb    b gnd cparasitic c=30f                         $ estimated wire load, pad to blocks

* The B end falls while tx sinks, so it goes to the inverting input and
* clk_top rises at the start of a tx pulse.
xconv  mean b arm clk_top vcc vdd gnd vbn conv
xecho  clk_top arm qual b disarm vcc vdd gnd vbn echo_drv
xidle  b clk_top disarm arm qual vcc vdd gnd vbn idle_det
.ends dll_top
