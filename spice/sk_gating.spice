*------------------------------------------------------------------------------
* sk_gating.spice -- clock gating, decode and bit select
*------------------------------------------------------------------------------

* The buses come last. From the 100th node of an X line on, ngspice replaces a node
* named like a .param (vdd, vdd_logic) with that parameter, so VDD must stay near the front.

.subckt sk_gating CLK ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 BIT PD VDD VDDA_SW VSS Q0 Q1 Q2 Q3 Q4 Q5
+ Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30
+ Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54
+ Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63 CLKC0 CLKC1 CLKC2 CLKC3 CLKC4 CLKC5 CLKC6 CLKC7 CLKC8 CLKC9
+ CLKC10 CLKC11 CLKC12 CLKC13 CLKC14 CLKC15 CLKC16 CLKC17 CLKC18 CLKC19 CLKC20 CLKC21 CLKC22 CLKC23
+ CLKC24 CLKC25 CLKC26 CLKC27 CLKC28 CLKC29 CLKC30 CLKC31 CLKC32 CLKC33 CLKC34 CLKC35 CLKC36 CLKC37
+ CLKC38 CLKC39 CLKC40 CLKC41 CLKC42 CLKC43 CLKC44 CLKC45 CLKC46 CLKC47 CLKC48 CLKC49 CLKC50 CLKC51
+ CLKC52 CLKC53 CLKC54 CLKC55 CLKC56 CLKC57 CLKC58 CLKC59 CLKC60 CLKC61 CLKC62 CLKC63

*------------------------------------------------------------------------------
* Inputs onto VDDA_SW
*------------------------------------------------------------------------------
xshift_clk     CLK       clk_sh    VDD     VDDA_SW VSS sk_levelshift
xshift_addr0   ADDR0     addr_sh0  VDD     VDDA_SW VSS sk_levelshift
xshift_addr1   ADDR1     addr_sh1  VDD     VDDA_SW VSS sk_levelshift
xshift_addr2   ADDR2     addr_sh2  VDD     VDDA_SW VSS sk_levelshift
xshift_addr3   ADDR3     addr_sh3  VDD     VDDA_SW VSS sk_levelshift
xshift_addr4   ADDR4     addr_sh4  VDD     VDDA_SW VSS sk_levelshift
xshift_addr5   ADDR5     addr_sh5  VDD     VDDA_SW VSS sk_levelshift

* Buffers keep the shifter latch nodes off the 16-way clock and select loads
xbuf_clk       clk_sw    clk_sh    VDDA_SW VSS sg13g2_buf_1
xbuf_addr0     addr_sw0    addr_sh0    VDDA_SW VSS sg13g2_buf_1
xbuf_addr1     addr_sw1    addr_sh1    VDDA_SW VSS sg13g2_buf_1
xbuf_addr2     addr_sw2    addr_sh2    VDDA_SW VSS sg13g2_buf_1
xbuf_addr3     addr_sw3    addr_sh3    VDDA_SW VSS sg13g2_buf_1
xbuf_addr4     addr_sw4    addr_sh4    VDDA_SW VSS sg13g2_buf_1
xbuf_addr5     addr_sw5    addr_sh5    VDDA_SW VSS sg13g2_buf_1
xinv_addr0     addr_swb0   addr_sw0    VDDA_SW VSS sg13g2_inv_1
xinv_addr1     addr_swb1   addr_sw1    VDDA_SW VSS sg13g2_inv_1
xinv_addr2     addr_swb2   addr_sw2    VDDA_SW VSS sg13g2_inv_1
xinv_addr3     addr_swb3   addr_sw3    VDDA_SW VSS sg13g2_inv_1
xinv_addr4     addr_swb4   addr_sw4    VDDA_SW VSS sg13g2_inv_1
xinv_addr5     addr_swb5   addr_sw5    VDDA_SW VSS sg13g2_inv_1

*------------------------------------------------------------------------------
* Row and column decode
*------------------------------------------------------------------------------
xdec_row0      row_en0     addr_swb3   addr_swb4   addr_swb5   VDDA_SW VSS sg13g2_and3_1
xdec_row1      row_en1     addr_sw3    addr_swb4   addr_swb5   VDDA_SW VSS sg13g2_and3_1
xdec_row2      row_en2     addr_swb3   addr_sw4    addr_swb5   VDDA_SW VSS sg13g2_and3_1
xdec_row3      row_en3     addr_sw3    addr_sw4    addr_swb5   VDDA_SW VSS sg13g2_and3_1
xdec_row4      row_en4     addr_swb3   addr_swb4   addr_sw5    VDDA_SW VSS sg13g2_and3_1
xdec_row5      row_en5     addr_sw3    addr_swb4   addr_sw5    VDDA_SW VSS sg13g2_and3_1
xdec_row6      row_en6     addr_swb3   addr_sw4    addr_sw5    VDDA_SW VSS sg13g2_and3_1
xdec_row7      row_en7     addr_sw3    addr_sw4    addr_sw5    VDDA_SW VSS sg13g2_and3_1

