weir-echo loop bench: bias block alone or under a top die
* -----------------------------------------------------------------------------
* loop_bias.sp  bias block at the corner, its operating point or a load run
* -----------------------------------------------------------------------------
@HEADER@
@CELLS@

vcc     vcc 0 @VCC@
vdd     vdd 0 @VDD@
xbias   vbn vcc vdd 0 bias
@LOAD@

.control
@ANALYSIS@
.endc
.end
