KABRU-PHASE phase steps of the ring at a 0.8 V input
.include $ROOT/spice/kabru_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/trim/codes.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
.param phase_input = 0.8
vin vin_drive 0 {phase_input}
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
xbench vdda vccd vin_drive clk_drive en_drive trim0 trim1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 clk en kabru_fixture

.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
.tran 0.2n 2.4u 1.6u

.control
run
set wr_singlescale
set wr_vecnames
wrdata phase.dat v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
.endc
.end
