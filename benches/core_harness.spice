* trim DAC, bias, start and ring with their supply, reference, trim drivers and enable
.include $ROOT/spice/lsp_cell.spice
.include $ROOT/spice/lsp_ring.spice
.include $ROOT/benches/core.spice

.param supply={vdd} iref=30n b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* supply ramp, 90% at 0.9 us
vdd vdd_source 0 pwl(0 0 1u {supply})
rdd vdd_source vdd 1

* reference current from a bench source with its compliance near 0 V, and the pin's wire
* The current is read from viset, in A as volts. The sources that a paused run alters are
* piecewise linear, so that every change is a ramp.
viset iref_set 0 pwl(0 {iref} 1 {iref})
bref iref 0 i=v(iref_set)*(1-exp(-v(iref)/20m))
rref iref 0 1T
cref iref 0 100f

* trim word through its drivers' resistance
vt0 t0_source 0 pwl(0 {supply*b0} 1 {supply*b0})
rt0 t0_source t0 10k
vt1 t1_source 0 pwl(0 {supply*b1} 1 {supply*b1})
rt1 t1_source t1 10k
vt2 t2_source 0 pwl(0 {supply*b2} 1 {supply*b2})
rt2 t2_source t2 10k
vt3 t3_source 0 pwl(0 {supply*b3} 1 {supply*b3})
rt3 t3_source t3 10k
vt4 t4_source 0 pwl(0 {supply*b4} 1 {supply*b4})
rt4 t4_source t4 10k
vt5 t5_source 0 pwl(0 {supply*b5} 1 {supply*b5})
rt5 t5_source t5 10k

* enable low from power-up; the runs raise it once the bias has settled
ven en_source 0 pwl(0 0 1 0)
ren en_source en 5k

xdut iref en t0 t1 t2 t3 t4 t5 a0 a1 a2 a3 r0 r1 r2 r3 run aid vbn vbp vdd 0 lsp_core
