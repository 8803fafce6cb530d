* -----------------------------------------------------------------------------
* idle_det.sp  B-end idle timer, echo arming and pulse qualifier
* -----------------------------------------------------------------------------

.subckt idle_det_inv in out vdd gnd wn=0.5u wp=1u
xmn out in gnd gnd sg13_lv_nmos w={wn} l=0.13u    $ ratio set by caller
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ ratio set by caller
.ends idle_det_inv

.subckt idle_det b clk disarm arm qual vcc vdd gnd vbn

* -----------------------------------------------------------------------------
* level shift of the B end and of vcc
* -----------------------------------------------------------------------------
* Each side drops two VBE to the comparator; the vcc side drops 50 mV more,
* so the B end counts as busy once it falls 50 mV below vcc. The followers
* only pull up hard, so the sinks are sized to slew with a falling B end; a
* running clock then sits 0.1 V below vcc on average, which a slow comparator
* still sees.
xqeb  vcc b eb gnd npn13G2 Nx=1                       $ follower, about 40 uA
xqdb  eb eb lb gnd npn13G2 Nx=1                       $ second VBE of shift
xmsb  lb vbn gnd gnd sg13_lv_nmos w=0.5u l=1.2u       $ 40 uA, slews with a falling B end
xqer  vcc vcc er gnd npn13G2 Nx=1                     $ matches xqeb
xqdr  er er er2 gnd npn13G2 Nx=1                      $ matches xqdb
xro   er2 lr gnd rsil w=0.5u l=89u                    $ 50 mV at 40 uA
xmsr  lr vbn gnd gnd sg13_lv_nmos w=0.5u l=1.2u       $ matches xmsb

* -----------------------------------------------------------------------------
* comparator
* -----------------------------------------------------------------------------
xm1   d1 lb sc gnd sg13_lv_nmos w=0.3u l=6u           $ long, so VGS takes up a high common mode
xm2   cmp lr sc gnd sg13_lv_nmos w=0.3u l=6u          $ matches xm1
xm3   d1 d1 vdd vdd sg13_lv_pmos w=8u l=0.5u          $ wide, leaves xm1 saturated
xm4   cmp d1 vdd vdd sg13_lv_pmos w=8u l=0.5u         $ matches xm3
xm5   sc vbn gnd gnd sg13_lv_nmos w=0.5u l=5u         $ tail, about 20 uA

* -----------------------------------------------------------------------------
* idle timer
* -----------------------------------------------------------------------------
* The timer charges an rsil-cap_cmim node toward vdd and trips at one VBE.
* RC grows from fast to slow while VBE falls with temperature, so the idle
* time moves far less than RC alone would.
xi1   cmp busy vdd gnd idle_det_inv wn=0.3u wp=3u     $ threshold near 0.75 V, above a busy cmp
xi2   busy charge vdd gnd idle_det_inv wn=1u wp=8u    $ low-ohm source for the timer RC
xrt   charge tmr gnd rsil w=0.5u l=755u               $ 10.6 k of the timer RC
xct   tmr gnd cap_cmim w=36.5u l=36.5u                $ 2 pF of the timer RC
xmtn  tmr busy gnd gnd sg13_lv_nmos w=4u l=0.13u      $ empties the timer within a busy pulse
xmtf  tmr disarm gnd gnd sg13_lv_nmos w=16u l=0.13u   $ empties the timer within the echo

* VBE reference and the timer comparator
xmvr  vref gnd vdd vdd sg13_lv_pmos w=0.3u l=2u       $ starved, a few uA into the diode
xqvr  vref vref gnd gnd npn13G2 Nx=1                  $ diode, one VBE
xm6   d6 tmr st gnd sg13_lv_nmos w=4u l=0.5u          $ wide, VGS near VT at low common mode
xm7   tcmp vref st gnd sg13_lv_nmos w=4u l=0.5u       $ matches xm6
xm8   d6 d6 vdd vdd sg13_lv_pmos w=2u l=0.5u          $ mirror load
xm9   tcmp d6 vdd vdd sg13_lv_pmos w=2u l=0.5u        $ matches xm8
xrst  st gnd gnd rsil w=0.5u l=500u                   $ 7 k tail, about 40 uA
xi3   tcmp armb vdd gnd idle_det_inv wn=1u wp=1u      $ tcmp rises once tmr passes vref
xi4   armb arm vdd gnd idle_det_inv wn=1u wp=2u       $ drives arm and freeze
xwarm arm gnd cparasitic c=20f                        $ estimated wire load

* -----------------------------------------------------------------------------
* pulse qualifier
* -----------------------------------------------------------------------------
* qual rises once clk, the converter output, has stayed high for about 1 ns,
* and falls within one gate delay of clk falling. A running clock at 1.0 GHz
* is high for 0.5 ns at most and the calibration pulse for 3 ns, so a 1 ns
* trip keeps a margin either way at the RC corners (x0.62 and x1.64).
xiq1  clk clkb vdd gnd idle_det_inv wn=0.5u wp=1u     $ light load on the clock net
xiq2  clkb qdrv vdd gnd idle_det_inv wn=0.5u wp=2u    $ charges the qualifier RC
xrq   qdrv qt gnd rsil w=0.5u l=280u                  $ 3.9 k, about 1 ns to the trip with xcq
xcq   qt gnd cap_cmim w=11.5u l=11.5u                 $ 0.2 pF of the 1 ns RC
xmqe  qt clkb gnd gnd sg13_lv_nmos w=2u l=0.13u       $ empties qt within 50 ps of clk falling
xiq3  qt qualb vdd gnd idle_det_inv wn=0.5u wp=1u     $ trips near vdd/2
xiq4  qualb qual vdd gnd idle_det_inv wn=0.5u wp=1u   $ drives echo_drv
xwq   qual gnd cparasitic c=5f                        $ estimated wire load
xwqc  clk gnd cparasitic c=3f                         $ estimated wire load, tap on the clock net
.ends idle_det
