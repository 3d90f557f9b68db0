KABRU-PHASE bias current against the degeneration current over the input range
.include $ROOT/trim/codes.spice
.include $ROOT/build/netlist/kabru_gm.spice

vdda vdda 0 {vdd}
vin vin_drive 0 dc 0.6
rsource vin_drive vin 2k
ven en 0 {vdd}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}

* the transconductor's ground pin carries the resistor current alone
xgm vdda gm_ground vclip en ibleed igm kabru_gm
vgm gm_ground 0 0
xbias vdda 0 en trim0 trim1 igm ibleed vbp vbn vin vring vclip kabru_bias

* one ring unit on vbn reads I_b
vread read 0 0.6
xread read vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vin_drive) i(vgm) i(vread)
dc vin 0.6 1.0 0.05
let ir = i(vgm)
let ib = -i(vread)
set wr_singlescale
set wr_vecnames
wrdata bleed.dat v(vin_drive) ir ib
.endc
.end
