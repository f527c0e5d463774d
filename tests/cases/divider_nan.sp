resistor divider with a figure of nan
v1 in 0 1
r1 in mid 1k
r2 mid 0 3k
.control
op
echo "gatil c v nan"
echo gatil done
.endc
.end
