resistor divider with a figure line that has no value
v1 in 0 1
r1 in mid 1k
r2 mid 0 3k
.control
op
echo "gatil c v"
echo gatil done
.endc
.end
