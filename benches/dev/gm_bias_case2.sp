KABRU-PHASE bleed sink against the subtracted copy, with and without the vin-gated replica
.param trim_code=0

vdda vdda 0 {vdd}
vin vin_drive 0 dc 0.6
rsource vin_drive vin 2k
ven en 0 {vdd}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}

* as drawn
xgm vdda 0 vin en ibleed igm kabru_gm
xbias vdda 0 en trim0 trim1 igm ibleed vbp vbn vin kabru_bias
vread read 0 0.6
xread read vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica gate tied high, so the subtracting sink sits at the vbn diode's drain
xgm_plain vdda 0 vin en ibleed_plain igm_plain kabru_gm
xbias_plain vdda 0 en trim0 trim1 igm_plain ibleed_plain vbp_plain vbn_plain vdda kabru_bias
vread_plain read_plain 0 0.6
xread_plain read_plain vbn_plain 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vin) v(ibleed) v(ibleed_plain) v(xbias.sink) v(xbias_plain.sink)
+ @m.xread.msky130_fd_pr__nfet_01v8[id] @m.xread_plain.msky130_fd_pr__nfet_01v8[id]
+ @m.xgm.xm4.msky130_fd_pr__nfet_01v8[id] @m.xgm_plain.xm4.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id] @m.xbias_plain.xm9.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xm21.msky130_fd_pr__nfet_01v8[id] @m.xbias_plain.xm21.msky130_fd_pr__nfet_01v8[id]
dc vin 0.6 1.0 0.05
let x = v(vin)
let mx = mean(x)

* one unit of each sink stands for its ten
foreach variant 1 2
  if $variant = 1
    let i_bleed = 10*@m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
    let i_sub = 10*@m.xbias.xm21.msky130_fd_pr__nfet_01v8[id]
    let ib_n = @m.xread.msky130_fd_pr__nfet_01v8[id]
    let i_r = @m.xgm.xm4.msky130_fd_pr__nfet_01v8[id]
    let v_bleed = v(ibleed)
    let v_sub = v(xbias.sink)
    set label = replica
  else
    let i_bleed = 10*@m.xbias_plain.xm9.msky130_fd_pr__nfet_01v8[id]
    let i_sub = 10*@m.xbias_plain.xm21.msky130_fd_pr__nfet_01v8[id]
    let ib_n = @m.xread_plain.msky130_fd_pr__nfet_01v8[id]
    let i_r = @m.xgm_plain.xm4.msky130_fd_pr__nfet_01v8[id]
    let v_bleed = v(ibleed_plain)
    let v_sub = v(xbias_plain.sink)
    set label = plain
  end
  let span = vecmax(ib_n) - vecmin(ib_n)
  let error = i_bleed - i_sub
  let y = error
  let my = mean(y)
  let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
  let bleed_error_pct = 100*vecmax(abs(y - my - slope*(x - mx)))/span
  let y = ib_n - i_r
  let my = mean(y)
  let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
  let mirror_pct = 100*vecmax(abs(y - my - slope*(x - mx)))/span
  let y = ib_n
  let my = mean(y)
  let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
  let ib_pct = 100*vecmax(abs(y - my - slope*(x - mx)))/span
  let bleed_0v6_ua = 1e6*i_bleed[0]
  let sub_0v6_ua = 1e6*i_sub[0]
  let bleed_1v0_ua = 1e6*i_bleed[8]
  let sub_1v0_ua = 1e6*i_sub[8]
  let vds_bleed_0v6_mv = 1e3*v_bleed[0]
  let vds_sub_0v6_mv = 1e3*v_sub[0]
  echo bleed_error_nonlinearity_pct_$label = $&bleed_error_pct
  echo mirror_nonlinearity_pct_$label = $&mirror_pct
  echo ib_nonlinearity_pct_$label = $&ib_pct
  echo bleed_0v6_ua_$label = $&bleed_0v6_ua
  echo subtract_0v6_ua_$label = $&sub_0v6_ua
  echo bleed_1v0_ua_$label = $&bleed_1v0_ua
  echo subtract_1v0_ua_$label = $&sub_1v0_ua
  echo bleed_vds_0v6_mv_$label = $&vds_bleed_0v6_mv
  echo subtract_vds_0v6_mv_$label = $&vds_sub_0v6_mv
end
.endc
.end
