* LargeSpanPulser trim DAC and bias block, power-up with trim and reference steps

.param ramp=1u
.param iref_nom=33n
.param iref_low=1.65n
.param iref_high=165n
.param edge=1n

* supplies, with one of their own for the dummy ring devices
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vring vdd_ring 0 pwl(0 0 {ramp} {vdd})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})

* reference current through a source impedance, ramped with the supply
iref src 0 pwl(0 0 {ramp} {iref_nom} 8.5u {iref_nom} {8.5u+edge} {iref_low}
+ 10.5u {iref_low} {10.5u+edge} {iref_high} 11.5u {iref_high} {11.5u+edge} {iref_nom})
rsrc iref src 10meg
* The source has a capacitance of its own, because without it the solver stalls whenever the
* pin briefly cannot supply the forced current.
csrc src 0 10f

* trim word 32, stepped to 0 and back while the bias runs
vt5 t5src 0 pwl(0 0 {ramp} {vdd} 6.5u {vdd} {6.5u+edge} 0 7.5u 0 {7.5u+edge} {vdd})
rt5 t5src t5 1k
vrest rest 0 0

xdac iref 0 0 0 0 0 t5 idac vdd 0 lsp_dac
xbias idac rest vbn vbp bias_ok vdd 0 lsp_bias

* ring load on VBN, 8 starving and 4 delay-stage devices with drains at mid-supply
vsensen sensen mid 0
xn0 sensen vbn 0 0 sg13_lv_nmos w=4.8u l=5u ng=1 m=1
xn1 mid vbn 0 0 sg13_lv_nmos w=4.8u l=5u ng=1 m=1
xn2 mid vbn 0 0 sg13_lv_nmos w=4.8u l=5u ng=1 m=1
xn3 mid vbn 0 0 sg13_lv_nmos w=4.8u l=5u ng=1 m=1
xn4 mid vbn 0 0 sg13_lv_nmos w=4.8u l=5u ng=1 m=1
xn5 mid vbn 0 0 sg13_lv_nmos w=4.8u l=5u ng=1 m=1
xn6 mid vbn 0 0 sg13_lv_nmos w=4.8u l=5u ng=1 m=1
xn7 mid vbn 0 0 sg13_lv_nmos w=4.8u l=5u ng=1 m=1
xn8 mid vbn 0 0 sg13_lv_nmos w=2.4u l=5u ng=1 m=1
xn9 mid vbn 0 0 sg13_lv_nmos w=2.4u l=5u ng=1 m=1
xn10 mid vbn 0 0 sg13_lv_nmos w=2.4u l=5u ng=1 m=1
xn11 mid vbn 0 0 sg13_lv_nmos w=2.4u l=5u ng=1 m=1

* ring load on VBP
vsensep mid sensep 0
xp0 sensep vbp vdd_ring vdd_ring sg13_lv_pmos w=6u l=2.4u ng=1 m=1
xp1 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=6u l=2.4u ng=1 m=1
xp2 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=6u l=2.4u ng=1 m=1
xp3 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=6u l=2.4u ng=1 m=1
xp4 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=6u l=2.4u ng=1 m=1
xp5 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=6u l=2.4u ng=1 m=1
xp6 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=6u l=2.4u ng=1 m=1
xp7 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=6u l=2.4u ng=1 m=1
xp8 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=3u l=2.4u ng=1 m=1
xp9 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=3u l=2.4u ng=1 m=1
xp10 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=3u l=2.4u ng=1 m=1
xp11 mid vbp vdd_ring vdd_ring sg13_lv_pmos w=3u l=2.4u ng=1 m=1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save v(vdd) v(bias_ok) i(vsensen) i(vsensep) i(vdd)
tran 5n 12.5u 0 10n

* comparisons use gt and ge, since a bare greater-than sign redirects output in ngspice
let isn = abs(i(vsensen))
let isp = abs(i(vsensep))
let supply = -i(vdd)
let ok = v(bias_ok)
let supplyv = v(vdd)
linearize supplyv ok isn isp supply

* A failed meas keeps its old value, so every value is preset and checked, and a run that
* stopped early prints no figure.
let complete = time[length(time) - 1] ge 12.4u
let vfinal = supplyv[length(supplyv) - 1]
let t90 = -1
let tok = -1
let nsettled = -1
let psettled = -1
let supplysettled = -1
if complete
  meas tran t90 when supplyv=0.9*vfinal rise=1
  meas tran tok when ok=0.5*vfinal rise=1
  meas tran nsettled avg isn from=6u to=6.5u
  meas tran psettled avg isp from=6u to=6.5u
  meas tran supplysettled avg supply from=6u to=6.5u
end
let valid = complete * (t90 gt 0) * (nsettled gt 0) * (psettled gt 0) * (supplysettled gt 0)

if valid
  * last moment before the steps with a starving current more than 10% off
  * The currents are averaged over 50 ns, which keeps the displacement current of the ns-long
  * switching kicks out of the test.
  let samples = length(time)
  let span = samples - 10
  let navg = isn[0, span - 1]
  let pavg = isp[0, span - 1]
  let shift = 1
  repeat 9
    let navg = navg + isn[shift, span - 1 + shift]
    let pavg = pavg + isp[shift, span - 1 + shift]
    let shift = shift + 1
  end
  let navg = navg / 10
  let pavg = pavg / 10
  let mid = time[5, span + 4]
  let early = mid lt 6.5u
  let outn = early * (abs(navg - nsettled) gt 0.1 * nsettled)
  let outp = early * (abs(pavg - psettled) gt 0.1 * psettled)
  let nlast = vecmax(outn * mid)
  let plast = vecmax(outp * mid)

  * falling edges of BIAS_OK after its first rise
  let high = ok gt 0.5 * vfinal
  let before = high[0, samples - 2]
  let after = high[1, samples - 1]
  let late = time[1, samples - 1] gt tok
  let falls = mean(before * (1 - after) * late) * (samples - 1)

  if tok gt 0
    let oktime = (tok - t90) * 1e6
    let oklow = (tok ge nlast) * (tok ge plast)
    echo "ok_time_us = $&oktime"
    echo "ok_low_at_start = $&oklow"
    echo "step_glitches = $&falls"
  else
    echo "bias_ok never rose, so ok_time_us, ok_low_at_start and step_glitches are not printed"
  end
  let nna = nsettled * 1e9
  let pna = psettled * 1e9
  let supplyna = supplysettled * 1e9
  echo "is_n_na = $&nna"
  echo "is_p_na = $&pna"
  echo "supply_na = $&supplyna"
else
  echo "the transient did not complete or a settled value is missing, so no figure is printed"
end
.endc
.end
