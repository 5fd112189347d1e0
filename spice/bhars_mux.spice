* BHARS column mux leg
.subckt bhars_mux bl blb sbl sblb col_n vdd
* pass pair: PMOS passes the split near vdd; 0.84 um keeps its drop under 5 mV at 16 uA
xpbl bl col_n sbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpblb blb col_n sblb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
