* =============================================================================
* mixer.inc  bench mixer as IF amplitude and frequency
* =============================================================================

* The model takes the IF as two slow voltages in place of a carrier: the
* differential amplitude in volts peak to peak, and the frequency at 1 V per GHz.
* fband is the in-band code's IF in GHz.
.subckt model_mixer IFAMP IFFREQ VCTRL VDD VSS kin=4 fband=0.3
Bfreq IFFREQ VSS v = abs(fband + 1.5*(v(VCTRL) - v(VDD)*(0.10 + kin/28))/(v(VDD)/28))
Bamp  IFAMP  VSS v = 2e-3/(1 + v(IFFREQ)**2)
.ends model_mixer
