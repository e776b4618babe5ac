v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 -320 0 0 {name=p2 lab=TRACK}
C {devices/iopin.sym} -300 -280 0 0 {name=p3 lab=VIN}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=VINX}
C {devices/iopin.sym} -300 -200 0 0 {name=p5 lab=TOP}
T {SAMPLING SWITCH AND DUMMY} -60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=Mswitch l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 2 0 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 -420 2 0 {name=l3 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 20 -450 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {2u: 78 dB SFDR at ss_cold, 1.8 nA off at 0.95 V, ff_hot} -60 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=Mdummy l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -480 2 0 {name=l5 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -420 2 0 {name=l7 sig_type=std_logic lab=VINX}
C {devices/lab_pin.sym} 320 -450 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {same as Mswitch so its leakage mirrors it} 240 -400 0 0 0.2 0.2 {}
T {BOOT CAPACITOR} -60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=Cboot model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 2 0 {name=l9 sig_type=std_logic lab=boot_top}
C {devices/lab_pin.sym} 0 -120 2 0 {name=l10 sig_type=std_logic lab=boot_bottom}
T {155 fF, about 10x the gate load} -60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=Mcharge l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l12 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -120 2 0 {name=l13 sig_type=std_logic lab=boot_top}
C {devices/lab_pin.sym} 320 -150 2 0 {name=l14 sig_type=std_logic lab=boot_top}
T {well on boot_top, which rises above VDD} 240 -100 0 0 0.2 0.2 {}
T {holds the boot cap down for the first ns of tracking} 540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=Mbottom l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 2 0 {name=l15 sig_type=std_logic lab=boot_bottom}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l16 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 620 -120 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -150 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=Minput l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 2 0 {name=l19 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l20 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 -120 2 0 {name=l21 sig_type=std_logic lab=boot_bottom}
C {devices/lab_pin.sym} 920 -150 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {GATE DRIVE} -60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=Mgate l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 2 0 {name=l23 sig_type=std_logic lab=boot_top}
C {devices/lab_pin.sym} -20 150 0 0 {name=l24 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 20 180 2 0 {name=l25 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 150 2 0 {name=l26 sig_type=std_logic lab=boot_top}
T {2u: gate up in 0.3 ns at ss_cold} -60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=Mrelease l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 150 0 0 {name=l28 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 320 180 2 0 {name=l29 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 320 150 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=Mfollow l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 2 0 {name=l31 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 580 150 0 0 {name=l32 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 620 180 2 0 {name=l33 sig_type=std_logic lab=boot_bottom}
C {devices/lab_pin.sym} 620 150 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=Mcascode l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 120 2 0 {name=l35 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 880 150 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 180 2 0 {name=l37 sig_type=std_logic lab=gate_low}
C {devices/lab_pin.sym} 920 150 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {keeps the pull-down's drain below VDD} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=Mdischarge l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 2 0 {name=l39 sig_type=std_logic lab=gate_low}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l40 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 1220 180 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 150 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {TRACK INVERTER} -60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=Minv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 450 0 0 {name=l44 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 20 480 2 0 {name=l45 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 20 450 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=Minv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 420 2 0 {name=l47 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 280 450 0 0 {name=l48 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 320 480 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 450 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {PRECHARGE DELAY} -60 640 0 0 0.2 0.2 {}
T {The switch first tracks with its gate at the boot cap's VDD and is lifted only after this delay, so a full-scale step never puts more than about 1.3 V across it.} -60 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=Mdelay_p l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 750 0 0 {name=l52 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 20 780 2 0 {name=l53 sig_type=std_logic lab=track_late}
C {devices/lab_pin.sym} 20 750 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=Mdelay_n l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 2 0 {name=l55 sig_type=std_logic lab=track_late}
C {devices/lab_pin.sym} 280 750 0 0 {name=l56 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 320 780 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 750 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {long and narrow into Cdelay, about 1 ns at ff_hot} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1150 0 0 {name=Cdelay model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1120 2 0 {name=l200 sig_type=std_logic lab=track_late}
C {devices/lab_pin.sym} 300 1180 2 0 {name=l201 sig_type=std_logic lab=VSS}
T {25 fF, so the gate overlap of the delay devices cannot kick track_late above VDD} -60 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=Mhold_p1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 750 0 0 {name=l60 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 620 780 2 0 {name=l61 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 620 750 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=Mhold_p2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 720 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 750 0 0 {name=l64 sig_type=std_logic lab=track_late}
C {devices/lab_pin.sym} 920 780 2 0 {name=l65 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 920 750 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 950 0 0 {name=Mhold_n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 920 2 0 {name=l67 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 580 950 0 0 {name=l68 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 620 980 2 0 {name=l69 sig_type=std_logic lab=hold_mid}
C {devices/lab_pin.sym} 620 950 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 950 0 0 {name=Mhold_n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 920 2 0 {name=l71 sig_type=std_logic lab=hold_mid}
C {devices/lab_pin.sym} 880 950 0 0 {name=l72 sig_type=std_logic lab=track_late}
C {devices/lab_pin.sym} 920 980 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 950 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {NAND: hold_n falls late, but rises with TRACK's fall} 540 1000 0 0 0.2 0.2 {}
