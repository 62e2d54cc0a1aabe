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
Vrssi  VDD    ib_rssi 0
Vcmp   VDD    ib_cmp 0
Vbuf   VDD    ib_buf 0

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
* RSSI input estimate, 30 fF a side
XCrp   outp   0      cap_cmim w=4.47e-6 l=4.47e-6
XCrn   outn   0      cap_cmim w=4.47e-6 l=4.47e-6

.control
* Old tables go first, so a run that stops early leaves none for the post.
shell rm -f postamp_loop.txt
set wr_singlescale
set wr_vecnames

ac dec 40 1 1e10
wrdata postamp_loop.txt v(offp) v(offn) v(fbp) v(fbn)
.endc
.end
