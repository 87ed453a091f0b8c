v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sk_header.sch -- VDDA_SW power switch with PD level shifter} 0 -1160 0 0 0.5 0.5 {}
C {iopin.sym} 40 -1280 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 40 -1250 0 0 {name=p2 lab=VDD}
C {ipin.sym} 40 -1220 0 0 {name=p3 lab=PD}
C {iopin.sym} 40 -1190 0 0 {name=p4 lab=VDDA_SW}
C {iopin.sym} 240 -1280 0 0 {name=p5 lab=VSS}
T {PD inverter (VDD)} 0 -1040 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -900 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter, PMOS twice the NMOS; drives only the gate of M6} 240 -930 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -900 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 200 -930 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 200 -900 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 200 -870 0 1 {name=l4 lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -760 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width} 240 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -760 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 200 -790 0 1 {name=l6 lab=pdb}
C {lab_pin.sym} 200 -760 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 200 -730 0 1 {name=l8 lab=VSS}
T {PD level shifter (VDDA), gate high = header off} 600 -1040 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -900 0 0 {name=M3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {narrow and 0.3 um long: loses to M5 and M6 at VDD 1.08 V, VDDA 1.32 V, and leaks little} 840 -930 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -900 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 800 -930 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 800 -900 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 800 -870 0 1 {name=l12 lab=gateb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -900 0 0 {name=M4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M3} 1240 -930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -900 0 0 {name=l13 lab=gateb}
C {lab_pin.sym} 1200 -930 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 1200 -900 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1200 -870 0 1 {name=l16 lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -760 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length leaks least in this kit; twice the width of M3} 840 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -760 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 800 -790 0 1 {name=l18 lab=gateb}
C {lab_pin.sym} 800 -760 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 800 -730 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -760 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M5} 1240 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -760 0 0 {name=l21 lab=pdb}
C {lab_pin.sym} 1200 -790 0 1 {name=l22 lab=gate}
C {lab_pin.sym} 1200 -760 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1200 -730 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -900 0 0 {name=M7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls the gate to VDDA when VDD is absent, so the header is off;} 1640 -930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -900 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1600 -930 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 1600 -900 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1600 -870 0 1 {name=l28 lab=gate}
T {1 um long to keep its subthreshold current near 20 nA at VDD 1.08 V, VDDA 1.32 V, ff} 1640 -910 0 0 0.2 0.2 {}
T {Header and decoupling} 0 -560 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -420 0 0 {name=M8 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3 um long for leakage (5 nA with the shifter at ff, 85 C, 1.32 V); 10 um refills C1 within a few ns after each clock edge} 240 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -420 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 200 -450 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 200 -420 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 200 -390 0 1 {name=l32 lab=VDDA_SW}
C {sg13g2_pr/cap_cmim.sym} 780 -420 0 0 {name=C1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
T {30 x 30 um, about 1.4 pF: carries the clock-edge charge of a read (about 50 mV dip at typ)} 820 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -450 0 0 {name=l33 lab=VDDA_SW}
C {lab_pin.sym} 780 -390 0 0 {name=l34 lab=VSS}
C {capa.sym} 100 -150 0 0 {name=Cw1 m=1 value=0.3f lvs_ignore=open}
C {lab_pin.sym} 100 -180 0 0 {name=l200 lab=pdb}
C {lab_pin.sym} 100 -120 0 0 {name=l201 lab=VSS}
C {capa.sym} 260 -150 0 0 {name=Cw2 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 260 -180 0 0 {name=l202 lab=gateb}
C {lab_pin.sym} 260 -120 0 0 {name=l203 lab=VSS}
C {capa.sym} 420 -150 0 0 {name=Cw3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 -180 0 0 {name=l204 lab=gate}
C {lab_pin.sym} 420 -120 0 0 {name=l205 lab=VSS}
T {Estimated wire loads, lvs_ignore=open: pdb and gateb about 3 um inside the shifter; gate runs along both fingers of M8, about 15 um.} 100 -50 0 0 0.2 0.2 {}
