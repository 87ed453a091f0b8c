* ----------------------------------------------------------------------------
* nokit_model.spice -- transistor of a model outside the kit
* ----------------------------------------------------------------------------
.subckt foreign A B C VSS
XM1 A B C VSS nokit_nmos w=0.3u l=0.13u ng=1 m=1
.ends
