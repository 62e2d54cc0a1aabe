* =============================================================================
* rssi.spice  full-wave RSSI with replica threshold rectifier
* =============================================================================

.subckt rssi VDD VSS INP INN ENV ENVREF IB

* ----------------------------------------------------------------- bias mirrors
XMib    IB     IB     VDD  VDD  sg13_lv_pmos w=8u   l=2u    ng=1  as=2.72p  ad=2.72p ps=16.68u pd=16.68u ; gm/ID 8, long for the I_TH copy
XMnf    nbias  IB     VDD  VDD  sg13_lv_pmos w=8u   l=2u    ng=1  as=2.72p  ad=2.72p ps=16.68u pd=16.68u ; 10 uA, same as XMib
XMnd    nbias  nbias  VSS  VSS  sg13_lv_nmos w=8u   l=8u    ng=2  as=2.72p  ad=1.36p ps=17.36u pd=8.68u  ; two fingers of XMth
XMth    bot    nbias  VSS  VSS  sg13_lv_nmos w=4u   l=8u    ng=1  as=1.36p  ad=1.36p ps=8.68u  pd=8.68u  ; I_TH = IB/2, 32 um2 for the copy

* ----------------------------------------------------------------- threshold string
* I_TH runs from the diode at top through both R_TH, so the replica sees
* 2 x I_TH x R_TH about mid. The diode is five rectifier devices, so each
* rectifier device rests near 2.3 uA with its gate at mid.
XMcd    top    top    VDD  VDD  sg13_lv_pmos w=150u l=0.75u ng=20 as=28.05p ad=25.5p ps=172.5u pd=156.8u ; 20 fingers of the rectifier device
XRthp   top    mid    VSS  rppd w=1u   l=18.05u                                                         ; R_TH 4.75 kohm, 188 mVpp trip at 200 MHz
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
XMfsp   bufp   IB     VDD  VDD  sg13_lv_pmos w=120u l=2u    ng=12 as=23.8p  ad=20.4p ps=144.8u pd=124.1u ; 150 uA, 15 x IB
XMfsn   bufn   IB     VDD  VDD  sg13_lv_pmos w=120u l=2u    ng=12 as=23.8p  ad=20.4p ps=144.8u pd=124.1u

* ----------------------------------------------------------------- second coupling and low-pass
* First pole at the follower output, second at R2 into the rectifier gate.
* R2 sets the noise bandwidth at the rectifier input. At 1.5 kohm a 600 MHz IF
* still trips under 300 mVpp, and the loss at 200 MHz is taken up in R_TH.
XCbp    bufp   lpfap  cap_cmim w=44.7u l=44.7u                                                         ; 3 pF, gate divider loss under 6%
XCbn    bufn   lpfan  cap_cmim w=44.7u l=44.7u
XR2p    lpfap  lpfp   VSS  rppd w=2u   l=11.4u                                                         ; 1.5 kohm
XR2n    lpfan  lpfn   VSS  rppd w=2u   l=11.4u
XRbp    lpfp   mid    VSS  rppd w=0.5u l=192u                                                          ; 100 kohm, bias from mid
XRbn    lpfn   mid    VSS  rppd w=0.5u l=192u

* ----------------------------------------------------------------- signal rectifier
* Sources on VDD, so the summed drain current follows the mean of exp(vg)
* and rises with the signal whatever its phase.
XMsp    ENV    lpfp   VDD  VDD  sg13_lv_pmos w=30u  l=0.75u ng=4  as=7.65p  ad=5.1p  ps=47.04u pd=31.36u ; 22.5 um2, gm/ID 26
XMsn    ENV    lpfn   VDD  VDD  sg13_lv_pmos w=30u  l=0.75u ng=4  as=7.65p  ad=5.1p  ps=47.04u pd=31.36u
XRls    ENV    VSS    VSS  rppd w=2u   l=462u                                                          ; 60 kohm, ENV near 0.28 V
XCls    ENV    VSS    cap_cmim w=11u   l=11u                                                           ; with drains and comparator, 19 ns

* ----------------------------------------------------------------- replica rectifier
XMrp    ENVREF top    VDD  VDD  sg13_lv_pmos w=30u  l=0.75u ng=4  as=7.65p  ad=5.1p  ps=47.04u pd=31.36u
XMrn    ENVREF bot    VDD  VDD  sg13_lv_pmos w=30u  l=0.75u ng=4  as=7.65p  ad=5.1p  ps=47.04u pd=31.36u
XRlr    ENVREF VSS    VSS  rppd w=2u   l=462u
XClr    ENVREF VSS    cap_cmim w=11u   l=11u

* ----------------------------------------------------------------- wire loads
XCw1    lpfp   VSS    cparasitic c=5f
XCw2    lpfn   VSS    cparasitic c=5f
XCw3    bufp   VSS    cparasitic c=5f
XCw4    bufn   VSS    cparasitic c=5f
XCw5    top    VSS    cparasitic c=5f
XCw6    bot    VSS    cparasitic c=5f

.ends rssi
