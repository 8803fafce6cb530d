weir-echo loop bench: transistor window started in lock
* -----------------------------------------------------------------------------
* loop_window.sp  both dies, channel and mirror, codes held, then stepped
* -----------------------------------------------------------------------------
@HEADER@
.include @STDCELLS@
@CELLS@

* -----------------------------------------------------------------------------
* supplies and controls
* -----------------------------------------------------------------------------
* The deck has no operating point that ngspice finds, so the supplies ramp
* from zero with uic.
vcc     vcc   0 pwl(0 0 @RAMP@ @VCC@)
vdd     vdd   0 pwl(0 0 @RAMP@ @VDD@)
vrst    rst_src 0 @RESET@
rrst    rst_src rst_n 50
@REFERENCE@
@CODES@

* -----------------------------------------------------------------------------
* both dies and the bench channel
* -----------------------------------------------------------------------------
xdll    @PORTS@ dll
xchan   a b 0 channel c=@CHANNEL_C@

* -----------------------------------------------------------------------------
* start
* -----------------------------------------------------------------------------
@AID@
@START@
.option method=trap klu
.control
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata window.dat @VECTORS@
.endc
.end
