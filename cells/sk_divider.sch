v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sk_divider.sch -- common-mode divider with threshold replica} 0 -760 0 0 0.5 0.5 {}
C {iopin.sym} 40 -840 0 0 {name=p1 lab=VDD}
C {opin.sym} 240 -840 0 0 {name=p2 lab=VCM}
C {iopin.sym} 40 -810 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 -560 0 0 {name=R1
w=0.5e-6
l=22e-6
model=rhigh
body=VSS
spiceprefix=X
b=9
m=1
}
T {about 1.3 uA at typ; ten 22 um bars} 240 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -590 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -530 0 0 {name=l2 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -400 0 0 {name=M1 l=0.45u w=6u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode replica of the input device, 20 fingers of its own 0.3/0.45,} 240 -440 0 0 0.2 0.2 {}
T {so the pair current follows the rhigh current} 240 -420 0 0 0.2 0.2 {}
T {20 and not 40, for the drawn cell's wiring on nodes 1 to 4 (failures, entry 14)} 240 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -400 0 0 {name=l3 lab=VCM}
C {lab_pin.sym} 200 -430 0 1 {name=l4 lab=VCM}
C {lab_pin.sym} 200 -400 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 200 -370 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=C1
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
T {bypass; holds a read's kickback under 1 mV} 640 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -430 0 0 {name=l7 lab=VCM}
C {lab_pin.sym} 600 -370 0 0 {name=l8 lab=VSS}
C {capa.sym} 800 -400 0 0 {name=Cw1 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 -430 0 0 {name=l200 lab=VCM}
C {lab_pin.sym} 800 -370 0 0 {name=l201 lab=VSS}
T {estimated wire load, lvs_ignore=open: replica to the bypass capacitor, about 8 um} 840 -300 0 0 0.2 0.2 {}
