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
* buffer bias diode, the buffer itself is not in this bench
XMbuf  ib_buf ib_buf VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* -----------------------------------------------------------------------------
* source and amplifier
* -----------------------------------------------------------------------------

Vcm    cm     0      0
Rsrcp  cm     inp    100
Rsrcn  cm     inn    100

* The reference currents into the post-amplifier are read through these,
* because device names inside the extracted cell are not kept.
Vsgm   igm    igm_amp  0
Vsout  iout   iout_amp 0

Xamp   VDD 0 inp inn outp outn igm_amp iout_amp offp offn offp offn postamp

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
shell rm -f bias_start.txt
set wr_singlescale
set wr_vecnames

* constant-gm and IREF references of the post-amplifier tails
save VDD i(vsgm) i(vsout)
tran 5n 25u 0 20n
wrdata bias_start.txt v(vdd) i(vsgm) i(vsout)
.endc
.end
