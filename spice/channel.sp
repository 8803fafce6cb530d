* -----------------------------------------------------------------------------
* channel.sp  bench channel, symmetric RC pi
* -----------------------------------------------------------------------------
* c is the typical capacitance of each side; cap_cmim moves it with the corner.
* length sets the series rsil: 42u is 150 ohm, 84u is 300 ohm.
.subckt channel a b gnd c=1p length=42u
.param side = {sqrt(c / 1.5e-3)}

xca     a    gnd            cap_cmim w={side} l={side}    $ A side, c at 1.5 fF/um2
xrs     a    b    gnd       rsil w=2u l={length}          $ 150 ohm series by default, as in ch_rep
xcb     b    gnd            cap_cmim w={side} l={side}    $ B side, equal to the A side
.ends channel
