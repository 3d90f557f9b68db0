KABRU-PHASE bleed sink against its subtracted copy over the input range
.include $ROOT/trim/codes.spice

vdda vdda 0 {vdd}
vin vin_drive 0 dc 0.6
rsource vin_drive vin 2k
ven en 0 {vdd}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}

xgm vdda 0 vin en ibleed igm kabru_gm
xbias vdda 0 en trim0 trim1 igm ibleed vbp vbn vin kabru_bias
vread read 0 0.6
xread read vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vin_drive) @m.xread.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm21.msky130_fd_pr__nfet_01v8[id]
dc vin 0.6 1.0 0.05

* one unit of each sink stands for its ten
let bleed = 10*@m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
let subtracted = 10*@m.xbias.xm21.msky130_fd_pr__nfet_01v8[id]
let ib = @m.xread.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata bleed.dat v(vin_drive) bleed subtracted ib
.endc
.end
