* -----------------------------------------------------------------------------
* echo_drv.sp  one-shot echo current sink on the B end
* -----------------------------------------------------------------------------

.subckt echo_drv_inv in out vdd gnd wn=0.5u wp=1u
xmn out in gnd gnd sg13_lv_nmos w={wn} l=0.13u    $ ratio set by caller
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ ratio set by caller
xw  out gnd cparasitic c=3f                       $ estimated wire load
.ends echo_drv_inv

* A stack node left floating with both of its devices off takes most of
* the gate swing that turns the second one off, and was seen 0.17 V past the
* rail, over the stress limit, for tens of ns; its capacitor keeps that to a
* few tens of mV.
.subckt echo_drv_nor a b out vdd gnd
xmpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u      $ series pull-up, 2x
xmpb out b mid vdd sg13_lv_pmos w=2u l=0.13u      $ series pull-up, 2x
xmna out a gnd gnd sg13_lv_nmos w=0.5u l=0.13u    $ pull-down
xmnb out b gnd gnd sg13_lv_nmos w=0.5u l=0.13u    $ pull-down
xw   out gnd cparasitic c=3f                      $ estimated wire load
xwm  mid gnd cparasitic c=1f                      $ estimated shared-diffusion load
xcm  mid gnd cap_cmim w=5.2u l=5.2u               $ 40 fF, holds a floating mid within the rails
.ends echo_drv_nor

* out = not (a or b or c)
.subckt echo_drv_nor3 a b c out vdd gnd
xmpa mida a vdd vdd sg13_lv_pmos w=3u l=0.13u     $ series pull-up, 3x
xmpb midb b mida vdd sg13_lv_pmos w=3u l=0.13u    $ series pull-up, 3x
xmpc out c midb vdd sg13_lv_pmos w=3u l=0.13u     $ series pull-up, 3x
xmna out a gnd gnd sg13_lv_nmos w=0.5u l=0.13u    $ pull-down
xmnb out b gnd gnd sg13_lv_nmos w=0.5u l=0.13u    $ pull-down
xmnc out c gnd gnd sg13_lv_nmos w=0.5u l=0.13u    $ pull-down
xw   out gnd cparasitic c=3f                      $ estimated wire load
xwa  mida gnd cparasitic c=1f                     $ estimated shared-diffusion load
xwb  midb gnd cparasitic c=1f                     $ estimated shared-diffusion load
xca  mida gnd cap_cmim w=5.2u l=5.2u              $ 40 fF, holds a floating mid within the rails
xcb  midb gnd cap_cmim w=5.2u l=5.2u              $ 40 fF, holds a floating mid within the rails
.ends echo_drv_nor3

* out = not (a and b or c)
.subckt echo_drv_aoi a b c out vdd gnd
xmpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u      $ parallel pull-up of the and term, 2x
xmpb mid b vdd vdd sg13_lv_pmos w=2u l=0.13u      $ parallel pull-up of the and term, 2x
xmpc out c mid vdd sg13_lv_pmos w=2u l=0.13u      $ series pull-up, 2x
xmna out b nab gnd sg13_lv_nmos w=1u l=0.13u      $ series pull-down of the and term, 2x; b outer, so nab is low before b fires
xmnb nab a gnd gnd sg13_lv_nmos w=1u l=0.13u      $ series pull-down of the and term, 2x
xmnc out c gnd gnd sg13_lv_nmos w=0.5u l=0.13u    $ pull-down
xw   out gnd cparasitic c=3f                      $ estimated wire load
xwm  mid gnd cparasitic c=1f                      $ estimated shared-diffusion load
xwn  nab gnd cparasitic c=1f                      $ estimated shared-diffusion load
xcm  mid gnd cap_cmim w=5.2u l=5.2u               $ 40 fF, holds a floating mid within the rails
xcn  nab gnd cap_cmim w=5.2u l=5.2u               $ 40 fF, holds a floating nab within the rails
.ends echo_drv_aoi

