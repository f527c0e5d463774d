resistor divider with a device of an unknown model
v1 in 0 1
r1 in mid 1k
m1 mid in 0 0 nokit
.control
op
let fig = v(mid)
echo "gatil c v $&fig"
echo gatil done
.endc
.end
