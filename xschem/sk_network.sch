v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sk_network.sch   Sallen-Key network of the post-filter} 0 -400 0 0 0.6 0.6 {}
L 4 0 -350 3600 -350 {}
T {Ports} 0 -120 0 0 0.3 0.3 {}
C {ipin.sym} 150 -60 0 0 {name=p1 lab=in}
C {opin.sym} 150 -20 0 0 {name=p2 lab=mid}
C {ipin.sym} 150 20 0 0 {name=p3 lab=out_fb}
C {iopin.sym} 150 60 0 0 {name=p4 lab=vss}
L 4 460 -120 3600 -120 {}
T {Resistors and capacitors} 460 -110 0 0 0.3 0.3 {}
L 4 460 160 3600 160 {}
T {Wire loads} 460 170 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 530 0 0 0 {name=R1 w=0.5e-6 l=972e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 530 30 0 0 {name=l2 sig_type=std_logic lab=n1}
T {500 kOhm, f0 100 kHz with C1 and C2} 502 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 810 0 0 0 {name=R2 w=0.5e-6 l=972e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 810 -30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 810 30 0 0 {name=l4 sig_type=std_logic lab=mid}
T {500 kOhm, equal to R1} 772 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=C1 model=cap_cmim w=54.8e-6 l=54.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 30 0 0 {name=l6 sig_type=std_logic lab=out_fb}
T {4.5 pF, twice C2 for Q 0.707} 953 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 0 0 0 {name=C2 model=cap_cmim w=38.7e-6 l=38.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2.25 pF, bottom plate on vss} 1182 75 0 0 0.2 0.2 {}
C {devices/capa.sym} 570 280 0 0 {name=Cw1 m=1 value=240f device="wire load"}
C {lab_pin.sym} 570 250 0 0 {name=l9 sig_type=std_logic lab=out_fb}
C {lab_pin.sym} 570 310 0 0 {name=l10 sig_type=std_logic lab=vss}
T {C1 bottom plate and wire load estimate} 503 355 0 0 0.2 0.2 {}
C {devices/capa.sym} 830 280 0 0 {name=Cw2 m=1 value=40f device="wire load"}
C {lab_pin.sym} 830 250 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 830 310 0 0 {name=l12 sig_type=std_logic lab=vss}
T {R1 and R2 substrate and wire load estimate} 792 355 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 280 0 0 {name=Cw3 m=1 value=30f device="wire load"}
C {lab_pin.sym} 1140 250 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1140 310 0 0 {name=l14 sig_type=std_logic lab=vss}
T {R2 substrate and wire load estimate} 1102 355 0 0 0.2 0.2 {}
