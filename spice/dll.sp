* -----------------------------------------------------------------------------
* dll.sp  both dies; the channel joins a and b in the bench
* -----------------------------------------------------------------------------
.subckt dll
+ refp refn a b clk_top clk_base clk_ctl early edge_ok cal_late band speed0 speed1
+ even_sel0 even_sel1 even_sel2 even_sel3 even_sel4 odd_sel0 odd_sel1 odd_sel2 odd_sel3 w0
+ w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24
+ w25 w26 w27 w28 w29 w30 mir_sel0 mir_sel1 mir_sel2 mir_sel3 mir_sel4 mir_sel5 mir_sel6
+ mir_sel7 mir_trim0 mir_trim1 mir_trim2 mir_trim3 mir_trim4 tx_en tx_rep_en fire cal_en
+ rst_n vcc vdd gnd
Xbase
+ refp refn a clk_base clk_ctl early edge_ok cal_late band speed0 speed1 even_sel0
+ even_sel1 even_sel2 even_sel3 even_sel4 odd_sel0 odd_sel1 odd_sel2 odd_sel3 w0 w1 w2 w3
+ w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27
+ w28 w29 w30 mir_sel0 mir_sel1 mir_sel2 mir_sel3 mir_sel4 mir_sel5 mir_sel6 mir_sel7
+ mir_trim0 mir_trim1 mir_trim2 mir_trim3 mir_trim4 tx_en tx_rep_en fire cal_en rst_n vcc
+ vdd gnd dll_base
Xtop      b clk_top vcc vdd gnd vbn_top dll_top
Xbias_top vbn_top vcc vdd gnd bias
.ends dll
