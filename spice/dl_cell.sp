* -----------------------------------------------------------------------------
* dl_cell.sp  forward delay cell, two bands, two-bit speed trim
* -----------------------------------------------------------------------------
* Four 0.25 mA stages a cell: fewer, slower stages lose the swing at 2.0 GHz at
* the slow corner, where every RC delay is 2.5 times that at fast.
* Band and trim caps sit on stages 1 and 3 only, because every switched-off
* plate still adds a little load and code 0 at slow has almost no room above
* the bare stages. An off plate is held near vdd by a weak PMOS: left floating
* it settles near gnd, and its switch then clamps it on every falling edge.
.subckt dl_cell inp inn outp outn band speed0 speed1 vcc vdd gnd vbn

* low band trim enables, band AND speed bit
xna0     low0b band vdd vdd   sg13_lv_pmos w=0.5u l=0.13u     $ nand, static load only
xnb0     low0b speed0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u     $ matched to xna0
xnc0     low0b band and0 gnd  sg13_lv_nmos w=0.5u l=0.13u     $ nand stack
xnd0     and0 speed0 gnd gnd  sg13_lv_nmos w=0.5u l=0.13u     $ nand stack
xip0     low0 low0b vdd vdd   sg13_lv_pmos w=0.5u l=0.13u     $ inverter, drives eight gates
xin0     low0 low0b gnd gnd   sg13_lv_nmos w=0.3u l=0.13u     $ inverter, drives eight gates

xna1     low1b band vdd vdd   sg13_lv_pmos w=0.5u l=0.13u     $ nand, static load only
xnb1     low1b speed1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u     $ matched to xna1
xnc1     low1b band and1 gnd  sg13_lv_nmos w=0.5u l=0.13u     $ nand stack
xnd1     and1 speed1 gnd gnd  sg13_lv_nmos w=0.5u l=0.13u     $ nand stack
xip1     low1 low1b vdd vdd   sg13_lv_pmos w=0.5u l=0.13u     $ inverter, drives eight gates
xin1     low1 low1b gnd gnd   sg13_lv_nmos w=0.3u l=0.13u     $ inverter, drives eight gates

* first stage
xq1a     m1n inp tail1 gnd    npn13G2 Nx=1                    $ 0.25 mA, smallest device
xq1b     m1p inn tail1 gnd    npn13G2 Nx=1                    $ matched to xq1a
xqt1     tail1 vbn emit1 gnd  npn13G2 Nx=1                    $ half a unit tail
xrt1     emit1 gnd gnd        rsil w=0.5u l=56u               $ 800 ohm, 0.25 mA
xr1p     vcc m1p gnd          rsil w=0.5u l=84u               $ 1200 ohm, 0.3 V swing at 0.25 mA
xr1n     vcc m1n gnd          rsil w=0.5u l=84u               $ matched to xr1p
xb1p     m1p s1p              cap_cmim w=6.0u l=6.0u          $ 55 fF, low band delay at slow
xm1p     s1p band gnd gnd     sg13_lv_nmos w=2u l=0.13u ng=2  $ about 150 ohm on
xh1p     s1p band vdd vdd     sg13_lv_pmos w=0.15u l=0.5u     $ weak hold, light gate
xt0_1p   m1p t0_1p            cap_cmim w=3.3u l=3.3u          $ 17 fF, code 1 about 1.2 times code 0
xmt0_1p  t0_1p speed0 gnd gnd sg13_lv_nmos w=0.7u l=0.13u     $ small, light when off
xht0_1p  t0_1p speed0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u     $ weak hold, light gate
xt1_1p   m1p t1_1p            cap_cmim w=4.5u l=4.5u          $ 31 fF, code 2 about 1.45 times code 0
xmt1_1p  t1_1p speed1 gnd gnd sg13_lv_nmos w=1.4u l=0.13u     $ twice xmt0 for twice the cap
xht1_1p  t1_1p speed1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u     $ weak hold, light gate
xl0_1p   m1p l0_1p            cap_cmim w=1.6u l=1.6u          $ 4 fF, low band part of speed0
xml0_1p  l0_1p low0 gnd gnd   sg13_lv_nmos w=0.5u l=0.13u     $ small, light when off
xhl0_1p  l0_1p low0 vdd vdd   sg13_lv_pmos w=0.15u l=0.5u     $ weak hold, light gate
xl1_1p   m1p l1_1p            cap_cmim w=3.6u l=3.6u          $ 20 fF, low band part of speed1
xml1_1p  l1_1p low1 gnd gnd   sg13_lv_nmos w=0.7u l=0.13u     $ small, light when off
xhl1_1p  l1_1p low1 vdd vdd   sg13_lv_pmos w=0.15u l=0.5u     $ weak hold, light gate
xb1n     m1n s1n              cap_cmim w=6.0u l=6.0u          $ matched to xb1p
xm1n     s1n band gnd gnd     sg13_lv_nmos w=2u l=0.13u ng=2  $ matched to xm1p
xh1n     s1n band vdd vdd     sg13_lv_pmos w=0.15u l=0.5u     $ matched to xh1p
xt0_1n   m1n t0_1n            cap_cmim w=3.3u l=3.3u          $ matched to xt0_1p
xmt0_1n  t0_1n speed0 gnd gnd sg13_lv_nmos w=0.7u l=0.13u     $ matched to xmt0_1p
xht0_1n  t0_1n speed0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u     $ matched to xht0_1p
xt1_1n   m1n t1_1n            cap_cmim w=4.5u l=4.5u          $ matched to xt1_1p
xmt1_1n  t1_1n speed1 gnd gnd sg13_lv_nmos w=1.4u l=0.13u     $ matched to xmt1_1p
xht1_1n  t1_1n speed1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u     $ matched to xht1_1p
xl0_1n   m1n l0_1n            cap_cmim w=1.6u l=1.6u          $ matched to xl0_1p
xml0_1n  l0_1n low0 gnd gnd   sg13_lv_nmos w=0.5u l=0.13u     $ matched to xml0_1p
xhl0_1n  l0_1n low0 vdd vdd   sg13_lv_pmos w=0.15u l=0.5u     $ matched to xhl0_1p
xl1_1n   m1n l1_1n            cap_cmim w=3.6u l=3.6u          $ matched to xl1_1p
xml1_1n  l1_1n low1 gnd gnd   sg13_lv_nmos w=0.7u l=0.13u     $ matched to xml1_1p
xhl1_1n  l1_1n low1 vdd vdd   sg13_lv_pmos w=0.15u l=0.5u     $ matched to xhl1_1p

