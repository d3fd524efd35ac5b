* LargeSpanPulser tuning span at TRIM = 32: IREF 260 nA, then 1.2 nA
.include $ROOT/benches/harness.spice

* charge tolerance for the fF nodes of the ring: with the default the runs at 1.2 nA and
* 1.65 nA stop with "timestep too small" in a regenerative snap
.option chgtol=1e-16

.param iref=260n
ven en_source 0 pwl(0 0 1u {vdd})
ren en_source en 5k

.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
* largest step T/200 of each point's period, 5 MHz and 50 kHz
let step = 200n / 200
tran $&step 6u 0 $&step
wrdata span_high.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
alterparam iref=1.2n
reset
let step = 20u / 200
tran $&step 160u 0 $&step
wrdata span_low.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
.endc
.end
