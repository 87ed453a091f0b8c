*------------------------------------------------------------------------------
* sanctum_key.spice -- 64-cell key macro, top level
*------------------------------------------------------------------------------

.subckt sanctum_key VDDA VDD VSS CLK PD ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 BIT

*------------------------------------------------------------------------------
* Switched analog supply and common mode
*------------------------------------------------------------------------------
xhdr VDDA VDD PD VDDA_SW VSS sk_header
xdiv VDDA_SW VCM VSS sk_divider

*------------------------------------------------------------------------------
* Bit cells
*------------------------------------------------------------------------------
xcol CLKC0 CLKC1 CLKC2 CLKC3 CLKC4 CLKC5 CLKC6 CLKC7 CLKC8 CLKC9 CLKC10 CLKC11 CLKC12 CLKC13 CLKC14
+ CLKC15 CLKC16 CLKC17 CLKC18 CLKC19 CLKC20 CLKC21 CLKC22 CLKC23 CLKC24 CLKC25 CLKC26 CLKC27 CLKC28
+ CLKC29 CLKC30 CLKC31 CLKC32 CLKC33 CLKC34 CLKC35 CLKC36 CLKC37 CLKC38 CLKC39 CLKC40 CLKC41 CLKC42
+ CLKC43 CLKC44 CLKC45 CLKC46 CLKC47 CLKC48 CLKC49 CLKC50 CLKC51 CLKC52 CLKC53 CLKC54 CLKC55 CLKC56
+ CLKC57 CLKC58 CLKC59 CLKC60 CLKC61 CLKC62 CLKC63 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14
+ Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38
+ Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62
+ Q63 VCM VDDA_SW VSS sk_column

*------------------------------------------------------------------------------
* Clock gating and bit select
*------------------------------------------------------------------------------
xgate CLK ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 BIT PD VDD VDDA_SW VSS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
+ Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33
+ Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57
+ Q58 Q59 Q60 Q61 Q62 Q63 CLKC0 CLKC1 CLKC2 CLKC3 CLKC4 CLKC5 CLKC6 CLKC7 CLKC8 CLKC9 CLKC10 CLKC11
+ CLKC12 CLKC13 CLKC14 CLKC15 CLKC16 CLKC17 CLKC18 CLKC19 CLKC20 CLKC21 CLKC22 CLKC23 CLKC24 CLKC25
+ CLKC26 CLKC27 CLKC28 CLKC29 CLKC30 CLKC31 CLKC32 CLKC33 CLKC34 CLKC35 CLKC36 CLKC37 CLKC38 CLKC39
+ CLKC40 CLKC41 CLKC42 CLKC43 CLKC44 CLKC45 CLKC46 CLKC47 CLKC48 CLKC49 CLKC50 CLKC51 CLKC52 CLKC53
+ CLKC54 CLKC55 CLKC56 CLKC57 CLKC58 CLKC59 CLKC60 CLKC61 CLKC62 CLKC63 sk_gating

.ends sanctum_key
