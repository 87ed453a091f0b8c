sanctum-key power-down current
*------------------------------------------------------------------------------
* pd.sp -- power-down current of both supply pins
*------------------------------------------------------------------------------

.include spice/sk_column.spice
.include spice/sk_gating.spice
.include spice/sanctum_key.spice

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vvdda   vdda    0  {vdd}
vvdd    vdd     0  {vdd_logic}
vbench  vbench  0  {vdd_logic}

*------------------------------------------------------------------------------
* Controller pins through bench buffers
*------------------------------------------------------------------------------
* PD is asserted from the operating point on and would fall only after the run,
* so the switched rail never comes up.
vpd_src    pd_src    0  pulse({vdd_logic} 0 30u 2n 2n 1 2)
vclk_src   clk_src   0  pulse(0 {vdd_logic} 1u 2n 2n 498n 1u)
vaddr_src  addr_src  0  0

xbuf_pd     pd     pd_src    vbench 0 sg13g2_buf_1
xbuf_clk    clk    clk_src   vbench 0 sg13g2_buf_1
xbuf_addr0  addr0  addr_src  vbench 0 sg13g2_buf_1
xbuf_addr1  addr1  addr_src  vbench 0 sg13g2_buf_1
xbuf_addr2  addr2  addr_src  vbench 0 sg13g2_buf_1
xbuf_addr3  addr3  addr_src  vbench 0 sg13g2_buf_1
xbuf_addr4  addr4  addr_src  vbench 0 sg13g2_buf_1
xbuf_addr5  addr5  addr_src  vbench 0 sg13g2_buf_1

*------------------------------------------------------------------------------
* Macro and its load
*------------------------------------------------------------------------------
xdut  vdda vdd 0 clk pd addr0 addr1 addr2 addr3 addr4 addr5 bit sanctum_key
xbuf_bit  bit_load  bit  vbench 0 sg13g2_buf_1

*------------------------------------------------------------------------------
* Transient and measures
*------------------------------------------------------------------------------
* The rail is already down at the operating point. The first clock period
* settles the latches and the second is averaged; every period of an 8 us run
* gave the same means to five digits. Steps may grow to 1 us between the clock
* edges, while reltol stays at 1e-4 because it sets the steps through each edge
* and so the charge that VDD delivers there (1e-3 raised vdd_na by 43 %).
* No .control block: batch mode runs the transient once and prints each
* measure as name = value.
.options method=gear reltol=1e-4 klu
.save i(vvdda) i(vvdd) v(xdut.vdda_sw) v(bit)
.tran 50n 3u 0 1u

.meas tran vdda_avg    avg i(vvdda)          from=2u to=3u
.meas tran vdd_avg     avg i(vvdd)           from=2u to=3u
.meas tran vdda_sw     find v(xdut.vdda_sw)  at=2.9u
.meas tran bit_max     max v(bit)            from=2u to=3u
.meas tran vdda_na     param='-vdda_avg*1e9'
.meas tran vdd_na      param='-vdd_avg*1e9'
.meas tran vdda_sw_mv  param='vdda_sw*1e3'

.end
