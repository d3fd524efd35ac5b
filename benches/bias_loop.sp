* LargeSpanPulser bias loop gain: the DAC's IREF pin loop by Middlebrook's double injection
.include $ROOT/benches/lsp_dac_open.spice

.param iref=1.2n b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

vdd vdd 0 {vdd}
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
vt4 t4 0 {vdd*b4}
vt5 t5 0 {vdd*b5}

* reference source as in the macro harness: nmos mirror and the pin's wire
.subckt reference PIN VSS
iin VSS gate {iref}
xrefd gate gate VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
xrefo PIN gate VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
cref PIN VSS 100f
.ends reference

* ideal source with the same wire, where the mirror cannot reach the current (ff, 1.2 nA)
.subckt ideal PIN VSS
iin PIN VSS {iref}
cref PIN VSS 100f
.ends ideal

* input diode of the bias block, 20 segments in series
.subckt load IN VSS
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
.ends load

* voltage injection: the source lifts the gate side above the pin
xdacv pinv t0 t1 t2 t3 t4 t5 outv vdd 0 gatev lsp_dac_open
vinj gatev pinv dc 0 ac 1
vrefv pinv refv 0
xrefv refv 0 reference
xloadv outv 0 load

* current injection into the gate side, the wire current read by a zero source
xdaci pini t0 t1 t2 t3 t4 t5 outi vdd 0 gatei lsp_dac_open
vwire pini gatei dc 0
iinj 0 gatei dc 0 ac 1
xrefi pini 0 reference
xloadi outi 0 load

* the same two injections with the ideal source
xdacv2 pinv2 t0 t1 t2 t3 t4 t5 outv2 vdd 0 gatev2 lsp_dac_open
vinj2 gatev2 pinv2 dc 0 ac 1
xrefv2 pinv2 0 ideal
xloadv2 outv2 0 load
xdaci2 pini2 t0 t1 t2 t3 t4 t5 outi2 vdd 0 gatei2 lsp_dac_open
vwire2 pini2 gatei2 dc 0
iinj2 0 gatei2 dc 0 ac 1
xrefi2 pini2 0 ideal
xloadi2 outi2 0 load

.control
set wr_singlescale
set wr_vecnames
foreach point 1n2 260n
  foreach code 0 32 63
    if $point eq 1n2
      alterparam iref=1.2n
    else
      alterparam iref=260n
    end
    if $code eq 0
      alterparam b5=0
      alterparam b4=0
      alterparam b3=0
      alterparam b2=0
      alterparam b1=0
      alterparam b0=0
    end
    if $code eq 32
      alterparam b5=1
      alterparam b4=0
      alterparam b3=0
      alterparam b2=0
      alterparam b1=0
      alterparam b0=0
    end
    if $code eq 63
      alterparam b5=1
      alterparam b4=1
      alterparam b3=1
      alterparam b2=1
      alterparam b1=1
      alterparam b0=1
    end
    reset
    op
    let pin_current = 1e9 * i(vrefv)
    echo "pin_current_{$point}_code{$code}_na = $&pin_current"
    ac dec 40 1 10g
    let tv = -v(pinv) / v(gatev)
    let ti = -i(vwire) / (i(vwire) + 1)
    wrdata loop_{$point}_{$code}.txt tv ti
    let tv = -v(pinv2) / v(gatev2)
    let ti = -i(vwire2) / (i(vwire2) + 1)
    wrdata loop_ideal_{$point}_{$code}.txt tv ti
    destroy all
  end
end
.endc
.end