xdec_col0      col_en0     addr_swb0   addr_swb1   addr_swb2   VDDA_SW VSS sg13g2_and3_1
xdec_col1      col_en1     addr_sw0    addr_swb1   addr_swb2   VDDA_SW VSS sg13g2_and3_1
xdec_col2      col_en2     addr_swb0   addr_sw1    addr_swb2   VDDA_SW VSS sg13g2_and3_1
xdec_col3      col_en3     addr_sw0    addr_sw1    addr_swb2   VDDA_SW VSS sg13g2_and3_1
xdec_col4      col_en4     addr_swb0   addr_swb1   addr_sw2    VDDA_SW VSS sg13g2_and3_1
xdec_col5      col_en5     addr_sw0    addr_swb1   addr_sw2    VDDA_SW VSS sg13g2_and3_1
xdec_col6      col_en6     addr_swb0   addr_sw1    addr_sw2    VDDA_SW VSS sg13g2_and3_1
xdec_col7      col_en7     addr_sw0    addr_sw1    addr_sw2    VDDA_SW VSS sg13g2_and3_1

*------------------------------------------------------------------------------
* Row and column clock gates
*------------------------------------------------------------------------------
* ADDR moves at the falling edge of CLK, while every gate latch opens, so each gated clock
* stays low through the change and a cell clock is the AND of two glitch-free clocks.
xcg_row0       row_clk0  clk_sw  row_en0  VDDA_SW VSS sg13g2_lgcp_1
xcg_row1       row_clk1  clk_sw  row_en1  VDDA_SW VSS sg13g2_lgcp_1
xcg_row2       row_clk2  clk_sw  row_en2  VDDA_SW VSS sg13g2_lgcp_1
xcg_row3       row_clk3  clk_sw  row_en3  VDDA_SW VSS sg13g2_lgcp_1
xcg_row4       row_clk4  clk_sw  row_en4  VDDA_SW VSS sg13g2_lgcp_1
xcg_row5       row_clk5  clk_sw  row_en5  VDDA_SW VSS sg13g2_lgcp_1
xcg_row6       row_clk6  clk_sw  row_en6  VDDA_SW VSS sg13g2_lgcp_1
xcg_row7       row_clk7  clk_sw  row_en7  VDDA_SW VSS sg13g2_lgcp_1

xcg_col0       col_clk0  clk_sw  col_en0  VDDA_SW VSS sg13g2_lgcp_1
xcg_col1       col_clk1  clk_sw  col_en1  VDDA_SW VSS sg13g2_lgcp_1
xcg_col2       col_clk2  clk_sw  col_en2  VDDA_SW VSS sg13g2_lgcp_1
xcg_col3       col_clk3  clk_sw  col_en3  VDDA_SW VSS sg13g2_lgcp_1
xcg_col4       col_clk4  clk_sw  col_en4  VDDA_SW VSS sg13g2_lgcp_1
xcg_col5       col_clk5  clk_sw  col_en5  VDDA_SW VSS sg13g2_lgcp_1
xcg_col6       col_clk6  clk_sw  col_en6  VDDA_SW VSS sg13g2_lgcp_1
xcg_col7       col_clk7  clk_sw  col_en7  VDDA_SW VSS sg13g2_lgcp_1

