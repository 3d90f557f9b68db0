KABRU-PHASE bow split: transconductor into bias, ring on its rail, rail against bias current
.include $ROOT/trim/codes.spice

* The core's blocks wired as in kabru_core, with a meter on the transconductor's output
* (igm) and one unit copy of the vbn diode that reads the ring's starving current I_b, at
* the nine inputs of the tuning bench; kept in step with kabru.bow.
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
vin vin_drive 0 pwl(
+ 0.000u 0.600 2.500u 0.600 2.501u 0.650 3.500u 0.650 3.501u 0.700
+ 4.500u 0.700 4.501u 0.750 5.500u 0.750 5.501u 0.800 6.500u 0.800 6.501u 0.850
+ 7.500u 0.850 7.501u 0.900 8.500u 0.900 8.501u 0.950 9.500u 0.950 9.501u 1.000)
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)

rsource vin_drive vin 2k
rclock clk_drive clk_pad 50
renable en_drive en_pad 50
xclock clk_pad 0 0 vccd vccd clk sky130_fd_sc_hd__clkbuf_4
xenable en_pad 0 0 vccd vccd en sky130_fd_sc_hd__buf_2

xgm vdda 0 vclip en ibleed igm_gm kabru_gm
vmeter igm igm_gm 0
xbias vdda 0 en trim0 trim1 igm ibleed vbp vbn vin vring vclip kabru_bias
xring vring 0 en vbp vbn ring0 ring1 ring2 ring3 ring4 ring5 ring6 kabru_ring
xrestore0 vdda vring 0 ring0 tap0 kabru_restorer
xrestore1 vdda vring 0 ring1 tap1 kabru_restorer
xrestore2 vdda vring 0 ring2 tap2 kabru_restorer
xrestore3 vdda vring 0 ring3 tap3 kabru_restorer
xrestore4 vdda vring 0 ring4 tap4 kabru_restorer
xrestore5 vdda vring 0 ring5 tap5 kabru_restorer
xrestore6 vdda vring 0 ring6 tap6 kabru_restorer
xsample0 clk tap0 0 0 vccd vccd sample0 sky130_fd_sc_hd__dfxtp_1
xsample1 clk tap1 0 0 vccd vccd sample1 sky130_fd_sc_hd__dfxtp_1
xsample2 clk tap2 0 0 vccd vccd sample2 sky130_fd_sc_hd__dfxtp_1
xsample3 clk tap3 0 0 vccd vccd sample3 sky130_fd_sc_hd__dfxtp_1
xsample4 clk tap4 0 0 vccd vccd sample4 sky130_fd_sc_hd__dfxtp_1
xsample5 clk tap5 0 0 vccd vccd sample5 sky130_fd_sc_hd__dfxtp_1
xsample6 clk tap6 0 0 vccd vccd sample6 sky130_fd_sc_hd__dfxtp_1

* one unit of the ring's starving devices (W = 2 um, L = 2 um) at a mid-rail drain: its
* current is I_b, and its gate adds about 4 um2 to vbn's ten units and 1 pF
vread read_n 0 0.6
xread read_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(vin_drive) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) i(vmeter) i(vread) v(vring)
.tran 0.2n 10.5u

.control
run
set wr_singlescale
set wr_vecnames
wrdata bow.dat v(vin_drive) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) i(vmeter) i(vread) v(vring)
.endc
.end
