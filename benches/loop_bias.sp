weir-echo loop bench: bias operating point for the deck presets
* -----------------------------------------------------------------------------
* loop_bias.sp  bias block alone at the corner
* -----------------------------------------------------------------------------
@HEADER@
@CELLS@

vcc     vcc 0 @VCC@
vdd     vdd 0 @VDD@
xbias   vbn vcc vdd 0 bias

.control
op
print all
.endc
.end
