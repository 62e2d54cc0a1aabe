* =============================================================================
* postamp.spice  offset-cancelled limiting post-amplifier
* =============================================================================

* OFFP and OFFN carry the low-pass filtered output, and FBP and FBN are the
* gates of the cancelling pair. The top level ties OFFP to FBP and OFFN to FBN.
* IGM and IOUT take current sourced by the bias cell.
.subckt postamp VDD VSS INP INN OUTP OUTN IGM IOUT OFFP OFFN FBP FBN

* -----------------------------------------------------------------------------
* bias
* -----------------------------------------------------------------------------

* constant-gm tail reference, gm/ID 15 at L 2
* The diode and every tail are large and long, because the diode's error
* moves all six stages at once and the tails' channel-length modulation
* follows the supply.
XMD    IGM    IGM    VSS    VSS  sg13_lv_nmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u

* output cell tail reference from IREF
* The output cell alone runs from IREF, so its limited swing is a fixed I x R.
* Its gain then follows gm/ID and moves by about 2 dB over the corners,
* which the sizing of the constant-gm core takes up. The diode is long and
* wide, so that its own mismatch moves the output cell by under 1%.
XMO    IOUT   IOUT   VSS    VSS  sg13_lv_nmos w=22u l=2u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u

* input common mode, a replica of one cell load drop
XMC    vcm    IGM    VSS    VSS  sg13_lv_nmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XRC    VDD    vcm    VSS  rppd w=1e-6 l=36.26e-6
XCC    vcm    VSS    cap_cmim w=20e-6 l=20e-6

* -----------------------------------------------------------------------------
* input coupling
* -----------------------------------------------------------------------------

* 4 pF and 330 kohm, high-pass corner 120 kHz
* The bias resistor is made larger than the corner needs. Its noise reaches
* the gate through the coupling capacitor and falls as 1/R above the corner,
* so 330 kohm gives an eighth of the rectifier-input noise of 40 kohm.
XCIP   INP    inp_g  cap_cmim w=52e-6 l=52e-6
XCIN   INN    inn_g  cap_cmim w=52e-6 l=52e-6
XRIP   inp_g  vcm    VSS  rppd w=0.5e-6 l=630e-6
XRIN   inn_g  vcm    VSS  rppd w=0.5e-6 l=630e-6

* -----------------------------------------------------------------------------
* input stage with cancelling pair
* -----------------------------------------------------------------------------

* input pair, gm/ID 18, fT 40 GHz at L 0.13, 1.05 nV/rtHz a device
XM1A   s1_n   inp_g  s1_t   VSS  sg13_lv_nmos w=288u l=0.13u ng=36 as=57.12p ad=54.72p ps=318.3u pd=301.7u
XM1B   s1_p   inn_g  s1_t   VSS  sg13_lv_nmos w=288u l=0.13u ng=36 as=57.12p ad=54.72p ps=318.3u pd=301.7u
XM1T   s1_t   IGM    VSS    VSS  sg13_lv_nmos w=1744u l=2u ng=218 as=333.8p ad=331.4p ps=1843u pd=1827u

* cancelling pair, 4% of the input pair's gm
* The pair is degenerated so that its 0.3 mA can steer about 90 mV at the
* first-stage output, enough for the kit's length mismatch of L 0.13 devices.
XM0A   s1_p   FBP    s0_p   VSS  sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM0B   s1_n   FBN    s0_n   VSS  sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM0TP  s0_p   IGM    VSS    VSS  sg13_lv_nmos w=144u l=2u ng=18 as=29.76p ad=27.36p ps=167.4u pd=150.8u
XM0TN  s0_n   IGM    VSS    VSS  sg13_lv_nmos w=144u l=2u ng=18 as=29.76p ad=27.36p ps=167.4u pd=150.8u
XR0    s0_p   s0_n   VSS  rppd w=1e-6 l=6.01e-6

* 360 ohm loads, first-stage gain 3.6
* The load drop is kept low enough that the second-cell tail stays in
* saturation at ss and ff, 1.08 V and 125 C, with best-case resistors.
* The pair's own output resistance (about 0.7 kohm) sits across the loads.
* The higher first-stage gain lowers the share of the second pair and the
* later loads in the input-referred noise.
XR1P   VDD    s1_p   VSS  rppd w=4e-6 l=5.3e-6
XR1N   VDD    s1_n   VSS  rppd w=4e-6 l=5.3e-6

* -----------------------------------------------------------------------------
* gain cells
* -----------------------------------------------------------------------------

* pairs gm/ID 15, fT 50 GHz at L 0.13
* 0.81 kohm loads and 0.53 mA tails, gain 2.4 a cell
* The low loads and high current carry the bandwidth with the budgeted
* wiring. The gain is set so that the crossed corners at 1.08 V and
* best-case resistors keep 50 dB, and ss_hot, the noisiest corner, stays
* under 52 dB. Any more gain raises the noise at the rectifier input in step.
XM2A   s2_n   s1_p   s2_t   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM2B   s2_p   s1_n   s2_t   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM2T   s2_t   IGM    VSS    VSS  sg13_lv_nmos w=584u l=2u ng=73 as=112.2p ad=112.2p ps=620u pd=620u
XR2P   VDD    s2_p   VSS  rppd w=2e-6 l=5.97e-6
XR2N   VDD    s2_n   VSS  rppd w=2e-6 l=5.97e-6

XM3A   s3_n   s2_p   s3_t   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM3B   s3_p   s2_n   s3_t   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM3T   s3_t   IGM    VSS    VSS  sg13_lv_nmos w=584u l=2u ng=73 as=112.2p ad=112.2p ps=620u pd=620u
XR3P   VDD    s3_p   VSS  rppd w=2e-6 l=5.97e-6
XR3N   VDD    s3_n   VSS  rppd w=2e-6 l=5.97e-6

