* kabru_fixture: kabru_core with its source, drivers and sampler loads.
* vdda feeds the analog core alone, so that its current can be read apart from vccd.

.subckt kabru_fixture vdda vccd vin_drive clk_drive en_drive trim_code_0 trim_code_1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 clk en
rsource vin_drive vin 2k

* clock and enable drivers
rclock clk_drive clk_pad 50
renable en_drive en_pad 50
xclock clk_pad 0 0 vccd vccd clk sky130_fd_sc_hd__clkbuf_4
xenable en_pad 0 0 vccd vccd en sky130_fd_sc_hd__buf_2

xcore vdda 0 vin en trim_code_0 trim_code_1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 kabru_core

* sampler loads
xsample0 clk tap0 0 0 vccd vccd sample0 sky130_fd_sc_hd__dfxtp_1
xsample1 clk tap1 0 0 vccd vccd sample1 sky130_fd_sc_hd__dfxtp_1
xsample2 clk tap2 0 0 vccd vccd sample2 sky130_fd_sc_hd__dfxtp_1
xsample3 clk tap3 0 0 vccd vccd sample3 sky130_fd_sc_hd__dfxtp_1
xsample4 clk tap4 0 0 vccd vccd sample4 sky130_fd_sc_hd__dfxtp_1
xsample5 clk tap5 0 0 vccd vccd sample5 sky130_fd_sc_hd__dfxtp_1
xsample6 clk tap6 0 0 vccd vccd sample6 sky130_fd_sc_hd__dfxtp_1
.ends
