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
* RSSI, comparator and buffer diode, kept out of the amplifier's current
Vsurs  VDD    vdd_rs 0
Xiref  IREF   0      bench_iref
Xbias  vdd_bi 0 IREF ib_rssi ib_cmp ib_buf igm iout bias
* buffer bias diode, the buffer itself is not in this bench
XMbuf  ib_buf ib_buf vdd_rs vdd_rs sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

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
* output wiring as at the top level
XCwp   outp   0      cparasitic c=20f
XCwn   outn   0      cparasitic c=20f
Xrssi  vdd_rs 0 outp outn env envref ib_rssi rssi
Xcmp   vdd_rs 0 env envref cmp ib_cmp comparator

* wire loads as at the top level
XCw1   env    0      cparasitic c=20f
XCw2   envref 0      cparasitic c=20f
XCw3   cmp    0      cparasitic c=20f

.control
* Old tables go first, so a run that stops early leaves none for the post.
shell rm -f postamp_ac_op.txt postamp_ac.txt
set wr_singlescale
set wr_vecnames

op
wrdata postamp_ac_op.txt i(vsupa) i(vsubi) i(vsurs)

ac dec 40 1e5 2e10
wrdata postamp_ac.txt v(outp) v(outn)
.endc
.end
