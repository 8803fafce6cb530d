* -----------------------------------------------------------------------------
* pi.sp  5-bit phase interpolator, 31 steered unit tails
* -----------------------------------------------------------------------------
* Each unit has one tail device for the a pair and one for the b pair. An NMOS
* switch in each emitter leg picks which one carries the unit's resistor
* current. The tail bases stay on vbn, so no switch state can saturate a tail.
* A long NMOS beside each switch, always on, leaves about 0.6 % of the unit
* current in the off tail. Its emitter then sits about 0.2 V above the unit
* resistor instead of floating at about 0.8 V on leakage, which sent the tail's
* self-heating node to NaN and stopped the operating point. The keepers
* shrink the weight range by 1 to 1.5 %.
.subckt pi ap an bp bn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 outp outn vcc vdd gnd vbn

* loads
xrp     vcc  outp gnd        rsil w=1.5u l=21u                $ 100 ohm, 0.3 V swing at 3 mA
xrn     vcc  outn gnd        rsil w=1.5u l=21u                $ matched to xrp

* input pairs
xqaa    outn ap   daa  gnd   npn13G2 Nx=2                     $ up to 3 mA, half of ikf
xqab    outp an   dab  gnd   npn13G2 Nx=2                     $ matched to xqaa
xqba    outn bp   dba  gnd   npn13G2 Nx=2                     $ matched to xqaa
xqbb    outp bn   dbb  gnd   npn13G2 Nx=2                     $ matched to xqaa
xreaa   daa  ea   gnd        rsil w=1.5u l=14u                $ 70 ohm, linear over most of the input swing
xreab   dab  ea   gnd        rsil w=1.5u l=14u                $ matched to xreaa
xreba   dba  eb   gnd        rsil w=1.5u l=14u                $ matched to xreaa
xrebb   dbb  eb   gnd        rsil w=1.5u l=14u                $ matched to xreaa

* keep-alive and its cancelling pairs
* A pair with no unit keeps a small current so that its emitter node does not
* float away; a cross-wired copy of the pair on an equal current takes that
* current's share, and the idle pair's feedthrough, back out. The copy's emitter
* node gets the capacitance of the 31 tail collectors, which the idle pair
* charges through whichever device sits on the higher input.
xqka    ea   vbn  ka   gnd   npn13G2 Nx=1                     $ keep-alive tail, a pair
xrka    ka   gnd  gnd        rsil w=0.5u l=640u               $ 9 kohm, about 25 uA
xqkb    eb   vbn  kb   gnd   npn13G2 Nx=1                     $ keep-alive tail, b pair
xrkb    kb   gnd  gnd        rsil w=0.5u l=640u               $ matched to xrka
xqna    outp ap   dna  gnd   npn13G2 Nx=2                     $ cancels xqaa, same size for equal Cbc
xqnb    outn an   dnb  gnd   npn13G2 Nx=2                     $ cancels xqab
xqnc    outp bp   dnc  gnd   npn13G2 Nx=2                     $ cancels xqba
xqnd    outn bn   dnd  gnd   npn13G2 Nx=2                     $ cancels xqbb
xrena   dna  na   gnd        rsil w=1.5u l=14u                $ matched to xreaa
xrenb   dnb  na   gnd        rsil w=1.5u l=14u                $ matched to xreaa
xrenc   dnc  nb   gnd        rsil w=1.5u l=14u                $ matched to xreaa
xrend   dnd  nb   gnd        rsil w=1.5u l=14u                $ matched to xreaa
xqkna   na   vbn  kna  gnd   npn13G2 Nx=1                     $ matched to xqka
xrkna   kna  gnd  gnd        rsil w=0.5u l=640u               $ matched to xrka
xqknb   nb   vbn  knb  gnd   npn13G2 Nx=1                     $ matched to xqka
xrknb   knb  gnd  gnd        rsil w=0.5u l=640u               $ matched to xrka
xcna    na   gnd             cap_cmim w=7.7u l=7.7u           $ 90 fF, stands in for 31 tail collectors and wire
xcnb    nb   gnd             cap_cmim w=7.7u l=7.7u           $ matched to xcna

