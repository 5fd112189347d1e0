* BHARS column decoder
.subckt bhars_column_decoder col0 col1 wwl_en wl_en wwl0 wwl1 wwl2 wwl3
+ col_n0 col_n1 col_n2 col_n3 rwwl vdd vss

* address inverters
xpinv0 col0_n col0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 over the nfet for a balanced trip
xninv0 col0_n col0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two NAND2 inputs of 2.5 um
xpinv1 col1_n col1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as pinv0
xninv1 col1_n col1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as ninv0

* mux selects, static during the access
xpsel0a col_n0 col0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives 8 low-Vt mux gates of 0.84/0.35 um and 13 fF of wire, about 40 fF
xpsel0b col_n0 col1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as psel0a
xnsel0a col_n0 col0_n sel0_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, equal to the pfet pull-up
xnsel0b sel0_s col1_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as nsel0a
xpinvs0 sel0 col_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one WWL NAND2 input of 3.5 um
xninvs0 sel0 col_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
xpsel1a col_n1 col0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as psel0a
xpsel1b col_n1 col1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as psel0a
xnsel1a col_n1 col0 sel1_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as nsel0a
xnsel1b sel1_s col1_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as nsel0a
xpinvs1 sel1 col_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as pinvs0
xninvs1 sel1 col_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as ninvs0
xpsel2a col_n2 col0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as psel0a
xpsel2b col_n2 col1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as psel0a
xnsel2a col_n2 col0_n sel2_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as nsel0a
xnsel2b sel2_s col1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as nsel0a
xpinvs2 sel2 col_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as pinvs0
xninvs2 sel2 col_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as ninvs0
xpsel3a col_n3 col0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as psel0a
xpsel3b col_n3 col1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as psel0a
xnsel3a col_n3 col0 sel3_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as nsel0a
xnsel3b sel3_s col1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as nsel0a
xpinvs3 sel3 col_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as pinvs0
xninvs3 sel3 col_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as ninvs0

* write word line drivers
xwwl0 sel0 wwl_en wwl0 vdd vss bhars_wwl_driver
xwwl1 sel1 wwl_en wwl1 vdd vss bhars_wwl_driver
xwwl2 sel2 wwl_en wwl2 vdd vss bhars_wwl_driver
xwwl3 sel3 wwl_en wwl3 vdd vss bhars_wwl_driver

* replica write word line
* wl_en first passes a weak NAND2 and inverter loaded like wwl_en. The stage is
* slower than the controller's and2 that makes wwl_en, so rwwl falls after
* every real WWL.
xpma rwwl_en_n wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W and long L, slower than the and2_2 that drives wwl_en at ss 1.3 V
xpmb rwwl_en_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pma, off
xnmb rwwl_en_n wl_en rwwl_en_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnma rwwl_en_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpmo rwwl_en rwwl_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnmo rwwl_en rwwl_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pma, its fall sets when the replica falls
xpml vdd rwwl_en vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three WWL NAND2 pfet inputs that wwl_en also drives
xnml vss rwwl_en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three WWL NAND2 nfet inputs that wwl_en also drives

* replica driver, select tied high
xrwwl vdd rwwl_en rwwl vdd vss bhars_wwl_driver

* replica write word line load
* 128 write-access gates of 0.64 um and 8 write-driver gates of 1.0 um make
* 90 um of gate at L = 0.15 um. The load carries 10% more, 99 um in eight
* gates. The line itself is drawn, 84 um of met3 and 62 um of met2 as a real
* WWL runs across the periphery row and down a column, so its wire comes from
* the extracted layout.
xlrwwl0 vss rwwl vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ 1.1 x 16 write-access gates and one write-driver gate
xlrwwl1 vss rwwl vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ as lrwwl0
xlrwwl2 vss rwwl vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ as lrwwl0
xlrwwl3 vss rwwl vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ as lrwwl0
xlrwwl4 vss rwwl vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ as lrwwl0
xlrwwl5 vss rwwl vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ as lrwwl0
xlrwwl6 vss rwwl vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ as lrwwl0
xlrwwl7 vss rwwl vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ as lrwwl0

.ends bhars_column_decoder

* WWL driver, NAND2 and inverter
.subckt bhars_wwl_driver sel wwl_en wwl vdd vss
xpa wwl_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ releases the 11 um driver input for a WWL fall in 0.1 ns at ss 1.62 V
xpb wwl_n wwl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb wwl_n wwl_en s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series act as 1 um, wwl_en next to the output because it arrives last
xna s1 sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd wwl wwl_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ WWL of 128 write-access gates, 8 write-driver gates and 50 fF, about 160 fF, rises in 0.15 ns at ss 1.62 V (gmid.csv pfet ss 109 uA/um)
xnd wwl wwl_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ WWL falls before the replica, which is 10% heavier (gmid.csv nfet ss 327 uA/um)
.ends bhars_wwl_driver
