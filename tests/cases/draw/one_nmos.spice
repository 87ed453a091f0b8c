* ----------------------------------------------------------------------------
* one_nmos.spice -- single NMOS cell for the ngspice known answer
* ----------------------------------------------------------------------------
.subckt one_nmos D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.45u ng=1 m=1
.ends
