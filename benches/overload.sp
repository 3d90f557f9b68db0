KABRU-PHASE whole quantizer from 0 V to vdda and back, in two runs
.include $ROOT/spice/kabru_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/trim/codes.spice

* run 0 holds 0 V, returns to 0.6 V and climbs from 1.0 V to 1.2 V, run 1 climbs from
* 1.2 V to vdda and returns to 0.6 V; inside the range the quantizer bench steps by 0.1 V.
* The codes are read from the taps at the clock edges (kabru.post.shown_codes).
.param overload_run = 0

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
* schedules kept in step with kabru.overload
vlow schedule_low 0 pwl(
+ 0.000u 0.600 1.400u 0.600 1.401u 0.000 3.600u 0.000 3.601u 0.600
+ 5.900u 0.600 5.901u 1.000 7.500u 1.000 7.501u 1.100 9.100u 1.100 9.101u 1.200)
vhigh schedule_high 0 pwl(
+ 0.000u 1.200 3.100u 1.200 3.101u 1.400 4.700u 1.400 4.701u 1.600
+ 6.300u 1.600 6.301u {vdd} 7.900u {vdd} 7.901u 0.600)
bin vin_drive 0 v = {overload_run} > 0.5 ? v(schedule_high) : v(schedule_low)
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
xbench vdda vccd vin_drive clk_drive en_drive trim0 trim1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 clk en kabru_fixture

.save v(vin_drive) v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) i(vdda)
.tran 0.2n {overload_run > 0.5 ? 10.2u : 10.7u}

.control
run
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(vin_drive) v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) i(vdda)
.endc
.end
