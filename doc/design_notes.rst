Design notes
============

Each entry is a design failure met while building the macro, with its cause and
the fix that was made.

Controller
----------

wl_en lost its precharge input in synthesis
   wl_en = clk and en_q and pre_n reduces logically to clk and en_q, so yosys
   dropped pre_n and the order "WL only after precharge is off" held by gate
   delays alone. The precharge, wordline-enable, write-enable and latch-gate
   gates are now separate modules that synthesis keeps apart, and the netlist
   writer stops if their mapping changes.

Low-power special cells in the latches
   With no restriction, yosys built the input latches from the kit's
   lpflow isolation latches and buffers. The synthesis script excludes lpflow,
   clock, probe and zero-drive cells, so the latches map to dlxtp_1 and dlrtp_1.

Column decoder
--------------

Replica WWL fell before the real WWL
   At ss and 1.3 V the replica WWL fell 0.10 ns before the real line, because the
   real path has one more gate, the controller's AND that forms wwl_en. A weak
   NAND2 and inverter, loaded like wwl_en, now sit in the replica path, and the
   replica falls 0.18 to 0.45 ns after the real WWL at every corner run.
