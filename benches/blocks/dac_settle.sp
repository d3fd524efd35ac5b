* LargeSpanPulser trim DAC settling: power-up, then IREF down by 10 and back up
.param iref=35n period={35n / iref * 1u}

* supply ramp, 90% at 0.9 us
vdd vdd_source 0 pwl(0 0 1u {vdd})
rdd vdd_source vdd 1

* reference from an nmos mirror as in the macro harness; IREF / 10 from 1 us + 6 T to 1 us + 36 T
iin 0 gate pwl(0 {iref} {1u + 6 * period} {iref} {1u + 6.01 * period} {iref / 10} {1u + 36 * period} {iref / 10} {1u + 36.01 * period} {iref})
xrefd gate gate 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xrefo pin gate 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
cref pin 0 100f

xdac pin_dac 0 0 0 0 0 vdd out vdd 0 lsp_dac
vmpin pin_dac pin 0
vm out load 0

* input diode of the bias block, 20 segments in series
xs1 load load n1 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs2 n1 load n2 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs3 n2 load n3 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs4 n3 load n4 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs5 n4 load n5 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs6 n5 load n6 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs7 n6 load n7 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs8 n7 load n8 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs9 n8 load n9 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs10 n9 load n10 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs11 n10 load n11 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs12 n11 load n12 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs13 n12 load n13 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs14 n13 load n14 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs15 n14 load n15 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs16 n15 load n16 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs17 n16 load n17 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs18 n17 load n18 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs19 n18 load n19 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs20 n19 load 0 0 sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames
save i(vm) i(vdd) i(vmpin) v(pin)
* largest step T / 200, run to 1 us + 42 T
alterparam iref=1.2n
reset
tran 145.8n 1.226m 0 145.8n
wrdata settle_1n2.txt i(vm) i(vdd) i(vmpin) v(pin)
destroy all
alterparam iref=35n
reset
tran 5n 43u 0 5n
wrdata settle_35n.txt i(vm) i(vdd) i(vmpin) v(pin)
destroy all
alterparam iref=260n
reset
tran 0.673n 6.654u 0 0.673n
wrdata settle_260n.txt i(vm) i(vdd) i(vmpin) v(pin)
.endc
.end
