KABRU-PHASE whole quantizer tracking a 100 kHz sine for 256 clocks
.include $ROOT/spice/kabru_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/decoder.spice
.include $ROOT/trim/codes.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
* starts at the trough, so the 256 clocks sweep the whole input range once
vin vin_drive 0 sin(0.8 0.18 100k 1.6u 0 -90)
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
xbench vdda vccd vin_drive clk_drive en_drive trim0 trim1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 clk en kabru_fixture
xlogic clk en tap0 tap1 tap2 tap3 tap4 tap5 tap6 code0 code1 code2 code3 kabru_decoder_logic

.save v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
+ v(code0) v(code1) v(code2) v(code3)
.tran 0.2n 6.8u

.control
run
set wr_singlescale
set wr_vecnames
wrdata tracking.dat v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(code0) v(code1) v(code2) v(code3)
.endc
.end
