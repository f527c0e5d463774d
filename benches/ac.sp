transconductor differential gain and bandwidth into the load capacitance
.include $ROOT/benches/conditions.spice

xdut inp inn outp outn ibias1 ibias2 vdd vss transconductor
vsupply vdd 0 {vdd}
vground vss 0 0
ib1 vdd ibias1 {ibias1}
ib2 vdd ibias2 {ibias2}
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac 0.5 180
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
ac dec 100 1e5 1e10
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=1e5
let edge = gain_db - 3
meas ac bw_hz when gain=edge fall=1
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