* unit 0
xqa0    ea   vbn  xa0  gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb0    eb   vbn  xb0  gnd   npn13G2 Nx=1                     $ matched to xqa0
xma0    xa0  wb0  r0   gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb0    xb0  w0   r0   gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma0
xmka0   xa0  vdd  r0   gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb0   xb0  vdd  r0   gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka0
xrt0    r0   gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi0p   wb0  w0   vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi0n   wb0  w0   gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 1
xqa1    ea   vbn  xa1  gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb1    eb   vbn  xb1  gnd   npn13G2 Nx=1                     $ matched to xqa1
xma1    xa1  wb1  r1   gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb1    xb1  w1   r1   gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma1
xmka1   xa1  vdd  r1   gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb1   xb1  vdd  r1   gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka1
xrt1    r1   gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi1p   wb1  w1   vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi1n   wb1  w1   gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 2
xqa2    ea   vbn  xa2  gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb2    eb   vbn  xb2  gnd   npn13G2 Nx=1                     $ matched to xqa2
xma2    xa2  wb2  r2   gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb2    xb2  w2   r2   gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma2
xmka2   xa2  vdd  r2   gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb2   xb2  vdd  r2   gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka2
xrt2    r2   gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi2p   wb2  w2   vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi2n   wb2  w2   gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 3
xqa3    ea   vbn  xa3  gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb3    eb   vbn  xb3  gnd   npn13G2 Nx=1                     $ matched to xqa3
xma3    xa3  wb3  r3   gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb3    xb3  w3   r3   gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma3
xmka3   xa3  vdd  r3   gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb3   xb3  vdd  r3   gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka3
xrt3    r3   gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi3p   wb3  w3   vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi3n   wb3  w3   gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 4
xqa4    ea   vbn  xa4  gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb4    eb   vbn  xb4  gnd   npn13G2 Nx=1                     $ matched to xqa4
xma4    xa4  wb4  r4   gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb4    xb4  w4   r4   gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma4
xmka4   xa4  vdd  r4   gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb4   xb4  vdd  r4   gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka4
xrt4    r4   gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi4p   wb4  w4   vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi4n   wb4  w4   gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 5
xqa5    ea   vbn  xa5  gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb5    eb   vbn  xb5  gnd   npn13G2 Nx=1                     $ matched to xqa5
xma5    xa5  wb5  r5   gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb5    xb5  w5   r5   gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma5
xmka5   xa5  vdd  r5   gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb5   xb5  vdd  r5   gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka5
xrt5    r5   gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi5p   wb5  w5   vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi5n   wb5  w5   gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 6
xqa6    ea   vbn  xa6  gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb6    eb   vbn  xb6  gnd   npn13G2 Nx=1                     $ matched to xqa6
xma6    xa6  wb6  r6   gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb6    xb6  w6   r6   gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma6
xmka6   xa6  vdd  r6   gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb6   xb6  vdd  r6   gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka6
xrt6    r6   gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi6p   wb6  w6   vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi6n   wb6  w6   gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 7
xqa7    ea   vbn  xa7  gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb7    eb   vbn  xb7  gnd   npn13G2 Nx=1                     $ matched to xqa7
xma7    xa7  wb7  r7   gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb7    xb7  w7   r7   gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma7
xmka7   xa7  vdd  r7   gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb7   xb7  vdd  r7   gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka7
xrt7    r7   gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi7p   wb7  w7   vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi7n   wb7  w7   gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 8
xqa8    ea   vbn  xa8  gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb8    eb   vbn  xb8  gnd   npn13G2 Nx=1                     $ matched to xqa8
xma8    xa8  wb8  r8   gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb8    xb8  w8   r8   gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma8
xmka8   xa8  vdd  r8   gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb8   xb8  vdd  r8   gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka8
xrt8    r8   gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi8p   wb8  w8   vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi8n   wb8  w8   gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 9
xqa9    ea   vbn  xa9  gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb9    eb   vbn  xb9  gnd   npn13G2 Nx=1                     $ matched to xqa9
xma9    xa9  wb9  r9   gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb9    xb9  w9   r9   gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma9
xmka9   xa9  vdd  r9   gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb9   xb9  vdd  r9   gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka9
xrt9    r9   gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi9p   wb9  w9   vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi9n   wb9  w9   gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 10
xqa10   ea   vbn  xa10 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb10   eb   vbn  xb10 gnd   npn13G2 Nx=1                     $ matched to xqa10
xma10   xa10 wb10 r10  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb10   xb10 w10  r10  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma10
xmka10  xa10 vdd  r10  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb10  xb10 vdd  r10  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka10
xrt10   r10  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi10p  wb10 w10  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi10n  wb10 w10  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 11
xqa11   ea   vbn  xa11 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb11   eb   vbn  xb11 gnd   npn13G2 Nx=1                     $ matched to xqa11
xma11   xa11 wb11 r11  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb11   xb11 w11  r11  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma11
xmka11  xa11 vdd  r11  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb11  xb11 vdd  r11  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka11
xrt11   r11  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi11p  wb11 w11  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi11n  wb11 w11  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 12
xqa12   ea   vbn  xa12 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb12   eb   vbn  xb12 gnd   npn13G2 Nx=1                     $ matched to xqa12
xma12   xa12 wb12 r12  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb12   xb12 w12  r12  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma12
xmka12  xa12 vdd  r12  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb12  xb12 vdd  r12  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka12
xrt12   r12  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi12p  wb12 w12  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi12n  wb12 w12  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 13
xqa13   ea   vbn  xa13 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb13   eb   vbn  xb13 gnd   npn13G2 Nx=1                     $ matched to xqa13
xma13   xa13 wb13 r13  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb13   xb13 w13  r13  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma13
xmka13  xa13 vdd  r13  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb13  xb13 vdd  r13  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka13
xrt13   r13  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi13p  wb13 w13  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi13n  wb13 w13  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 14
xqa14   ea   vbn  xa14 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb14   eb   vbn  xb14 gnd   npn13G2 Nx=1                     $ matched to xqa14
xma14   xa14 wb14 r14  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb14   xb14 w14  r14  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma14
xmka14  xa14 vdd  r14  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb14  xb14 vdd  r14  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka14
xrt14   r14  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi14p  wb14 w14  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi14n  wb14 w14  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 15
xqa15   ea   vbn  xa15 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb15   eb   vbn  xb15 gnd   npn13G2 Nx=1                     $ matched to xqa15
xma15   xa15 wb15 r15  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb15   xb15 w15  r15  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma15
xmka15  xa15 vdd  r15  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb15  xb15 vdd  r15  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka15
xrt15   r15  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi15p  wb15 w15  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi15n  wb15 w15  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 16
xqa16   ea   vbn  xa16 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb16   eb   vbn  xb16 gnd   npn13G2 Nx=1                     $ matched to xqa16
xma16   xa16 wb16 r16  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb16   xb16 w16  r16  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma16
xmka16  xa16 vdd  r16  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb16  xb16 vdd  r16  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka16
xrt16   r16  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi16p  wb16 w16  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi16n  wb16 w16  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 17
xqa17   ea   vbn  xa17 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb17   eb   vbn  xb17 gnd   npn13G2 Nx=1                     $ matched to xqa17
xma17   xa17 wb17 r17  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb17   xb17 w17  r17  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma17
xmka17  xa17 vdd  r17  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb17  xb17 vdd  r17  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka17
xrt17   r17  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi17p  wb17 w17  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi17n  wb17 w17  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 18
xqa18   ea   vbn  xa18 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb18   eb   vbn  xb18 gnd   npn13G2 Nx=1                     $ matched to xqa18
xma18   xa18 wb18 r18  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb18   xb18 w18  r18  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma18
xmka18  xa18 vdd  r18  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb18  xb18 vdd  r18  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka18
xrt18   r18  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi18p  wb18 w18  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi18n  wb18 w18  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 19
xqa19   ea   vbn  xa19 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb19   eb   vbn  xb19 gnd   npn13G2 Nx=1                     $ matched to xqa19
xma19   xa19 wb19 r19  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb19   xb19 w19  r19  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma19
xmka19  xa19 vdd  r19  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb19  xb19 vdd  r19  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka19
xrt19   r19  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi19p  wb19 w19  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi19n  wb19 w19  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 20
xqa20   ea   vbn  xa20 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb20   eb   vbn  xb20 gnd   npn13G2 Nx=1                     $ matched to xqa20
xma20   xa20 wb20 r20  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb20   xb20 w20  r20  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma20
xmka20  xa20 vdd  r20  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb20  xb20 vdd  r20  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka20
xrt20   r20  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi20p  wb20 w20  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi20n  wb20 w20  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 21
xqa21   ea   vbn  xa21 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb21   eb   vbn  xb21 gnd   npn13G2 Nx=1                     $ matched to xqa21
xma21   xa21 wb21 r21  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb21   xb21 w21  r21  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma21
xmka21  xa21 vdd  r21  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb21  xb21 vdd  r21  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka21
xrt21   r21  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi21p  wb21 w21  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi21n  wb21 w21  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 22
xqa22   ea   vbn  xa22 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb22   eb   vbn  xb22 gnd   npn13G2 Nx=1                     $ matched to xqa22
xma22   xa22 wb22 r22  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb22   xb22 w22  r22  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma22
xmka22  xa22 vdd  r22  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb22  xb22 vdd  r22  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka22
xrt22   r22  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi22p  wb22 w22  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi22n  wb22 w22  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 23
xqa23   ea   vbn  xa23 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb23   eb   vbn  xb23 gnd   npn13G2 Nx=1                     $ matched to xqa23
xma23   xa23 wb23 r23  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb23   xb23 w23  r23  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma23
xmka23  xa23 vdd  r23  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb23  xb23 vdd  r23  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka23
xrt23   r23  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi23p  wb23 w23  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi23n  wb23 w23  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 24
xqa24   ea   vbn  xa24 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb24   eb   vbn  xb24 gnd   npn13G2 Nx=1                     $ matched to xqa24
xma24   xa24 wb24 r24  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb24   xb24 w24  r24  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma24
xmka24  xa24 vdd  r24  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb24  xb24 vdd  r24  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka24
xrt24   r24  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi24p  wb24 w24  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi24n  wb24 w24  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 25
xqa25   ea   vbn  xa25 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb25   eb   vbn  xb25 gnd   npn13G2 Nx=1                     $ matched to xqa25
xma25   xa25 wb25 r25  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb25   xb25 w25  r25  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma25
xmka25  xa25 vdd  r25  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb25  xb25 vdd  r25  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka25
xrt25   r25  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi25p  wb25 w25  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi25n  wb25 w25  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 26
xqa26   ea   vbn  xa26 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb26   eb   vbn  xb26 gnd   npn13G2 Nx=1                     $ matched to xqa26
xma26   xa26 wb26 r26  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb26   xb26 w26  r26  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma26
xmka26  xa26 vdd  r26  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb26  xb26 vdd  r26  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka26
xrt26   r26  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi26p  wb26 w26  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi26n  wb26 w26  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 27
xqa27   ea   vbn  xa27 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb27   eb   vbn  xb27 gnd   npn13G2 Nx=1                     $ matched to xqa27
xma27   xa27 wb27 r27  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb27   xb27 w27  r27  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma27
xmka27  xa27 vdd  r27  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb27  xb27 vdd  r27  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka27
xrt27   r27  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi27p  wb27 w27  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi27n  wb27 w27  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 28
xqa28   ea   vbn  xa28 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb28   eb   vbn  xb28 gnd   npn13G2 Nx=1                     $ matched to xqa28
xma28   xa28 wb28 r28  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb28   xb28 w28  r28  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma28
xmka28  xa28 vdd  r28  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb28  xb28 vdd  r28  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka28
xrt28   r28  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi28p  wb28 w28  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi28n  wb28 w28  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 29
xqa29   ea   vbn  xa29 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb29   eb   vbn  xb29 gnd   npn13G2 Nx=1                     $ matched to xqa29
xma29   xa29 wb29 r29  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb29   xb29 w29  r29  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma29
xmka29  xa29 vdd  r29  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb29  xb29 vdd  r29  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka29
xrt29   r29  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi29p  wb29 w29  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi29n  wb29 w29  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* unit 30
xqa30   ea   vbn  xa30 gnd   npn13G2 Nx=1                     $ unit tail to a, a fifth of its rating
xqb30   eb   vbn  xb30 gnd   npn13G2 Nx=1                     $ matched to xqa30
xma30   xa30 wb30 r30  gnd   sg13_lv_nmos w=2u l=0.13u        $ wide, drop small against the resistor
xmb30   xb30 w30  r30  gnd   sg13_lv_nmos w=2u l=0.13u        $ matched to xma30
xmka30  xa30 vdd  r30  gnd   sg13_lv_nmos w=0.15u l=12u       $ keeper, 0.5 uA in the off tail
xmkb30  xb30 vdd  r30  gnd   sg13_lv_nmos w=0.15u l=12u       $ matched to xmka30
xrt30   r30  gnd  gnd        rsil w=0.5u l=180u               $ 2.5 kohm, 3 mA / 31
xmi30p  wb30 w30  vdd  vdd   sg13_lv_pmos w=1u l=0.13u        $ weight inverter, light load
xmi30n  wb30 w30  gnd  gnd   sg13_lv_nmos w=0.5u l=0.13u      $ weight inverter, light load

* wire loads
xwa     ea   gnd             cparasitic c=30f                 $ estimated wire load, 31 tail collectors
xwb     eb   gnd             cparasitic c=30f                 $ estimated wire load, 31 tail collectors
xwp     outp gnd             cparasitic c=10f                 $ estimated wire load, to tx and tx_rep
xwn     outn gnd             cparasitic c=10f                 $ estimated wire load, to tx and tx_rep
.ends pi
