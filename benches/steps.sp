* LargeSpanPulser steps: IREF and TRIM stepped while the ring runs, then EN low, IREF off and on, EN high
.include $ROOT/spice/lsp_cell.spice
.include $ROOT/spice/lsp_ring.spice
.include $ROOT/spice/lsp_pulse.spice
.include $ROOT/spice/lsp_top.spice

* charge tolerance for the fF nodes of the ring: with the default the runs at 1.2 nA and
* 1.65 nA stop with "timestep too small" in a regenerative snap
.option chgtol=1e-16

* times in us, currents in nA
.param iref_run=30 iref_low=1.65 iref_high=165
.param t_low=8 t_high=108 t_back=110 t_run=210 t_trim0=215 t_trim32=223
.param t_stop=229 t_off=230 t_on=250 t_start=251
.param edge=0.02

* supply ramp, 90% at 0.9 us
vdd vdd_source 0 pwl(0 0 1u {vdd})
rdd vdd_source vdd 1

* reference current from a bench source with its compliance near 0 V, set in nA by iref_set,
* and the pin's wire
vset iref_set 0 pwl(0 {iref_run}
+ {t_low*1e-6} {iref_run} {(t_low+edge)*1e-6} {iref_low}
+ {t_high*1e-6} {iref_low} {(t_high+edge)*1e-6} {iref_high}
+ {t_back*1e-6} {iref_high} {(t_back+edge)*1e-6} {iref_low}
+ {t_run*1e-6} {iref_low} {(t_run+edge)*1e-6} {iref_run}
+ {t_off*1e-6} {iref_run} {(t_off+edge)*1e-6} 0
+ {t_on*1e-6} 0 {(t_on+edge)*1e-6} {iref_run})
bref iref 0 i=v(iref_set)*1e-9*(1-exp(-v(iref)/20m))
rref iref 0 1T
cref iref 0 100f

* trim word 32, then 0, then 32 again through its drivers' resistance
vt0 t0_source 0 0
rt0 t0_source t0 10k
vt1 t1_source 0 0
rt1 t1_source t1 10k
vt2 t2_source 0 0
rt2 t2_source t2 10k
vt3 t3_source 0 0
rt3 t3_source t3 10k
vt4 t4_source 0 0
rt4 t4_source t4 10k
vt5 t5_source 0 pwl(0 0 1u {vdd} {t_trim0*1e-6} {vdd} {(t_trim0+0.002)*1e-6} 0
+ {t_trim32*1e-6} 0 {(t_trim32+0.002)*1e-6} {vdd})
rt5 t5_source t5 10k

* enable rises with the supply
ven en_source 0 pwl(0 0 1u {vdd} {t_stop*1e-6} {vdd} {(t_stop+0.002)*1e-6} 0
+ {t_start*1e-6} 0 {(t_start+0.002)*1e-6} {vdd})
ren en_source en 5k

xdut iref en t0 t1 t2 t3 t4 t5 ph0 ph1 ph2 ph3 clk vdd 0 lsp_top
cph0 ph0 0 10f
cph1 ph1 0 10f
cph2 ph2 0 10f
cph3 ph3 0 10f
cclk clk 0 10f

* pacing sources: ngspice steps from each breakpoint with 0.1, 0.2, 0.4 and 0.3 of the gap
* between corners, so corners T/80 apart cap the step near T/200 while the ring runs at 1 MHz
* (0 to 8 us, 210 to 231 us with TRIM = 0 at 0.63 MHz included, and 249 to 259 us) or
* at 5 MHz (108 to 110 us). Elsewhere the 100 ns limit of the tran line is T/200 at 50 kHz.
vpace1 pace1 0 pulse(0 1 0 12.5n 12.5n 12.5n 50n 160)
rpace1 pace1 0 1k
vpace2 pace2 0 pulse(0 1 {t_high*1e-6} 2.5n 2.5n 2.5n 10n 200)
rpace2 pace2 0 1k
vpace3 pace3 0 pulse(0 1 {t_run*1e-6} 12.5n 12.5n 12.5n 50n 420)
rpace3 pace3 0 1k
vpace4 pace4 0 pulse(0 1 {(t_on-1)*1e-6} 12.5n 12.5n 12.5n 50n 200)
rpace4 pace4 0 1k

.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph1) v(ph2) v(ph3) v(clk) v(en) v(iref) v(t5) v(xdut.aid) v(xdut.run) v(xdut.vbn) v(xdut.vbp)
tran 100n 259u 0 100n
wrdata steps.txt v(ph0) v(ph1) v(ph2) v(ph3) v(clk) v(en) v(iref) v(t5) v(xdut.aid) v(xdut.run) v(xdut.vbn) v(xdut.vbp)
.endc
.end