.subckt echo_drv clk arm qual b disarm vcc vdd gnd vbn

* -----------------------------------------------------------------------------
* trailing edge of a qualified pulse
* -----------------------------------------------------------------------------
* Five static set-reset latches, each cleared ahead of its set. spent sets
* when the echo fires and clears only once arm has fallen, so one arming
* gives one echo: the echo's own pull on the B end, which clk_top follows
* for about 1 ns, cannot fire a second. primed sets on arm while not spent
* and clears on firing and while arm is low, and ready and seen clear with
* it, so no latch state left by power-up fires an echo unarmed. ready sets
* once clk and qual are both low while primed, so a pulse already under way
* at arming never qualifies. seen sets on a qualified pulse while ready, and
* fired sets when clk falls after seen and clears at the end of the
* one-shot. disarm, the 1 ns after the one-shot, empties the idle timer, so
* arm and the B-end termination hold through the echo. It is a pulse, not a
* level held until arm falls, so no loop through the idle timer has to
* settle at the operating point. Nothing is clocked, so no node floats when
* clk_top stops in either state.
xic   clk clkb vdd gnd echo_drv_inv                   $ local clock phase
xia   arm armb vdd gnd echo_drv_inv                   $ clears spent
xxn   fired spent spentn vdd gnd echo_drv_nor         $ spent latch, set on firing
xxl   spentn armb spent vdd gnd echo_drv_nor          $ spent latch, cleared by a low arm
xps   armb spent setp vdd gnd echo_drv_nor            $ arm and not spent
xpn   setp primed primedn vdd gnd echo_drv_nor        $ primed latch, set by arm
xpl   primedn fired armb primed vdd gnd echo_drv_nor3 $ primed latch, cleared on firing and while arm is low
xpi   primed primedb vdd gnd echo_drv_inv             $ clears ready
xqn   qual clk quiet vdd gnd echo_drv_nor             $ both low; clk inner keeps the shared node at vdd
xqi   quiet quietb vdd gnd echo_drv_inv               $ blocks ready within a pulse
xrs   primedb quietb setr vdd gnd echo_drv_nor        $ primed and quiet
xrn   setr ready readyn vdd gnd echo_drv_nor          $ ready latch, set between pulses
xrl   readyn primedb ready vdd gnd echo_drv_nor       $ ready latch, cleared with primed
xri   ready readyb vdd gnd echo_drv_inv               $ clears seen
xsn   qual seen seenn vdd gnd echo_drv_nor            $ seen latch, set by qual
xsl   seenn readyb seen vdd gnd echo_drv_nor          $ seen latch, cleared with ready
xfn   seen clkb fired firedn vdd gnd echo_drv_aoi     $ fired latch, set on the falling clk
xfl   late firedn fired vdd gnd echo_drv_nor          $ fired latch, cleared by the one-shot; firedn inner, so mid waits at vdd
xdn   fired lateb disarmx vdd gnd echo_drv_nor        $ the 1 ns after the one-shot
xdb1  disarmx disarmb vdd gnd echo_drv_inv            $ buffer
xdb2  disarmb disarm vdd gnd echo_drv_inv wn=2u wp=4u $ drives the idle timer switch
xwd   disarm gnd cparasitic c=10f                     $ estimated wire load to idle_det

* A latch node held by one 0.5u device was pulled 0.13 V past its rail by the
* edges of its neighbours, and quiet 0.09 V over vdd by clk_top's own edge,
* over the stress limit; 20 fF slows no edge on the firing path, which runs
* through clkb, fired and firedn only.
xcsp  spent gnd cap_cmim w=3.65u l=3.65u              $ 20 fF
xcsn  spentn gnd cap_cmim w=3.65u l=3.65u             $ 20 fF
xcpp  primed gnd cap_cmim w=3.65u l=3.65u             $ 20 fF
xcpn  primedn gnd cap_cmim w=3.65u l=3.65u            $ 20 fF
xcrp  ready gnd cap_cmim w=3.65u l=3.65u              $ 20 fF
xcrn  readyn gnd cap_cmim w=3.65u l=3.65u             $ 20 fF
xcsd  seen gnd cap_cmim w=3.65u l=3.65u               $ 20 fF
xcsb  seenn gnd cap_cmim w=3.65u l=3.65u              $ 20 fF
xcq   quiet gnd cap_cmim w=3.65u l=3.65u              $ 20 fF, clk_top's own edge drives quiet
xcqb  quietb gnd cap_cmim w=3.65u l=3.65u             $ 20 fF
xcsr  setr gnd cap_cmim w=3.65u l=3.65u               $ 20 fF
xcst  setp gnd cap_cmim w=3.65u l=3.65u               $ 20 fF

