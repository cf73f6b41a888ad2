v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opamp.sch   Two-stage Miller opamp with tracking Rz} 0 -400 0 0 0.6 0.6 {}
L 4 0 -350 3600 -350 {}
T {Ports} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 150 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} 150 -20 0 0 {name=p2 lab=vss}
C {ipin.sym} 150 20 0 0 {name=p3 lab=inp}
C {ipin.sym} 150 60 0 0 {name=p4 lab=inn}
C {opin.sym} 150 100 0 0 {name=p5 lab=out}
C {ipin.sym} 150 140 0 0 {name=p6 lab=vbn}
L 4 460 -120 3600 -120 {}
T {Input pair and mirror load} 460 -110 0 0 0.3 0.3 {}
L 4 460 160 3600 160 {}
T {Tail and second stage} 460 170 0 0 0.3 0.3 {}
L 4 460 440 3600 440 {}
T {Zero resistor and its replica bias} 460 450 0 0 0.3 0.3 {}
L 4 460 720 3600 720 {}
T {Miller capacitor and wire loads} 460 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M1 l=1.4u w=70u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=15.4p ad=15.4p ps=86.22u pd=86.22u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 -30 580 -60 {lab=x}
C {lab_pin.sym} 580 -60 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} 540 0 0 0 {name=l2 sig_type=std_logic lab=inp}
N 580 30 580 60 {lab=tail}
C {lab_pin.sym} 580 60 0 1 {name=l3 sig_type=std_logic lab=tail}
N 580 0 660 0 {lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input pair, 98 um2: 0.71 mV Vth sigma a device, 1.09 to 1.14 mV offset sigma with the load; W/L 50 keeps gm1; larger gates load the output through the integrator and cost margin} 502 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1110 0 0 0 {name=M2 l=1.4u w=70u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=15.4p ad=15.4p ps=86.22u pd=86.22u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1130 -30 1130 -60 {lab=d}
C {lab_pin.sym} 1130 -60 0 1 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 1090 0 0 0 {name=l6 sig_type=std_logic lab=inn}
N 1130 30 1130 60 {lab=tail}
C {lab_pin.sym} 1130 60 0 1 {name=l7 sig_type=std_logic lab=tail}
N 1130 0 1210 0 {lab=vss}
C {lab_pin.sym} 1210 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input pair, matched to M1} 1052 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 0 0 0 {name=M3 l=1.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.06p ad=3.06p ps=19.02u pd=19.02u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1360 -30 1360 -60 {lab=vdd}
C {lab_pin.sym} 1360 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l10 sig_type=std_logic lab=d}
N 1360 30 1360 60 {lab=d}
C {lab_pin.sym} 1360 60 0 1 {name=l11 sig_type=std_logic lab=d}
N 1360 0 1440 0 {lab=vdd}
C {lab_pin.sym} 1440 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {mirror load, W/L 8 for the density of M6 at 20 uA; 18 um2 adds 0.4 to 0.55 mV of offset sigma, and no more so that its pole leaves the margin} 1302 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630 0 0 0 {name=M4 l=1.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.06p ad=3.06p ps=19.02u pd=19.02u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1650 -30 1650 -60 {lab=vdd}
C {lab_pin.sym} 1650 -60 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1610 0 0 0 {name=l14 sig_type=std_logic lab=d}
N 1650 30 1650 60 {lab=x}
C {lab_pin.sym} 1650 60 0 1 {name=l15 sig_type=std_logic lab=x}
N 1650 0 1730 0 {lab=vdd}
C {lab_pin.sym} 1730 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {mirror load, matched to M3} 1592 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 280 0 0 {name=M5 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=9.1p ad=9.1p ps=51.82u pd=51.82u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 250 580 220 {lab=tail}
C {lab_pin.sym} 580 220 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 280 0 0 {name=l18 sig_type=std_logic lab=vbn}
N 580 310 580 340 {lab=vss}
C {lab_pin.sym} 580 340 0 1 {name=l19 sig_type=std_logic lab=vss}
N 580 280 660 280 {lab=vss}
C {lab_pin.sym} 660 280 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tail, 4 units of the bias mirror (40 uA)} 502 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 280 0 0 {name=M6 l=1u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=8.19p ad=8.19p ps=46.82u pd=46.82u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 250 860 220 {lab=vdd}
C {lab_pin.sym} 860 220 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 280 0 0 {name=l22 sig_type=std_logic lab=x}
N 860 310 860 340 {lab=out}
C {lab_pin.sym} 860 340 0 1 {name=l23 sig_type=std_logic lab=out}
N 860 280 940 280 {lab=vdd}
C {lab_pin.sym} 940 280 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {second stage, 4.5 x M3 density match at 90 uA} 802 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1190 280 0 0 {name=M7 l=2.5u w=165.6u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X as=32.844p ad=32.844p ps=181.94u pd=181.94u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1210 250 1210 220 {lab=out}
C {lab_pin.sym} 1210 220 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1170 280 0 0 {name=l26 sig_type=std_logic lab=vbn}
N 1210 310 1210 340 {lab=vss}
C {lab_pin.sym} 1210 340 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1210 280 1290 280 {lab=vss}
C {lab_pin.sym} 1290 280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {second-stage sink, 9 x M10, long for output conductance (90 uA)} 1132 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 560 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 570 530 570 500 {lab=vdd}
C {lab_pin.sym} 570 500 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 560 0 0 {name=l30 sig_type=std_logic lab=ra}
N 570 590 570 620 {lab=ra}
C {lab_pin.sym} 570 620 0 1 {name=l31 sig_type=std_logic lab=ra}
N 570 560 650 560 {lab=vdd}
C {lab_pin.sym} 650 560 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {replica of M6 at 10 uA, same density, so VSG8 = VSG6} 502 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 560 0 0 {name=M9 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=4.55p ad=4.55p ps=26.82u pd=26.82u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 940 530 940 500 {lab=ra}
C {lab_pin.sym} 940 500 0 1 {name=l33 sig_type=std_logic lab=ra}
C {lab_pin.sym} 900 560 0 0 {name=l34 sig_type=std_logic lab=rb}
N 940 590 940 620 {lab=rb}
C {lab_pin.sym} 940 620 0 1 {name=l35 sig_type=std_logic lab=rb}
N 940 560 1020 560 {lab=vdd}
C {lab_pin.sym} 1020 560 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {sets VSG of MZ, bulk at vdd like MZ, 2.5 x M8 in W/L so its body effect leaves it at the inversion level of M6} 872 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 560 0 0 {name=M10 l=2.5u w=18.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.876p ad=4.876p ps=28.66u pd=28.66u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 530 1220 500 {lab=rb}
C {lab_pin.sym} 1220 500 0 1 {name=l37 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1180 560 0 0 {name=l38 sig_type=std_logic lab=vbn}
N 1220 590 1220 620 {lab=vss}
C {lab_pin.sym} 1220 620 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1220 560 1300 560 {lab=vss}
C {lab_pin.sym} 1300 560 0 1 {name=l40 sig_type=std_logic lab=vss}
T {replica sink, M7 / 9, long like M7 for output conductance} 1142 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 560 0 0 {name=MZ l=2u w=60.16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=11.99p ad=11.99p ps=70.18u pd=70.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1460 530 1460 500 {lab=c}
C {lab_pin.sym} 1460 500 0 1 {name=l41 sig_type=std_logic lab=c}
C {lab_pin.sym} 1420 560 0 0 {name=l42 sig_type=std_logic lab=rb}
N 1460 590 1460 620 {lab=x}
C {lab_pin.sym} 1460 620 0 1 {name=l43 sig_type=std_logic lab=x}
N 1460 560 1540 560 {lab=vdd}
C {lab_pin.sym} 1540 560 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {triode Rz, 2 um like M9, zero on the second pole for 1.0 pF in place with the input pair gate on the summing node} 1392 635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 840 0 0 {name=CC model=cap_cmim w=35.1e-6 l=35.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 810 0 0 {name=l45 sig_type=std_logic lab=c}
C {lab_pin.sym} 540 870 0 0 {name=l46 sig_type=std_logic lab=out}
T {Miller cap 1.85 pF, 16.9 V/us slew at slow_cold} 502 915 0 0 0.2 0.2 {}
C {devices/capa.sym} 870 840 0 0 {name=Cw1 m=1 value=140f device="wire load"}
C {lab_pin.sym} 870 810 0 0 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 870 870 0 0 {name=l48 sig_type=std_logic lab=vss}
T {CC bottom plate and wire, 110 and 161 fF extracted in biquad C} 832 915 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 840 0 0 {name=Cw2 m=1 value=10f device="wire load"}
C {lab_pin.sym} 1160 810 0 0 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 1160 870 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire load estimate} 1122 915 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 840 0 0 {name=Cw3 m=1 value=5f device="wire load"}
C {lab_pin.sym} 1320 810 0 0 {name=l51 sig_type=std_logic lab=c}
C {lab_pin.sym} 1320 870 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire load estimate} 1282 915 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 840 0 0 {name=Cw4 m=1 value=5f device="wire load"}
C {lab_pin.sym} 1500 810 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1500 870 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire load estimate} 1452 915 0 0 0.2 0.2 {}
C {devices/capa.sym} 1670 840 0 0 {name=Cw5 m=1 value=5f device="wire load"}
C {lab_pin.sym} 1670 810 0 0 {name=l55 sig_type=std_logic lab=d}
C {lab_pin.sym} 1670 870 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire load estimate} 1632 915 0 0 0.2 0.2 {}
