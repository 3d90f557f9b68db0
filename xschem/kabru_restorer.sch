v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vring}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vssa}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=in}
C {opin.sym} -400 -40 0 0 {name=p5 lab=out}
T {rail inverters} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MA1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=vring}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MA2
W=0.42
L=0.75
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=a}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vssa}
T {first inverter on vring, both lvt, so its threshold
sits at the starved stages' half-rail trip point
and follows the rail. The only load on the ring node} -60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MB1
W=0.42
L=0.75
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -70 0 1 {name=l9 lab=b}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=vring}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MB2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 130 0 1 {name=l13 lab=vssa}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=a}
C {lab_pin.sym} 320 70 0 1 {name=l15 lab=b}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vssa}
T {second inverter: its slow rise delays the
pull-down that makes out fall, to match the
pull-up path through the cross-coupled load} 260 180 0 0 0.2 0.2 {}
T {level shifter to vdda} 600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MC1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -70 0 1 {name=l17 lab=out}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=outb}
C {lab_pin.sym} 620 -130 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MC2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -70 0 1 {name=l21 lab=outb}
C {lab_pin.sym} 880 -100 0 0 {name=l22 lab=out}
C {lab_pin.sym} 920 -130 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 920 -100 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MD1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=b}
C {lab_pin.sym} 620 70 0 1 {name=l27 lab=out}
C {lab_pin.sym} 620 100 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MD2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 130 0 1 {name=l29 lab=vssa}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=a}
C {lab_pin.sym} 920 70 0 1 {name=l31 lab=outb}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=vssa}
T {pull-downs twice the loads' width, so a gate at
the lowest rail (1.1 V at ff, 85 C) still flips the
latch against vdda. No static current at any supply} 560 180 0 0 0.2 0.2 {}
C {code.sym} -800 -800 0 0 {name=topology only_toplevel=false place=header value="* topology: two static inverters on vring into a cross-coupled level shifter on vdda"}