*------------------------------------------------------------------------------
* Cell clocks
*------------------------------------------------------------------------------
xclkc0         CLKC0   row_clk0  col_clk0  VDDA_SW VSS sg13g2_and2_1
xclkc1         CLKC1   row_clk0  col_clk1  VDDA_SW VSS sg13g2_and2_1
xclkc2         CLKC2   row_clk0  col_clk2  VDDA_SW VSS sg13g2_and2_1
xclkc3         CLKC3   row_clk0  col_clk3  VDDA_SW VSS sg13g2_and2_1
xclkc4         CLKC4   row_clk0  col_clk4  VDDA_SW VSS sg13g2_and2_1
xclkc5         CLKC5   row_clk0  col_clk5  VDDA_SW VSS sg13g2_and2_1
xclkc6         CLKC6   row_clk0  col_clk6  VDDA_SW VSS sg13g2_and2_1
xclkc7         CLKC7   row_clk0  col_clk7  VDDA_SW VSS sg13g2_and2_1
xclkc8         CLKC8   row_clk1  col_clk0  VDDA_SW VSS sg13g2_and2_1
xclkc9         CLKC9   row_clk1  col_clk1  VDDA_SW VSS sg13g2_and2_1
xclkc10        CLKC10  row_clk1  col_clk2  VDDA_SW VSS sg13g2_and2_1
xclkc11        CLKC11  row_clk1  col_clk3  VDDA_SW VSS sg13g2_and2_1
xclkc12        CLKC12  row_clk1  col_clk4  VDDA_SW VSS sg13g2_and2_1
xclkc13        CLKC13  row_clk1  col_clk5  VDDA_SW VSS sg13g2_and2_1
xclkc14        CLKC14  row_clk1  col_clk6  VDDA_SW VSS sg13g2_and2_1
xclkc15        CLKC15  row_clk1  col_clk7  VDDA_SW VSS sg13g2_and2_1
xclkc16        CLKC16  row_clk2  col_clk0  VDDA_SW VSS sg13g2_and2_1
xclkc17        CLKC17  row_clk2  col_clk1  VDDA_SW VSS sg13g2_and2_1
xclkc18        CLKC18  row_clk2  col_clk2  VDDA_SW VSS sg13g2_and2_1
xclkc19        CLKC19  row_clk2  col_clk3  VDDA_SW VSS sg13g2_and2_1
xclkc20        CLKC20  row_clk2  col_clk4  VDDA_SW VSS sg13g2_and2_1
xclkc21        CLKC21  row_clk2  col_clk5  VDDA_SW VSS sg13g2_and2_1
xclkc22        CLKC22  row_clk2  col_clk6  VDDA_SW VSS sg13g2_and2_1
xclkc23        CLKC23  row_clk2  col_clk7  VDDA_SW VSS sg13g2_and2_1
xclkc24        CLKC24  row_clk3  col_clk0  VDDA_SW VSS sg13g2_and2_1
xclkc25        CLKC25  row_clk3  col_clk1  VDDA_SW VSS sg13g2_and2_1
xclkc26        CLKC26  row_clk3  col_clk2  VDDA_SW VSS sg13g2_and2_1
xclkc27        CLKC27  row_clk3  col_clk3  VDDA_SW VSS sg13g2_and2_1
xclkc28        CLKC28  row_clk3  col_clk4  VDDA_SW VSS sg13g2_and2_1
xclkc29        CLKC29  row_clk3  col_clk5  VDDA_SW VSS sg13g2_and2_1
xclkc30        CLKC30  row_clk3  col_clk6  VDDA_SW VSS sg13g2_and2_1
xclkc31        CLKC31  row_clk3  col_clk7  VDDA_SW VSS sg13g2_and2_1
xclkc32        CLKC32  row_clk4  col_clk0  VDDA_SW VSS sg13g2_and2_1
xclkc33        CLKC33  row_clk4  col_clk1  VDDA_SW VSS sg13g2_and2_1
xclkc34        CLKC34  row_clk4  col_clk2  VDDA_SW VSS sg13g2_and2_1
xclkc35        CLKC35  row_clk4  col_clk3  VDDA_SW VSS sg13g2_and2_1
xclkc36        CLKC36  row_clk4  col_clk4  VDDA_SW VSS sg13g2_and2_1
xclkc37        CLKC37  row_clk4  col_clk5  VDDA_SW VSS sg13g2_and2_1
xclkc38        CLKC38  row_clk4  col_clk6  VDDA_SW VSS sg13g2_and2_1
xclkc39        CLKC39  row_clk4  col_clk7  VDDA_SW VSS sg13g2_and2_1
xclkc40        CLKC40  row_clk5  col_clk0  VDDA_SW VSS sg13g2_and2_1
xclkc41        CLKC41  row_clk5  col_clk1  VDDA_SW VSS sg13g2_and2_1
xclkc42        CLKC42  row_clk5  col_clk2  VDDA_SW VSS sg13g2_and2_1
xclkc43        CLKC43  row_clk5  col_clk3  VDDA_SW VSS sg13g2_and2_1
xclkc44        CLKC44  row_clk5  col_clk4  VDDA_SW VSS sg13g2_and2_1
xclkc45        CLKC45  row_clk5  col_clk5  VDDA_SW VSS sg13g2_and2_1
xclkc46        CLKC46  row_clk5  col_clk6  VDDA_SW VSS sg13g2_and2_1
xclkc47        CLKC47  row_clk5  col_clk7  VDDA_SW VSS sg13g2_and2_1
xclkc48        CLKC48  row_clk6  col_clk0  VDDA_SW VSS sg13g2_and2_1
xclkc49        CLKC49  row_clk6  col_clk1  VDDA_SW VSS sg13g2_and2_1
xclkc50        CLKC50  row_clk6  col_clk2  VDDA_SW VSS sg13g2_and2_1
xclkc51        CLKC51  row_clk6  col_clk3  VDDA_SW VSS sg13g2_and2_1
xclkc52        CLKC52  row_clk6  col_clk4  VDDA_SW VSS sg13g2_and2_1
xclkc53        CLKC53  row_clk6  col_clk5  VDDA_SW VSS sg13g2_and2_1
xclkc54        CLKC54  row_clk6  col_clk6  VDDA_SW VSS sg13g2_and2_1
xclkc55        CLKC55  row_clk6  col_clk7  VDDA_SW VSS sg13g2_and2_1
xclkc56        CLKC56  row_clk7  col_clk0  VDDA_SW VSS sg13g2_and2_1
xclkc57        CLKC57  row_clk7  col_clk1  VDDA_SW VSS sg13g2_and2_1
xclkc58        CLKC58  row_clk7  col_clk2  VDDA_SW VSS sg13g2_and2_1
xclkc59        CLKC59  row_clk7  col_clk3  VDDA_SW VSS sg13g2_and2_1
xclkc60        CLKC60  row_clk7  col_clk4  VDDA_SW VSS sg13g2_and2_1
xclkc61        CLKC61  row_clk7  col_clk5  VDDA_SW VSS sg13g2_and2_1
xclkc62        CLKC62  row_clk7  col_clk6  VDDA_SW VSS sg13g2_and2_1
xclkc63        CLKC63  row_clk7  col_clk7  VDDA_SW VSS sg13g2_and2_1

