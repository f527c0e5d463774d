transconductor third-order products over a 10 dB two-tone sweep
.include $ROOT/benches/conditions.spice
.param step=0
.param amplitude={tone_peak * pwr(10, -2.5 * step / 20)}

xdut inp inn outp outn ibias1 ibias2 vdd vss transconductor
vsupply vdd 0 {vdd}
vground vss 0 0
ib1 vdd ibias1 dc {ibias1}
ib2 vdd ibias2 dc {ibias2}

* 100 and 110 MHz tones, half of each on either input
vp1 inp xp dc 0 sin(0 {amplitude / 2} 110e6)
vp0 xp 0 dc {vcm} sin({vcm} {amplitude / 2} 100e6)
vn1 inn xn dc 0 sin(0 {-amplitude / 2} 110e6)
vn0 xn 0 dc {vcm} sin({vcm} {-amplitude / 2} 100e6)
cp outp 0 {cload}
cn outn 0 {cload}

.options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear
.control
* ngspice takes $step.txt for one variable name, so the suffix is a variable of its own
set suffix = .txt

* step k is 2.5 k dB below tone_peak
foreach step 4 3 2 1 0
  alterparam step = $step
  reset

  * composite, then a1 alone with ibias2 off
  tran 4.8828125e-11 3e-7 0 4.8828125e-11
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  wrdata composite_$step$suffix out
  destroy all

  alter @ib2[dc] = 0
  tran 4.8828125e-11 3e-7 0 4.8828125e-11
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  wrdata a1_$step$suffix out
  destroy all

  * a2 alone with ibias1 off; the reset puts ibias2 back
  reset
  alter @ib1[dc] = 0
  tran 4.8828125e-11 3e-7 0 4.8828125e-11
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  wrdata a2_$step$suffix out
  destroy all
end
.endc
.end
