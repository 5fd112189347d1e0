* BHARS column mux leg
.subckt bhars_mux bl blb sbl sblb col_n vdd
* pass pair: low-Vt PMOS. A standard pfet stops passing the falling bitline about
* 0.8 V above ground at ss, 0 C, 1.3 V, which capped the split at SAE near 0.5 V;
* the low-Vt pfet follows it to about 0.58 V there (read bench at ss: 510 to 745 mV).
* L 0.35 is the low-Vt minimum; W 0.84 as the standard leg had.
xpbl bl col_n sbl vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xpblb blb col_n sblb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
.ends
