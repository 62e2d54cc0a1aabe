buffer_ac unity-gain loop margin of the buffer into 10 pF
* =============================================================================
* buffer_ac.spice  buffer loop gain and phase margin
* =============================================================================

.include fixture.inc

* ---------------------------------------------------------------- supply and bias
Vdd    VDD   0     {vdd}
* bench sink for IB until the bias cell is in place, copied from bench_iref
Xiref  IREF  0     bench_iref
Vsense IREF  0     dc 0
Fib    IB    0     Vsense 1

* ---------------------------------------------------------------- code drive
Vc2    C2    0     dc 0
Vc1    C1    0     dc 0
Vc0    C0    0     dc 0
Xdrv2  D2    C2    VDD 0 sg13g2_buf_1
Xdrv1  D1    C1    VDD 0 sg13g2_buf_1
Xdrv0  D0    C0    VDD 0 sg13g2_buf_1

* ---------------------------------------------------------------- ladder, buffer, loop filter
Xdac   VDD   0     D2 D1 D0 TAP ladder_dac
Xbuf   VDD   0     TAP INN VCTRL IB buffer
Xlf    VCTRL 0     bench_loop_filter

* ---------------------------------------------------------------- loop break
* The inductor closes the loop at DC and is open from 100 Hz up. The test
* signal enters INN through the capacitor.
Lbreak VCTRL INN   1G
Cinj   INN   INJ   1
Vinj   INJ   0     dc 0 ac 1

.control
* Old tables go first, so a run that stops early leaves none for the post.
shell rm -f buffer_ac_code*.txt
set wr_singlescale
set wr_vecnames

op
let supply = v(vdd)
set supply = "$&supply"

* loop gain at every code
foreach code 0 1 2 3 4 5 6 7
  let h2 = floor($code/4)*$supply
  let h1 = floor(($code - 4*floor($code/4))/2)*$supply
  let h0 = ($code - 2*floor($code/2))*$supply
  alter vc2 dc = $&h2
  alter vc1 dc = $&h1
  alter vc0 dc = $&h0
  ac dec 40 100 1g
  wrdata buffer_ac_code{$code}.txt v(vctrl) v(inn)
  destroy all
end
.endc

.end
