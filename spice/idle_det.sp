* -----------------------------------------------------------------------------
* idle_det.sp  B-end idle timer, echo arming and pulse qualifier
* -----------------------------------------------------------------------------

.subckt idle_det_inv in out vdd gnd wn=0.5u wp=1u
xmn out in gnd gnd sg13_lv_nmos w={wn} l=0.13u    $ ratio set by caller
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ ratio set by caller
.ends idle_det_inv

.subckt idle_det b clk disarm arm qual vcc vdd gnd vbn

* Every npn13G2 here runs at 0.1 mA or less with the kit's self-heating off,
* a simulation choice: the level-shift diode's thermal node went NaN in the
* loop's settling deck (design failure 54) as the reference diode's had
* (design failure 50). The kit's rth is 11 K/mW at Nx=1 and no device here
* dissipates over about 0.17 mW, so none would warm by 2 K.

* -----------------------------------------------------------------------------
* replica of the idle B end
* -----------------------------------------------------------------------------
* The idle B end sits below vcc by the keeper's drop from the converter
* pair's two base currents and xqeb's, 3 mV at typ and 19 mV at slow. rep
* copies it: four keepers in series carry the base currents of xqer and xqrb,
* a quarter of the B end's sum. The keepers' gate copies bterm's vbs, 0.8 V
* under vcc, from a tenth of the unit current; the smaller current's lower
* VBE is taken up in the emitter resistor.
xrgc  vcc vbsr gnd rsil w=0.5u l=1143u                $ 16 k, 0.8 V at 50 uA
xqgd  vbsr vbsr vgd gnd npn13G2 Nx=1 selft=0          $ diode, keeps the sink's VCE low
xqgs  vgd vbn egs gnd npn13G2 Nx=1 selft=0            $ 0.1-unit sink
xrgs  egs gnd gnd rsil w=0.5u l=370u                  $ 5.2 k, 0.26 V at 50 uA
xcgc  vbsr gnd cap_cmim w=10u l=10u                   $ 0.15 pF, quiet gate
xmk1  vcc vbsr rk1 vcc sg13_lv_pmos w=0.5u l=0.13u    $ keeper copy
xmk2  rk1 vbsr rk2 vcc sg13_lv_pmos w=0.5u l=0.13u    $ keeper copy
xmk3  rk2 vbsr rk3 vcc sg13_lv_pmos w=0.5u l=0.13u    $ keeper copy
xmk4  rk3 vbsr rep vcc sg13_lv_pmos w=0.5u l=0.13u    $ keeper copy
xqrb  vcc rep erb gnd npn13G2 Nx=1 selft=0            $ base-current copy, 95 uA
xqrs  erb vbn ers gnd npn13G2 Nx=1 selft=0            $ 0.19-unit sink
xrrs  ers gnd gnd rsil w=0.5u l=183u                  $ 2.56 k, 0.24 V at 95 uA
xcrep rep gnd cap_cmim w=3.65u l=3.65u                $ 20 fF, the replica ready within a few ns of power-up

* -----------------------------------------------------------------------------
* level shift of the B end and of the replica
* -----------------------------------------------------------------------------
* Each side drops two VBE to the comparator; the replica side drops 80 mV
* more, or 30 mV while armed. Armed, the echo side's leak holds the
* terminated B end about 10 mV under vcc at slow, near rep; with 10 mV the
* comparator then sat within 20 mV of xi1's trip, and the operating point of
* an idle armed die did not converge.
* The B end is filtered after its shift, where the filter's resistor loads
* only an emitter: the follower pulls up hard and would otherwise hold the
* peaks of a running clock, whose mean sits 0.3 V below vcc, or 0.1 V below
* with the termination in.
xqeb  vcc b eb gnd npn13G2 Nx=1 selft=0               $ follower, about 40 uA
xqdb  eb eb lb gnd npn13G2 Nx=1 selft=0               $ second VBE of shift
xmsb  lb vbn gnd gnd sg13_lv_nmos w=0.5u l=1.2u       $ 40 uA, slews with a falling B end
xrfb  lb lbf gnd rsil w=0.5u l=179u                   $ 2.5 k, 0.5 ns with xcfb
xcfb  lbf gnd cap_cmim w=11.6u l=11.6u                $ 0.2 pF of the 0.5 ns filter
xqer  vcc rep er gnd npn13G2 Nx=1 selft=0             $ matches xqeb
xqdr  er er er2 gnd npn13G2 Nx=1 selft=0              $ matches xqdb
xroa  er2 lra gnd rsil w=0.5u l=54u                   $ 30 mV at 40 uA
xrou  lra lr gnd rsil w=0.5u l=89u                    $ 50 mV more
xmsr  lr vbn gnd gnd sg13_lv_nmos w=0.5u l=1.2u       $ matches xmsb

