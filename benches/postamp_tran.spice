postamp_tran limited output swing of the post-amplifier at 500 MHz
* =============================================================================
* postamp_tran.spice  post-amplifier swing for 2 mVpp at 500 MHz
* =============================================================================

.include fixture.inc

* -----------------------------------------------------------------------------
* supply and bias
* -----------------------------------------------------------------------------

Vdd    VDD    0      {vdd}
Xiref  IREF   0      bench_iref
Xbias  VDD 0 IREF ib_rssi ib_cmp ib_buf igm iout bias
Vrssi  VDD    ib_rssi 0
Vcmp   VDD    ib_cmp 0
Vbuf   VDD    ib_buf 0

* -----------------------------------------------------------------------------
* source and amplifier
* -----------------------------------------------------------------------------

* 1 mV peak differential, 0.5 mV a side
Vsrcp  srcp   cm     dc 0 sin(0 0.5m 500e6 0 0 0)
Vsrcn  srcn   cm     dc 0 sin(0 0.5m 500e6 0 0 180)
Vcm    cm     0      {vdd/2}
Rsrcp  srcp   inp    100
Rsrcn  srcn   inn    100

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
shell rm -f postamp_tran.txt
set wr_singlescale
set wr_vecnames

save outp outn inp inn
* The maximum step is bounded so that the 2 mV input at 500 MHz is resolved.
tran 2p 60n 0 5p
wrdata postamp_tran.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
