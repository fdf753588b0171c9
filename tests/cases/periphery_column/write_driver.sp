* Write driver bench body, after a header that sets the title, models, vdd, din and wen
vdd vdd 0 {vdd}
vss vss 0 0
vdin din_q 0 {din * vdd}
vwen wen 0 pwl(0 0 1n 0 1.05n {wen * vdd})
xdut bl bl_b wen din_q vdd vss regfile_write_driver
cbl bl 0 60f
cblb bl_b 0 60f
.ic v(bl)={vdd} v(bl_b)={vdd}
.tran 10p 3n uic
.meas tran bl_end find v(bl) at=3n
.meas tran bl_b_end find v(bl_b) at=3n
.end
