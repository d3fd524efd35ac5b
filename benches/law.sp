* LargeSpanPulser bias law: starving current over IREF at TRIM = 32 over the pin's range, and the leakage floor

.param iref=30n

vdd vdd 0 {vdd}

* reference current through its source impedance
iin src 0 {iref}
rin iref src 10meg
csrc src 0 100f

* trim word 32 through its drivers' resistance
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
vt5 t5_source 0 {vdd}
rt5 t5_source t5 10k

* bias chain as wired in lsp_top
xdac iref t0 t1 t2 t3 t4 t5 idac vdd 0 lsp_dac
xbias idac aid vbn vbp vdd 0 lsp_bias
xstart vbp aid run vdd 0 lsp_start
crun run 0 10f

* the latches of lsp_start start in their run state. A plain operating point finds no solution
* at ff, so each point is a transient of two periods: the law is read at its start and the
* latches are checked at its end.
.ic v(xstart.cs)={vdd} v(xstart.ca)={vdd} v(xstart.rst)=0 v(aid)=0 v(run)={vdd}

* c1 of a ring cell with its output held at mid-supply, n half and p half conducting. The
* switch gates are fed through their own zero sources, because their gate current ends in
* the measured supply pin (about 2 nA at ff) and is taken off the source current.
xcn inn vbn vbp vdd outn vdd vssn lsp_cinv
vinn vdd inn 0
vmidn outn 0 {vdd/2}
vsn vssn 0 0
xcp inp vbn vbp vdd outp vddp 0 lsp_cinv
vinp inp 0 0
vmidp outp 0 {vdd/2}
vdp vdd vddp 0

* c2 of a ring cell, n half conducting
xgn ing ing vbn vbp 0 outg vdd vssg lsp_cinv_gated
ving vdd ing 0
vmidg outg 0 {vdd/2}
vsg vssg 0 0

* chains with AID held by the bench: low for the run-state bias of the copies below, which
* must not hang on whether lsp_start holds its run state, and high for the start aid's currents
* and for the aid's level against the running lines
vrstr rstr 0 0
iinr srcr 0 {iref}
rinr irefr srcr 10meg
csrcr srcr 0 100f
xdacr irefr t0 t1 t2 t3 t4 t5 idacr vdd 0 lsp_dac
xbiasr idacr rstr vbnr vbpr vdd 0 lsp_bias
vrsta rsta 0 {vdd}
iina srca 0 {iref}
rina irefa srca 10meg
csrca srca 0 100f
xdaca irefa t0 t1 t2 t3 t4 t5 idaca vdd 0 lsp_dac
xbiasa idaca rsta vbna vbpa vdd 0 lsp_bias

* on and off copies of every iref-scaled nmos stack, drains and gates set from the IREF_LOW point

* ring c1 and c2 n sources on the run-state bias and with their gate line at VSS. The delay
* stage's source is not copied because its timed node is inside lsp_delay, and its segments
* are those of c1 at half the width, so it has c1's ratio.
xcr inr vbnr vbpr vdd outr vdd vssr lsp_cinv
vinr vdd inr 0
vmidr outr 0 {vdd/2}
vsr vssr 0 0
xgr ingr ingr vbnr vbpr 0 outgr vdd vssgr lsp_cinv_gated
vingr vdd ingr 0
vmidgr outgr 0 {vdd/2}
vsgr vssgr 0 0
xcl inl 0 vbpr vdd outl vdd vssl lsp_cinv
vinl vdd inl 0
vmidl outl 0 {vdd/2}
vsl vssl 0 0
xgl ingl ingl 0 vbpr 0 outgl vdd vssgl lsp_cinv_gated
vingl vdd ingl 0
vmidgl outgl 0 {vdd/2}
vsgl vssgl 0 0

* lsp_bias input diode and p copy
xondiode vbnr ondiode 0 0 lsp_stack_diode
vondiode ondiode 0 0.3
xoffdiode 0 offdiode 0 0 lsp_stack_diode
voffdiode offdiode 0 0.3
xonpcopy vbnr onpcopy 0 0 lsp_stack_narrow
vonpcopy onpcopy 0 0.9
xoffpcopy 0 offpcopy 0 0 lsp_stack_narrow
voffpcopy offpcopy 0 0.9

