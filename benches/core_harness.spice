* trim DAC, bias, start and ring with their supply, reference, trim drivers and enable
.include $ROOT/spice/lsp_cell.spice
.include $ROOT/spice/lsp_ring.spice
.include $ROOT/benches/core.spice

.param supply={vdd} iref=30n b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* supply ramp, 90% at 0.9 us, with the bench's decoupling
vdd vdd_source 0 pwl(0 0 1u {supply})
rdd vdd_source vdd 1
cdd vdd 0 100n

* reference current from a bench source with its compliance near 0 V, and the pin's wire
* The current is read from viset, in A as volts, through a 20 ns filter of the bench source.
* A paused run sets new levels at the pause, and the RC of each driver gives the edge, since
* a source corner set during a run is no breakpoint and can fall inside a step.
viset iref_set 0 pwl(0 {iref} 1 {iref})
rset iref_set iref_filtered 20k
cset iref_filtered 0 1p
bref iref 0 i=v(iref_filtered)*(1-exp(-v(iref)/20m))
rref iref 0 1T
cref iref 0 100f

* trim word through its drivers' resistance, with edges of about 2 ns
vt0 t0_source 0 pwl(0 {supply*b0} 1 {supply*b0})
rt0 t0_source t0 10k
ct0 t0 0 0.2p
vt1 t1_source 0 pwl(0 {supply*b1} 1 {supply*b1})
rt1 t1_source t1 10k
ct1 t1 0 0.2p
vt2 t2_source 0 pwl(0 {supply*b2} 1 {supply*b2})
rt2 t2_source t2 10k
ct2 t2 0 0.2p
vt3 t3_source 0 pwl(0 {supply*b3} 1 {supply*b3})
rt3 t3_source t3 10k
ct3 t3 0 0.2p
vt4 t4_source 0 pwl(0 {supply*b4} 1 {supply*b4})
rt4 t4_source t4 10k
ct4 t4 0 0.2p
vt5 t5_source 0 pwl(0 {supply*b5} 1 {supply*b5})
rt5 t5_source t5 10k
ct5 t5 0 0.2p

* enable low from power-up; the runs raise it once the bias has settled
ven en_source 0 pwl(0 0 1 0)
ren en_source en 5k
cen en 0 0.4p

xdut iref en t0 t1 t2 t3 t4 t5 a0 a1 a2 a3 r0 r1 r2 r3 run aid vbn vbp vdd 0 lsp_core
