* regfile_decoder logic
* The address steps through 0 to 7, one word every 2 ns, changing in the middle of the
* low phase of clk. clk is high from 0.5 to 1.5 ns of each word.
Xdut a0 a1 a2 clk wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 vdd vss regfile_decoder
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Va0 a0 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Va1 a1 0 PULSE(0 {vdd} 4n 50p 50p 3.95n 8n)
Va2 a2 0 PULSE(0 {vdd} 8n 50p 50p 7.95n 16n)
* Each wordline carries about the load of the tile's row
C0 wl_0 0 15f
C1 wl_1 0 15f
C2 wl_2 0 15f
C3 wl_3 0 15f
C4 wl_4 0 15f
C5 wl_5 0 15f
C6 wl_6 0 15f
C7 wl_7 0 15f
.control
tran 10p 16n
linearize
set wr_singlescale
set wr_vecnames
wrdata decoder_logic.txt v(clk) v(wl_0) v(wl_1) v(wl_2) v(wl_3) v(wl_4) v(wl_5) v(wl_6) v(wl_7)
.endc
.end
