v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch   Two-phase clock generator with level shifters} 0 -400 0 0 0.6 0.6 {}
L 4 0 -350 3600 -350 {}
T {Ports} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 150 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} 150 -20 0 0 {name=p2 lab=vss}
C {iopin.sym} 150 20 0 0 {name=p3 lab=vddl}
C {ipin.sym} 150 60 0 0 {name=p4 lab=fclk}
C {ipin.sym} 150 100 0 0 {name=p5 lab=clear_n}
C {opin.sym} 150 180 0 0 {name=p7 lab=p1}
C {opin.sym} 150 220 0 0 {name=p8 lab=p1_b}
C {opin.sym} 150 260 0 0 {name=p9 lab=p1e}
C {opin.sym} 150 300 0 0 {name=p10 lab=p1e_b}
C {opin.sym} 150 340 0 0 {name=p11 lab=p2}
C {opin.sym} 150 380 0 0 {name=p12 lab=p2_b}
C {opin.sym} 150 420 0 0 {name=p13 lab=p2e}
C {opin.sym} 150 460 0 0 {name=p14 lab=p2e_b}
C {opin.sym} 150 500 0 0 {name=p15 lab=rst}
C {opin.sym} 150 540 0 0 {name=p16 lab=rst_b}
L 4 460 -120 3600 -120 {}
T {Clock level shifter} 460 -110 0 0 0.3 0.3 {}
L 4 460 160 3600 160 {}
T {Phase 1 NOR and early drivers} 460 170 0 0 0.3 0.3 {}
L 4 460 640 3600 640 {}
T {Phase 1 delay and main drivers} 460 650 0 0 0.3 0.3 {}
L 4 460 1120 3600 1120 {}
T {Phase 2 NOR and early drivers} 460 1130 0 0 0.3 0.3 {}
L 4 460 1600 3600 1600 {}
T {Phase 2 delay and main drivers} 460 1610 0 0 0.3 0.3 {}
L 4 460 2080 3600 2080 {}
T {Reset level shifter and drivers, rst high while clear_n is low} 460 2090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 0 0 0 {name=MLP1 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 570 -30 570 -60 {lab=vdd}
C {lab_pin.sym} 570 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 0 0 0 {name=l2 sig_type=std_logic lab=ck}
N 570 30 570 60 {lab=ckb}
C {lab_pin.sym} 570 60 0 1 {name=l3 sig_type=std_logic lab=ckb}
N 570 0 650 0 {lab=vdd}
C {lab_pin.sym} 650 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {weak load, loses to MLN1 at slow_cold} 502 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MLP2 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 -30 860 -60 {lab=vdd}
C {lab_pin.sym} 860 -60 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l6 sig_type=std_logic lab=ckb}
N 860 30 860 60 {lab=ck}
C {lab_pin.sym} 860 60 0 1 {name=l7 sig_type=std_logic lab=ck}
N 860 0 940 0 {lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {weak load, loses to MLN2 at slow_cold} 782 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 0 0 0 {name=MLN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1150 -30 1150 -60 {lab=ckb}
C {lab_pin.sym} 1150 -60 0 1 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1110 0 0 0 {name=l10 sig_type=std_logic lab=fclk}
N 1150 30 1150 60 {lab=vss}
C {lab_pin.sym} 1150 60 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1150 0 1230 0 {lab=vss}
C {lab_pin.sym} 1230 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {22x load W/L for 0.25 V overdrive at slow_cold} 1062 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 0 0 0 {name=MLN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1440 -30 1440 -60 {lab=ck}
C {lab_pin.sym} 1440 -60 0 1 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1400 0 0 0 {name=l14 sig_type=std_logic lab=vddl}
N 1440 30 1440 60 {lab=fclk}
C {lab_pin.sym} 1440 60 0 1 {name=l15 sig_type=std_logic lab=fclk}
N 1440 0 1520 0 {lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {gate on vddl, source on fclk: MLN1's overdrive with fclk low} 1333 75 0 0 0.2 0.2 {}
C {devices/capa.sym} 1650 0 0 0 {name=Cw1 m=1 value=3f device="wire load"}
C {lab_pin.sym} 1650 -30 0 0 {name=l17 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1650 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire load estimate} 1612 75 0 0 0.2 0.2 {}
C {devices/capa.sym} 1820 0 0 0 {name=Cw2 m=1 value=3f device="wire load"}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wire load estimate} 1782 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 280 0 0 {name=M1NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 250 580 220 {lab=a1}
C {lab_pin.sym} 580 220 0 1 {name=l21 sig_type=std_logic lab=a1}
C {lab_pin.sym} 540 280 0 0 {name=l22 sig_type=std_logic lab=ckb}
N 580 310 580 340 {lab=vss}
C {lab_pin.sym} 580 340 0 1 {name=l23 sig_type=std_logic lab=vss}
N 580 280 660 280 {lab=vss}
C {lab_pin.sym} 660 280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {fast fall ends the phase} 502 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 280 0 0 {name=M1NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 820 250 820 220 {lab=a1}
C {lab_pin.sym} 820 220 0 1 {name=l25 sig_type=std_logic lab=a1}
C {lab_pin.sym} 780 280 0 0 {name=l26 sig_type=std_logic lab=p2}
N 820 310 820 340 {lab=vss}
C {lab_pin.sym} 820 340 0 1 {name=l27 sig_type=std_logic lab=vss}
N 820 280 900 280 {lab=vss}
C {lab_pin.sym} 900 280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {fast fall ends the phase} 752 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 280 0 0 {name=M1PA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1070 250 1070 220 {lab=vdd}
C {lab_pin.sym} 1070 220 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 280 0 0 {name=l30 sig_type=std_logic lab=ckb}
N 1070 310 1070 340 {lab=n1}
C {lab_pin.sym} 1070 340 0 1 {name=l31 sig_type=std_logic lab=n1}
N 1070 280 1150 280 {lab=vdd}
C {lab_pin.sym} 1150 280 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {slow rise sets the gap, clock gate at vdd so n1 never floats high} 1002 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 280 0 0 {name=M1PB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 250 1320 220 {lab=n1}
C {lab_pin.sym} 1320 220 0 1 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 280 0 0 {name=l34 sig_type=std_logic lab=p2}
N 1320 310 1320 340 {lab=a1}
C {lab_pin.sym} 1320 340 0 1 {name=l35 sig_type=std_logic lab=a1}
N 1320 280 1400 280 {lab=vdd}
C {lab_pin.sym} 1400 280 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {slow rise sets the gap} 1242 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 280 0 0 {name=C1A model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 250 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 310 0 0 {name=l38 sig_type=std_logic lab=a1}
T {gap delay load, 24 fF} 1502 355 0 0 0.2 0.2 {}
C {devices/capa.sym} 1720 280 0 0 {name=Cp1A m=1 value=3f device="wire load"}
C {lab_pin.sym} 1720 250 0 0 {name=l39 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1720 310 0 0 {name=l40 sig_type=std_logic lab=vss}
T {bottom plate estimate} 1682 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 280 0 0 {name=M1NB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1940 250 1940 220 {lab=b1}
C {lab_pin.sym} 1940 220 0 1 {name=l41 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1900 280 0 0 {name=l42 sig_type=std_logic lab=a1}
N 1940 310 1940 340 {lab=vss}
C {lab_pin.sym} 1940 340 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1940 280 2020 280 {lab=vss}
C {lab_pin.sym} 2020 280 0 1 {name=l44 sig_type=std_logic lab=vss}
T {sharpens the slow NOR edge} 1872 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 280 0 0 {name=M1PB1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2180 250 2180 220 {lab=vdd}
C {lab_pin.sym} 2180 220 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 280 0 0 {name=l46 sig_type=std_logic lab=a1}
N 2180 310 2180 340 {lab=b1}
C {lab_pin.sym} 2180 340 0 1 {name=l47 sig_type=std_logic lab=b1}
N 2180 280 2260 280 {lab=vdd}
C {lab_pin.sym} 2260 280 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {sharpens the slow NOR edge} 2112 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2410 280 0 0 {name=M1NE1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2430 250 2430 220 {lab=e1}
C {lab_pin.sym} 2430 220 0 1 {name=l49 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2390 280 0 0 {name=l50 sig_type=std_logic lab=b1}
N 2430 310 2430 340 {lab=vss}
C {lab_pin.sym} 2430 340 0 1 {name=l51 sig_type=std_logic lab=vss}
N 2430 280 2510 280 {lab=vss}
C {lab_pin.sym} 2510 280 0 1 {name=l52 sig_type=std_logic lab=vss}
T {small, sets complement skew} 2362 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 280 0 0 {name=M1PE1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2670 250 2670 220 {lab=vdd}
C {lab_pin.sym} 2670 220 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2630 280 0 0 {name=l54 sig_type=std_logic lab=b1}
N 2670 310 2670 340 {lab=e1}
C {lab_pin.sym} 2670 340 0 1 {name=l55 sig_type=std_logic lab=e1}
N 2670 280 2750 280 {lab=vdd}
C {lab_pin.sym} 2750 280 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {small, sets complement skew} 2602 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 280 0 0 {name=M1NE l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2920 250 2920 220 {lab=p1e}
C {lab_pin.sym} 2920 220 0 1 {name=l57 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 2880 280 0 0 {name=l58 sig_type=std_logic lab=b1}
N 2920 310 2920 340 {lab=vss}
C {lab_pin.sym} 2920 340 0 1 {name=l59 sig_type=std_logic lab=vss}
N 2920 280 3000 280 {lab=vss}
C {lab_pin.sym} 3000 280 0 1 {name=l60 sig_type=std_logic lab=vss}
T {0.4 pF in 1.7 ns at slow_cold} 2852 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 280 0 0 {name=M1PE l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3160 250 3160 220 {lab=vdd}
C {lab_pin.sym} 3160 220 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 280 0 0 {name=l62 sig_type=std_logic lab=b1}
N 3160 310 3160 340 {lab=p1e}
C {lab_pin.sym} 3160 340 0 1 {name=l63 sig_type=std_logic lab=p1e}
N 3160 280 3240 280 {lab=vdd}
C {lab_pin.sym} 3240 280 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {0.4 pF in 1.7 ns at slow_cold} 3092 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 280 0 0 {name=M1NEB l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3400 250 3400 220 {lab=p1e_b}
C {lab_pin.sym} 3400 220 0 1 {name=l65 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 3360 280 0 0 {name=l66 sig_type=std_logic lab=e1}
N 3400 310 3400 340 {lab=vss}
C {lab_pin.sym} 3400 340 0 1 {name=l67 sig_type=std_logic lab=vss}
N 3400 280 3480 280 {lab=vss}
C {lab_pin.sym} 3480 280 0 1 {name=l68 sig_type=std_logic lab=vss}
T {0.4 pF in 1.7 ns at slow_cold} 3332 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 480 0 0 {name=M1PEB l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 570 450 570 420 {lab=vdd}
C {lab_pin.sym} 570 420 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 480 0 0 {name=l70 sig_type=std_logic lab=e1}
N 570 510 570 540 {lab=p1e_b}
C {lab_pin.sym} 570 540 0 1 {name=l71 sig_type=std_logic lab=p1e_b}
N 570 480 650 480 {lab=vdd}
C {lab_pin.sym} 650 480 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {0.4 pF in 1.7 ns at slow_cold} 502 555 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 480 0 0 {name=Cw11 m=1 value=3f device="wire load"}
C {lab_pin.sym} 780 450 0 0 {name=l73 sig_type=std_logic lab=a1}
C {lab_pin.sym} 780 510 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire load estimate} 742 555 0 0 0.2 0.2 {}
C {devices/capa.sym} 950 480 0 0 {name=Cw12 m=1 value=2f device="wire load"}
C {lab_pin.sym} 950 450 0 0 {name=l75 sig_type=std_logic lab=n1}
C {lab_pin.sym} 950 510 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire load estimate} 912 555 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 480 0 0 {name=Cw13 m=1 value=5f device="wire load"}
C {lab_pin.sym} 1120 450 0 0 {name=l77 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1120 510 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire load estimate} 1082 555 0 0 0.2 0.2 {}
C {devices/capa.sym} 1290 480 0 0 {name=Cw14 m=1 value=3f device="wire load"}
C {lab_pin.sym} 1290 450 0 0 {name=l79 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1290 510 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire load estimate} 1252 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 760 0 0 {name=M1NC l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 570 730 570 700 {lab=c1}
C {lab_pin.sym} 570 700 0 1 {name=l81 sig_type=std_logic lab=c1}
C {lab_pin.sym} 530 760 0 0 {name=l82 sig_type=std_logic lab=b1}
N 570 790 570 820 {lab=vss}
C {lab_pin.sym} 570 820 0 1 {name=l83 sig_type=std_logic lab=vss}
N 570 760 650 760 {lab=vss}
C {lab_pin.sym} 650 760 0 1 {name=l84 sig_type=std_logic lab=vss}
T {weak pull-down sets the lead} 502 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 790 760 0 0 {name=M1PC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 810 730 810 700 {lab=vdd}
C {lab_pin.sym} 810 700 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 760 0 0 {name=l86 sig_type=std_logic lab=b1}
N 810 790 810 820 {lab=c1}
C {lab_pin.sym} 810 820 0 1 {name=l87 sig_type=std_logic lab=c1}
N 810 760 890 760 {lab=vdd}
C {lab_pin.sym} 890 760 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {fast rise keeps p1 close to p1e} 742 835 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1030 760 0 0 {name=C1C model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1030 730 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 790 0 0 {name=l90 sig_type=std_logic lab=c1}
T {lead delay load, 37.5 fF} 992 835 0 0 0.2 0.2 {}
C {devices/capa.sym} 1230 760 0 0 {name=Cp1C m=1 value=4f device="wire load"}
C {lab_pin.sym} 1230 730 0 0 {name=l91 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1230 790 0 0 {name=l92 sig_type=std_logic lab=vss}
T {bottom plate estimate} 1192 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 760 0 0 {name=M1ND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1450 730 1450 700 {lab=d1}
C {lab_pin.sym} 1450 700 0 1 {name=l93 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1410 760 0 0 {name=l94 sig_type=std_logic lab=c1}
N 1450 790 1450 820 {lab=vss}
C {lab_pin.sym} 1450 820 0 1 {name=l95 sig_type=std_logic lab=vss}
N 1450 760 1530 760 {lab=vss}
C {lab_pin.sym} 1530 760 0 1 {name=l96 sig_type=std_logic lab=vss}
T {sharpens the slow delay edge} 1382 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1670 760 0 0 {name=M1PD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1690 730 1690 700 {lab=vdd}
C {lab_pin.sym} 1690 700 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 760 0 0 {name=l98 sig_type=std_logic lab=c1}
N 1690 790 1690 820 {lab=d1}
C {lab_pin.sym} 1690 820 0 1 {name=l99 sig_type=std_logic lab=d1}
N 1690 760 1770 760 {lab=vdd}
C {lab_pin.sym} 1770 760 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {sharpens the slow delay edge} 1622 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 760 0 0 {name=M1NF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1940 730 1940 700 {lab=f1}
C {lab_pin.sym} 1940 700 0 1 {name=l101 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1900 760 0 0 {name=l102 sig_type=std_logic lab=d1}
N 1940 790 1940 820 {lab=vss}
C {lab_pin.sym} 1940 820 0 1 {name=l103 sig_type=std_logic lab=vss}
N 1940 760 2020 760 {lab=vss}
C {lab_pin.sym} 2020 760 0 1 {name=l104 sig_type=std_logic lab=vss}
T {small, sets complement skew} 1872 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 760 0 0 {name=M1PF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2180 730 2180 700 {lab=vdd}
C {lab_pin.sym} 2180 700 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 760 0 0 {name=l106 sig_type=std_logic lab=d1}
N 2180 790 2180 820 {lab=f1}
C {lab_pin.sym} 2180 820 0 1 {name=l107 sig_type=std_logic lab=f1}
N 2180 760 2260 760 {lab=vdd}
C {lab_pin.sym} 2260 760 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {small, sets complement skew} 2112 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2410 760 0 0 {name=M1NM l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2430 730 2430 700 {lab=p1}
C {lab_pin.sym} 2430 700 0 1 {name=l109 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2390 760 0 0 {name=l110 sig_type=std_logic lab=d1}
N 2430 790 2430 820 {lab=vss}
C {lab_pin.sym} 2430 820 0 1 {name=l111 sig_type=std_logic lab=vss}
N 2430 760 2510 760 {lab=vss}
C {lab_pin.sym} 2510 760 0 1 {name=l112 sig_type=std_logic lab=vss}
T {0.4 pF in 1.7 ns at slow_cold} 2362 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 760 0 0 {name=M1PM l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2670 730 2670 700 {lab=vdd}
C {lab_pin.sym} 2670 700 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2630 760 0 0 {name=l114 sig_type=std_logic lab=d1}
N 2670 790 2670 820 {lab=p1}
C {lab_pin.sym} 2670 820 0 1 {name=l115 sig_type=std_logic lab=p1}
N 2670 760 2750 760 {lab=vdd}
C {lab_pin.sym} 2750 760 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {0.4 pF in 1.7 ns at slow_cold} 2602 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2890 760 0 0 {name=M1NMB l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2910 730 2910 700 {lab=p1_b}
C {lab_pin.sym} 2910 700 0 1 {name=l117 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 2870 760 0 0 {name=l118 sig_type=std_logic lab=f1}
N 2910 790 2910 820 {lab=vss}
C {lab_pin.sym} 2910 820 0 1 {name=l119 sig_type=std_logic lab=vss}
N 2910 760 2990 760 {lab=vss}
C {lab_pin.sym} 2990 760 0 1 {name=l120 sig_type=std_logic lab=vss}
T {0.4 pF in 1.7 ns at slow_cold} 2842 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 760 0 0 {name=M1PMB l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3160 730 3160 700 {lab=vdd}
C {lab_pin.sym} 3160 700 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 760 0 0 {name=l122 sig_type=std_logic lab=f1}
N 3160 790 3160 820 {lab=p1_b}
C {lab_pin.sym} 3160 820 0 1 {name=l123 sig_type=std_logic lab=p1_b}
N 3160 760 3240 760 {lab=vdd}
C {lab_pin.sym} 3240 760 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {0.4 pF in 1.7 ns at slow_cold} 3092 835 0 0 0.2 0.2 {}
C {devices/capa.sym} 3370 760 0 0 {name=Cw15 m=1 value=3f device="wire load"}
C {lab_pin.sym} 3370 730 0 0 {name=l125 sig_type=std_logic lab=c1}
C {lab_pin.sym} 3370 790 0 0 {name=l126 sig_type=std_logic lab=vss}
T {wire load estimate} 3332 835 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 960 0 0 {name=Cw16 m=1 value=5f device="wire load"}
C {lab_pin.sym} 540 930 0 0 {name=l127 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 990 0 0 {name=l128 sig_type=std_logic lab=vss}
T {wire load estimate} 502 1035 0 0 0.2 0.2 {}
C {devices/capa.sym} 710 960 0 0 {name=Cw17 m=1 value=3f device="wire load"}
C {lab_pin.sym} 710 930 0 0 {name=l129 sig_type=std_logic lab=f1}
C {lab_pin.sym} 710 990 0 0 {name=l130 sig_type=std_logic lab=vss}
T {wire load estimate} 672 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 1240 0 0 {name=M2NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 570 1210 570 1180 {lab=a2}
C {lab_pin.sym} 570 1180 0 1 {name=l131 sig_type=std_logic lab=a2}
C {lab_pin.sym} 530 1240 0 0 {name=l132 sig_type=std_logic lab=ck}
N 570 1270 570 1300 {lab=vss}
C {lab_pin.sym} 570 1300 0 1 {name=l133 sig_type=std_logic lab=vss}
N 570 1240 650 1240 {lab=vss}
C {lab_pin.sym} 650 1240 0 1 {name=l134 sig_type=std_logic lab=vss}
T {fast fall ends the phase} 502 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 790 1240 0 0 {name=M2NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 810 1210 810 1180 {lab=a2}
C {lab_pin.sym} 810 1180 0 1 {name=l135 sig_type=std_logic lab=a2}
C {lab_pin.sym} 770 1240 0 0 {name=l136 sig_type=std_logic lab=p1}
N 810 1270 810 1300 {lab=vss}
C {lab_pin.sym} 810 1300 0 1 {name=l137 sig_type=std_logic lab=vss}
N 810 1240 890 1240 {lab=vss}
C {lab_pin.sym} 890 1240 0 1 {name=l138 sig_type=std_logic lab=vss}
T {fast fall ends the phase} 742 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1240 0 0 {name=M2PA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1060 1210 1060 1180 {lab=vdd}
C {lab_pin.sym} 1060 1180 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1240 0 0 {name=l140 sig_type=std_logic lab=ck}
N 1060 1270 1060 1300 {lab=n2}
C {lab_pin.sym} 1060 1300 0 1 {name=l141 sig_type=std_logic lab=n2}
N 1060 1240 1140 1240 {lab=vdd}
C {lab_pin.sym} 1140 1240 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {slow rise sets the gap, clock gate at vdd so n2 never floats high} 992 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1240 0 0 {name=M2PB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1300 1210 1300 1180 {lab=n2}
C {lab_pin.sym} 1300 1180 0 1 {name=l143 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1260 1240 0 0 {name=l144 sig_type=std_logic lab=p1}
N 1300 1270 1300 1300 {lab=a2}
C {lab_pin.sym} 1300 1300 0 1 {name=l145 sig_type=std_logic lab=a2}
N 1300 1240 1380 1240 {lab=vdd}
C {lab_pin.sym} 1380 1240 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {slow rise sets the gap} 1232 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 1240 0 0 {name=C2A model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1210 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1270 0 0 {name=l148 sig_type=std_logic lab=a2}
T {gap delay load, 24 fF} 1482 1315 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1240 0 0 {name=Cp2A m=1 value=3f device="wire load"}
C {lab_pin.sym} 1700 1210 0 0 {name=l149 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1700 1270 0 0 {name=l150 sig_type=std_logic lab=vss}
T {bottom plate estimate} 1662 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1240 0 0 {name=M2NB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1920 1210 1920 1180 {lab=b2}
C {lab_pin.sym} 1920 1180 0 1 {name=l151 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1880 1240 0 0 {name=l152 sig_type=std_logic lab=a2}
N 1920 1270 1920 1300 {lab=vss}
C {lab_pin.sym} 1920 1300 0 1 {name=l153 sig_type=std_logic lab=vss}
N 1920 1240 2000 1240 {lab=vss}
C {lab_pin.sym} 2000 1240 0 1 {name=l154 sig_type=std_logic lab=vss}
T {sharpens the slow NOR edge} 1852 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 1240 0 0 {name=M2PB1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2160 1210 2160 1180 {lab=vdd}
C {lab_pin.sym} 2160 1180 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1240 0 0 {name=l156 sig_type=std_logic lab=a2}
N 2160 1270 2160 1300 {lab=b2}
C {lab_pin.sym} 2160 1300 0 1 {name=l157 sig_type=std_logic lab=b2}
N 2160 1240 2240 1240 {lab=vdd}
C {lab_pin.sym} 2240 1240 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {sharpens the slow NOR edge} 2092 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2390 1240 0 0 {name=M2NE1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2410 1210 2410 1180 {lab=e2}
C {lab_pin.sym} 2410 1180 0 1 {name=l159 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2370 1240 0 0 {name=l160 sig_type=std_logic lab=b2}
N 2410 1270 2410 1300 {lab=vss}
C {lab_pin.sym} 2410 1300 0 1 {name=l161 sig_type=std_logic lab=vss}
N 2410 1240 2490 1240 {lab=vss}
C {lab_pin.sym} 2490 1240 0 1 {name=l162 sig_type=std_logic lab=vss}
T {small, sets complement skew} 2342 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2630 1240 0 0 {name=M2PE1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2650 1210 2650 1180 {lab=vdd}
C {lab_pin.sym} 2650 1180 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2610 1240 0 0 {name=l164 sig_type=std_logic lab=b2}
N 2650 1270 2650 1300 {lab=e2}
C {lab_pin.sym} 2650 1300 0 1 {name=l165 sig_type=std_logic lab=e2}
N 2650 1240 2730 1240 {lab=vdd}
C {lab_pin.sym} 2730 1240 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {small, sets complement skew} 2582 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 1240 0 0 {name=M2NE l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2900 1210 2900 1180 {lab=p2e}
C {lab_pin.sym} 2900 1180 0 1 {name=l167 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 2860 1240 0 0 {name=l168 sig_type=std_logic lab=b2}
N 2900 1270 2900 1300 {lab=vss}
C {lab_pin.sym} 2900 1300 0 1 {name=l169 sig_type=std_logic lab=vss}
N 2900 1240 2980 1240 {lab=vss}
C {lab_pin.sym} 2980 1240 0 1 {name=l170 sig_type=std_logic lab=vss}
T {0.4 pF in 1.7 ns at slow_cold} 2832 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 1240 0 0 {name=M2PE l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3140 1210 3140 1180 {lab=vdd}
C {lab_pin.sym} 3140 1180 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 1240 0 0 {name=l172 sig_type=std_logic lab=b2}
N 3140 1270 3140 1300 {lab=p2e}
C {lab_pin.sym} 3140 1300 0 1 {name=l173 sig_type=std_logic lab=p2e}
N 3140 1240 3220 1240 {lab=vdd}
C {lab_pin.sym} 3220 1240 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {0.4 pF in 1.7 ns at slow_cold} 3072 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1240 0 0 {name=M2NEB l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3380 1210 3380 1180 {lab=p2e_b}
C {lab_pin.sym} 3380 1180 0 1 {name=l175 sig_type=std_logic lab=p2e_b}
C {lab_pin.sym} 3340 1240 0 0 {name=l176 sig_type=std_logic lab=e2}
N 3380 1270 3380 1300 {lab=vss}
C {lab_pin.sym} 3380 1300 0 1 {name=l177 sig_type=std_logic lab=vss}
N 3380 1240 3460 1240 {lab=vss}
C {lab_pin.sym} 3460 1240 0 1 {name=l178 sig_type=std_logic lab=vss}
T {0.4 pF in 1.7 ns at slow_cold} 3312 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 1440 0 0 {name=M2PEB l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 570 1410 570 1380 {lab=vdd}
C {lab_pin.sym} 570 1380 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 1440 0 0 {name=l180 sig_type=std_logic lab=e2}
N 570 1470 570 1500 {lab=p2e_b}
C {lab_pin.sym} 570 1500 0 1 {name=l181 sig_type=std_logic lab=p2e_b}
N 570 1440 650 1440 {lab=vdd}
C {lab_pin.sym} 650 1440 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {0.4 pF in 1.7 ns at slow_cold} 502 1515 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1440 0 0 {name=Cw21 m=1 value=3f device="wire load"}
C {lab_pin.sym} 780 1410 0 0 {name=l183 sig_type=std_logic lab=a2}
C {lab_pin.sym} 780 1470 0 0 {name=l184 sig_type=std_logic lab=vss}
T {wire load estimate} 742 1515 0 0 0.2 0.2 {}
C {devices/capa.sym} 950 1440 0 0 {name=Cw22 m=1 value=2f device="wire load"}
C {lab_pin.sym} 950 1410 0 0 {name=l185 sig_type=std_logic lab=n2}
C {lab_pin.sym} 950 1470 0 0 {name=l186 sig_type=std_logic lab=vss}
T {wire load estimate} 912 1515 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 1440 0 0 {name=Cw23 m=1 value=5f device="wire load"}
C {lab_pin.sym} 1120 1410 0 0 {name=l187 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1120 1470 0 0 {name=l188 sig_type=std_logic lab=vss}
T {wire load estimate} 1082 1515 0 0 0.2 0.2 {}
C {devices/capa.sym} 1290 1440 0 0 {name=Cw24 m=1 value=3f device="wire load"}
C {lab_pin.sym} 1290 1410 0 0 {name=l189 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1290 1470 0 0 {name=l190 sig_type=std_logic lab=vss}
T {wire load estimate} 1252 1515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 1720 0 0 {name=M2NC l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 570 1690 570 1660 {lab=c2}
C {lab_pin.sym} 570 1660 0 1 {name=l191 sig_type=std_logic lab=c2}
C {lab_pin.sym} 530 1720 0 0 {name=l192 sig_type=std_logic lab=b2}
N 570 1750 570 1780 {lab=vss}
C {lab_pin.sym} 570 1780 0 1 {name=l193 sig_type=std_logic lab=vss}
N 570 1720 650 1720 {lab=vss}
C {lab_pin.sym} 650 1720 0 1 {name=l194 sig_type=std_logic lab=vss}
T {weak pull-down sets the lead} 502 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 790 1720 0 0 {name=M2PC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 810 1690 810 1660 {lab=vdd}
C {lab_pin.sym} 810 1660 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 1720 0 0 {name=l196 sig_type=std_logic lab=b2}
N 810 1750 810 1780 {lab=c2}
C {lab_pin.sym} 810 1780 0 1 {name=l197 sig_type=std_logic lab=c2}
N 810 1720 890 1720 {lab=vdd}
C {lab_pin.sym} 890 1720 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {fast rise keeps p2 close to p2e} 742 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1030 1720 0 0 {name=C2C model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1030 1690 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 1750 0 0 {name=l200 sig_type=std_logic lab=c2}
T {lead delay load, 37.5 fF} 992 1795 0 0 0.2 0.2 {}
C {devices/capa.sym} 1230 1720 0 0 {name=Cp2C m=1 value=4f device="wire load"}
C {lab_pin.sym} 1230 1690 0 0 {name=l201 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1230 1750 0 0 {name=l202 sig_type=std_logic lab=vss}
T {bottom plate estimate} 1192 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 1720 0 0 {name=M2ND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1450 1690 1450 1660 {lab=d2}
C {lab_pin.sym} 1450 1660 0 1 {name=l203 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1410 1720 0 0 {name=l204 sig_type=std_logic lab=c2}
N 1450 1750 1450 1780 {lab=vss}
C {lab_pin.sym} 1450 1780 0 1 {name=l205 sig_type=std_logic lab=vss}
N 1450 1720 1530 1720 {lab=vss}
C {lab_pin.sym} 1530 1720 0 1 {name=l206 sig_type=std_logic lab=vss}
T {sharpens the slow delay edge} 1382 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1670 1720 0 0 {name=M2PD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1690 1690 1690 1660 {lab=vdd}
C {lab_pin.sym} 1690 1660 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 1720 0 0 {name=l208 sig_type=std_logic lab=c2}
N 1690 1750 1690 1780 {lab=d2}
C {lab_pin.sym} 1690 1780 0 1 {name=l209 sig_type=std_logic lab=d2}
N 1690 1720 1770 1720 {lab=vdd}
C {lab_pin.sym} 1770 1720 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {sharpens the slow delay edge} 1622 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1720 0 0 {name=M2NF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1940 1690 1940 1660 {lab=f2}
C {lab_pin.sym} 1940 1660 0 1 {name=l211 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1900 1720 0 0 {name=l212 sig_type=std_logic lab=d2}
N 1940 1750 1940 1780 {lab=vss}
C {lab_pin.sym} 1940 1780 0 1 {name=l213 sig_type=std_logic lab=vss}
N 1940 1720 2020 1720 {lab=vss}
C {lab_pin.sym} 2020 1720 0 1 {name=l214 sig_type=std_logic lab=vss}
T {small, sets complement skew} 1872 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1720 0 0 {name=M2PF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2180 1690 2180 1660 {lab=vdd}
C {lab_pin.sym} 2180 1660 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 1720 0 0 {name=l216 sig_type=std_logic lab=d2}
N 2180 1750 2180 1780 {lab=f2}
C {lab_pin.sym} 2180 1780 0 1 {name=l217 sig_type=std_logic lab=f2}
N 2180 1720 2260 1720 {lab=vdd}
C {lab_pin.sym} 2260 1720 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {small, sets complement skew} 2112 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2410 1720 0 0 {name=M2NM l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2430 1690 2430 1660 {lab=p2}
C {lab_pin.sym} 2430 1660 0 1 {name=l219 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2390 1720 0 0 {name=l220 sig_type=std_logic lab=d2}
N 2430 1750 2430 1780 {lab=vss}
C {lab_pin.sym} 2430 1780 0 1 {name=l221 sig_type=std_logic lab=vss}
N 2430 1720 2510 1720 {lab=vss}
C {lab_pin.sym} 2510 1720 0 1 {name=l222 sig_type=std_logic lab=vss}
T {0.4 pF in 1.7 ns at slow_cold} 2362 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 1720 0 0 {name=M2PM l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2670 1690 2670 1660 {lab=vdd}
C {lab_pin.sym} 2670 1660 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2630 1720 0 0 {name=l224 sig_type=std_logic lab=d2}
N 2670 1750 2670 1780 {lab=p2}
C {lab_pin.sym} 2670 1780 0 1 {name=l225 sig_type=std_logic lab=p2}
N 2670 1720 2750 1720 {lab=vdd}
C {lab_pin.sym} 2750 1720 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {0.4 pF in 1.7 ns at slow_cold} 2602 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2890 1720 0 0 {name=M2NMB l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2910 1690 2910 1660 {lab=p2_b}
C {lab_pin.sym} 2910 1660 0 1 {name=l227 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 2870 1720 0 0 {name=l228 sig_type=std_logic lab=f2}
N 2910 1750 2910 1780 {lab=vss}
C {lab_pin.sym} 2910 1780 0 1 {name=l229 sig_type=std_logic lab=vss}
N 2910 1720 2990 1720 {lab=vss}
C {lab_pin.sym} 2990 1720 0 1 {name=l230 sig_type=std_logic lab=vss}
T {0.4 pF in 1.7 ns at slow_cold} 2842 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 1720 0 0 {name=M2PMB l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3160 1690 3160 1660 {lab=vdd}
C {lab_pin.sym} 3160 1660 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 1720 0 0 {name=l232 sig_type=std_logic lab=f2}
N 3160 1750 3160 1780 {lab=p2_b}
C {lab_pin.sym} 3160 1780 0 1 {name=l233 sig_type=std_logic lab=p2_b}
N 3160 1720 3240 1720 {lab=vdd}
C {lab_pin.sym} 3240 1720 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {0.4 pF in 1.7 ns at slow_cold} 3092 1795 0 0 0.2 0.2 {}
C {devices/capa.sym} 3370 1720 0 0 {name=Cw25 m=1 value=3f device="wire load"}
C {lab_pin.sym} 3370 1690 0 0 {name=l235 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3370 1750 0 0 {name=l236 sig_type=std_logic lab=vss}
T {wire load estimate} 3332 1795 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 1920 0 0 {name=Cw26 m=1 value=5f device="wire load"}
C {lab_pin.sym} 540 1890 0 0 {name=l237 sig_type=std_logic lab=d2}
C {lab_pin.sym} 540 1950 0 0 {name=l238 sig_type=std_logic lab=vss}
T {wire load estimate} 502 1995 0 0 0.2 0.2 {}
C {devices/capa.sym} 710 1920 0 0 {name=Cw27 m=1 value=3f device="wire load"}
C {lab_pin.sym} 710 1890 0 0 {name=l239 sig_type=std_logic lab=f2}
C {lab_pin.sym} 710 1950 0 0 {name=l240 sig_type=std_logic lab=vss}
T {wire load estimate} 672 1995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2200 0 0 {name=MRP l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 2170 580 2140 {lab=vdd}
C {lab_pin.sym} 580 2140 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2200 0 0 {name=l242 sig_type=std_logic lab=rsxb}
N 580 2230 580 2260 {lab=rsx}
C {lab_pin.sym} 580 2260 0 1 {name=l243 sig_type=std_logic lab=rsx}
N 580 2200 660 2200 {lab=vdd}
C {lab_pin.sym} 660 2200 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {weak load, loses to MRN at slow_cold} 502 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2200 0 0 {name=MRN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 2170 900 2140 {lab=rsx}
C {lab_pin.sym} 900 2140 0 1 {name=l245 sig_type=std_logic lab=rsx}
C {lab_pin.sym} 860 2200 0 0 {name=l246 sig_type=std_logic lab=vddl}
N 900 2230 900 2260 {lab=clear_n}
C {lab_pin.sym} 900 2260 0 1 {name=l247 sig_type=std_logic lab=clear_n}
N 900 2200 980 2200 {lab=vss}
C {lab_pin.sym} 980 2200 0 1 {name=l248 sig_type=std_logic lab=vss}
T {gate on vddl, source on clear_n: pulls rsx low while clear_n is low} 803 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 2200 0 0 {name=MRNA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1150 2170 1150 2140 {lab=rsy}
C {lab_pin.sym} 1150 2140 0 1 {name=l249 sig_type=std_logic lab=rsy}
C {lab_pin.sym} 1110 2200 0 0 {name=l250 sig_type=std_logic lab=rsx}
N 1150 2230 1150 2260 {lab=vss}
C {lab_pin.sym} 1150 2260 0 1 {name=l251 sig_type=std_logic lab=vss}
N 1150 2200 1230 2200 {lab=vss}
C {lab_pin.sym} 1230 2200 0 1 {name=l252 sig_type=std_logic lab=vss}
T {minimum buffer} 1072 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1390 2200 0 0 {name=MRPA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1410 2170 1410 2140 {lab=vdd}
C {lab_pin.sym} 1410 2140 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 2200 0 0 {name=l254 sig_type=std_logic lab=rsx}
N 1410 2230 1410 2260 {lab=rsy}
C {lab_pin.sym} 1410 2260 0 1 {name=l255 sig_type=std_logic lab=rsy}
N 1410 2200 1490 2200 {lab=vdd}
C {lab_pin.sym} 1490 2200 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {minimum buffer} 1332 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 2200 0 0 {name=MRNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1660 2170 1660 2140 {lab=rst_b}
C {lab_pin.sym} 1660 2140 0 1 {name=l257 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1620 2200 0 0 {name=l258 sig_type=std_logic lab=rsy}
N 1660 2230 1660 2260 {lab=vss}
C {lab_pin.sym} 1660 2260 0 1 {name=l259 sig_type=std_logic lab=vss}
N 1660 2200 1740 2200 {lab=vss}
C {lab_pin.sym} 1740 2200 0 1 {name=l260 sig_type=std_logic lab=vss}
T {0.4 pF, edge not critical} 1582 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890 2200 0 0 {name=MRPB l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1910 2170 1910 2140 {lab=vdd}
C {lab_pin.sym} 1910 2140 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1870 2200 0 0 {name=l262 sig_type=std_logic lab=rsy}
N 1910 2230 1910 2260 {lab=rst_b}
C {lab_pin.sym} 1910 2260 0 1 {name=l263 sig_type=std_logic lab=rst_b}
N 1910 2200 1990 2200 {lab=vdd}
C {lab_pin.sym} 1990 2200 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {0.4 pF, edge not critical} 1832 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2170 2200 0 0 {name=MRNC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2190 2170 2190 2140 {lab=rst}
C {lab_pin.sym} 2190 2140 0 1 {name=l265 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2150 2200 0 0 {name=l266 sig_type=std_logic lab=rst_b}
N 2190 2230 2190 2260 {lab=vss}
C {lab_pin.sym} 2190 2260 0 1 {name=l267 sig_type=std_logic lab=vss}
N 2190 2200 2270 2200 {lab=vss}
C {lab_pin.sym} 2270 2200 0 1 {name=l268 sig_type=std_logic lab=vss}
T {0.4 pF, edge not critical} 2093 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 2200 0 0 {name=MRPC l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2460 2170 2460 2140 {lab=vdd}
C {lab_pin.sym} 2460 2140 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 2200 0 0 {name=l270 sig_type=std_logic lab=rst_b}
N 2460 2230 2460 2260 {lab=rst}
C {lab_pin.sym} 2460 2260 0 1 {name=l271 sig_type=std_logic lab=rst}
N 2460 2200 2540 2200 {lab=vdd}
C {lab_pin.sym} 2540 2200 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {0.4 pF, edge not critical} 2363 2275 0 0 0.2 0.2 {}
C {devices/capa.sym} 2680 2200 0 0 {name=Cw3 m=1 value=3f device="wire load"}
C {lab_pin.sym} 2680 2170 0 0 {name=l273 sig_type=std_logic lab=rsx}
C {lab_pin.sym} 2680 2230 0 0 {name=l274 sig_type=std_logic lab=vss}
T {wire load estimate} 2642 2275 0 0 0.2 0.2 {}
C {devices/capa.sym} 2850 2200 0 0 {name=Cw4 m=1 value=3f device="wire load"}
C {lab_pin.sym} 2850 2170 0 0 {name=l275 sig_type=std_logic lab=rsy}
C {lab_pin.sym} 2850 2230 0 0 {name=l276 sig_type=std_logic lab=vss}
T {wire load estimate} 2812 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 480 0 0 {name=M1NN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 450 1520 420 {lab=n1}
C {lab_pin.sym} 1520 420 0 1 {name=l501 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1480 480 0 0 {name=l502 sig_type=std_logic lab=ckb}
N 1520 510 1520 540 {lab=vss}
C {lab_pin.sym} 1520 540 0 1 {name=l503 sig_type=std_logic lab=vss}
N 1520 480 1600 480 {lab=vss}
C {lab_pin.sym} 1600 480 0 1 {name=l504 sig_type=std_logic lab=vss}
T {holds n1 low while M1PA is off, so n1 never floats} 1452 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1440 0 0 {name=M2NN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 1410 1520 1380 {lab=n2}
C {lab_pin.sym} 1520 1380 0 1 {name=l511 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 1440 0 0 {name=l512 sig_type=std_logic lab=ck}
N 1520 1470 1520 1500 {lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l513 sig_type=std_logic lab=vss}
N 1520 1440 1600 1440 {lab=vss}
C {lab_pin.sym} 1600 1440 0 1 {name=l514 sig_type=std_logic lab=vss}
T {holds n2 low while M2PA is off, so n2 never floats} 1452 1515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3030 2200 0 0 {name=MRP2 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3050 2170 3050 2140 {lab=vdd}
C {lab_pin.sym} 3050 2140 0 1 {name=l521 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3010 2200 0 0 {name=l522 sig_type=std_logic lab=rsx}
N 3050 2230 3050 2260 {lab=rsxb}
C {lab_pin.sym} 3050 2260 0 1 {name=l523 sig_type=std_logic lab=rsxb}
N 3050 2200 3130 2200 {lab=vdd}
C {lab_pin.sym} 3130 2200 0 1 {name=l524 sig_type=std_logic lab=vdd}
T {weak load, loses to MRN2 at slow_cold} 2972 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 2200 0 0 {name=MRN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3340 2170 3340 2140 {lab=rsxb}
C {lab_pin.sym} 3340 2140 0 1 {name=l525 sig_type=std_logic lab=rsxb}
C {lab_pin.sym} 3300 2200 0 0 {name=l526 sig_type=std_logic lab=clear_n}
N 3340 2230 3340 2260 {lab=vss}
C {lab_pin.sym} 3340 2260 0 1 {name=l527 sig_type=std_logic lab=vss}
N 3340 2200 3420 2200 {lab=vss}
C {lab_pin.sym} 3420 2200 0 1 {name=l528 sig_type=std_logic lab=vss}
T {22x load W/L for 0.25 V overdrive at slow_cold} 3262 2275 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 2400 0 0 {name=Cw5 m=1 value=3f device="wire load"}
C {lab_pin.sym} 540 2370 0 0 {name=l529 sig_type=std_logic lab=rsxb}
C {lab_pin.sym} 540 2430 0 0 {name=l530 sig_type=std_logic lab=vss}
T {wire load estimate} 502 2475 0 0 0.2 0.2 {}
