* host side of the modulator benches: reference, pin drivers, bit capture

* reference from the host, each through 100 ohm
.subckt host_reference refp refn vcm vss
vrefp refp_source vss {vcm + vref / 2}
rrefp refp_source refp 100
vrefn refn_source vss {vcm - vref / 2}
rrefn refn_source refn 100
vcommon vcm_source vss {vcm}
rcommon vcm_source vcm 100
.ends

* digital pin driven by a kit buffer from the host's own supply
.subckt host_driver in out vddio vss
xbuffer in vss vss vddio vddio out sky130_fd_sc_hd__buf_2
.ends

* differential input around vcm, each side through 1 kohm
.subckt host_input inp inn vss
vinp inp_source vss {vcm + vin_dc / 2}
rinp inp_source inp 1k
vinn inn_source vss {vcm - vin_dc / 2}
rinn inn_source inn 1k
.ends

* host flip-flop on bitout, clocked on clk fall
.subckt host_capture clkb bitout q vddio vss
xflop clkb bitout vss vss vddio vddio q sky130_fd_sc_hd__dfxtp_1
.ends

* clk, its complement for the capture flop, en, fast and test from ideal pulses through kit buffers
.subckt host_pins clk clkb en fast test vddio vss period=390.625n t_enable=200n fast_mode=1 test_mode=0
vclock clk_ideal vss pulse(0 {vdd} 0 2n 2n {period / 2 - 2n} {period})
vclockb clkb_ideal vss pulse({vdd} 0 0 2n 2n {period / 2 - 2n} {period})
venable en_ideal vss pulse(0 {vdd} {t_enable} 2n 2n 1 2)
vfast fast_ideal vss {fast_mode * vdd}
vtest test_ideal vss {test_mode * vdd}
xclk clk_ideal clk vddio vss host_driver
xclkb clkb_ideal clkb vddio vss host_driver
xen en_ideal en vddio vss host_driver
xfast fast_ideal fast vddio vss host_driver
xtest test_ideal test vddio vss host_driver
.ends
