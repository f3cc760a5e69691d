v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch  tri-state phase detector with sign arbiter} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ref}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=fb}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=rstn}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=up}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=upb}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=dn}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=dnb}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=sign}
T {phase flip-flops} -100 40 0 0 0.35 0.35 {}
C {sg13g2_tiehi.sym} 0 140 0 0 {name=Xtie}
C {lab_pin.sym} -80 120 0 0 {name=l1 sig_type=std_logic lab=one}
C {lab_pin.sym} -80 160 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 140 0 0 {name=Xff_up VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 120 0 1 {name=l4 sig_type=std_logic lab=qup}
C {lab_pin.sym} 510 140 0 1 {name=l5 sig_type=std_logic lab=qupb}
C {lab_pin.sym} 330 120 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 330 140 0 0 {name=l7 sig_type=std_logic lab=one}
C {lab_pin.sym} 330 160 0 0 {name=l8 sig_type=std_logic lab=rst_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 840 140 0 0 {name=Xff_dn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 930 120 0 1 {name=l9 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 930 140 0 1 {name=l10 sig_type=std_logic lab=qdnb}
C {lab_pin.sym} 750 120 0 0 {name=l11 sig_type=std_logic lab=fb}
C {lab_pin.sym} 750 140 0 0 {name=l12 sig_type=std_logic lab=one}
C {lab_pin.sym} 750 160 0 0 {name=l13 sig_type=std_logic lab=rst_b}
T {reset delay} -100 300 0 0 0.35 0.35 {}
T {The delayed coincidence ends both pulses in the output gates, so the minimum pulse width is set by} -100 330 0 0 0.25 0.25 {}
T {this delay and not by the slower reset path inside the flip-flops. Part of the delay is an rppd and} -100 352 0 0 0.25 0.25 {}
T {cmim low-pass, which spreads less over the corners than gates do. buf_2 restores its edge.} -100 374 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 400 0 0 {name=Xboth VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 400 0 1 {name=l14 sig_type=std_logic lab=bothb}
C {lab_pin.sym} -60 380 0 0 {name=l15 sig_type=std_logic lab=qup}
C {lab_pin.sym} -60 420 0 0 {name=l16 sig_type=std_logic lab=qdn}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=Rdly w=0.5u l=10u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l17 sig_type=std_logic lab=bothb}
C {lab_pin.sym} 420 430 0 0 {name=l18 sig_type=std_logic lab=bothb_r}
T {5.3 kOhm} 360 450 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=Cdly w=2.2u l=2.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l19 sig_type=std_logic lab=bothb_r}
C {lab_pin.sym} 840 430 0 0 {name=l20 sig_type=std_logic lab=vss}
T {7.6 fF, together 150 to 300 ps of minimum pulse} 780 450 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1260 400 0 0 {name=Xdly VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1300 400 0 1 {name=l21 sig_type=std_logic lab=bothb_d}
C {lab_pin.sym} 1220 400 0 0 {name=l22 sig_type=std_logic lab=bothb_r}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1680 400 0 0 {name=Xrst VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 400 0 1 {name=l23 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1620 380 0 0 {name=l24 sig_type=std_logic lab=bothb_d}
C {lab_pin.sym} 1620 420 0 0 {name=l25 sig_type=std_logic lab=rstn}
T {output gates and drivers} -100 560 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 660 0 0 {name=Xgate_up VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 660 0 1 {name=l26 sig_type=std_logic lab=gupb}
C {lab_pin.sym} -60 640 0 0 {name=l27 sig_type=std_logic lab=qup}
C {lab_pin.sym} -60 680 0 0 {name=l28 sig_type=std_logic lab=bothb_d}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 420 660 0 0 {name=Xgate_dn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 660 0 1 {name=l29 sig_type=std_logic lab=gdnb}
C {lab_pin.sym} 360 640 0 0 {name=l30 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 360 680 0 0 {name=l31 sig_type=std_logic lab=bothb_d}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 840 660 0 0 {name=Xup_inv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 660 0 1 {name=l32 sig_type=std_logic lab=gup}
C {lab_pin.sym} 800 660 0 0 {name=l33 sig_type=std_logic lab=gupb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 660 0 0 {name=Xdn_inv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1300 660 0 1 {name=l34 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 1220 660 0 0 {name=l35 sig_type=std_logic lab=gdnb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1680 660 0 0 {name=Xup_drv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1720 660 0 1 {name=l36 sig_type=std_logic lab=up}
C {lab_pin.sym} 1640 660 0 0 {name=l37 sig_type=std_logic lab=gupb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2100 660 0 0 {name=Xupb_drv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2140 660 0 1 {name=l38 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2060 660 0 0 {name=l39 sig_type=std_logic lab=gup}
T {The DN drivers pull up hard and down weakly, so dn and dnb cross high and the NMOS switches hand} -100 800 0 0 0.25 0.25 {}
T {the current over with both on. This keeps the pump's net charge at zero phase within 23 ps of Icp,} -100 822 0 0 0.25 0.25 {}
T {near the sign flip-flop's threshold, at trim 18 and 0.6 V (bench balance).} -100 844 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MPdn_drv w=2.8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l40a sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 920 0 0 {name=l41a sig_type=std_logic lab=gdnb}
C {lab_pin.sym} 20 950 0 1 {name=l40 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 920 0 1 {name=l41b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNdn_drv w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l40c sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 1000 0 0 {name=l41 sig_type=std_logic lab=gdnb}
C {lab_pin.sym} 20 1030 0 1 {name=l41c sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l41d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 920 0 0 {name=MPdnb_drv w=2.8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 890 0 1 {name=l42a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 920 0 0 {name=l43a sig_type=std_logic lab=gdn}
C {lab_pin.sym} 440 950 0 1 {name=l42 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 440 920 0 1 {name=l43b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MNdnb_drv w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l42c sig_type=std_logic lab=dnb}
C {lab_pin.sym} 400 1000 0 0 {name=l43 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 440 1030 0 1 {name=l43c sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1000 0 1 {name=l43d sig_type=std_logic lab=vss}
T {phase error sign} -100 1080 0 0 0.35 0.35 {}
T {A NAND arbiter decides each cycle whether the UP or the DN switch drive rose first. It starts every} -100 1110 0 0 0.25 0.25 {}
T {cycle with both outputs high, so the sign carries no memory of the last cycle. A latch holds the} -100 1132 0 0 0.25 0.25 {}
T {decision and the sign flip-flop retimes it as the reset ends. gup against dn follows the drive} -100 1154 0 0 0.25 0.25 {}
T {chain's skew over the corners, and the resistor on gup moves the decision onto the pump's balance.} -100 1176 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1240 0 0 {name=Rarb w=0.5u l=6.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1210 0 0 {name=l44 sig_type=std_logic lab=gup}
C {lab_pin.sym} 0 1270 0 0 {name=l45 sig_type=std_logic lab=gup_r}
T {3.4 kOhm, about 20 ps at tt} -60 1290 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 420 1240 0 0 {name=Xarb_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 1240 0 1 {name=l46 sig_type=std_logic lab=arb_a}
C {lab_pin.sym} 360 1220 0 0 {name=l47 sig_type=std_logic lab=gup_r}
C {lab_pin.sym} 360 1260 0 0 {name=l48 sig_type=std_logic lab=arb_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 840 1240 0 0 {name=Xarb_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 1240 0 1 {name=l49 sig_type=std_logic lab=arb_b}
C {lab_pin.sym} 780 1220 0 0 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 780 1260 0 0 {name=l51 sig_type=std_logic lab=arb_a}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1260 1240 0 0 {name=Xhold_s VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1320 1240 0 1 {name=l52 sig_type=std_logic lab=held}
C {lab_pin.sym} 1200 1220 0 0 {name=l53 sig_type=std_logic lab=arb_b}
C {lab_pin.sym} 1200 1260 0 0 {name=l54 sig_type=std_logic lab=heldb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1680 1240 0 0 {name=Xhold_r VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 1240 0 1 {name=l55 sig_type=std_logic lab=heldb}
C {lab_pin.sym} 1620 1220 0 0 {name=l56 sig_type=std_logic lab=arb_a}
C {lab_pin.sym} 1620 1260 0 0 {name=l57 sig_type=std_logic lab=held}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2100 1240 0 0 {name=Xsclk1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 1240 0 0 {name=l58 sig_type=std_logic lab=bothb}
C {lab_pin.sym} 2140 1240 0 1 {name=l59 sig_type=std_logic lab=sclk}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2520 1240 0 0 {name=Xff_sign VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2610 1220 0 1 {name=l60 sig_type=std_logic lab=sign}
C {lab_pin.sym} 2610 1240 0 1 {name=l61 sig_type=std_logic lab=signb}
C {lab_pin.sym} 2430 1220 0 0 {name=l102 sig_type=std_logic lab=sclk}
C {lab_pin.sym} 2430 1240 0 0 {name=l103 sig_type=std_logic lab=held}
C {lab_pin.sym} 2430 1260 0 0 {name=l104 sig_type=std_logic lab=rstn}
T {wire loads} -100 1340 0 0 0.35 0.35 {}
C {capa.sym} 0 1440 0 0 {name=Ccw_one value=1.6f m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l62 sig_type=std_logic lab=one}
C {lab_pin.sym} 0 1470 0 0 {name=l63 sig_type=std_logic lab=vss}
C {capa.sym} 420 1440 0 0 {name=Ccw_qup value=2.2f m=1}
C {lab_pin.sym} 420 1410 0 0 {name=l64 sig_type=std_logic lab=qup}
C {lab_pin.sym} 420 1470 0 0 {name=l65 sig_type=std_logic lab=vss}
C {capa.sym} 840 1440 0 0 {name=Ccw_qupb value=1f m=1}
C {lab_pin.sym} 840 1410 0 0 {name=l66 sig_type=std_logic lab=qupb}
C {lab_pin.sym} 840 1470 0 0 {name=l67 sig_type=std_logic lab=vss}
C {capa.sym} 1260 1440 0 0 {name=Ccw_qdn value=2.2f m=1}
C {lab_pin.sym} 1260 1410 0 0 {name=l68 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 1260 1470 0 0 {name=l69 sig_type=std_logic lab=vss}
C {capa.sym} 1680 1440 0 0 {name=Ccw_qdnb value=1f m=1}
C {lab_pin.sym} 1680 1410 0 0 {name=l70 sig_type=std_logic lab=qdnb}
C {lab_pin.sym} 1680 1470 0 0 {name=l71 sig_type=std_logic lab=vss}
C {capa.sym} 2100 1440 0 0 {name=Ccw_bothb value=1f m=1}
C {lab_pin.sym} 2100 1410 0 0 {name=l72 sig_type=std_logic lab=bothb}
C {lab_pin.sym} 2100 1470 0 0 {name=l73 sig_type=std_logic lab=vss}
C {capa.sym} 0 1700 0 0 {name=Ccw_bothb_r value=1.3f m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l74 sig_type=std_logic lab=bothb_r}
C {lab_pin.sym} 0 1730 0 0 {name=l75 sig_type=std_logic lab=vss}
C {capa.sym} 420 1700 0 0 {name=Ccw_bothb_d value=1.9f m=1}
C {lab_pin.sym} 420 1670 0 0 {name=l76 sig_type=std_logic lab=bothb_d}
C {lab_pin.sym} 420 1730 0 0 {name=l77 sig_type=std_logic lab=vss}
C {capa.sym} 840 1700 0 0 {name=Ccw_rst_b value=1.6f m=1}
C {lab_pin.sym} 840 1670 0 0 {name=l78 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 840 1730 0 0 {name=l79 sig_type=std_logic lab=vss}
C {capa.sym} 1260 1700 0 0 {name=Ccw_gupb value=1.6f m=1}
C {lab_pin.sym} 1260 1670 0 0 {name=l80 sig_type=std_logic lab=gupb}
C {lab_pin.sym} 1260 1730 0 0 {name=l81 sig_type=std_logic lab=vss}
C {capa.sym} 1680 1700 0 0 {name=Ccw_gdnb value=1.6f m=1}
C {lab_pin.sym} 1680 1670 0 0 {name=l82 sig_type=std_logic lab=gdnb}
C {lab_pin.sym} 1680 1730 0 0 {name=l83 sig_type=std_logic lab=vss}
C {capa.sym} 2100 1700 0 0 {name=Ccw_gup value=1.3f m=1}
C {lab_pin.sym} 2100 1670 0 0 {name=l84 sig_type=std_logic lab=gup}
C {lab_pin.sym} 2100 1730 0 0 {name=l85 sig_type=std_logic lab=vss}
C {capa.sym} 0 1960 0 0 {name=Ccw_gdn value=1.3f m=1}
C {lab_pin.sym} 0 1930 0 0 {name=l86 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 0 1990 0 0 {name=l87 sig_type=std_logic lab=vss}
C {capa.sym} 840 1960 0 0 {name=Ccw_sclk value=1.3f m=1}
C {lab_pin.sym} 840 1930 0 0 {name=l90 sig_type=std_logic lab=sclk}
C {lab_pin.sym} 840 1990 0 0 {name=l91 sig_type=std_logic lab=vss}
C {capa.sym} 2100 1960 0 0 {name=Ccw_signb value=1f m=1}
C {lab_pin.sym} 2100 1930 0 0 {name=l96 sig_type=std_logic lab=signb}
C {lab_pin.sym} 2100 1990 0 0 {name=l97 sig_type=std_logic lab=vss}
C {capa.sym} 0 2480 0 0 {name=Ccw_gup_r value=1f m=1}
C {lab_pin.sym} 0 2450 0 0 {name=l110 sig_type=std_logic lab=gup_r}
C {lab_pin.sym} 0 2510 0 0 {name=l111 sig_type=std_logic lab=vss}
C {capa.sym} 420 2480 0 0 {name=Ccw_arb_a value=1f m=1}
C {lab_pin.sym} 420 2450 0 0 {name=l113 sig_type=std_logic lab=arb_a}
C {lab_pin.sym} 420 2510 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 840 2480 0 0 {name=Ccw_arb_b value=1f m=1}
C {lab_pin.sym} 840 2450 0 0 {name=l116 sig_type=std_logic lab=arb_b}
C {lab_pin.sym} 840 2510 0 0 {name=l117 sig_type=std_logic lab=vss}
C {capa.sym} 1260 2480 0 0 {name=Ccw_held value=1f m=1}
C {lab_pin.sym} 1260 2450 0 0 {name=l119 sig_type=std_logic lab=held}
C {lab_pin.sym} 1260 2510 0 0 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 1680 2480 0 0 {name=Ccw_heldb value=1f m=1}
C {lab_pin.sym} 1680 2450 0 0 {name=l122 sig_type=std_logic lab=heldb}
C {lab_pin.sym} 1680 2510 0 0 {name=l123 sig_type=std_logic lab=vss}
