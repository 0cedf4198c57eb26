* ==========================================================================
* dut.inc  Macro and output loads of the macro benches
* ==========================================================================

* macro
xdut clk ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ tap0 tap1 tap2 rrdv_en vddh vddl 0 ninrow

* output loads
.include loads.inc
