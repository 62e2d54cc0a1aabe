sweep whole circuit acquiring the in-band code from reset
* =============================================================================
* sweep.spice  whole circuit acquiring the in-band code
* =============================================================================

.include fixture.inc
.include ../circuits/frontend.spice

* ---------------------------------------------------------------- supply and bench
Vdd   VDD   0 {vdd}
Xiref IREF  0 bench_iref
Xmix  IFP   IFN VCTRL VDD 0 bench_mixer kin=4
Xdiv  OUTP  OUTN 0 bench_divider
Xlf   VCTRL 0 bench_loop_filter

* 32 MHz clock and reset release at 50 ns, each from 50 ohm
Vclk  clk_src 0 pulse(0 {vdd} 15.625n 0.2n 0.2n 15.425n 31.25n)
Rclk  clk_src CLK 50
Vrst  rst_src 0 pwl(0 0 50n 0 50.2n {vdd})
Rrst  rst_src RST_N 50

Xdut  VDD 0 IFP IFN IREF CLK RST_N VCTRL OUTP OUTN CODE2 CODE1 CODE0 DONE MISS frontend

* KLU, because the default sparse solver's pivot order took each iteration
* 2.7 times as long at ss_cold as at tt on the same number of steps.
.option klu

.control
save v(vdd) i(vdd) v(done) v(miss) v(code2) v(code1) v(code0) v(vctrl) v(outp) v(outn) v(xdut.env) v(xdut.envref) v(xdut.cmp)
* The step is bounded to 100 ps. Against a 25 ps bound on the same netlist the
* envelope at code 5 (1.8 GHz IF) moved by 0.2 mV and the stop was unchanged,
* at a quarter of the CPU time.
tran 100p 1.4u 0 100p
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(vdd) i(vdd) v(done) v(miss) v(code2) v(code1) v(code0)
wrdata trace.txt v(vctrl) v(xdut.env) v(xdut.envref) v(xdut.cmp) v(outp) v(outn)
.endc
.end
