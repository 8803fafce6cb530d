* -----------------------------------------------------------------------------
* dll_base.sp  base die: line, interpolator, drivers, mirror, detector
* -----------------------------------------------------------------------------
.subckt dll_base
+ refp refn a clk_base clk_ctl early edge_ok cal_late band speed0 speed1 even_sel0
+ even_sel1 even_sel2 even_sel3 even_sel4 odd_sel0 odd_sel1 odd_sel2 odd_sel3 w0 w1 w2 w3
+ w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27
+ w28 w29 w30 mir_sel0 mir_sel1 mir_sel2 mir_sel3 mir_sel4 mir_sel5 mir_sel6 mir_sel7
+ mir_trim0 mir_trim1 mir_trim2 mir_trim3 mir_trim4 tx_en tx_rep_en fire cal_en rst_n vcc
+ vdd gnd

* bias and reference fan-out
Xbias     vbn vcc vdd gnd bias
Xrefbuf   refp refn t0p t0n vcc gnd vbn cml_buf

* forward line, and a ninth cell that loads the last tap as the others
Xcell1    t0p t0n t1p t1n band speed0 speed1 vcc vdd gnd vbn dl_cell
Xcell2    t1p t1n t2p t2n band speed0 speed1 vcc vdd gnd vbn dl_cell
Xcell3    t2p t2n t3p t3n band speed0 speed1 vcc vdd gnd vbn dl_cell
Xcell4    t3p t3n t4p t4n band speed0 speed1 vcc vdd gnd vbn dl_cell
Xcell5    t4p t4n t5p t5n band speed0 speed1 vcc vdd gnd vbn dl_cell
Xcell6    t5p t5n t6p t6n band speed0 speed1 vcc vdd gnd vbn dl_cell
Xcell7    t6p t6n t7p t7n band speed0 speed1 vcc vdd gnd vbn dl_cell
Xcell8    t7p t7n t8p t8n band speed0 speed1 vcc vdd gnd vbn dl_cell
Xload8    t8p t8n t9p t9n band speed0 speed1 vcc vdd gnd vbn dl_cell

* tap multiplexers, interpolator and its buffer
Xeven     t0p t0n t2p t2n t4p t4n t6p t6n t8p t8n even_sel0 even_sel1 even_sel2 even_sel3 even_sel4
+         evenp evenn vcc vdd gnd vbn tapmux
Xodd      t1p t1n t3p t3n t5p t5n t7p t7n vcc vcc odd_sel0 odd_sel1 odd_sel2 odd_sel3 gnd
+         oddp oddn vcc vdd gnd vbn tapmux
Xpi       evenp evenn oddp oddn
+         w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24
+         w25 w26 w27 w28 w29 w30
+         mixp mixn vcc vdd gnd vbn pi
Xpi_buf   mixp mixn finep finen vcc gnd vbn pi_buf

* channel driver and mirror
Xtx       finep finen pulse tx_en a vcc vdd gnd vbn tx
Xtx_rep   finep finen pulse tx_rep_en arep vcc vdd gnd vbn tx
Xch_rep   arep brep mir_sel0 mir_sel1 mir_sel2 mir_sel3 mir_sel4 mir_sel5 mir_sel6 mir_sel7
+         mir_trim0 mir_trim1 mir_trim2 mir_trim3 mir_trim4 vcc vdd gnd ch_rep
Xtop_rep  brep fb vcc vdd gnd vbn dll_top

* base clock, detector, dividers
Xconv_b   t0p t0n gnd clk_base vcc vdd gnd vbn conv
Xpd       clk_base fb early edge_ok vcc vdd gnd vbn pd
Xdiv2     t0p t0n half vcc vdd gnd vbn div2
Xdiv8     half rst_n clk_ctl vdd gnd div8

* echo calibration
Xpg       fire clk_base pulse vcc vdd gnd vbn pg
Xrx       a cal_en pulse echo vcc vdd gnd vbn rx
Xx_rep    arep cal_en pulse echo_rep vcc vdd gnd vbn rx
Xcal_smp  echo echo_rep cal_late vcc vdd gnd vbn cal_smp
.ends dll_base
