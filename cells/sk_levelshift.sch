v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sk_levelshift.sch -- cross-coupled level shifter} 0 -1160 0 0 0.5 0.5 {}
C {ipin.sym} 40 -1280 0 0 {name=p1 lab=A}
C {opin.sym} 40 -1250 0 0 {name=p2 lab=Y}
C {iopin.sym} 40 -1220 0 0 {name=p3 lab=VDDIN}
C {iopin.sym} 40 -1190 0 0 {name=p4 lab=VDDOUT}
C {iopin.sym} 240 -1280 0 0 {name=p5 lab=VSS}
T {Input inverter (VDDIN)} 0 -1040 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -900 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter, PMOS twice the NMOS; drives only the gate of M6} 240 -930 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -900 0 0 {name=l1 lab=A}
C {lab_pin.sym} 200 -930 0 1 {name=l2 lab=VDDIN}
C {lab_pin.sym} 200 -900 0 1 {name=l3 lab=VDDIN}
C {lab_pin.sym} 200 -870 0 1 {name=l4 lab=ab}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -760 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width} 240 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -760 0 0 {name=l5 lab=A}
C {lab_pin.sym} 200 -790 0 1 {name=l6 lab=ab}
C {lab_pin.sym} 200 -760 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 200 -730 0 1 {name=l8 lab=VSS}
T {Cross-coupled stage (VDDOUT)} 600 -1040 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -900 0 0 {name=M3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {narrow and 0.3 um long: loses to M5 and M6 at VDDIN 1.08 V, VDDOUT 1.32 V, and leaks 6x less than at 0.13 um (ff, 85 C)} 840 -930 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -900 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 800 -930 0 1 {name=l10 lab=VDDOUT}
C {lab_pin.sym} 800 -900 0 1 {name=l11 lab=VDDOUT}
C {lab_pin.sym} 800 -870 0 1 {name=l12 lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -900 0 0 {name=M4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M3} 1240 -930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -900 0 0 {name=l13 lab=yb}
C {lab_pin.sym} 1200 -930 0 1 {name=l14 lab=VDDOUT}
C {lab_pin.sym} 1200 -900 0 1 {name=l15 lab=VDDOUT}
C {lab_pin.sym} 1200 -870 0 1 {name=l16 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -760 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length leaks least in this kit; twice the width of M3 to win the contention} 840 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -760 0 0 {name=l17 lab=A}
C {lab_pin.sym} 800 -790 0 1 {name=l18 lab=yb}
C {lab_pin.sym} 800 -760 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 800 -730 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -760 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M5} 1240 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -760 0 0 {name=l21 lab=ab}
C {lab_pin.sym} 1200 -790 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 1200 -760 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1200 -730 0 1 {name=l24 lab=VSS}
T {Y is the latch node itself, with no output inverter. When VDDIN collapses both inputs are off and one latch node} 600 -620 0 0 0.2 0.2 {}
T {can sit mid-rail, so only a gate whose other stack is then off (the PD-gated NOR) may follow it.} 600 -600 0 0 0.2 0.2 {}
C {capa.sym} 100 -400 0 0 {name=Cw1 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 100 -430 0 0 {name=l200 lab=ab}
C {lab_pin.sym} 100 -370 0 0 {name=l201 lab=VSS}
C {capa.sym} 260 -400 0 0 {name=Cw2 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 260 -430 0 0 {name=l202 lab=yb}
C {lab_pin.sym} 260 -370 0 0 {name=l203 lab=VSS}
C {capa.sym} 420 -400 0 0 {name=Cw3 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 420 -430 0 0 {name=l204 lab=Y}
C {lab_pin.sym} 420 -370 0 0 {name=l205 lab=VSS}
T {Estimated wire loads, lvs_ignore=open: each latch node and the inverter output cross the cell, about 4 um of Metal1.} 100 -300 0 0 0.2 0.2 {}
T {Without them the cross-coupled pair regenerates faster than any time step and the macro transient stops.} 100 -280 0 0 0.2 0.2 {}
