KABRU-PHASE kabru_gm and kabru_bias, DC tuning sweep and enable start-up
.param trim_code=0

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}

* input and control
vin vin_drive 0 dc 0.6
rsource vin_drive vin 2k
ven en_drive 0 dc {vdd} pwl(0 0 1u 0 1.0005u {vdd})
renable en_drive en_pad 50
xenable en_pad 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}

xgm vdda 0 vclip en ibleed igm kabru_gm
xbias vdda 0 en trim0 trim1 igm ibleed vbp vbn vin vring vclip kabru_bias

* ring load on vbn: eight nfet units, drains near mid-rail
vload_n load_n 0 0.9
xload_n1 load_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n2 load_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n3 load_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n4 load_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n5 load_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n6 load_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n7 load_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n8 load_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load
cwire_n vbn 0 5f

* ring load on vbp: seven pfet units on the bias rail
vload_p load_p 0 0.6
xload_p1 load_p vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p2 load_p vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p3 load_p vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p4 load_p vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p5 load_p vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p6 load_p vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p7 load_p vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire load
cwire_p vbp 0 5f

* unit copies that read I_b
vread_n read_n 0 0.6
xread_n read_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vread_p read_p 0 0.6
xread_p read_p vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(en) i(vdda) @m.xread_n.msky130_fd_pr__nfet_01v8[id]

* enable low, then the rising edge at 0.6 V input
tran 1n 2.5u
let ib_n = @m.xread_n.msky130_fd_pr__nfet_01v8[id]
let last = length(ib_n) - 1
let ib_end = ib_n[last]
let ib_error = abs(ib_n/ib_end - 1)
meas tran t_enable when v(en)=0.9 rise=1
meas tran t_settled when ib_error=0.01 cross=last
meas tran i_off avg i(vdda) from=0.5u to=0.95u
let settle_vbn_us = 1e6*(t_settled - t_enable)
let supply_off_na = -1e9*i_off
echo settle_vbn_us = $&settle_vbn_us
echo supply_off_na = $&supply_off_na

* dc sweep at trim 0, then at trim 3
foreach code 0 3
  alterparam trim_code=$code
  reset
  save v(vin) v(ibleed) v(en) v(vbn) v(vbp) i(vdda)
  + @m.xread_n.msky130_fd_pr__nfet_01v8[id] @m.xread_p.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
  + @m.xgm.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xgm.xm4.msky130_fd_pr__nfet_01v8[id]
  + @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm10.msky130_fd_pr__nfet_01v8[id]
  + @m.xbias.xm11.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm12.msky130_fd_pr__nfet_01v8[id]
  + @m.xbias.xm13.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm14.msky130_fd_pr__nfet_01v8[id]
  + @m.xbias.xm15.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm16.msky130_fd_pr__nfet_01v8[id]
  + @m.xbias.xm17.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm18.msky130_fd_pr__nfet_01v8[id]
  + @m.xbias.xm19.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xm20.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.xgm.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]
  + @m.xbias.xm37.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xm38.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.xbias.xm39.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xm40.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.xbias.xm47.msky130_fd_pr__pfet_01v8[id]
  dc vin 0.6 1.0 0.05
  let x = v(vin)
  let ib_n = @m.xread_n.msky130_fd_pr__nfet_01v8[id]
  let ib_p = abs(@m.xread_p.msky130_fd_pr__pfet_01v8_lvt[id])
  let i_r = @m.xgm.xm4.msky130_fd_pr__nfet_01v8[id]
  let gm = @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xgm.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
  let i_bleed = @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm10.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm11.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm12.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm13.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm14.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm15.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm16.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm17.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm18.msky130_fd_pr__nfet_01v8[id]
  let i_sub = @m.xbias.xm19.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xbias.xm20.msky130_fd_pr__nfet_01v8_lvt[id]
  let mirror = ib_n - i_r
  let bleed_error = i_bleed - i_sub
  let span = vecmax(ib_n) - vecmin(ib_n)
  let mx = mean(x)

  * deviation from the least-squares line, each curve against its own span
  foreach curve i_r ib_n ib_p
    let y = $curve
    let my = mean(y)
    let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
    let worst = 100*vecmax(abs(y - my - slope*(x - mx)))/(vecmax(y) - vecmin(y))
    echo {$curve}_nonlinearity_pct_t$code = $&worst
  end

  * error terms against the I_b span
  foreach curve mirror bleed_error
    let y = $curve
    let my = mean(y)
    let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
    let worst = 100*vecmax(abs(y - my - slope*(x - mx)))/span
    echo {$curve}_nonlinearity_pct_t$code = $&worst
  end

  let ib_0v6_ua = 1e6*ib_n[0]
  let ib_0v8_ua = 1e6*ib_n[4]
  let ib_1v0_ua = 1e6*ib_n[8]
  let ibp_0v8_ua = 1e6*ib_p[4]
  let ir_0v6_ua = 1e6*i_r[0]
  let ir_1v0_ua = 1e6*i_r[8]
  let bleed_0v6_ua = 1e6*i_bleed[0]
  let bleed_1v0_ua = 1e6*i_bleed[8]
  let subtract_0v6_ua = 1e6*i_sub[0]
  let subtract_1v0_ua = 1e6*i_sub[8]
  let source_0v6_mv = 1e3*v(ibleed)[0]
  let gmr_0v6 = gm[0]*v(ibleed)[0]/i_r[0]
  let supply_0v8_ua = -1e6*i(vdda)[4]
  echo ib_0v6_ua_t$code = $&ib_0v6_ua
  echo ib_0v8_ua_t$code = $&ib_0v8_ua
  echo ib_1v0_ua_t$code = $&ib_1v0_ua
  echo ibp_0v8_ua_t$code = $&ibp_0v8_ua
  echo ir_0v6_ua_t$code = $&ir_0v6_ua
  echo ir_1v0_ua_t$code = $&ir_1v0_ua
  echo bleed_0v6_ua_t$code = $&bleed_0v6_ua
  echo bleed_1v0_ua_t$code = $&bleed_1v0_ua
  echo subtract_0v6_ua_t$code = $&subtract_0v6_ua
  echo subtract_1v0_ua_t$code = $&subtract_1v0_ua
  echo source_0v6_mv_t$code = $&source_0v6_mv
  echo gmr_0v6_t$code = $&gmr_0v6
  echo supply_0v8_ua_t$code = $&supply_0v8_ua

  * supply split by branch at 0.8 V
  let follower = @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
  let diode = abs(@m.xbias.xm37.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xm38.msky130_fd_pr__pfet_01v8_lvt[id])
  let copy = abs(@m.xbias.xm39.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xm40.msky130_fd_pr__pfet_01v8_lvt[id])
  let follower_ua = 1e6*follower[4]
  let offset_ua = 1e6*(diode[4] - follower[4])
  let copy_ua = 1e6*copy[4]
  let reference_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])[4]
  let vbp_branch_ua = 1e6*abs(@m.xbias.xm47.msky130_fd_pr__pfet_01v8[id])[4]
  echo supply_follower_ua_t$code = $&follower_ua
  echo supply_offset_ua_t$code = $&offset_ua
  echo supply_copy_ua_t$code = $&copy_ua
  echo supply_reference_ua_t$code = $&reference_ua
  echo supply_vbp_branch_ua_t$code = $&vbp_branch_ua
end
.endc
.end
