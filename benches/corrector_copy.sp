* weir-echo corrector deck: tx_rep, ch_rep and the copy of the top die
@HEADER@
@CELLS@

* ---------------------------------------------------------------- supplies
vcc     vcc    0     @VCML@
vdd     vdd    0     @VDD@

* ---------------------------------------------------------------- clock
* 2.0 GHz CML from a 50 ohm source with 20 ps edges, as the interpolator drives tx_rep
* It starts balanced, so each pair starts near its running temperature.
vclkc   clkc   0     @CLOCK_MID@
vclkp   clkps  clkc  @CLOCK_P@
vclkn   clkns  clkc  @CLOCK_N@
rclkp   clkps  inp   50
rclkn   clkns  inn   50

* ---------------------------------------------------------------- path
* mirror code (@COARSE@, @TRIM@) on the select and trim lines
xbias   vbn    vcc   vdd 0 bias
xtx     inp    inn   0 vdd a vcc vdd 0 vbn tx
xmirror a      b     @MIRROR_LINES@ vcc vdd 0 ch_rep
xtop    b      clk   vcc vdd 0 vbn dll_top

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
