* address_collision.spice -- a decoder whose buffered nets shadow its ports
.subckt decode ADDR0 ADDR1 BIT EN VDD VSS
xbuf0 addr0 ADDR0 VDD VSS sg13g2_buf_1
xbuf1 addr_sw1 ADDR1 VDD VSS sg13g2_buf_1
xand  en_int addr0 addr_sw1 VDD VSS sg13g2_and2_1
xout  Bit en_int VDD VSS sg13g2_buf_1
xdrv  BIT Bit VDD VSS sg13g2_buf_1
cw0   addr0 VSS 2f
.ends decode
