v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=in}
C {opin.sym} -400 -80 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1
W=1
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2
W=0.42
L=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vssa}
T {lvt, because a long pfet_01v8 would put the switching
point far below vdd/2. L long enough to hold one restorer
near 0.45 uA, crowbar included, on a 3 ns ring edge} 120 -140 0 0 0.2 0.2 {}
T {minimum W. L set with the pfet so the tap
crossings of rising and falling ring edges
come out evenly spaced into a dfxtp_1 D pin} 120 60 0 0 0.2 0.2 {}
C {code.sym} -800 -800 0 0 {name=topology only_toplevel=false place=header value="* topology: single static inverter, long-channel pfet_01v8_lvt over nfet_01v8"}
