v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {current-timed start, re-armed at rest} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=VBP}
C {ipin.sym} -300 80 0 0 {name=p2 lab=REST}
C {opin.sym} -300 120 0 0 {name=p3 lab=AID}
C {opin.sym} -300 160 0 0 {name=p4 lab=RUN}
C {iopin.sym} -300 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p6 lab=VSS}
T {slow copy of VBP for the timers} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPFILT w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l1 lab=VBPF}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 -240 0 0 {name=l4 lab=VBP}
T {The DAC overshoots about tenfold at power-up and when IREF returns. The timers' gate follows VBP through this resistor, so they count little of the overshoot. Its well is tied to VBP to keep the resistance from rising too far at ss.} -20 -195 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -240 0 0 {name=CF w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 -270 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 300 -210 0 0 {name=l6 lab=VBPF}
T {to VDD, so the timers stay off while the supply ramps} 280 -195 0 0 0.15 0.15 {}
T {release timer} 0 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPREPLICA w=0.75u l=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=CS}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=VBPF}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VDD}
T {an eighth of the ring's p source, so every time here is a fixed share of the period} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CS w=3.2e-6 l=3.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=CS}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=VSS}
T {about 0.3 T to the trigger once VBPF has settled} 280 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MNCLRS1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l13 lab=CS}
C {lab_pin.sym} 540 0 0 0 {name=l14 lab=ARM}
C {lab_pin.sym} 580 30 0 0 {name=l15 lab=SCS}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=MNCLRS2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l17 lab=SCS}
C {lab_pin.sym} 800 0 0 0 {name=l18 lab=ARM}
C {lab_pin.sym} 840 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 840 0 0 0 {name=l20 lab=VSS}
T {clears CS on re-arm, two in series so that the off pair leaks far less than the replica carries at ff and IREF_LOW} 540 45 0 0 0.15 0.15 {}
T {Schmitt trigger on CS} 0 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPS1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=SP}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=CS}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MPS2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l25 lab=RST}
C {lab_pin.sym} 240 200 0 0 {name=l26 lab=CS}
C {lab_pin.sym} 280 170 0 0 {name=l27 lab=SP}
C {lab_pin.sym} 280 200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNS2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=RST}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=CS}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=SN}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNS1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l33 lab=SN}
C {lab_pin.sym} 760 200 0 0 {name=l34 lab=CS}
C {lab_pin.sym} 800 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l36 lab=VSS}
T {long inputs, for little crowbar current while the timer crosses} -20 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MPSF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=RST}
C {lab_pin.sym} 1060 170 0 0 {name=l39 lab=SP}
C {lab_pin.sym} 1060 200 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNSF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 1320 230 0 0 {name=l43 lab=SN}
C {lab_pin.sym} 1320 200 0 0 {name=l44 lab=VSS}
T {hysteresis} 1020 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPRUN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l45 lab=RUN}
C {lab_pin.sym} -20 360 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 20 330 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 360 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MNRUN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l49 lab=RUN}
C {lab_pin.sym} 240 360 0 0 {name=l50 lab=RST}
C {lab_pin.sym} 280 390 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 280 360 0 0 {name=l52 lab=VSS}
T {drives the ring's rest devices and the blanking} -20 405 0 0 0.15 0.15 {}
T {power-up aid timer} 0 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPREPLICA2 w=0.15u l=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l53 lab=CA}
C {lab_pin.sym} -20 520 0 0 {name=l54 lab=VBPF}
C {lab_pin.sym} 20 490 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 20 520 0 0 {name=l56 lab=VDD}
T {a fifth of MPREPLICA's width at twice its length} -20 565 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 520 0 0 {name=CA w=5.5e-6 l=5.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l57 lab=CA}
C {lab_pin.sym} 300 550 0 0 {name=l58 lab=VSS}
T {The aid holds the lines after power-up until the DAC has settled from its overshoot, about 8 us at tt, 16 us at ss and 2.8 us at ff with IREF for 1 MHz. The DAC overshoots most at ff, where the replicas also run hardest. Only the supply clears CA.} 280 565 0 0 0.15 0.15 {}
T {Schmitt trigger on CA, AIDA high while CA is low} 0 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MPA1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l59 lab=AP}
C {lab_pin.sym} -20 680 0 0 {name=l60 lab=CA}
C {lab_pin.sym} 20 650 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 20 680 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 680 0 0 {name=MPA2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 710 0 0 {name=l63 lab=AIDA}
C {lab_pin.sym} 240 680 0 0 {name=l64 lab=CA}
C {lab_pin.sym} 280 650 0 0 {name=l65 lab=AP}
C {lab_pin.sym} 280 680 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 680 0 0 {name=MNA2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 650 0 0 {name=l67 lab=AIDA}
C {lab_pin.sym} 500 680 0 0 {name=l68 lab=CA}
C {lab_pin.sym} 540 710 0 0 {name=l69 lab=AN}
C {lab_pin.sym} 540 680 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 680 0 0 {name=MNA1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 650 0 0 {name=l71 lab=AN}
C {lab_pin.sym} 760 680 0 0 {name=l72 lab=CA}
C {lab_pin.sym} 800 710 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 800 680 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=MPAF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 710 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 680 0 0 {name=l76 lab=AIDA}
C {lab_pin.sym} 1060 650 0 0 {name=l77 lab=AP}
C {lab_pin.sym} 1060 680 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 680 0 0 {name=MNAF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 650 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1280 680 0 0 {name=l80 lab=AIDA}
C {lab_pin.sym} 1320 710 0 0 {name=l81 lab=AN}
C {lab_pin.sym} 1320 680 0 0 {name=l82 lab=VSS}
T {enable aid timer} 0 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 840 0 0 {name=MPCESW w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 870 0 0 {name=l83 lab=ES}
C {lab_pin.sym} -280 840 0 0 {name=l84 lab=RST}
C {lab_pin.sym} -240 810 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -240 840 0 0 {name=l86 lab=VDD}
T {CE counts from the release} -280 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPREPLICA4 w=0.3u l=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l87 lab=CE}
C {lab_pin.sym} -20 840 0 0 {name=l88 lab=VBPF}
C {lab_pin.sym} 20 810 0 0 {name=l89 lab=ES}
C {lab_pin.sym} 20 840 0 0 {name=l90 lab=VDD}
T {0.4 of MPREPLICA} -20 885 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 840 0 0 {name=CE w=4.7e-6 l=4.7e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 810 0 0 {name=l91 lab=CE}
C {lab_pin.sym} 300 870 0 0 {name=l92 lab=VSS}
T {The aid runs about two periods past each release, which recovers the lines after IREF has been removed and restored and ends before the ring has run four periods.} 280 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 840 0 0 {name=MNCLRE1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 810 0 0 {name=l93 lab=CE}
C {lab_pin.sym} 540 840 0 0 {name=l94 lab=ARM}
C {lab_pin.sym} 580 870 0 0 {name=l95 lab=SCE}
C {lab_pin.sym} 580 840 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 840 0 0 {name=MNCLRE2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 810 0 0 {name=l97 lab=SCE}
C {lab_pin.sym} 800 840 0 0 {name=l98 lab=ARM}
C {lab_pin.sym} 840 870 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 840 840 0 0 {name=l100 lab=VSS}
T {clears CE on re-arm} 540 885 0 0 0.15 0.15 {}
T {Schmitt trigger on CE, AIDE high while CE is low} 0 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPE1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l101 lab=EP}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=CE}
C {lab_pin.sym} 20 970 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MPE2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1030 0 0 {name=l105 lab=AIDE}
C {lab_pin.sym} 240 1000 0 0 {name=l106 lab=CE}
C {lab_pin.sym} 280 970 0 0 {name=l107 lab=EP}
C {lab_pin.sym} 280 1000 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MNE2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l109 lab=AIDE}
C {lab_pin.sym} 500 1000 0 0 {name=l110 lab=CE}
C {lab_pin.sym} 540 1030 0 0 {name=l111 lab=ENN}
C {lab_pin.sym} 540 1000 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MNE1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l113 lab=ENN}
C {lab_pin.sym} 760 1000 0 0 {name=l114 lab=CE}
C {lab_pin.sym} 800 1030 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 800 1000 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MPEF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l118 lab=AIDE}
C {lab_pin.sym} 1060 970 0 0 {name=l119 lab=EP}
C {lab_pin.sym} 1060 1000 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MNEF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1280 1000 0 0 {name=l122 lab=AIDE}
C {lab_pin.sym} 1320 1030 0 0 {name=l123 lab=ENN}
C {lab_pin.sym} 1320 1000 0 0 {name=l124 lab=VSS}
T {AID while either aid timer runs and the ring is not held at rest} 0 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MPD1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 0 {name=l125 lab=DP}
C {lab_pin.sym} -20 1160 0 0 {name=l126 lab=AIDA}
C {lab_pin.sym} 20 1130 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 20 1160 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1160 0 0 {name=MPD2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1190 0 0 {name=l129 lab=DONE}
C {lab_pin.sym} 240 1160 0 0 {name=l130 lab=AIDE}
C {lab_pin.sym} 280 1130 0 0 {name=l131 lab=DP}
C {lab_pin.sym} 280 1160 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1160 0 0 {name=MND1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 0 {name=l133 lab=DONE}
C {lab_pin.sym} 500 1160 0 0 {name=l134 lab=AIDA}
C {lab_pin.sym} 540 1190 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 540 1160 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1160 0 0 {name=MND2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1130 0 0 {name=l137 lab=DONE}
C {lab_pin.sym} 760 1160 0 0 {name=l138 lab=AIDE}
C {lab_pin.sym} 800 1190 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 800 1160 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1160 0 0 {name=MPO1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1190 0 0 {name=l141 lab=OP}
C {lab_pin.sym} 1020 1160 0 0 {name=l142 lab=DONE}
C {lab_pin.sym} 1060 1130 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1060 1160 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1160 0 0 {name=MPO2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1190 0 0 {name=l145 lab=AID}
C {lab_pin.sym} 1280 1160 0 0 {name=l146 lab=ARM}
C {lab_pin.sym} 1320 1130 0 0 {name=l147 lab=OP}
C {lab_pin.sym} 1320 1160 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1160 0 0 {name=MNO1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1130 0 0 {name=l149 lab=AID}
C {lab_pin.sym} 1540 1160 0 0 {name=l150 lab=DONE}
C {lab_pin.sym} 1580 1190 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1580 1160 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1160 0 0 {name=MNO2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1130 0 0 {name=l153 lab=AID}
C {lab_pin.sym} 1800 1160 0 0 {name=l154 lab=ARM}
C {lab_pin.sym} 1840 1190 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1840 1160 0 0 {name=l156 lab=VSS}
T {drives the aid's switches in lsp_bias} 1280 1205 0 0 0.15 0.15 {}
T {rest timer} 0 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPRI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l157 lab=RESTB}
C {lab_pin.sym} -20 1320 0 0 {name=l158 lab=REST}
C {lab_pin.sym} 20 1290 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 20 1320 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=MNRI w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l161 lab=RESTB}
C {lab_pin.sym} 240 1320 0 0 {name=l162 lab=REST}
C {lab_pin.sym} 280 1350 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 280 1320 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1320 0 0 {name=MPRSW w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1350 0 0 {name=l165 lab=RP}
C {lab_pin.sym} 500 1320 0 0 {name=l166 lab=RESTB}
C {lab_pin.sym} 540 1290 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 540 1320 0 0 {name=l168 lab=VDD}
T {the replica runs only while REST is high} 500 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=MPREPLICA3 w=0.3u l=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1350 0 0 {name=l169 lab=CR}
C {lab_pin.sym} 760 1320 0 0 {name=l170 lab=VBPF}
C {lab_pin.sym} 800 1290 0 0 {name=l171 lab=RP}
C {lab_pin.sym} 800 1320 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1040 1320 0 0 {name=CR w=4.2e-6 l=4.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 1290 0 0 {name=l173 lab=CR}
C {lab_pin.sym} 1040 1350 0 0 {name=l174 lab=VSS}
T {REST must stay high for about 1.3 T before CS and CE are cleared. The wave in flight takes at most half a period to reach rest, so a re-arm never cuts a pulse, and an enable glitch that does not stop the ring never re-arms it.} 1020 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1320 0 0 {name=MNCLRR1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 0 {name=l175 lab=CR}
C {lab_pin.sym} 1280 1320 0 0 {name=l176 lab=RESTB}
C {lab_pin.sym} 1320 1350 0 0 {name=l177 lab=SCR}
C {lab_pin.sym} 1320 1320 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1320 0 0 {name=MNCLRR2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l179 lab=SCR}
C {lab_pin.sym} 1540 1320 0 0 {name=l180 lab=RESTB}
C {lab_pin.sym} 1580 1350 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1580 1320 0 0 {name=l182 lab=VSS}
T {clears CR as soon as REST falls} 1280 1365 0 0 0.15 0.15 {}
T {Schmitt trigger on CR, CRB low once the rest timer has run out} 0 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPR1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l183 lab=RRP}
C {lab_pin.sym} -20 1500 0 0 {name=l184 lab=CR}
C {lab_pin.sym} 20 1470 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1500 0 0 {name=MPR2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1530 0 0 {name=l187 lab=CRB}
C {lab_pin.sym} 240 1500 0 0 {name=l188 lab=CR}
C {lab_pin.sym} 280 1470 0 0 {name=l189 lab=RRP}
C {lab_pin.sym} 280 1500 0 0 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MNR2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 0 {name=l191 lab=CRB}
C {lab_pin.sym} 500 1500 0 0 {name=l192 lab=CR}
C {lab_pin.sym} 540 1530 0 0 {name=l193 lab=RRN}
C {lab_pin.sym} 540 1500 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1500 0 0 {name=MNR1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l195 lab=RRN}
C {lab_pin.sym} 760 1500 0 0 {name=l196 lab=CR}
C {lab_pin.sym} 800 1530 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 800 1500 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1500 0 0 {name=MPRF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1020 1500 0 0 {name=l200 lab=CRB}
C {lab_pin.sym} 1060 1470 0 0 {name=l201 lab=RRP}
C {lab_pin.sym} 1060 1500 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1500 0 0 {name=MNRF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 1280 1500 0 0 {name=l204 lab=CRB}
C {lab_pin.sym} 1320 1530 0 0 {name=l205 lab=RRN}
C {lab_pin.sym} 1320 1500 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 0 {name=MPARM w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1690 0 0 {name=l207 lab=ARM}
C {lab_pin.sym} -20 1660 0 0 {name=l208 lab=CRB}
C {lab_pin.sym} 20 1630 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 20 1660 0 0 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1660 0 0 {name=MNARM w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1630 0 0 {name=l211 lab=ARM}
C {lab_pin.sym} 240 1660 0 0 {name=l212 lab=CRB}
C {lab_pin.sym} 280 1690 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 280 1660 0 0 {name=l214 lab=VSS}
T {ARM clears CS and CE and holds AID low} -20 1705 0 0 0.15 0.15 {}
T {wire loads} 0 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1860 0 0 {name=CWRUN C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1830 0 0 {name=l215 lab=RUN}
C {lab_pin.sym} 0 1890 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1860 0 0 {name=CWRST C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 160 1830 0 0 {name=l217 lab=RST}
C {lab_pin.sym} 160 1890 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1860 0 0 {name=CWAID C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 320 1830 0 0 {name=l219 lab=AID}
C {lab_pin.sym} 320 1890 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1860 0 0 {name=CWREST C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 480 1830 0 0 {name=l221 lab=REST}
C {lab_pin.sym} 480 1890 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1860 0 0 {name=CWCS C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l223 lab=CS}
C {lab_pin.sym} 640 1890 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1860 0 0 {name=CWCA C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 1830 0 0 {name=l225 lab=CA}
C {lab_pin.sym} 800 1890 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1860 0 0 {name=CWCE C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 960 1830 0 0 {name=l227 lab=CE}
C {lab_pin.sym} 960 1890 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 1860 0 0 {name=CWCR C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1120 1830 0 0 {name=l229 lab=CR}
C {lab_pin.sym} 1120 1890 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 1860 0 0 {name=CWARM C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1280 1830 0 0 {name=l231 lab=ARM}
C {lab_pin.sym} 1280 1890 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 1860 0 0 {name=CWVBPF C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 1830 0 0 {name=l233 lab=VBPF}
C {lab_pin.sym} 1440 1890 0 0 {name=l234 lab=VSS}
