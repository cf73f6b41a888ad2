v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch   Two-phase clock generator with level shifters} -40 -420 0 0 0.5 0.5 {}
L 4 -40 -380 2960 -380 {}
C {devices/iopin.sym} -40 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -300 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 280 -300 0 0 {name=p3 lab=vddl}
C {devices/ipin.sym} 440 -300 0 0 {name=p4 lab=fclk}
C {devices/ipin.sym} 600 -300 0 0 {name=p5 lab=fclk_b}
C {devices/ipin.sym} 760 -300 0 0 {name=p6 lab=reset}
C {devices/opin.sym} 920 -300 0 0 {name=p7 lab=p1}
C {devices/opin.sym} 1080 -300 0 0 {name=p8 lab=p1_b}
C {devices/opin.sym} 1240 -300 0 0 {name=p9 lab=p1e}
C {devices/opin.sym} 1400 -300 0 0 {name=p10 lab=p1e_b}
C {devices/opin.sym} 1560 -300 0 0 {name=p11 lab=p2}
C {devices/opin.sym} 1720 -300 0 0 {name=p12 lab=p2_b}
C {devices/opin.sym} 1880 -300 0 0 {name=p13 lab=p2e}
C {devices/opin.sym} 2040 -300 0 0 {name=p14 lab=p2e_b}
C {devices/opin.sym} 2200 -300 0 0 {name=p15 lab=rst}
C {devices/opin.sym} 2360 -300 0 0 {name=p16 lab=rst_b}
T {Clock level shifter} -40 -170 0 0 0.4 0.4 {}
L 4 -40 -175 2960 -175 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -100 0 0 {name=MLP1 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 60 -130 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=ck}
T {weak load, loses to MLN1 at slow_cold} 0 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -100 0 0 {name=MLP2 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 -70 0 1 {name=l5 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l8 sig_type=std_logic lab=ckb}
T {weak load, loses to MLN2 at slow_cold} 280 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MLN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l9 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l12 sig_type=std_logic lab=fclk}
T {22x load W/L for 0.25 V overdrive} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -100 0 0 {name=MLN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l16 sig_type=std_logic lab=fclk_b}
T {22x load W/L for 0.25 V overdrive} 840 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 -100 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 -130 3 0 {name=l17 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1160 -70 1 0 {name=l18 sig_type=std_logic lab=vss}
T {wire load estimate} 1120 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 -100 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 -130 3 0 {name=l19 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1320 -70 1 0 {name=l20 sig_type=std_logic lab=vss}
T {wire load estimate} 1280 -50 0 0 0.2 0.2 {}
T {Phase 1 NOR and early drivers} -40 90 0 0 0.4 0.4 {}
L 4 -40 85 2960 85 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 160 0 0 {name=M1NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 60 130 0 1 {name=l21 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 60 190 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 160 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l24 sig_type=std_logic lab=ckb}
T {fast fall ends the phase} 0 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 160 0 0 {name=M1NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 130 0 1 {name=l25 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 340 190 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 160 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 160 0 0 {name=l28 sig_type=std_logic lab=p2}
T {fast fall ends the phase} 280 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 160 0 0 {name=M1PA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 190 0 1 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 620 130 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 160 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 160 0 0 {name=l32 sig_type=std_logic lab=p2}
T {slow rise sets the gap} 560 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 160 0 0 {name=M1PB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 900 190 0 1 {name=l33 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 900 130 0 1 {name=l34 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 900 160 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 160 0 0 {name=l36 sig_type=std_logic lab=ckb}
T {slow rise sets the gap} 840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 160 0 0 {name=C1A model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 130 3 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 190 1 0 {name=l38 sig_type=std_logic lab=a1}
T {gap delay load, 24 fF} 1120 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 160 0 0 {name=Cp1A m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 130 3 0 {name=l39 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1320 190 1 0 {name=l40 sig_type=std_logic lab=vss}
T {bottom plate estimate} 1280 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 160 0 0 {name=M1NB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l41 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 160 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 160 0 0 {name=l44 sig_type=std_logic lab=a1}
T {sharpens the slow NOR edge} 1440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 160 0 0 {name=M1PB1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1780 190 0 1 {name=l45 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1780 130 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 160 0 0 {name=l48 sig_type=std_logic lab=a1}
T {sharpens the slow NOR edge} 1720 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 160 0 0 {name=M1NE1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2060 130 0 1 {name=l49 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2060 190 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 160 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l52 sig_type=std_logic lab=b1}
T {small, sets complement skew} 2000 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 160 0 0 {name=M1PE1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2340 190 0 1 {name=l53 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2340 130 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 160 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 160 0 0 {name=l56 sig_type=std_logic lab=b1}
T {small, sets complement skew} 2280 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 160 0 0 {name=M1NE l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l57 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 2620 190 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 160 0 0 {name=l60 sig_type=std_logic lab=b1}
T {0.4 pF in 1.7 ns at slow_cold} 2560 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 160 0 0 {name=M1PE l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2900 190 0 1 {name=l61 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 2900 130 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 160 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 160 0 0 {name=l64 sig_type=std_logic lab=b1}
T {0.4 pF in 1.7 ns at slow_cold} 2840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 160 0 0 {name=M1NEB l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3180 130 0 1 {name=l65 sig_type=std_logic lab=p1e_b}
C {devices/lab_pin.sym} 3180 190 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 160 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 160 0 0 {name=l68 sig_type=std_logic lab=e1}
T {0.4 pF in 1.7 ns at slow_cold} 3120 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 160 0 0 {name=M1PEB l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3460 190 0 1 {name=l69 sig_type=std_logic lab=p1e_b}
C {devices/lab_pin.sym} 3460 130 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3460 160 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 160 0 0 {name=l72 sig_type=std_logic lab=e1}
T {0.4 pF in 1.7 ns at slow_cold} 3400 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3720 160 0 0 {name=Cw11 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3720 130 3 0 {name=l73 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 3720 190 1 0 {name=l74 sig_type=std_logic lab=vss}
T {wire load estimate} 3680 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3880 160 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3880 130 3 0 {name=l75 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3880 190 1 0 {name=l76 sig_type=std_logic lab=vss}
T {wire load estimate} 3840 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4040 160 0 0 {name=Cw13 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4040 130 3 0 {name=l77 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 4040 190 1 0 {name=l78 sig_type=std_logic lab=vss}
T {wire load estimate} 4000 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 160 0 0 {name=Cw14 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4200 130 3 0 {name=l79 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 4200 190 1 0 {name=l80 sig_type=std_logic lab=vss}
T {wire load estimate} 4160 210 0 0 0.2 0.2 {}
T {Phase 1 delay and main drivers} -40 350 0 0 0.4 0.4 {}
L 4 -40 345 2960 345 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 420 0 0 {name=M1NC l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 60 390 0 1 {name=l81 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 60 450 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 420 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 420 0 0 {name=l84 sig_type=std_logic lab=b1}
T {weak pull-down sets the lead} 0 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 420 0 0 {name=M1PC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 450 0 1 {name=l85 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 340 390 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 420 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 420 0 0 {name=l88 sig_type=std_logic lab=b1}
T {fast rise keeps p1 close to p1e} 280 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 420 0 0 {name=C1C model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 390 3 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 450 1 0 {name=l90 sig_type=std_logic lab=c1}
T {lead delay load, 37.5 fF} 560 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 420 0 0 {name=Cp1C m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 390 3 0 {name=l91 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 760 450 1 0 {name=l92 sig_type=std_logic lab=vss}
T {bottom plate estimate} 720 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 420 0 0 {name=M1ND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 940 390 0 1 {name=l93 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 940 450 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 420 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 420 0 0 {name=l96 sig_type=std_logic lab=c1}
T {sharpens the slow delay edge} 880 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 420 0 0 {name=M1PD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l97 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l100 sig_type=std_logic lab=c1}
T {sharpens the slow delay edge} 1160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 420 0 0 {name=M1NF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 390 0 1 {name=l101 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l104 sig_type=std_logic lab=d1}
T {small, sets complement skew} 1440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 420 0 0 {name=M1PF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1780 450 0 1 {name=l105 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1780 390 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 420 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l108 sig_type=std_logic lab=d1}
T {small, sets complement skew} 1720 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 420 0 0 {name=M1NM l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2060 390 0 1 {name=l109 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2060 450 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 420 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l112 sig_type=std_logic lab=d1}
T {0.4 pF in 1.7 ns at slow_cold} 2000 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 420 0 0 {name=M1PM l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2340 450 0 1 {name=l113 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2340 390 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 420 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 420 0 0 {name=l116 sig_type=std_logic lab=d1}
T {0.4 pF in 1.7 ns at slow_cold} 2280 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 420 0 0 {name=M1NMB l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 390 0 1 {name=l117 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 420 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 420 0 0 {name=l120 sig_type=std_logic lab=f1}
T {0.4 pF in 1.7 ns at slow_cold} 2560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 420 0 0 {name=M1PMB l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2900 450 0 1 {name=l121 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 2900 390 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 420 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 420 0 0 {name=l124 sig_type=std_logic lab=f1}
T {0.4 pF in 1.7 ns at slow_cold} 2840 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 3160 420 0 0 {name=Cw15 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3160 390 3 0 {name=l125 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 3160 450 1 0 {name=l126 sig_type=std_logic lab=vss}
T {wire load estimate} 3120 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 3320 420 0 0 {name=Cw16 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3320 390 3 0 {name=l127 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3320 450 1 0 {name=l128 sig_type=std_logic lab=vss}
T {wire load estimate} 3280 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 3480 420 0 0 {name=Cw17 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3480 390 3 0 {name=l129 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 3480 450 1 0 {name=l130 sig_type=std_logic lab=vss}
T {wire load estimate} 3440 470 0 0 0.2 0.2 {}
T {Phase 2 NOR and early drivers} -40 610 0 0 0.4 0.4 {}
L 4 -40 605 2960 605 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 680 0 0 {name=M2NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 60 650 0 1 {name=l131 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 60 710 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 680 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 680 0 0 {name=l134 sig_type=std_logic lab=ck}
T {fast fall ends the phase} 0 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 680 0 0 {name=M2NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 650 0 1 {name=l135 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 340 710 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 680 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 680 0 0 {name=l138 sig_type=std_logic lab=p1}
T {fast fall ends the phase} 280 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 680 0 0 {name=M2PA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 710 0 1 {name=l139 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 620 650 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 680 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 680 0 0 {name=l142 sig_type=std_logic lab=p1}
T {slow rise sets the gap} 560 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 680 0 0 {name=M2PB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 900 710 0 1 {name=l143 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 900 650 0 1 {name=l144 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 680 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 680 0 0 {name=l146 sig_type=std_logic lab=ck}
T {slow rise sets the gap} 840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 680 0 0 {name=C2A model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 650 3 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 710 1 0 {name=l148 sig_type=std_logic lab=a2}
T {gap delay load, 24 fF} 1120 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 680 0 0 {name=Cp2A m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 650 3 0 {name=l149 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1320 710 1 0 {name=l150 sig_type=std_logic lab=vss}
T {bottom plate estimate} 1280 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 680 0 0 {name=M2NB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 650 0 1 {name=l151 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1500 710 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 680 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 680 0 0 {name=l154 sig_type=std_logic lab=a2}
T {sharpens the slow NOR edge} 1440 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 680 0 0 {name=M2PB1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1780 710 0 1 {name=l155 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1780 650 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 680 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 680 0 0 {name=l158 sig_type=std_logic lab=a2}
T {sharpens the slow NOR edge} 1720 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 680 0 0 {name=M2NE1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2060 650 0 1 {name=l159 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2060 710 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 680 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 680 0 0 {name=l162 sig_type=std_logic lab=b2}
T {small, sets complement skew} 2000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 680 0 0 {name=M2PE1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2340 710 0 1 {name=l163 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2340 650 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 680 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 680 0 0 {name=l166 sig_type=std_logic lab=b2}
T {small, sets complement skew} 2280 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 680 0 0 {name=M2NE l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 650 0 1 {name=l167 sig_type=std_logic lab=p2e}
C {devices/lab_pin.sym} 2620 710 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 680 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 680 0 0 {name=l170 sig_type=std_logic lab=b2}
T {0.4 pF in 1.7 ns at slow_cold} 2560 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 680 0 0 {name=M2PE l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2900 710 0 1 {name=l171 sig_type=std_logic lab=p2e}
C {devices/lab_pin.sym} 2900 650 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 680 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 680 0 0 {name=l174 sig_type=std_logic lab=b2}
T {0.4 pF in 1.7 ns at slow_cold} 2840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 680 0 0 {name=M2NEB l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3180 650 0 1 {name=l175 sig_type=std_logic lab=p2e_b}
C {devices/lab_pin.sym} 3180 710 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 680 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 680 0 0 {name=l178 sig_type=std_logic lab=e2}
T {0.4 pF in 1.7 ns at slow_cold} 3120 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 680 0 0 {name=M2PEB l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3460 710 0 1 {name=l179 sig_type=std_logic lab=p2e_b}
C {devices/lab_pin.sym} 3460 650 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3460 680 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 680 0 0 {name=l182 sig_type=std_logic lab=e2}
T {0.4 pF in 1.7 ns at slow_cold} 3400 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 3720 680 0 0 {name=Cw21 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3720 650 3 0 {name=l183 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 3720 710 1 0 {name=l184 sig_type=std_logic lab=vss}
T {wire load estimate} 3680 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 3880 680 0 0 {name=Cw22 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3880 650 3 0 {name=l185 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3880 710 1 0 {name=l186 sig_type=std_logic lab=vss}
T {wire load estimate} 3840 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 4040 680 0 0 {name=Cw23 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4040 650 3 0 {name=l187 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 4040 710 1 0 {name=l188 sig_type=std_logic lab=vss}
T {wire load estimate} 4000 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 680 0 0 {name=Cw24 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4200 650 3 0 {name=l189 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 4200 710 1 0 {name=l190 sig_type=std_logic lab=vss}
T {wire load estimate} 4160 730 0 0 0.2 0.2 {}
T {Phase 2 delay and main drivers} -40 870 0 0 0.4 0.4 {}
L 4 -40 865 2960 865 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 940 0 0 {name=M2NC l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 60 910 0 1 {name=l191 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 60 970 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 940 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 940 0 0 {name=l194 sig_type=std_logic lab=b2}
T {weak pull-down sets the lead} 0 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 940 0 0 {name=M2PC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 970 0 1 {name=l195 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 340 910 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 940 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 940 0 0 {name=l198 sig_type=std_logic lab=b2}
T {fast rise keeps p2 close to p2e} 280 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 940 0 0 {name=C2C model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 910 3 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 970 1 0 {name=l200 sig_type=std_logic lab=c2}
T {lead delay load, 37.5 fF} 560 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 940 0 0 {name=Cp2C m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 910 3 0 {name=l201 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 760 970 1 0 {name=l202 sig_type=std_logic lab=vss}
T {bottom plate estimate} 720 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 940 0 0 {name=M2ND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 940 910 0 1 {name=l203 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 940 970 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 940 0 1 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 940 0 0 {name=l206 sig_type=std_logic lab=c2}
T {sharpens the slow delay edge} 880 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 940 0 0 {name=M2PD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l207 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 910 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 940 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 940 0 0 {name=l210 sig_type=std_logic lab=c2}
T {sharpens the slow delay edge} 1160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 940 0 0 {name=M2NF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 910 0 1 {name=l211 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 940 0 1 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 940 0 0 {name=l214 sig_type=std_logic lab=d2}
T {small, sets complement skew} 1440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 940 0 0 {name=M2PF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1780 970 0 1 {name=l215 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1780 910 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 940 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 940 0 0 {name=l218 sig_type=std_logic lab=d2}
T {small, sets complement skew} 1720 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 940 0 0 {name=M2NM l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2060 910 0 1 {name=l219 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2060 970 0 1 {name=l220 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 940 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 940 0 0 {name=l222 sig_type=std_logic lab=d2}
T {0.4 pF in 1.7 ns at slow_cold} 2000 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 940 0 0 {name=M2PM l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2340 970 0 1 {name=l223 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2340 910 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 940 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 940 0 0 {name=l226 sig_type=std_logic lab=d2}
T {0.4 pF in 1.7 ns at slow_cold} 2280 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 940 0 0 {name=M2NMB l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2620 910 0 1 {name=l227 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 940 0 1 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 940 0 0 {name=l230 sig_type=std_logic lab=f2}
T {0.4 pF in 1.7 ns at slow_cold} 2560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 940 0 0 {name=M2PMB l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2900 970 0 1 {name=l231 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 2900 910 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 940 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 940 0 0 {name=l234 sig_type=std_logic lab=f2}
T {0.4 pF in 1.7 ns at slow_cold} 2840 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 3160 940 0 0 {name=Cw25 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3160 910 3 0 {name=l235 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3160 970 1 0 {name=l236 sig_type=std_logic lab=vss}
T {wire load estimate} 3120 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 3320 940 0 0 {name=Cw26 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3320 910 3 0 {name=l237 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3320 970 1 0 {name=l238 sig_type=std_logic lab=vss}
T {wire load estimate} 3280 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 3480 940 0 0 {name=Cw27 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3480 910 3 0 {name=l239 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3480 970 1 0 {name=l240 sig_type=std_logic lab=vss}
T {wire load estimate} 3440 990 0 0 0.2 0.2 {}
T {Reset level shifter and drivers} -40 1130 0 0 0.4 0.4 {}
L 4 -40 1125 2960 1125 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1200 0 0 {name=MRP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 60 1230 0 1 {name=l241 sig_type=std_logic lab=rsx}
C {devices/lab_pin.sym} 60 1170 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l244 sig_type=std_logic lab=vss}
T {always-on load, few uA during reset only} 0 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l245 sig_type=std_logic lab=rsx}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l248 sig_type=std_logic lab=reset}
T {outpulls MRP tenfold at slow_cold} 280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MRNA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l249 sig_type=std_logic lab=rsy}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l252 sig_type=std_logic lab=rsx}
T {minimum buffer} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1200 0 0 {name=MRPA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l253 sig_type=std_logic lab=rsy}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l256 sig_type=std_logic lab=rsx}
T {minimum buffer} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1200 0 0 {name=MRNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1180 1170 0 1 {name=l257 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1180 1230 0 1 {name=l258 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l260 sig_type=std_logic lab=rsy}
T {0.4 pF, edge not critical} 1120 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1200 0 0 {name=MRPB l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l261 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l264 sig_type=std_logic lab=rsy}
T {0.4 pF, edge not critical} 1400 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1200 0 0 {name=MRNC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1740 1170 0 1 {name=l265 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1740 1230 0 1 {name=l266 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 1200 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l268 sig_type=std_logic lab=rst_b}
T {0.4 pF, edge not critical} 1680 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MRPC l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l269 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l272 sig_type=std_logic lab=rst_b}
T {0.4 pF, edge not critical} 1960 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2280 1200 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2280 1170 3 0 {name=l273 sig_type=std_logic lab=rsx}
C {devices/lab_pin.sym} 2280 1230 1 0 {name=l274 sig_type=std_logic lab=vss}
T {wire load estimate} 2240 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 1200 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2440 1170 3 0 {name=l275 sig_type=std_logic lab=rsy}
C {devices/lab_pin.sym} 2440 1230 1 0 {name=l276 sig_type=std_logic lab=vss}
T {wire load estimate} 2400 1250 0 0 0.2 0.2 {}
