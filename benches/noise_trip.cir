* =============================================================================
* noise_trip.cir  detector with seeded input noise, circuit
* =============================================================================

.include fixture.inc

* ----------------------------------------------------------------- stimulus
* One transient holds a noiseless ramp from the operating point, then at
* least 2 us of noise with no signal, then the same ramp with noise.
* The noise is a unit trrandom held for t_hold, scaled by Vsigma, which the
* transient deck sets from the input-referred density at 100 MHz, so that
* sigma = e_n / sqrt(2 t_hold) for a one-sided density e_n. The step stays at
* t_hold/2 or less, or the held values alias.
* The source starts at t_noise, because each held value is a breakpoint and
* the steps from there on average 50 ps.
* The ramp is a differential peak-to-peak amplitude at the source, in volts.
.param t_hold    = 250p
.param t_step    = 125p
.param t_lead    = 60n
.param t_ramp    = 0.5u
.param t_gap     = 100n
.param t_idle    = 2.0u
.param amp_low   = 0.25m
.param amp_high  = 0.65m
.param t_noise   = {t_lead + t_ramp + t_gap}
.param t_second  = {t_noise + t_idle}

Vdd    VDD    0      {vdd}
Vunit  unit   0      dc 0 trrandom(2 {t_hold} {t_noise} 1 0)
Vsigma sigma  0      dc 0
Bamp   amp    0      v = (time < t_lead) ? 0 :
+                        (time < t_lead + t_ramp) ? amp_low + (amp_high - amp_low)*(time - t_lead)/t_ramp :
+                        (time < t_second) ? 0 :
+                        amp_low + (amp_high - amp_low)*(time - t_second)/t_ramp
Bsig   sig    0      v = (time < t_second) ? sin(6.283185307179586*200e6*(time - t_lead)) :
+                                            sin(6.283185307179586*200e6*(time - t_second))
Vcm    cm     0      {vdd/2}
Bp     srcp   cm     v = 0.25*v(amp)*v(sig) + 0.5*v(sigma)*v(unit)
Bn     srcn   cm     v = -0.25*v(amp)*v(sig) - 0.5*v(sigma)*v(unit)
Vin    srcp   srcpa  dc 0 ac 1
Rp     srcpa  inp    100
Rn     srcn   inn    100

* ----------------------------------------------------------------- bias
Xiref  IREF   0      bench_iref
Xbias  VDD    0      IREF ib_rssi ib_cmp ib_buf igm iout bias
* buffer bias diode, the buffer itself is not in this bench
XMbuf  ib_buf ib_buf VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ----------------------------------------------------------------- device under test
Xamp   VDD    0      inp inn outp outn igm iout offp offn offp offn postamp
Xdiv   outp   outn   0 bench_divider
* output wiring as at the top level
XCwp   outp   0      cparasitic c=20f
XCwn   outn   0      cparasitic c=20f
Xrssi  VDD    0      outp outn env envref ib_rssi rssi
Xcmp   VDD    0      env envref cmp ib_cmp comparator

* wire loads as at the top level
XCw1   env    0      cparasitic c=20f
XCw2   envref 0      cparasitic c=20f
XCw3   cmp    0      cparasitic c=20f

* ----------------------------------------------------------------- constants for the measurement
* These reach the control block and the measurement through the operating
* point, so the hold time, the step and the windows are stated only here.
Vhalf  half     0    {vdd/2}
Vhold  hold     0    {t_hold}
Vstep  step     0    {t_step}
Vt1    t_lead   0    {t_lead}
Vt2    t_ramp   0    {t_ramp}
Vt3    t_noise  0    {t_noise}
Vt4    t_second 0    {t_second}
