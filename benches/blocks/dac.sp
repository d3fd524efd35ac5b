* LargeSpanPulser trim DAC, gain, range, step and MSB carry

.param iref_value=30n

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

* off copies of the current path, drains 0.6 V below VDD
.include $ROOT/benches/blocks/lsp_dac_off.spice
voffbias offbias 0 {vdd - 0.6}

* one DAC at each code of interest
xdac0 iref0 0 0 0 0 0 0 out0 vdd 0 lsp_dac
xdac31 iref31 vdd vdd vdd vdd vdd 0 out31 vdd 0 lsp_dac
xdac32 iref32 0 0 0 0 0 vdd out32 vdd 0 lsp_dac
xdac63 iref63 vdd vdd vdd vdd vdd vdd out63 vdd 0 lsp_dac

* dummy load, the input diode of the bias block: 20 segments in series, gate on the top drain
.subckt dac_load IN VSS
xs1 IN IN n1 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs2 n1 IN n2 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs3 n2 IN n3 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs4 n3 IN n4 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs5 n4 IN n5 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs6 n5 IN n6 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs7 n6 IN n7 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs8 n7 IN n8 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs9 n8 IN n9 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs10 n9 IN n10 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs11 n10 IN n11 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs12 n11 IN n12 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs13 n12 IN n13 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs14 n13 IN n14 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs15 n14 IN n15 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs16 n15 IN n16 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs17 n16 IN n17 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs18 n17 IN n18 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs19 n18 IN n19 VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
xs20 n19 IN VSS VSS sg13_lv_nmos w=1.2u l=0.25u ng=1 m=1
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
let g32_points = vector(4)
let g32_points = g32_points - 1
let point_index = 0
* IREF_LOW and IREF_HIGH are the pin's range, 30 nA the 1 MHz point
foreach point 30n 0.27n 1.2n 350n
  alterparam iref_value=$point
  reset
  op
  if $point eq 30n
    set suffix = ""
    let iref = 30e-9
  end
  if $point eq 0.27n
    set suffix = "_low"
    let iref = 0.27e-9
  end
  if $point eq 1.2n
    set suffix = "_1n2"
    let iref = 1.2e-9
  end
  if $point eq 350n
    set suffix = "_high"
    let iref = 350e-9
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
    let g32_points[point_index] = c32
    echo "g32$suffix = $&c32"
    echo "g0_rel$suffix = $&g0rel"
    echo "g63_rel$suffix = $&g63rel"
    echo "lsb_pct$suffix = $&lsbpct"
    echo "carry_lsb$suffix = $&carry"
  else
    echo "DAC currents at $point are not ordered, so its figures are not printed"
  end

  * off current of each device in the path over its current at TRIM = 63, worst printed
  if $point eq 0.27n
    let off_worst = 0
    let on_current = abs(@n.xdac63.xmpsense.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpsense)) / on_current
    echo "off_mpsense_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpcas.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpcas)) / on_current
    echo "off_mpcas_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpfix.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpfix)) / on_current
    echo "off_mpfix_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpu0.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpu0)) / on_current
    echo "off_mpu0_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpu1.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpu1)) / on_current
    echo "off_mpu1_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpu2.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpu2)) / on_current
    echo "off_mpu2_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpu3.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpu3)) / on_current
    echo "off_mpu3_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpu4.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpu4)) / on_current
    echo "off_mpu4_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpu5.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpu5)) / on_current
    echo "off_mpu5_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpsw0.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpsw0)) / on_current
    echo "off_mpsw0_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpsw1.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpsw1)) / on_current
    echo "off_mpsw1_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpsw2.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpsw2)) / on_current
    echo "off_mpsw2_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpsw3.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpsw3)) / on_current
    echo "off_mpsw3_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpsw4.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpsw4)) / on_current
    echo "off_mpsw4_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmpsw5.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mpsw5)) / on_current
    echo "off_mpsw5_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    let on_current = abs(@n.xdac63.xmppass.nsg13_lv_pmos[ids])
    let off_ratio = 100 * abs(i(voff_mppass)) / on_current
    echo "off_mppass_pct = $&off_ratio"
    if off_ratio gt off_worst
      let off_worst = off_ratio
    end
    echo "off_worst_pct = $&off_worst"
  end

  * headroom at the top of the range: the pin for the external source, the output for the bias diode
  if $point eq 350n
    let pin_low = v(iref63)
    if v(iref0) lt pin_low
      let pin_low = v(iref0)
    end
    let out_low = v(out0)
    echo "pin_high_v = $&pin_low"
    echo "out_high_v = $&out_low"
    let pass_sd = v(xdac63.d) - v(out63)
    echo "pass_sd_high_v = $&pass_sd"
  end
  let point_index = point_index + 1
end

* G(32) over the IREF range, printed only when every point gave a value
if vecmin(g32_points) gt 0
  let g32_spread = 100 * (vecmax(g32_points) - vecmin(g32_points)) / g32_points[0]
  echo "g32_spread_pct = $&g32_spread"
else
  echo "G(32) is missing at one IREF point, so its spread is not printed"
end
.endc
.end
