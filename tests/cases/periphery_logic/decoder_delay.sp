* regfile_decoder delay
* The address is held at 5 and clk rises at 1 ns and falls at 3 ns. Every wordline carries
* the gates of a tile row, half of them with the storage node low, and 2 fF of met1.
.subckt row_load wl vdd
XA1 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8
XA2 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8
Cw wl 0 2f
.ends
Xdut a0 a1 a2 clk wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 vdd vss regfile_decoder
Vdd vdd 0 {vdd}
Vss vss 0 0
Va0 a0 0 {vdd}
Va1 a1 0 0
Va2 a2 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 10n)
XL0 wl_0 vdd row_load
XL1 wl_1 vdd row_load
XL2 wl_2 vdd row_load
XL3 wl_3 vdd row_load
XL4 wl_4 vdd row_load
XL5 wl_5 vdd row_load
XL6 wl_6 vdd row_load
XL7 wl_7 vdd row_load
.tran 5p 4.5n
.meas tran clk_to_wl_rise TRIG v(clk) VAL={vdd/2} RISE=1 TARG v(wl_5) VAL={vdd/2} RISE=1
.meas tran clk_to_wl_fall TRIG v(clk) VAL={vdd/2} FALL=1 TARG v(wl_5) VAL={vdd/2} FALL=1
.meas tran wl_rise_time TRIG v(wl_5) VAL={0.1*vdd} RISE=1 TARG v(wl_5) VAL={0.9*vdd} RISE=1
.meas tran other_wl_max MAX v(wl_4)
.end
