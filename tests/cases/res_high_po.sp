res_high_po at one volt
.lib {library} tt
.temp 27
vsense top 0 1
xload top 0 0 sky130_fd_pr__res_high_po w={width} l={length}
.control
op
let fig = -1/i(vsense)
echo "gatil load ohm $&fig"
echo gatil done
.endc
.end
