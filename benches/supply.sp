KABRU-PHASE analog supply current at a 0.8 V input
.include $ROOT/spice/kabru_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/trim/codes.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vin vin_drive 0 0.8
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
xbench vdda vccd vin_drive clk_drive en_drive trim0 trim1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 clk en kabru_fixture

.save i(vdda)
.tran 0.2n 3u

.control
run
meas tran supply_avg avg i(vdda) from=1.6u to=3u
let current_ua = -1e6*supply_avg
echo "current_ua = $&current_ua"
.endc
.end
