postamp_noise integrated output noise of the post-amplifier
* =============================================================================
* postamp_noise.spice  post-amplifier output noise from .noise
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

Vsrcp  srcp   cm     dc 0 ac 1
Vcm    cm     0      {vdd/2}
Rsrcp  srcp   inp    100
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
shell rm -f postamp_noise_out.txt
set wr_singlescale
set wr_vecnames

* The figure is an estimate from .noise, taken at the amplifier output. The
* detector's own low-pass is not in this bench.
noise v(outp, outn) vsrcp dec 20 1e5 2e10
setplot noise1
wrdata postamp_noise_out.txt onoise_spectrum inoise_spectrum
.endc
.end
