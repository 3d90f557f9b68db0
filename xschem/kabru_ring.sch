v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1600 -500 0 0 {name=p1 lab=vring}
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
T {stage 0} -1200 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -200 0 0 {name=MPL0A
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -1180 -170 0 1 {name=l1 lab=ring0}
C {lab_pin.sym} -1220 -200 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -1180 -230 0 1 {name=l3 lab=vring}
C {lab_pin.sym} -1180 -200 0 1 {name=l4 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -320 0 0 {name=MPL0B
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -980 -290 0 1 {name=l5 lab=ring0}
C {lab_pin.sym} -1020 -320 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} -980 -350 0 1 {name=l7 lab=l0}
C {lab_pin.sym} -980 -320 0 1 {name=l8 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -440 0 0 {name=MPL0C
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -980 -410 0 1 {name=l9 lab=l0}
C {lab_pin.sym} -1020 -440 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} -980 -470 0 1 {name=l11 lab=l1}
C {lab_pin.sym} -980 -440 0 1 {name=l12 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -320 0 0 {name=MPL0D
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -780 -290 0 1 {name=l13 lab=l1}
C {lab_pin.sym} -820 -320 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} -780 -350 0 1 {name=l15 lab=l2}
C {lab_pin.sym} -780 -320 0 1 {name=l16 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -440 0 0 {name=MPL0E
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -780 -410 0 1 {name=l17 lab=l2}
C {lab_pin.sym} -820 -440 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} -780 -470 0 1 {name=l19 lab=vring}
C {lab_pin.sym} -780 -440 0 1 {name=l20 lab=vring}
T {load: one vbp unit beside four in series, about
1.25 I_b from whole units. It sets the ring0 rise
against a starved stage's rise, whose switch node
gives it a head start} -1200 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 0 0 0 {name=MNI0
W=0.55
L=0.375
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -1180 30 0 1 {name=l21 lab=s0}
C {lab_pin.sym} -1220 0 0 0 {name=l22 lab=ring6}
C {lab_pin.sym} -1180 -30 0 1 {name=l23 lab=ring0}
C {lab_pin.sym} -1180 0 0 1 {name=l24 lab=vssa}
T {input: lvt, so that it trips near the starved
stages' half-rail point. W set on the phase bench
for equal ring0 steps at 0.8 V} -1200 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 160 0 0 {name=MNE0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -1180 190 0 1 {name=l25 lab=f0}
C {lab_pin.sym} -1220 160 0 0 {name=l26 lab=en}
C {lab_pin.sym} -1180 130 0 1 {name=l27 lab=s0}
C {lab_pin.sym} -1180 160 0 1 {name=l28 lab=vssa}
T {enable switch, open while en is low so
the load holds ring0 at vring} -1200 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 160 0 0 {name=MNS0A
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -980 190 0 1 {name=l29 lab=vssa}
C {lab_pin.sym} -1020 160 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} -980 130 0 1 {name=l31 lab=f0}
C {lab_pin.sym} -980 160 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -800 160 0 0 {name=MNS0B
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -780 190 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} -820 160 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} -780 130 0 1 {name=l35 lab=f0}
C {lab_pin.sym} -780 160 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -600 160 0 0 {name=MNS0C
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -580 190 0 1 {name=l37 lab=vssa}
C {lab_pin.sym} -620 160 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} -580 130 0 1 {name=l39 lab=f0}
C {lab_pin.sym} -580 160 0 1 {name=l40 lab=vssa}
T {pull-down: three vbn units, 3 I_b, so ring0
falls at about 1.75 I_b net} -1000 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 0 0 0 {name=MPD0
W=1.1
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -580 30 0 1 {name=l41 lab=vring}
C {lab_pin.sym} -620 0 0 0 {name=l42 lab=ring6}
C {lab_pin.sym} -580 -30 0 1 {name=l43 lab=vring}
C {lab_pin.sym} -580 0 0 1 {name=l44 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 0 0 0 {name=MPD1
W=0.6
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -380 30 0 1 {name=l45 lab=vring}
C {lab_pin.sym} -420 0 0 0 {name=l46 lab=ring0}
C {lab_pin.sym} -380 -30 0 1 {name=l47 lab=vring}
C {lab_pin.sym} -380 0 0 1 {name=l48 lab=vring}
T {dummy gates: the one on ring6 brings its gate
area up to that of a starved stage input. The one on
ring0 slows both stage 0 edges to a starved stage's
pace, since stage 0 drives its node with 1.25 I_b} -600 -100 0 0 0.2 0.2 {}
T {stage 1} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPS1
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l49 lab=p1}
C {lab_pin.sym} -20 -200 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 20 -230 0 1 {name=l51 lab=vring}
C {lab_pin.sym} 20 -200 0 1 {name=l52 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=MPW1
W=0.96
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l53 lab=ring1}
C {lab_pin.sym} -20 -80 0 0 {name=l54 lab=ring0}
C {lab_pin.sym} 20 -110 0 1 {name=l55 lab=p1}
C {lab_pin.sym} 20 -80 0 1 {name=l56 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MNW1
W=0.96
L=0.375
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 110 0 1 {name=l57 lab=n1}
C {lab_pin.sym} -20 80 0 0 {name=l58 lab=ring0}
C {lab_pin.sym} 20 50 0 1 {name=l59 lab=ring1}
C {lab_pin.sym} 20 80 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNS1
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l61 lab=vssa}
C {lab_pin.sym} -20 200 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 20 170 0 1 {name=l63 lab=n1}
C {lab_pin.sym} 20 200 0 1 {name=l64 lab=vssa}
T {stage 2} 300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MPS2
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -170 0 1 {name=l65 lab=p2}
C {lab_pin.sym} 280 -200 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 320 -230 0 1 {name=l67 lab=vring}
C {lab_pin.sym} 320 -200 0 1 {name=l68 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -80 0 0 {name=MPW2
W=0.96
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -50 0 1 {name=l69 lab=ring2}
C {lab_pin.sym} 280 -80 0 0 {name=l70 lab=ring1}
C {lab_pin.sym} 320 -110 0 1 {name=l71 lab=p2}
C {lab_pin.sym} 320 -80 0 1 {name=l72 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 80 0 0 {name=MNW2
W=0.96
L=0.375
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 110 0 1 {name=l73 lab=n2}
C {lab_pin.sym} 280 80 0 0 {name=l74 lab=ring1}
C {lab_pin.sym} 320 50 0 1 {name=l75 lab=ring2}
C {lab_pin.sym} 320 80 0 1 {name=l76 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNS2
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=l77 lab=vssa}
C {lab_pin.sym} 280 200 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 320 170 0 1 {name=l79 lab=n2}
C {lab_pin.sym} 320 200 0 1 {name=l80 lab=vssa}
T {stage 3} 600 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MPS3
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -170 0 1 {name=l81 lab=p3}
C {lab_pin.sym} 580 -200 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 620 -230 0 1 {name=l83 lab=vring}
C {lab_pin.sym} 620 -200 0 1 {name=l84 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -80 0 0 {name=MPW3
W=0.96
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -50 0 1 {name=l85 lab=ring3}
C {lab_pin.sym} 580 -80 0 0 {name=l86 lab=ring2}
C {lab_pin.sym} 620 -110 0 1 {name=l87 lab=p3}
C {lab_pin.sym} 620 -80 0 1 {name=l88 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 80 0 0 {name=MNW3
W=0.96
L=0.375
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 110 0 1 {name=l89 lab=n3}
C {lab_pin.sym} 580 80 0 0 {name=l90 lab=ring2}
C {lab_pin.sym} 620 50 0 1 {name=l91 lab=ring3}
C {lab_pin.sym} 620 80 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNS3
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l93 lab=vssa}
C {lab_pin.sym} 580 200 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 620 170 0 1 {name=l95 lab=n3}
C {lab_pin.sym} 620 200 0 1 {name=l96 lab=vssa}
T {stage 4} 900 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=MPS4
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -170 0 1 {name=l97 lab=p4}
C {lab_pin.sym} 880 -200 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 920 -230 0 1 {name=l99 lab=vring}
C {lab_pin.sym} 920 -200 0 1 {name=l100 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -80 0 0 {name=MPW4
W=0.96
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -50 0 1 {name=l101 lab=ring4}
C {lab_pin.sym} 880 -80 0 0 {name=l102 lab=ring3}
C {lab_pin.sym} 920 -110 0 1 {name=l103 lab=p4}
C {lab_pin.sym} 920 -80 0 1 {name=l104 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 80 0 0 {name=MNW4
W=0.96
L=0.375
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 110 0 1 {name=l105 lab=n4}
C {lab_pin.sym} 880 80 0 0 {name=l106 lab=ring3}
C {lab_pin.sym} 920 50 0 1 {name=l107 lab=ring4}
C {lab_pin.sym} 920 80 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNS4
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 1 {name=l109 lab=vssa}
C {lab_pin.sym} 880 200 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 920 170 0 1 {name=l111 lab=n4}
C {lab_pin.sym} 920 200 0 1 {name=l112 lab=vssa}
T {stage 5} 1200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MPS5
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -170 0 1 {name=l113 lab=p5}
C {lab_pin.sym} 1180 -200 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 1220 -230 0 1 {name=l115 lab=vring}
C {lab_pin.sym} 1220 -200 0 1 {name=l116 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -80 0 0 {name=MPW5
W=0.96
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -50 0 1 {name=l117 lab=ring5}
C {lab_pin.sym} 1180 -80 0 0 {name=l118 lab=ring4}
C {lab_pin.sym} 1220 -110 0 1 {name=l119 lab=p5}
C {lab_pin.sym} 1220 -80 0 1 {name=l120 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 80 0 0 {name=MNW5
W=0.96
L=0.375
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 110 0 1 {name=l121 lab=n5}
C {lab_pin.sym} 1180 80 0 0 {name=l122 lab=ring4}
C {lab_pin.sym} 1220 50 0 1 {name=l123 lab=ring5}
C {lab_pin.sym} 1220 80 0 1 {name=l124 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNS5
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 1 {name=l125 lab=vssa}
C {lab_pin.sym} 1180 200 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 1220 170 0 1 {name=l127 lab=n5}
C {lab_pin.sym} 1220 200 0 1 {name=l128 lab=vssa}
T {stage 6} 1500 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MPS6
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -170 0 1 {name=l129 lab=p6}
C {lab_pin.sym} 1480 -200 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 1520 -230 0 1 {name=l131 lab=vring}
C {lab_pin.sym} 1520 -200 0 1 {name=l132 lab=vring}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -80 0 0 {name=MPW6
W=0.96
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -50 0 1 {name=l133 lab=ring6}
C {lab_pin.sym} 1480 -80 0 0 {name=l134 lab=ring5}
C {lab_pin.sym} 1520 -110 0 1 {name=l135 lab=p6}
C {lab_pin.sym} 1520 -80 0 1 {name=l136 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 80 0 0 {name=MNW6
W=0.96
L=0.375
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 110 0 1 {name=l137 lab=n6}
C {lab_pin.sym} 1480 80 0 0 {name=l138 lab=ring5}
C {lab_pin.sym} 1520 50 0 1 {name=l139 lab=ring6}
C {lab_pin.sym} 1520 80 0 1 {name=l140 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNS6
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 230 0 1 {name=l141 lab=vssa}
C {lab_pin.sym} 1480 200 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 1520 170 0 1 {name=l143 lab=n6}
C {lab_pin.sym} 1520 200 0 1 {name=l144 lab=vssa}
T {starving units: W=4 L=2 lvt over W=2 L=2, 8 and 4 um2,
which keeps the three-sigma step error near 0.15 step.
lvt pmos throughout, so the ring's frequency maximum
sits below the rail at every corner} 0 300 0 0 0.2 0.2 {}
T {switches: both lvt, sized so that a stage trips near
half the rail (0.51 of 1.2 V at tt in a dc sweep), since
an lvt pmos beside a standard nmos trips at 0.61. Their
0.84 um2 of gate sets the node capacitance and so
the ring's gain per microampere} 300 300 0 0 0.2 0.2 {}
T {bias lines} 1800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MCP
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -170 0 1 {name=l145 lab=vring}
C {lab_pin.sym} 1980 -200 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 2020 -230 0 1 {name=l147 lab=vring}
C {lab_pin.sym} 2020 -200 0 1 {name=l148 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MCN
W=10
L=12
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 1 {name=l149 lab=vssa}
C {lab_pin.sym} 1980 0 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 2020 -30 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 2020 0 0 1 {name=l152 lab=vssa}
T {about 1 pF of gate on each bias line: stage 0's load
and pull-down kick vbp and vbn once a half period.
The vbp capacitor sits on vring like the starving units} 2000 100 0 0 0.2 0.2 {}
C {code.sym} -800 -800 0 0 {name=topology only_toplevel=false place=header value="* topology: hybrid seven-stage ring on the rail vring, stage 0 active-load common source, stages 1 to 6 starved"}
