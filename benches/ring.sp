* LargeSpanPulser ring core alone at about 1 MHz on a kit-device bias
.param supply={vdd} in_bias=85n ip_bias=42.5n

vdd vdd_source 0 pwl(0 0 1u {supply})
rdd vdd_source vdd 1

* bias: bench currents into copies of the bias block's diodes, a quarter and an eighth of a ring
* source, at the diode currents of the macro near 1 MHz
* The signoff netlist holds only the ring's own cells, so the n stack is written out here.
ibn vdd vbn {in_bias}
rbn vdd vbn 1g
xn1 vbn vbn n1 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn2 n1 vbn n2 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn3 n2 vbn n3 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn4 n3 vbn n4 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn5 n4 vbn n5 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn6 n5 vbn n6 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn7 n6 vbn n7 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn8 n7 vbn n8 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn9 n8 vbn n9 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn10 n9 vbn n10 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn11 n10 vbn n11 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn12 n11 vbn n12 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn13 n12 vbn n13 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn14 n13 vbn n14 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn15 n14 vbn n15 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn16 n15 vbn n16 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn17 n16 vbn n17 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn18 n17 vbn n18 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn19 n18 vbn n19 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
xn20 n19 vbn 0 0 sg13_lv_nmos w=1.2u l=0.25u ng=2 m=1
ibp vbp 0 {ip_bias}
rbp vbp 0 1g
xp vbp vbp vdd vdd sg13_lv_pmos w=0.75u l=2.4u ng=1 m=1

* ready after the bias has settled, enable high from the start
vok ok_source 0 pwl(0 0 2u 0 2.01u {supply})
rok ok_source ok 5k
ven en_source 0 pwl(0 0 1u {supply})
ren en_source en 5k

xdut en vbn vbp ok a0 a1 a2 a3 r0 r1 r2 r3 rest vdd 0 lsp_ring

* each a_k and r_k drives an input inverter of the pulse former
.subckt ring_load in vdd vss
xn out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xp out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
cw in vss 2f
.ends ring_load
xla0 a0 vdd 0 ring_load
xla1 a1 vdd 0 ring_load
xla2 a2 vdd 0 ring_load
xla3 a3 vdd 0 ring_load
xlr0 r0 vdd 0 ring_load
xlr1 r1 vdd 0 ring_load
xlr2 r2 vdd 0 ring_load
xlr3 r3 vdd 0 ring_load

.control
set wr_singlescale
set wr_vecnames
save v(a0) v(a1) v(a2) v(a3) v(r0) v(r1) v(r2) v(r3)
* released at 2 us, then four periods to settle and four to measure
tran 1n 12u 0 5n
wrdata ring.txt v(a0) v(a1) v(a2) v(a3) v(r0) v(r1) v(r2) v(r3)
.endc
.end
