postamp_loop phase margin of the post-amplifier offset loop
* =============================================================================
* postamp_loop.spice  offset-loop gain and phase margin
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

Vcm    cm     0      {vdd/2}
Rsrcp  cm     inp    100
Rsrcn  cm     inn    100

Xamp   VDD 0 inp inn outp outn igm iout offp offn fbp fbn postamp

* -----------------------------------------------------------------------------
* loop break
* -----------------------------------------------------------------------------

* The inductors close the loop at DC only, and the capacitors drive the
* cancelling pair's gates with the test signal above a few microhertz.
Lbrkp  offp   fbp    1e9
Lbrkn  offn   fbn    1e9
Cinjp  injp   fbp    1
Cinjn  injn   fbn    1
Vinjp  injp   0      dc 0 ac 0.5
Vinjn  injn   0      dc 0 ac 0.5 180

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
shell rm -f postamp_loop.txt
set wr_singlescale
set wr_vecnames

ac dec 40 1 1e10
wrdata postamp_loop.txt v(offp) v(offn) v(fbp) v(fbn)
.endc
.end
