v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {current-timed start: RUN rises when a replica of the ring's p source has charged CS to the Schmitt threshold, and the start aid ends when a weaker second replica has charged CA} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=VBP}
C {opin.sym} -300 80 0 0 {name=p2 lab=AID}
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
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CS w=3.2e-6 l=3.2e-6 m=1 model=cap_cmim spiceprefix=X}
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
T {aid timer} 0 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPREPLICA2 w=0.15u l=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l300 lab=CA}
C {lab_pin.sym} -20 520 0 0 {name=l301 lab=VBPF}
C {lab_pin.sym} 20 490 0 0 {name=l302 lab=VDD}
C {lab_pin.sym} 20 520 0 0 {name=l303 lab=VDD}
T {a fifth of MPREPLICA's width at twice its length} -20 565 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 520 0 0 {name=CA w=5.5e-6 l=5.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l304 lab=CA}
C {lab_pin.sym} 300 550 0 0 {name=l305 lab=VSS}
T {The aid holds the lines until the DAC has settled from its power-up overshoot, about 2.6 us at ff and 9 us at tt with IREF for 1 MHz. The DAC overshoots most at ff, where the replicas also run hardest.} 280 565 0 0 0.15 0.15 {}
T {Schmitt trigger on the aid timer, as on CS} 0 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MPA1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l306 lab=AP}
C {lab_pin.sym} -20 680 0 0 {name=l307 lab=CA}
C {lab_pin.sym} 20 650 0 0 {name=l308 lab=VDD}
C {lab_pin.sym} 20 680 0 0 {name=l309 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 680 0 0 {name=MPA2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 710 0 0 {name=l310 lab=AID}
C {lab_pin.sym} 240 680 0 0 {name=l311 lab=CA}
C {lab_pin.sym} 280 650 0 0 {name=l312 lab=AP}
C {lab_pin.sym} 280 680 0 0 {name=l313 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 680 0 0 {name=MNA2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 650 0 0 {name=l314 lab=AID}
C {lab_pin.sym} 500 680 0 0 {name=l315 lab=CA}
C {lab_pin.sym} 540 710 0 0 {name=l316 lab=AN}
C {lab_pin.sym} 540 680 0 0 {name=l317 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 680 0 0 {name=MNA1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 650 0 0 {name=l318 lab=AN}
C {lab_pin.sym} 760 680 0 0 {name=l319 lab=CA}
C {lab_pin.sym} 800 710 0 0 {name=l320 lab=VSS}
C {lab_pin.sym} 800 680 0 0 {name=l321 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=MPAF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 710 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 1020 680 0 0 {name=l323 lab=AID}
C {lab_pin.sym} 1060 650 0 0 {name=l324 lab=AP}
C {lab_pin.sym} 1060 680 0 0 {name=l325 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 680 0 0 {name=MNAF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 650 0 0 {name=l326 lab=VDD}
C {lab_pin.sym} 1280 680 0 0 {name=l327 lab=AID}
C {lab_pin.sym} 1320 710 0 0 {name=l328 lab=AN}
C {lab_pin.sym} 1320 680 0 0 {name=l329 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1120 0 0 {name=CWAID C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 960 1090 0 0 {name=l330 lab=AID}
C {lab_pin.sym} 960 1150 0 0 {name=l331 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 1120 0 0 {name=CWCA C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1120 1090 0 0 {name=l332 lab=CA}
C {lab_pin.sym} 1120 1150 0 0 {name=l333 lab=VSS}
T {wire loads} 0 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1120 0 0 {name=CWRUN C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l97 lab=RUN}
C {lab_pin.sym} 0 1150 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1120 0 0 {name=CWRST C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 160 1090 0 0 {name=l99 lab=RST}
C {lab_pin.sym} 160 1150 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1120 0 0 {name=CWCS C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 640 1090 0 0 {name=l105 lab=CS}
C {lab_pin.sym} 640 1150 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1120 0 0 {name=CWVBPF C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 1090 0 0 {name=l107 lab=VBPF}
C {lab_pin.sym} 800 1150 0 0 {name=l108 lab=VSS}
