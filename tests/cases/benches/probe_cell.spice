* probe_cell.spice: a small cell whose inner nodes n1 and n2 the noise bench exposes
.subckt tiny a b vdd vss
XM1 n1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 n2 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends tiny
