* =============================================================================
* rssi.spice  full-wave RSSI with replica threshold rectifier
* =============================================================================

.subckt rssi VDD VSS INP INN ENV ENVREF IB

* ----------------------------------------------------------------- bias mirrors
XMib    IB     IB     VDD  VDD  sg13_lv_pmos w=8u   l=2u    ng=1  as=2.72p  ad=2.72p ps=16.68u pd=16.68u ; gm/ID 8, long for the I_TH copy
XMnf    nbias  IB     VDD  VDD  sg13_lv_pmos w=8u   l=2u    ng=1  as=2.72p  ad=2.72p ps=16.68u pd=16.68u ; 10 uA, same as XMib
XMnd    nbias  nbias  VSS  VSS  sg13_lv_nmos w=8u   l=16u   ng=2  as=2.72p  ad=1.36p ps=17.36u pd=8.68u  ; two fingers of XMth
XMth    bot    nbias  VSS  VSS  sg13_lv_nmos w=4u   l=16u   ng=1  as=1.36p  ad=1.36p ps=8.68u  pd=8.68u  ; I_TH = IB/2, gm/ID 6 and 64 um2 to match

* ----------------------------------------------------------------- threshold string
* I_TH runs from the diode at top through both R_TH, so the replica sees
* 2 x I_TH x R_TH about mid. The diode is five rectifier devices, so each
* rectifier device rests near 2.1 uA with its gate at mid.
XMcd    top    top    VDD  VDD  sg13_lv_pmos w=210u l=1.05u ng=20 as=39.27p ad=35.7p ps=238.5u pd=216.8u ; 20 fingers of the rectifier device
XRthp   top    mid    VSS  rppd w=1u   l=18.05u                                                         ; R_TH 4.75 kohm, 183 mVpp trip at 200 MHz
XRthn   mid    bot    VSS  rppd w=1u   l=18.05u

* ----------------------------------------------------------------- input coupling
XCcp    INP    folp   cap_cmim w=22.4u l=22.4u                                                         ; 0.75 pF, eight times the follower gate
XCcn    INN    foln   cap_cmim w=22.4u l=22.4u
XRgp    folp   VSS    VSS  rppd w=0.5u l=385u                                                          ; 200 kohm, 1 MHz corner
XRgn    foln   VSS    VSS  rppd w=0.5u l=385u

* ----------------------------------------------------------------- input followers
* The gates rest at VSS and the bodies sit on the sources for a gain near
* one. The followers keep the rectifier gate load off the post-amplifier.
XMfp    VSS    folp   bufp bufp sg13_lv_pmos w=40u  l=0.13u ng=4  as=10.2p  ad=6.8p  ps=62.04u pd=41.36u ; gm/ID 14, fT 26 GHz
XMfn    VSS    foln   bufn bufn sg13_lv_pmos w=40u  l=0.13u ng=4  as=10.2p  ad=6.8p  ps=62.04u pd=41.36u
XMfsp   bufp   IB     VDD  VDD  sg13_lv_pmos w=120u l=2u    ng=15 as=24p    ad=24p   ps=134u   pd=134u   ; 150 uA, 15 fingers of the XMib finger
XMfsn   bufn   IB     VDD  VDD  sg13_lv_pmos w=120u l=2u    ng=15 as=24p    ad=24p   ps=134u   pd=134u

* ----------------------------------------------------------------- second coupling and low-pass
* First pole at the follower output, second at R2 into the rectifier gate.
* R2 sets the noise bandwidth at the rectifier input. It went from 1.5 to
* 0.65 kohm when the rectifier gate doubled for the trip spread, which keeps
* the 600 MHz trip and the rectifier-input noise where they were.
XCbp    bufp   lpfap  cap_cmim w=51.6u l=51.6u                                                         ; 4 pF against the 44 um2 rectifier gate
XCbn    bufn   lpfan  cap_cmim w=51.6u l=51.6u
XR2p    lpfap  lpfp   VSS  rppd w=2u   l=4.62u                                                         ; 0.626 kohm, holds the corner with the 21 fF wired on lpfp
XR2n    lpfan  lpfn   VSS  rppd w=2u   l=4.62u
XRbp    lpfp   mid    VSS  rppd w=0.5u l=192u                                                          ; 100 kohm, bias from mid
XRbn    lpfn   mid    VSS  rppd w=0.5u l=192u

* ----------------------------------------------------------------- signal rectifier
* Sources on VDD, so the summed drain current follows the mean of exp(vg)
* and rises with the signal whatever its phase.
XMsp    ENV    lpfp   VDD  VDD  sg13_lv_pmos w=42u  l=1.05u ng=4  as=10.71p ad=7.14p ps=65.04u pd=43.36u ; 44 um2 for the trip spread, gm/ID 26
XMsn    ENV    lpfn   VDD  VDD  sg13_lv_pmos w=42u  l=1.05u ng=4  as=10.71p ad=7.14p ps=65.04u pd=43.36u
XRls    ENV    VSS    VSS  rppd w=2u   l=462u                                                          ; 60 kohm, ENV near 0.28 V
XCls    ENV    VSS    cap_cmim w=9u    l=9u                                                            ; with drains and comparator, 18 ns

* ----------------------------------------------------------------- replica rectifier
* Four copies of the signal pair into four copies of its load. The replica
* sees only DC, so its extra gate area costs no bandwidth, and its share of
* the pair offset falls to a half.
XMrp1   ENVREF top    VDD  VDD  sg13_lv_pmos w=42u  l=1.05u ng=4  as=10.71p ad=7.14p ps=65.04u pd=43.36u ; one signal device each
XMrp2   ENVREF top    VDD  VDD  sg13_lv_pmos w=42u  l=1.05u ng=4  as=10.71p ad=7.14p ps=65.04u pd=43.36u
XMrp3   ENVREF top    VDD  VDD  sg13_lv_pmos w=42u  l=1.05u ng=4  as=10.71p ad=7.14p ps=65.04u pd=43.36u
XMrp4   ENVREF top    VDD  VDD  sg13_lv_pmos w=42u  l=1.05u ng=4  as=10.71p ad=7.14p ps=65.04u pd=43.36u
XMrn1   ENVREF bot    VDD  VDD  sg13_lv_pmos w=42u  l=1.05u ng=4  as=10.71p ad=7.14p ps=65.04u pd=43.36u
XMrn2   ENVREF bot    VDD  VDD  sg13_lv_pmos w=42u  l=1.05u ng=4  as=10.71p ad=7.14p ps=65.04u pd=43.36u
XMrn3   ENVREF bot    VDD  VDD  sg13_lv_pmos w=42u  l=1.05u ng=4  as=10.71p ad=7.14p ps=65.04u pd=43.36u
XMrn4   ENVREF bot    VDD  VDD  sg13_lv_pmos w=42u  l=1.05u ng=4  as=10.71p ad=7.14p ps=65.04u pd=43.36u
XRlr1   ENVREF VSS    VSS  rppd w=2u   l=462u                                                          ; one signal load each
XRlr2   ENVREF VSS    VSS  rppd w=2u   l=462u
XRlr3   ENVREF VSS    VSS  rppd w=2u   l=462u
XRlr4   ENVREF VSS    VSS  rppd w=2u   l=462u
XClr    ENVREF VSS    cap_cmim w=9u    l=9u                                                            ; as XCls, the filter sets no time constant here

.ends rssi
