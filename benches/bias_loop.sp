* LargeSpanPulser bias loop gain: the DAC's IREF pin loop by Middlebrook's double injection
* the pin loop is the only linear loop of the bias chain. lsp_bias holds mirrors and diodes, and
* its start aid is switched off by AID in the run state. lsp_start closes positive feedback in its
* two Schmitt triggers and a switched loop through AID and lsp_bias, both of which toggle rather
* than regulate, so they are run as transients in the macro and steps benches, and the law bench
* checks that lsp_start holds its run state at each IREF.
.include $ROOT/benches/lsp_dac_open.spice

.param iref=0.27n b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

vdd vdd 0 {vdd}
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
vt4 t4 0 {vdd*b4}
vt5 t5 0 {vdd*b5}

* reference source as in the macro harness: a bench source with its compliance near 0 V and the
* pin's wire
.subckt reference PIN VSS
bref PIN VSS i={iref}*(1-exp(-v(PIN)/20m))
rref PIN VSS 1T
cref PIN VSS 100f
.ends reference

* ideal source with the same wire
.subckt ideal PIN VSS
iin PIN VSS {iref}
cref PIN VSS 100f
.ends ideal

* the bias block in its run state loads the DAC output
vaid aid_source 0 0
raid aid_source aid 10k

* voltage injection: the source lifts the gate side above the pin
xdacv pinv t0 t1 t2 t3 t4 t5 outv vdd 0 gatev lsp_dac_open
vinj gatev pinv dc 0 ac 1
vrefv pinv refv 0
xrefv refv 0 reference
xbiasv outv aid vbnv vbpv vdd 0 lsp_bias

* current injection into the gate side, the wire current read by a zero source
xdaci pini t0 t1 t2 t3 t4 t5 outi vdd 0 gatei lsp_dac_open
vwire pini gatei dc 0
iinj 0 gatei dc 0 ac 1
xrefi pini 0 reference
xbiasi outi aid vbni vbpi vdd 0 lsp_bias

* the same two injections with the ideal source
xdacv2 pinv2 t0 t1 t2 t3 t4 t5 outv2 vdd 0 gatev2 lsp_dac_open
vinj2 gatev2 pinv2 dc 0 ac 1
xrefv2 pinv2 0 ideal
vdacv2 outv2 idacv2 0
xbiasv2 idacv2 aid vbnv2 vbpv2 vdd 0 lsp_bias
xdaci2 pini2 t0 t1 t2 t3 t4 t5 outi2 vdd 0 gatei2 lsp_dac_open
vwire2 pini2 gatei2 dc 0
iinj2 0 gatei2 dc 0 ac 1
xrefi2 pini2 0 ideal
xbiasi2 outi2 aid vbni2 vbpi2 vdd 0 lsp_bias

.control
set wr_singlescale
set wr_vecnames
* a word such as 1n2 compares equal to any other in ngspice, so the loop runs on numbers
* IREF_LOW and IREF_HIGH are the pin's range and 30 nA the 1 MHz point, with the 1.2 nA and
* 260 nA points of the stability row
foreach current 0.27e-9 1.2e-9 30e-9 260e-9 350e-9
  if $current eq 0.27e-9
    set point = "low"
  end
  if $current eq 1.2e-9
    set point = "1n2"
  end
  if $current eq 30e-9
    set point = "30n"
  end
  if $current eq 260e-9
    set point = "260n"
  end
  if $current eq 350e-9
    set point = "high"
  end
  foreach code 0 32 63
    alterparam iref=$current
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
    if $code eq 32
      let gain = i(vdacv2) / $current
      echo "g32_{$point} = $&gain"
    end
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
