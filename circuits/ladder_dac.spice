* =============================================================================
* ladder_dac.spice  3-bit resistor ladder DAC for the sweep
* =============================================================================

.subckt ladder_dac VDD VSS D2 D1 D0 VOUT

* About 60 kohm from VDD to VSS, 20 uA at 1.2 V. Each step is one 8 um piece.
* The 0.8-step and 1.2-step pieces at the ends are sized with their contacts
* included. Each end then has one contact pair a step, so the taps hold their
* ratio within 0.1 mV at every corner.

* ---------------------------------------------------------------- string
* bottom, 2.8 steps
XRB1   VSS   BOT1  VSS rppd w=1u l=8u
XRB2   BOT1  BOT2  VSS rppd w=1u l=8u
XRB3   BOT2  TAP0  VSS rppd w=1u l=6.345u

* taps, one step each
XRS1   TAP0  TAP1  VSS rppd w=1u l=8u
XRS2   TAP1  TAP2  VSS rppd w=1u l=8u
XRS3   TAP2  TAP3  VSS rppd w=1u l=8u
XRS4   TAP3  TAP4  VSS rppd w=1u l=8u
XRS5   TAP4  TAP5  VSS rppd w=1u l=8u
XRS6   TAP5  TAP6  VSS rppd w=1u l=8u
XRS7   TAP6  TAP7  VSS rppd w=1u l=8u

* top, 18.2 steps
XRT1   TAP7  TOP1  VSS rppd w=1u l=8u
XRT2   TOP1  TOP2  VSS rppd w=1u l=8u
XRT3   TOP2  TOP3  VSS rppd w=1u l=8u
XRT4   TOP3  TOP4  VSS rppd w=1u l=8u
XRT5   TOP4  TOP5  VSS rppd w=1u l=8u
XRT6   TOP5  TOP6  VSS rppd w=1u l=8u
XRT7   TOP6  TOP7  VSS rppd w=1u l=8u
XRT8   TOP7  TOP8  VSS rppd w=1u l=8u
XRT9   TOP8  TOP9  VSS rppd w=1u l=8u
XRT10  TOP9  TOP10 VSS rppd w=1u l=8u
XRT11  TOP10 TOP11 VSS rppd w=1u l=8u
XRT12  TOP11 TOP12 VSS rppd w=1u l=8u
XRT13  TOP12 TOP13 VSS rppd w=1u l=8u
XRT14  TOP13 TOP14 VSS rppd w=1u l=8u
XRT15  TOP14 TOP15 VSS rppd w=1u l=8u
XRT16  TOP15 TOP16 VSS rppd w=1u l=8u
XRT17  TOP16 TOP17 VSS rppd w=1u l=8u
XRT18  TOP17 VDD   VSS rppd w=1u l=9.655u

* ---------------------------------------------------------------- switch tree
* NMOS pass gates see at most 0.46 V on the taps, so a 1 V gate drive leaves
* them well on at every corner. At 4 um the three in series add under 4.5 kohm
* to the tap resistance.
XMA0   A0    D0B  TAP0  VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA1   A0    D0   TAP1  VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA2   A1    D0B  TAP2  VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA3   A1    D0   TAP3  VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA4   A2    D0B  TAP4  VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA5   A2    D0   TAP5  VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA6   A3    D0B  TAP6  VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA7   A3    D0   TAP7  VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XMB0   B0    D1B  A0    VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1   B0    D1   A1    VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2   B1    D1B  A2    VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3   B1    D1   A3    VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XMC0   VOUT  D2B  B0    VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC1   VOUT  D2   B1    VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------- code complements
* small inverters, loaded only by switch gates
XMI2N  D2B   D2   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P  D2B   D2   VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N  D1B   D1   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P  D1B   D1   VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI0N  D0B   D0   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI0P  D0B   D0   VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- wire loads
XCw1   VOUT  VSS  cparasitic c=5f
XCw2   A0    VSS  cparasitic c=2f
XCw3   A1    VSS  cparasitic c=2f
XCw4   A2    VSS  cparasitic c=2f
XCw5   A3    VSS  cparasitic c=2f
XCw6   B0    VSS  cparasitic c=2f
XCw7   B1    VSS  cparasitic c=2f

.ends ladder_dac
