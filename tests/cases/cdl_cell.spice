* small cell for the CDL writer
.subckt pair VDD VSS INP INN OUTP OUTN
XM1A   OUTN   INP    tail   VSS  sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XR1P   VDD    OUTP   VSS  rppd w=2e-6 l=5.97e-6
XCN1   INP    OUTP   cap_cmim w=5.5e-6 l=5.5e-6
.ends pair
