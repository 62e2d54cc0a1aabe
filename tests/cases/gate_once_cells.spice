* postamp, extracted by the project
.subckt postamp VDD VSS INP INN OUTP OUTN IGM IOUT OFFP OFFN FBP FBN
X0 s2_n s1_p s2_t VSS sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0 m=2
X1 s2_t IGM VSS VSS sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=2u pre_layout=0 m=36
X2 VDD s2_n VSS rppd l=5.97u w=1u b=0
C0 s1_p s2_n 2e-15
C1 s2_t s1_p 3e-15
C2 s1_p s3_n 5e-15
C3 s2_n s2_t 7e-15
C4 IGM VSS 1.1e-14
C5 s2_n VSS 1.3e-14
.ends postamp
* bias
.subckt bias VDD VSS IREF IB_RSSI IB_CMP IB_BUF IGM IOUT
XN1 IGM IGM VSS VSS sg13_lv_nmos w=8u l=2u
C9 IGM VSS 1e-14
.ends bias
