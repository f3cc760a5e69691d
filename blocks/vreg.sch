v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vreg.sch  Oscillator supply regulator} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=out}
T {tail bias} -100 40 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=RB w=0.5u l=60u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 170 0 0 {name=l2 sig_type=std_logic lab=bn}
T {31 kOhm from vdd, about 20 uA} -60 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 140 0 0 {name=MBS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 110 0 1 {name=l3 sig_type=std_logic lab=bn}
C {lab_pin.sym} 400 140 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 170 0 1 {name=l5 sig_type=std_logic lab=bd}
C {lab_pin.sym} 440 140 0 1 {name=l6 sig_type=std_logic lab=vss}
T {opens the bias leg when en is low} 360 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 140 0 0 {name=MB0 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 110 0 1 {name=l7 sig_type=std_logic lab=bd}
C {lab_pin.sym} 820 140 0 0 {name=l8 sig_type=std_logic lab=bd}
C {lab_pin.sym} 860 170 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 140 0 1 {name=l10 sig_type=std_logic lab=vss}
T {mirror diode, 1 um against ss spread} 780 190 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 140 0 0 {name=RBF w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 110 0 0 {name=l11 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1260 170 0 0 {name=l12 sig_type=std_logic lab=bg}
T {52 kOhm, mirror gate filter} 1200 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 140 0 0 {name=CBF w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 110 0 0 {name=l13 sig_type=std_logic lab=bg}
C {lab_pin.sym} 1680 170 0 0 {name=l14 sig_type=std_logic lab=vss}
T {0.6 pF, 5 MHz with RBF} 1620 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 140 0 0 {name=MT w=4u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 110 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 140 0 0 {name=l16 sig_type=std_logic lab=bg}
C {lab_pin.sym} 2120 170 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 140 0 1 {name=l18 sig_type=std_logic lab=vss}
T {tail about 40 uA, twice the diode} 2040 190 0 0 0.18 0.18 {}
T {reference filter} -100 360 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=RRF w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 430 0 0 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 490 0 0 {name=l20 sig_type=std_logic lab=reff}
T {52 kOhm, keeps the amplifier's kicks off vvar} -60 510 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 460 0 0 {name=CRF w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l21 sig_type=std_logic lab=reff}
C {lab_pin.sym} 420 490 0 0 {name=l22 sig_type=std_logic lab=vss}
T {0.6 pF, 5 MHz with RRF} 360 510 0 0 0.18 0.18 {}
T {error amplifier} -100 680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MA1 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 780 0 0 {name=l24 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 810 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 780 0 1 {name=l26 sig_type=std_logic lab=vss}
T {feedback on the diode side, so gate rises with out} -60 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MA2 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 400 780 0 0 {name=l28 sig_type=std_logic lab=reff}
C {lab_pin.sym} 440 810 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 780 0 1 {name=l30 sig_type=std_logic lab=vss}
T {0.5 um for offset} 360 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=MA3 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 780 0 0 {name=l32 sig_type=std_logic lab=d1}
C {lab_pin.sym} 860 750 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 780 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {mirror diode to vdd} 780 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MA4 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l35 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1240 780 0 0 {name=l36 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1280 750 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 780 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {load to vdd, so the pass gate follows supply ripple} 1200 830 0 0 0.18 0.18 {}
T {pass device} -100 1000 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP w=20u l=0.13u ng=10 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1100 0 0 {name=l40 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 1070 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {400 um, 0.1 V of dropout margin at ss 1.14 V} -60 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=MPU w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1130 0 1 {name=l43 sig_type=std_logic lab=gate}
C {lab_pin.sym} 400 1100 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 1070 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1100 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {turns the pass device off when en is low} 360 1150 0 0 0.18 0.18 {}
T {divider and output capacitor} -100 1320 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 1420 0 0 {name=R1 w=0.5u l=40u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1390 0 0 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1450 0 0 {name=l48 sig_type=std_logic lab=fb}
T {20.8 kOhm, out 1.67 vref, 0.97 to 1.02 V} -60 1470 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 1420 0 0 {name=R2 w=0.5u l=60u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 1390 0 0 {name=l49 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 1450 0 0 {name=l50 sig_type=std_logic lab=vss}
T {31.2 kOhm, 19 uA in the divider} 360 1470 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 1420 0 0 {name=CO w=60u l=60u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 1390 0 0 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 840 1450 0 0 {name=l52 sig_type=std_logic lab=vss}
T {10.8 pF. The output is the second pole, so more C lowers the margin} 780 1470 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1420 0 0 {name=CFF w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 1390 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 1450 0 0 {name=l70 sig_type=std_logic lab=fb}
T {0.1 pF across R1 cancels the pole of the 12.5 kOhm tap with MA1's gate} 1200 1470 0 0 0.18 0.18 {}
T {wire loads} -100 1640 0 0 0.35 0.35 {}
C {capa.sym} 0 1740 0 0 {name=Ccw_bn value=1f m=1}
C {lab_pin.sym} 0 1710 0 0 {name=l53 sig_type=std_logic lab=bn}
C {lab_pin.sym} 0 1770 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 420 1740 0 0 {name=Ccw_bd value=1.3f m=1}
C {lab_pin.sym} 420 1710 0 0 {name=l55 sig_type=std_logic lab=bd}
C {lab_pin.sym} 420 1770 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 840 1740 0 0 {name=Ccw_bg value=1.3f m=1}
C {lab_pin.sym} 840 1710 0 0 {name=l57 sig_type=std_logic lab=bg}
C {lab_pin.sym} 840 1770 0 0 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 1260 1740 0 0 {name=Ccw_tail value=1f m=1}
C {lab_pin.sym} 1260 1710 0 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 1770 0 0 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 1680 1740 0 0 {name=Ccw_reff value=1.3f m=1}
C {lab_pin.sym} 1680 1710 0 0 {name=l61 sig_type=std_logic lab=reff}
C {lab_pin.sym} 1680 1770 0 0 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 2100 1740 0 0 {name=Ccw_d1 value=1.6f m=1}
C {lab_pin.sym} 2100 1710 0 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2100 1770 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 2520 1740 0 0 {name=Ccw_gate value=1.6f m=1}
C {lab_pin.sym} 2520 1710 0 0 {name=l65 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2520 1770 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 2940 1740 0 0 {name=Ccw_fb value=1.3f m=1}
C {lab_pin.sym} 2940 1710 0 0 {name=l67 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2940 1770 0 0 {name=l68 sig_type=std_logic lab=vss}
