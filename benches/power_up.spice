power_up detector path settling after a 10 us supply ramp
* =============================================================================
* power_up.spice  detector path ready after the supply ramp
* =============================================================================

.include fixture.inc

* KLU, for run time (design note 4.11)
.option klu

* ---------------------------------------------------------------- supply and bias
Vdd    VDD    0      pwl(0 0 10u {vdd})
Xiref  IREF   0      bench_iref
Xbias  VDD 0 IREF ib_rssi ib_cmp ib_buf igm iout bias
* buffer bias diode, as in the buffer
XMbuf  ib_buf ib_buf VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---------------------------------------------------------------- quiet source
Vcm    cm     0      0
Rsrcp  cm     inp    100
Rsrcn  cm     inn    100

* ---------------------------------------------------------------- detector path
Xamp   VDD 0 inp inn outp outn igm iout offp offn offp offn postamp
Xdiv   outp   outn   0 bench_divider
* output wiring as at the top level
XCwp   outp   0      cparasitic c=20f
XCwn   outn   0      cparasitic c=20f
Xrssi  VDD 0 outp outn env envref ib_rssi rssi
Xcmp   VDD 0 env envref cmp ib_cmp comparator
XCw1   env    0      cparasitic c=20f
XCw2   envref 0      cparasitic c=20f
XCw3   cmp    0      cparasitic c=20f

.control
* Old tables go first, so a run that stops early leaves none for the post.
shell rm -f power_up.txt
set wr_singlescale
set wr_vecnames
save VDD outp outn env envref cmp
tran 5n 20u 0 10n
wrdata power_up.txt v(vdd) v(outp) v(outn) v(env) v(envref) v(cmp)
.endc
.end