* -----------------------------------------------------------------------------
* 1 ns one-shot
* -----------------------------------------------------------------------------
* The width is an rsil-cap_cmim delay, so it follows the RC corner; the
* calibration times the echo's leading edge only.
xid1  fired fdly vdd gnd echo_drv_inv wn=2u wp=4u     $ drives the delay RC hard
xrd   fdly rc gnd rsil w=0.5u l=100u                  $ 1.4 k of the 1 ns RC
xcd   rc gnd cap_cmim w=15u l=15u                     $ 0.34 pF of the 1 ns RC
xid2  rc late vdd gnd echo_drv_inv                    $ late rises 1 ns after fired
xid3  late lateb vdd gnd echo_drv_inv                 $ disarm phase

* -----------------------------------------------------------------------------
* steered sink
* -----------------------------------------------------------------------------
* fired reaches the echo side through a 0.28 divider from vcc, so its base
* moves between 0.72 vcc and 0.72 vcc + 0.28 vdd; the dump side sits at the
* middle, 0.787 vcc. The common emitter then keeps every VCE near 1.5 V or
* less. The tail is always on and is steered to vcc between echoes, so no
* node floats and no switched tail sees the full supply. Between echoes the
* B end has only its keeper, so the echo side's leak is held to tens of uA.
xif1  fired fireb vdd gnd echo_drv_inv wn=1u wp=2u    $ buffer
xif2  fireb firep vdd gnd echo_drv_inv wn=4u wp=12u   $ wide PMOS takes the divider's reverse current
xwp   firep gnd cparasitic c=25f                      $ estimated wire load to the divider
xra1  vcc basea gnd rsil w=0.5u l=240u                $ 3.36 k top of divider
xra2  basea firep gnd rsil w=0.5u l=616u              $ 8.64 k bottom of divider
xcsa  basea firep cap_cmim w=5.2u l=5.2u              $ 40 fF, a third of the base load, compensates the divider
xrr1  vcc baser gnd rsil w=0.5u l=120u                $ 1.68 k, 0.787 vcc with xrr2
xrr2  baser gnd gnd rsil w=0.5u l=443u                $ 6.22 k
xcr   baser gnd cap_cmim w=18u l=18u                  $ 0.5 pF, holds the dump base
* The steered pair and its tail run with the kit's self-heating off, a
* simulation choice: the tail's temperature went NaN in the loop's settling
* deck (design failure 64). Between echoes the tail dissipates about 3.4 mW
* and the dump side about 5.6 mW, 6 and 10 K at the kit's rth; without that
* rise the dump side's VBE reads some 20 mV high, and the echo side's leak
* with it.
xqa   b basea emit gnd npn13G2 Nx=4 selft=0           $ echo side, 1 mA an emitter
xqb   vcc baser emit gnd npn13G2 Nx=8 selft=0         $ dump side, twice xqa, its lower VBE holds xqa off
xqt   emit vbn et gnd npn13G2 Nx=8 selft=0            $ eight units, equal to the tx sink
xrt   et gnd gnd rsil w=4u l=28u                      $ eight unit widths
xwb   b gnd cparasitic c=10f                          $ estimated wire load to the B end
xwe   emit gnd cparasitic c=5f                        $ estimated wire load, common emitter
.ends echo_drv
