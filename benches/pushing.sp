KABRU-PHASE ring frequency at a 0.8 V input at both ends of the supply range
.include $ROOT/spice/kabru_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/trim/codes.spice

* one core on each supply, kept in step with kabru.post
vdda_low vdda_low 0 1.62
vdda_high vdda_high 0 1.98
vin vin_drive 0 0.8
vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
xlow vdda_low vdda_low vin_drive clk_drive en_drive trim0 trim1
+ tap0_low tap1_low tap2_low tap3_low tap4_low tap5_low tap6_low clk_low en_low kabru_fixture
xhigh vdda_high vdda_high vin_drive clk_drive en_drive trim0 trim1
+ tap0_high tap1_high tap2_high tap3_high tap4_high tap5_high tap6_high clk_high en_high kabru_fixture

.save v(tap0_low) v(tap0_high)
.tran 0.2n 2.8u

.control
run
set wr_singlescale
set wr_vecnames
wrdata pushing.dat v(tap0_low) v(tap0_high)
.endc
.end
