resistor divider with a figure that is not a number
v1 in 0 1
r1 in mid 1k
r2 mid 0 3k
.control
op
echo "gatil c v high"
echo gatil done
.endc
.end