* second stage
xq2a     m2n m1p tail2 gnd    npn13G2 Nx=1                    $ 0.25 mA, smallest device
xq2b     m2p m1n tail2 gnd    npn13G2 Nx=1                    $ matched to xq2a
xqt2     tail2 vbn emit2 gnd  npn13G2 Nx=1                    $ half a unit tail
xrt2     emit2 gnd gnd        rsil w=0.5u l=56u               $ 800 ohm, 0.25 mA
xr2p     vcc m2p gnd          rsil w=0.5u l=84u               $ 1200 ohm, 0.3 V swing at 0.25 mA
xr2n     vcc m2n gnd          rsil w=0.5u l=84u               $ matched to xr2p

* third stage
xq3a     m3n m2p tail3 gnd    npn13G2 Nx=1                    $ 0.25 mA, smallest device
xq3b     m3p m2n tail3 gnd    npn13G2 Nx=1                    $ matched to xq3a
xqt3     tail3 vbn emit3 gnd  npn13G2 Nx=1                    $ half a unit tail
xrt3     emit3 gnd gnd        rsil w=0.5u l=56u               $ 800 ohm, 0.25 mA
xr3p     vcc m3p gnd          rsil w=0.5u l=84u               $ 1200 ohm, 0.3 V swing at 0.25 mA
xr3n     vcc m3n gnd          rsil w=0.5u l=84u               $ matched to xr3p
xb3p     m3p s3p              cap_cmim w=6.0u l=6.0u          $ 55 fF, low band delay at slow
xm3p     s3p band gnd gnd     sg13_lv_nmos w=2u l=0.13u ng=2  $ about 150 ohm on
xh3p     s3p band vdd vdd     sg13_lv_pmos w=0.15u l=0.5u     $ weak hold, light gate
xt0_3p   m3p t0_3p            cap_cmim w=3.3u l=3.3u          $ 17 fF, code 1 about 1.2 times code 0
xmt0_3p  t0_3p speed0 gnd gnd sg13_lv_nmos w=0.7u l=0.13u     $ small, light when off
xht0_3p  t0_3p speed0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u     $ weak hold, light gate
xt1_3p   m3p t1_3p            cap_cmim w=4.5u l=4.5u          $ 31 fF, code 2 about 1.45 times code 0
xmt1_3p  t1_3p speed1 gnd gnd sg13_lv_nmos w=1.4u l=0.13u     $ twice xmt0 for twice the cap
xht1_3p  t1_3p speed1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u     $ weak hold, light gate
xl0_3p   m3p l0_3p            cap_cmim w=1.6u l=1.6u          $ 4 fF, low band part of speed0
xml0_3p  l0_3p low0 gnd gnd   sg13_lv_nmos w=0.5u l=0.13u     $ small, light when off
xhl0_3p  l0_3p low0 vdd vdd   sg13_lv_pmos w=0.15u l=0.5u     $ weak hold, light gate
xl1_3p   m3p l1_3p            cap_cmim w=3.6u l=3.6u          $ 20 fF, low band part of speed1
xml1_3p  l1_3p low1 gnd gnd   sg13_lv_nmos w=0.7u l=0.13u     $ small, light when off
xhl1_3p  l1_3p low1 vdd vdd   sg13_lv_pmos w=0.15u l=0.5u     $ weak hold, light gate
xb3n     m3n s3n              cap_cmim w=6.0u l=6.0u          $ matched to xb3p
xm3n     s3n band gnd gnd     sg13_lv_nmos w=2u l=0.13u ng=2  $ matched to xm3p
xh3n     s3n band vdd vdd     sg13_lv_pmos w=0.15u l=0.5u     $ matched to xh3p
xt0_3n   m3n t0_3n            cap_cmim w=3.3u l=3.3u          $ matched to xt0_3p
xmt0_3n  t0_3n speed0 gnd gnd sg13_lv_nmos w=0.7u l=0.13u     $ matched to xmt0_3p
xht0_3n  t0_3n speed0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u     $ matched to xht0_3p
xt1_3n   m3n t1_3n            cap_cmim w=4.5u l=4.5u          $ matched to xt1_3p
xmt1_3n  t1_3n speed1 gnd gnd sg13_lv_nmos w=1.4u l=0.13u     $ matched to xmt1_3p
xht1_3n  t1_3n speed1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u     $ matched to xht1_3p
xl0_3n   m3n l0_3n            cap_cmim w=1.6u l=1.6u          $ matched to xl0_3p
xml0_3n  l0_3n low0 gnd gnd   sg13_lv_nmos w=0.5u l=0.13u     $ matched to xml0_3p
xhl0_3n  l0_3n low0 vdd vdd   sg13_lv_pmos w=0.15u l=0.5u     $ matched to xhl0_3p
xl1_3n   m3n l1_3n            cap_cmim w=3.6u l=3.6u          $ matched to xl1_3p
xml1_3n  l1_3n low1 gnd gnd   sg13_lv_nmos w=0.7u l=0.13u     $ matched to xml1_3p
xhl1_3n  l1_3n low1 vdd vdd   sg13_lv_pmos w=0.15u l=0.5u     $ matched to xhl1_3p

