v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VREF}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CR[3:0] model=cap_cmim w=58.0e-6 l=58.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CM[3:0] model=cap_cmim w=58.0e-6 l=58.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {4 x 5.06 pF on VREF: a C8 step takes 0.21 pC, a 10 mV dip} -20 60 0 0 0.2 0.2 {}
T {4 x 5.06 pF on VCM: it carries the return charge of every step} -20 80 0 0 0.2 0.2 {}
