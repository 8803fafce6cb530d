* -----------------------------------------------------------------------------
* pd.sp  sampling phase detector, ref against fb
* -----------------------------------------------------------------------------
* The detector's npn13G2 run without self-heating (selft=0), a simulation
* choice and not a circuit one: with it, the loop bench's settling run
* stopped with "timestep too small" at a detector sampling edge near lock,
* and without it the bench's 460 ns runs complete (design failure 27, whose
* cause is not found). Up to that stop their temperature rise was at most
* 2.9 K.

* ---------------------------------------------------------------- master latch
* The CMOS clocks steer the tail with NMOS switches and ref enters on an NMOS
* pair, so ref and fb reach the sampler through identical CMOS stages. Tracks
* d while ct is high, holds while ch is high. wsw sizes the switches, wtail
* the tail and lload the loads for a 0.25 V swing. The latch's share of the
* offset comes from the hold pair's area spread and the load spread, read
* against the output's slope at the hand-over, and hardly from its MOS
* devices: the first sampler runs a larger tail for a steeper output, and
* each MOS device is one instance.
.subckt pd_master dp dn ct ch qp qn vcc gnd vb vbh nb wsw=2u wtail=8u lload=89u
xtail s     nb    gnd   gnd   sg13_lv_nmos w={wtail} l=0.5u  $ tail, 25 uA for each um
xct   dt    ct    s     gnd   sg13_lv_nmos w={wsw} l=0.13u   $ track switch, as the data pair
xch   hc    ch    s     gnd   sg13_lv_nmos w={wsw} l=0.13u   $ hold switch, as the data pair
xdp   xn    dp    dt    gnd   sg13_lv_nmos w={wsw} l=0.13u   $ data pair, full CMOS swing
xdn   xp    dn    dt    gnd   sg13_lv_nmos w={wsw} l=0.13u   $ data pair, full CMOS swing
xcn   qn    vb    xn    gnd  npn13G2 Nx=1 selft=0             $ cascode, holds the switch VDS under 1.32 V
xcp   qp    vb    xp    gnd  npn13G2 Nx=1 selft=0             $ cascode, holds the switch VDS under 1.32 V
xhc   eh    vbh   hc    gnd  npn13G2 Nx=1 selft=0             $ cascode for the hold pair, lower base
xhp   qn    qp    eh    gnd  npn13G2 Nx=1 selft=0             $ cross-coupled hold pair
xhn   qp    qn    eh    gnd  npn13G2 Nx=1 selft=0             $ cross-coupled hold pair
xlp   vcc   qp    gnd   rsil w=0.5u l={lload}                 $ 0.25 V swing at the tail current
xln   vcc   qn    gnd   rsil w=0.5u l={lload}                 $ 0.25 V swing at the tail current
* Bleeds keep each cascode conducting, so an off switch sees vb - VBE, not vb.
xbn   xn    nb    gnd   gnd   sg13_lv_nmos w=0.5u l=0.5u      $ bleed, 1/16 of the bias
xbp   xp    nb    gnd   gnd   sg13_lv_nmos w=0.5u l=0.5u      $ bleed, 1/16 of the bias
xbh   hc    nb    gnd   gnd   sg13_lv_nmos w=0.5u l=0.5u      $ bleed, 1/16 of the bias
* Capacitors soak up the gate edges coupled onto the cascode emitters.
xkn   xn    gnd   cap_cmim w=2.6u l=2.6u                     $ 10 fF against switch Cgd
xkp   xp    gnd   cap_cmim w=2.6u l=2.6u                     $ 10 fF against switch Cgd
xkh   hc    gnd   cap_cmim w=2.6u l=2.6u                     $ 10 fF against switch Cgd
.ends pd_master

