* ----------------------------------------------------------------------------
* duplicate_key.spice -- two schematic devices sharing one key
* ----------------------------------------------------------------------------
.subckt twin A B C VSS
XM1 A B C VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 C B A VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
