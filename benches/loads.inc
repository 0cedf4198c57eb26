* ==========================================================================
* loads.inc  Data-out loads of the macro benches
* ==========================================================================
cdout0  dout0  0 15f
cdout1  dout1  0 15f
cdout2  dout2  0 15f
cdout3  dout3  0 15f
cdout4  dout4  0 15f
cdout5  dout5  0 15f
cdout6  dout6  0 15f
cdout7  dout7  0 15f
cdout8  dout8  0 15f
cdout9  dout9  0 15f
cdout10 dout10 0 15f
cdout11 dout11 0 15f
cdout12 dout12 0 15f
cdout13 dout13 0 15f
cdout14 dout14 0 15f
cdout15 dout15 0 15f
