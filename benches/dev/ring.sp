kabru_ring with seven kabru_restorer into dfxtp_1 loads, bench-side bias, phase steps at three bias currents

.param ib=3.3u
.csparam vhalf={vdd/2}
.csparam vhigh={0.9*vdd}
.csparam vlow={0.1*vdd}

* gear integration, because the default trapezoidal method stops on a timestep too small at a clock edge
.options method=gear

* supplies, split so that ring and restorer current read apart
vring vdda 0 {vdd}
vrest vrest 0 {vdd}
vbias vbias 0 {vdd}
vdig vccd 0 {vdd}

* enable and sample clock through kit buffers
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
xenbuf en_source 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
xeninv en 0 0 vccd vccd en_n sky130_fd_sc_hd__inv_1
vclk clk_source 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n)
xclkbuf clk_source 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2

* bench-side bias: diode nmos unit on ib, nmos copy into diode pmos unit
iref vbias vbn {ib}
xdiode_n vbn vbn diode_n_foot 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xfoot_n diode_n_foot en 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xcopy_n vbp vbn copy_foot 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcopy_foot copy_foot en 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_p vbp vbp diode_p_head vbias sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xhead_p diode_p_head en_n vbias vbias sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* while en is low the lines sit at the rails, which makes stages 1 to 6 plain inverters
xclamp_n vbn en vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xclamp_p vbp en_n 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* ring and restorers
xring vdda 0 en vbp vbn ring0 ring1 ring2 ring3 ring4 ring5 ring6 kabru_ring
xrestorer0 vrest 0 ring0 tap0 kabru_restorer
xrestorer1 vrest 0 ring1 tap1 kabru_restorer
xrestorer2 vrest 0 ring2 tap2 kabru_restorer
xrestorer3 vrest 0 ring3 tap3 kabru_restorer
xrestorer4 vrest 0 ring4 tap4 kabru_restorer
xrestorer5 vrest 0 ring5 tap5 kabru_restorer
xrestorer6 vrest 0 ring6 tap6 kabru_restorer

* sampler loads
xsample0 clk tap0 0 0 vccd vccd q0 sky130_fd_sc_hd__dfxtp_1
xsample1 clk tap1 0 0 vccd vccd q1 sky130_fd_sc_hd__dfxtp_1
xsample2 clk tap2 0 0 vccd vccd q2 sky130_fd_sc_hd__dfxtp_1
xsample3 clk tap3 0 0 vccd vccd q3 sky130_fd_sc_hd__dfxtp_1
xsample4 clk tap4 0 0 vccd vccd q4 sky130_fd_sc_hd__dfxtp_1
xsample5 clk tap5 0 0 vccd vccd q5 sky130_fd_sc_hd__dfxtp_1
xsample6 clk tap6 0 0 vccd vccd q6 sky130_fd_sc_hd__dfxtp_1

.control
save v(en) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) i(vring) i(vrest)
foreach ib 1500n 3300n 5300n
  alterparam ib = $ib
  reset
  tran 20p 1300n 0 40p

  * crossings of one period in ring order, from a tap0 rise after 1 us
  meas tran edge00 when v(tap0)=vhalf rise=1 td=1000n
  meas tran edge01 when v(tap1)=vhalf fall=1 td=$&edge00
  meas tran edge02 when v(tap2)=vhalf rise=1 td=$&edge01
  meas tran edge03 when v(tap3)=vhalf fall=1 td=$&edge02
  meas tran edge04 when v(tap4)=vhalf rise=1 td=$&edge03
  meas tran edge05 when v(tap5)=vhalf fall=1 td=$&edge04
  meas tran edge06 when v(tap6)=vhalf rise=1 td=$&edge05
  meas tran edge07 when v(tap0)=vhalf fall=1 td=$&edge06
  meas tran edge08 when v(tap1)=vhalf rise=1 td=$&edge07
  meas tran edge09 when v(tap2)=vhalf fall=1 td=$&edge08
  meas tran edge10 when v(tap3)=vhalf rise=1 td=$&edge09
  meas tran edge11 when v(tap4)=vhalf fall=1 td=$&edge10
  meas tran edge12 when v(tap5)=vhalf rise=1 td=$&edge11
  meas tran edge13 when v(tap6)=vhalf fall=1 td=$&edge12
  meas tran edge14 when v(tap0)=vhalf rise=1 td=$&edge13

  let edges = vector(15)
  let edges[0] = edge00
  let edges[1] = edge01
  let edges[2] = edge02
  let edges[3] = edge03
  let edges[4] = edge04
  let edges[5] = edge05
  let edges[6] = edge06
  let edges[7] = edge07
  let edges[8] = edge08
  let edges[9] = edge09
  let edges[10] = edge10
  let edges[11] = edge11
  let edges[12] = edge12
  let edges[13] = edge13
  let edges[14] = edge14
  let mean_step = (edge14 - edge00) / 14
  let freq_mhz = 1e-6 / (edge14 - edge00)
  echo "ring_freq_mhz_ib$ib = $&freq_mhz"

  let worst = 0
  let k = 0
  while k < 14
    let step = (edges[k+1] - edges[k]) / mean_step
    echo "step{$&k}_ib$ib = $&step"
    let deviation = abs(step - 1)
    if deviation > worst
      let worst = deviation
    end
    let k = k + 1
  end
  echo "step_worst_ib$ib = $&worst"

  * supply currents over the same period
  meas tran ring_avg avg i(vring) from=$&edge00 to=$&edge14
  meas tran restorer_avg avg i(vrest) from=$&edge00 to=$&edge14
  let ring_ua = -1e6 * ring_avg
  let restorer_ua = -1e6 * restorer_avg
  echo "ring_current_ua_ib$ib = $&ring_ua"
  echo "restorer_current_ua_ib$ib = $&restorer_ua"

  * start-up: each tap's first swing to the far rail after en rises.
  * The lines leave the rails at en, so the first swings run before the bias settles.
  meas tran en_rise when v(en)=vhalf rise=1
  meas tran swing0 when v(tap0)=vhigh rise=1 td=$&en_rise
  meas tran swing1 when v(tap1)=vlow fall=1 td=$&en_rise
  meas tran swing2 when v(tap2)=vhigh rise=1 td=$&en_rise
  meas tran swing3 when v(tap3)=vlow fall=1 td=$&en_rise
  meas tran swing4 when v(tap4)=vhigh rise=1 td=$&en_rise
  meas tran swing5 when v(tap5)=vlow fall=1 td=$&en_rise
  meas tran swing6 when v(tap6)=vhigh rise=1 td=$&en_rise
  let last = swing0
  if swing1 > last
    let last = swing1
  end
  if swing2 > last
    let last = swing2
  end
  if swing3 > last
    let last = swing3
  end
  if swing4 > last
    let last = swing4
  end
  if swing5 > last
    let last = swing5
  end
  if swing6 > last
    let last = swing6
  end
  let startup_ns = 1e9 * (last - en_rise)
  echo "startup_ns_ib$ib = $&startup_ns"

  wrdata ring_ib{$ib}.txt v(en) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) i(vring) i(vrest)
end
.endc

.end
