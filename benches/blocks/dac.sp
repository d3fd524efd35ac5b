* LargeSpanPulser trim DAC, gain, range, step and MSB carry

.param iref_value=33n

vdd vdd 0 {vdd}

* reference current through a source impedance, one copy for each DAC instance
i0 src0 0 {iref_value}
r0 iref0 src0 10meg
i31 src31 0 {iref_value}
r31 iref31 src31 10meg
i32 src32 0 {iref_value}
r32 iref32 src32 10meg
i63 src63 0 {iref_value}
r63 iref63 src63 10meg

* one DAC at each code of interest
xdac0 iref0 0 0 0 0 0 0 out0 vdd 0 lsp_dac
xdac31 iref31 vdd vdd vdd vdd vdd 0 out31 vdd 0 lsp_dac
xdac32 iref32 0 0 0 0 0 vdd out32 vdd 0 lsp_dac
xdac63 iref63 vdd vdd vdd vdd vdd vdd out63 vdd 0 lsp_dac

* dummy load, the input diode of the bias block with four ring segments in series
.subckt dac_load IN VSS
xs1 IN IN n1 VSS sg13_lv_nmos w=2.4u l=8u ng=1 m=1
xs2 n1 IN n2 VSS sg13_lv_nmos w=2.4u l=8u ng=1 m=1
xs3 n2 IN n3 VSS sg13_lv_nmos w=2.4u l=8u ng=1 m=1
xs4 n3 IN VSS VSS sg13_lv_nmos w=2.4u l=8u ng=1 m=1
.ends dac_load
vm0 out0 l0 0
xl0 l0 0 dac_load
vm31 out31 l31 0
xl31 l31 0 dac_load
vm32 out32 l32 0
xl32 l32 0 dac_load
vm63 out63 l63 0
xl63 l63 0 dac_load

.control
set num_threads=1
foreach point 33n 1.65n
  alterparam iref_value=$point
  reset
  op
  if $point eq 33n
    set suffix = ""
    let iref = 33e-9
  else
    set suffix = "_50k"
    let iref = 1.65e-9
  end

  * a failed operating point leaves no currents, so each ratio is preset and checked first
  let c0 = -1
  let c31 = -1
  let c32 = -1
  let c63 = -1
  let c0 = i(vm0) / iref
  let c31 = i(vm31) / iref
  let c32 = i(vm32) / iref
  let c63 = i(vm63) / iref
  if c0 gt 0 & c32 gt c0 & c63 gt c32
    let lsb = (c63 - c0) / 63
    let g0rel = c0 / c32
    let g63rel = c63 / c32
    let lsbpct = 100 * lsb / c32
    let carry = (c32 - c31) / lsb
    echo "g32$suffix = $&c32"
    echo "g0_rel$suffix = $&g0rel"
    echo "g63_rel$suffix = $&g63rel"
    echo "lsb_pct$suffix = $&lsbpct"
    echo "carry_lsb$suffix = $&carry"
  else
    echo "DAC currents at $point are not ordered, so its figures are not printed"
  end
end
.endc
.end
