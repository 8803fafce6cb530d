* -----------------------------------------------------------------------------
* bterm.sp  B-end keeper, switched termination, converter threshold
* -----------------------------------------------------------------------------

.subckt bterm_inv in out vdd gnd
xmn out in gnd gnd sg13_lv_nmos w=0.5u l=0.13u    $ drives one switch gate
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u      $ equal edges
.ends bterm_inv

* g sits at vcc while on is low and I * rg below it while on is high. The
* emitter sits one VBE under vbs, so the swing is rg / rd times that level;
* vbs, about 0.8 V under vcc, keeps the base-collector junction out of forward
* bias when on. When off, the emitter is held at vdd, not left to float
* down, so VCE stays under 1.6 V.
.subckt bterm_shift on g vbs vcc vdd gnd
xrg   vcc g gnd rsil w=0.5u l=431u                  $ 6 k, 1.07 V at typ, 1.1 V at slow
xq    g vbs e gnd npn13G2 Nx=1                      $ cascode, takes the swing
xrd   e n1 gnd rsil w=0.5u l=300u                   $ 4.2 k, 0.2 mA on
xmc   n1 vdd n2 gnd sg13_lv_nmos w=2u l=0.13u       $ keeps the switch VDS under vdd
xms   n2 on gnd gnd sg13_lv_nmos w=2u l=0.13u       $ switch, 0.2 mA when on
xmpe  e on vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ holds the emitter at vdd when off
xwg   g gnd cparasitic c=10f                        $ estimated wire load to the switch gate
xcge  g e cap_cmim w=5.2u l=5.2u                    $ 40 fF, g follows e down as the switch turns on
.ends bterm_shift

.subckt bterm b mean arm hold vcc vdd gnd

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
* A divider from vcc, so that the switches work as soon as vcc is up: varm,
* the threshold while armed, 3 % under vcc, and vbs for both level shifts at
* 0.68 vcc, which holds the shifts' swing within 1.04 to 1.12 V over the
* corners as VBE falls with vcc.
xrarm  vcc varm gnd rsil w=0.5u l=42.9u             $ 0.6 k, 3 % of the divider
xrbs   varm vbs gnd rsil w=0.5u l=414u              $ 5.8 k, 29 % of the divider
xrdiv  vbs gnd gnd rsil w=0.5u l=971u               $ 13.6 k, 68 % of the divider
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
xmrun  mf grun mean vcc sg13_lv_pmos w=16u l=0.13u ng=4 $ filter switch, 0.3 k, small beside the filter resistor
* The filter's capacitor goes to vcc, to which the B end's levels are all
* tied: mean then rides up with vcc at power-up instead of charging from zero
* through the filter switch, which took about 20 ns in the loop decks.
xcm    mean vcc cap_cmim w=21.6u l=21.6u            $ 0.7 pF, 1.6 ns with the filter
.ends bterm
