KABRU-PHASE decoder through d_cosim with an emulated ring

* ring at 5.25 steps a clock, so the code alternates 5 and 6
.param tclk = 20n
.param tstep = {tclk / 5.25}
.param tstart = 100n
.param tedge = 100p

vclk clk 0 pulse(0 {vdd} 10n {tedge} {tedge} {tclk/2 - tedge} {tclk})
ven en 0 pwl(0 0 {tstart} 0 {tstart + tedge} {vdd})

* y_i is high from step i + 1 to i + 7, odd taps inverted
vtap0 tap0 0 pulse(0 {vdd} {tstart + 1*tstep} {tedge} {tedge} {7*tstep - tedge} {14*tstep})
vtap1 tap1 0 pulse({vdd} 0 {tstart + 2*tstep} {tedge} {tedge} {7*tstep - tedge} {14*tstep})
vtap2 tap2 0 pulse(0 {vdd} {tstart + 3*tstep} {tedge} {tedge} {7*tstep - tedge} {14*tstep})
vtap3 tap3 0 pulse({vdd} 0 {tstart + 4*tstep} {tedge} {tedge} {7*tstep - tedge} {14*tstep})
vtap4 tap4 0 pulse(0 {vdd} {tstart + 5*tstep} {tedge} {tedge} {7*tstep - tedge} {14*tstep})
vtap5 tap5 0 pulse({vdd} 0 {tstart + 6*tstep} {tedge} {tedge} {7*tstep - tedge} {14*tstep})
vtap6 tap6 0 pulse(0 {vdd} {tstart + 7*tstep} {tedge} {tedge} {7*tstep - tedge} {14*tstep})

* bridges and decoder
aclk [clk en tap6 tap5 tap4 tap3 tap2 tap1 tap0]
+ [dclk den dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* library pins are MSB first (clk, en, taps[6:0] in, code[3:0] out)
* delay is a kit flip-flop clock-to-output, estimated
adecoder [dclk den dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0] [dcode3 dcode2 dcode1 dcode0] decoder
.model decoder d_cosim simulation="$ROOT/build/cosim/kabru_decoder_cosim.so" delay=400p

aout [dcode3 dcode2 dcode1 dcode0] [code3 code2 code1 code0] level
.model level dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* code value for measurement only
bcode code 0 v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}

.tran 50p 1520n

* 64 clocks from mid-cycle, after the first valid code
.meas tran code_mean avg v(code) from=220n to=1500n
.meas tran code_min min v(code) from=220n to=1500n
.meas tran code_max max v(code) from=220n to=1500n

.end
