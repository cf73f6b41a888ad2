v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   Bias mirror, quarter switch and vcm divider} 0 -400 0 0 0.6 0.6 {}
L 4 0 -350 3600 -350 {}
T {The level shifter makes qh and qbh from quarter_b alone, with M7 source-driven from vddl.} 0 -280 0 0 0.25 0.25 {}
T {Ports} 0 -90 0 0 0.3 0.3 {}
C {iopin.sym} 150 -30 0 0 {name=p1 lab=vdd}
C {iopin.sym} 150 10 0 0 {name=p2 lab=vss}
C {iopin.sym} 150 50 0 0 {name=p3 lab=vddl}
C {ipin.sym} 150 90 0 0 {name=p4 lab=ibias}
C {ipin.sym} 150 170 0 0 {name=p6 lab=quarter_b}
C {opin.sym} 150 210 0 0 {name=p7 lab=vbn}
C {opin.sym} 150 250 0 0 {name=p8 lab=vcm_div}
C {opin.sym} 150 290 0 0 {name=p9 lab=vbn_pf}
L 4 460 -90 3600 -90 {}
T {Bias mirror} 460 -80 0 0 0.3 0.3 {}
L 4 460 190 3600 190 {}
T {Quarter switch} 460 200 0 0 0.3 0.3 {}
L 4 460 470 3600 470 {}
T {Level shifter} 460 480 0 0 0.3 0.3 {}
L 4 460 750 3600 750 {}
T {vcm divider} 460 760 0 0 0.3 0.3 {}
L 4 460 1030 3600 1030 {}
T {Wire loads} 460 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 30 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 0 580 -30 {lab=ibias}
C {lab_pin.sym} 580 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l2 sig_type=std_logic lab=vbn}
N 580 60 580 90 {lab=vss}
C {lab_pin.sym} 580 90 0 1 {name=l3 sig_type=std_logic lab=vss}
N 580 30 660 30 {lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference unit, 10 uA at full bias} 502 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 810 30 0 0 {name=M2 l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X as=7.2p ad=7.2p ps=41.44u pd=41.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 830 0 830 -30 {lab=ibias}
C {lab_pin.sym} 830 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 790 30 0 0 {name=l6 sig_type=std_logic lab=vq}
N 830 60 830 90 {lab=vss}
C {lab_pin.sym} 830 90 0 1 {name=l7 sig_type=std_logic lab=vss}
N 830 30 910 30 {lab=vss}
C {lab_pin.sym} 910 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {3 units switched in at quarter bias} 762 105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1090 30 0 0 {name=R3 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1090 0 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1090 60 0 0 {name=l10 sig_type=std_logic lab=vbn}
T {20 kOhm, closes the diode and filters vbn} 1033 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 310 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 570 280 570 250 {lab=vbn}
C {lab_pin.sym} 570 250 0 1 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 530 310 0 0 {name=l12 sig_type=std_logic lab=qh}
N 570 340 570 370 {lab=vq}
C {lab_pin.sym} 570 370 0 1 {name=l13 sig_type=std_logic lab=vq}
N 570 310 650 310 {lab=vss}
C {lab_pin.sym} 650 310 0 1 {name=l14 sig_type=std_logic lab=vss}
T {gate switch, no DC current} 502 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 310 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 820 280 820 250 {lab=vq}
C {lab_pin.sym} 820 250 0 1 {name=l15 sig_type=std_logic lab=vq}
C {lab_pin.sym} 780 310 0 0 {name=l16 sig_type=std_logic lab=qbh}
N 820 340 820 370 {lab=vss}
C {lab_pin.sym} 820 370 0 1 {name=l17 sig_type=std_logic lab=vss}
N 820 310 900 310 {lab=vss}
C {lab_pin.sym} 900 310 0 1 {name=l18 sig_type=std_logic lab=vss}
T {holds M2 off at full bias} 742 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 590 0 0 {name=M5 l=1.6u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 570 560 570 530 {lab=vdd}
C {lab_pin.sym} 570 530 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 590 0 0 {name=l20 sig_type=std_logic lab=qh}
N 570 620 570 650 {lab=qbh}
C {lab_pin.sym} 570 650 0 1 {name=l21 sig_type=std_logic lab=qbh}
N 570 590 650 590 {lab=vdd}
C {lab_pin.sym} 650 590 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {level shifter load, weak against M7} 502 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 830 590 0 0 {name=M6 l=1.6u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 850 560 850 530 {lab=vdd}
C {lab_pin.sym} 850 530 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 810 590 0 0 {name=l24 sig_type=std_logic lab=qbh}
N 850 620 850 650 {lab=qh}
C {lab_pin.sym} 850 650 0 1 {name=l25 sig_type=std_logic lab=qh}
N 850 590 930 590 {lab=vdd}
C {lab_pin.sym} 930 590 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {level shifter load, weak against M8} 772 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 590 0 0 {name=M7 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1160 560 1160 530 {lab=qbh}
C {lab_pin.sym} 1160 530 0 1 {name=l27 sig_type=std_logic lab=qbh}
C {lab_pin.sym} 1120 590 0 0 {name=l28 sig_type=std_logic lab=vddl}
N 1160 620 1160 650 {lab=quarter_b}
C {lab_pin.sym} 1160 650 0 1 {name=l29 sig_type=std_logic lab=quarter_b}
N 1160 590 1240 590 {lab=vss}
C {lab_pin.sym} 1240 590 0 1 {name=l30 sig_type=std_logic lab=vss}
T {gate on vddl, source on quarter_b: pulls qbh low while quarter_b is low, 14 x M5 in W/L for 0.25 V overdrive at slow_cold} 1043 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 590 0 0 {name=M8 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1590 560 1590 530 {lab=qh}
C {lab_pin.sym} 1590 530 0 1 {name=l31 sig_type=std_logic lab=qh}
C {lab_pin.sym} 1550 590 0 0 {name=l32 sig_type=std_logic lab=quarter_b}
N 1590 620 1590 650 {lab=vss}
C {lab_pin.sym} 1590 650 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1590 590 1670 590 {lab=vss}
C {lab_pin.sym} 1670 590 0 1 {name=l34 sig_type=std_logic lab=vss}
T {pull-down, matched to M7} 1453 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 870 0 0 {name=R1 w=0.5e-6 l=311e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 840 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l36 sig_type=std_logic lab=vcm_div}
T {160 kOhm upper divider leg} 503 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 790 870 0 0 {name=R2 w=0.5e-6 l=311e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 790 840 0 0 {name=l37 sig_type=std_logic lab=vcm_div}
C {lab_pin.sym} 790 900 0 0 {name=l38 sig_type=std_logic lab=vss}
T {160 kOhm lower divider leg} 713 945 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 1150 0 0 {name=Cw1 m=1 value=50f device="wire load"}
C {lab_pin.sym} 540 1120 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 1180 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire load estimate, vbn runs to every opamp} 502 1225 0 0 0.2 0.2 {}
C {devices/capa.sym} 860 1150 0 0 {name=Cw2 m=1 value=5f device="wire load"}
C {lab_pin.sym} 860 1120 0 0 {name=l41 sig_type=std_logic lab=vq}
C {lab_pin.sym} 860 1180 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load estimate} 822 1225 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 1150 0 0 {name=Cw3 m=1 value=3f device="wire load"}
C {lab_pin.sym} 1020 1120 0 0 {name=l43 sig_type=std_logic lab=qh}
C {lab_pin.sym} 1020 1180 0 0 {name=l44 sig_type=std_logic lab=vss}
T {wire load estimate} 982 1225 0 0 0.2 0.2 {}
C {devices/capa.sym} 1190 1150 0 0 {name=Cw4 m=1 value=3f device="wire load"}
C {lab_pin.sym} 1190 1120 0 0 {name=l45 sig_type=std_logic lab=qbh}
C {lab_pin.sym} 1190 1180 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire load estimate} 1152 1225 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1150 0 0 {name=Cw5 m=1 value=10f device="wire load"}
C {lab_pin.sym} 1400 1120 0 0 {name=l47 sig_type=std_logic lab=vcm_div}
C {lab_pin.sym} 1400 1180 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire load estimate} 1323 1225 0 0 0.2 0.2 {}
L 4 460 1310 3600 1310 {}
T {Post-filter bias at quarter density in both ranges} 460 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1450 0 0 {name=MC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 1420 580 1390 {lab=copy_drain}
C {lab_pin.sym} 580 1390 0 1 {name=l901 sig_type=std_logic lab=copy_drain}
C {lab_pin.sym} 540 1450 0 0 {name=l902 sig_type=std_logic lab=vbn}
N 580 1480 580 1510 {lab=vss}
C {lab_pin.sym} 580 1510 0 1 {name=l903 sig_type=std_logic lab=vss}
N 580 1450 660 1450 {lab=vss}
C {lab_pin.sym} 660 1450 0 1 {name=l904 sig_type=std_logic lab=vss}
T {copy of one reference unit, drain held near the diode's by MK} 502 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1450 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 1420 860 1390 {lab=vdd}
C {lab_pin.sym} 860 1390 0 1 {name=l905 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1450 0 0 {name=l906 sig_type=std_logic lab=pcopy}
N 860 1480 860 1510 {lab=pcopy}
C {lab_pin.sym} 860 1510 0 1 {name=l907 sig_type=std_logic lab=pcopy}
N 860 1450 940 1450 {lab=vdd}
C {lab_pin.sym} 940 1450 0 1 {name=l908 sig_type=std_logic lab=vdd}
T {mirror diode, long for DIBL} 782 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1450 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1140 1420 1140 1390 {lab=vdd}
C {lab_pin.sym} 1140 1390 0 1 {name=l909 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1450 0 0 {name=l910 sig_type=std_logic lab=pcopy}
N 1140 1480 1140 1510 {lab=vbn_pf}
C {lab_pin.sym} 1140 1510 0 1 {name=l911 sig_type=std_logic lab=vbn_pf}
N 1140 1450 1220 1450 {lab=vdd}
C {lab_pin.sym} 1220 1450 0 1 {name=l912 sig_type=std_logic lab=vdd}
T {matched to MP1} 1062 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1450 0 0 {name=MD1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1420 1420 1420 1390 {lab=vbn_pf}
C {lab_pin.sym} 1420 1390 0 1 {name=l913 sig_type=std_logic lab=vbn_pf}
C {lab_pin.sym} 1380 1450 0 0 {name=l914 sig_type=std_logic lab=vbn_pf}
N 1420 1480 1420 1510 {lab=vss}
C {lab_pin.sym} 1420 1510 0 1 {name=l915 sig_type=std_logic lab=vss}
N 1420 1450 1500 1450 {lab=vss}
C {lab_pin.sym} 1500 1450 0 1 {name=l916 sig_type=std_logic lab=vss}
T {post-filter reference unit} 1342 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1450 0 0 {name=MD2 l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X as=7.2p ad=7.2p ps=41.44u pd=41.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1700 1420 1700 1390 {lab=vbn_pf}
C {lab_pin.sym} 1700 1390 0 1 {name=l917 sig_type=std_logic lab=vbn_pf}
C {lab_pin.sym} 1660 1450 0 0 {name=l918 sig_type=std_logic lab=vqpf}
N 1700 1480 1700 1510 {lab=vss}
C {lab_pin.sym} 1700 1510 0 1 {name=l919 sig_type=std_logic lab=vss}
N 1700 1450 1780 1450 {lab=vss}
C {lab_pin.sym} 1780 1450 0 1 {name=l920 sig_type=std_logic lab=vss}
T {3 units switched in at full bias} 1622 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1450 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1980 1420 1980 1390 {lab=vbn_pf}
C {lab_pin.sym} 1980 1390 0 1 {name=l921 sig_type=std_logic lab=vbn_pf}
C {lab_pin.sym} 1940 1450 0 0 {name=l922 sig_type=std_logic lab=qbh}
N 1980 1480 1980 1510 {lab=vqpf}
C {lab_pin.sym} 1980 1510 0 1 {name=l923 sig_type=std_logic lab=vqpf}
N 1980 1450 2060 1450 {lab=vss}
C {lab_pin.sym} 2060 1450 0 1 {name=l924 sig_type=std_logic lab=vss}
T {gate switch, no DC current} 1902 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1450 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2260 1420 2260 1390 {lab=vqpf}
C {lab_pin.sym} 2260 1390 0 1 {name=l925 sig_type=std_logic lab=vqpf}
C {lab_pin.sym} 2220 1450 0 0 {name=l926 sig_type=std_logic lab=qh}
N 2260 1480 2260 1510 {lab=vss}
C {lab_pin.sym} 2260 1510 0 1 {name=l927 sig_type=std_logic lab=vss}
N 2260 1450 2340 1450 {lab=vss}
C {lab_pin.sym} 2340 1450 0 1 {name=l928 sig_type=std_logic lab=vss}
T {holds MD2 off at quarter bias} 2182 1525 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 1450 0 0 {name=Cw6 m=1 value=20f device="wire load"}
C {lab_pin.sym} 2520 1420 0 0 {name=l929 sig_type=std_logic lab=vbn_pf}
C {lab_pin.sym} 2520 1480 0 0 {name=l930 sig_type=std_logic lab=vss}
T {wire load estimate, vbn_pf runs to the post-filter} 2482 1525 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 1450 0 0 {name=Cw7 m=1 value=3f device="wire load"}
C {lab_pin.sym} 2840 1420 0 0 {name=l931 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 2840 1480 0 0 {name=l932 sig_type=std_logic lab=vss}
T {wire load estimate} 2802 1525 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 1450 0 0 {name=Cw8 m=1 value=5f device="wire load"}
C {lab_pin.sym} 3100 1420 0 0 {name=l933 sig_type=std_logic lab=vqpf}
C {lab_pin.sym} 3100 1480 0 0 {name=l934 sig_type=std_logic lab=vss}
T {wire load estimate} 3062 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1700 0 0 {name=MK l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 580 1670 580 1640 {lab=pcopy}
C {lab_pin.sym} 580 1640 0 1 {name=l935 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 540 1700 0 0 {name=l936 sig_type=std_logic lab=vcm_div}
N 580 1730 580 1760 {lab=copy_drain}
C {lab_pin.sym} 580 1760 0 1 {name=l937 sig_type=std_logic lab=copy_drain}
N 580 1700 660 1700 {lab=vss}
C {lab_pin.sym} 660 1700 0 1 {name=l938 sig_type=std_logic lab=vss}
T {cascode at vdd/2, one unit, holds MC at 0.5 to 1.0 V of VDS like the diode} 502 1775 0 0 0.2 0.2 {}
C {devices/capa.sym} 3360 1450 0 0 {name=Cw9 m=1 value=3f device="wire load"}
C {lab_pin.sym} 3360 1420 0 0 {name=l939 sig_type=std_logic lab=copy_drain}
C {lab_pin.sym} 3360 1480 0 0 {name=l940 sig_type=std_logic lab=vss}
T {wire load estimate} 3322 1525 0 0 0.2 0.2 {}
