bias_start start-up of the constant-gm reference from its zero state
* =============================================================================
* bias_start.spice  bias start-up on a ramp, a step and a release
* =============================================================================

.include fixture.inc

* KLU, for run time (design note 4.11)
.option klu

* Each case sets these before its run.
* rise     supply rise time, 0 for a supply at its end value from the start
* release  end of the hold on the core, 0 for no hold
.param rise = 10u
.param release = 0
.param vstart = {(rise > 0) ? 0 : vdd}
.param trise = {(rise > 0) ? rise : 1n}
.param hold_level = {(release > 0) ? vdd : 0}
.param hold_end = {(release > 0) ? release : 1n}

* -----------------------------------------------------------------------------
* supply and bias
* -----------------------------------------------------------------------------

Vdd    VDD    0      pwl(0 {vstart} {trise} {vdd})
Xiref  IREF   0      bench_iref
Xbias  VDD 0 IREF ib_rssi ib_cmp ib_buf igm iout bias
* buffer bias diode, the buffer itself is not in this bench
XMbuf  ib_buf ib_buf VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* -----------------------------------------------------------------------------
* zero-state hold
* -----------------------------------------------------------------------------

* Bench switches hold the core's NMOS gates at VSS and its PMOS gates at
* VDD, and M2's drain at VDD, and are released together on one 1 ns edge.
* With M2's drain high the equaliser holds the PMOS gates up, so only the
* start-up device can move the core. With it low the equaliser alone starts
* the core. The switches' leakage pulls towards the zero state.
Vhold  hold_src 0    pwl(0 {hold_level} {hold_end} {hold_level} {hold_end + 1n} 0)
Rhold  hold_src hold 1k
XIhp   hold_n hold   VDD    VDD  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIhn   hold_n hold   0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHn    xbias.core_a hold   0   0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHp    xbias.core_g hold_n VDD VDD  sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XHb    xbias.core_b hold_n VDD VDD  sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* -----------------------------------------------------------------------------
* source and amplifier
* -----------------------------------------------------------------------------

Vcm    cm     0      0
Rsrcp  cm     inp    100
Rsrcn  cm     inn    100

* The post-amplifier's supply and its constant-gm reference are read through
* these, because device names inside the extracted cell are not kept.
Vsupa  VDD    vdd_amp  0
Vsgm   igm    igm_amp  0
Vsout  iout   iout_amp 0

Xamp   vdd_amp 0 inp inn outp outn igm_amp iout_amp offp offn offp offn postamp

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
shell rm -f bias_start_ramp.txt bias_start_step.txt bias_start_release.txt
set wr_singlescale
set wr_vecnames

* 10 us supply ramp
save v(vdd) v(hold) i(vsupa) i(vsgm)
tran 5n 25u 0 20n
wrdata bias_start_ramp.txt v(vdd) v(hold) i(vsupa) i(vsgm)

* 100 ns supply step
alterparam rise = 100n
reset
save v(vdd) v(hold) i(vsupa) i(vsgm)
tran 5n 10u 0 20n
wrdata bias_start_step.txt v(vdd) v(hold) i(vsupa) i(vsgm)

* VDD up, core held in its zero state until 1 us
alterparam rise = 0
alterparam release = 1u
reset
save v(vdd) v(hold) i(vsupa) i(vsgm)
tran 5n 11u 0 20n
wrdata bias_start_release.txt v(vdd) v(hold) i(vsupa) i(vsgm)
.endc
.end
