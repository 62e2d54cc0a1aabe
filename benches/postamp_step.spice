postamp_step small-signal step response of the post-amplifier
* =============================================================================
* postamp_step.spice  post-amplifier small-signal step response
* =============================================================================

.include fixture.inc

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

* 0.1 mV differential step at 2 ns, about 45 mV at the output, far below the
* limited swing so the response is the small-signal one
Vsrcp  srcp   cm     dc 0 pulse(0  50u 2n 10p 10p 1 2)
Vsrcn  srcn   cm     dc 0 pulse(0 -50u 2n 10p 10p 1 2)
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
shell rm -f postamp_step.txt
set wr_singlescale
set wr_vecnames

save outp outn inp inn
* The maximum step is bounded so that a ring at a few GHz is resolved.
tran 2p 8n 0 2p
wrdata postamp_step.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
