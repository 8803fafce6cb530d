* -----------------------------------------------------------------------------
* rx.sp  echo receiver at the channel A end
* -----------------------------------------------------------------------------
* The threshold sits halfway up the echo step. tx is off once the pulse has
* ended, so the A end returns to vcc, and echo_drv's eight units into the B
* end settle the A end Rt*Rt/(2Rt+Rs) = 50 ohm times 4 mA, 0.2 V, below it.
* The threshold is one unit current into rsil, so it tracks the step at
* every corner. out is high while a is below the threshold, once a has
* recovered above it after the pulse, so neither the pulse nor its tail can
* pass for an echo.
*
* The CML core stays on, because a switched-off tail under pair bases at the
* A-end level would see about 2.2 V, and a cascode for it does not fit at the
* fast corner. en gates the CMOS comparator and the output.
.subckt rx a en pulse out vcc vdd gnd vbn

* ---------------------------------------------------------------- threshold
xrth    vcc   r     gnd       rsil w=1u l=28u           $ 0.1 V at one unit, half the settled echo
xqd     r     r     rd    gnd npn13G2 Nx=1              $ diode, keeps the reference tail below 1.6 V
xqtr    rd    vbn   er    gnd npn13G2 Nx=1              $ one unit, the pedestal's own unit
xrtr    er    gnd   gnd       rsil w=0.5u l=28u         $ unit tail resistor

* ---------------------------------------------------------------- comparator pair
xq1     c1    a     e1    gnd npn13G2 Nx=1              $ A-end side, base straight on the A end
xq2     c2    r     e1    gnd npn13G2 Nx=1              $ threshold side, matched to xq1
xrl1    vcc   c1    gnd       rsil w=0.5u l=76u         $ 1.06 kohm, 0.265 V at half a unit
xrl2    vcc   c2    gnd       rsil w=0.5u l=76u         $ matched to xrl1
xqt1    e1    vbn   et1   gnd npn13G2 Nx=1              $ half-unit tail
xrt1    et1   gnd   gnd       rsil w=0.5u l=56u         $ twice the unit resistor

* ---------------------------------------------------------------- second gain stage
* A second gain of five, so a 15 mV overdrive at a already switches p and m
* fully.
xq3     m     c1    e2    gnd npn13G2 Nx=1              $ c1 side, m falls while a is low
xq4     p     c2    e2    gnd npn13G2 Nx=1              $ matched to xq3, p rises while a is low
xrl3    vcc   m     gnd       rsil w=0.5u l=76u         $ 1.06 kohm, full CML swing
xrl4    vcc   p     gnd       rsil w=0.5u l=76u         $ matched to xrl3
xqt2    e2    vbn   et2   gnd npn13G2 Nx=1              $ half-unit tail
xrt2    et2   gnd   gnd       rsil w=0.5u l=56u         $ twice the unit resistor

* ---------------------------------------------------------------- level shift
* Followers and rsil drop the stage outputs to about 1 V for the NMOS pair; a
* capacitor across each drop passes the edge at once.
xqfp    vcc   p     fp    gnd npn13G2 Nx=1              $ follower, half unit
xrsp    fp    gp    gnd       rsil w=0.5u l=150u        $ 0.54 V drop at half a unit
xcsp    fp    gp              cap_cmim w=3.5u l=3.5u    $ 18 fF, edge bypass of xrsp
xqtp    gp    vbn   etp   gnd npn13G2 Nx=1              $ half-unit tail, slews gp at 10 V/ns
xrtp    etp   gnd   gnd       rsil w=0.5u l=56u         $ twice the unit resistor
xqfm    vcc   m     fm    gnd npn13G2 Nx=1              $ matched to xqfp
xrsm    fm    gm    gnd       rsil w=0.5u l=150u        $ matched to xrsp
xcsm    fm    gm              cap_cmim w=3.5u l=3.5u    $ matched to xcsp
xqtm    gm    vbn   etm   gnd npn13G2 Nx=1              $ matched to xqtp
xrtm    etm   gnd   gnd       rsil w=0.5u l=56u         $ matched to xrtp

* ---------------------------------------------------------------- CMOS comparator
* The rsil tail's current rises with the shifted level, which is highest at
* the slow corner, where the MOS devices need it most.
xmn1    d     gp    s     gnd sg13_lv_nmos w=4u l=0.13u $ gm for a 50 ps edge into the mirror
xmn2    dm    gm    s     gnd sg13_lv_nmos w=4u l=0.13u $ matched to xmn1
xrs     s     sw    gnd       rsil w=0.5u l=40u         $ 560 ohm tail, about 0.4 mA
xmsw    sw    en    gnd   gnd sg13_lv_nmos w=4u l=0.13u $ en switch, 30 mV drop
xmp1    dm    dm    vdd   vdd sg13_lv_pmos w=4u l=0.13u $ mirror diode, pole above 5 GHz
xmp2    d     dm    vdd   vdd sg13_lv_pmos w=4u l=0.13u $ mirror output, matched to xmp1

