* =============================================================================
* fixture.inc  bench models around the front end
* =============================================================================

* reference current, 0.6 V across a 60 kohm rppd of the same corner
.subckt bench_iref IREF VSS
Vref  ref  VSS  dc 0.6
Vsns  ref  rtop dc 0
XRref rtop VSS VSS rppd w=1e-6 l=229.5e-6
Fout  VSS  IREF Vsns 1
Rout  IREF VSS 10Meg
Cout  IREF VSS 0.1p
.ends bench_iref

* PLL divider input, 25 fF per side
.subckt bench_divider OUTP OUTN VSS
XCp OUTP VSS cap_cmim w=4.08e-6 l=4.08e-6
XCn OUTN VSS cap_cmim w=4.08e-6 l=4.08e-6
.ends bench_divider

* loop-filter capacitor, 10 pF
.subckt bench_loop_filter VCTRL VSS
XC1 VCTRL VSS cap_cmim w=57.7e-6 l=57.7e-6
XC2 VCTRL VSS cap_cmim w=57.7e-6 l=57.7e-6
.ends bench_loop_filter

* mixer IF, frequency set by VCTRL, in band at code kin
* phase in cycles is the integral of f_IF, held at zero in the operating point
.subckt bench_mixer IFP IFN VCTRL VDD VSS kin=4
Bfreq fif   VSS v = abs(300e6 + 1.5e9*(v(VCTRL) - v(VDD)*(0.10 + kin/28))/(v(VDD)/28))
Bint  VSS   phase i = (time > 0) ? v(fif)*1e-9 : 0
Cint  phase VSS 1n
Rint  phase VSS 1e15
Bamp  amp   VSS v = 2e-3/(1 + (v(fif)/1e9)**2)
Bp    srcp  cm  v = 0.5*v(amp)*sin(6.283185307179586*v(phase))/2
Bn    srcn  cm  v = -0.5*v(amp)*sin(6.283185307179586*v(phase))/2
Vcm   cm    VSS dc 0
Rp    srcp  IFP 100
Rn    srcn  IFN 100
.ends bench_mixer
