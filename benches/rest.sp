* LargeSpanPulser stopped for 1 ms with the bias on: the ring must stay at rest
.include $ROOT/benches/harness.spice

* charge tolerance for the fF nodes: with the default the run stops with "timestep too small"
* at the re-arm, where the aid switches off as the ring is held
.option chgtol=1e-16

.param iref=30n
ven en_source 0 pwl(0 0 1u {vdd} 4.31u {vdd} 4.312u 0)
ren en_source en 5k

.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
tran 5n 1.006m 0 100n
wrdata rest.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
.endc
.end
