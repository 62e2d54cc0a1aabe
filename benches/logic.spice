logic sweep logic in Icarus around the front-end model
* =============================================================================
* logic.spice  sweep logic around the front-end model, one scenario
* =============================================================================

* The placeholders are filled in for each scenario by the logic bench.
.include ${logic}
.include ${mixer}
.include ${card}

* ---------------------------------------------------------------- supply, clock and reset
Vdd   VDD     0 ${vdd}
Vclk  clk_src 0 pulse(0 ${vdd} ${clock_delay} 0.2n 0.2n ${clock_high} ${clock_period})
Rclk  clk_src CLK 50
Vrst  rst_src 0 pwl(${reset})
Rrst  rst_src RST_N 50

* ---------------------------------------------------------------- ladder and buffer
* The tap is linear in the bit voltages, so VCTRL moves smoothly through the
* 0.2 ns output edges. 2 kohm into 10 pF settles one LSB to 1 mV in 75 ns.
Btap    TAP   0 v = 0.10*v(VDD) + (4*v(CODE2) + 2*v(CODE1) + v(CODE0))/28
Ebuffer DRIVE 0 TAP 0 1
Rbuffer DRIVE VCTRL 2k
Cloop   VCTRL 0 10p

* ---------------------------------------------------------------- IF
${source}

* ---------------------------------------------------------------- logic and model
Xlogic CLK RST_N CMP CODE2 CODE1 CODE0 DONE MISS model_logic
Nfe    IFAMP IFFREQ ${model_cmp} OUTAMP ENV VDD 0 frontend_fit

.control
pre_osdi ${osdi}
set num_threads=1
save v(clk) v(rst_n) v(cmp) v(code2) v(code1) v(code0) v(done) v(miss)
* Against a 0.1 ns bound the outputs moved by 10 ps and the CMP edges by under
* 0.1 ns, at a third of the CPU time.
tran 0.1n ${stop} 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata ${table} v(clk) v(rst_n) v(cmp) v(code2) v(code1) v(code0) v(done) v(miss)
.endc
.end
