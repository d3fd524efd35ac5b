* LargeSpanPulser at 10 kHz, typical
.include $ROOT/benches/harness.spice

.param iref=0.295n
ven en_source 0 pwl(0 0 1u {vdd})
ren en_source en 5k

.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
* largest step T/200 of the 100 us period
let step = 100u / 200
tran $&step 400u 0 $&step
wrdata ten_khz.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk)
.endc
.end
