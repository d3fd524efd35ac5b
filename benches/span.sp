* LargeSpanPulser tuning span at TRIM = 32: IREF 260 nA, then 1.2 nA
.include $ROOT/benches/harness.spice

.param iref=260n
ven en_source 0 pwl(0 0 1u {vdd})
ren en_source en 5k

.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
tran 0.5n 6u 0 0.5n
wrdata span_high.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
alterparam iref=1.2n
reset
tran 100n 160u 0 100n
wrdata span_low.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
.endc
.end
