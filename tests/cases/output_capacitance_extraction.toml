# the wiring capacitance in fF from each output to every other net, summed from the Cw lines of the
# extraction with capacitance alone of tiles/transconductor.tile at commit 828b313, written by
# signoff sim signoff/transconductor.toml dc --corner tt -D parasitics=c -j 1 --out build/signoff/outcap
# and read with python -m analysis.output_capacitance; the two load middle nets, which Magic names by
# position, are left out of the nets and kept in the sums
commit = "828b313"

[outp]
sum = 55.115
vss = 17.732
tail1 = 14.296
inn = 6.750
tail2 = 6.601
outn = 4.364
inp = 3.011
vdd = 1.924

[outn]
sum = 55.397
vss = 18.319
tail1 = 13.948
inp = 7.044
tail2 = 6.914
outp = 4.364
inn = 2.900
vdd = 1.471
