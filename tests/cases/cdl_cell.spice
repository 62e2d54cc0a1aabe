* Test input of layout/cdl.py: two subcircuits, comments and a continuation
.subckt other A B
XRa    A      B      B    rppd w=1u l=2u
.ends other

.subckt cell VDD VSS IN OUT
XMn    OUT    IN     VSS  VSS  sg13_lv_nmos w=4u  l=0.5u ng=2 as=1p ad=1p ps=6u pd=6u ; inverter
XMp    OUT    IN     VDD  VDD  sg13_lv_pmos w=8u  l=0.5u
+                                         ng=4 m=2 as=2p ad=2p ps=10u pd=10u
* bias
XRb    IN     VSS    VSS  rppd w=0.5u l=20u b=0
XCc    OUT    VSS    cap_cmim w=9u l=9u
.ends cell
