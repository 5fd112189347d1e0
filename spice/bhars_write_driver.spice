* BHARS write driver
.subckt bhars_write_driver bl blb wwl din din_n vss
* BL side, writes 0: stack of 2 overpowers the cell pull-up behind two access devices
xwbl bl wwl nbl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xdbl nbl din_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
* BLB side, writes 1
xwblb blb wwl nblb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xdblb nblb din vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
.ends
