* LargeSpanPulser macro at 1 MHz: power-up, two enable stops, restart and a 20 ns enable pulse
.include $ROOT/benches/harness.spice

.param iref=29.5n

* enable: rises with the supply, stops in two slots, restart, one 20 ns pulse
ven en_source 0 pwl(0 0 1u {vdd} 7.31u {vdd} 7.312u 0 9.31u 0 9.312u {vdd} 15.87u {vdd} 15.872u 0 18u 0 18.002u {vdd} 18.02u {vdd} 18.022u 0)
ren en_source en 5k

.control

set wr_singlescale
set wr_vecnames
* largest step T/200 of the 1 us period
let step = 1u / 200
tran $&step 20.5u 0 $&step
wrdata macro.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk) v(en) i(vdd) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.xring.a4) v(xdut.xring.s0c) v(xdut.xring.s0r) v(xdut.xring.xcell0.x) v(xdut.xring.xcell0.xdel.d) v(xdut.xring.xcell0.z) v(xdut.xring.xcell1.x) v(xdut.xring.xcell1.xdel.d) v(xdut.xring.xcell1.z) v(xdut.xring.xcell2.x) v(xdut.xring.xcell2.xdel.d) v(xdut.xring.xcell2.z) v(xdut.xring.xcell3.x) v(xdut.xring.xcell3.xdel.d) v(xdut.xring.xcell3.z) v(xdut.xring.y0) v(xdut.xring.y1) v(xdut.xring.y2) v(xdut.xring.y3)
.endc
.end
