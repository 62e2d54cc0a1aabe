postamp_ac small-signal gain and bandwidth of the post-amplifier
* =============================================================================
* postamp_ac.spice  post-amplifier gain and -3 dB bandwidth
* =============================================================================

.include fixture.inc

* -----------------------------------------------------------------------------
* supply and bias
* -----------------------------------------------------------------------------

Vdd    VDD    0      {vdd}
Vsupa  VDD    vdd_pa 0
Vsubi  VDD    vdd_bi 0
Xiref  IREF   0      bench_iref
Xbias  vdd_bi 0 IREF ib_rssi ib_cmp ib_buf igm iout bias
Vrssi  VDD    ib_rssi 0
Vcmp   VDD    ib_cmp 0
Vbuf   VDD    ib_buf 0

* -----------------------------------------------------------------------------
* source and amplifier
* -----------------------------------------------------------------------------

Vsrcp  srcp   cm     dc 0 ac 0.5
Vsrcn  srcn   cm     dc 0 ac 0.5 180
Vcm    cm     0      {vdd/2}
Rsrcp  srcp   inp    100
Rsrcn  srcn   inn    100

Xamp   vdd_pa 0 inp inn outp outn igm iout offp offn offp offn postamp

* -----------------------------------------------------------------------------
* loads
* -----------------------------------------------------------------------------

Xdiv   outp   outn   0 bench_divider
* RSSI input estimate, 30 fF a side
XCrp   outp   0      cap_cmim w=4.47e-6 l=4.47e-6
XCrn   outn   0      cap_cmim w=4.47e-6 l=4.47e-6

.control
* Old tables go first, so a run that stops early leaves none for the post.
shell rm -f postamp_ac_op.txt postamp_ac.txt
set wr_singlescale
set wr_vecnames

op
wrdata postamp_ac_op.txt i(vsupa) i(vsubi)

ac dec 40 1e5 2e10
wrdata postamp_ac.txt v(outp) v(outn)
.endc
.end
