trip level of the RSSI and comparator at 200 MHz and 600 MHz
* =============================================================================
* trip.spice  RSSI trip amplitude against a slow ramp
* =============================================================================

.include fixture.inc

* ----------------------------------------------------------------- stimulus
* Differential peak-to-peak amplitude at the source, in volts. Both ramps
* climb 0.08 mVpp/ns, slow against the 18 ns envelope and the comparator.
* Each ramp is a transient of its own from the operating point, so that the
* 200 MHz ramp can take a coarser step than the 600 MHz one.
* These steps and ramps, KLU and a reltol of 1e-3 gave both trips within
* 0.5 mVpp of one 3.1 us transient at 80 ps and reltol 1e-4, in half the CPU
* time. A 100 ps step moves the 600 MHz trip by 2 mVpp.
.param t_start   = 40n
.param t_ramp1   = 1.0u
.param amp1_low  = 0.144
.param amp1_high = 0.224
.param t_ramp2   = 1.325u
.param amp2_low  = 0.196
.param amp2_high = 0.302
.param step1     = 200p
.param step2     = 80p
.option klu

Vdd    VDD  0    {vdd}
Vsel   sel  0    dc 0
Bamp   amp  0    v = (time < t_start) ? 0 :
+                    (v(sel) < 0.5) ? amp1_low + (amp1_high - amp1_low)*(time - t_start)/t_ramp1 :
+                    amp2_low + (amp2_high - amp2_low)*(time - t_start)/t_ramp2
Bsig   sig  0    v = (v(sel) < 0.5) ? sin(6.283185307179586*200e6*time) : sin(6.283185307179586*600e6*time)
Vcm    cm   0    {vdd - 0.3}
Bp     srcp cm   v = 0.25*v(amp)*v(sig)
Bn     srcn cm   v = -0.25*v(amp)*v(sig)
Rp     srcp INP  400
Rn     srcn INN  400

* ----------------------------------------------------------------- bias
Xiref  IREF 0    bench_iref
Xbias  VDD  0    IREF ib_rssi ib_cmp ib_buf igm iout bias

* post-amplifier and buffer bias loads, as inside those cells
XMgm   igm    igm    0    0    sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMout  iout   iout   0    0    sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMbuf  ib_buf ib_buf VDD  VDD  sg13_lv_pmos w=5u l=1u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* ----------------------------------------------------------------- device under test
Xdiv   INP  INN  0    bench_divider
* output wiring as at the top level
XCwp   INP    0      cparasitic c=20f
XCwn   INN    0      cparasitic c=20f
Xrssi  VDD  0    INP  INN  ENV  ENVREF ib_rssi rssi
Xcmp   VDD  0    ENV  ENVREF CMP ib_cmp comparator

* synchroniser D pin and its wire
XCd    CMP  0    cparasitic c=5f

* ----------------------------------------------------------------- constants for the measurement
* These reach the measurement script through the operating-point table, so
* the comparator level, the ramp windows and the steps are stated only here.
Vhalf  half      0  {vdd/2}
Vt1    t_first   0  {t_start}
Vt2    t_end1    0  {t_start + t_ramp1}
Vt3    t_second  0  {t_start}
Vt4    t_end2    0  {t_start + t_ramp2}
Vs1    step1     0  {step1}
Vs2    step2     0  {step2}

.control
* Old tables go first, so a run that stops early leaves none for the post.
shell rm -f trip_marks.txt trip_tran.txt trip_tran600.txt
set wr_singlescale
set wr_vecnames

* comparator level, ramp windows and steps
option reltol=1e-3
save v(half) v(t_first) v(t_end1) v(t_second) v(t_end2) v(step1) v(step2)
op
wrdata trip_marks.txt v(half) v(t_first) v(t_end1) v(t_second) v(t_end2)
let stop1 = v(t_end1)
let stop2 = v(t_end2)
let step1 = v(step1)
let step2 = v(step2)

* 200 MHz ramp
* The operating-point saves are dropped first, so only three nodes are kept.
delete all
save v(INP) v(INN) v(CMP)
tran $&step1 $&stop1 0 $&step1
let vin = v(INP) - v(INN)
wrdata trip_tran.txt vin v(CMP)

* 600 MHz ramp
setplot op1
alter vsel dc = 1
tran $&step2 $&stop2 0 $&step2
let vin = v(INP) - v(INN)
wrdata trip_tran600.txt vin v(CMP)
echo "trip: tables written"
.endc

.end
