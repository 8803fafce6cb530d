weir-echo loop bench: settling run on the fitted line
* -----------------------------------------------------------------------------
* loop_settle.sp  fitted line, transistor copy path, controller in d_cosim
* -----------------------------------------------------------------------------
@HEADER@
@CELLS@

* -----------------------------------------------------------------------------
* supplies, reset and always-on clock
* -----------------------------------------------------------------------------
* The deck has no operating point that ngspice finds, so the supplies ramp
* from zero with uic.
vcc     vcc     0 pwl(0 0 @RAMP@ @VCC@)
vdd     vdd     0 pwl(0 0 @RAMP@ @VDD@)
vrst    rst_src 0 @RESET@
rrst    rst_src rst_n 50
vaon    aon_src 0 pulse(0 @VDD@ 1n 50p 50p @AON_HIGH@ @AON_PERIOD@)
raon    aon_src clk_aon 50
vlate   cal_late 0 0
vpulse  pulse 0 0
@REFERENCE@

* -----------------------------------------------------------------------------
* base die: reference buffer, base converter, detector
* -----------------------------------------------------------------------------
* The cml_buf loads stand for the first delay cell and div2 on the buffer.
xbias   vbn vcc vdd 0 bias
xrefbuf refp refn t0p t0n vcc 0 vbn cml_buf
xload1  t0p t0n l1p l1n vcc 0 vbn cml_buf
xload2  t0p t0n l2p l2n vcc 0 vbn cml_buf
xconv_b t0p t0n 0 clk_base vcc vdd 0 vbn conv
xpd     clk_base fb early edge_ok vcc vdd 0 vbn pd

* -----------------------------------------------------------------------------
* fitted forward line and interpolator
* -----------------------------------------------------------------------------
* Tap delays in ns as volts. The interpolator's delay moves from the earlier
* of its two taps towards the later one by the fitted shape of the weight on
* the later tap.
bdeven  deven 0 v=(@EVEN_SUM@)/@VDD@
bdodd   dodd  0 v=(@ODD_SUM@)/@VDD@
bshare  share 0 v=(@WEIGHT_SUM@)/@VDD@/31
blate   late  0 v=v(dodd) >= v(deven) ? v(share) : 1 - v(share)
bshape  shape 0 v=v(late) + @C2@*(v(late)*v(late) - v(late)) + @C3@*(v(late)*v(late)*v(late) - v(late))
btline  tline 0 v=min(v(deven), v(dodd)) + v(shape)*abs(v(dodd) - v(deven))
* Common mode, swing and 20-80 % rise are the interpolator output's in the
* line sweep: a larger swing switches tx_rep earlier. The levels follow the
* supply ramp, as the reference's do, since at full level from the first
* time point they forward-bias tx_rep's inputs; the swing grows from zero
* over the reference's first half period.
bgrow   grow  0 v=min(1, max(0, (time - @T0@)*2*@FREQ@))
bfinep  finep 0 v=(v(vcc)/@VCC@)*(@MID@ + v(grow)*@HALF@*tanh(@GAIN@*sin(6.283185307*@FREQ@*(time - @T0@ - v(tline)*1e-9)))/tanh(@GAIN@))
bfinen  finen 0 v=(v(vcc)/@VCC@)*(@MID@ - v(grow)*@HALF@*tanh(@GAIN@*sin(6.283185307*@FREQ@*(time - @T0@ - v(tline)*1e-9)))/tanh(@GAIN@))

* -----------------------------------------------------------------------------
* mirror: replica driver, replica channel, copy of the top die
* -----------------------------------------------------------------------------
xtx_rep finep finen pulse tx_rep_en arep vcc vdd 0 vbn tx
xch_rep arep brep mir_sel0 mir_sel1 mir_sel2 mir_sel3 mir_sel4 mir_sel5 mir_sel6 mir_sel7
+       mir_trim0 mir_trim1 mir_trim2 mir_trim3 mir_trim4 vcc vdd 0 ch_rep
xtop_rep brep fb vcc vdd 0 vbn dll_top

* -----------------------------------------------------------------------------
* fitted dividers: sixteen reference edges a controller clock
* -----------------------------------------------------------------------------
adref   [refp_src] [div_ref] div_adc
adiv1   div1n div_ref zero zero div1 div1n div_flop
adiv2   div2n div1n   zero zero div2 div2n div_flop
adiv3   div3n div2n   zero zero div3 div3n div_flop
adiv4   div4n div3n   zero zero div4 div4n div_flop
adzero  zero div_zero
addly   div4 div_late div_delay
adctl   [div_late] [clk_ctl] div_dac
.model div_adc   adc_bridge(in_low=@REF_MID@ in_high=@REF_MID@ rise_delay=1e-12 fall_delay=1e-12)
.model div_flop  d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model div_zero  d_pulldown
.model div_delay d_buffer(rise_delay=@DIV_DELAY@ fall_delay=@DIV_DELAY@)
.model div_dac   dac_bridge(out_low=0 out_high=@VDD@ out_undef=@VDD_HALF@ t_rise=50e-12 t_fall=50e-12)

* -----------------------------------------------------------------------------
* controller
* -----------------------------------------------------------------------------
@CONTROLLER@

@START@
.option method=trap klu
* XSPICE lowers trtol to 1 for the whole deck when A devices are present;
* the analog decks of this bench run at the default of 7.
.control
set xtrtol=7
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata settle.dat @VECTORS@
.endc
.end
