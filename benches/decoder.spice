* kabru_decoder_logic: the decoder RTL in ngspice through d_cosim. Taps, clock and
* enable are read at half supply, and the code comes back as four CMOS levels.

.subckt kabru_decoder_logic clk en tap0 tap1 tap2 tap3 tap4 tap5 tap6 code0 code1 code2 code3
aread [clk en tap6 tap5 tap4 tap3 tap2 tap1 tap0]
+ [dclk den dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* library pins are most significant first; the delay is an estimated flip-flop clock-to-output
adecoder [dclk den dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0] [dcode3 dcode2 dcode1 dcode0] decoder
.model decoder d_cosim simulation="$ROOT/build/cosim/kabru_decoder_cosim.so" delay=400p

adrive [dcode3 dcode2 dcode1 dcode0] [code3 code2 code1 code0] level
.model level dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends
