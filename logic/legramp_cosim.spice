.subckt legramp_cosim_scan clk rst_n start decision window
+ start_code7 start_code6 start_code5 start_code4 start_code3 start_code2 start_code1 start_code0
+ test_mode test_decision scan_clk scan_en scan_in
+ az smp cmp ramp_en test ramp_start done overrange
+ code7 code6 code5 code4 code3 code2 code1 code0
+ gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0 scan_out
+ vdd vss
+ params: supply=1.8

* The d_cosim model legramp_vvp is defined by the deck, because only the deck knows
* where the compiled controller lies ($ROOT/build/logic/legramp_cosim.vvp).

* INPUT BRIDGES
* One threshold, because between in_low and in_high the bridge passes x, and Icarus
* takes 0 to x and x to 1 as two rising clock edges.
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(decision vss) %vd(window vss)
+ %vd(start_code7 vss) %vd(start_code6 vss) %vd(start_code5 vss) %vd(start_code4 vss)
+ %vd(start_code3 vss) %vd(start_code2 vss) %vd(start_code1 vss) %vd(start_code0 vss)
+ %vd(test_mode vss) %vd(test_decision vss) %vd(scan_clk vss) %vd(scan_en vss) %vd(scan_in vss)]
+ [d_clk d_rst_n d_start d_decision d_window
+ d_start_code7 d_start_code6 d_start_code5 d_start_code4
+ d_start_code3 d_start_code2 d_start_code1 d_start_code0
+ d_test_mode d_test_decision d_scan_clk d_scan_en d_scan_in] legramp_adc
.model legramp_adc adc_bridge in_low={0.5*supply} in_high={0.5*supply} rise_delay=0.1n fall_delay=0.1n

* CONTROLLER
acontroller
+ [d_clk d_rst_n d_start d_decision d_window
+ d_start_code7 d_start_code6 d_start_code5 d_start_code4
+ d_start_code3 d_start_code2 d_start_code1 d_start_code0
+ d_test_mode d_test_decision d_scan_clk d_scan_en d_scan_in]
+ [d_az d_smp d_cmp d_ramp_en d_test d_ramp_start d_done d_overrange
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_gray7 d_gray6 d_gray5 d_gray4 d_gray3 d_gray2 d_gray1 d_gray0 d_scan_out] legramp_vvp

* OUTPUT BRIDGES
* The 0.2 ns bridge edge only feeds the kit buffers, which set the real phase edges.
aout [d_az d_smp d_cmp d_ramp_en d_test d_ramp_start d_done d_overrange
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_gray7 d_gray6 d_gray5 d_gray4 d_gray3 d_gray2 d_gray1 d_gray0 d_scan_out]
+ [%vd(az_in vss) %vd(smp_in vss) %vd(cmp_in vss) %vd(ramp_en_in vss) %vd(test_in vss)
+ %vd(ramp_start_in vss) %vd(done vss) %vd(overrange vss)
+ %vd(code7 vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(gray7 vss) %vd(gray6 vss) %vd(gray5 vss) %vd(gray4 vss)
+ %vd(gray3 vss) %vd(gray2 vss) %vd(gray1 vss) %vd(gray0 vss) %vd(scan_out vss)] legramp_dac
.model legramp_dac dac_bridge out_low=0 out_high={supply} out_undef={0.5*supply} t_rise=0.2n t_fall=0.2n

* PHASE DRIVERS
xbuf_az az_in vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xbuf_smp smp_in vss vss vdd vdd smp sky130_fd_sc_hd__buf_2
xbuf_cmp cmp_in vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xbuf_ramp_en ramp_en_in vss vss vdd vdd ramp_en sky130_fd_sc_hd__buf_2
xbuf_test test_in vss vss vdd vdd test sky130_fd_sc_hd__buf_2
xbuf_ramp_start ramp_start_in vss vss vdd vdd ramp_start sky130_fd_sc_hd__buf_2

.ends

* NORMAL-MODE WRAPPER
* The conversion benches' controller: decision test mode and the scan port held low, scan_out unread.
.subckt legramp_cosim clk rst_n start decision window
+ start_code7 start_code6 start_code5 start_code4 start_code3 start_code2 start_code1 start_code0
+ test_mode
+ az smp cmp ramp_en test ramp_start done overrange
+ code7 code6 code5 code4 code3 code2 code1 code0
+ gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0
+ vdd vss
+ params: supply=1.8
xcontroller clk rst_n start decision window
+ start_code7 start_code6 start_code5 start_code4 start_code3 start_code2 start_code1 start_code0
+ test_mode vss vss vss vss
+ az smp cmp ramp_en test ramp_start done overrange
+ code7 code6 code5 code4 code3 code2 code1 code0
+ gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0 scan_out
+ vdd vss legramp_cosim_scan supply={supply}
.ends
