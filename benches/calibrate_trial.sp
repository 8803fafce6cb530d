echo calibration trial, mirror code @COARSE@ @TRIM@
* -----------------------------------------------------------------------------
* calibrate_trial.sp  one echo calibration trial on transistors
* -----------------------------------------------------------------------------
@HEADER@
@CELLS@

* -----------------------------------------------------------------------------
* supplies, base clock and pulse generator
* -----------------------------------------------------------------------------
* clk_base comes from the reference buffer and conv_b on the bias of tx and
* tx_rep, as in dll_base, so a pulse tail that disturbs vbn costs pg an edge.
vcc      vcc      0 @VCC@
vdd      vdd      0 @VDD@
xcbias   cvbn vcc vdd 0 bias
@REFERENCE@
xrefbuf  refp refn t0p t0n vcc 0 cvbn cml_buf
xconvb   t0p t0n 0 clk_base vcc vdd 0 cvbn conv
vfire    fires    0 pwl(0 0 @FIRE_AT@ 0 @FIRE_UP@ @VDD@ @FIRE_OFF@ @VDD@ @FIRE_DOWN@ 0)
rfire    fires    fire 100
xpg      fire clk_base pulse vcc vdd 0 cvbn pg

* -----------------------------------------------------------------------------
* channel and mirror paths
* -----------------------------------------------------------------------------
* tx and tx_rep share the interpolator output, held still with en low.
vfinep   finep 0 @FINE_LOW@
vfinen   finen 0 @VCC@
xtx      finep finen pulse 0 am vcc vdd 0 cvbn tx
xtxrep   finep finen pulse 0 ar vcc vdd 0 cvbn tx
xch      am bm 0 channel c=@CAPACITANCE@
xchrep   ar br sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4
+        vcc vdd 0 ch_rep
@CODE@
xmbias   mvbn vcc vdd 0 bias
xmtop    bm clkm vcc vdd 0 mvbn dll_top
xrbias   rvbn vcc vdd 0 bias
xrtop    br clkr vcc vdd 0 rvbn dll_top

* -----------------------------------------------------------------------------
* receivers and arbiter
* -----------------------------------------------------------------------------
vcal_en  cal_ens  0 @VDD@
rcal_en  cal_ens  cal_en 100
xrx      am cal_en pulse echo vcc vdd 0 cvbn rx
xxrep    ar cal_en pulse echo_rep vcc vdd 0 cvbn rx
xsmp     echo echo_rep cal_late vcc vdd 0 cvbn cal_smp

* -----------------------------------------------------------------------------
* start
* -----------------------------------------------------------------------------
* Both top dies start armed, as after an idle of over 20 ns, with their
* correctors and conv_b's at mid-supply; pg's flops start cleared, or the first clk_base
* edges send a stray pulse. The node sets come from the parts' operating
* points, because the whole deck's own does not converge.
@START@
.option method=trap klu
.control
tran @STEP@ @T_END@ 0 @STEP@
wrdata waves.dat @VECTORS@
.endc
.end