*------------------------------------------------------------------------------
* Bit select
*------------------------------------------------------------------------------
xmux_a0        sel_a0    Q0        Q1        Q2        Q3        addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a1        sel_a1    Q4        Q5        Q6        Q7        addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a2        sel_a2    Q8        Q9        Q10       Q11       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a3        sel_a3    Q12       Q13       Q14       Q15       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a4        sel_a4    Q16       Q17       Q18       Q19       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a5        sel_a5    Q20       Q21       Q22       Q23       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a6        sel_a6    Q24       Q25       Q26       Q27       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a7        sel_a7    Q28       Q29       Q30       Q31       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a8        sel_a8    Q32       Q33       Q34       Q35       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a9        sel_a9    Q36       Q37       Q38       Q39       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a10       sel_a10   Q40       Q41       Q42       Q43       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a11       sel_a11   Q44       Q45       Q46       Q47       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a12       sel_a12   Q48       Q49       Q50       Q51       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a13       sel_a13   Q52       Q53       Q54       Q55       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a14       sel_a14   Q56       Q57       Q58       Q59       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1
xmux_a15       sel_a15   Q60       Q61       Q62       Q63       addr_sw0  addr_sw1  VDDA_SW VSS sg13g2_mux4_1

xmux_b0        sel_b0    sel_a0    sel_a1    sel_a2    sel_a3    addr_sw2  addr_sw3  VDDA_SW VSS sg13g2_mux4_1
xmux_b1        sel_b1    sel_a4    sel_a5    sel_a6    sel_a7    addr_sw2  addr_sw3  VDDA_SW VSS sg13g2_mux4_1
xmux_b2        sel_b2    sel_a8    sel_a9    sel_a10   sel_a11   addr_sw2  addr_sw3  VDDA_SW VSS sg13g2_mux4_1
xmux_b3        sel_b3    sel_a12   sel_a13   sel_a14   sel_a15   addr_sw2  addr_sw3  VDDA_SW VSS sg13g2_mux4_1

xmux_c         bit_sw    sel_b0    sel_b1    sel_b2    sel_b3    addr_sw4  addr_sw5  VDDA_SW VSS sg13g2_mux4_1