XM4A   s4_n   s3_p   s4_t   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM4B   s4_p   s3_n   s4_t   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM4T   s4_t   IGM    VSS    VSS  sg13_lv_nmos w=584u l=2u ng=73 as=112.2p ad=112.2p ps=620u pd=620u
XR4P   VDD    s4_p   VSS  rppd w=2e-6 l=5.97e-6
XR4N   VDD    s4_n   VSS  rppd w=2e-6 l=5.97e-6

XM5A   s5_n   s4_p   s5_t   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM5B   s5_p   s4_n   s5_t   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM5T   s5_t   IGM    VSS    VSS  sg13_lv_nmos w=584u l=2u ng=73 as=112.2p ad=112.2p ps=620u pd=620u
XR5P   VDD    s5_p   VSS  rppd w=2e-6 l=5.97e-6
XR5N   VDD    s5_n   VSS  rppd w=2e-6 l=5.97e-6

* output cell, 0.66 mA tail and 0.93 kohm loads, 1.2 Vpp limited swing
XM6A   OUTN   s5_p   s6_t   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM6B   OUTP   s5_n   s6_t   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM6T   s6_t   IOUT   VSS    VSS  sg13_lv_nmos w=720u l=2u ng=90 as=139.2p ad=136.8p ps=770.8u pd=754.2u
XR6P   VDD    OUTP   VSS  rppd w=2e-6 l=6.9e-6
XR6N   VDD    OUTN   VSS  rppd w=2e-6 l=6.9e-6

* -----------------------------------------------------------------------------
* neutralisation
* -----------------------------------------------------------------------------

* Each input is tied to its in-phase output, which removes the Miller load
* from the stage before. The true overlap lies between the extracted netlist
* at pre_layout=0 and at pre_layout=1, and the caps must hold the step
* overshoot within 5% at the low end, where they over-neutralise. 5.5 and
* 13.5 um gave 11% there at ss_cold, and 5.0 and 12.5 um keep it under 5%.
XCN1P  inp_g  s1_p   cap_cmim w=12.5e-6 l=12.5e-6
XCN1N  inn_g  s1_n   cap_cmim w=12.5e-6 l=12.5e-6
XCN2P  s1_p   s2_p   cap_cmim w=5e-6 l=5e-6
XCN2N  s1_n   s2_n   cap_cmim w=5e-6 l=5e-6
XCN3P  s2_p   s3_p   cap_cmim w=5e-6 l=5e-6
XCN3N  s2_n   s3_n   cap_cmim w=5e-6 l=5e-6
XCN4P  s3_p   s4_p   cap_cmim w=5e-6 l=5e-6
XCN4N  s3_n   s4_n   cap_cmim w=5e-6 l=5e-6
XCN5P  s4_p   s5_p   cap_cmim w=5e-6 l=5e-6
XCN5N  s4_n   s5_n   cap_cmim w=5e-6 l=5e-6
XCN6P  s5_p   OUTP   cap_cmim w=5e-6 l=5e-6
XCN6N  s5_n   OUTN   cap_cmim w=5e-6 l=5e-6

* -----------------------------------------------------------------------------
* offset loop amplifier and low-pass
* -----------------------------------------------------------------------------

* The output is sensed through 62.5 kohm so that the amplifier's gates add no
* load at signal frequencies.
XRSP   OUTP   sense_p VSS  rppd w=0.5e-6 l=123.2e-6
XRSN   OUTN   sense_n VSS  rppd w=0.5e-6 l=123.2e-6

* Gain of about 4.5 ahead of the filter raises the DC loop gain to about 80
* without adding gm, and so noise, to the cancelling pair.
XMFA   loop_n sense_p loop_t VSS  sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMFB   loop_p sense_n loop_t VSS  sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMFT   loop_t IGM    VSS    VSS  sg13_lv_nmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XRLP   VDD    loop_p VSS  rppd w=0.5e-6 l=59.00e-6
XRLN   VDD    loop_n VSS  rppd w=0.5e-6 l=59.00e-6

* 375 kohm a side into 20 pF across, 10 kHz
* Each filter resistor is split so that no segment's parasitic capacitance
* loads the amplifier output.
XRFP1  loop_p lpf_p1 VSS  rppd w=0.5e-6 l=123.2e-6
XRFP2  lpf_p1 lpf_p2 VSS  rppd w=0.5e-6 l=123.2e-6
XRFP3  lpf_p2 lpf_p3 VSS  rppd w=0.5e-6 l=123.2e-6
XRFP4  lpf_p3 lpf_p4 VSS  rppd w=0.5e-6 l=123.2e-6
XRFP5  lpf_p4 lpf_p5 VSS  rppd w=0.5e-6 l=123.2e-6
XRFP6  lpf_p5 OFFP   VSS  rppd w=0.5e-6 l=123.2e-6
XRFN1  loop_n lpf_n1 VSS  rppd w=0.5e-6 l=123.2e-6
XRFN2  lpf_n1 lpf_n2 VSS  rppd w=0.5e-6 l=123.2e-6
XRFN3  lpf_n2 lpf_n3 VSS  rppd w=0.5e-6 l=123.2e-6
XRFN4  lpf_n3 lpf_n4 VSS  rppd w=0.5e-6 l=123.2e-6
XRFN5  lpf_n4 lpf_n5 VSS  rppd w=0.5e-6 l=123.2e-6
XRFN6  lpf_n5 OFFN   VSS  rppd w=0.5e-6 l=123.2e-6
XCF    OFFP   OFFN   cap_cmim w=116e-6 l=116e-6

.ends postamp
