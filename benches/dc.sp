transconductor supply current, output common mode and tail currents
.include $ROOT/benches/conditions.spice

xdut inp inn outp outn ibias1 ibias2 vdd vss transconductor
vsupply vdd 0 {vdd}
vground vss 0 0
ib1 vdd ibias1 {ibias1}
ib2 vdd ibias2 {ibias2}
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* carries the mirror ratio into the control block
vratio ratio 0 {mirror_ratio}

.control
op
let idd_ma = -i(vsupply) * 1e3
let out_cm_v = (v(outp) + v(outn)) / 2
let tail1_v = v(xdut.tail1)
let tail2_v = v(xdut.tail2)
echo "idd_ma = $&idd_ma"
echo "out_cm_v = $&out_cm_v"
echo "tail1_v = $&tail1_v"
echo "tail2_v = $&tail2_v"
let reference1 = @ib1[dc]
let reference2 = @ib2[dc]
set reference1 = "$&reference1"
set reference2 = "$&reference2"

* with the other reference at zero its pair is off, so the supply carries one tail and its reference
alter @ib2[dc] = 0
op
let tail1_ratio = (-i(vsupply) - $reference1) / (v(ratio) * $reference1)
echo "tail1_ratio = $&tail1_ratio"
alter @ib2[dc] = $reference2
alter @ib1[dc] = 0
op
let tail2_ratio = (-i(vsupply) - $reference2) / (v(ratio) * $reference2)
echo "tail2_ratio = $&tail2_ratio"
.endc
.end
