* -----------------------------------------------------------------------------
* conv.sp  CML to CMOS converter, duty-cycle corrector, clock buffer
* -----------------------------------------------------------------------------

* Wide devices are split into fingers of a few microns: a single 90 um
* finger of the kit's PMOS carries a quarter of the current of 45 fingers.
.subckt conv_inv in out vdd gnd wn=1u wp=2u ng=1
xmn out in gnd gnd sg13_lv_nmos w={wn} l=0.13u ng={ng}  $ ratio set by caller
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}  $ ratio set by caller
.ends conv_inv

.subckt conv inp inn freeze out vcc vdd gnd vbn

* -----------------------------------------------------------------------------
* input pair
* -----------------------------------------------------------------------------
xq1   on1 inp tail1 gnd npn13G2 Nx=1                  $ unit pair, fT near peak
xq2   op1 inn tail1 gnd npn13G2 Nx=1                  $ matches xq1
xqt1  tail1 vbn et1 gnd npn13G2 Nx=1                  $ unit tail 0.5 mA
xrt1  et1 gnd gnd rsil w=0.5u l=28u                   $ unit tail resistor
xrl1  vcc op1 gnd rsil w=1u l=84u                     $ 0.3 V swing at 0.5 mA
xrl2  vcc on1 gnd rsil w=1u l=84u                     $ matches xrl1
xw1   op1 gnd cparasitic c=5f                         $ estimated wire load
xw2   on1 gnd cparasitic c=5f                         $ estimated wire load

* -----------------------------------------------------------------------------
* second gain stage
* -----------------------------------------------------------------------------
* The keeper-only B end carries 100 mV peak to peak of a 2 GHz clock at the
* least, so two stages limit before the CMOS comparator.
xq5   on2 op1 tail2 gnd npn13G2 Nx=1                  $ unit pair
xq6   op2 on1 tail2 gnd npn13G2 Nx=1                  $ matches xq5
xqt2  tail2 vbn et2 gnd npn13G2 Nx=1                  $ unit tail 0.5 mA
xrt2  et2 gnd gnd rsil w=0.5u l=28u                   $ unit tail resistor
xrl3  vcc op2 gnd rsil w=1u l=84u                     $ 0.3 V swing at 0.5 mA
xrl4  vcc on2 gnd rsil w=1u l=84u                     $ matches xrl3
xw3   op2 gnd cparasitic c=5f                         $ estimated wire load
xw4   on2 gnd cparasitic c=5f                         $ estimated wire load

* -----------------------------------------------------------------------------
* level shift to the CMOS comparator
* -----------------------------------------------------------------------------
* A divider to gnd sets the comparator's common mode as a fixed share of
* the follower's level at every corner; an npn sink at lp would saturate.
* The sinks sit on the emitters, so both edges are driven.
xq3   vcc op2 ep gnd npn13G2 Nx=1                     $ follower, 0.4 mA
xq4   vcc on2 en gnd npn13G2 Nx=1                     $ matches xq3
xqsp  ep vbn esp gnd npn13G2 Nx=1                     $ 0.4-unit sink, VCE over 1 V
xqsn  en vbn esn gnd npn13G2 Nx=1                     $ matches xqsp
xresp esp gnd gnd rsil w=0.5u l=70u                   $ 0.4-unit resistor
xresn esn gnd gnd rsil w=0.5u l=70u                   $ matches xresp
xrsp  ep lp gnd rsil w=0.5u l=210u                    $ 2.9 k, lp at 0.58 of ep
xrsn  en ln gnd rsil w=0.5u l=210u                    $ matches xrsp
xrgp  lp gnd gnd rsil w=0.5u l=290u                   $ 4.1 k
xrgn  ln gnd gnd rsil w=0.5u l=290u                   $ matches xrgp
xcsp  ep lp cap_cmim w=10u l=10u                      $ 150 fF, edges pass the divider whole
xcsn  en ln cap_cmim w=10u l=10u                      $ matches xcsp

* -----------------------------------------------------------------------------
* CMOS comparator
* -----------------------------------------------------------------------------
xm1   d1 lp s3 gnd sg13_lv_nmos w=12u l=0.13u ng=4    $ switches on 0.3 V at slow
xm2   cmp ln s3 gnd sg13_lv_nmos w=12u l=0.13u ng=4   $ matches xm1
xm3   d1 d1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4   $ low VSG keeps xm1 saturated at slow
xm4   cmp d1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  $ matches xm3
xrs3  s3 gnd gnd rsil w=0.5u l=50u                    $ tail near 0.5 mA

