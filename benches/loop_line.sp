weir-echo loop bench: forward line and copy path sweep for the settling run's fit
* -----------------------------------------------------------------------------
* loop_line.sp  forward path and copy path, one interpolator segment walked
* -----------------------------------------------------------------------------
@HEADER@
.include @STDCELLS@
@CELLS@

* -----------------------------------------------------------------------------
* supplies and reference
* -----------------------------------------------------------------------------
* The deck has no operating point that ngspice finds, so the supplies ramp
* from zero with uic.
vcc     vcc  0 pwl(0 0 @RAMP@ @VCC@)
vdd     vdd  0 pwl(0 0 @RAMP@ @VDD@)
vband   band 0 0
vspeed0 speed0 0 @SPEED0@
vspeed1 speed1 0 @SPEED1@
vrst    rst_n 0 @RESET@
vlow    low  0 0
vhigh   high 0 pwl(0 0 @RAMP@ @VDD@)
@REFERENCE@

* -----------------------------------------------------------------------------
* forward path as in dll_base, loaded by tx and tx_rep
* -----------------------------------------------------------------------------
xbias   vbn vcc vdd 0 bias
xrefbuf refp refn t0p t0n vcc 0 vbn cml_buf
xcell1  t0p t0n t1p t1n band speed0 speed1 vcc vdd 0 vbn dl_cell
xcell2  t1p t1n t2p t2n band speed0 speed1 vcc vdd 0 vbn dl_cell
xcell3  t2p t2n t3p t3n band speed0 speed1 vcc vdd 0 vbn dl_cell
xcell4  t3p t3n t4p t4n band speed0 speed1 vcc vdd 0 vbn dl_cell
xcell5  t4p t4n t5p t5n band speed0 speed1 vcc vdd 0 vbn dl_cell
xcell6  t5p t5n t6p t6n band speed0 speed1 vcc vdd 0 vbn dl_cell
xcell7  t6p t6n t7p t7n band speed0 speed1 vcc vdd 0 vbn dl_cell
xcell8  t7p t7n t8p t8n band speed0 speed1 vcc vdd 0 vbn dl_cell
xload8  t8p t8n t9p t9n band speed0 speed1 vcc vdd 0 vbn dl_cell
xeven   t0p t0n t2p t2n t4p t4n t6p t6n t8p t8n low high low low low
+       evenp evenn vcc vdd 0 vbn tapmux
xodd    t1p t1n t3p t3n t5p t5n t7p t7n vcc vcc low high low low low
+       oddp oddn vcc vdd 0 vbn tapmux
xpi     evenp evenn oddp oddn
+       w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24
+       w25 w26 w27 w28 w29 w30
+       mixp mixn vcc vdd 0 vbn pi
xpi_buf mixp mixn finep finen vcc 0 vbn pi_buf
xtx     finep finen low rst_n a vcc vdd 0 vbn tx
xtx_rep finep finen low rst_n arep vcc vdd 0 vbn tx
xconv_b t0p t0n 0 clk_base vcc vdd 0 vbn conv
xdiv2   t0p t0n half vcc vdd 0 vbn div2
xdiv8   half rst_n clk_ctl vdd 0 div8

* -----------------------------------------------------------------------------
* mirror at the calibrated code
* -----------------------------------------------------------------------------
xch_rep arep brep @MIRROR_BITS@ vcc vdd 0 ch_rep
xtop_rep brep fb vcc vdd 0 vbn dll_top

* -----------------------------------------------------------------------------
* interpolator weight walk
* -----------------------------------------------------------------------------
@WEIGHTS@

@START@
.option method=trap klu
.control
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata line.dat @VECTORS@
@READINGS@
.endc
.end
