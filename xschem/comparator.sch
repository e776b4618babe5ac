v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -500 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 -480 0 0 {name=p7 lab=OUTN}
T {FIRST STAGE} -400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -700 0 0 {name=MPREP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -730 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -670 0 0 {name=l2 sig_type=std_logic lab=dip}
C {lab_pin.sym} -220 -700 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -180 -700 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {reset to VDD within the low phase} -240 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=MPREN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -730 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -670 0 0 {name=l6 sig_type=std_logic lab=din}
C {lab_pin.sym} 80 -700 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 -700 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} -50 -550 0 0 {name=CDP model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} -50 -580 0 0 {name=l9 sig_type=std_logic lab=dip}
C {lab_pin.sym} -50 -520 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {10.6 fF each: more first-stage gain, lower noise} -90 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 250 -550 0 0 {name=CDN model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 250 -580 0 0 {name=l11 sig_type=std_logic lab=din}
C {lab_pin.sym} 250 -520 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -400 0 0 {name=MINP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l13 sig_type=std_logic lab=dip}
C {lab_pin.sym} -180 -370 0 0 {name=l14 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -220 -400 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} -180 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {L=0.5u: 13 times the current of L=0.13u at Vgs 0.5 V, ss_cold} -240 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=MINN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l17 sig_type=std_logic lab=din}
C {lab_pin.sym} 120 -370 0 0 {name=l18 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 80 -400 0 0 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 -250 0 0 {name=MTAIL1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 -280 0 0 {name=l21 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -30 -220 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -70 -250 0 0 {name=l23 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -30 -250 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {tail switch, small drop} -90 -200 0 0 0.15 0.15 {}
T {SECOND STAGE} 500 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=MCLKBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -730 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -670 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 480 -700 0 0 {name=l27 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 520 -700 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {clock inverter for the tail} 460 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -550 0 0 {name=MCLKBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -580 0 0 {name=l29 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 520 -520 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -550 0 0 {name=l31 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 520 -550 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -700 0 0 {name=MTAIL2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -730 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -670 0 0 {name=l34 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 730 -700 0 0 {name=l35 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 770 -700 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {tail switch, on while CLK is high} 710 -650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -550 0 0 {name=MLATPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -580 0 0 {name=l37 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 720 -520 0 0 {name=l38 sig_type=std_logic lab=lp}
C {lab_pin.sym} 680 -550 0 0 {name=l39 sig_type=std_logic lab=ln}
C {lab_pin.sym} 720 -550 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {cross-coupled latch, PMOS twice the NMOS width} 660 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -550 0 0 {name=MLATPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -580 0 0 {name=l41 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 920 -520 0 0 {name=l42 sig_type=std_logic lab=ln}
C {lab_pin.sym} 880 -550 0 0 {name=l43 sig_type=std_logic lab=lp}
C {lab_pin.sym} 920 -550 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=MLATNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l45 sig_type=std_logic lab=lp}
C {lab_pin.sym} 720 -370 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -400 0 0 {name=l47 sig_type=std_logic lab=ln}
C {lab_pin.sym} 720 -400 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MLATNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l49 sig_type=std_logic lab=ln}
C {lab_pin.sym} 920 -370 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -400 0 0 {name=l51 sig_type=std_logic lab=lp}
C {lab_pin.sym} 920 -400 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=MRSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 0 {name=l53 sig_type=std_logic lab=lp}
C {lab_pin.sym} 720 -220 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -250 0 0 {name=l55 sig_type=std_logic lab=dip}
C {lab_pin.sym} 720 -250 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {holds lp and ln low in reset, releases them as dip and din fall} 660 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=MRSTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l57 sig_type=std_logic lab=ln}
C {lab_pin.sym} 920 -220 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -250 0 0 {name=l59 sig_type=std_logic lab=din}
C {lab_pin.sym} 920 -250 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {BUFFERS AND SR LATCH} 1150 -760 0 0 0.3 0.3 {}
T {The buffers keep the held state off lp and ln. A latch gate there loaded them
by its held state, which biased the latch toward the opposite decision
and flipped 1 mV decisions at ff_hot.} 1150 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -700 0 0 {name=MBUFPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -730 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -670 0 0 {name=l62 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1130 -700 0 0 {name=l63 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1170 -700 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -550 0 0 {name=MBUFPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -580 0 0 {name=l65 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1170 -520 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 -550 0 0 {name=l67 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1170 -550 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {small, as they drive only the NAND inputs} 1110 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -700 0 0 {name=MBUFNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -730 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 -670 0 0 {name=l70 sig_type=std_logic lab=lnb}
C {lab_pin.sym} 1330 -700 0 0 {name=l71 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1370 -700 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -550 0 0 {name=MBUFNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -580 0 0 {name=l73 sig_type=std_logic lab=lnb}
C {lab_pin.sym} 1370 -520 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1330 -550 0 0 {name=l75 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1370 -550 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {NAND latch: lpb and lnb are high in reset, so it holds. 1u gates drive the logic input.} 1150 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -350 0 0 {name=MSETP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -380 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -320 0 0 {name=l78 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1130 -350 0 0 {name=l79 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1170 -350 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -350 0 0 {name=MSETP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -380 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -320 0 0 {name=l82 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1280 -350 0 0 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1320 -350 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -200 0 0 {name=MSETN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -230 0 0 {name=l85 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1170 -170 0 0 {name=l86 sig_type=std_logic lab=setm}
C {lab_pin.sym} 1130 -200 0 0 {name=l87 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1170 -200 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -100 0 0 {name=MSETN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -130 0 0 {name=l89 sig_type=std_logic lab=setm}
C {lab_pin.sym} 1170 -70 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 -100 0 0 {name=l91 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1170 -100 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -350 0 0 {name=MRESP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -380 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -320 0 0 {name=l94 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 -350 0 0 {name=l95 sig_type=std_logic lab=lnb}
C {lab_pin.sym} 1520 -350 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -350 0 0 {name=MRESP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -380 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1670 -320 0 0 {name=l98 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1630 -350 0 0 {name=l99 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1670 -350 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MRESN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l101 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 -170 0 0 {name=l102 sig_type=std_logic lab=resm}
C {lab_pin.sym} 1480 -200 0 0 {name=l103 sig_type=std_logic lab=lnb}
C {lab_pin.sym} 1520 -200 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MRESN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l105 sig_type=std_logic lab=resm}
C {lab_pin.sym} 1520 -70 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -100 0 0 {name=l107 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 -100 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {WIRE LOADS} -400 0 0 0 0.3 0.3 {}
T {Estimated at 0.1 fF per um of route in a 25 x 20 um cell} -400 30 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -400 120 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -400 90 0 0 {name=l109 sig_type=std_logic lab=dip}
C {lab_pin.sym} -400 150 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -280 120 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -280 90 0 0 {name=l111 sig_type=std_logic lab=din}
C {lab_pin.sym} -280 150 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -160 120 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -160 90 0 0 {name=l113 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -160 150 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -40 120 0 0 {name=CW4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -40 90 0 0 {name=l115 sig_type=std_logic lab=INP}
C {lab_pin.sym} -40 150 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 120 0 0 {name=CW5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 80 90 0 0 {name=l117 sig_type=std_logic lab=INN}
C {lab_pin.sym} 80 150 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 120 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 90 0 0 {name=l119 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 200 150 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 120 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l121 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 150 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 120 0 0 {name=CW8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 440 90 0 0 {name=l123 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 440 150 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 120 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 560 90 0 0 {name=l125 sig_type=std_logic lab=lp}
C {lab_pin.sym} 560 150 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 120 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 680 90 0 0 {name=l127 sig_type=std_logic lab=ln}
C {lab_pin.sym} 680 150 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 120 0 0 {name=CW11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l129 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 800 150 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 120 0 0 {name=CW12 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l131 sig_type=std_logic lab=lnb}
C {lab_pin.sym} 920 150 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 120 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 90 0 0 {name=l133 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1040 150 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 120 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1160 90 0 0 {name=l135 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1160 150 0 0 {name=l136 sig_type=std_logic lab=VSS}
