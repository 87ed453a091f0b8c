* ----------------------------------------------------------------------------
* pair_extracted.spice -- split, mirrored and renamed pieces with net suffixes
* ----------------------------------------------------------------------------
.subckt pair INP INN OUTP OUTN BIAS VDD VSS
X0 tail__1 INP OUTN__2 VSS sg13_lv_nmos w=0.3u l=0.45u
X1 OUTN__3 INP tail__2 VSS sg13_lv_nmos w=300n l=450n
X2 OUTP INN TAIL VSS SG13_LV_NMOS W=0.3U L=0.45U AS=0.1P AD=0.1P
X3 tail__4 INN outp__1 vss sg13_lv_nmos w = 0.3u l = 0.45u
XMT tail BIAS VSS VSS sg13_lv_nmos
+ w=0.5u
+ l=1u
X5 OUTN OUTN__7 VDD VDD sg13_lv_pmos w=0.15u l=0.5u m=4
X6 VDD OUTN OUTP__2 VDD sg13_lv_pmos w=0.6u l=0.5u
X7 BIAS VDD rhigh w=0.5u l=10u m=1 b=0
R0 tail tail__1 12.5
R1 OUTN OUTN__2 8.1
C0 OUTN VSS 0.8f
C1 OUTP__2 VSS 2.1f
.ends