* start aid stacks, on copies biased as in the chain with AID high
vgvr gvr 0 0.3
vgvbna gvbna 0 0.3
xonreplica gvr onreplica 0 0 lsp_stack_diode
vonreplica onreplica 0 0.3
xoffreplica 0 offreplica 0 0 lsp_stack_diode
voffreplica offreplica 0 0.3
xonnaid gvr onnaid 0 0 lsp_stack_diode
vonnaid onnaid 0 0.9
xoffnaid 0 offnaid 0 0 lsp_stack_diode
voffnaid offnaid 0 0.9
xonaiddiode gvbna onaiddiode 0 0 lsp_stack_aid
vonaiddiode onaiddiode 0 0.3
xoffaiddiode 0 offaiddiode 0 0 lsp_stack_aid
voffaiddiode offaiddiode 0 0.3
xonpaid gvr onpaid 0 0 lsp_stack_paid
vonpaid onpaid 0 0.9
xoffpaid 0 offpaid 0 0 lsp_stack_paid
voffpaid offpaid 0 0.9

.control
set wr_singlescale
set wr_vecnames

* devices of the chain that are off while it runs, each with the branch whose current it
* disturbs: the dac's output (IDAC), the n diode (VBN) or the p diode (VBP)
save all
save @n.xbias.xmnstart1.nsg13_lv_nmos[ids] @n.xbias.xmpstart.nsg13_lv_pmos[ids]
save @n.xbias.xmnaid1.nsg13_lv_nmos[ids] @n.xbias.xmpaidout.nsg13_lv_pmos[ids]
save @n.xbias.xpaid.xm1.nsg13_lv_nmos[ids] @n.xbias.xmpaidsw.nsg13_lv_pmos[ids]
save @n.xbias.xmpdiode.nsg13_lv_pmos[ids]
save @n.xdac.xmpsw0.nsg13_lv_pmos[ids] @n.xdac.xmpsw1.nsg13_lv_pmos[ids] @n.xdac.xmpsw2.nsg13_lv_pmos[ids]
save @n.xdac.xmpsw3.nsg13_lv_pmos[ids] @n.xdac.xmpsw4.nsg13_lv_pmos[ids]

