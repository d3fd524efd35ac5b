* LargeSpanPulser at 10 kHz, typical
.include $ROOT/benches/harness.spice

.param iref=0.34n
ven en_source 0 pwl(0 0 1u {vdd})
ren en_source en 5k

.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
tran 200n 400u 0 200n
wrdata ten_khz.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
.endc
.end
