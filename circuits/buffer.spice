* =============================================================================
* buffer.spice  unity-gain Miller buffer for the loop filter
* =============================================================================

.subckt buffer VDD VSS INP INN OUT IB

* ---------------------------------------------------------------- bias mirror
* gm/ID 8, diode for the 10 uA IB sink
XMPB  IB   IB   VDD  VDD  sg13_lv_pmos w=5u  l=1u ng=1  as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 30 uA tail, 0.2 V across it at ss_cold with the top tap
XMPT  TAIL IB   VDD  VDD  sg13_lv_pmos w=15u l=1u ng=3  as=3.6p ad=3.6p ps=21.44u pd=21.44u
* 100 uA second-stage source
XMP7  OUT  IB   VDD  VDD  sg13_lv_pmos w=50u l=1u ng=10 as=11p  ad=9.5p ps=64.4u  pd=53.8u

* ---------------------------------------------------------------- input pair
* Bodies go to TAIL so that the top tap stays clear of the upper input limit
* at ss_cold. The fingers are kept at 5 um because a single wide finger has
* a |Vth| about 0.1 V higher in the kit model.
* 40 um2 a device, gm/ID 16, Vsg 0.5 V at ss_cold
XMPP  N2   INP  TAIL TAIL sg13_lv_pmos w=40u l=1u ng=8  as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMPN  N1   INN  TAIL TAIL sg13_lv_pmos w=40u l=1u ng=8  as=9.1p ad=7.6p ps=53.64u pd=43.04u

* ---------------------------------------------------------------- mirror load
* 48 um2 a device, gm/ID 10, long for matching and output resistance
XMN3  N1   N1   VSS  VSS  sg13_lv_nmos w=12u l=4u ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMN4  N2   N1   VSS  VSS  sg13_lv_nmos w=12u l=4u ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u

* ---------------------------------------------------------------- second stage
* gm/ID 13. Its Vgs at 100 uA is within 30 mV of the load diode, which keeps
* the systematic offset under 1 mV, and the gain holds with OUT on the 108 mV
* bottom tap. A narrower device loses that gain at ss_hot.
XMN6  OUT  N2   VSS  VSS  sg13_lv_nmos w=36u l=1u ng=4  as=9.54p ad=6.84p ps=56.12u pd=37.52u

* ---------------------------------------------------------------- compensation
* 3.5 kohm nulling resistor, 2.8 pF Miller capacitor with its bottom plate on OUT
XRZ   N2   NZ   VSS  rppd     w=1u  l=13.35u
XCC   NZ   OUT  cap_cmim w=43.2u l=43.2u

* ---------------------------------------------------------------- wire loads
XCw1  N1   VSS  cparasitic c=5f
XCw2  N2   VSS  cparasitic c=5f
XCw3  TAIL VSS  cparasitic c=5f
XCw4  OUT  VSS  cparasitic c=10f

.ends buffer
