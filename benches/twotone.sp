two-tone intermodulation of the transconductor, composite, A1 alone and A2 alone
.include $ROOT/benches/conditions.spice

* sign-off refuses a row parameter that the deck never names, and floor_db is judged by the post
* script alone, from SIGNOFF_FLOOR_DB; the default only lets the runs without it start
.param floor_db=0
.param floor_named={floor_db}
.csparam reference2={ibias2}

xdut inp inn outp outn ibias1 ibias2 vdd vss transconductor
vdd vdd 0 {vdd}
vss vss 0 0

* reference currents fed from vdd
ib1 vdd ibias1 dc {ibias1}
ib2 vdd ibias2 dc {ibias2}

* 100 and 110 MHz tones, half of each on either input, in opposite senses
vp1 inp xp dc 0 sin(0 {tone_peak / 2} 110e6)
vp0 xp 0 dc {vcm} sin({vcm} {tone_peak / 2} 100e6)
vn1 inn xn dc 0 sin(0 {-tone_peak / 2} 110e6)
vn0 xn 0 dc {vcm} sin({vcm} {-tone_peak / 2} 100e6)

cp outp 0 {cload}
cn outn 0 {cload}

.options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear

.control
* step of 100 ns / 2048 up to 300 ns; each record starts at time zero, because a later start lets
* ngspice step coarsely up to it, and the error left in the periods after lifts the floor to about
* -130 dBc

* composite
tran 4.8828125e-11 3e-07 0 4.8828125e-11
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata tran_composite.txt out
destroy all

* a1 alone
alter @ib2[dc] = 0
tran 4.8828125e-11 3e-07 0 4.8828125e-11
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata tran_a1.txt out
destroy all

* a2 alone
alter @ib2[dc] = $&reference2
alter @ib1[dc] = 0
tran 4.8828125e-11 3e-07 0 4.8828125e-11
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata tran_a2.txt out
destroy all
.endc
.end