*------------------------------------------------------------------------------
* Output onto VDD
*------------------------------------------------------------------------------
* The shifter is fed the inverted bit so that the last gate is a NOR with PD on its top PMOS.
* In power-down the collapsed VDDA_SW can leave the shifter output mid-rail, and that PMOS
* then blocks the crowbar path while the NOR holds BIT low.
xinv_bit       bitb_sw   bit_sw  VDDA_SW VSS sg13g2_inv_1
xshift_bit     bitb_sw   bitb    VDDA_SW VDD     VSS sk_levelshift
xgate_bit      BIT       PD      bitb    VDD     VSS sg13g2_nor2_1

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
* Estimated from fanout and a short route inside the gating block
cwire_clk_sw     clk_sw    VSS 20f
cwire_addr0      addr_sw0   VSS 15f
cwire_addr1      addr_sw1   VSS 15f
cwire_addr2      addr_sw2   VSS 15f
cwire_addr3      addr_sw3   VSS 15f
cwire_addr4      addr_sw4   VSS 15f
cwire_addr5      addr_sw5   VSS 15f
cwire_addrb0     addr_swb0  VSS 5f
cwire_addrb1     addr_swb1  VSS 5f
cwire_addrb2     addr_swb2  VSS 5f
cwire_addrb3     addr_swb3  VSS 5f
cwire_addrb4     addr_swb4  VSS 5f
cwire_addrb5     addr_swb5  VSS 5f
cwire_clk_sh     clk_sh    VSS 2f
cwire_addr_sh0   addr_sh0   VSS 2f
cwire_addr_sh1   addr_sh1   VSS 2f
cwire_addr_sh2   addr_sh2   VSS 2f
cwire_addr_sh3   addr_sh3   VSS 2f
cwire_addr_sh4   addr_sh4   VSS 2f
cwire_addr_sh5   addr_sh5   VSS 2f
cwire_row_en0    row_en0   VSS 3f
cwire_row_en1    row_en1   VSS 3f
cwire_row_en2    row_en2   VSS 3f
cwire_row_en3    row_en3   VSS 3f
cwire_row_en4    row_en4   VSS 3f
cwire_row_en5    row_en5   VSS 3f
cwire_row_en6    row_en6   VSS 3f
cwire_row_en7    row_en7   VSS 3f
cwire_col_en0    col_en0   VSS 3f
cwire_col_en1    col_en1   VSS 3f
cwire_col_en2    col_en2   VSS 3f
cwire_col_en3    col_en3   VSS 3f
cwire_col_en4    col_en4   VSS 3f
cwire_col_en5    col_en5   VSS 3f
cwire_col_en6    col_en6   VSS 3f
cwire_col_en7    col_en7   VSS 3f
cwire_row_clk0   row_clk0  VSS 10f
cwire_row_clk1   row_clk1  VSS 10f
cwire_row_clk2   row_clk2  VSS 10f
cwire_row_clk3   row_clk3  VSS 10f
cwire_row_clk4   row_clk4  VSS 10f
cwire_row_clk5   row_clk5  VSS 10f
cwire_row_clk6   row_clk6  VSS 10f
cwire_row_clk7   row_clk7  VSS 10f
cwire_col_clk0   col_clk0  VSS 10f
cwire_col_clk1   col_clk1  VSS 10f
cwire_col_clk2   col_clk2  VSS 10f
cwire_col_clk3   col_clk3  VSS 10f
cwire_col_clk4   col_clk4  VSS 10f
cwire_col_clk5   col_clk5  VSS 10f
cwire_col_clk6   col_clk6  VSS 10f
cwire_col_clk7   col_clk7  VSS 10f
cwire_sel_a0     sel_a0    VSS 3f
cwire_sel_a1     sel_a1    VSS 3f
cwire_sel_a2     sel_a2    VSS 3f
cwire_sel_a3     sel_a3    VSS 3f
cwire_sel_a4     sel_a4    VSS 3f
cwire_sel_a5     sel_a5    VSS 3f
cwire_sel_a6     sel_a6    VSS 3f
cwire_sel_a7     sel_a7    VSS 3f
cwire_sel_a8     sel_a8    VSS 3f
cwire_sel_a9     sel_a9    VSS 3f
cwire_sel_a10    sel_a10   VSS 3f
cwire_sel_a11    sel_a11   VSS 3f
cwire_sel_a12    sel_a12   VSS 3f
cwire_sel_a13    sel_a13   VSS 3f
cwire_sel_a14    sel_a14   VSS 3f
cwire_sel_a15    sel_a15   VSS 3f
cwire_sel_b0     sel_b0    VSS 5f
cwire_sel_b1     sel_b1    VSS 5f
cwire_sel_b2     sel_b2    VSS 5f
cwire_sel_b3     sel_b3    VSS 5f
cwire_bit_sw     bit_sw    VSS 3f
cwire_bitb_sw    bitb_sw   VSS 2f
cwire_bitb       bitb      VSS 2f

.ends sk_gating
