* -----------------------------------------------------------------------------
* tapmux.sp  one-hot 5:1 tap multiplexer, select-independent tap load
* -----------------------------------------------------------------------------
* Every input has a dummy pair on the same tap, sized and biased like its
* output pair but with its collectors on vcc. The select moves the tail current
* between the two, so the tap sees the same load whether selected or not.
* A deselected tail has its base pulled to gnd. Its cascode, whose base sits at
* two VBE, holds the off tail and itself under 1.6 V VCE.
* The output pair's base-collector capacitance couples the output back onto its
* tap, with Miller gain when selected and as crosstalk from another tap when
* not. A cross-wired junction of the same size cancels both.
.subckt tapmux in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n sel0 sel1 sel2 sel3 sel4
+ outp outn vcc vdd gnd vbn

* loads
xrp     vcc  outp gnd        rsil w=0.5u l=21u            $ 300 ohm, 0.3 V swing at 1 mA
xrn     vcc  outn gnd        rsil w=0.5u l=21u            $ matched to xrp

* cascode bias, two VBE
xrc     vcc  casc gnd        rsil w=0.5u l=500u           $ about 0.1 mA into the stack
xqd1    casc casc dmid gnd   npn13G2 Nx=1                 $ upper diode
xqd2    dmid dmid gnd  gnd   npn13G2 Nx=1                 $ lower diode
xcc     casc gnd             cap_cmim w=10u l=10u         $ holds casc through tail switching

* local tail bias
* A tail switched on takes its base charge from here, not from the shared vbn.
xrf     vbn  vbl  gnd        rsil w=1u l=35u              $ 250 ohm, 5 mV drop at slow, five tails on
xcf     vbl  gnd             cap_cmim w=35u l=35u         $ 1.8 pF, 0.45 ns with xrf

* input 0
xq0a    outn in0p d0a  gnd   npn13G2 Nx=1                 $ 0.5 mA a side when selected
xre0a   d0a  e0   gnd        rsil w=0.5u l=14u            $ 200 ohm, keeps the cell's edge shape
xq0b    outp in0n d0b  gnd   npn13G2 Nx=1                 $ matched to xq0a
xre0b   d0b  e0   gnd        rsil w=0.5u l=14u            $ matched to xre0a
xqc0    e0   casc c0   gnd   npn13G2 Nx=2                 $ cascode, carries the whole tail
xqt0    c0   b0   t0   gnd   npn13G2 Nx=2                 $ two unit tails, 1 mA
xrt0    t0   gnd  gnd        rsil w=1u l=28u              $ two units wide
xmi0p   selb0 sel0 vdd  vdd  sg13_lv_pmos w=1u l=0.13u    $ select inverter, light load
xmi0n   selb0 sel0 gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u  $ select inverter, light load
xmp0    b0   selb0 vbl  vdd  sg13_lv_pmos w=2u l=0.13u    $ passes vbl, small drop at base current
xmn0    b0   selb0 gnd  gnd  sg13_lv_nmos w=1u l=0.13u    $ pulls the off tail base to gnd
xqn0a   outp in0p in0p gnd   npn13G2 Nx=1                 $ emitter on base, cancels xq0a's Cbc
xqn0b   outn in0n in0n gnd   npn13G2 Nx=1                 $ emitter on base, cancels xq0b's Cbc
xqx0a   vcc  in0p x0a  gnd   npn13G2 Nx=1                 $ dummy, copies xq0a
xrx0a   x0a  f0   gnd        rsil w=0.5u l=14u            $ copies xre0a
xqx0b   vcc  in0n x0b  gnd   npn13G2 Nx=1                 $ dummy, copies xq0b
xrx0b   x0b  f0   gnd        rsil w=0.5u l=14u            $ copies xre0b
xqcx0   f0   casc g0   gnd   npn13G2 Nx=2                 $ copies xqc0
xqtx0   g0   h0   u0   gnd   npn13G2 Nx=2                 $ on when input 0 is deselected
xrtx0   u0   gnd  gnd        rsil w=1u l=28u              $ copies xrt0
xmpx0   h0   sel0 vbl  vdd  sg13_lv_pmos w=2u l=0.13u    $ copies xmp0, opposite phase
xmnx0   h0   sel0 gnd  gnd  sg13_lv_nmos w=1u l=0.13u    $ copies xmn0, opposite phase

