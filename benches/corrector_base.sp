* weir-echo corrector deck: reference buffer and the base-die converter
@HEADER@
@CELLS@

* ---------------------------------------------------------------- supplies
vcc     vcc    0     @VCML@
vdd     vdd    0     @VDD@

* ---------------------------------------------------------------- clock
* 2.0 GHz reference from a 50 ohm source with 25 ps edges, as the loop bench drives it
* It starts balanced, so each pair starts near its running temperature.
vclkc   clkc   0     @CLOCK_MID@
vclkp   clkps  clkc  @CLOCK_P@
vclkn   clkns  clkc  @CLOCK_N@
rclkp   clkps  refp  50
rclkn   clkns  refn  50

* ---------------------------------------------------------------- path
xbias   vbn    vcc   vdd 0 bias
xrefbuf refp   refn  t0p t0n vcc 0 vbn cml_buf
xconvb  t0p    t0n   0 clk vcc vdd 0 vbn conv

* ---------------------------------------------------------------- corrector
@CORRECTOR@

@NODESET@
* Sparse solver, not KLU: KLU refuses the node sets of the bias block's
* divider nodes, and without them the copy's confirming deck at typ on the
* 300 ps channel found no operating point (design failure 73).
.option method=trap
.control
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata @WAVE@ v(clk) v(@DCC@) v(@SENSE@)
.endc
.end