* -----------------------------------------------------------------------------
* duty trim on a slewed node
* -----------------------------------------------------------------------------
* The trim acts after the limiting gain: slew follows cmp through an RC of
* about 50 ps at typ, and dcc shifts its level by a current from a
* degenerated push-pull pair, which moves both crossings of the next
* inverter by a share of the period. A higher dcc lowers slew and shortens
* the high time. Keep slew free of long resistors: their capacitance to the
* substrate slows it, and at slow the range then collapses to a step.
xi1   cmp c1 vdd gnd conv_inv wn=1u wp=2.5u           $ light load on cmp
xi1b  c1 c2 vdd gnd conv_inv wn=3u wp=7.5u ng=2       $ stiff drive into xrsl
xrsl  c2 slew gnd rsil w=0.5u l=129u                  $ 1.8 k slew resistor
xcsl  slew gnd cap_cmim w=2u l=2u                     $ 6 fF, with the devices 50 ps
xmtn  slew dcc tn gnd sg13_lv_nmos w=2u l=0.13u       $ trim sink, degenerated, small on slew
xrtn  tn gnd gnd rsil w=0.5u l=286u                   $ 4 k, sets the trim gain
xmtp  slew dcc tp vdd sg13_lv_pmos w=5u l=0.13u       $ trim source, mirrors xmtn
xrtp  vdd tp gnd rsil w=0.5u l=286u                   $ matches xrtn
xmup  slew gnd vdd vdd sg13_lv_pmos w=1u l=1u         $ fixed pull, lifts the 50 % level of dcc above mid-range

* -----------------------------------------------------------------------------
* clock buffer
* -----------------------------------------------------------------------------
xi2   slew b2 vdd gnd conv_inv wn=1.5u wp=6u ng=2     $ threshold near mid-supply
xi3   b2 b3 vdd gnd conv_inv wn=5u wp=13u ng=3        $ fan-out 2.5
xi4   b3 b4 vdd gnd conv_inv wn=12u wp=32u ng=8       $ fan-out 2.5
xi5   b4 out vdd gnd conv_inv wn=30u wp=90u ng=20     $ 40 ps edges into 64 clock pins at slow
xwout out gnd cparasitic c=100f                       $ estimated clock-net wire load

* -----------------------------------------------------------------------------
* flop load
* -----------------------------------------------------------------------------
* The clock pins of 64 sg13g2_dfrbp_1: their two clock inverters, and the
* gates of the latch switches that each inverter drives, with source and
* drain on the rail of their well.
xmfn  clkneg out gnd gnd sg13_lv_nmos w=47.36u l=0.13u ng=64     $ 64 x 0.74u clock pin
xmfp  clkneg out vdd vdd sg13_lv_pmos w=71.68u l=0.13u ng=64     $ 64 x 1.12u clock pin
xmgn  clkpos clkneg gnd gnd sg13_lv_nmos w=47.36u l=0.13u ng=64  $ 64 x 0.74u second stage
xmgp  clkpos clkneg vdd vdd sg13_lv_pmos w=71.68u l=0.13u ng=64  $ 64 x 1.12u second stage
xmln1 gnd clkneg gnd gnd sg13_lv_nmos w=53.76u l=0.13u ng=128    $ 64 x 2 x 0.42u, N4 and N10
xmlp1 vdd clkneg vdd vdd sg13_lv_pmos w=26.88u l=0.13u ng=64     $ 64 x 0.42u, P6
xmlp2 vdd clkneg vdd vdd sg13_lv_pmos w=64u l=0.13u ng=64        $ 64 x 1.0u, P9
xmln2 gnd clkpos gnd gnd sg13_lv_nmos w=26.88u l=0.13u ng=64     $ 64 x 0.42u, N5
xmln3 gnd clkpos gnd gnd sg13_lv_nmos w=47.36u l=0.13u ng=64     $ 64 x 0.74u, N9
xmlp3 vdd clkpos vdd vdd sg13_lv_pmos w=53.76u l=0.13u ng=128    $ 64 x 2 x 0.42u, P4 and P11
xwneg clkneg gnd cparasitic c=130f                      $ estimated internal clock wiring, 2 fF a flop
xwpos clkpos gnd cparasitic c=130f                      $ estimated internal clock wiring, 2 fF a flop

