* BHARS half cell
.subckt bhars_half bl wl wwl q qb vdd vss

* latch
xpu q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak for write, ioff.csv pfet ff L=0.5 1.7e-5 nA/um against 52 nA/um at 0.15
xpd q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ioff.csv nfet ff L=0.15 0.047 nA/um, so minimum L leaks little

* write path
xwa x wwl q vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ gmid.csv nfet ss L=0.15 VGS=1.3 181 uA/um, 1.5x the minimum for write margin at ss 0 C
xfb x qb q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no VDS in hold, minimum size

* read port
xra bl wl x vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ in the write path too, same as the write access
xrs x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gmid.csv nfet ss L=0.15 VGS=1.3 181 uA/um, stack with the read access well over 8 uA

.ends bhars_half
