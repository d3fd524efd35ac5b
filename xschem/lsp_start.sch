v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {current-timed start: RST is released when a replica of the ring's p source has charged CS to the Schmitt threshold} 0 -160 0 0 0.3 0.3 {}
T {A fast fall of the bias current against its memory on M discharges CS again, so RST rises when IREF is removed.} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=VBN}
C {ipin.sym} -300 40 0 0 {name=p1 lab=VBP}
C {opin.sym} -300 80 0 0 {name=p2 lab=RST}
C {opin.sym} -300 120 0 0 {name=p3 lab=RUN}
C {iopin.sym} -300 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p5 lab=VSS}
T {release timer} 0 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPREPLICA w=0.75u l=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=CS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBPF}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {an eighth of the ring's p source, so the release time is a fixed share of the period} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CS w=5e-6 l=5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=CS}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=VSS}
T {about 0.3 T to the threshold} 280 45 0 0 0.15 0.15 {}
T {slow copy of VBP for the timer} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPFILT w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l111 lab=VBPF}
C {lab_pin.sym} -20 -240 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 20 -270 0 0 {name=l113 lab=VBP}
C {lab_pin.sym} 20 -240 0 0 {name=l114 lab=VBP}
T {The DAC overshoots about tenfold at power-up and when IREF returns. The timer's gate follows VBP through this resistor, so it does not count the overshoot and RST falls after the lines have settled. Its well is tied to VBP to keep the resistance from rising too far at ss.} -20 -195 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -240 0 0 {name=CF w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 -270 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 300 -210 0 0 {name=l116 lab=VBPF}
T {to VDD, so the timer stays off while the supply ramps} 280 -195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MNREARM w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l7 lab=CS}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=DROP}
C {lab_pin.sym} 580 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VSS}
T {empties the timer while the bias current is falling} 540 45 0 0 0.15 0.15 {}
T {Schmitt trigger on the timer, so the slow node neither chatters nor draws crowbar current for long} 0 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPS1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=SP}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=CS}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MPS2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l15 lab=RST}
C {lab_pin.sym} 240 200 0 0 {name=l16 lab=CS}
C {lab_pin.sym} 280 170 0 0 {name=l17 lab=SP}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNS2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l19 lab=RST}
C {lab_pin.sym} 500 200 0 0 {name=l20 lab=CS}
C {lab_pin.sym} 540 230 0 0 {name=l21 lab=SN}
C {lab_pin.sym} 540 200 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNS1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l23 lab=SN}
C {lab_pin.sym} 760 200 0 0 {name=l24 lab=CS}
C {lab_pin.sym} 800 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l26 lab=VSS}
T {long inputs, for little crowbar current while the timer crosses} -20 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MPSF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=RST}
C {lab_pin.sym} 1060 170 0 0 {name=l29 lab=SP}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNSF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l32 lab=RST}
C {lab_pin.sym} 1320 230 0 0 {name=l33 lab=SN}
C {lab_pin.sym} 1320 200 0 0 {name=l34 lab=VSS}
T {hysteresis} 1020 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPRUN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l35 lab=RUN}
C {lab_pin.sym} -20 360 0 0 {name=l36 lab=RST}
C {lab_pin.sym} 20 330 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 20 360 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MNRUN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l39 lab=RUN}
C {lab_pin.sym} 240 360 0 0 {name=l40 lab=RST}
C {lab_pin.sym} 280 390 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 280 360 0 0 {name=l42 lab=VSS}
T {drives the ring's rest devices and the blanking} -20 405 0 0 0.15 0.15 {}
T {memory of the bias current} 0 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNMEM1 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} -20 560 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 20 590 0 0 {name=l45 lab=M1}
C {lab_pin.sym} 20 560 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 560 0 0 {name=MNMEM2 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l47 lab=M1}
C {lab_pin.sym} 240 560 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 280 590 0 0 {name=l49 lab=M2}
C {lab_pin.sym} 280 560 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=MNMEM3 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 0 {name=l51 lab=M2}
C {lab_pin.sym} 500 560 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 540 590 0 0 {name=l53 lab=M3}
C {lab_pin.sym} 540 560 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 560 0 0 {name=MNMEM4 w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l55 lab=M3}
C {lab_pin.sym} 760 560 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 800 590 0 0 {name=l57 lab=M}
C {lab_pin.sym} 800 560 0 0 {name=l58 lab=VSS}
T {about 10 Mohm in triode, with CM a few us, so M lags a fast fall of VBN. CM must stay large against the gates of these devices, which couple the supply ramp into M.} -20 605 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 560 0 0 {name=CM w=12e-6 l=12e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 530 0 0 {name=l59 lab=M}
C {lab_pin.sym} 1040 590 0 0 {name=l60 lab=VSS}
T {fall detector: K falls when the present current is less than half the remembered one} 0 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MPNOW w=0.375u l=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l61 lab=K}
C {lab_pin.sym} -20 760 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 20 730 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 20 760 0 0 {name=l64 lab=VDD}
T {IDAC / 2, the present current} -20 805 0 0 0.15 0.15 {}
C {lsp_stack_narrow.sym} 360 760 0 0 {name=XBEFORE1}
C {lab_pin.sym} 300 760 0 0 {name=l65 lab=M}
C {lab_pin.sym} 420 760 0 0 {name=l66 lab=K}
C {lab_pin.sym} 420 780 0 0 {name=l67 lab=KS}
C {lab_pin.sym} 420 800 0 0 {name=l68 lab=VSS}
C {lsp_stack_narrow.sym} 660 760 0 0 {name=XBEFORE2}
C {lab_pin.sym} 600 760 0 0 {name=l69 lab=M}
C {lab_pin.sym} 720 760 0 0 {name=l70 lab=KS}
C {lab_pin.sym} 720 780 0 0 {name=l71 lab=KS2}
C {lab_pin.sym} 720 800 0 0 {name=l72 lab=VSS}
C {lsp_stack_narrow.sym} 960 760 0 0 {name=XBEFORE3}
C {lab_pin.sym} 900 760 0 0 {name=l117 lab=M}
C {lab_pin.sym} 1020 760 0 0 {name=l118 lab=KS2}
C {lab_pin.sym} 1020 780 0 0 {name=l119 lab=KS3}
C {lab_pin.sym} 1020 800 0 0 {name=l120 lab=VSS}
C {lsp_stack_narrow.sym} 1260 760 0 0 {name=XBEFORE4}
C {lab_pin.sym} 1200 760 0 0 {name=l121 lab=M}
C {lab_pin.sym} 1320 760 0 0 {name=l122 lab=KS3}
C {lab_pin.sym} 1320 780 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1320 800 0 0 {name=l124 lab=VSS}
T {IDAC / 4, the remembered current, four diode copies in series} 300 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MPK1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l73 lab=KP}
C {lab_pin.sym} -20 920 0 0 {name=l74 lab=K}
C {lab_pin.sym} 20 890 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 920 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 920 0 0 {name=MPK2 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 950 0 0 {name=l77 lab=DROP}
C {lab_pin.sym} 240 920 0 0 {name=l78 lab=K}
C {lab_pin.sym} 280 890 0 0 {name=l79 lab=KP}
C {lab_pin.sym} 280 920 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 920 0 0 {name=MNK2 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 890 0 0 {name=l81 lab=DROP}
C {lab_pin.sym} 500 920 0 0 {name=l82 lab=K}
C {lab_pin.sym} 540 950 0 0 {name=l83 lab=KN}
C {lab_pin.sym} 540 920 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 920 0 0 {name=MNK1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 890 0 0 {name=l85 lab=KN}
C {lab_pin.sym} 760 920 0 0 {name=l86 lab=K}
C {lab_pin.sym} 800 950 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 800 920 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 920 0 0 {name=MPKF w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 950 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1020 920 0 0 {name=l90 lab=DROP}
C {lab_pin.sym} 1060 890 0 0 {name=l91 lab=KP}
C {lab_pin.sym} 1060 920 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 920 0 0 {name=MNKF w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 890 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1280 920 0 0 {name=l94 lab=DROP}
C {lab_pin.sym} 1320 950 0 0 {name=l95 lab=KN}
C {lab_pin.sym} 1320 920 0 0 {name=l96 lab=VSS}
T {Schmitt trigger on K, which moves slowly} -20 965 0 0 0.15 0.15 {}
T {wire loads} 0 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1120 0 0 {name=CWRUN C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l97 lab=RUN}
C {lab_pin.sym} 0 1150 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1120 0 0 {name=CWRST C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 160 1090 0 0 {name=l99 lab=RST}
C {lab_pin.sym} 160 1150 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1120 0 0 {name=CWK C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 320 1090 0 0 {name=l101 lab=K}
C {lab_pin.sym} 320 1150 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1120 0 0 {name=CWDROP C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 480 1090 0 0 {name=l103 lab=DROP}
C {lab_pin.sym} 480 1150 0 0 {name=l104 lab=VSS}
T {The drop line needs its wire load in the netlist. Without it the regenerative switch of the Schmitt trigger on K stops the transient with a time step of 1e-20 s.} 460 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 1120 0 0 {name=CWCS C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 640 1090 0 0 {name=l105 lab=CS}
C {lab_pin.sym} 640 1150 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1120 0 0 {name=CWVBPF C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 1090 0 0 {name=l107 lab=VBPF}
C {lab_pin.sym} 800 1150 0 0 {name=l108 lab=VSS}
