* LargeSpanPulser macro at 1 MHz: power-up, enable stops, re-arm, short enable pulses, slow supply ramp
.include $ROOT/benches/harness.spice

* charge tolerance for the fF nodes: with the default the runs stop with "timestep too small"
* at random points, one of them the re-arm with the aid switching off
.option chgtol=1e-16

.param iref=30n

* enable: rises with the supply, stops in two slots, restarts after the re-arm, then a 20 ns
* pulse before the re-arm and another after it
ven en_source 0 pwl(0 0 1u {vdd} 7.31u {vdd} 7.312u 0 9.31u 0 9.312u {vdd} 15.87u {vdd} 15.872u 0
+ 16.6u 0 16.602u {vdd} 16.62u {vdd} 16.622u 0 19.5u 0 19.502u {vdd} 19.52u {vdd} 19.522u 0)
ren en_source en 5k

.control

set wr_singlescale
set wr_vecnames

* largest step T/200 of the 1 MHz period
let step = 1u / 200
tran $&step 20.5u 0 $&step
wrdata macro.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk) v(en) i(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.aid) v(xdut.run) v(xdut.rest) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.xring.a4) v(xdut.xring.s0c) v(xdut.xring.s0r) v(xdut.xring.xcell0.x) v(xdut.xring.xcell0.xdel.d) v(xdut.xring.xcell0.z) v(xdut.xring.xcell1.x) v(xdut.xring.xcell1.xdel.d) v(xdut.xring.xcell1.z) v(xdut.xring.xcell2.x) v(xdut.xring.xcell2.xdel.d) v(xdut.xring.xcell2.z) v(xdut.xring.xcell3.x) v(xdut.xring.xcell3.xdel.d) v(xdut.xring.xcell3.z) v(xdut.xring.y0) v(xdut.xring.y1) v(xdut.xring.y2) v(xdut.xring.y3)
let supplyv = vecmax(v(vdd_source))
set supply = "$&supplyv"
destroy all

* supply ramped over 20 us with enable high, and only the periods that the start figure needs
alter @vdd[pwl] = [ 0 0 20u $supply ]
alter @ven[pwl] = [ 0 0 20u $supply ]
tran $&step 26u 0 $&step
wrdata macro_ramp.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk) v(vdd) v(xdut.aid) v(xdut.run)
.endc
.end
