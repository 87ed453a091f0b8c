* ----------------------------------------------------------------------------
* no_width.spice -- transistor line without w=
* ----------------------------------------------------------------------------
.subckt garbled A B C VSS
XM1 A B C VSS sg13_lv_nmos l=0.13u ng=1 m=1
.ends
