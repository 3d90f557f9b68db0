KABRU-PHASE ring frequency against input, nine inputs from 0.6 to 1.0 V
.include $ROOT/spice/kabru_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/trim/codes.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
* 1.4 us of settling at 0.6 V, then one step a microsecond, kept in step with kabru.post
vin vin_drive 0 pwl(
+ 0.000u 0.600 2.400u 0.600 2.401u 0.650 3.400u 0.650 3.401u 0.700
+ 4.400u 0.700 4.401u 0.750 5.400u 0.750 5.401u 0.800 6.400u 0.800 6.401u 0.850
+ 7.400u 0.850 7.401u 0.900 8.400u 0.900 8.401u 0.950 9.400u 0.950 9.401u 1.000)
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
xbench vdda vccd vin_drive clk_drive en_drive trim0 trim1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 clk en kabru_fixture

.save v(vin_drive) v(tap0)
.tran 0.5n 10.4u

.control
run
set wr_singlescale
set wr_vecnames
wrdata tuning.dat v(vin_drive) v(tap0)
.endc
.end