* input 1
xq1a    outn in1p d1a  gnd   npn13G2 Nx=1                 $ 0.5 mA a side when selected
xre1a   d1a  e1   gnd        rsil w=0.5u l=14u            $ 200 ohm, keeps the cell's edge shape
xq1b    outp in1n d1b  gnd   npn13G2 Nx=1                 $ matched to xq1a
xre1b   d1b  e1   gnd        rsil w=0.5u l=14u            $ matched to xre1a
xqc1    e1   casc c1   gnd   npn13G2 Nx=2                 $ cascode, carries the whole tail
xqt1    c1   b1   t1   gnd   npn13G2 Nx=2                 $ two unit tails, 1 mA
xrt1    t1   gnd  gnd        rsil w=1u l=28u              $ two units wide
xmi1p   selb1 sel1 vdd  vdd  sg13_lv_pmos w=1u l=0.13u    $ select inverter, light load
xmi1n   selb1 sel1 gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u  $ select inverter, light load
xmp1    b1   selb1 vbl  vdd  sg13_lv_pmos w=2u l=0.13u    $ passes vbl, small drop at base current
xmn1    b1   selb1 gnd  gnd  sg13_lv_nmos w=1u l=0.13u    $ pulls the off tail base to gnd
xqn1a   outp in1p in1p gnd   npn13G2 Nx=1                 $ emitter on base, cancels xq1a's Cbc
xqn1b   outn in1n in1n gnd   npn13G2 Nx=1                 $ emitter on base, cancels xq1b's Cbc
xqx1a   vcc  in1p x1a  gnd   npn13G2 Nx=1                 $ dummy, copies xq1a
xrx1a   x1a  f1   gnd        rsil w=0.5u l=14u            $ copies xre1a
xqx1b   vcc  in1n x1b  gnd   npn13G2 Nx=1                 $ dummy, copies xq1b
xrx1b   x1b  f1   gnd        rsil w=0.5u l=14u            $ copies xre1b
xqcx1   f1   casc g1   gnd   npn13G2 Nx=2                 $ copies xqc1
xqtx1   g1   h1   u1   gnd   npn13G2 Nx=2                 $ on when input 1 is deselected
xrtx1   u1   gnd  gnd        rsil w=1u l=28u              $ copies xrt1
xmpx1   h1   sel1 vbl  vdd  sg13_lv_pmos w=2u l=0.13u    $ copies xmp1, opposite phase
xmnx1   h1   sel1 gnd  gnd  sg13_lv_nmos w=1u l=0.13u    $ copies xmn1, opposite phase

* input 2
xq2a    outn in2p d2a  gnd   npn13G2 Nx=1                 $ 0.5 mA a side when selected
xre2a   d2a  e2   gnd        rsil w=0.5u l=14u            $ 200 ohm, keeps the cell's edge shape
xq2b    outp in2n d2b  gnd   npn13G2 Nx=1                 $ matched to xq2a
xre2b   d2b  e2   gnd        rsil w=0.5u l=14u            $ matched to xre2a
xqc2    e2   casc c2   gnd   npn13G2 Nx=2                 $ cascode, carries the whole tail
xqt2    c2   b2   t2   gnd   npn13G2 Nx=2                 $ two unit tails, 1 mA
xrt2    t2   gnd  gnd        rsil w=1u l=28u              $ two units wide
xmi2p   selb2 sel2 vdd  vdd  sg13_lv_pmos w=1u l=0.13u    $ select inverter, light load
xmi2n   selb2 sel2 gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u  $ select inverter, light load
xmp2    b2   selb2 vbl  vdd  sg13_lv_pmos w=2u l=0.13u    $ passes vbl, small drop at base current
xmn2    b2   selb2 gnd  gnd  sg13_lv_nmos w=1u l=0.13u    $ pulls the off tail base to gnd
xqn2a   outp in2p in2p gnd   npn13G2 Nx=1                 $ emitter on base, cancels xq2a's Cbc
xqn2b   outn in2n in2n gnd   npn13G2 Nx=1                 $ emitter on base, cancels xq2b's Cbc
xqx2a   vcc  in2p x2a  gnd   npn13G2 Nx=1                 $ dummy, copies xq2a
xrx2a   x2a  f2   gnd        rsil w=0.5u l=14u            $ copies xre2a
xqx2b   vcc  in2n x2b  gnd   npn13G2 Nx=1                 $ dummy, copies xq2b
xrx2b   x2b  f2   gnd        rsil w=0.5u l=14u            $ copies xre2b
xqcx2   f2   casc g2   gnd   npn13G2 Nx=2                 $ copies xqc2
xqtx2   g2   h2   u2   gnd   npn13G2 Nx=2                 $ on when input 2 is deselected
xrtx2   u2   gnd  gnd        rsil w=1u l=28u              $ copies xrt2
xmpx2   h2   sel2 vbl  vdd  sg13_lv_pmos w=2u l=0.13u    $ copies xmp2, opposite phase
xmnx2   h2   sel2 gnd  gnd  sg13_lv_nmos w=1u l=0.13u    $ copies xmn2, opposite phase