* ---------------------------------------------------------------- slave latch
.subckt pd_slave dp dn ct ch qp qn vcc gnd vbh nb
xtail s     nb    gnd   gnd   sg13_lv_nmos w=8u l=0.5u       $ tail, mirrors the 0.2 mA bias
xct   tc    ct    s     gnd   sg13_lv_nmos w=2u l=0.13u      $ track switch, as the edge_ok sampler's
xch   hc    ch    s     gnd   sg13_lv_nmos w=2u l=0.13u      $ hold switch, as the edge_ok sampler's
xtc   et    vbh   tc    gnd  npn13G2 Nx=1 selft=0             $ cascode for the data pair
xhc   eh    vbh   hc    gnd  npn13G2 Nx=1 selft=0             $ cascode for the hold pair, lower base
xdp   qn    dp    et    gnd  npn13G2 Nx=1 selft=0             $ data pair
xdn   qp    dn    et    gnd  npn13G2 Nx=1 selft=0             $ data pair
xhp   qn    qp    eh    gnd  npn13G2 Nx=1 selft=0             $ cross-coupled hold pair
xhn   qp    qn    eh    gnd  npn13G2 Nx=1 selft=0             $ cross-coupled hold pair
xlp   vcc   qp    gnd   rsil w=0.5u l=89u                     $ 0.25 V swing at 0.2 mA
xln   vcc   qn    gnd   rsil w=0.5u l=89u                     $ 0.25 V swing at 0.2 mA
xbt   tc    nb    gnd   gnd   sg13_lv_nmos w=0.5u l=0.5u      $ bleed, 1/16 of the bias
xbh   hc    nb    gnd   gnd   sg13_lv_nmos w=0.5u l=0.5u      $ bleed, 1/16 of the bias
xkt   tc    gnd   cap_cmim w=2.6u l=2.6u                     $ 10 fF against switch Cgd
xkh   hc    gnd   cap_cmim w=2.6u l=2.6u                     $ 10 fF against switch Cgd
.ends pd_slave

* ---------------------------------------------------------------- output stage
* Follower and diode take the pair two VBE down to an NMOS comparator on vdd.
.subckt pd_out inp inn out vcc vdd gnd nb
xfp   vcc   inp   fp    gnd  npn13G2 Nx=1 selft=0             $ follower
xfn   vcc   inn   fn    gnd  npn13G2 Nx=1 selft=0             $ follower
xsp   fp    fp    gp    gnd  npn13G2 Nx=1 selft=0             $ level diode
xsn   fn    fn    gn    gnd  npn13G2 Nx=1 selft=0             $ level diode
xip   gp    nb    gnd   gnd   sg13_lv_nmos w=1u l=0.5u       $ shift current, 1/8 of the bias
xin   gn    nb    gnd   gnd   sg13_lv_nmos w=1u l=0.5u       $ shift current, 1/8 of the bias
xmp   dm    gp    cs    gnd   sg13_lv_nmos w=2u l=0.13u      $ comparator pair
xmn   dq    gn    cs    gnd   sg13_lv_nmos w=2u l=0.13u      $ comparator pair
xmt   cs    nb    gnd   gnd   sg13_lv_nmos w=2u l=0.5u       $ comparator tail, 1/4 of the bias
xld   dm    dm    vdd   vdd   sg13_lv_pmos w=2u l=0.13u      $ mirror load
xlq   dq    dm    vdd   vdd   sg13_lv_pmos w=2u l=0.13u      $ mirror load
xo1n  ob    dq    gnd   gnd   sg13_lv_nmos w=0.5u l=0.13u    $ output inverter
xo1p  ob    dq    vdd   vdd   sg13_lv_pmos w=1u l=0.13u      $ output inverter
xo2n  out   ob    gnd   gnd   sg13_lv_nmos w=1u l=0.13u      $ output driver
xo2p  out   ob    vdd   vdd   sg13_lv_pmos w=2u l=0.13u      $ output driver
.ends pd_out

* ---------------------------------------------------------------- inverters
.subckt pd_inv in out vdd gnd
xn    out   in    gnd   gnd   sg13_lv_nmos w=2u l=0.13u      $ drives both second-sample latches
xp    out   in    vdd   vdd   sg13_lv_pmos w=4u l=0.13u      $ twice nmos width, balanced edges
.ends pd_inv

.subckt pd_inv_slow in out vdd gnd
xn    out   in    gnd   gnd   sg13_lv_nmos w=0.5u l=0.14u    $ small and long, sets the 80 ps
xp    out   in    vdd   vdd   sg13_lv_pmos w=1u l=0.14u      $ twice nmos width, balanced edges
.ends pd_inv_slow

