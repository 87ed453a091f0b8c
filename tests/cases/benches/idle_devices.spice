* Idle-device filter case: two idle MOS in sk_cell (one on two lines), one
* MOS that conducts, a MIM cap, and an instance of a subcircuit that is not a
* MOS with all four ports on one net, which stays.
.subckt sk_cell A B VDD VSS
X0 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.45u
X1 B A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 VDD VDD VDD
+ VDD sg13_lv_pmos w=0.3u l=0.13u
X3 A VSS cap_cmim l=1.2u w=1.2u
X4 VSS VSS VSS VSS sk_load
.ends
.subckt sk_load A B C D
R0 A B 1k
.ends
