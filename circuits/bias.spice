* =============================================================================
* bias.spice  constant-gm reference and current mirrors
* =============================================================================

* IGM and IOUT source current into NMOS diodes of the post-amplifier, while
* IB_RSSI, IB_CMP and IB_BUF sink current out of their consumers.
.subckt bias VDD VSS IREF IB_RSSI IB_CMP IB_BUF IGM IOUT

* -----------------------------------------------------------------------------
* constant-gm core
* -----------------------------------------------------------------------------

* M2 is four times M1, so gm(M1) x RS is fixed near 1.1. RS is the same rppd
* as the post-amplifier loads, which holds each cell's gm x RL.
* M1 and M2 are weakly inverted (gm/ID 26 at L 0.5, 11.4 uA at tt). This size
* gave the flattest post-amplifier gain over the four corners, within 0.5 dB.
XM1    core_a core_a VSS    VSS  sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XM2    core_b core_a core_s VSS  sg13_lv_nmos w=128u l=0.5u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
XRS    core_s VSS    VSS    rppd w=1e-6 l=14.07e-6

* PMOS mirror, gm/ID 4.5
* The mirror is kept weak so that core_g stays between 0.2 and 0.65 V at
* every corner, inside the equaliser's output range.
XP1    core_a core_g VDD    VDD  sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP2    core_b core_g VDD    VDD  sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* drain equaliser
* The amplifier holds core_b at core_a, so M1 and M2, and P1 and P2, see the
* same voltages at every supply. A plain diode-connected P2 lets the core
* current rise by a fifth from 1.08 to 1.32 V.
XPA    amp_d  core_b amp_s  VDD  sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XPB    core_g core_a amp_s  VDD  sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XPT    amp_s  ref_p  VDD    VDD  sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNA    amp_d  amp_d  VSS    VSS  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNB    core_g amp_d  VSS    VSS  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCG    VDD    core_g cap_cmim w=20e-6 l=20e-6

* start-up
* A weak pull-up holds kick high until M1 conducts. Kick then drags the PMOS
* gates down and lifts the NMOS gates. MK copies M1, so kick falls to a few
* millivolts once the core runs, and the branch then draws under 1 uA.
XPK    kick   VSS    VDD    VDD  sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK    kick   core_a VSS    VSS  sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMS    core_g kick   core_a VSS  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* constant-gm output, four times the core current
XP3    IGM    core_g VDD    VDD  sg13_lv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* -----------------------------------------------------------------------------
* IREF mirrors
* -----------------------------------------------------------------------------

* self-biased cascode mirror, 10 uA each, gm/ID 13 at L 1
* The drop across RK sets every mirror device at the same drain voltage
* (about 0.2 V). Without the cascodes a sink reads 14 uA into a 1.2 V drain.
XRK    IREF   ref_g  VSS    rppd w=0.5e-6 l=49.1e-6
XKR0   ref_g  IREF   ref_s0 VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR0   ref_s0 ref_g  VSS    VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XKR1   IB_RSSI IREF   ref_s1 VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR1   ref_s1 ref_g  VSS    VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XKR2   IB_CMP IREF   ref_s2 VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR2   ref_s2 ref_g  VSS    VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XKR3   IB_BUF IREF   ref_s3 VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR3   ref_s3 ref_g  VSS    VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XKR4   ref_p  IREF   ref_s4 VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR4   ref_s4 ref_g  VSS    VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS copy for the output cell (twice IREF) and the equaliser tail
XPR0   ref_p  ref_p  VDD    VDD  sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPR1   IOUT   ref_p  VDD    VDD  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* -----------------------------------------------------------------------------
* wire loads
* -----------------------------------------------------------------------------

XCw1   core_g VSS    cparasitic c=5f
XCw2   IREF   VSS    cparasitic c=10f
XCw3   IGM    VSS    cparasitic c=10f
XCw4   IOUT   VSS    cparasitic c=10f

.ends bias
