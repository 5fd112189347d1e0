* BHARS bitline precharge
.subckt bhars_precharge bl blb pre_n vdd
* pull-ups: the sensed node, 36 to 44 fF with the mux leg on, from 0 V to within
* 20 mV of vdd in 2.7 ns at ss, 1.3 V, 0 C (44 fF), inside the clock's low phase
xpbl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpblb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* equaliser: half a pull-up, only evens out what the pull-ups leave
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
