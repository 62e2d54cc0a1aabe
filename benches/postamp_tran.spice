postamp_tran limited output swing of the post-amplifier at 500 MHz
* =============================================================================
* postamp_tran.spice  post-amplifier swing for 2 mVpp at 500 MHz
* =============================================================================

.include fixture.inc

* KLU, for run time (design note 4.11)
.option klu

* -----------------------------------------------------------------------------
* supply and bias
* -----------------------------------------------------------------------------

Vdd    VDD    0      {vdd}
Xiref  IREF   0      bench_iref
Xbias  VDD 0 IREF ib_rssi ib_cmp ib_buf igm iout bias
* buffer bias diode, the buffer itself is not in this bench
XMbuf  ib_buf ib_buf VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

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
* output wiring as at the top level
XCwp   outp   0      cparasitic c=20f
XCwn   outn   0      cparasitic c=20f
Xrssi  VDD    0 outp outn env envref ib_rssi rssi
Xcmp   VDD    0 env envref cmp ib_cmp comparator

* wire loads as at the top level
XCw1   env    0      cparasitic c=20f
XCw2   envref 0      cparasitic c=20f
XCw3   cmp    0      cparasitic c=20f

.control
* Old tables go first, so a run that stops early leaves none for the post.
shell rm -f postamp_tran.txt
set wr_singlescale
set wr_vecnames

save outp outn inp inn
* The maximum step is bounded so that the 2 mV input at 500 MHz is resolved.
tran 2p 60n 0 10p
wrdata postamp_tran.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
