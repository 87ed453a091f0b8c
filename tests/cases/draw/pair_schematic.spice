* ----------------------------------------------------------------------------
* pair_schematic.spice -- keys of a small amplifier, both device types
* ----------------------------------------------------------------------------
.subckt pair INP INN OUTP OUTN BIAS VDD VSS
XMa OUTN INP tail VSS sg13_lv_nmos w=0.6u l=0.45u ng=2 m=1
XMb OUTP INN tail VSS sg13_lv_nmos w=0.6u l=0.45u ng=2 m=1
XMt tail BIAS VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XMc OUTN OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=2
XMd OUTP OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=2
XR1 BIAS VDD rhigh w=0.5u l=10u m=1 b=0
C1 OUTP VSS 2f m=1
.ends
