buffer_step one-LSB down steps of the ladder and buffer into 10 pF
* =============================================================================
* buffer_step.spice  1-LSB settling of the buffered ladder
* =============================================================================

.include fixture.inc

* ---------------------------------------------------------------- supply and bias
Vdd    VDD   0     {vdd}
* bench sink for IB until the bias cell is in place, copied from bench_iref
Xiref  IREF  0     bench_iref
Vsense IREF  0     dc 0
Fib    IB    0     Vsense 1

* ---------------------------------------------------------------- code drive
* Code 7 at the start, then one step down every microsecond to code 0.
Vc2    C2    0     pulse({vdd} 0 4u 0.2n 0.2n {4u - 0.2n} 20u)
Vc1    C1    0     pulse({vdd} 0 2u 0.2n 0.2n {2u - 0.2n} 4u)
Vc0    C0    0     pulse({vdd} 0 1u 0.2n 0.2n {1u - 0.2n} 2u)
Xdrv2  D2    C2    VDD 0 sg13g2_buf_1
Xdrv1  D1    C1    VDD 0 sg13g2_buf_1
Xdrv0  D0    C0    VDD 0 sg13g2_buf_1

* ---------------------------------------------------------------- ladder, buffer, loop filter
Xdac   VDD   0     D2 D1 D0 TAP ladder_dac
Xbuf   VDD   0     TAP VCTRL VCTRL IB buffer
Xlf    VCTRL 0     bench_loop_filter

.control
* Old tables go first, so a run that stops early leaves none for the post.
shell rm -f buffer_step_tran.txt
set wr_singlescale
set wr_vecnames

save v(vctrl) v(d0) v(vdd)
tran 0.5n 8u 0 1n
wrdata buffer_step_tran.txt v(vctrl) v(d0) v(vdd)
.endc

.end
