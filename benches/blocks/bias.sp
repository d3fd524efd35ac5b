* LargeSpanPulser trim DAC, bias and start on the ring's load: power-up, an enable glitch, re-arm at rest with IREF removed and restored, restart

.param ramp=1u
.param iref_nom=30n
.param glitch=24u
.param stopped=26u
.param removed=28u
.param restored=34u
.param started=38u
.param edge=10n

* charge tolerance for the fF nodes: with the default the run stops with "timestep too small"
* at the pin when the aid ends after the restart
.option chgtol=1e-16

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})

* reference through a source impedance, removed for 6 us while the ring is stopped
iref src 0 pwl(0 0 {ramp} {iref_nom} {removed} {iref_nom} {removed+edge} 0 {restored} 0 {restored+edge} {iref_nom})
rsrc iref src 10meg
* The source has a capacitance of its own, because without it the solver stalls whenever the
* pin briefly cannot supply the forced current.
csrc src 0 10f

* REST as lsp_loop drives it: low while enabled, a 0.3 us glitch, then the ring held at rest
vrest rest_source 0 pwl(0 0 {glitch} 0 {glitch+edge} {vdd} {glitch+0.3u} {vdd} {glitch+0.3u+edge} 0
+ {stopped} 0 {stopped+edge} {vdd} {started} {vdd} {started+edge} 0)
rrest rest_source rest 5k

vt5 t5 0 pwl(0 0 {ramp} {vdd})
xdac iref 0 0 0 0 0 t5 idac vdd 0 lsp_dac
xbias idac aid vbn vbp vdd 0 lsp_bias
xstart vbp rest aid run vdd 0 lsp_start

* ring load on VBN: eight sources and four delay-stage sources, merged by fingers, drains at mid-supply
vsensen mid nd 0
xn1 nd vbn n1 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn2 n1 vbn n2 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn3 n2 vbn n3 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn4 n3 vbn n4 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn5 n4 vbn n5 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn6 n5 vbn n6 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn7 n6 vbn n7 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn8 n7 vbn n8 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn9 n8 vbn n9 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn10 n9 vbn n10 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn11 n10 vbn n11 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn12 n11 vbn n12 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn13 n12 vbn n13 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn14 n13 vbn n14 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn15 n14 vbn n15 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn16 n15 vbn n16 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn17 n16 vbn n17 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn18 n17 vbn n18 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn19 n18 vbn n19 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1
xn20 n19 vbn 0 0 sg13_lv_nmos w=48u l=0.25u ng=40 m=1

* ring load on VBP
vsensep ps mid 0
xp ps vbp vdd vdd sg13_lv_pmos w=60u l=2.4u ng=40 m=1

.control
set num_threads=1
save v(vdd) v(run) v(aid) v(rest) i(vsensen) i(vsensep) i(vdd)
tran 10n 44u 0 20n

let isn = abs(i(vsensen))
let isp = abs(i(vsensep))
let supply = -i(vdd)
let running = v(run)
let aiding = v(aid)
let resting = v(rest)
let supplyv = v(vdd)

* A failed meas keeps its old value, so every value is preset and checked, and a run that
* stopped early prints no figure. The end is read before linearize, which fills in to the
* requested stop.
let ended = time[length(time) - 1]
set ended = "$&ended"
linearize supplyv running aiding resting isn isp supply
let complete = $ended ge 43.9u
let vfinal = supplyv[length(supplyv) - 1]
let t90 = -1
let nsettled = -1
let psettled = -1
let supplysettled = -1
let bias90 = -1
let release = -1
let aidend = -1
let glitchlow = -1
let rearm = -1
let aidrest = -1
let enrelease = -1
let enaidend = -1
let natrelease = -1
let dip = -1
if complete
  meas tran t90 when supplyv=0.9*vfinal rise=1
  meas tran nsettled avg isn from=22u to=23u
  meas tran psettled avg isp from=22u to=23u
  meas tran supplysettled avg supply from=22u to=23u
  meas tran release when running=0.5*vfinal rise=1
  meas tran aidend when aiding=0.5*vfinal fall=1
  meas tran glitchlow min running from=23.9u to=25.9u
  meas tran rearm when running=0.5*vfinal fall=1
  meas tran aidrest max aiding from=27.5u to=37.9u
  meas tran enrelease when running=0.5*vfinal rise=2
  meas tran enaidend when aiding=0.5*vfinal fall=2
end
let valid = complete * (t90 gt 0) * (nsettled gt 0) * (psettled gt 0) * (release gt t90) * (aidend gt release)
let valid = valid * (aidend lt 21u) * (rearm gt 26u) * (enrelease gt 38u) * (enaidend gt enrelease)

if valid
  meas tran bias90 when isn=0.9*nsettled rise=1
  meas tran natrelease find isn at=release
  let dipend = aidend + 3u
  meas tran dip min isn from=aidend to=dipend
  let releaseus = (release - t90) * 1e6
  let afterbiasus = (release - bias90) * 1e6
  let errorpct = 100 * (natrelease - nsettled) / nsettled
  let aidus = (aidend - t90) * 1e6
  let dippct = 100 * (dip - nsettled) / nsettled
  let nna = nsettled * 1e9
  let pna = psettled * 1e9
  let supplyna = supplysettled * 1e9
  let glitchrearms = glitchlow lt 0.5 * vfinal
  let rearmus = (rearm - 26u) * 1e6
  let aidatrest = aidrest gt 0.5 * vfinal
  let enreleaseus = (enrelease - 38u) * 1e6
  let enaidus = (enaidend - 38u) * 1e6
  echo "release_us = $&releaseus"
  echo "release_after_bias_us = $&afterbiasus"
  echo "n_error_at_release_pct = $&errorpct"
  echo "aid_end_us = $&aidus"
  echo "aid_end_dip_pct = $&dippct"
  echo "is_n_na = $&nna"
  echo "is_p_na = $&pna"
  echo "supply_na = $&supplyna"
  echo "glitch_rearms = $&glitchrearms"
  echo "rearm_us = $&rearmus"
  echo "aid_at_rest = $&aidatrest"
  echo "en_release_us = $&enreleaseus"
  echo "en_aid_end_us = $&enaidus"
else
  echo "the transient did not complete, or RUN, AID or the re-arm never moved, so no figure is printed"
end
.endc
.end
