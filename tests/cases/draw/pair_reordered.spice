* ----------------------------------------------------------------------------
* pair_reordered.spice -- lines reordered and a device added
* ----------------------------------------------------------------------------
.subckt pair INP INN OUTP OUTN BIAS VDD VSS
XMd OUTP OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=2
XMb OUTP INN tail VSS sg13_lv_nmos w=0.6u l=0.45u ng=2 m=1
XMk BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMt tail BIAS VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XMc OUTN OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=2
XMa OUTN INP tail VSS sg13_lv_nmos w=0.6u l=0.45u ng=2 m=1
.ends