* ---------------------------------------------------------------- input stage
* True and complement with equal delay: a pass gate and an inverter against
* two inverters, behind one input inverter that keeps their kick-back off the
* port. Each switch pair still overlaps on both edges, so its tail never
* floats. Each device is one instance. The kit spreads each instance's length
* by a fixed 2 nm whatever its width, and that spread, most of it in the two
* PMOS that drive the rising edges (xap, xtp), is the largest part of the
* offset. The gentle rises of n0 and a keep down the gate kicks on a and b,
* the detector's worst MOS stress.
.subckt pd_split in t b vdd gnd
xin   n0    in    gnd   gnd   sg13_lv_nmos w=6u l=0.13u      $ input stage, fast fall into both paths
xip   n0    in    vdd   vdd   sg13_lv_pmos w=8u l=0.13u      $ input stage, gentle rise
xan   a     n0    gnd   gnd   sg13_lv_nmos w=5u l=0.13u      $ complement path, holds a down against n0's kick
xap   a     n0    vdd   vdd   sg13_lv_pmos w=4u l=0.13u      $ complement path, gentle rise
xgn   c     vdd   n0    gnd   sg13_lv_nmos w=4u l=0.13u      $ pass gate, sized as the stage it drives
xgp   c     gnd   n0    vdd   sg13_lv_pmos w=8u l=0.13u      $ pass gate, sized as the stage it drives
xtn   t     c     gnd   gnd   sg13_lv_nmos w=6u l=0.13u      $ fall fast enough to cut the gate kick short
xtp   t     c     vdd   vdd   sg13_lv_pmos w=8u l=0.13u      $ strong rise into both samplers
xbn   b     a     gnd   gnd   sg13_lv_nmos w=6u l=0.13u      $ fall fast enough to cut the gate kick short
xbp   b     a     vdd   vdd   sg13_lv_pmos w=8u l=0.13u      $ strong rise into both samplers
xwt   t     gnd   cparasitic c=10f                            $ estimated wire load, to both samplers
xwb   b     gnd   cparasitic c=10f                            $ estimated wire load, to both samplers
.ends pd_split

* ---------------------------------------------------------------- detector
.subckt pd ref fb early edge_ok vcc vdd gnd vbn

* bias: vb sits 0.7 V under vcc, nb mirrors 0.2 mA
xrv   vcc   vb    gnd   rsil w=0.5u l=250u                    $ 0.7 V drop at 0.2 mA, keeps the bleeds under 1.32 V
xrh   vb    vbh   gnd   rsil w=0.5u l=36u                     $ vbh 0.1 V under vb for the hold cascodes
xrn   vbh   nb    gnd   rsil w=0.5u l=446u                    $ sets 0.2 mA from vcc - VGS with the two above
xcvh  vbh   gnd   cap_cmim w=18u l=18u                        $ holds vbh against cascode base current
xnd   nb    nb    gnd   gnd   sg13_lv_nmos w=8u l=0.5u       $ bias diode
xcvb  vb    gnd   cap_cmim w=18u l=18u                        $ holds vb against cascode base current
xcnb  nb    gnd   cap_cmim w=10u l=10u                        $ holds the tail gates

* identical input stages
xsr   ref   rt    rb    vdd gnd pd_split
xsf   fb    ft    fbb   vdd gnd pd_split

* second-sample clocks, about 80 ps behind the first
xdt1  ft    dt1   vdd gnd pd_inv_slow
xdt2  dt1   dt    vdd gnd pd_inv
xdb1  fbb   db1   vdd gnd pd_inv_slow
xdb2  db1   db    vdd gnd pd_inv
xwdt  dt    gnd   cparasitic c=10f                            $ estimated wire load, to the second sampler
xwdb  db    gnd   cparasitic c=10f                            $ estimated wire load, to the second sampler

* first sample at the fb edge, second 80 ps later; the first sampler's
* 0.5 mA tail gives its output a fast hand-over
xgt   fbb   gta   gnd   rsil w=0.5u l=27u                     $ clock delay, cancels the latch setup time
xgh   ft    gha   gnd   rsil w=0.5u l=27u                     $ clock delay, cancels the latch setup time
xma   rt    rb    gta   gha   map   man   vcc gnd vb vbh nb pd_master wsw=4u wtail=20u lload=32u
xsa   map   man   ft    fbb   sap   san   vcc gnd vbh nb pd_slave
xmb   rt    rb    db    dt    mbp   mbn   vcc gnd vb vbh nb pd_master wsw=2u lload=89u
xsb   mbp   mbn   dt    db    sbp   sbn   vcc gnd vbh nb pd_slave

* CMOS outputs, early is the complement of the first sample
xoe   san   sap   early   vcc vdd gnd nb pd_out
xok   sbp   sbn   edge_ok vcc vdd gnd nb pd_out
.ends pd