* fourth stage
xq4a     outn m3p tail4 gnd   npn13G2 Nx=1                    $ 0.25 mA, smallest device
xq4b     outp m3n tail4 gnd   npn13G2 Nx=1                    $ matched to xq4a
xqt4     tail4 vbn emit4 gnd  npn13G2 Nx=1                    $ half a unit tail
xrt4     emit4 gnd gnd        rsil w=0.5u l=56u               $ 800 ohm, 0.25 mA
xr4p     vcc outp gnd         rsil w=0.5u l=84u               $ 1200 ohm, 0.3 V swing at 0.25 mA
xr4n     vcc outn gnd         rsil w=0.5u l=84u               $ matched to xr4p

* wire loads
xw1p     m1p gnd              cparasitic c=3f                 $ estimated wire load, inside the cell
xw1n     m1n gnd              cparasitic c=3f                 $ estimated wire load, inside the cell
xw2p     m2p gnd              cparasitic c=3f                 $ estimated wire load, inside the cell
xw2n     m2n gnd              cparasitic c=3f                 $ estimated wire load, inside the cell
xw3p     m3p gnd              cparasitic c=3f                 $ estimated wire load, inside the cell
xw3n     m3n gnd              cparasitic c=3f                 $ estimated wire load, inside the cell
xw4p     outp gnd             cparasitic c=10f                $ estimated wire load, to the next cell and tap
xw4n     outn gnd             cparasitic c=10f                $ estimated wire load, to the next cell and tap
.ends dl_cell
