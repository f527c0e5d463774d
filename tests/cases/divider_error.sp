resistor divider with a vector that does not exist
v1 in 0 1
r1 in mid 1k
r2 mid 0 3k
.control
op
let fig = v(mid)
echo "gatil c v $&fig"
let other = v(nosuch)
echo gatil done
.endc
.end
