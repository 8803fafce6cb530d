* -----------------------------------------------------------------------------
* pg.sp  calibration pulse, six ref periods, retimed to ref
* -----------------------------------------------------------------------------
* Kit stdcells; the deck includes sg13g2_stdcell.spice. fire comes from the
* clk_ctl domain at an unknown phase of ref, so it passes two synchronising
* flops. The pulse is six ref periods long (3 ns at 2.0 GHz, 6 ns at 1.0
* GHz): the top die qualifies a pulse that holds for over 1 ns (1.64 ns at
* the slow RC corner), and the echo is launched on the pulse's trailing edge.
* It leaves a ref-clocked flop, so it starts one clock-to-output delay after
* a rising ref edge. fire must stay high for six ref periods and then low for
* six before it rises again, or the pulse is cut short; each rising edge of
* fire gives one pulse. After power-up the flops may hold a pulse of up to
* eight periods, which the first ref cycles clear. vcc and vbn are unused.
.subckt pg fire ref pulse vcc vdd gnd vbn

* ---------------------------------------------------------------- synchroniser
xs1     s1    ref   fire  vdd   vdd gnd sg13g2_dfrbpq_1           $ first synchronising flop
xs2     s2    s2n   ref   s1    vdd vdd gnd sg13g2_dfrbp_1        $ second flop, inverted output for the gate

* ---------------------------------------------------------------- six-period delay
xs3     s3    ref   s2    vdd   vdd gnd sg13g2_dfrbpq_1           $ delay stage 1
xs4     s4    ref   s3    vdd   vdd gnd sg13g2_dfrbpq_1           $ delay stage 2
xs5     s5    ref   s4    vdd   vdd gnd sg13g2_dfrbpq_1           $ delay stage 3
xs6     s6    ref   s5    vdd   vdd gnd sg13g2_dfrbpq_1           $ delay stage 4
xs7     s7    ref   s6    vdd   vdd gnd sg13g2_dfrbpq_1           $ delay stage 5
xs8     s8    ref   s7    vdd   vdd gnd sg13g2_dfrbpq_1           $ delay stage 6

* ---------------------------------------------------------------- pulse
xgate   start s2n   s8    vdd   gnd sg13g2_nor2_1                 $ s2 and not s8
xsp     sp    ref   start vdd   vdd gnd sg13g2_dfrbpq_1           $ retimes both pulse edges to ref
xdrv    pulse sp    vdd   gnd sg13g2_buf_4                        $ drives tx and tx_rep and their wire

* ---------------------------------------------------------------- wire loads
xwref   ref   gnd             cparasitic c=15f                    $ estimated wire load, ref to nine flops
xwpulse pulse gnd             cparasitic c=40f                    $ estimated wire load, to tx and tx_rep
.ends pg
