* -----------------------------------------------------------------------------
* conv.sp  CML to CMOS converter, duty-cycle corrector, clock buffer
* -----------------------------------------------------------------------------

.subckt conv_inv in out vdd gnd wn=1u wp=2u
xmn out in gnd gnd sg13_lv_nmos w={wn} l=0.13u    $ ratio set by caller
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ ratio set by caller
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
* threshold trim
* -----------------------------------------------------------------------------
* The corrector pulls a current from each first-stage load, so its range
* refers to the input before the gain of both stages. dcc moves one tap
* against a fixed tap at vtrim, which gives a range of about +/-100 mV at
* op1 in either direction; dcc = vtrim is no offset. Cascodes keep the NMOS
* drains near 1 V while the loads sit near vcc.
xrc1  vcc vcasc gnd rsil w=0.5u l=142u                $ cascode base 0.25 vcc below vcc
xrc2  vcasc gnd gnd rsil w=0.5u l=428u                $ ratio holds with vcc
xqc1  op1 vcasc c1 gnd npn13G2 Nx=1                   $ cascode, VCE near 1.2 V
xqc2  on1 vcasc c2 gnd npn13G2 Nx=1                   $ matches xqc1
xmt1  c1 dcc s1 gnd sg13_lv_nmos w=8u l=1u            $ low VGS at 170 uA
xmt2  c2 vtrim s2 gnd sg13_lv_nmos w=8u l=1u          $ matches xmt1
xrd1  s1 gnd gnd rsil w=0.5u l=107u                   $ 1.5 k, trim gain 0.6 mS
xrd2  s2 gnd gnd rsil w=0.5u l=107u                   $ matches xrd1

* -----------------------------------------------------------------------------
* second gain stage
* -----------------------------------------------------------------------------
* A 300 ps channel leaves about 40 mV peak to peak of a 2 GHz clock at the
* B end, so two stages of gain come before the CMOS comparator.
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
xq3   vcc op2 ep gnd npn13G2 Nx=1                     $ follower, 0.2 mA
xq4   vcc on2 en gnd npn13G2 Nx=1                     $ matches xq3
xrsp  ep lp gnd rsil w=0.5u l=196u                    $ 0.55 V shift at 0.2 mA
xrsn  en ln gnd rsil w=0.5u l=196u                    $ matches xrsp
xqsp  lp vbn esp gnd npn13G2 Nx=1                     $ 0.4-unit sink
xqsn  ln vbn esn gnd npn13G2 Nx=1                     $ matches xqsp
xresp esp gnd gnd rsil w=0.5u l=70u                   $ 0.4-unit resistor
xresn esn gnd gnd rsil w=0.5u l=70u                   $ matches xresp

* -----------------------------------------------------------------------------
* CMOS comparator
* -----------------------------------------------------------------------------
xm1   d1 lp s3 gnd sg13_lv_nmos w=6u l=0.13u          $ gm for 2 GHz into the mirror
xm2   cmp ln s3 gnd sg13_lv_nmos w=6u l=0.13u         $ matches xm1
xm3   d1 d1 vdd vdd sg13_lv_pmos w=6u l=0.13u         $ mirror pole above 4 GHz
xm4   cmp d1 vdd vdd sg13_lv_pmos w=6u l=0.13u        $ matches xm3
xrs3  s3 gnd gnd rsil w=0.5u l=40u                    $ tail near 0.5 mA

* -----------------------------------------------------------------------------
* clock buffer
* -----------------------------------------------------------------------------
xi1   cmp b1 vdd gnd conv_inv wn=0.7u wp=1.8u         $ light load on cmp
xi2   b1 b2 vdd gnd conv_inv wn=2.2u wp=5.6u          $ fan-out 3
xi3   b2 b3 vdd gnd conv_inv wn=7u wp=18u             $ fan-out 3
xi4   b3 out vdd gnd conv_inv wn=20u wp=72u           $ equal edges into 64 clock pins
xwout out gnd cparasitic c=100f                       $ estimated clock-net wire load

