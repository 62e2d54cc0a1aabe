bias_loop loop gain of the drain-equaliser loop of the constant-gm core
* =============================================================================
* bias_loop.spice  equaliser loop gain by double injection, and a kick
* =============================================================================

* The command of this bench runs the deck with a copy of the bias cell,
* bias_probed, which has a Tian probe at the equaliser output: Vprobe in
* series between the equaliser (core_e) and the mirror gates (core_g), and
* Iprobe into core_g. The bias cell itself carries no probe.

.include fixture.inc

* -----------------------------------------------------------------------------
* supply and bias
* -----------------------------------------------------------------------------

Vdd    VDD    0      {vdd}
Xiref  IREF   0      bench_iref
Xbias  VDD 0 IREF ib_rssi ib_cmp ib_buf igm iout bias_probed
* buffer bias diode, the buffer itself is not in this bench
XMbuf  ib_buf ib_buf VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* -----------------------------------------------------------------------------
* amplifier and loads
* -----------------------------------------------------------------------------

Vcm    cm     0      {vdd/2}
Rsrcp  cm     inp    100
Rsrcn  cm     inn    100

Xamp   VDD 0 inp inn outp outn igm iout offp offn offp offn postamp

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
shell rm -f bias_loop_voltage.txt bias_loop_current.txt bias_loop_kick.txt
set wr_singlescale
set wr_vecnames

* voltage injection
alter @v.xbias.vprobe[acmag] = 1
alter @i.xbias.iprobe[acmag] = 0
ac dec 40 1 1e10
wrdata bias_loop_voltage.txt v(xbias.core_e) v(xbias.core_g) i(v.xbias.vprobe)

* current injection
alter @v.xbias.vprobe[acmag] = 0
alter @i.xbias.iprobe[acmag] = 1
ac dec 40 1 1e10
wrdata bias_loop_current.txt v(xbias.core_e) v(xbias.core_g) i(v.xbias.vprobe)

* kick, the probe current pulse of the copy
save xbias.core_g
tran 1n 6u 0 2n
wrdata bias_loop_kick.txt v(xbias.core_g)
.endc
.end