* input 3
xq3a    outn in3p d3a  gnd   npn13G2 Nx=1                 $ 0.5 mA a side when selected
xre3a   d3a  e3   gnd        rsil w=0.5u l=14u            $ 200 ohm, keeps the cell's edge shape
xq3b    outp in3n d3b  gnd   npn13G2 Nx=1                 $ matched to xq3a
xre3b   d3b  e3   gnd        rsil w=0.5u l=14u            $ matched to xre3a
xqc3    e3   casc c3   gnd   npn13G2 Nx=2                 $ cascode, carries the whole tail
xqt3    c3   b3   t3   gnd   npn13G2 Nx=2                 $ two unit tails, 1 mA
xrt3    t3   gnd  gnd        rsil w=1u l=28u              $ two units wide
xmi3p   selb3 sel3 vdd  vdd  sg13_lv_pmos w=1u l=0.13u    $ select inverter, light load
xmi3n   selb3 sel3 gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u  $ select inverter, light load
xmp3    b3   selb3 vbl  vdd  sg13_lv_pmos w=2u l=0.13u    $ passes vbl, small drop at base current
xmn3    b3   selb3 gnd  gnd  sg13_lv_nmos w=1u l=0.13u    $ pulls the off tail base to gnd
xqn3a   outp in3p in3p gnd   npn13G2 Nx=1                 $ emitter on base, cancels xq3a's Cbc
xqn3b   outn in3n in3n gnd   npn13G2 Nx=1                 $ emitter on base, cancels xq3b's Cbc
xqx3a   vcc  in3p x3a  gnd   npn13G2 Nx=1                 $ dummy, copies xq3a
xrx3a   x3a  f3   gnd        rsil w=0.5u l=14u            $ copies xre3a
xqx3b   vcc  in3n x3b  gnd   npn13G2 Nx=1                 $ dummy, copies xq3b
xrx3b   x3b  f3   gnd        rsil w=0.5u l=14u            $ copies xre3b
xqcx3   f3   casc g3   gnd   npn13G2 Nx=2                 $ copies xqc3
xqtx3   g3   h3   u3   gnd   npn13G2 Nx=2                 $ on when input 3 is deselected
xrtx3   u3   gnd  gnd        rsil w=1u l=28u              $ copies xrt3
xmpx3   h3   sel3 vbl  vdd  sg13_lv_pmos w=2u l=0.13u    $ copies xmp3, opposite phase
xmnx3   h3   sel3 gnd  gnd  sg13_lv_nmos w=1u l=0.13u    $ copies xmn3, opposite phase

* input 4
xq4a    outn in4p d4a  gnd   npn13G2 Nx=1                 $ 0.5 mA a side when selected
xre4a   d4a  e4   gnd        rsil w=0.5u l=14u            $ 200 ohm, keeps the cell's edge shape
xq4b    outp in4n d4b  gnd   npn13G2 Nx=1                 $ matched to xq4a
xre4b   d4b  e4   gnd        rsil w=0.5u l=14u            $ matched to xre4a
xqc4    e4   casc c4   gnd   npn13G2 Nx=2                 $ cascode, carries the whole tail
xqt4    c4   b4   t4   gnd   npn13G2 Nx=2                 $ two unit tails, 1 mA
xrt4    t4   gnd  gnd        rsil w=1u l=28u              $ two units wide
xmi4p   selb4 sel4 vdd  vdd  sg13_lv_pmos w=1u l=0.13u    $ select inverter, light load
xmi4n   selb4 sel4 gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u  $ select inverter, light load
xmp4    b4   selb4 vbl  vdd  sg13_lv_pmos w=2u l=0.13u    $ passes vbl, small drop at base current
xmn4    b4   selb4 gnd  gnd  sg13_lv_nmos w=1u l=0.13u    $ pulls the off tail base to gnd
xqn4a   outp in4p in4p gnd   npn13G2 Nx=1                 $ emitter on base, cancels xq4a's Cbc
xqn4b   outn in4n in4n gnd   npn13G2 Nx=1                 $ emitter on base, cancels xq4b's Cbc
xqx4a   vcc  in4p x4a  gnd   npn13G2 Nx=1                 $ dummy, copies xq4a
xrx4a   x4a  f4   gnd        rsil w=0.5u l=14u            $ copies xre4a
xqx4b   vcc  in4n x4b  gnd   npn13G2 Nx=1                 $ dummy, copies xq4b
xrx4b   x4b  f4   gnd        rsil w=0.5u l=14u            $ copies xre4b
xqcx4   f4   casc g4   gnd   npn13G2 Nx=2                 $ copies xqc4
xqtx4   g4   h4   u4   gnd   npn13G2 Nx=2                 $ on when input 4 is deselected
xrtx4   u4   gnd  gnd        rsil w=1u l=28u              $ copies xrt4
xmpx4   h4   sel4 vbl  vdd  sg13_lv_pmos w=2u l=0.13u    $ copies xmp4, opposite phase
xmnx4   h4   sel4 gnd  gnd  sg13_lv_nmos w=1u l=0.13u    $ copies xmn4, opposite phase

* edge shaping
xcp     outp vcc             cap_cmim w=12u l=12u         $ slows the edge to about one coarse step
xcn     outn vcc             cap_cmim w=12u l=12u         $ matched to xcp

* wire loads
xwp     outp gnd             cparasitic c=20f             $ estimated wire load, five inputs to the pi
xwn     outn gnd             cparasitic c=20f             $ estimated wire load, five inputs to the pi
.ends tapmux
