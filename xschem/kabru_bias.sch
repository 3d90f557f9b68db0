v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=trim1}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=igm}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=ibleed}
C {opin.sym} -400 -520 0 0 {name=p8 lab=vbp}
C {opin.sym} -400 -480 0 0 {name=p9 lab=vbn}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=vin}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vring}
C {opin.sym} -400 -360 0 0 {name=p12 lab=vclip}
T {enable} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=en_n}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 180 -600 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} 220 -570 0 1 {name=l11 lab=en_late}
C {lab_pin.sym} 220 -600 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 -480 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -510 0 1 {name=l13 lab=en_late}
C {lab_pin.sym} 180 -480 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 220 -450 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 220 -480 0 1 {name=l16 lab=vssa}
T {en_late drives the start-up capacitor and
follows en_n, so the vref clamp has let go
before the kick arrives. Logic, switches and clamps
use L=0.5 (L=1 on the reference switch) because at
L=0.15 their off-state leakage reaches 80 nA at ff_hot} 0 -420 0 0 0.2 0.2 {}
T {offset reference} 400 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M5 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 380 -600 0 0 {name=l18 lab=en_n}
C {lab_pin.sym} 420 -570 0 1 {name=l19 lab=ref_top}
C {lab_pin.sym} 420 -600 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -600 0 0 {name=R1 L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -630 0 1 {name=l21 lab=ref_top}
C {lab_pin.sym} 600 -570 0 1 {name=l22 lab=ref1}
C {lab_pin.sym} 580 -600 0 0 {name=l23 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -600 0 0 {name=R2 L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -630 0 1 {name=l24 lab=ref1}
C {lab_pin.sym} 700 -570 0 1 {name=l25 lab=ref2}
C {lab_pin.sym} 680 -600 0 0 {name=l26 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -600 0 0 {name=R3 L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -630 0 1 {name=l27 lab=ref2}
C {lab_pin.sym} 800 -570 0 1 {name=l28 lab=ref3}
C {lab_pin.sym} 780 -600 0 0 {name=l29 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -600 0 0 {name=R4 L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -630 0 1 {name=l30 lab=ref3}
C {lab_pin.sym} 900 -570 0 1 {name=l31 lab=ref4}
C {lab_pin.sym} 880 -600 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -600 0 0 {name=R5 L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -630 0 1 {name=l33 lab=ref4}
C {lab_pin.sym} 1000 -570 0 1 {name=l34 lab=ref5}
C {lab_pin.sym} 980 -600 0 0 {name=l35 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -600 0 0 {name=R6 L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -630 0 1 {name=l36 lab=ref5}
C {lab_pin.sym} 1100 -570 0 1 {name=l37 lab=ref6}
C {lab_pin.sym} 1080 -600 0 0 {name=l38 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -600 0 0 {name=R7 L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -630 0 1 {name=l39 lab=ref6}
C {lab_pin.sym} 1200 -570 0 1 {name=l40 lab=ref7}
C {lab_pin.sym} 1180 -600 0 0 {name=l41 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -600 0 0 {name=R8 L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -630 0 1 {name=l42 lab=ref7}
C {lab_pin.sym} 1300 -570 0 1 {name=l43 lab=ref8}
C {lab_pin.sym} 1280 -600 0 0 {name=l44 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -600 0 0 {name=R9 L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -630 0 1 {name=l45 lab=ref8}
C {lab_pin.sym} 1400 -570 0 1 {name=l46 lab=ref9}
C {lab_pin.sym} 1380 -600 0 0 {name=l47 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -600 0 0 {name=R10 L=380 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -630 0 1 {name=l48 lab=ref9}
C {lab_pin.sym} 1500 -570 0 1 {name=l49 lab=vref}
C {lab_pin.sym} 1480 -600 0 0 {name=l50 lab=vssa}
T {ten equal segments, about 3.7 MOhm in all for 0.33 uA
(two units) at tt. The narrowest bar keeps the area down} 600 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l51 lab=vref}
C {lab_pin.sym} 580 -400 0 0 {name=l52 lab=vref}
C {lab_pin.sym} 620 -370 0 1 {name=l53 lab=vssa}
C {lab_pin.sym} 620 -400 0 1 {name=l54 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M7 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l55 lab=vref}
C {lab_pin.sym} 780 -400 0 0 {name=l56 lab=vref}
C {lab_pin.sym} 820 -370 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 820 -400 0 1 {name=l58 lab=vssa}
T {reference diode, two units of 0.15 uA} 600 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l59 lab=vref}
C {lab_pin.sym} 980 -400 0 0 {name=l60 lab=en_n}
C {lab_pin.sym} 1020 -370 0 1 {name=l61 lab=vssa}
C {lab_pin.sym} 1020 -400 0 1 {name=l62 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l63 lab=vref}
C {lab_pin.sym} 1200 -370 0 1 {name=l64 lab=en_late}
T {start-up kick of about 0.2 pF. The reference alone needs
about 0.7 us to charge the unit gates on vref, so the rising
en_late couples most of vref in at once} 1000 -340 0 0 0.2 0.2 {}
T {bleed sink} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M9 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l65 lab=ibleed}
C {lab_pin.sym} -20 -160 0 0 {name=l66 lab=vref}
C {lab_pin.sym} 20 -130 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 20 -160 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=M10 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l69 lab=ibleed}
C {lab_pin.sym} 180 -160 0 0 {name=l70 lab=vref}
C {lab_pin.sym} 220 -130 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 220 -160 0 1 {name=l72 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M11 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l73 lab=ibleed}
C {lab_pin.sym} 380 -160 0 0 {name=l74 lab=vref}
C {lab_pin.sym} 420 -130 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 420 -160 0 1 {name=l76 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M12 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l77 lab=ibleed}
C {lab_pin.sym} 580 -160 0 0 {name=l78 lab=vref}
C {lab_pin.sym} 620 -130 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 620 -160 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=M13 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l81 lab=ibleed}
C {lab_pin.sym} 780 -160 0 0 {name=l82 lab=vref}
C {lab_pin.sym} 820 -130 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 820 -160 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=M14 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l85 lab=ibleed}
C {lab_pin.sym} 980 -160 0 0 {name=l86 lab=vref}
C {lab_pin.sym} 1020 -130 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 1020 -160 0 1 {name=l88 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=M15 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l89 lab=ibleed}
C {lab_pin.sym} 1180 -160 0 0 {name=l90 lab=vref}
C {lab_pin.sym} 1220 -130 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 1220 -160 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=M16 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l93 lab=ibleed}
C {lab_pin.sym} 1380 -160 0 0 {name=l94 lab=vref}
C {lab_pin.sym} 1420 -130 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 1420 -160 0 1 {name=l96 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=M17 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -190 0 1 {name=l97 lab=ibleed}
C {lab_pin.sym} 1580 -160 0 0 {name=l98 lab=vref}
C {lab_pin.sym} 1620 -130 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 1620 -160 0 1 {name=l100 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=M18 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 1 {name=l101 lab=ibleed}
C {lab_pin.sym} 1780 -160 0 0 {name=l102 lab=vref}
C {lab_pin.sym} 1820 -130 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 1820 -160 0 1 {name=l104 lab=vssa}
T {ten units, 1.5 uA drawn from the follower source} 0 -100 0 0 0.2 0.2 {}
T {subtraction} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M19 W=7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l105 lab=px}
C {lab_pin.sym} -20 80 0 0 {name=l106 lab=vclip}
C {lab_pin.sym} 20 110 0 1 {name=l107 lab=sink}
C {lab_pin.sym} 20 80 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 80 0 0 {name=M20 W=7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l109 lab=px}
C {lab_pin.sym} 180 80 0 0 {name=l110 lab=vclip}
C {lab_pin.sym} 220 110 0 1 {name=l111 lab=sink}
C {lab_pin.sym} 220 80 0 1 {name=l112 lab=vssa}
T {replica: two units of the follower, gated by vclip, so
its sink sits at the bleed sink's V_DS and loses the same
share of its current at low input. It drains the injection
diode, so the bleed is taken off at igm} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=M21 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l113 lab=sink}
C {lab_pin.sym} 380 80 0 0 {name=l114 lab=vref}
C {lab_pin.sym} 420 110 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 420 80 0 1 {name=l116 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=M22 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l117 lab=sink}
C {lab_pin.sym} 580 80 0 0 {name=l118 lab=vref}
C {lab_pin.sym} 620 110 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 620 80 0 1 {name=l120 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=M23 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l121 lab=sink}
C {lab_pin.sym} 780 80 0 0 {name=l122 lab=vref}
C {lab_pin.sym} 820 110 0 1 {name=l123 lab=vssa}
C {lab_pin.sym} 820 80 0 1 {name=l124 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=M24 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 50 0 1 {name=l125 lab=sink}
C {lab_pin.sym} 980 80 0 0 {name=l126 lab=vref}
C {lab_pin.sym} 1020 110 0 1 {name=l127 lab=vssa}
C {lab_pin.sym} 1020 80 0 1 {name=l128 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=M25 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 50 0 1 {name=l129 lab=sink}
C {lab_pin.sym} 1180 80 0 0 {name=l130 lab=vref}
C {lab_pin.sym} 1220 110 0 1 {name=l131 lab=vssa}
C {lab_pin.sym} 1220 80 0 1 {name=l132 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=M26 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l133 lab=sink}
C {lab_pin.sym} 1380 80 0 0 {name=l134 lab=vref}
C {lab_pin.sym} 1420 110 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 1420 80 0 1 {name=l136 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=M27 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 50 0 1 {name=l137 lab=sink}
C {lab_pin.sym} 1580 80 0 0 {name=l138 lab=vref}
C {lab_pin.sym} 1620 110 0 1 {name=l139 lab=vssa}
C {lab_pin.sym} 1620 80 0 1 {name=l140 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=M28 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 50 0 1 {name=l141 lab=sink}
C {lab_pin.sym} 1780 80 0 0 {name=l142 lab=vref}
C {lab_pin.sym} 1820 110 0 1 {name=l143 lab=vssa}
C {lab_pin.sym} 1820 80 0 1 {name=l144 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 0 0 {name=M29 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 50 0 1 {name=l145 lab=sink}
C {lab_pin.sym} 1980 80 0 0 {name=l146 lab=vref}
C {lab_pin.sym} 2020 110 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 2020 80 0 1 {name=l148 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2200 80 0 0 {name=M30 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 50 0 1 {name=l149 lab=sink}
C {lab_pin.sym} 2180 80 0 0 {name=l150 lab=vref}
C {lab_pin.sym} 2220 110 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 2220 80 0 1 {name=l152 lab=vssa}
T {ten units matched to the bleed sink} 400 140 0 0 0.2 0.2 {}
T {trimmed offset} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M32 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l157 lab=offset0}
C {lab_pin.sym} 180 320 0 0 {name=l158 lab=vref}
C {lab_pin.sym} 220 350 0 1 {name=l159 lab=vssa}
C {lab_pin.sym} 220 320 0 1 {name=l160 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=M33 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l161 lab=offset1}
C {lab_pin.sym} 380 320 0 0 {name=l162 lab=vref}
C {lab_pin.sym} 420 350 0 1 {name=l163 lab=vssa}
C {lab_pin.sym} 420 320 0 1 {name=l164 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=M34 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l165 lab=offset1}
C {lab_pin.sym} 580 320 0 0 {name=l166 lab=vref}
C {lab_pin.sym} 620 350 0 1 {name=l167 lab=vssa}
C {lab_pin.sym} 620 320 0 1 {name=l168 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l169 lab=igm}
C {lab_pin.sym} 780 320 0 0 {name=l170 lab=trim0}
C {lab_pin.sym} 820 350 0 1 {name=l171 lab=offset0}
C {lab_pin.sym} 820 320 0 1 {name=l172 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=M36 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l173 lab=igm}
C {lab_pin.sym} 980 320 0 0 {name=l174 lab=trim1}
C {lab_pin.sym} 1020 350 0 1 {name=l175 lab=offset1}
C {lab_pin.sym} 1020 320 0 1 {name=l176 lab=vssa}
T {the trim units are drawn from igm, so they move the
threshold that the igm diode rectifies at. Two units a step,
because the corners spread by 2.5 codes on the drawn ring.
The drain switches pass 1 uA at most and need no size} 0 380 0 0 0.2 0.2 {}
T {igm mirror} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 560 0 0 {name=M37 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l177 lab=vdda}
C {lab_pin.sym} -20 560 0 0 {name=l178 lab=igm}
C {lab_pin.sym} 20 590 0 1 {name=l179 lab=igm}
C {lab_pin.sym} 20 560 0 1 {name=l180 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 560 0 0 {name=M38 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l181 lab=vdda}
C {lab_pin.sym} 180 560 0 0 {name=l182 lab=igm}
C {lab_pin.sym} 220 590 0 1 {name=l183 lab=igm}
C {lab_pin.sym} 220 560 0 1 {name=l184 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 560 0 0 {name=M39 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l185 lab=vdda}
C {lab_pin.sym} 380 560 0 0 {name=l186 lab=igm}
C {lab_pin.sym} 420 590 0 1 {name=l187 lab=sum}
C {lab_pin.sym} 420 560 0 1 {name=l188 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 560 0 0 {name=M40 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l189 lab=vdda}
C {lab_pin.sym} 580 560 0 0 {name=l190 lab=igm}
C {lab_pin.sym} 620 590 0 1 {name=l191 lab=sum}
C {lab_pin.sym} 620 560 0 1 {name=l192 lab=vdda}
T {low-threshold pfet, so igm stays near 1.1 V at tt and 0.8 V
at ss_cold and the follower keeps its drain headroom. The
pfet_01v8 would need 1.3 V of V_SG at ss_cold} 0 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 560 0 0 {name=M41 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l193 lab=vdda}
C {lab_pin.sym} 780 560 0 0 {name=l194 lab=en}
C {lab_pin.sym} 820 590 0 1 {name=l195 lab=igm}
C {lab_pin.sym} 820 560 0 1 {name=l196 lab=vdda}
T {vbn} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M42 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l197 lab=sum}
C {lab_pin.sym} -20 800 0 0 {name=l198 lab=vbn}
C {lab_pin.sym} 20 830 0 1 {name=l199 lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l200 lab=vssa}
T {ring unit, copied 1:1} 0 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M43 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l201 lab=sum}
C {lab_pin.sym} 180 800 0 0 {name=l202 lab=en}
C {lab_pin.sym} 220 830 0 1 {name=l203 lab=vbn}
C {lab_pin.sym} 220 800 0 1 {name=l204 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M44 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l205 lab=vdda}
C {lab_pin.sym} 380 800 0 0 {name=l206 lab=en}
C {lab_pin.sym} 420 830 0 1 {name=l207 lab=vbn}
C {lab_pin.sym} 420 800 0 1 {name=l208 lab=vdda}
T {the diode closes through a gate-only switch,
so vbn can be held at vdda with no current} 200 860 0 0 0.2 0.2 {}
T {vbp} 0 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M45 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l209 lab=copy}
C {lab_pin.sym} -20 1040 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 20 1070 0 1 {name=l211 lab=vssa}
C {lab_pin.sym} 20 1040 0 1 {name=l212 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l213 lab=vbp_drain}
C {lab_pin.sym} 180 1040 0 0 {name=l214 lab=en}
C {lab_pin.sym} 220 1070 0 1 {name=l215 lab=copy}
C {lab_pin.sym} 220 1040 0 1 {name=l216 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1040 0 0 {name=M47 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l217 lab=vring}
C {lab_pin.sym} 380 1040 0 0 {name=l218 lab=vbp}
C {lab_pin.sym} 420 1070 0 1 {name=l219 lab=vbp_drain}
C {lab_pin.sym} 420 1040 0 1 {name=l220 lab=vring}
T {ring units, copied 1:1, the diode lvt and on vring like
the ring's starving units. The enable switch sits in
the drain, where its drop leaves the copy unchanged} 0 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=M48 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l221 lab=vbp_drain}
C {lab_pin.sym} 580 1040 0 0 {name=l222 lab=en}
C {lab_pin.sym} 620 1070 0 1 {name=l223 lab=vbp}
C {lab_pin.sym} 620 1040 0 1 {name=l224 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=M49 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l225 lab=vbp_drain}
C {lab_pin.sym} 780 1040 0 0 {name=l226 lab=en_n}
C {lab_pin.sym} 820 1070 0 1 {name=l227 lab=vbp}
C {lab_pin.sym} 820 1040 0 1 {name=l228 lab=vring}
T {transmission gate, because vbp sits near
0.3 V at ss_cold and 0.9 V at ff_hot} 600 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1040 0 0 {name=M50 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l229 lab=vbp}
C {lab_pin.sym} 980 1040 0 0 {name=l230 lab=en_n}
C {lab_pin.sym} 1020 1070 0 1 {name=l231 lab=vssa}
C {lab_pin.sym} 1020 1040 0 1 {name=l232 lab=vssa}
T {ring rail} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=M51 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l233 lab=vdda}
C {lab_pin.sym} -20 1300 0 0 {name=l234 lab=igm}
C {lab_pin.sym} 20 1330 0 1 {name=l235 lab=vgate}
C {lab_pin.sym} 20 1300 0 1 {name=l236 lab=vdda}
T {one unit beside the two-unit igm diode: (I_R + I_trim - I_th)/2,
with M77 adding (I_c + I_th)/2, into the stack, which does not follow vdda} 0 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1460 0 0 {name=M52 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l237 lab=vgate}
C {lab_pin.sym} -20 1460 0 0 {name=l238 lab=stack}
C {lab_pin.sym} 20 1490 0 1 {name=l239 lab=stack}
C {lab_pin.sym} 20 1460 0 1 {name=l240 lab=vgate}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=M53 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l241 lab=stack}
C {lab_pin.sym} -20 1580 0 0 {name=l242 lab=stack}
C {lab_pin.sym} 20 1610 0 1 {name=l243 lab=stack_foot}
C {lab_pin.sym} 20 1580 0 1 {name=l244 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M54 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l245 lab=stack_foot}
C {lab_pin.sym} -20 1700 0 0 {name=l246 lab=en}
C {lab_pin.sym} 20 1730 0 1 {name=l247 lab=vssa}
C {lab_pin.sym} 20 1700 0 1 {name=l248 lab=vssa}
T {stack of the ring's own device kinds, so vgate
follows the thresholds that place the ring's
frequency maximum. W=1 on the nfet sets vgate
near 1.45 V at tt} 0 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=M55 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l249 lab=vdda}
C {lab_pin.sym} 280 1300 0 0 {name=l250 lab=en}
C {lab_pin.sym} 320 1330 0 1 {name=l251 lab=vgate}
C {lab_pin.sym} 320 1300 0 1 {name=l252 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 1460 0 0 {name=M56 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l253 lab=vssa}
C {lab_pin.sym} 280 1460 0 0 {name=l254 lab=vgate}
C {lab_pin.sym} 320 1490 0 1 {name=l255 lab=vssa}
C {lab_pin.sym} 320 1460 0 1 {name=l256 lab=vssa}
T {about 0.85 pF on vgate: the stack's 100 kOhm
would make the follower's output inductive} 300 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 1300 0 0 {name=M57 W=40 L=0.9 nf=4 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l257 lab=vdda}
C {lab_pin.sym} 580 1300 0 0 {name=l258 lab=vgate}
C {lab_pin.sym} 620 1330 0 1 {name=l259 lab=vring}
C {lab_pin.sym} 620 1300 0 1 {name=l260 lab=vssa}
T {native follower: its gate need not rise above vdda at
ss_cold. L=0.9 is the longest the models cover, and
W=40 keeps V_GS near 0.2 V at the ring's 10 uA} 600 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=M58 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l261 lab=vdda}
C {lab_pin.sym} 880 1300 0 0 {name=l262 lab=en}
C {lab_pin.sym} 920 1330 0 1 {name=l263 lab=vring}
C {lab_pin.sym} 920 1300 0 1 {name=l264 lab=vdda}
T {holds vring at vdda while en is low, so the
follower has neither V_GS nor V_DS} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1580 0 0 {name=M59 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1550 0 1 {name=l265 lab=vssa}
C {lab_pin.sym} 580 1580 0 0 {name=l266 lab=vring}
C {lab_pin.sym} 620 1610 0 1 {name=l267 lab=vssa}
C {lab_pin.sym} 620 1580 0 1 {name=l268 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 1580 0 0 {name=M60 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1550 0 1 {name=l269 lab=vssa}
C {lab_pin.sym} 780 1580 0 0 {name=l270 lab=vring}
C {lab_pin.sym} 820 1610 0 1 {name=l271 lab=vssa}
C {lab_pin.sym} 820 1580 0 1 {name=l272 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1580 0 0 {name=M61 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1550 0 1 {name=l273 lab=vssa}
C {lab_pin.sym} 980 1580 0 0 {name=l274 lab=vring}
C {lab_pin.sym} 1020 1610 0 1 {name=l275 lab=vssa}
C {lab_pin.sym} 1020 1580 0 1 {name=l276 lab=vssa}
T {rail capacitor, about 2.5 pF: stage 0's load draws
from vring for half a period only} 600 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M65 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l289 lab=px}
C {lab_pin.sym} 580 800 0 0 {name=l290 lab=vref}
C {lab_pin.sym} 620 830 0 1 {name=l291 lab=vssa}
C {lab_pin.sym} 620 800 0 1 {name=l292 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M66 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l293 lab=px}
C {lab_pin.sym} 780 800 0 0 {name=l294 lab=vref}
C {lab_pin.sym} 820 830 0 1 {name=l295 lab=vssa}
C {lab_pin.sym} 820 800 0 1 {name=l296 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M67 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l297 lab=px}
C {lab_pin.sym} 980 800 0 0 {name=l298 lab=vref}
C {lab_pin.sym} 1020 830 0 1 {name=l299 lab=vssa}
C {lab_pin.sym} 1020 800 0 1 {name=l300 lab=vssa}
T {four of the ten threshold units, drained through the
injection diode, so the igm diode carries I_R + I_trim - I_th} 600 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M62 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l301 lab=offset0}
C {lab_pin.sym} 1180 320 0 0 {name=l302 lab=vref}
C {lab_pin.sym} 1220 350 0 1 {name=l303 lab=vssa}
C {lab_pin.sym} 1220 320 0 1 {name=l304 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=M63 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l305 lab=offset1}
C {lab_pin.sym} 1380 320 0 0 {name=l306 lab=vref}
C {lab_pin.sym} 1420 350 0 1 {name=l307 lab=vssa}
C {lab_pin.sym} 1420 320 0 1 {name=l308 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=M64 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l309 lab=offset1}
C {lab_pin.sym} 1580 320 0 0 {name=l310 lab=vref}
C {lab_pin.sym} 1620 350 0 1 {name=l311 lab=vssa}
C {lab_pin.sym} 1620 320 0 1 {name=l312 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M68 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l313 lab=px}
C {lab_pin.sym} 1180 800 0 0 {name=l314 lab=vref}
C {lab_pin.sym} 1220 830 0 1 {name=l315 lab=vssa}
C {lab_pin.sym} 1220 800 0 1 {name=l316 lab=vssa}
C {code.sym} -800 -800 0 0 {name=topology only_toplevel=false place=header value="* topology: res_high_po offset reference with unit copies for bleed, threshold and trim,
* native pass pair clipping vin at a share of vring, replica and threshold injected into igm so the
* lvt igm diode rectifies, floor copy into the vbn diode, diode pair for vbn and vbp,
* native follower from a diode stack on copies of igm and the injection holding the ring rail vring"}
T {threshold and floor} 2600 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -800 0 0 {name=M69 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -830 0 1 {name=l400 lab=px}
C {lab_pin.sym} 2580 -800 0 0 {name=l401 lab=vref}
C {lab_pin.sym} 2620 -770 0 1 {name=l402 lab=vssa}
C {lab_pin.sym} 2620 -800 0 1 {name=l403 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -800 0 0 {name=M70 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -830 0 1 {name=l404 lab=px}
C {lab_pin.sym} 2780 -800 0 0 {name=l405 lab=vref}
C {lab_pin.sym} 2820 -770 0 1 {name=l406 lab=vssa}
C {lab_pin.sym} 2820 -800 0 1 {name=l407 lab=vssa}
T {with M65 to M68, M88, M89, M91 and M92, ten units drawn
through the injection diode beside the bleed replica} 2600 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -560 0 0 {name=M71 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -590 0 1 {name=l408 lab=vdda}
C {lab_pin.sym} 2580 -560 0 0 {name=l409 lab=px}
C {lab_pin.sym} 2620 -530 0 1 {name=l410 lab=px}
C {lab_pin.sym} 2620 -560 0 1 {name=l411 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -560 0 0 {name=M72 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -590 0 1 {name=l412 lab=vdda}
C {lab_pin.sym} 2780 -560 0 0 {name=l413 lab=px}
C {lab_pin.sym} 2820 -530 0 1 {name=l414 lab=px}
C {lab_pin.sym} 2820 -560 0 1 {name=l415 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -560 0 0 {name=M73 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -590 0 1 {name=l416 lab=vdda}
C {lab_pin.sym} 2980 -560 0 0 {name=l417 lab=px}
C {lab_pin.sym} 3020 -530 0 1 {name=l418 lab=igm}
C {lab_pin.sym} 3020 -560 0 1 {name=l419 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -560 0 0 {name=M74 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -590 0 1 {name=l420 lab=vdda}
C {lab_pin.sym} 3180 -560 0 0 {name=l421 lab=px}
C {lab_pin.sym} 3220 -530 0 1 {name=l422 lab=igm}
C {lab_pin.sym} 3220 -560 0 1 {name=l423 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -560 0 0 {name=M75 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -590 0 1 {name=l424 lab=vdda}
C {lab_pin.sym} 3380 -560 0 0 {name=l425 lab=en}
C {lab_pin.sym} 3420 -530 0 1 {name=l426 lab=px}
C {lab_pin.sym} 3420 -560 0 1 {name=l427 lab=vdda}
T {injection diode and its 1:1 copy into igm: the igm diode
carries I_R + I_trim - I_th and turns off below zero,
so the ring's current has no negative part. W = 16 um keeps
the copy saturated across the igm diode's small V_SG} 2600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -320 0 0 {name=M76 W=5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -350 0 1 {name=l428 lab=vdda}
C {lab_pin.sym} 2580 -320 0 0 {name=l429 lab=clamp_feed}
C {lab_pin.sym} 2620 -290 0 1 {name=l430 lab=sum}
C {lab_pin.sym} 2620 -320 0 1 {name=l431 lab=vdda}
T {floor: five times M80's width, which gives about 1.8 reference
units because narrow devices do not keep their ratio, straight into
the vbn diode at every code and input; it also sets the curves' height} 2600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -320 0 0 {name=M77 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -350 0 1 {name=l432 lab=vdda}
C {lab_pin.sym} 2980 -320 0 0 {name=l433 lab=px}
C {lab_pin.sym} 3020 -290 0 1 {name=l434 lab=vgate}
C {lab_pin.sym} 3020 -320 0 1 {name=l435 lab=vdda}
T {restores (I_c + I_th)/2 to the rail stack, which
the igm copy M51 no longer carries, and keeps vring
up with the follower off} 3000 -260 0 0 0.2 0.2 {}
T {input clip} 4000 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 -800 0 0 {name=R11 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -830 0 1 {name=l436 lab=vring}
C {lab_pin.sym} 4000 -770 0 1 {name=l437 lab=tap}
C {lab_pin.sym} 3980 -800 0 0 {name=l438 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 -800 0 0 {name=R12 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4100 -830 0 1 {name=l439 lab=tap}
C {lab_pin.sym} 4100 -770 0 1 {name=l440 lab=div2}
C {lab_pin.sym} 4080 -800 0 0 {name=l441 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 4200 -800 0 0 {name=R13 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -830 0 1 {name=l442 lab=div2}
C {lab_pin.sym} 4200 -770 0 1 {name=l443 lab=div3}
C {lab_pin.sym} 4180 -800 0 0 {name=l444 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 -800 0 0 {name=R14 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4300 -830 0 1 {name=l445 lab=div3}
C {lab_pin.sym} 4300 -770 0 1 {name=l446 lab=div4}
C {lab_pin.sym} 4280 -800 0 0 {name=l447 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 -800 0 0 {name=R15 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -830 0 1 {name=l448 lab=div4}
C {lab_pin.sym} 4400 -770 0 1 {name=l449 lab=div5}
C {lab_pin.sym} 4380 -800 0 0 {name=l450 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 -800 0 0 {name=R16 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4500 -830 0 1 {name=l451 lab=div5}
C {lab_pin.sym} 4500 -770 0 1 {name=l452 lab=div6}
C {lab_pin.sym} 4480 -800 0 0 {name=l453 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 -800 0 0 {name=R17 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4600 -830 0 1 {name=l454 lab=div6}
C {lab_pin.sym} 4600 -770 0 1 {name=l455 lab=div7}
C {lab_pin.sym} 4580 -800 0 0 {name=l456 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 -800 0 0 {name=R18 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4700 -830 0 1 {name=l457 lab=div7}
C {lab_pin.sym} 4700 -770 0 1 {name=l458 lab=div8}
C {lab_pin.sym} 4680 -800 0 0 {name=l459 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 4800 -800 0 0 {name=R19 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4800 -830 0 1 {name=l460 lab=div8}
C {lab_pin.sym} 4800 -770 0 1 {name=l461 lab=div_foot}
C {lab_pin.sym} 4780 -800 0 0 {name=l462 lab=vssa}
T {nine equal segments from vring, about 3.2 MOhm: the tap sits
at 8/9 of the rail, which follows the ring's thresholds and not vdda} 4000 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -800 0 0 {name=M78 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -830 0 1 {name=l469 lab=div_foot}
C {lab_pin.sym} 5380 -800 0 0 {name=l470 lab=en}
C {lab_pin.sym} 5420 -770 0 1 {name=l471 lab=vssa}
C {lab_pin.sym} 5420 -800 0 1 {name=l472 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -560 0 0 {name=M79 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -590 0 1 {name=l473 lab=clamp_feed}
C {lab_pin.sym} 3980 -560 0 0 {name=l474 lab=vref}
C {lab_pin.sym} 4020 -530 0 1 {name=l475 lab=vssa}
C {lab_pin.sym} 4020 -560 0 1 {name=l476 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -560 0 0 {name=M80 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -590 0 1 {name=l477 lab=vdda}
C {lab_pin.sym} 4180 -560 0 0 {name=l478 lab=clamp_feed}
C {lab_pin.sym} 4220 -530 0 1 {name=l479 lab=clamp_feed}
C {lab_pin.sym} 4220 -560 0 1 {name=l480 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -560 0 0 {name=M81 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -590 0 1 {name=l481 lab=vdda}
C {lab_pin.sym} 4380 -560 0 0 {name=l482 lab=en}
C {lab_pin.sym} 4420 -530 0 1 {name=l483 lab=clamp_feed}
C {lab_pin.sym} 4420 -560 0 1 {name=l484 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -560 0 0 {name=M82 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -590 0 1 {name=l485 lab=vdda}
C {lab_pin.sym} 4580 -560 0 0 {name=l486 lab=clamp_feed}
C {lab_pin.sym} 4620 -530 0 1 {name=l487 lab=vclamp}
C {lab_pin.sym} 4620 -560 0 1 {name=l488 lab=vdda}
T {one reference unit, mirrored into the compensating pair: at 9 nA
the pass pair left vclip's pole below 20 MHz at 1.0 V} 4000 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4000 -320 0 0 {name=M83 W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4020 -350 0 1 {name=l489 lab=vclamp}
C {lab_pin.sym} 3980 -320 0 0 {name=l490 lab=vclamp}
C {lab_pin.sym} 4020 -290 0 1 {name=l491 lab=cmid}
C {lab_pin.sym} 4020 -320 0 1 {name=l492 lab=vssa}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4200 -320 0 0 {name=M84 W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4220 -350 0 1 {name=l493 lab=cmid}
C {lab_pin.sym} 4180 -320 0 0 {name=l494 lab=vclamp}
C {lab_pin.sym} 4220 -290 0 1 {name=l495 lab=tap}
C {lab_pin.sym} 4220 -320 0 1 {name=l496 lab=vssa}
T {native pair at one unit: vclamp sits one pass-pair V_GS
above the tap, so the pass pair stops at the tap} 4000 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4600 -320 0 0 {name=M85 W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4620 -350 0 1 {name=l497 lab=vin}
C {lab_pin.sym} 4580 -320 0 0 {name=l498 lab=vclamp}
C {lab_pin.sym} 4620 -290 0 1 {name=l499 lab=pmid}
C {lab_pin.sym} 4620 -320 0 1 {name=l500 lab=vssa}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4800 -320 0 0 {name=M86 W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4820 -350 0 1 {name=l501 lab=pmid}
C {lab_pin.sym} 4780 -320 0 0 {name=l502 lab=vclamp}
C {lab_pin.sym} 4820 -290 0 1 {name=l503 lab=vclip}
C {lab_pin.sym} 4820 -320 0 1 {name=l504 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -320 0 0 {name=M87 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -350 0 1 {name=l505 lab=vclip}
C {lab_pin.sym} 4980 -320 0 0 {name=l506 lab=vref}
C {lab_pin.sym} 5020 -290 0 1 {name=l507 lab=vssa}
C {lab_pin.sym} 5020 -320 0 1 {name=l508 lab=vssa}
T {pass pair, two in series for a low drain-induced lowering,
so vclip holds while vin rises to vdda. M87 keeps the same
unit through it, the only current that vin supplies} 4600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -800 0 0 {name=M88 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 1 {name=l515 lab=px}
C {lab_pin.sym} 2980 -800 0 0 {name=l516 lab=vref}
C {lab_pin.sym} 3020 -770 0 1 {name=l517 lab=vssa}
C {lab_pin.sym} 3020 -800 0 1 {name=l518 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -800 0 0 {name=M89 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -830 0 1 {name=l519 lab=px}
C {lab_pin.sym} 3180 -800 0 0 {name=l520 lab=vref}
C {lab_pin.sym} 3220 -770 0 1 {name=l521 lab=vssa}
C {lab_pin.sym} 3220 -800 0 1 {name=l522 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -320 0 0 {name=M90 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -350 0 1 {name=l523 lab=tap}
C {lab_pin.sym} 5180 -320 0 0 {name=l524 lab=vref}
C {lab_pin.sym} 5220 -290 0 1 {name=l525 lab=vssa}
C {lab_pin.sym} 5220 -320 0 1 {name=l526 lab=vssa}
T {takes the pair's current back out of the tap,
so the divider carries no extra load} 5200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -800 0 0 {name=M91 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -830 0 1 {name=l527 lab=px}
C {lab_pin.sym} 3380 -800 0 0 {name=l528 lab=vref}
C {lab_pin.sym} 3420 -770 0 1 {name=l529 lab=vssa}
C {lab_pin.sym} 3420 -800 0 1 {name=l530 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -800 0 0 {name=M92 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -830 0 1 {name=l531 lab=px}
C {lab_pin.sym} 3580 -800 0 0 {name=l532 lab=vref}
C {lab_pin.sym} 3620 -770 0 1 {name=l533 lab=vssa}
C {lab_pin.sym} 3620 -800 0 1 {name=l534 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1100 0 0 {name=M93 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -1130 0 1 {name=l535 lab=igm}
C {lab_pin.sym} 2980 -1100 0 0 {name=l536 lab=vref}
C {lab_pin.sym} 3020 -1070 0 1 {name=l537 lab=vssa}
C {lab_pin.sym} 3020 -1100 0 1 {name=l538 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -1100 0 0 {name=M94 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -1130 0 1 {name=l539 lab=igm}
C {lab_pin.sym} 3180 -1100 0 0 {name=l540 lab=vref}
C {lab_pin.sym} 3220 -1070 0 1 {name=l541 lab=vssa}
C {lab_pin.sym} 3220 -1100 0 1 {name=l542 lab=vssa}
T {M93 and M94: two units drawn from igm, so the igm
diode rectifies at I_R + I_trim = 8 units} 3000 -1040 0 0 0.2 0.2 {}
