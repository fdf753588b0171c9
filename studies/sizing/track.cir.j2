* comparator tracking, {{ corner.name }}
.include models.spice
.include {{ netlist }}
.temp {{ corner.temp }}

vdd vdd 0 {{ corner.vdd }}
vclk clk 0 0
vcm cm 0 {{ common_mode }}
vdiffp inp cm dc 0 pwl(0 0 {{ step_at }} 0 {{ step_at + 5e-12 }} {{ step / 2 }})
vdiffn inn cm dc 0 pwl(0 0 {{ step_at }} 0 {{ step_at + 5e-12 }} {{ -step / 2 }})
xdut vdd 0 clk inp inn outp outn comparator

.control
set num_threads=1

* headroom with the inputs at the low end of the range
alter vcm dc = {{ low_common_mode }}
op
echo "low_tail_ua = $&@m.xdut.xm7.msky130_fd_pr__nfet_01v8[id]"
echo "low_tail_v = $&v(xdut.tail)"
echo "low_sp_v = $&v(xdut.sp)"

* tracking operating point
alter vcm dc = {{ common_mode }}
op
echo "tail_ua = $&@m.xdut.xm7.msky130_fd_pr__nfet_01v8[id]"
echo "reference_ua = $&@m.xdut.xm8.msky130_fd_pr__nfet_01v8[id]"
echo "supply_ua = $&i(vdd)"
echo "tail_v = $&v(xdut.tail)"
echo "sp_v = $&v(xdut.sp)"
echo "bias_v = $&v(xdut.bias)"
echo "tail_vdsat = $&@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]"
echo "input_gm = $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]"
echo "input_id = $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]"
echo "input_vth = $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vth]"
echo "outp_v = $&v(outp)"
echo "load_v = $&v(xdut.dp)"

* metastable point of the latch, for equation (5)
alter vclk dc = {{ corner.vdd }}
op
echo "latch_gm = $&@m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm]"
echo "latch_gds = $&@m.xdut.xm3.msky130_fd_pr__nfet_01v8[gds]"
echo "latch_id = $&@m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]"
echo "latch_out_v = $&v(outp)"
echo "latch_cgg = $&@m.xdut.xm3.msky130_fd_pr__nfet_01v8[cgg]"
echo "latch_cdd = $&@m.xdut.xm3.msky130_fd_pr__nfet_01v8[cdd]"

* small step while tracking
alter vclk dc = 0
tran 0.5p {{ step_at + 1.5e-9 }}
linearize v(outp) v(outn)
wrdata track.txt v(outp)-v(outn)
.endc
.end
