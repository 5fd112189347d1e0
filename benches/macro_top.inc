* BHARS macro with its supply and output loads
vsupply vdd 0 {vsup}
xmacro clk rst_n en we speed addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 vdd 0 bhars_macro

* output loads, 10 fF each as one sky130_fd_sc_hd input with its wire
cload0 dout0 0 10f
cload1 dout1 0 10f
cload2 dout2 0 10f
cload3 dout3 0 10f
