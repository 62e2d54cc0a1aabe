postamp_noise integrated noise at the post-amplifier output and the rectifier input
* =============================================================================
* postamp_noise.spice  output and rectifier-input noise from .noise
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

Vsrcp  srcp   cm     dc 0 ac 1
Vcm    cm     0      {vdd/2}
Rsrcp  srcp   inp    100
Rsrcn  cm     inn    100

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
shell rm -f postamp_noise_out.txt postamp_noise_rect.txt
set wr_singlescale
set wr_vecnames

* amplifier output
noise v(outp, outn) vsrcp dec 20 1e5 2e10
setplot noise1
wrdata postamp_noise_out.txt onoise_spectrum inoise_spectrum

* rectifier input, after the RSSI low-pass
* Each noise run adds a spectrum plot and a total plot, so this spectrum is noise3.
noise v(xrssi.lpfp, xrssi.lpfn) vsrcp dec 20 1e5 2e10
setplot noise3
wrdata postamp_noise_rect.txt onoise_spectrum inoise_spectrum
.endc
.end
