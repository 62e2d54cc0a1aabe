bias_start start-up of the constant-gm reference on a supply ramp
* =============================================================================
* bias_start.spice  bias start-up time on a 10 us supply ramp
* =============================================================================

.include fixture.inc

* -----------------------------------------------------------------------------
* supply and bias
* -----------------------------------------------------------------------------

Vdd    VDD    0      pwl(0 0 10u {vdd})
Xiref  IREF   0      bench_iref
Xbias  VDD 0 IREF ib_rssi ib_cmp ib_buf igm iout bias
Vrssi  VDD    ib_rssi 0
Vcmp   VDD    ib_cmp 0
Vbuf   VDD    ib_buf 0

* -----------------------------------------------------------------------------
* source and amplifier
* -----------------------------------------------------------------------------

Vcm    cm     0      0
Rsrcp  cm     inp    100
Rsrcn  cm     inn    100

Xamp   VDD 0 inp inn outp outn igm iout offp offn offp offn postamp

* -----------------------------------------------------------------------------
* loads
* -----------------------------------------------------------------------------

Xdiv   outp   outn   0 bench_divider
* RSSI input estimate, 30 fF a side
XCrp   outp   0      cap_cmim w=4.47e-6 l=4.47e-6
XCrn   outn   0      cap_cmim w=4.47e-6 l=4.47e-6

.control
* Old tables go first, so a run that stops early leaves none for the post.
shell rm -f bias_start.txt
set wr_singlescale
set wr_vecnames

* tails of the first gain cell (constant-gm) and of the output cell (IREF)
save VDD @n.xamp.xm2t.nsg13_lv_nmos[ids] @n.xamp.xm6t.nsg13_lv_nmos[ids]
tran 5n 25u 0 20n
wrdata bias_start.txt v(vdd) @n.xamp.xm2t.nsg13_lv_nmos[ids] @n.xamp.xm6t.nsg13_lv_nmos[ids]
.endc
.end