* The threshold moves slowly, over about 10 ns, so that arming does not see
* the B end before the termination has lifted it.
xmta  lra armb lt vdd sg13_lv_pmos w=0.5u l=1u        $ armed tap
xmtu  lr arm lt vdd sg13_lv_pmos w=0.5u l=1u          $ unarmed tap
xclt  lt gnd cap_cmim w=11.6u l=11.6u                 $ 0.2 pF, about 10 ns with the taps
* From zero at power-up the taps would slew lt up for 30 ns or more, and an
* idle reading with lt low arms a die whose clock already runs; this catch
* lifts lt to a VT under er2 within a nanosecond and is off, VGS under 0.1 V,
* once lt has settled.
xmct  vdd er2 lt gnd sg13_lv_nmos w=1u l=0.13u        $ power-up catch, off in use

* -----------------------------------------------------------------------------
* comparator
* -----------------------------------------------------------------------------
* The pair's VGS takes up most of the 0.9 to 1.1 V common mode, so that a
* busy cmp falls well under the threshold of xi1 at every corner. A narrow
* pair in strong inversion needs 0.3 V to switch fully, and at slow then
* released busy 4 ns after the B end had settled.
xm1   d1 lbf sc gnd sg13_lv_nmos w=2u l=0.5u          $ near weak inversion, full swing on 50 mV
xm2   cmp lt sc gnd sg13_lv_nmos w=2u l=0.5u          $ matches xm1
xm3   d1 d1 vdd vdd sg13_lv_pmos w=8u l=0.13u         $ low VSG leaves xm1 saturated; short, light on d1
xm4   cmp d1 vdd vdd sg13_lv_pmos w=8u l=0.13u        $ matches xm3
xm5   sc gnd gnd rsil w=0.5u l=1428u                  $ 20 k tail, 15 to 25 uA
xi1   cmp busy vdd gnd idle_det_inv wn=0.3u wp=3u     $ threshold near 0.75 V, above a busy cmp

* -----------------------------------------------------------------------------
* idle timer
* -----------------------------------------------------------------------------
* The timer charges an rsil-cap_cmim node toward 0.67 vdd and trips at one
* VBE. RC grows from fast to slow while VBE falls with temperature, and near
* the asymptote at fast the trip moves most, so the idle time spreads 1.5
* times where RC spreads 2.6. Both ends of the divider open while the B end
* is busy, so that a calibration pulse holds tmr, which at fast sits only a
* little above vref, and arm with it.
xi2   busy charge vdd gnd idle_det_inv wn=1u wp=2u    $ drives the divider switches
xmcp  ctop busy vdd vdd sg13_lv_pmos w=8u l=0.13u     $ low-ohm top switch of the timer RC
xrt   ctop tmr gnd rsil w=0.5u l=547u                 $ 7.7 k of the timer RC
xrtg  tmr cbot gnd rsil w=0.5u l=1100u                $ 15.4 k, tmr heads for 0.67 vdd
xmcn  cbot charge gnd gnd sg13_lv_nmos w=2u l=0.13u   $ bottom switch of the divider
xct   tmr gnd cap_cmim w=36.5u l=36.5u                $ 2 pF of the timer RC
xmtf  tmr disarm gnd gnd sg13_lv_nmos w=16u l=0.13u   $ empties the timer after the echo

* The timer empties only once the B end has been busy for about 8 ns, so arm
* and the B-end termination hold through a calibration pulse and its echo,
* while a restarting clock still drops arm. The delay itself empties as soon
* as the B end is idle.
xib0  charge busyd vdd gnd idle_det_inv wn=1u wp=2u   $ drives the delay RC, so busy stays lightly loaded
xrbd  busyd bd gnd rsil w=0.5u l=820u                 $ 11.5 k of the 8 ns busy delay
xcbd  bd gnd cap_cmim w=26u l=26u                     $ 1 pF of the 8 ns busy delay
xmbe  bd charge gnd gnd sg13_lv_nmos w=2u l=0.13u     $ empties the delay once the B end is idle
xib1  bd bdb vdd gnd idle_det_inv wn=0.5u wp=1u       $ trips near vdd/2
xib2  bdb empty vdd gnd idle_det_inv wn=1u wp=2u      $ drives the timer switch
xmtn  tmr empty gnd gnd sg13_lv_nmos w=4u l=0.13u     $ empties the timer after a long busy

* VBE reference and the timer comparator
xmvr  vref gnd vdd vdd sg13_lv_pmos w=0.3u l=2u       $ starved, a few uA into the diode
xqvr  vref vref gnd gnd npn13G2 Nx=1 selft=0          $ diode, one VBE; no self-heating, which went NaN at a few uA
xcvr  vref gnd cap_cmim w=3.65u l=3.65u                $ 20 fF: vref leads the timer at power-up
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
