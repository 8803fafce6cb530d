* -----------------------------------------------------------------------------
* tx.sp  channel driver, 4 mA switched current sink
* -----------------------------------------------------------------------------
* Two tails, never on together: the clock tail runs while en and not pulse, the
* pulse tail while pulse. Each tail is a resistor under its pair, switched at
* ground by an NMOS: the pair's bases sit 0.3 V below the input followers, so a
* tail transistor on vbn would saturate at the fast corner. The tail current
* follows the pair's emitter level, so the A-end swing follows the ratio of
* xrterm to the tail resistor. No tail is switched on vbn, so turning one on
* draws no charge from the bias line that conv_b shares.
.subckt tx inp inn pulse en a vcc vdd gnd vbn

* A-end termination
xrterm  vcc  a    gnd       rsil w=4u l=84u               $ 150 ohm, 1 mA/um at 4 mA

* input emitter followers and level shift
* The pair's bases sit 0.3 V below a follower, so that the cascode bias can sit
* 0.5 V below vcc and the output cascode stays out of forward bias with the A
* end 0.8 V down.
xqfp    vcc  inp  shiftp gnd npn13G2 Nx=2                 $ 0.5 mA, low VBE
xqfn    vcc  inn  shiftn gnd npn13G2 Nx=2                 $ matched to xqfp
xrlsp   shiftp inps gnd     rsil w=0.5u l=42u             $ 1.5 units, 0.3 V at the unit current
xrlsn   shiftn inns gnd     rsil w=0.5u l=42u             $ matched to xrlsp
xcbp    shiftp inps         cap_cmim w=11.5u l=11.5u      $ 0.2 pF, passes the edge past xrlsp
xcbn    shiftn inns         cap_cmim w=11.5u l=11.5u      $ matched to xcbp
xqtfp   inps vbn  efp  gnd  npn13G2 Nx=1                  $ unit tail, always on
xrtfp   efp  gnd  gnd       rsil w=0.5u l=28u             $ unit tail resistor
xqtfn   inns vbn  efn  gnd  npn13G2 Nx=1                  $ unit tail, always on
xrtfn   efn  gnd  gnd       rsil w=0.5u l=28u             $ unit tail resistor

* clock pair and tail
xq1     x    inps tail1 gnd npn13G2 Nx=4                  $ 4 mA, 1 mA per emitter
xq2     xd   inns tail1 gnd npn13G2 Nx=4                  $ matched to xq1
xrt1    tail1 sw1  gnd      rsil w=4u l=60u               $ 110 ohm, 4 mA at typ from 0.5 V, ratio to xrterm
xms1    sw1  clkon gnd gnd  sg13_lv_nmos w=64u l=0.13u ng=16 $ about 10 ohm, 0.05 V at 4 mA

* pulse tail
xqp     x    vp   tail2 gnd npn13G2 Nx=4                  $ matched to xq1, base at its high level
xrt2    tail2 sw2  gnd      rsil w=4u l=60u               $ matched to xrt1
xms2    sw2  pulseon gnd gnd sg13_lv_nmos w=64u l=0.13u ng=16 $ matched to xms1

* A few microamps keep xqp on while both tails are off, so that x and tail2
* sit at set levels rather than on leakage between pulses.
xmkeep1 tail2 vbn keep gnd  sg13_lv_nmos w=0.3u l=2u      $ keeper, a few uA, 0.1 % of the sink
xmkeep2 keep  vbn gnd  gnd  sg13_lv_nmos w=0.3u l=2u      $ second half, splits VDS at 125 C

* output and dump cascodes
xqc     a    vcasc x    gnd npn13G2 Nx=4                  $ high output impedance, VCE split
xqd     vcc  vcasc xd   gnd npn13G2 Nx=4                  $ matched to xqc, balanced pair

* cascode bias: vcasc 0.5 V below vcc, vp at the pair's high base level
* The follower's collector current sets vcasc and vshift, so one half-unit tail
* makes all three.
xrshift vcc  vshift gnd     rsil w=0.5u l=70u             $ 2.5 units, 0.3 V with the cascodes' base current
xrcas   vshift vcasc gnd    rsil w=0.5u l=50u             $ 1.8 units, 0.2 V more with that current
xccas   vcasc vcc           cap_cmim w=15u l=15u          $ 0.34 pF, holds vcasc through edges
xcshift vshift vcc          cap_cmim w=15u l=15u          $ 0.34 pF, holds vp when the pulse tail starts
xqvp    vcasc vshift vp gnd npn13G2 Nx=1                  $ follower, VBC 0.2 V, density of xqfp
xqth    vp   vbn  emith gnd npn13G2 Nx=1                  $ half-unit tail, 0.25 mA
xrth    emith gnd gnd       rsil w=0.5u l=56u             $ twice the unit resistor

* tail select logic
xmip    pulseb pulse vdd vdd  sg13_lv_pmos w=4u l=0.13u   $ inverter, drives the nand and xmqp
xmin    pulseb pulse gnd gnd  sg13_lv_nmos w=2u l=0.13u   $ inverter, drives the nand and xmqp
xmap    gate1 en     vdd vdd  sg13_lv_pmos w=2u l=0.13u   $ nand, drives xmcp
xmbp    gate1 pulseb vdd vdd  sg13_lv_pmos w=2u l=0.13u   $ nand, drives xmcp
xman    gate1 pulseb nand gnd sg13_lv_nmos w=2u l=0.13u   $ nand series pair, toggling input on top
xmbn    nand  en     gnd  gnd sg13_lv_nmos w=2u l=0.13u   $ nand series pair, static input below

* tail switch drivers
xmcp    clkon gate1  vdd vdd  sg13_lv_pmos w=4u l=0.13u   $ inverter, drives xms1
xmcn    clkon gate1  gnd gnd  sg13_lv_nmos w=2u l=0.13u   $ inverter, drives xms1
xmqp    pulseon pulseb vdd vdd sg13_lv_pmos w=4u l=0.13u  $ inverter, drives xms2
xmqn    pulseon pulseb gnd gnd sg13_lv_nmos w=2u l=0.13u  $ inverter, drives xms2

* wire loads
xwa     a    gnd            cparasitic c=30f              $ estimated wire load, to the channel pad
xwp     inp  gnd            cparasitic c=10f              $ estimated wire load, from the interpolator
xwn     inn  gnd            cparasitic c=10f              $ estimated wire load, from the interpolator
xwx     x    gnd            cparasitic c=5f               $ estimated wire load, cascode node
.ends tx
