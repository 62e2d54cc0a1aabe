* =============================================================================
* bias.spice  constant-gm reference and current mirrors
* =============================================================================

* IGM and IOUT source current into NMOS diodes of the post-amplifier, while
* IB_RSSI, IB_CMP and IB_BUF sink current out of their consumers.
.subckt bias VDD VSS IREF IB_RSSI IB_CMP IB_BUF IGM IOUT

* -----------------------------------------------------------------------------
* constant-gm core
* -----------------------------------------------------------------------------

* M2 is four times M1, so gm(M1) x RS is fixed near 1.1. RS is mostly the
* same rppd as the post-amplifier loads, which holds each cell's gm x RL.
* M1 and M2 are weakly inverted (gm/ID 25 at L 4, 8.5 uA at tt) and large,
* because 1 mV between them moves every tail by about 2%.
* XRT, about a quarter of RS, is rsil. Its steeper temperature coefficient
* trims the rise of the gain at 125 C, which would otherwise lift the
* rectifier noise at ss_hot over its limit, and its wider process spread
* lifts the gain at the best-case resistor corners.
* XRD lifts the equaliser's sense node above core_a, so that M2 keeps about
* 0.1 V of drain voltage at ff and 125 C, where its gate voltage falls to 60 mV.
XM1    core_a core_a VSS    VSS  sg13_lv_nmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XM2    core_b core_a core_s VSS  sg13_lv_nmos w=512u l=4u ng=64 as=99.68p ad=97.28p ps=552.9u pd=536.3u
XRS    core_s core_t VSS    rppd w=1e-6 l=15.5e-6
XRT    core_t VSS    VSS    rsil w=0.5e-6 l=100e-6
XRD    core_d core_a VSS    rppd w=0.5e-6 l=20e-6

* PMOS mirror, gm/ID 5, long for matching
* The mirror is kept weak so that core_g stays between 0.2 and 0.65 V at
* every corner, inside the equaliser's output range.
XP1    core_d core_g VDD    VDD  sg13_lv_pmos w=9u l=6u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XP2    core_b core_g VDD    VDD  sg13_lv_pmos w=9u l=6u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* drain equaliser
* The amplifier holds core_b at core_d, so P1 and P2 see the same drain
* voltage at every supply. A plain diode-connected P2 lets the core
* current rise by a fifth from 1.08 to 1.32 V.
XPA    amp_d  core_b amp_s  VDD  sg13_lv_pmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
XPB    core_g core_d amp_s  VDD  sg13_lv_pmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
XPT    amp_s  ref_p  VDD    VDD  sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XNA    amp_d  amp_d  VSS    VSS  sg13_lv_nmos w=12u l=3u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XNB    core_g amp_d  VSS    VSS  sg13_lv_nmos w=12u l=3u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XCG    VDD    core_g cap_cmim w=60e-6 l=60e-6

* lead network on the high-impedance drain of M2
* Without it, the poles at core_b and core_g are both below 100 kHz and the
* loop keeps under 30 deg of margin. Above its zero near 0.1 MHz core_b looks
* resistive, so core_g alone sets the crossover.
XCL    core_b core_l cap_cmim w=100e-6 l=100e-6
XRL    core_l VSS    VSS  rppd w=0.5e-6 l=142e-6

* start-up
* A weak pull-up holds kick high until M1 conducts. Kick then pulls M2's
* drain to VSS, which puts the equaliser on the side that drags the PMOS
* gates down. XML empties the 15 pF lead capacitor at the same time,
* because its charge would otherwise lift M2's drain for about 3 us after
* kick falls and turn the core off again. MK copies M1, so kick falls to a
* few millivolts once the core runs, and the branch then draws under 1 uA.
XPK    kick   VSS    VDD    VDD  sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK    kick   core_a VSS    VSS  sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMS    core_b kick   VSS    VSS  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML    core_l kick   VSS    VSS  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* constant-gm output, about fifteen times the core current
XP3    IGM    core_g VDD    VDD  sg13_lv_pmos w=93u l=6u ng=15 as=18.6p ad=18.6p ps=105.2u pd=105.2u

* -----------------------------------------------------------------------------
* IREF mirrors
* -----------------------------------------------------------------------------

* self-biased cascode mirror, 10 uA each
* The drop across RK sets every mirror device at the same drain voltage
* (about 0.2 V). Without the cascodes a sink reads 14 uA into a 1.2 V drain.
* The mirror devices are 64 um2 at the old W/L, because the RSSI and
* comparator sinks moved the trip by up to 10 mVpp at 4 um2.
XRK    IREF   ref_g  VSS    rppd w=0.5e-6 l=49.1e-6
XKR0   ref_g  IREF   ref_s0 VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR0   ref_s0 ref_g  VSS    VSS  sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XKR1   IB_RSSI IREF   ref_s1 VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR1   ref_s1 ref_g  VSS    VSS  sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XKR2   IB_CMP IREF   ref_s2 VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR2   ref_s2 ref_g  VSS    VSS  sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XKR3   IB_BUF IREF   ref_s3 VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR3   ref_s3 ref_g  VSS    VSS  sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XKR4   ref_p  IREF   ref_s4 VSS  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMR4   ref_s4 ref_g  VSS    VSS  sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* PMOS copy for the output cell (twice IREF) and the equaliser tail
* The diode runs 20 uA at a low saturation voltage, which leaves the
* equaliser tail in saturation at ss, 1.08 V and 125 C.
XPR0   ref_p  ref_p  VDD    VDD  sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XPR1   IOUT   ref_p  VDD    VDD  sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* -----------------------------------------------------------------------------
* wire loads
* -----------------------------------------------------------------------------

XCw1   core_g VSS    cparasitic c=5f
XCw2   IREF   VSS    cparasitic c=10f
XCw3   IGM    VSS    cparasitic c=10f
XCw4   IOUT   VSS    cparasitic c=10f

.ends bias
