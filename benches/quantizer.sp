KABRU-PHASE whole quantizer, mean code at five DC inputs
.include $ROOT/spice/kabru_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/trim/codes.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
* 1.5 us of settling at 0.6 V, then one step every 1.6 us, kept in step with kabru.post
vin vin_drive 0 pwl(
+ 0.000u 0.600 3.100u 0.600 3.101u 0.700 4.700u 0.700 4.701u 0.800
+ 6.300u 0.800 6.301u 0.900 7.900u 0.900 7.901u 1.000)
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
xbench vdda vccd vin_drive clk_drive en_drive trim0 trim1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 clk en kabru_fixture

* the codes are read from the taps at the clock edges (kabru.post.shown_codes)
.save v(vin_drive) v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
.tran 0.2n 9.5u

.control
run
set wr_singlescale
set wr_vecnames
wrdata quantizer.dat v(vin_drive) v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
.endc
.end