* ---------------------------------------------------------------- output
xmi1    dn    d     vdd   vdd sg13_lv_pmos w=2u l=0.13u   $ strong pmos, threshold near the middle of d's range
xmi2    dn    d     gnd   gnd sg13_lv_nmos w=0.5u l=0.13u $ weak pull-down, d only falls to 0.2 V
xmj1    dnb   dn    vdd   vdd sg13_lv_pmos w=1u l=0.13u   $ a above the threshold
xmj2    dnb   dn    gnd   gnd sg13_lv_nmos w=0.5u l=0.13u $ a above the threshold

* ready latch: cleared by the pulse or a low en, set once a is above the
* threshold. In each series pair the input that toggles sits next to the
* output and the feedback next to the rail. A stack node left floating is
* still kicked by the input edges, so a capacitor holds it within the rails.
xmk1    pulseb pulse vdd  vdd sg13_lv_pmos w=1u l=0.13u   $ pulse phase
xmk2    pulseb pulse gnd  gnd sg13_lv_nmos w=0.5u l=0.13u $ pulse phase
xmc1    clr   pulseb vdd  vdd sg13_lv_pmos w=1u l=0.13u   $ nand, clear
xmc2    clr   en    vdd   vdd sg13_lv_pmos w=1u l=0.13u   $ nand, clear
xmc3    clr   pulseb nc   gnd sg13_lv_nmos w=1u l=0.13u   $ nand series, 2x
xmc4    nc    en    gnd   gnd sg13_lv_nmos w=1u l=0.13u   $ nand series, 2x
xmr1    nr1   ready vdd   vdd sg13_lv_pmos w=2u l=0.13u   $ nor series, 2x, feedback
xmr2    readyn dnb  nr1   vdd sg13_lv_pmos w=2u l=0.13u   $ nor series, 2x, set
xmr3    readyn dnb  gnd   gnd sg13_lv_nmos w=0.5u l=0.13u $ nor, set
xmr4    readyn ready gnd  gnd sg13_lv_nmos w=0.5u l=0.13u $ nor, hold
xms1    ns1   readyn vdd  vdd sg13_lv_pmos w=2u l=0.13u   $ nor series, 2x, feedback
xms2    ready clr   ns1   vdd sg13_lv_pmos w=2u l=0.13u   $ nor series, 2x, clear
xms3    ready clr   gnd   gnd sg13_lv_nmos w=0.5u l=0.13u $ nor, clear wins
xms4    ready readyn gnd  gnd sg13_lv_nmos w=0.5u l=0.13u $ nor, hold
xwr     ready gnd             cparasitic c=3f           $ estimated wire load, latch node
xwrn    readyn gnd            cparasitic c=3f           $ estimated wire load, latch node
xcn1    nr1   gnd             cap_cmim w=2.6u l=2.6u    $ 10 fF, holds the stack node against gate kicks
xcn2    ns1   gnd             cap_cmim w=2.6u l=2.6u    $ 10 fF, matched to xcn1

xma1    o2    dn    vdd   vdd sg13_lv_pmos w=1u l=0.13u   $ nand with ready
xma2    o2    ready vdd   vdd sg13_lv_pmos w=1u l=0.13u   $ nand with ready
xma3    o2    dn    na    gnd sg13_lv_nmos w=1u l=0.13u   $ nand series, toggling input on top
xma4    na    ready gnd   gnd sg13_lv_nmos w=1u l=0.13u   $ nand series, ready below
xcna    na    gnd             cap_cmim w=2.6u l=2.6u    $ 10 fF, holds the stack node when ready falls
xmb1    out   o2    vdd   vdd sg13_lv_pmos w=3u l=0.13u   $ sampler input and 20 fF of wire
xmb2    out   o2    gnd   gnd sg13_lv_nmos w=1.5u l=0.13u $ matched to xmb1

* ---------------------------------------------------------------- wire loads
xwc1    c1    gnd             cparasitic c=5f           $ estimated wire load, pair output
xwc2    c2    gnd             cparasitic c=5f           $ estimated wire load, pair output
xwp     p     gnd             cparasitic c=5f           $ estimated wire load, stage output
xwm     m     gnd             cparasitic c=5f           $ estimated wire load, stage output
xwout   out   gnd             cparasitic c=20f          $ estimated wire load, to the sampler
xwpl    pulse gnd             cparasitic c=5f           $ estimated wire load, pulse tap
.ends rx
