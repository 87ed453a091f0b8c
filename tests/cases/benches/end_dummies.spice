* End-dummy filter case: two addressed cells, a dummy with CLK on VSS at
* each end (one on two lines), and wire loads on the cells' nets.
.subckt sk_column CLKC0 CLKC1 Q0 Q1 VCM VDDA_SW VSS
xcell0  CLKC0 VCM VCM Q0 QB0 VDDA_SW VSS sk_bitcell
xcell1  CLKC1 VCM VCM Q1 QB1 VDDA_SW VSS sk_bitcell
xdummy0 VSS VCM VCM QD0 QBD0 VDDA_SW VSS sk_bitcell
xdummy1 VSS VCM VCM QD1 QBD1
+ VDDA_SW VSS sk_bitcell
cwire_q0 Q0 VSS 30f
cwire_q1 Q1 VSS 30f
.ends sk_column
