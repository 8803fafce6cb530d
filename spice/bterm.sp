* -----------------------------------------------------------------------------
* bterm.sp  B-end keeper, switched termination, converter threshold
* -----------------------------------------------------------------------------

.subckt bterm_inv in out vdd gnd
xmn out in gnd gnd sg13_lv_nmos w=0.5u l=0.13u    $ drives one switch gate
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u      $ equal edges
.ends bterm_inv

* g sits at vcc while on is low and I * rg below it while on is high. The
* emitter sits one VBE under vbs, so the current and the swing hold their
* ratio at every corner; vbs, 0.8 V under vcc, keeps the base-collector
* junction out of forward bias when on. When off, the emitter is held at vdd,
* not left to float down, so VCE stays under 1.6 V.
.subckt bterm_shift on g vbs vcc vdd gnd
xrg   vcc g gnd rsil w=0.5u l=393u                  $ 5.5 k, 1.1 V at the on current
xq    g vbs e gnd npn13G2 Nx=1                      $ cascode, takes the swing
xrd   e n1 gnd rsil w=0.5u l=300u                   $ 4.2 k, rg / rd sets the swing
xmc   n1 vdd n2 gnd sg13_lv_nmos w=2u l=0.13u       $ keeps the switch VDS under vdd
xms   n2 on gnd gnd sg13_lv_nmos w=2u l=0.13u       $ switch, 0.2 mA when on
xmpe  e on vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ holds the emitter at vdd when off
xwg   g gnd cparasitic c=10f                        $ estimated wire load to the switch gate
.ends bterm_shift

.subckt bterm b mean arm hold vcc vdd gnd vbn

* -----------------------------------------------------------------------------
* keeper
* -----------------------------------------------------------------------------
* The running clock sees only this, so the channel's fundamental is not
* divided down at the top die. A MOS, because an 8 k rsil puts tens of fF of
* substrate capacitance on the B end.
xmkeep b vbs vcc vcc sg13_lv_pmos w=0.5u l=0.13u    $ 8.3 k at typ, 6.0 k at fast, 10.5 k at slow

* -----------------------------------------------------------------------------
* shared levels
* -----------------------------------------------------------------------------
* A unit tail through a resistor chain from vcc: varm, the threshold while
* armed, and vbs for both level shifts.
xrarm  vcc varm gnd rsil w=0.5u l=10.5u             $ 0.375 unit resistors, 75 mV
xrbs   varm vbs gnd rsil w=0.5u l=101.5u            $ 3.625 unit resistors, 0.725 V more
xqd    vbs vbs vd gnd npn13G2 Nx=1                  $ diode, keeps the sink's VCE low
xqs    vd vbn es gnd npn13G2 Nx=1                   $ unit sink
xres   es gnd gnd rsil w=0.5u l=28u                 $ unit resistor
xcarm  varm gnd cap_cmim w=10u l=10u                $ 0.15 pF, quiet level
xcbs   vbs gnd cap_cmim w=10u l=10u                 $ 0.15 pF, quiet base

* -----------------------------------------------------------------------------
* termination, switched in while armed
* -----------------------------------------------------------------------------
xshift arm garm vbs vcc vdd gnd bterm_shift
xmterm t garm vcc vcc sg13_lv_pmos w=24u l=0.13u ng=4 $ 100 ohm at VGS -1.1 V, light on the B end
xrterm t b gnd rsil w=4u l=28.5u                    $ 50 ohm, with the switch 150 ohm as at the A end
xwt    t gnd cparasitic c=10f                       $ estimated wire load

* -----------------------------------------------------------------------------
* threshold
* -----------------------------------------------------------------------------
* While armed the B end steps 0.15 to 0.26 V down on a pulse, so mean sits at
* varm; otherwise it is the B end's own mean, held while hold is high.
xmarm  mean garm varm vcc sg13_lv_pmos w=2u l=0.13u $ 1.2 k, settles mean within a few ns
xhinv  hold runb vdd gnd bterm_inv
xhshift runb grun vbs vcc vdd gnd bterm_shift
xrf    b mf gnd rsil w=0.5u l=143u                  $ 2 k, short: its substrate capacitance loads the B end
xmrun  mf grun mean vcc sg13_lv_pmos w=4u l=0.13u   $ filter switch, 1.3 k at VGS -0.8 V
xcm    mean gnd cap_cmim w=21.6u l=21.6u            $ 0.7 pF, 2.3 ns with the filter
.ends bterm
