* -----------------------------------------------------------------------------
* ch_rep.sp  replica channel, switched capacitor pi
* -----------------------------------------------------------------------------
* Every switch sits under its capacitor's bottom plate, so it never sees more
* than the channel swing. An off cell leaves its switch's drain capacitance,
* which with the trunk sets the shortest delay: the running clock sees only
* the top die's keeper, so the drivers, pads and top die alone come near
* 100 ps at slow.
.subckt ch_rep a b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4
+ vcc vdd gnd

* series arm
xrs     a b gnd               rsil w=2u l=42u                       $ 150 ohm, as in the channel

* a end: coarse cells and trim
xwa     a gnd                 cparasitic c=12f                      $ estimated wire load, trunk of a 1000 um2 bank
xca0    a as0                 cap_cmim w=2.3u l=2.3u                $ 8 fF first cell, on in use, the shortest delay
xma0    as0 sel0 gnd gnd      sg13_lv_nmos w=0.8u l=0.13u           $ 40 mV drop on the fastest edge
xca1    a as1                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xma1    as1 sel1 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xca2    a as2                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xma2    as2 sel2 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xca3    a as3                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xma3    as3 sel3 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xca4    a as4                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xma4    as4 sel4 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xca5    a as5                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xma5    as5 sel5 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xca6    a as6                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xma6    as6 sel6 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xca7    a as7                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xma7    as7 sel7 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xcat0   a at0                 cap_cmim w=2.12u l=2.12u              $ 7 fF, trim bit 0, 1.2 coarse steps in all
xmat0   at0 trim0 gnd gnd     sg13_lv_nmos w=0.36u l=0.13u          $ 80 mV drop on the fastest edge
xcat1   a at1                 cap_cmim w=3u l=3u                    $ 14 fF, trim bit 1, 1.2 coarse steps in all
xmat1   at1 trim1 gnd gnd     sg13_lv_nmos w=0.7u l=0.13u           $ 80 mV drop on the fastest edge
xcat2   a at2                 cap_cmim w=4.24u l=4.24u              $ 27 fF, trim bit 2, 1.2 coarse steps in all
xmat2   at2 trim2 gnd gnd     sg13_lv_nmos w=1.35u l=0.13u          $ 80 mV drop on the fastest edge
xcat3   a at3                 cap_cmim w=6u l=6u                    $ 54 fF, trim bit 3, 1.2 coarse steps in all
xmat3   at3 trim3 gnd gnd     sg13_lv_nmos w=2.7u l=0.13u ng=2      $ 80 mV drop on the fastest edge
xcat4   a at4                 cap_cmim w=8.49u l=8.49u              $ 108 fF, trim bit 4, 1.2 coarse steps in all
xmat4   at4 trim4 gnd gnd     sg13_lv_nmos w=5.4u l=0.13u ng=2      $ 80 mV drop on the fastest edge

* b end: coarse cells and trim
xwb     b gnd                 cparasitic c=12f                      $ estimated wire load, trunk of a 1000 um2 bank
xcb0    b bs0                 cap_cmim w=2.3u l=2.3u                $ 8 fF first cell, on in use, the shortest delay
xmb0    bs0 sel0 gnd gnd      sg13_lv_nmos w=0.8u l=0.13u           $ 40 mV drop on the fastest edge
xcb1    b bs1                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xmb1    bs1 sel1 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xcb2    b bs2                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xmb2    bs2 sel2 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xcb3    b bs3                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xmb3    bs3 sel3 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xcb4    b bs4                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xmb4    bs4 sel4 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xcb5    b bs5                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xmb5    bs5 sel5 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xcb6    b bs6                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xmb6    bs6 sel6 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xcb7    b bs7                 cap_cmim w=11u l=11u                  $ 0.18 pF coarse step, 7 steps and the trim reach 300 ps at fast
xmb7    bs7 sel7 gnd gnd      sg13_lv_nmos w=4u l=0.13u ng=2        $ about 150 ohm, light when off, 27 ps against its cell
xcbt0   b bt0                 cap_cmim w=2.12u l=2.12u              $ 7 fF, trim bit 0, 1.2 coarse steps in all
xmbt0   bt0 trim0 gnd gnd     sg13_lv_nmos w=0.36u l=0.13u          $ 80 mV drop on the fastest edge
xcbt1   b bt1                 cap_cmim w=3u l=3u                    $ 14 fF, trim bit 1, 1.2 coarse steps in all
xmbt1   bt1 trim1 gnd gnd     sg13_lv_nmos w=0.7u l=0.13u           $ 80 mV drop on the fastest edge
xcbt2   b bt2                 cap_cmim w=4.24u l=4.24u              $ 27 fF, trim bit 2, 1.2 coarse steps in all
xmbt2   bt2 trim2 gnd gnd     sg13_lv_nmos w=1.35u l=0.13u          $ 80 mV drop on the fastest edge
xcbt3   b bt3                 cap_cmim w=6u l=6u                    $ 54 fF, trim bit 3, 1.2 coarse steps in all
xmbt3   bt3 trim3 gnd gnd     sg13_lv_nmos w=2.7u l=0.13u ng=2      $ 80 mV drop on the fastest edge
xcbt4   b bt4                 cap_cmim w=8.49u l=8.49u              $ 108 fF, trim bit 4, 1.2 coarse steps in all
xmbt4   bt4 trim4 gnd gnd     sg13_lv_nmos w=5.4u l=0.13u ng=2      $ 80 mV drop on the fastest edge
.ends ch_rep
