KABRU-PHASE whole quantizer from 0 V to vdda and back, in two runs
.include $ROOT/spice/kabru_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/decoder.spice
.include $ROOT/trim/codes.spice

* run 0 holds 0 V and returns through the input range to 1.2 V, run 1 climbs from 1.2 V to vdda and returns
.param overload_run = 0

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
* schedules kept in step with kabru.overload
vlow schedule_low 0 pwl(
+ 0.000u 0.600 1.400u 0.600 1.401u 0.000 4.000u 0.000 4.001u 0.600
+ 6.300u 0.600 6.301u 0.800 7.900u 0.800 7.901u 1.000 9.500u 1.000 9.501u 1.100
+ 11.100u 1.100 11.101u 1.200)
vhigh schedule_high 0 pwl(
+ 0.000u 1.200 2.700u 1.200 2.701u 1.400 4.300u 1.400 4.301u 1.600
+ 5.900u 1.600 5.901u {vdd} 7.500u {vdd} 7.501u 0.600)
bin vin_drive 0 v = {overload_run} > 0.5 ? v(schedule_high) : v(schedule_low)
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
xbench vdda vccd vin_drive clk_drive en_drive trim0 trim1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 clk en kabru_fixture
xlogic clk en tap0 tap1 tap2 tap3 tap4 tap5 tap6 code0 code1 code2 code3 kabru_decoder_logic

.save v(vin_drive) v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
+ v(code0) v(code1) v(code2) v(code3) i(vdda)
.tran 0.5n {overload_run > 0.5 ? 9.8u : 12.7u}

.control
run
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(vin_drive) v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(code0) v(code1) v(code2) v(code3) i(vdda)
.endc
.end
