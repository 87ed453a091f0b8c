* ----------------------------------------------------------------------------
* pair_hierarchy.spice -- input pair pieces inside an extracted subcell
* ----------------------------------------------------------------------------
.subckt pair_core A B DA DB T SUB
X0 DA A T SUB sg13_lv_nmos w=0.3u l=0.45u
X1 T A DA SUB sg13_lv_nmos w=0.3u l=0.45u
X2 DB B T SUB sg13_lv_nmos w=0.6u l=0.45u
.ends
.subckt pair INP INN OUTP OUTN BIAS VDD VSS
XCORE INP INN OUTN OUTP tail VSS pair_core
XMt tail BIAS VSS VSS sg13_lv_nmos w=0.5u l=1u
XMc OUTN OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.5u m=2
XMd OUTP OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.5u m=2
.ends
