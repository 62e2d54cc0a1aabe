trip level of the RSSI and comparator at 200 MHz and 600 MHz
* =============================================================================
* trip.spice  RSSI trip amplitude against a slow ramp
* =============================================================================

.include fixture.inc

* ----------------------------------------------------------------- bench bias
* Until the bias cell is in place, each IB pin is sunk by a copy of the bench
* IREF, so the threshold still tracks the corner's rppd.
.subckt bench_isink IB VSS
Vref  ref  VSS  dc 0.6
Vsns  ref  rtop dc 0
XRref rtop VSS  VSS rppd w=1e-6 l=229.5e-6
Fout  IB   VSS  Vsns 1
.ends bench_isink

* ----------------------------------------------------------------- stimulus
* Differential peak-to-peak amplitude at the source, in volts. Both ramps
* climb 0.08 mVpp/ns, slow against the 20 ns envelope and the comparator.
.param t_start   = 100n
.param t_ramp1   = 1.2u
.param amp1_low  = 0.140
.param amp1_high = 0.236
.param t_gap     = 200n
.param t_ramp2   = 1.6u
.param amp2_low  = 0.180
.param amp2_high = 0.308
.param t_second  = {t_start + t_ramp1 + t_gap}
.param t_stop    = {t_second + t_ramp2}

Vdd    VDD  0    {vdd}
Bamp   amp  0    v = (time < t_start) ? 0 :
+                    (time < t_start + t_ramp1) ? amp1_low + (amp1_high - amp1_low)*(time - t_start)/t_ramp1 :
+                    (time < t_second) ? 0 :
+                    amp2_low + (amp2_high - amp2_low)*(time - t_second)/t_ramp2
Bsig   sig  0    v = (time < t_second) ? sin(6.283185307179586*200e6*time) : sin(6.283185307179586*600e6*time)
Vcm    cm   0    {vdd - 0.3}
Bp     srcp cm   v = 0.25*v(amp)*v(sig)
Bn     srcn cm   v = -0.25*v(amp)*v(sig)
Rp     srcp INP  400
Rn     srcn INN  400

* ----------------------------------------------------------------- device under test
Xdiv   INP  INN  0    bench_divider
Xrssi  VDD  0    INP  INN  ENV  ENVREF ib_rssi rssi
Xcmp   VDD  0    ENV  ENVREF CMP ib_cmp comparator
Xsr    ib_rssi 0 bench_isink
Xsc    ib_cmp  0 bench_isink

* synchroniser D pin and its wire
XCd    CMP  0    cparasitic c=5f

* ----------------------------------------------------------------- constants for the control section
Vhalf  half      0  {vdd/2}
Vt1    t_first   0  {t_start}
Vt2    t_end1    0  {t_start + t_ramp1}
Vt3    t_second  0  {t_second}
Vt4    t_end2    0  {t_stop}

.control
save v(INP) v(INN) v(CMP) v(ENV) v(ENVREF) v(half) v(t_first) v(t_end1) v(t_second) v(t_end2)
op
let t_stop = v(t_end2)
tran 80p $&t_stop 0 80p
let vin = v(INP) - v(INN)
let half = v(half)[0]
let from1 = v(t_first)[0]
let to1 = v(t_end1)[0]
let from2 = v(t_second)[0]
let to2 = v(t_end2)[0]

* rise of CMP on each ramp
* A failed search keeps -1, so no figure is printed.
let t_rise1 = -1
let t_rise2 = -1
meas tran t_rise1 when v(CMP)=$&half rise=1 from=$&from1 to=$&to1
meas tran t_rise2 when v(CMP)=$&half rise=1 from=$&from2 to=$&to2

* amplitude at the input pins over the last two periods before the rise
if t_rise1 > 0
  let start1 = t_rise1 - 10n
  meas tran vmax1 max vin from=$&start1 to=$&t_rise1
  meas tran vmin1 min vin from=$&start1 to=$&t_rise1
  let trip = 1000*(vmax1 - vmin1)
  echo "trip_mvpp = $&trip"
end
if t_rise2 > 0
  let start2 = t_rise2 - 3.34n
  meas tran vmax2 max vin from=$&start2 to=$&t_rise2
  meas tran vmin2 min vin from=$&start2 to=$&t_rise2
  let trip600 = 1000*(vmax2 - vmin2)
  echo "trip600_mvpp = $&trip600"
end
.endc

.end
