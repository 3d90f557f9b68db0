KABRU-PHASE sampler metastability, clock-to-output of sky130_fd_sc_hd__dfxtp_1 against the data offset

* The data edge is moved across the second clock edge. A bisection finds the
* offset where the flip-flop stops capturing the rise, and the sweep then steps
* towards it from the capturing side in quarter decades. A value passed to
* alterparam keeps six digits, so the offset is split into a coarse part and a
* fine part near the balance point.
.param offset = 0
.param fine = 0

* time left to resolve: the routed samplers' setup slack at the slow Liberty
* corner, to be given with --at resolution_time=... from the current flow run
.param resolution_time = 10n
.param tclk = 3n
.param tedge = 60p

vccd vccd 0 {vdd}

* the first clock edge clears the flip-flop, the second one is the test
vclk clk_drive 0 pwl(0 0 0.5n 0 {0.5n + tedge} {vdd} 1.5n {vdd} {1.5n + tedge} 0 {tclk} 0 {tclk + tedge} {vdd})
vdata data_drive 0 pwl(0 0 {tclk + offset + fine} 0 {tclk + offset + fine + tedge} {vdd})

* kit drivers, as the clock buffer and a restorer output would give
xclock clk_drive 0 0 vccd vccd clk sky130_fd_sc_hd__clkbuf_4
xdata data_drive 0 0 vccd vccd d sky130_fd_sc_hd__buf_2

xsample clk d 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1

* the phase map's first gates
xload0 q 0 0 vccd vccd load0 sky130_fd_sc_hd__inv_1
xload1 q 0 0 vccd vccd load1 sky130_fd_sc_hd__inv_1
xload2 q 0 0 vccd vccd load2 sky130_fd_sc_hd__inv_1
xload3 q 0 0 vccd vccd load3 sky130_fd_sc_hd__inv_1

.options reltol=1e-5 vntol=1e-8
.csparam supply = {vdd}
.csparam second_edge = {tclk}
.csparam resolution = {resolution_time}
.save v(clk) v(q)

.control
* every vector is made before the first analysis, in the const plot, so that
* the loops see them after each new transient plot
let half = supply / 2
let stop = second_edge + 40e-9
let early = -300e-12
let late = 300e-12
let middle = 0
let step = 0
let coarse = 0
let balance = 0
let distance = 1e-10
let applied = 0
let points = 0
let clock_time = 0
let output_time = 0

* Bisection on whether the rise is captured, first on the coarse part, then on
* the fine part. The bisection finds the offset whose output settles just at the
* end, so the run lasts 40 ns, far longer than a slow corner's resolution time
* at the distances swept.
while step < 42
  let middle = (early + late) / 2
  if step < 22
    alterparam offset = $&middle
  else
    alterparam fine = $&middle
  end
  reset
  tran 1p $&stop 0 1p
  meas tran q_end find v(q) at=$&stop
  if q_end > half
    let early = middle
  else
    let late = middle
  end
  let step = step + 1
  if step = 22
    let coarse = (early + late) / 2
    alterparam offset = $&coarse
    let early = -1e-15
    let late = 1e-15
  end
  destroy $curplot
end
let balance = (early + late) / 2
echo "balance_offset_s = $&coarse"
echo "balance_fine_s = $&balance"

* offsets from 100 ps to 1 as before the balance point, capture side only;
* a failed measure leaves the const plot's 0, which the reader refuses
echo "fine_s distance_s clock_s output_s resolution_s" > flipflop.dat
while distance > 0.9e-18
  let applied = balance - distance
  alterparam fine = $&applied
  reset
  tran 1p $&stop 0 1p
  meas tran clock_time when v(clk)=$&half rise=2
  meas tran output_time when v(q)=$&half rise=1
  echo "$&applied $&distance $&clock_time $&output_time $&resolution" >> flipflop.dat
  destroy $curplot
  let distance = distance / 1.778279410038923
  let points = points + 1
end
echo "sweep_points = $&points"
.endc
.end
