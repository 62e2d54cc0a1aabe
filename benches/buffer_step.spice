buffer_step one-LSB down steps of the ladder and buffer into 10 pF
* =============================================================================
* buffer_step.spice  1-LSB settling of the buffered ladder
* =============================================================================

.include fixture.inc

* ---------------------------------------------------------------- supply and bias
Vdd    VDD   0     {vdd}
Xiref  IREF  0     bench_iref
Xbias  VDD   0     IREF ib_rssi ib_cmp ib_buf igm iout bias

* ---------------------------------------------------------------- other bias loads
* PMOS diodes stand in for the RSSI and comparator, NMOS diodes for the
* post-amplifier's XMD and XMO, so every mirror drain sits where it does at
* the top level.
XMrssi ib_rssi ib_rssi VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMcmp  ib_cmp  ib_cmp  VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMgm   igm     igm     0   0   sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMout  iout    iout    0   0   sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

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
Xbuf   VDD   0     TAP VCTRL VCTRL ib_buf buffer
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
