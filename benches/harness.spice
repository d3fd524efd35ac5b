* macro with its supply, reference, trim drivers and output loads
.include $ROOT/spice/lsp_cell.spice
.include $ROOT/spice/lsp_ring.spice
.include $ROOT/spice/lsp_pulse.spice
.include $ROOT/spice/lsp_top.spice

.param supply={vdd} b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* supply ramp, 90% at 0.9 us
vdd vdd_source 0 pwl(0 0 1u {supply})
rdd vdd_source vdd 1

* reference current from a bench source with its compliance near 0 V, and the pin's wire
* The current is read from viset, in A as volts, so that a paused run can alter it.
viset iref_set 0 {iref}
bref iref 0 i=v(iref_set)*(1-exp(-v(iref)/20m))
rref iref 0 1T
cref iref 0 100f

* trim word through its drivers' resistance
vt0 t0_source 0 {supply*b0}
rt0 t0_source t0 10k
vt1 t1_source 0 {supply*b1}
rt1 t1_source t1 10k
vt2 t2_source 0 {supply*b2}
rt2 t2_source t2 10k
vt3 t3_source 0 {supply*b3}
rt3 t3_source t3 10k
vt4 t4_source 0 {supply*b4}
rt4 t4_source t4 10k
vt5 t5_source 0 {supply*b5}
rt5 t5_source t5 10k

xdut iref en t0 t1 t2 t3 t4 t5 ph0 ph1 ph2 ph3 clk vdd 0 lsp_top
cph0 ph0 0 10f
cph1 ph1 0 10f
cph2 ph2 0 10f
cph3 ph3 0 10f
cclk clk 0 10f
