v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transconductor, two nfet_01v8 differential pairs A1 and A2 on shared res_high_po loads with the A2 drains crossed} -640 -1060 0 0 0.5 0.5 {}
T {loads} 560 -990 0 0 0.4 0.4 {}
T {A1} 130 -680 0 0 0.4 0.4 {}
T {A2, drains crossed} 760 -680 0 0 0.4 0.4 {}
T {pair dummies} 470 -390 0 0 0.4 0.4 {}
T {tails, references and mirror dummies} 330 -200 0 0 0.4 0.4 {}
N 400 -950 400 -930 {lab=vdd}
N 360 -900 380 -900 {lab=vss}
N 400 -870 400 -830 {lab=rp_1}
N 400 -770 400 -750 {lab=outp}
N 360 -800 380 -800 {lab=vss}
N 600 -950 600 -930 {lab=vdd}
N 560 -900 580 -900 {lab=vss}
N 600 -870 600 -830 {lab=rn_1}
N 600 -770 600 -750 {lab=outn}
N 560 -800 580 -800 {lab=vss}
N 850 -900 850 -880 {lab=vss}
N 850 -820 850 -800 {lab=vss}
N 810 -850 830 -850 {lab=vss}
N 20 -570 20 -550 {lab=outn}
N -40 -520 -20 -520 {lab=inp}
N 20 -490 20 -470 {lab=tail1}
N 20 -520 100 -520 {lab=vss}
N 280 -570 280 -550 {lab=outp}
N 320 -520 340 -520 {lab=inn}
N 280 -490 280 -470 {lab=tail1}
N 200 -520 280 -520 {lab=vss}
N 720 -570 720 -550 {lab=outp}
N 660 -520 680 -520 {lab=inp}
N 720 -490 720 -470 {lab=tail2}
N 720 -520 800 -520 {lab=vss}
N 980 -570 980 -550 {lab=outn}
N 1020 -520 1040 -520 {lab=inn}
N 980 -490 980 -470 {lab=tail2}
N 900 -520 980 -520 {lab=vss}
N 20 -350 20 -330 {lab=outn}
N -40 -300 -20 -300 {lab=vss}
N 20 -270 20 -250 {lab=vss}
N 20 -300 100 -300 {lab=vss}
N 280 -350 280 -330 {lab=outp}
N 320 -300 340 -300 {lab=vss}
N 280 -270 280 -250 {lab=vss}
N 200 -300 280 -300 {lab=vss}
N 720 -350 720 -330 {lab=outp}
N 660 -300 680 -300 {lab=vss}
N 720 -270 720 -250 {lab=vss}
N 720 -300 800 -300 {lab=vss}
N 980 -350 980 -330 {lab=outn}
N 1020 -300 1040 -300 {lab=vss}
N 980 -270 980 -250 {lab=vss}
N 900 -300 980 -300 {lab=vss}
N -280 -130 -280 -110 {lab=ibias1}
N -340 -80 -320 -80 {lab=vss}
N -280 -50 -280 -30 {lab=vss}
N -280 -80 -200 -80 {lab=vss}
N 20 -130 20 -110 {lab=ibias1}
N -40 -80 -20 -80 {lab=ibias1}
N 20 -50 20 -30 {lab=vss}
N 20 -80 100 -80 {lab=vss}
N 320 -130 320 -110 {lab=tail1}
N 260 -80 280 -80 {lab=ibias1}
N 320 -50 320 -30 {lab=vss}
N 320 -80 400 -80 {lab=vss}
N 720 -130 720 -110 {lab=tail2}
N 660 -80 680 -80 {lab=ibias2}
N 720 -50 720 -30 {lab=vss}
N 720 -80 800 -80 {lab=vss}
N 1020 -130 1020 -110 {lab=ibias2}
N 960 -80 980 -80 {lab=ibias2}
N 1020 -50 1020 -30 {lab=vss}
N 1020 -80 1100 -80 {lab=vss}
N 1320 -130 1320 -110 {lab=ibias2}
N 1260 -80 1280 -80 {lab=vss}
N 1320 -50 1320 -30 {lab=vss}
N 1320 -80 1400 -80 {lab=vss}
C {devices/ipin.sym} -640 -900 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -640 -860 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -640 -820 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -640 -780 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -640 -740 0 0 {name=p5 lab=ibias1}
C {devices/ipin.sym} -640 -700 0 0 {name=p6 lab=ibias2}
C {devices/iopin.sym} -640 -660 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -640 -620 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -900 0 0 {name=RP1
W=1.41
L=2.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -950 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 360 -900 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 400 -830 0 0 {name=l3 lab=rp_1}
C {sky130_fd_pr/res_high_po.sym} 400 -800 0 0 {name=RP2
W=1.41
L=2.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -750 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} 360 -800 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -900 0 0 {name=RN1
W=1.41
L=2.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -950 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 560 -900 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 600 -830 0 0 {name=l8 lab=rn_1}
C {sky130_fd_pr/res_high_po.sym} 600 -800 0 0 {name=RN2
W=1.41
L=2.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -750 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} 560 -800 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 850 -850 0 0 {name=RD[1:0]
W=1.41
L=2.65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 850 -900 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 850 -800 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 810 -850 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=M1[23:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l14 lab=outn}
C {devices/lab_pin.sym} -40 -520 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l16 lab=tail1}
C {devices/lab_pin.sym} 100 -520 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -520 0 1 {name=M2[23:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -570 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 340 -520 0 1 {name=l19 lab=inn}
C {devices/lab_pin.sym} 280 -470 0 0 {name=l20 lab=tail1}
C {devices/lab_pin.sym} 200 -520 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -520 0 0 {name=M3[10:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l22 lab=outp}
C {devices/lab_pin.sym} 660 -520 0 0 {name=l23 lab=inp}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l24 lab=tail2}
C {devices/lab_pin.sym} 800 -520 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -520 0 1 {name=M4[10:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -570 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 1040 -520 0 1 {name=l27 lab=inn}
C {devices/lab_pin.sym} 980 -470 0 0 {name=l28 lab=tail2}
C {devices/lab_pin.sym} 900 -520 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MD1[1:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l30 lab=outn}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 1 {name=MD2[1:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l34 lab=outp}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MD3[1:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l38 lab=outp}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 1 {name=MD4[1:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -80 0 0 {name=MD7[3:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l46 lab=ibias1}
C {devices/lab_pin.sym} -340 -80 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} -200 -80 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M7[14:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l50 lab=ibias1}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l51 lab=ibias1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M5[59:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l54 lab=tail1}
C {devices/lab_pin.sym} 260 -80 0 0 {name=l55 lab=ibias1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=M6[15:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l58 lab=tail2}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l59 lab=ibias2}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=M8[3:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l62 lab=ibias2}
C {devices/lab_pin.sym} 960 -80 0 0 {name=l63 lab=ibias2}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -80 0 0 {name=MD8[1:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l66 lab=ibias2}
C {devices/lab_pin.sym} 1260 -80 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1400 -80 0 1 {name=l69 lab=vss}
