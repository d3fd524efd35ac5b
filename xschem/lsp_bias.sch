v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {starving gate lines VBN and VBP, with a start aid while AID is high} 0 -160 0 0 0.3 0.3 {}
T {Every n device is a stack of 20 segments of L = 0.25 um like the ring's sources. The kit's current per um depends on finger width, so each diode finger is half the width of a ring source finger (0.6 um n, 0.75 um p).} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IDAC}
C {ipin.sym} -300 40 0 0 {name=p1 lab=AID}
C {opin.sym} -300 80 0 0 {name=p2 lab=VBN}
C {opin.sym} -300 120 0 0 {name=p3 lab=VBP}
C {iopin.sym} -300 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p5 lab=VSS}
T {run path} 0 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNRUN w=2.4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IDAC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AIDB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {joins IDAC to the line's diode while running} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MPRUN w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l200 lab=IDAC}
C {lab_pin.sym} 140 0 0 0 {name=l201 lab=AID}
C {lab_pin.sym} 180 30 0 0 {name=l202 lab=VBN}
C {lab_pin.sym} 180 0 0 0 {name=l203 lab=VDD}
T {At ss and 260 nA VBN sits near 0.55 V and MNRUN is barely on, so this p half carries IDAC with a few mV of drop and leaves the DAC its headroom.} 140 45 0 0 0.15 0.15 {}
C {lsp_stack_diode.sym} 360 0 0 0 {name=XDIODE}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 420 20 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 40 0 0 {name=l8 lab=VSS}
T {n diode, a quarter of a ring source, so each source carries 4 IDAC} 300 60 0 0 0.15 0.15 {}
C {lsp_stack_narrow.sym} 660 0 0 0 {name=XPCOPY}
C {lab_pin.sym} 600 0 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 720 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 720 20 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 720 40 0 0 {name=l12 lab=VSS}
T {p branch at half IDAC} 600 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPDIODE w=0.75u l=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 1240 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1280 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=VDD}
T {p diode, an eighth of the ring's 6/2.4 um source, so each p source carries what each n source does} 1240 45 0 0 0.15 0.15 {}
T {start aid: IDAC is steered to a replica diode on a small node, and copies of it drive both lines with eight and seven times the g_m} 0 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNSTART1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l21 lab=IDAC}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=AID}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=SR}
C {lab_pin.sym} 20 240 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=MNSTART2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l25 lab=SR}
C {lab_pin.sym} 240 240 0 0 {name=l26 lab=AID}
C {lab_pin.sym} 280 270 0 0 {name=l27 lab=VR}
C {lab_pin.sym} 280 240 0 0 {name=l28 lab=VSS}
T {two in series, so the off path leaks little of IDAC at ff} -20 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 240 0 0 {name=MPSTART w=0.6u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 210 0 0 {name=l204 lab=IDAC}
C {lab_pin.sym} 1140 240 0 0 {name=l205 lab=AIDB}
C {lab_pin.sym} 1180 270 0 0 {name=l206 lab=VR}
C {lab_pin.sym} 1180 240 0 0 {name=l207 lab=VDD}
T {p half of the steering switch: the n pair drops 0.26 V at ss, which took the DAC out of regulation while AID was high. Its gate sits at VDD while running, far below its source, so it does not leak.} 1140 285 0 0 0.15 0.15 {}
C {lsp_stack_diode.sym} 600 240 0 0 {name=XREPLICA}
C {lab_pin.sym} 540 240 0 0 {name=l29 lab=VR}
C {lab_pin.sym} 660 240 0 0 {name=l30 lab=VR}
C {lab_pin.sym} 660 260 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 660 280 0 0 {name=l32 lab=VSS}
T {replica of the n diode on a node with little gate load} 540 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=MNPARK w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l33 lab=VR}
C {lab_pin.sym} 880 240 0 0 {name=l34 lab=AIDB}
C {lab_pin.sym} 920 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 920 240 0 0 {name=l36 lab=VSS}
T {parks the replica line, so every aid copy is off while running} 880 285 0 0 0.15 0.15 {}
C {lsp_stack_diode.sym} 60 440 0 0 {name=XNAID}
C {lab_pin.sym} 0 440 0 0 {name=l37 lab=VR}
C {lab_pin.sym} 120 440 0 0 {name=l38 lab=PA}
C {lab_pin.sym} 120 460 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 120 480 0 0 {name=l40 lab=VSS}
T {copy of IDAC for the n aid} 0 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=MPAIDDIODE w=1u l=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l41 lab=PA}
C {lab_pin.sym} 280 440 0 0 {name=l42 lab=PA}
C {lab_pin.sym} 320 410 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 320 440 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 440 0 0 {name=MPAIDOUT w=8u l=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 470 0 0 {name=l45 lab=VBN}
C {lab_pin.sym} 540 440 0 0 {name=l46 lab=PA}
C {lab_pin.sym} 580 410 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 580 440 0 0 {name=l48 lab=VDD}
T {eight IDAC into the line, for the diode and the aid} 540 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 440 0 0 {name=MPAIDOFF w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 470 0 0 {name=l49 lab=PA}
C {lab_pin.sym} 800 440 0 0 {name=l50 lab=AID}
C {lab_pin.sym} 840 410 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 840 440 0 0 {name=l52 lab=VDD}
T {holds the aid mirror off while running} 800 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNAID1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} -20 640 0 0 {name=l54 lab=AID}
C {lab_pin.sym} 20 670 0 0 {name=l55 lab=AS}
C {lab_pin.sym} 20 640 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=MNAID2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 0 {name=l57 lab=AS}
C {lab_pin.sym} 240 640 0 0 {name=l58 lab=AID}
C {lab_pin.sym} 280 670 0 0 {name=l59 lab=AN}
C {lab_pin.sym} 280 640 0 0 {name=l60 lab=VSS}
T {joins the aid diodes to the line, two in series for low leakage} -20 685 0 0 0.15 0.15 {}
C {lsp_stack_aid.sym} 600 640 0 0 {name=XAIDDIODE}
C {lab_pin.sym} 540 640 0 0 {name=l61 lab=VBN}
C {lab_pin.sym} 660 640 0 0 {name=l62 lab=AN}
C {lab_pin.sym} 660 660 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 660 680 0 0 {name=l64 lab=VSS}
T {fifteen narrow fingers beside the n diode's two. With 0.58 um fingers the line sits within 0.3 mV of its running level at tt, ss and ff, so nothing moves when the aid ends, and it settles about eight times faster while AID is high.} 540 700 0 0 0.15 0.15 {}
C {lsp_stack_paid.sym} 60 840 0 0 {name=XPAID}
C {lab_pin.sym} 0 840 0 0 {name=l73 lab=VR}
C {lab_pin.sym} 120 840 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 120 860 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 120 880 0 0 {name=l76 lab=VSS}
T {six IDAC into the p line while starting} 0 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 840 0 0 {name=MPAIDDIODEP w=4.5u l=2.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 0 {name=l85 lab=PD}
C {lab_pin.sym} 940 840 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 980 810 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 980 840 0 0 {name=l88 lab=VDD}
T {six p diodes beside the one, so the line holds its level} 940 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 840 0 0 {name=MPAIDSW w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 870 0 0 {name=l89 lab=VBP}
C {lab_pin.sym} 1200 840 0 0 {name=l90 lab=AIDB}
C {lab_pin.sym} 1240 810 0 0 {name=l91 lab=PD}
C {lab_pin.sym} 1240 840 0 0 {name=l92 lab=VDD}
T {drain-side switch, small so its channel charge barely moves VBP at the release, and long for a low off current at ff} 1200 885 0 0 0.15 0.15 {}
T {AID inverse} 0 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPINV w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l93 lab=AIDB}
C {lab_pin.sym} -20 1080 0 0 {name=l94 lab=AID}
C {lab_pin.sym} 20 1050 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 20 1080 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1080 0 0 {name=MNINV w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1050 0 0 {name=l97 lab=AIDB}
C {lab_pin.sym} 240 1080 0 0 {name=l98 lab=AID}
C {lab_pin.sym} 280 1110 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 280 1080 0 0 {name=l100 lab=VSS}
T {wire loads} 600 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 1080 0 0 {name=CWVBN C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 1050 0 0 {name=l101 lab=VBN}
C {lab_pin.sym} 600 1110 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 1080 0 0 {name=CWVBP C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 760 1050 0 0 {name=l103 lab=VBP}
C {lab_pin.sym} 760 1110 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 1080 0 0 {name=CWVR C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 920 1050 0 0 {name=l105 lab=VR}
C {lab_pin.sym} 920 1110 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 1080 0 0 {name=CWIDAC C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 1050 0 0 {name=l107 lab=IDAC}
C {lab_pin.sym} 1080 1110 0 0 {name=l108 lab=VSS}