* IREF_LOW and IREF_HIGH are the pin's range. The last point removes IREF: a source that pushes
* 1 pA into the pin stands for its leakage, because a pin left floating has no operating point
* the solver can find.
foreach current 0.27e-9 1.2e-9 3e-9 10e-9 30e-9 100e-9 350e-9 -1e-12
  if $current eq 0.27e-9
    set point = "low"
  end
  if $current eq 1.2e-9
    set point = "1n2"
  end
  if $current eq 3e-9
    set point = "3n"
  end
  if $current eq 10e-9
    set point = "10n"
  end
  if $current eq 30e-9
    set point = "30n"
  end
  if $current eq 100e-9
    set point = "100n"
  end
  if $current eq 350e-9
    set point = "high"
  end
  if $current lt 0
    set point = "removed"
  end
  alter iin = $current
  alter iinr = $current
  alter iina = $current

  * each point runs two periods at 35 nA per MHz, the removed point as long as IREF_LOW's
  let period = 35e-15 / 0.27e-9
  if $current gt 0
    let period = 35e-15 / $current
  end
  let stop = 2 * period
  let step = period / 50
  tran $&step $&stop 0 $&step
  let iref = $current + 0 * time
  let n_current = i(vsn) - i(vinn)
  let p_current = i(vdp) - i(vinp)
  let c2_current = i(vsg) - i(ving)
  wrdata law_{$point}.txt iref n_current p_current c2_current v(vbn) v(vbp) v(idac) v(iref) v(aid) v(run) v(xstart.cs) v(xstart.ca) v(vbnr) v(vbna) v(vbpr) v(vbpa)

  * off devices at IREF_LOW, and the bias of the stack copies
  if $current eq 0.27e-9
    let idac_branch = abs(@n.xbias.xmnrun.nsg13_lv_nmos[ids]) + abs(@n.xbias.xmprun.nsg13_lv_pmos[ids]) + 0 * time
    let p_branch = abs(@n.xbias.xmpdiode.nsg13_lv_pmos[ids]) + 0 * time
    let mnstart1 = abs(@n.xbias.xmnstart1.nsg13_lv_nmos[ids]) + 0 * time
    let mpstart = abs(@n.xbias.xmpstart.nsg13_lv_pmos[ids]) + 0 * time
    let mnaid1 = abs(@n.xbias.xmnaid1.nsg13_lv_nmos[ids]) + 0 * time
    let mpaidout = abs(@n.xbias.xmpaidout.nsg13_lv_pmos[ids]) + 0 * time
    let xpaid = abs(@n.xbias.xpaid.xm1.nsg13_lv_nmos[ids]) + 0 * time
    let mpaidsw = abs(@n.xbias.xmpaidsw.nsg13_lv_pmos[ids]) + 0 * time
    let mpsw0 = abs(@n.xdac.xmpsw0.nsg13_lv_pmos[ids]) + 0 * time
    let mpsw1 = abs(@n.xdac.xmpsw1.nsg13_lv_pmos[ids]) + 0 * time
    let mpsw2 = abs(@n.xdac.xmpsw2.nsg13_lv_pmos[ids]) + 0 * time
    let mpsw3 = abs(@n.xdac.xmpsw3.nsg13_lv_pmos[ids]) + 0 * time
    let mpsw4 = abs(@n.xdac.xmpsw4.nsg13_lv_pmos[ids]) + 0 * time
    wrdata off.txt idac_branch p_branch mnstart1 mpstart mnaid1 mpaidout xpaid mpaidsw mpsw0 mpsw1 mpsw2 mpsw3 mpsw4 v(aid)
    let value = v(vbnr)[0]
    set dvbn = "$&value"
    let value = v(vbpr)[0]
    set dvbp = "$&value"
    let value = v(xbiasa.vr)[0]
    set dvr = "$&value"
    let value = v(xbiasa.pa)[0]
    set dpa = "$&value"
    let value = v(vbna)[0]
    set dvbna = "$&value"
    let value = v(vbpa)[0]
    set dvbpa = "$&value"
    echo "copies biased at VBN $dvbn V and VBP $dvbp V with AID low, VR $dvr V with AID high"
  end
  destroy all
end

* stack copies at IREF_LOW, drain currents read from their drain sources at the start
alter iin = 0.27e-9
alter iinr = 0.27e-9
alter iina = 0.27e-9
alter vondiode = $dvbn
alter voffdiode = $dvbn
alter vonpcopy = $dvbp
alter voffpcopy = $dvbp
alter vonreplica = $dvr
alter voffreplica = $dvr
alter vgvr = $dvr
alter vonnaid = $dpa
alter voffnaid = $dpa
alter vonaiddiode = $dvbna
alter voffaiddiode = $dvbna
alter vgvbna = $dvbna
alter vonpaid = $dvbpa
alter voffpaid = $dvbpa
tran 0.1u 0.2u 0 0.1u
let c1_on = i(vsr) - i(vinr)
let c1_off = i(vsl) - i(vinl)
let c2_on = i(vsgr) - i(vingr)
let c2_off = i(vsgl) - i(vingl)
let diode_on = -i(vondiode)
let diode_off = -i(voffdiode)
let pcopy_on = -i(vonpcopy)
let pcopy_off = -i(voffpcopy)
let replica_on = -i(vonreplica)
let replica_off = -i(voffreplica)
let naid_on = -i(vonnaid)
let naid_off = -i(voffnaid)
let aiddiode_on = -i(vonaiddiode)
let aiddiode_off = -i(voffaiddiode)
let paid_on = -i(vonpaid)
let paid_off = -i(voffpaid)
wrdata leak.txt c1_on c1_off c2_on c2_off diode_on diode_off pcopy_on pcopy_off replica_on replica_off naid_on naid_off aiddiode_on aiddiode_off paid_on paid_off v(rstr)
.endc
.end
