v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1600 -500 0 0 {name=p1 lab=vdda}
C {iopin.sym} -1600 -460 0 0 {name=p2 lab=vssa}
C {ipin.sym} -1600 -420 0 0 {name=p3 lab=en}
C {ipin.sym} -1600 -380 0 0 {name=p4 lab=vbp}
C {ipin.sym} -1600 -340 0 0 {name=p5 lab=vbn}
C {opin.sym} -1600 -300 0 0 {name=p6 lab=ring0}
C {opin.sym} -1600 -260 0 0 {name=p7 lab=ring1}
C {opin.sym} -1600 -220 0 0 {name=p8 lab=ring2}
C {opin.sym} -1600 -180 0 0 {name=p9 lab=ring3}
C {opin.sym} -1600 -140 0 0 {name=p10 lab=ring4}
C {opin.sym} -1600 -100 0 0 {name=p11 lab=ring5}
C {opin.sym} -1600 -60 0 0 {name=p12 lab=ring6}
T {stage 0} -1200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -200 0 0 {name=MPL0A
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1180 -170 0 1 {name=l1 lab=ring0}
C {lab_pin.sym} -1220 -200 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -1180 -230 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} -1180 -200 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -200 0 0 {name=MPL0B
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -980 -170 0 1 {name=l5 lab=ring0}
C {lab_pin.sym} -1020 -200 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} -980 -230 0 1 {name=l7 lab=l0}
C {lab_pin.sym} -980 -200 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -320 0 0 {name=MPL0C
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -980 -290 0 1 {name=l9 lab=l0}
C {lab_pin.sym} -1020 -320 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} -980 -350 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} -980 -320 0 1 {name=l12 lab=vdda}
T {load: one vbp unit beside two units in series,
about 1.5 I_b from whole units. The rise of ring0
must keep pace with a starved stage, whose rise
gets a head start from the charge on its switch node} -1200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 0 0 0 {name=MNI0
W=0.525
L=0.585
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1180 -30 0 1 {name=l13 lab=ring0}
C {lab_pin.sym} -1220 0 0 0 {name=l14 lab=ring6}
C {lab_pin.sym} -1180 30 0 1 {name=l15 lab=s0}
C {lab_pin.sym} -1180 0 0 1 {name=l16 lab=vssa}
T {input: W and L set with the load and pull-down
for even ring0 steps at I_b = 3.3 uA. Its trip point
rises with I_b faster than a starved stage's} -1200 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 160 0 0 {name=MNE0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1180 130 0 1 {name=l17 lab=s0}
C {lab_pin.sym} -1220 160 0 0 {name=l18 lab=en}
C {lab_pin.sym} -1180 190 0 1 {name=l19 lab=f0}
C {lab_pin.sym} -1180 160 0 1 {name=l20 lab=vssa}
T {enable switch, open while en is low so
the load holds ring0 at vdda} -1200 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 160 0 0 {name=MNS0A
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -980 130 0 1 {name=l21 lab=f0}
C {lab_pin.sym} -1020 160 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} -980 190 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} -980 160 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -800 160 0 0 {name=MNS0B
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -780 130 0 1 {name=l25 lab=f0}
C {lab_pin.sym} -820 160 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} -780 190 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} -780 160 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -600 160 0 0 {name=MNS0C
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -580 130 0 1 {name=l29 lab=f0}
C {lab_pin.sym} -620 160 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} -580 190 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} -580 160 0 1 {name=l32 lab=vssa}
T {pull-down: three vbn units, 3 I_b, so ring0
falls at about 1.5 I_b net} -1000 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 0 0 0 {name=MPD0
W=0.87
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -580 -30 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} -620 0 0 0 {name=l34 lab=ring6}
C {lab_pin.sym} -580 30 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} -580 0 0 1 {name=l36 lab=vdda}
T {dummy gate: brings the gate area on ring6
up to that of a starved stage input} -600 -100 0 0 0.2 0.2 {}
C {capa.sym} -400 0 0 0 {name=CW0
m=1
value=1f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} -400 -30 0 1 {name=l37 lab=ring0}
C {lab_pin.sym} -400 30 0 1 {name=l38 lab=vssa}
T {estimated wire} -380 -10 0 0 0.2 0.2 {}
T {stage 1} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPS1
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l41 lab=p1}
C {lab_pin.sym} -20 -200 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 20 -230 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 20 -200 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MPW1
W=1.875
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l45 lab=ring1}
C {lab_pin.sym} -20 -80 0 0 {name=l46 lab=ring0}
C {lab_pin.sym} 20 -110 0 1 {name=l47 lab=p1}
C {lab_pin.sym} 20 -80 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNW1
W=0.42
L=0.375
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 50 0 1 {name=l49 lab=ring1}
C {lab_pin.sym} -20 80 0 0 {name=l50 lab=ring0}
C {lab_pin.sym} 20 110 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 20 80 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNS1
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l53 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 20 200 0 1 {name=l56 lab=vssa}
C {capa.sym} 150 0 0 0 {name=CW1
m=1
value=1f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 150 -30 0 1 {name=l57 lab=ring1}
C {lab_pin.sym} 150 30 0 1 {name=l58 lab=vssa}
T {starving units: one mirror unit each side,
pmos W=4 L=2 and nmos W=2 L=2, so both
edges of every node carry I_b} 0 -360 0 0 0.2 0.2 {}
T {switches: pmos at L=0.15 because a long pfet_01v8
needs about 1.1 V of gate drive at I_b and would trip
early on a rising input. W of both set so rising and
falling inputs trip the stage after the same travel} 0 300 0 0 0.2 0.2 {}
T {stage 2} 400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPS2
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -170 0 1 {name=l61 lab=p2}
C {lab_pin.sym} 380 -200 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 420 -230 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 420 -200 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MPW2
W=1.875
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -50 0 1 {name=l65 lab=ring2}
C {lab_pin.sym} 380 -80 0 0 {name=l66 lab=ring1}
C {lab_pin.sym} 420 -110 0 1 {name=l67 lab=p2}
C {lab_pin.sym} 420 -80 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MNW2
W=0.42
L=0.375
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 50 0 1 {name=l69 lab=ring2}
C {lab_pin.sym} 380 80 0 0 {name=l70 lab=ring1}
C {lab_pin.sym} 420 110 0 1 {name=l71 lab=n2}
C {lab_pin.sym} 420 80 0 1 {name=l72 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNS2
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l73 lab=n2}
C {lab_pin.sym} 380 200 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 420 230 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 420 200 0 1 {name=l76 lab=vssa}
C {capa.sym} 550 0 0 0 {name=CW2
m=1
value=1f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 550 -30 0 1 {name=l77 lab=ring2}
C {lab_pin.sym} 550 30 0 1 {name=l78 lab=vssa}
T {stage 3} 800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPS3
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -170 0 1 {name=l81 lab=p3}
C {lab_pin.sym} 780 -200 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 820 -230 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 820 -200 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -80 0 0 {name=MPW3
W=1.875
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -50 0 1 {name=l85 lab=ring3}
C {lab_pin.sym} 780 -80 0 0 {name=l86 lab=ring2}
C {lab_pin.sym} 820 -110 0 1 {name=l87 lab=p3}
C {lab_pin.sym} 820 -80 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MNW3
W=0.42
L=0.375
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 50 0 1 {name=l89 lab=ring3}
C {lab_pin.sym} 780 80 0 0 {name=l90 lab=ring2}
C {lab_pin.sym} 820 110 0 1 {name=l91 lab=n3}
C {lab_pin.sym} 820 80 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNS3
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l93 lab=n3}
C {lab_pin.sym} 780 200 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 820 230 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 820 200 0 1 {name=l96 lab=vssa}
C {capa.sym} 950 0 0 0 {name=CW3
m=1
value=1f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 950 -30 0 1 {name=l97 lab=ring3}
C {lab_pin.sym} 950 30 0 1 {name=l98 lab=vssa}
T {stage 4} 1200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPS4
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -170 0 1 {name=l101 lab=p4}
C {lab_pin.sym} 1180 -200 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 1220 -230 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 1220 -200 0 1 {name=l104 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MPW4
W=1.875
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -50 0 1 {name=l105 lab=ring4}
C {lab_pin.sym} 1180 -80 0 0 {name=l106 lab=ring3}
C {lab_pin.sym} 1220 -110 0 1 {name=l107 lab=p4}
C {lab_pin.sym} 1220 -80 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MNW4
W=0.42
L=0.375
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 50 0 1 {name=l109 lab=ring4}
C {lab_pin.sym} 1180 80 0 0 {name=l110 lab=ring3}
C {lab_pin.sym} 1220 110 0 1 {name=l111 lab=n4}
C {lab_pin.sym} 1220 80 0 1 {name=l112 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNS4
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l113 lab=n4}
C {lab_pin.sym} 1180 200 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 1220 230 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 1220 200 0 1 {name=l116 lab=vssa}
C {capa.sym} 1350 0 0 0 {name=CW4
m=1
value=1f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 1350 -30 0 1 {name=l117 lab=ring4}
C {lab_pin.sym} 1350 30 0 1 {name=l118 lab=vssa}
T {stage 5} 1600 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPS5
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -170 0 1 {name=l121 lab=p5}
C {lab_pin.sym} 1580 -200 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 1620 -230 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 1620 -200 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -80 0 0 {name=MPW5
W=1.875
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -50 0 1 {name=l125 lab=ring5}
C {lab_pin.sym} 1580 -80 0 0 {name=l126 lab=ring4}
C {lab_pin.sym} 1620 -110 0 1 {name=l127 lab=p5}
C {lab_pin.sym} 1620 -80 0 1 {name=l128 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=MNW5
W=0.42
L=0.375
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 50 0 1 {name=l129 lab=ring5}
C {lab_pin.sym} 1580 80 0 0 {name=l130 lab=ring4}
C {lab_pin.sym} 1620 110 0 1 {name=l131 lab=n5}
C {lab_pin.sym} 1620 80 0 1 {name=l132 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNS5
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l133 lab=n5}
C {lab_pin.sym} 1580 200 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} 1620 230 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 1620 200 0 1 {name=l136 lab=vssa}
C {capa.sym} 1750 0 0 0 {name=CW5
m=1
value=1f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 1750 -30 0 1 {name=l137 lab=ring5}
C {lab_pin.sym} 1750 30 0 1 {name=l138 lab=vssa}
T {stage 6} 2000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MPS6
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -170 0 1 {name=l141 lab=p6}
C {lab_pin.sym} 1980 -200 0 0 {name=l142 lab=vbp}
C {lab_pin.sym} 2020 -230 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 2020 -200 0 1 {name=l144 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -80 0 0 {name=MPW6
W=1.875
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -50 0 1 {name=l145 lab=ring6}
C {lab_pin.sym} 1980 -80 0 0 {name=l146 lab=ring5}
C {lab_pin.sym} 2020 -110 0 1 {name=l147 lab=p6}
C {lab_pin.sym} 2020 -80 0 1 {name=l148 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 0 0 {name=MNW6
W=0.42
L=0.375
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 50 0 1 {name=l149 lab=ring6}
C {lab_pin.sym} 1980 80 0 0 {name=l150 lab=ring5}
C {lab_pin.sym} 2020 110 0 1 {name=l151 lab=n6}
C {lab_pin.sym} 2020 80 0 1 {name=l152 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNS6
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 1 {name=l153 lab=n6}
C {lab_pin.sym} 1980 200 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 2020 230 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 2020 200 0 1 {name=l156 lab=vssa}
C {capa.sym} 2150 0 0 0 {name=CW6
m=1
value=1f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 2150 -30 0 1 {name=l157 lab=ring6}
C {lab_pin.sym} 2150 30 0 1 {name=l158 lab=vssa}
T {bias lines} 2400 -420 0 0 0.3 0.3 {}
C {capa.sym} 2400 -200 0 0 {name=CWP
m=1
value=5f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 2400 -230 0 1 {name=l161 lab=vbp}
C {lab_pin.sym} 2400 -170 0 1 {name=l162 lab=vssa}
C {capa.sym} 2400 200 0 0 {name=CWN
m=1
value=5f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 2400 170 0 1 {name=l163 lab=vbn}
C {lab_pin.sym} 2400 230 0 1 {name=l164 lab=vssa}
T {estimated wire on the bias lines} 2420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -200 0 0 {name=MCP
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 -170 0 1 {name=l165 lab=vdda}
C {lab_pin.sym} 2680 -200 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} 2720 -230 0 1 {name=l167 lab=vdda}
C {lab_pin.sym} 2720 -200 0 1 {name=l168 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=MCN
W=10
L=12
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 170 0 1 {name=l169 lab=vssa}
C {lab_pin.sym} 2680 200 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 2720 230 0 1 {name=l171 lab=vssa}
C {lab_pin.sym} 2720 200 0 1 {name=l172 lab=vssa}
T {about 1 pF of gate on each bias line. The stage 0 load
and pull-down units change state once a half period and
kick their line by 15 to 30 mV, which at the diode's
impedance speeds one half of the period against the other.
lvt so both stay inverted at the line voltage} 2680 -100 0 0 0.2 0.2 {}
C {code.sym} -800 -800 0 0 {name=topology only_toplevel=false place=header value="* topology: hybrid seven-stage ring, stage 0 active-load common source, stages 1 to 6 current-starved inverters"}
