* =============================================================================
* frontend.spice  acquisition front end, top level
* =============================================================================

.include ../build/logic/sweep_logic.spice

.subckt frontend VDD VSS IFP IFN IREF CLK RST_N VCTRL OUTP OUTN CODE2 CODE1 CODE0 DONE MISS

* ---------------------------------------------------------------- bias
Xbias    VDD VSS IREF ib_rssi ib_cmp ib_buf igm iout bias

* ---------------------------------------------------------------- signal path
* offset loop closed here, the pins are left apart for the loop-gain bench
Xpostamp VDD VSS IFP IFN OUTP OUTN igm iout offp offn offp offn postamp
Xrssi    VDD VSS OUTP OUTN env envref ib_rssi rssi
Xcmp     VDD VSS env envref cmp ib_cmp comparator

* ---------------------------------------------------------------- sweep
Xlogic   VDD VSS CLK RST_N cmp CODE2 CODE1 CODE0 DONE MISS sweep_logic
Xdac     VDD VSS CODE2 CODE1 CODE0 tap ladder_dac
Xbuffer  VDD VSS tap VCTRL VCTRL ib_buf buffer

* ---------------------------------------------------------------- wire loads
* Estimated from the floorplan: 20 fF for each net between blocks.
XCw1 env    VSS cparasitic c=20f
XCw2 envref VSS cparasitic c=20f
XCw3 cmp    VSS cparasitic c=20f
XCw4 tap    VSS cparasitic c=20f
XCw5 CODE2  VSS cparasitic c=20f
XCw6 CODE1  VSS cparasitic c=20f
XCw7 CODE0  VSS cparasitic c=20f
XCw8 OUTP   VSS cparasitic c=20f
XCw9 OUTN   VSS cparasitic c=20f

.ends frontend
