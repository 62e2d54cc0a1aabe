* =============================================================================
* comparator.spice  continuous comparator with hysteresis
* =============================================================================

.subckt comparator VDD VSS INP INN OUT IB

* ----------------------------------------------------------------- bias
XMib   IB     IB     VDD  VDD  sg13_lv_pmos w=4u   l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; 10 uA diode
XMtail tail   IB     VDD  VDD  sg13_lv_pmos w=32u  l=2u    ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 80 uA tail, eight fingers of the diode's

* ----------------------------------------------------------------- input pair
* Bodies sit on the tail for headroom at the 0.3 V input common mode.
XMinp  left   INP    tail tail sg13_lv_pmos w=56u  l=0.36u ng=8 as=11.9p ad=9.52p ps=73.4u  pd=58.72u ; 20 um2, gm/ID 17
XMinn  right  INN    tail tail sg13_lv_pmos w=56u  l=0.36u ng=8 as=11.9p ad=9.52p ps=73.4u  pd=58.72u

* ----------------------------------------------------------------- hysteresis load
* The cross-coupled pair is 1.175 times the diodes, which gives about 10 mV of
* hysteresis at the input. The switching points move steeply with this ratio.
XMdl   left   left   VSS  VSS  sg13_lv_nmos w=16u  l=1u    ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; gm/ID 13, 16 um2, sets most of the offset
XMdr   right  right  VSS  VSS  sg13_lv_nmos w=16u  l=1u    ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMxl   left   right  VSS  VSS  sg13_lv_nmos w=18.8u l=1u   ng=2 as=6.39p ad=3.57p ps=38.96u pd=19.56u
XMxr   right  left   VSS  VSS  sg13_lv_nmos w=18.8u l=1u   ng=2 as=6.39p ad=3.57p ps=38.96u pd=19.56u

* ----------------------------------------------------------------- second stage
* With the first stage settled one branch is off, so this stage draws
* current on one side only.
* The devices are kept small, because their gates load left and right,
* where most of the delay is set. Their offset is divided by the gain of the
* latched first stage.
XMsl   mirror left   VSS  VSS  sg13_lv_nmos w=3u   l=0.5u  ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u  ; a fifth of the diode current
XMsr   stage2 right  VSS  VSS  sg13_lv_nmos w=3u   l=0.5u  ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMpm   mirror mirror VDD  VDD  sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMps   stage2 mirror VDD  VDD  sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u

* ----------------------------------------------------------------- output inverter
XMon   OUT    stage2 VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMop   OUT    stage2 VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends comparator