* -----------------------------------------------------------------------------
* flop load
* -----------------------------------------------------------------------------
* The clock pins of 64 sg13g2_dfrbp_1, as their two clock inverters with
* 64 fingers each.
xmfn  clkneg out gnd gnd sg13_lv_nmos w=47.36u l=0.13u ng=64   $ 64 x 0.74u clock pin
xmfp  clkneg out vdd vdd sg13_lv_pmos w=71.68u l=0.13u ng=64   $ 64 x 1.12u clock pin
xmgn  clkpos clkneg gnd gnd sg13_lv_nmos w=47.36u l=0.13u ng=64 $ 64 x 0.74u second stage
xmgp  clkpos clkneg vdd vdd sg13_lv_pmos w=71.68u l=0.13u ng=64 $ 64 x 1.12u second stage
xwneg clkneg gnd cparasitic c=130f                    $ estimated internal clock wiring, 2 fF a flop
xwpos clkpos gnd cparasitic c=130f                    $ estimated internal clock wiring, 2 fF a flop

* -----------------------------------------------------------------------------
* duty-cycle integrator
* -----------------------------------------------------------------------------
* Sense through a lightly loaded inverter pair so that the average follows
* the crossings at mid-supply, not the slow top of the loaded clock edge.
* The OTA compares the average of sense with that of its complement through
* an identical driver and filter, so a difference between the drivers'
* pull-up and pull-down resistance cancels instead of becoming a duty
* offset. The hold switches sit on the capacitors' side, where they only
* carry the ripple around mid-supply.
xs1   out sense1 vdd gnd conv_inv wn=2u wp=3.7u       $ ratio puts the corrector's null at 50 % duty on out
xs2   sense1 sense vdd gnd conv_inv wn=3u wp=8u       $ low output resistance into the filter
xs3   sense senseb vdd gnd conv_inv wn=3u wp=8u       $ matches xs2, complement
xraf  sense avgr gnd rsil w=0.5u l=714u               $ 10 k, 10 ns with xcf
xhn   avgr run avg gnd sg13_lv_nmos w=1u l=0.13u      $ hold switch
xhp   avgr hold avg vdd sg13_lv_pmos w=2u l=0.13u     $ hold switch
xcf   avg gnd cap_cmim w=26u l=26u                    $ 1 pF filter
xrafb senseb avgbr gnd rsil w=0.5u l=714u             $ matches xraf
xhnb  avgbr run avgb gnd sg13_lv_nmos w=1u l=0.13u    $ matches xhn
xhpb  avgbr hold avgb vdd sg13_lv_pmos w=2u l=0.13u   $ matches xhp
xcfb  avgb gnd cap_cmim w=26u l=26u                   $ matches xcf
xrr1  vdd vbias gnd rsil w=0.5u l=357u                $ 0.75 vdd, tail gate
xrr2  vbias vtrim gnd rsil w=0.5u l=178u              $ half unit
xrr5  vtrim vhalf gnd rsil w=0.5u l=179u              $ 0.625 vdd, trim reference
xrr3  vhalf vlow gnd rsil w=0.5u l=357u               $ same unit
xrr4  vlow gnd gnd rsil w=0.5u l=357u                 $ same unit
xct   vtrim gnd cap_cmim w=20u l=20u                  $ quiet trim reference

xm5   d5 avg s5 gnd sg13_lv_nmos w=8u l=2u            $ integrator gm, long for gain
xm6   dcc avgb s5 gnd sg13_lv_nmos w=8u l=2u          $ matches xm5
xm7   d5 d5 vdd vdd sg13_lv_pmos w=0.5u l=2u          $ diode near vtrim, equal drain voltages
xm8   dcc d5 vdd vdd sg13_lv_pmos w=0.5u l=2u         $ matches xm7
xm9   s5 vbias s9 gnd sg13_lv_nmos w=0.5u l=4u        $ tail near 6 uA, slews dcc at 1 mV/ns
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
