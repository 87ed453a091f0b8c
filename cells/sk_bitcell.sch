v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sk_bitcell.sch -- clock-tailed double-tail comparator bit cell} 0 -1160 0 0 0.5 0.5 {}
T {Stage 1 (input pair, clocked tail, resets)} 0 -1040 0 0 0.35 0.35 {}
T {Stage 2 (regeneration)} 900 -1040 0 0 0.35 0.35 {}
T {SR latch and drivers} 1800 -1040 0 0 0.35 0.35 {}
C {ipin.sym} 40 -1240 0 0 {name=p1 lab=CLK}
C {ipin.sym} 40 -1210 0 0 {name=p2 lab=INP}
C {ipin.sym} 40 -1180 0 0 {name=p3 lab=INN}
C {opin.sym} 240 -1240 0 0 {name=p4 lab=Q}
C {opin.sym} 240 -1210 0 0 {name=p5 lab=QB}
C {iopin.sym} 400 -1240 0 0 {name=p6 lab=VDD}
C {iopin.sym} 400 -1210 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -900 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, off in evaluation} 240 -930 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -900 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 200 -930 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 200 -900 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 200 -870 0 1 {name=l4 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -900 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -900 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 600 -930 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 600 -900 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 600 -870 0 1 {name=l8 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -700 0 0 {name=Ma l=0.45u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion; WL = 0.135 um2 gives 10.6 mV Vt sigma} 240 -730 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -700 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 200 -730 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 200 -700 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 200 -670 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -700 0 0 {name=Mb l=0.45u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -700 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 600 -730 0 1 {name=l14 lab=n2}
C {lab_pin.sym} 600 -700 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 600 -670 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -500 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch only; VCM sets the pair current} 440 -530 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -500 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 400 -530 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 400 -500 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 400 -470 0 1 {name=l20 lab=VSS}
C {capa.sym} 180 -380 0 0 {name=C1 m=1 value=0.5f lvs_ignore=open}
T {estimated wire load} 200 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -410 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 180 -350 0 0 {name=l22 lab=VSS}
C {capa.sym} 580 -380 0 0 {name=C2 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 580 -410 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 580 -350 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1000 0 0 {name=Ml l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always on, long and narrow: caps the stage-2 current while stage 1 integrates.} 1140 -1030 0 0 0.2 0.2 {}
T {It sits at the rail with a fixed gate, so no clock edge moves its channel charge} 1140 -1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -1000 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1100 -1030 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1100 -1000 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1100 -970 0 1 {name=l28 lab=ts}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -880 0 0 {name=Mt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail switch; short, so clkb couples little charge into tp} 1140 -910 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -880 0 0 {name=l117 lab=clkb}
C {lab_pin.sym} 1100 -910 0 1 {name=l118 lab=ts}
C {lab_pin.sym} 1100 -880 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1100 -850 0 1 {name=l120 lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -760 0 0 {name=Mg l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -760 0 0 {name=l29 lab=n4}
C {lab_pin.sym} 1000 -790 0 1 {name=l30 lab=tp}
C {lab_pin.sym} 1000 -760 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1000 -730 0 1 {name=l32 lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -760 0 0 {name=Mh l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -760 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 1300 -790 0 1 {name=l34 lab=tp}
C {lab_pin.sym} 1300 -760 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1300 -730 0 1 {name=l36 lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -600 0 0 {name=Me l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -600 0 0 {name=l37 lab=n4}
C {lab_pin.sym} 1000 -630 0 1 {name=l38 lab=n3}
C {lab_pin.sym} 1000 -600 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1000 -570 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -600 0 0 {name=Mf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -600 0 0 {name=l41 lab=n3}
C {lab_pin.sym} 1300 -630 0 1 {name=l42 lab=n4}
C {lab_pin.sym} 1300 -600 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1300 -570 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -440 0 0 {name=Mc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds n3 low until n1 falls to about Vtn} 1040 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -440 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 1000 -470 0 1 {name=l46 lab=n3}
C {lab_pin.sym} 1000 -440 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1000 -410 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -440 0 0 {name=Md l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -440 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 1300 -470 0 1 {name=l50 lab=n4}
C {lab_pin.sym} 1300 -440 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1300 -410 0 1 {name=l52 lab=VSS}
C {capa.sym} 980 -320 0 0 {name=C3 m=1 value=0.3f lvs_ignore=open}
C {lab_pin.sym} 980 -350 0 0 {name=l53 lab=n3}
C {lab_pin.sym} 980 -290 0 0 {name=l54 lab=VSS}
C {capa.sym} 1280 -320 0 0 {name=C4 m=1 value=0.3f lvs_ignore=open}
C {lab_pin.sym} 1280 -350 0 0 {name=l55 lab=n4}
C {lab_pin.sym} 1280 -290 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -200 0 0 {name=Mi1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local clock inverter for the stage-2 tail} 1040 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -200 0 0 {name=l57 lab=CLK}
C {lab_pin.sym} 1000 -230 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1000 -200 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1000 -170 0 1 {name=l60 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -80 0 0 {name=Mi2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -80 0 0 {name=l61 lab=CLK}
C {lab_pin.sym} 1000 -110 0 1 {name=l62 lab=clkb}
C {lab_pin.sym} 1000 -80 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1000 -50 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -900 0 0 {name=Ms1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal minimum inverters, so n3 and n4 see one gate each in both stored states} 1940 -930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 -900 0 0 {name=l65 lab=n3}
C {lab_pin.sym} 1900 -930 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1900 -900 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1900 -870 0 1 {name=l68 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -780 0 0 {name=Ms2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -780 0 0 {name=l69 lab=n3}
C {lab_pin.sym} 1900 -810 0 1 {name=l70 lab=sn}
C {lab_pin.sym} 1900 -780 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1900 -750 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -900 0 0 {name=Mr1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -900 0 0 {name=l73 lab=n4}
C {lab_pin.sym} 2300 -930 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2300 -900 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2300 -870 0 1 {name=l76 lab=rn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -780 0 0 {name=Mr2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -780 0 0 {name=l77 lab=n4}
C {lab_pin.sym} 2300 -810 0 1 {name=l78 lab=rn}
C {lab_pin.sym} 2300 -780 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2300 -750 0 1 {name=l80 lab=VSS}
T {Q = nand(sn, QB)} 1800 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -560 0 0 {name=Mq1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -560 0 0 {name=l81 lab=sn}
C {lab_pin.sym} 1900 -590 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1900 -560 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1900 -530 0 1 {name=l84 lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -560 0 0 {name=Mq2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -560 0 0 {name=l85 lab=QB}
C {lab_pin.sym} 2100 -590 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2100 -560 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2100 -530 0 1 {name=l88 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -420 0 0 {name=Mq3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -420 0 0 {name=l89 lab=sn}
C {lab_pin.sym} 1900 -450 0 1 {name=l90 lab=Q}
C {lab_pin.sym} 1900 -420 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1900 -390 0 1 {name=l92 lab=xq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -300 0 0 {name=Mq4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -300 0 0 {name=l93 lab=QB}
C {lab_pin.sym} 1900 -330 0 1 {name=l94 lab=xq}
C {lab_pin.sym} 1900 -300 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1900 -270 0 1 {name=l96 lab=VSS}
T {QB = nand(rn, Q)} 2200 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -560 0 0 {name=Mqb1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -560 0 0 {name=l97 lab=rn}
C {lab_pin.sym} 2300 -590 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2300 -560 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2300 -530 0 1 {name=l100 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -560 0 0 {name=Mqb2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -560 0 0 {name=l101 lab=Q}
C {lab_pin.sym} 2500 -590 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 2500 -560 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2500 -530 0 1 {name=l104 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -420 0 0 {name=Mqb3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -420 0 0 {name=l105 lab=rn}
C {lab_pin.sym} 2300 -450 0 1 {name=l106 lab=QB}
C {lab_pin.sym} 2300 -420 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2300 -390 0 1 {name=l108 lab=xqb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -300 0 0 {name=Mqb4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -300 0 0 {name=l109 lab=Q}
C {lab_pin.sym} 2300 -330 0 1 {name=l110 lab=xqb}
C {lab_pin.sym} 2300 -300 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2300 -270 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 380 -380 0 0 {name=C5
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X}
T {integration caps: set the charge per read, so the noise} 120 -300 0 0 0.2 0.2 {}
T {estimate, and the stage-1 window} 120 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -410 0 0 {name=l113 lab=n1}
C {lab_pin.sym} 380 -350 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 -380 0 0 {name=C6
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 780 -410 0 0 {name=l115 lab=n2}
C {lab_pin.sym} 780 -350 0 0 {name=l116 lab=VSS}
C {capa.sym} 100 160 0 0 {name=Cw1 m=1 value=0.3f lvs_ignore=open}
C {lab_pin.sym} 100 130 0 0 {name=l200 lab=tail}
C {lab_pin.sym} 100 190 0 0 {name=l201 lab=VSS}
C {capa.sym} 260 160 0 0 {name=Cw2 m=1 value=0.2f lvs_ignore=open}
C {lab_pin.sym} 260 130 0 0 {name=l202 lab=ts}
C {lab_pin.sym} 260 190 0 0 {name=l203 lab=VSS}
C {capa.sym} 420 160 0 0 {name=Cw3 m=1 value=0.2f lvs_ignore=open}
C {lab_pin.sym} 420 130 0 0 {name=l204 lab=tp}
C {lab_pin.sym} 420 190 0 0 {name=l205 lab=VSS}
C {capa.sym} 580 160 0 0 {name=Cw4 m=1 value=0.4f lvs_ignore=open}
C {lab_pin.sym} 580 130 0 0 {name=l206 lab=clkb}
C {lab_pin.sym} 580 190 0 0 {name=l207 lab=VSS}
C {capa.sym} 740 160 0 0 {name=Cw5 m=1 value=0.3f lvs_ignore=open}
C {lab_pin.sym} 740 130 0 0 {name=l208 lab=sn}
C {lab_pin.sym} 740 190 0 0 {name=l209 lab=VSS}
C {capa.sym} 900 160 0 0 {name=Cw6 m=1 value=0.3f lvs_ignore=open}
C {lab_pin.sym} 900 130 0 0 {name=l210 lab=rn}
C {lab_pin.sym} 900 190 0 0 {name=l211 lab=VSS}
C {capa.sym} 1060 160 0 0 {name=Cw7 m=1 value=0.1f lvs_ignore=open}
C {lab_pin.sym} 1060 130 0 0 {name=l212 lab=xq}
C {lab_pin.sym} 1060 190 0 0 {name=l213 lab=VSS}
C {capa.sym} 1220 160 0 0 {name=Cw8 m=1 value=0.1f lvs_ignore=open}
C {lab_pin.sym} 1220 130 0 0 {name=l214 lab=xqb}
C {lab_pin.sym} 1220 190 0 0 {name=l215 lab=VSS}
C {capa.sym} 1380 160 0 0 {name=Cw9 m=1 value=0.4f lvs_ignore=open}
C {lab_pin.sym} 1380 130 0 0 {name=l216 lab=Q}
C {lab_pin.sym} 1380 190 0 0 {name=l217 lab=VSS}
C {capa.sym} 1540 160 0 0 {name=Cw10 m=1 value=0.4f lvs_ignore=open}
C {lab_pin.sym} 1540 130 0 0 {name=l218 lab=QB}
C {lab_pin.sym} 1540 190 0 0 {name=l219 lab=VSS}
T {Estimated wire loads, lvs_ignore=open: tail, Q and QB about 3 um of Metal1 at 0.13 fF/um; ts, tp, sn, rn about 2 um} 100 260 0 0 0.2 0.2 {}
T {between neighbouring devices; clkb crosses stage 2 to the tail switch; xq and xqb are the shared diffusion of each NAND stack} 100 280 0 0 0.2 0.2 {}
