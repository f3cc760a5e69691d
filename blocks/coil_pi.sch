v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coil_pi.sch  centre-tapped coil pi model, Q 10 at 4 GHz} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=la}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=lb}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ct}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vss}
T {series branch} -100 40 0 0 0.35 0.35 {}
C {ind.sym} 0 140 0 0 {name=La value=1n m=1}
C {lab_pin.sym} 0 110 0 0 {name=l1 sig_type=std_logic lab=la}
C {lab_pin.sym} 0 170 0 0 {name=l2 sig_type=std_logic lab=ma}
T {half of 2 nH differential} -60 190 0 0 0.18 0.18 {}
C {res.sym} 420 140 0 0 {name=Ra value=2.465 m=1}
C {lab_pin.sym} 420 110 0 0 {name=l3 sig_type=std_logic lab=ma}
C {lab_pin.sym} 420 170 0 0 {name=l4 sig_type=std_logic lab=ct}
T {Q 10 at 4 GHz with the shunt loss} 360 190 0 0 0.18 0.18 {}
C {ind.sym} 840 140 0 0 {name=Lb value=1n m=1}
C {lab_pin.sym} 840 110 0 0 {name=l5 sig_type=std_logic lab=lb}
C {lab_pin.sym} 840 170 0 0 {name=l6 sig_type=std_logic lab=mb}
C {res.sym} 1260 140 0 0 {name=Rb value=2.465 m=1}
C {lab_pin.sym} 1260 110 0 0 {name=l7 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1260 170 0 0 {name=l8 sig_type=std_logic lab=ct}
T {shunt to substrate} -100 300 0 0 0.35 0.35 {}
C {capa.sym} 0 400 0 0 {name=Ca value=30f m=1}
C {lab_pin.sym} 0 370 0 0 {name=l9 sig_type=std_logic lab=la}
C {lab_pin.sym} 0 430 0 0 {name=l10 sig_type=std_logic lab=sa}
T {winding and underpass capacitance} -60 450 0 0 0.18 0.18 {}
C {res.sym} 420 400 0 0 {name=Rsa value=5 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l11 sig_type=std_logic lab=sa}
C {lab_pin.sym} 420 430 0 0 {name=l12 sig_type=std_logic lab=vss}
C {capa.sym} 840 400 0 0 {name=Cb value=30f m=1}
C {lab_pin.sym} 840 370 0 0 {name=l13 sig_type=std_logic lab=lb}
C {lab_pin.sym} 840 430 0 0 {name=l14 sig_type=std_logic lab=sb}
C {res.sym} 1260 400 0 0 {name=Rsb value=5 m=1}
C {lab_pin.sym} 1260 370 0 0 {name=l15 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1260 430 0 0 {name=l16 sig_type=std_logic lab=vss}