* -----------------------------------------------------------------------------
* duty-cycle integrator
* -----------------------------------------------------------------------------
* The filter averages out itself against half of vdd from a matched divider,
* so no sense inverter's threshold biases the null. xraf carries the whole
* clock swing, and the body effect of rsil lifts avg about 7 mV above the
* mean of out, which settles the duty near 49.5 %. The hold switches sit on
* the capacitors' side, where they only carry the ripple around mid-supply.
xraf  out avgr gnd rsil w=0.5u l=714u                 $ 10 k, 10 ns with xcf
xhn   avgr run avg gnd sg13_lv_nmos w=1u l=0.13u      $ hold switch
xhp   avgr hold avg vdd sg13_lv_pmos w=2u l=0.13u     $ hold switch
xcf   avg gnd cap_cmim w=26u l=26u                    $ 1 pF filter
xrafb vhalf avgbr gnd rsil w=0.5u l=714u              $ matches xraf
xhnb  avgbr run avgb gnd sg13_lv_nmos w=1u l=0.13u    $ matches xhn
xhpb  avgbr hold avgb vdd sg13_lv_pmos w=2u l=0.13u   $ matches xhp
xcfb  avgb gnd cap_cmim w=26u l=26u                   $ matches xcf
xrr1  vdd vbias gnd rsil w=0.5u l=357u                $ 0.75 vdd, tail gate
xrr2  vbias vhalf gnd rsil w=0.5u l=357u              $ same unit
xrr3  vhalf gnd gnd rsil w=0.5u l=714u                $ two units, 0.5 vdd reference
xch   vhalf gnd cap_cmim w=20u l=20u                  $ quiet reference

xm5   d5 avg s5 gnd sg13_lv_nmos w=2u l=2u            $ integrator gm, long for gain, narrow to let dcc low
xm6   dcc avgb s5 gnd sg13_lv_nmos w=2u l=2u          $ matches xm5
xm7   d5 d5 vdd vdd sg13_lv_pmos w=8u l=1u            $ VSG under 0.8 V at fast, keeps xm5 saturated
xm8   dcc d5 vdd vdd sg13_lv_pmos w=8u l=1u           $ matches xm7
xm9   s5 vbias s9 gnd sg13_lv_nmos w=3u l=2u          $ tail, sets the loop's settling with xcdcc
xm10  s9 otaon gnd gnd sg13_lv_nmos w=1u l=0.13u      $ hold opens the tail
xcdcc dcc gnd cap_cmim w=58u l=58u                    $ 5 pF, sets the settling time

* -----------------------------------------------------------------------------
* hold on a stopped clock
* -----------------------------------------------------------------------------
* An idle channel stops out low. An RC timer charges while out is low and
* trips after about 2 ns (1.3 ns at fast, 3.5 ns at slow), so the corrector
* holds within a few periods of the last edge and resumes on the first new
* ones; freeze holds it from outside as well. The timer is emptied from cmp
* through a low threshold, because an uncorrected start can leave out quiet
* or with partial pulses while the comparator already toggles. A high out is
* not timed: the 2 ns start pulse moves the filters by less than one period
* of error.
xfa   cmp fa vdd gnd conv_inv wn=1u wp=0.4u           $ low threshold, catches partial highs
xfb   fa fb vdd gnd conv_inv wn=1u wp=2.5u            $ out high, widened
xfe   fb fe vdd gnd conv_inv wn=1u wp=2.5u            $ out low, narrowed
xrtl  fe tl gnd rsil w=0.5u l=250u                    $ 3.5 k, stuck-low timer
xctl  tl gnd cap_cmim w=26u l=26u                     $ 1 pF, trips after about 2 ns
xmtl  tl fb gnd gnd sg13_lv_nmos w=4u l=0.13u         $ empties the timer while out is high

* freeze fills the timer as well, so one inverter makes the hold and no
* gate stack is left with a floating node
xfz   freeze freezeb vdd gnd conv_inv wn=0.5u wp=1u   $ freeze control
xmfz  tl freezeb vdd vdd sg13_lv_pmos w=1u l=0.13u    $ freeze fills the timer
xig   tl go vdd gnd conv_inv wn=0.5u wp=1u            $ threshold of the timer
xhb   go hold vdd gnd conv_inv wn=0.5u wp=1u          $ hold switch PMOS gate
xhr   hold run vdd gnd conv_inv wn=0.5u wp=1u         $ hold switch NMOS gate, OTA tail
xwgo  go gnd cparasitic c=5f                          $ estimated wire load
xwrun run gnd cparasitic c=10f                        $ estimated wire load

* The OTA resumes about 20 ns after the filters reconnect, once they have
* left the state that the last periods before a hold put them in.
xmop  od hold vdd vdd sg13_lv_pmos w=0.3u l=2u        $ starved, a few uA into xcod
xmon  od hold gnd gnd sg13_lv_nmos w=1u l=0.13u       $ empties the delay at once on a hold
xcod  od gnd cap_cmim w=12u l=12u                     $ 0.2 pF, about 20 ns to the threshold
xio1  od odb vdd gnd conv_inv wn=0.5u wp=1u           $ threshold of the delay
xio2  odb otaon vdd gnd conv_inv wn=0.5u wp=1u        $ OTA tail switch gate
.ends conv
