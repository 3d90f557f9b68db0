KABRU-PHASE ring frequency against input, nine inputs from 0.6 to 1.0 V
.include $ROOT/spice/kabru_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/trim/codes.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
* 1.5 us of settling at 0.6 V (the ring is within 1% by 1.71 us at every corner), then one
* step a microsecond, kept in step with kabru.post
vin vin_drive 0 pwl(
+ 0.000u 0.600 2.500u 0.600 2.501u 0.650 3.500u 0.650 3.501u 0.700
+ 4.500u 0.700 4.501u 0.750 5.500u 0.750 5.501u 0.800 6.500u 0.800 6.501u 0.850
+ 7.500u 0.850 7.501u 0.900 8.500u 0.900 8.501u 0.950 9.500u 0.950 9.501u 1.000
+ 10.500u 1.000 10.501u 1.050)
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
xbench vdda vccd vin_drive clk_drive en_drive trim0 trim1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 clk en kabru_fixture

* the last two steps, 0.95 to 1.0 V and 1.0 to 1.05 V, also time the input clip: vclip
* against the core's vin pin
.save v(vin_drive) v(tap0) v(xbench.vin) v(xbench.xcore.vclip)
.tran 0.2n 10.7u

.control
run
set wr_singlescale
set wr_vecnames
wrdata tuning.dat v(vin_drive) v(tap0) v(xbench.vin) v(xbench.xcore.vclip)
.endc
.end
