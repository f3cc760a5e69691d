v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pll.sch  synthesiser top level} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ref}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=fast}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=force}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=bleed}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=cp_en}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=rstn}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=half}
C {iopin.sym} -400 0 0 0 {name=p11 lab=b0}
C {iopin.sym} -400 30 0 0 {name=p12 lab=b1}
C {iopin.sym} -400 60 0 0 {name=p13 lab=b2}
C {iopin.sym} -400 90 0 0 {name=p14 lab=t0}
C {iopin.sym} -400 120 0 0 {name=p15 lab=t1}
C {iopin.sym} -400 150 0 0 {name=p16 lab=t2}
C {iopin.sym} -400 180 0 0 {name=p17 lab=t3}
C {iopin.sym} -400 210 0 0 {name=p18 lab=t4}
C {iopin.sym} -400 240 0 0 {name=p19 lab=p0}
C {iopin.sym} -400 270 0 0 {name=p20 lab=p1}
C {iopin.sym} -400 300 0 0 {name=p21 lab=p2}
C {iopin.sym} -400 330 0 0 {name=p22 lab=p3}
C {iopin.sym} -400 360 0 0 {name=p23 lab=fb}
C {iopin.sym} -400 390 0 0 {name=p24 lab=sign}
C {iopin.sym} -400 420 0 0 {name=p25 lab=outp}
C {iopin.sym} -400 450 0 0 {name=p26 lab=outn}
T {bias, phase detector, pump, filter and buffers} -100 520 0 0 0.35 0.35 {}
C {pll_core.sym} 0 620 0 0 {name=Xcore}
C {lab_pin.sym} -80 240 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 280 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 320 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} -80 360 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} -80 400 0 0 {name=l5 sig_type=std_logic lab=fast}
C {lab_pin.sym} -80 440 0 0 {name=l6 sig_type=std_logic lab=force}
C {lab_pin.sym} -80 480 0 0 {name=l7 sig_type=std_logic lab=bleed}
C {lab_pin.sym} -80 520 0 0 {name=l8 sig_type=std_logic lab=cp_en}
C {lab_pin.sym} -80 560 0 0 {name=l9 sig_type=std_logic lab=rstn}
C {lab_pin.sym} -80 600 0 0 {name=l10 sig_type=std_logic lab=half}
C {lab_pin.sym} -80 640 0 0 {name=l11 sig_type=std_logic lab=b0}
C {lab_pin.sym} -80 680 0 0 {name=l12 sig_type=std_logic lab=b1}
C {lab_pin.sym} -80 720 0 0 {name=l13 sig_type=std_logic lab=b2}
C {lab_pin.sym} -80 760 0 0 {name=l14 sig_type=std_logic lab=t0}
C {lab_pin.sym} -80 800 0 0 {name=l15 sig_type=std_logic lab=t1}
C {lab_pin.sym} -80 840 0 0 {name=l16 sig_type=std_logic lab=t2}
C {lab_pin.sym} -80 880 0 0 {name=l17 sig_type=std_logic lab=t3}
C {lab_pin.sym} -80 920 0 0 {name=l18 sig_type=std_logic lab=t4}
C {lab_pin.sym} -80 960 0 0 {name=l19 sig_type=std_logic lab=p0}
C {lab_pin.sym} -80 1000 0 0 {name=l20 sig_type=std_logic lab=p1}
C {lab_pin.sym} 80 240 0 1 {name=l21 sig_type=std_logic lab=p2}
C {lab_pin.sym} 80 280 0 1 {name=l22 sig_type=std_logic lab=p3}
C {lab_pin.sym} 80 320 0 1 {name=l23 sig_type=std_logic lab=fb}
C {lab_pin.sym} 80 360 0 1 {name=l24 sig_type=std_logic lab=sign}
C {lab_pin.sym} 80 400 0 1 {name=l25 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 80 440 0 1 {name=l26 sig_type=std_logic lab=half_i}
C {lab_pin.sym} 80 480 0 1 {name=l27 sig_type=std_logic lab=b0_i}
C {lab_pin.sym} 80 520 0 1 {name=l28 sig_type=std_logic lab=b1_i}
C {lab_pin.sym} 80 560 0 1 {name=l29 sig_type=std_logic lab=b2_i}
C {lab_pin.sym} 80 600 0 1 {name=l30 sig_type=std_logic lab=p0_i}
C {lab_pin.sym} 80 640 0 1 {name=l31 sig_type=std_logic lab=p1_i}
C {lab_pin.sym} 80 680 0 1 {name=l32 sig_type=std_logic lab=p2_i}
C {lab_pin.sym} 80 720 0 1 {name=l33 sig_type=std_logic lab=p3_i}
C {lab_pin.sym} 80 760 0 1 {name=l34 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 80 800 0 1 {name=l35 sig_type=std_logic lab=ivco}
C {lab_pin.sym} 80 840 0 1 {name=l36 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 80 880 0 1 {name=l37 sig_type=std_logic lab=iobuf}
C {lab_pin.sym} 80 920 0 1 {name=l38 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 80 960 0 1 {name=l39 sig_type=std_logic lab=vtune}
T {oscillator and coil} -100 780 0 0 0.35 0.35 {}
C {vco.sym} 0 880 0 0 {name=Xvco}
C {lab_pin.sym} -80 780 0 0 {name=l40 sig_type=std_logic lab=vosc}
C {lab_pin.sym} -80 820 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 860 0 0 {name=l42 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -80 900 0 0 {name=l43 sig_type=std_logic lab=tankn}
C {lab_pin.sym} -80 940 0 0 {name=l44 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -80 980 0 0 {name=l45 sig_type=std_logic lab=b0_i}
C {lab_pin.sym} 80 780 0 1 {name=l46 sig_type=std_logic lab=b1_i}
C {lab_pin.sym} 80 820 0 1 {name=l47 sig_type=std_logic lab=b2_i}
C {lab_pin.sym} 80 860 0 1 {name=l48 sig_type=std_logic lab=ivco}
C {lab_pin.sym} 80 900 0 1 {name=l49 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 80 940 0 1 {name=l50 sig_type=std_logic lab=en_i}
C {coil_pi.sym} 420 880 0 0 {name=Xcoil}
C {lab_pin.sym} 340 860 0 0 {name=l51 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 340 900 0 0 {name=l52 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 500 860 0 1 {name=l53 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 500 900 0 1 {name=l54 sig_type=std_logic lab=vss}
T {feedback divider} -100 1040 0 0 0.35 0.35 {}
C {divider.sym} 0 1140 0 0 {name=Xdiv}
C {lab_pin.sym} -80 1060 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1140 0 0 {name=l57 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -80 1180 0 0 {name=l58 sig_type=std_logic lab=tankn}
C {lab_pin.sym} -80 1220 0 0 {name=l59 sig_type=std_logic lab=p0_i}
C {lab_pin.sym} 80 1060 0 1 {name=l60 sig_type=std_logic lab=p1_i}
C {lab_pin.sym} 80 1100 0 1 {name=l61 sig_type=std_logic lab=p2_i}
C {lab_pin.sym} 80 1140 0 1 {name=l62 sig_type=std_logic lab=p3_i}
C {lab_pin.sym} 80 1180 0 1 {name=l63 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 80 1220 0 1 {name=l64 sig_type=std_logic lab=fb_i}
T {output buffer} -100 1300 0 0 0.35 0.35 {}
C {obuf.sym} 0 1400 0 0 {name=Xobuf}
C {lab_pin.sym} -80 1320 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1360 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1400 0 0 {name=l67 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -80 1440 0 0 {name=l68 sig_type=std_logic lab=tankn}
C {lab_pin.sym} -80 1480 0 0 {name=l69 sig_type=std_logic lab=half_i}
C {lab_pin.sym} 80 1320 0 1 {name=l70 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 80 1360 0 1 {name=l71 sig_type=std_logic lab=iobuf}
C {lab_pin.sym} 80 1400 0 1 {name=l72 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 1440 0 1 {name=l73 sig_type=std_logic lab=outn}
T {oscillator supply regulator, tank and core from vosc, reference from the filtered varactor bias} -100 1540 0 0 0.35 0.35 {}
C {vreg.sym} 0 1660 0 0 {name=Xvreg}
C {lab_pin.sym} -80 1600 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1640 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1680 0 0 {name=l76 sig_type=std_logic lab=en_i}
C {lab_pin.sym} -80 1720 0 0 {name=l77 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 80 1600 0 1 {name=l78 sig_type=std_logic lab=vosc}
T {tank wiring from the coil to the divider and output buffer, as the osc bench loads it} -100 1820 0 0 0.35 0.35 {}
C {capa.sym} 0 1920 0 0 {name=Ccw_tankp value=10f m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l81 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 1950 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 420 1920 0 0 {name=Ccw_tankn value=10f m=1}
C {lab_pin.sym} 420 1890 0 0 {name=l83 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 420 1950 0 0 {name=l84 sig_type=std_logic lab=vss}
T {regulator output wiring} -100 2080 0 0 0.35 0.35 {}
C {capa.sym} 0 2180 0 0 {name=Ccw_vosc value=10f m=1}
C {lab_pin.sym} 0 2150 0 0 {name=l85 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 0 2210 0 0 {name=l86 sig_type=std_logic lab=vss}
