# BHARS

BHARS is a 256-bit SRAM macro on SKY130 for the weight buffers beside the MAC
arrays of a CNN accelerator. It stores 64 words of 4 bits in a 16 by 16 array of
12T cells, interleaved four ways, so that the cells of one word lie four columns
apart. A speed pin selects full speed at 1.8 V (1.62 to 1.98 V, 50 MHz) or a
low-voltage mode at 1.4 V (1.3 to 1.5 V, 25 MHz).

The 12T cell writes only where WL and WWL are both high. WWL runs down the
columns, so the other words of the selected row are read but never written, and
the read port discharges the bitline through a stack that the storage nodes do
not see. Every block is a hand-written SPICE subcircuit on the kit's
`nfet_01v8` and `pfet_01v8`, with the mux leg on `pfet_01v8_lvt`, and the
controller is SystemVerilog that the kit's stock OpenROAD flow places and
routes in `sky130_fd_sc_hd` cells; the testbenches simulate its routed netlist
in the cells' transistors, and the macro places its GDS.

## Block diagram

```
 clk rst_n en we speed addr[5:0] din[3:0]
   |
 bhars_ctrl (SystemVerilog -> stock flow -> routed sky130_fd_sc_hd)
   |  row[3:0] col[1:0] wl_en wwl_en pre_n rd speed_q din_q din_qn
   v                                      ^ rwl, rwwl (replica far ends)
 bhars_row_decoder --WL[15:0]--> +------------------------------------+
   (2+2 predecode, NAND3, INV,   | 4 bit groups, each:                |
    replica WL in every access)  |  bhars_core  (column 4b+0 + sense) |
 bhars_column_decoder -WWL[3:0]->|  bhars_column x3 (4b+1 .. 4b+3)    |
   col_n[3:0], replica WWL ----->|  16 cells, precharge, write driver,|
 bhars_delay --SAE-------------->|  4:1 PMOS mux leg, latch SA        |
   (rwl and rd to SAE)           +------------------> dout[3:0]
```

Bit b of word c lies in physical column 4b+c. Precharge (pre_n low) starts only
when clk is low and both replica lines are low at their far ends, and the input
latches open only then.

## Drawn core

`scripts/layout.py` runs the drawing scripts under `layout/`, which draw the
12T cell and the core column of each bit group
with gdstk: sixteen cells, mirrored in pairs so that neighbours share contacts
and wells, then precharge, write driver and mux leg (its low-threshold pfets
under LVTN) at the column's pitch, and
the sense amplifier with its input pair and latch pairs in common-centroid
quads and dummies at the ends. The core is 18.74 by 102.70 um, inside the
bit group's pitch of four columns (20.96 um). The GDS goes to `build/gds/`. The cell is
5.24 by 3.87 um at its pitch (20.28 um2); `signoff run
signoff/bhars_core.toml` checks the cell and core with KLayout's and Magic's
rules and netgen, and gives the cell's bounding box as 23.37 um2. Its KLayout
rules hold LVTN's width and spacing but not its distance to the gates it does
not mark (lvtn.3a) or to a pfet's source or drain (lvtn.3b), nor its cover of
the gates it marks (lvtn.4b), and Magic reads LVTN only where it marks a
transistor. The kit's other KLayout deck, `sky130A.lydrc`, holds those rules
in its front-end group, which it ships switched off. `make kit-drc`
(`scripts/kit_drc.py`, run by CI) copies that deck with the group on, runs it
over each drawn block alone (cell, column, core, array, both decoders and the
delay) and over the whole macro, and fails on any error;
`tests/test_kit_drc.py` draws the column with the planted fault
`column_lvtn_spans_equaliser.patch` and asks that it find it. The other
three columns of a bit group are `bhars_column`, drawn by the same functions
without the sense amplifier (5.24 by 71.57 um); their mux legs end on met2 at
the core's sense tracks. Every bench of the macro simulates the core and the
three columns of each bit group extracted by Magic (capacitance only).

`bhars_array` places the four cores and twelve columns at the column pitch, so
the array is 83.84 um wide and reaches from y = -43.36 to 62.17 um (about
35 um2 a bit). WL, pre_n and the supply rails run across the abutted cells. The
four column selects and the four WWL run on met3 across the periphery row, and
each bit's din and din_n on met4, stepping down two tracks at each bit group
that they pass, with via stacks down to every column. sae, vdd and vss of the
four sense amplifiers are strapped on met3 below them. You connect the
decoders and controller to these pins:

| pins | layer | x (um) | y (um) |
|---|---|---|---|
| wl0 to wl15 | met1 | 0.1 | centre of each row's WL rail |
| wwl0 to wwl3 | met3 | -2.75 | -0.45, -1.1, -1.75, -2.4 |
| col_n0 to col_n3 | met3 | -2.75 | -7.3, -6.65, -6.0, -5.35 |
| din_q0 to din_q3 | met4 | -4.45 (line end) | -4.6, -3.36, -2.12, -0.88 |
| din_qn0 to din_qn3 | met4 | -4.45 (line end) | -3.98, -2.74, -1.5, -0.26 |
| pre_n | met2 | -2.75 | -4.805 |
| sae, vdd, vss | met3 | -2.75 | -41.0, -41.8, -42.7 |
| dout0 to dout3 | met2 | 16.27, 37.23, 58.19, 79.15 | -43.2 |

The din lines end on met4 without a met3 pad, because pads 0.62 um apart
leave no room for a met3 lead to pass between them.

`spice/bhars_macro.spice` holds only the instances that join the leaves and
the controller, since it is the netlist that LVS of the whole macro matches.
The benches simulate `spice/bhars_macro_wired.spice` instead, which `make
wires` writes from it with one capacitor to vss on each net that runs between
the leaves (the array's buses, straps and risers, and the straps from the
decoders, delay chain and controller). Each is the net's drawn length on each
layer times the capacitance of a minimum-width line of that layer over the
substrate, from Magic's nominal extraction in the kit's `sky130A.tech`
(0.085, 0.078, 0.086 and 0.076 fF/um on met1 to met4). The lengths come from
`build/gds/bhars_macro_wires.json`. Until the macro's own layout writes that
file, `scripts/macro_wires.py --estimate` writes it from the wires that
`layout/array.py` records as it draws, and from straps between the pins of an
assumed floorplan: the column decoder and the delay chain stacked below the
row decoder, facing the array's pins, with the controller to their left. The
model's benches take the same loads from the wired netlist.

![Drawn core: sixteen cells, periphery and sense amplifier](doc/bhars_core.png)

## Whole macro

`layout/macro.py` places the array, the row decoder, the column decoder, the
sense enable delay and the routed controller (the stock flow's GDS with the
kit's own standard cells), and joins them by straight straps. The controller's
outputs run on met3 to one met2 track each in a channel beside it, and from the
tracks on met3 (or met4 for din) to the blocks. The column decoder sits under the
row decoder and reaches the array's WWL and column-select buses through eight
more tracks. The controller's met5 stripes run on across the macro, with via
stacks to the decoders' and the delay's met3 trunks, met4 straps down to the
sense amplifiers' supply straps, and met4 straps over every column's met2 supply
lines. The macro is 159.44 by 112.0 um (17,857 um2, 69.8 um2 a bit), with its
lower-left corner at the origin:

| block | origin (um) |
|---|---|
| bhars_array, bhars_row_decoder | (75.6, 45.8) |
| bhars_column_decoder | (48.5, 6.8) |
| bhars_delay | (44.1, 78.8) |
| bhars_ctrl | (0, 9.8) |

Every port is on the left edge. The inputs are the controller's own met3 pins,
dout0 to dout3 run under the array on met4, and vdd and vss are met5 stripes:

| port | layer | y (um) |
|---|---|---|
| din3, din1, din2, din0 | met3 | 49.58, 50.94, 52.30, 53.66 |
| addr0, addr2, addr4, addr1, addr5 | met3 | 55.02, 56.38, 57.74, 59.10, 60.46 |
| speed, addr3 | met3 | 61.82, 63.18 |
| clk, rst_n, en, we | met3 | 68.62, 69.98, 71.34, 72.70 |
| dout0 to dout3 | met4 | 2.15, 1.53, 0.91, 0.29 |
| vdd, vss | met5 (1.6 um) | 39.72, 26.12 |

`signoff run signoff/bhars_macro.toml` checks the whole macro flat (DRC, LVS,
extraction, LEF) and runs the seven-address walk on its extraction.
`scripts/layout.py` also writes `build/gds/bhars_macro_wires.json`, the wire of
each net on met2, met3 and met4 between the leaves. `make lef` writes
`lef/bhars_macro.lef` from the GDS, and `make macro-picture` draws
`doc/bhars_macro.png`.

![Whole macro: controller, channel, decoders, delay and array](doc/bhars_macro.png)

## Model

`bhars/model.py` predicts the read access as the sum of its terms: clk to
wl_en, wl_en to the far end of the replica WL, the sense enable chain from
there to SAE, the amplifier's regeneration and the SR latch and output buffer
into 10 fF. The split at SAE is the charge the cell draws in the window from
the far-end WL to SAE over the sensed node's capacitance, with the read current
falling as the bitline falls, and both of the last two terms follow the log of
the split. The bench `model` (`bhars/model_bench.py`, decks in
`benches/model/`) simulates each term on its own block at the corner, with the
drawn core extracted and the array's loads on every line, then the access of
the whole macro, in both modes, and prints the model's error and the weakest
cell's split at SAE (mean read current less 3 sigma). The bench `model_fail`
(`bhars/fail_bench.py`, `bhars/failure.py`) gives the probability that a read
resolves the wrong way. It shifts the thresholds of the eight devices that
decide a read (the selected cell's read access and read driver, the
amplifier's input pair and both latch pairs) by DC sources in series with
their gates, in units of each device's sigma from the kit's mismatch formula,
on the extracted core with the kit's own mismatch switched off. It searches
for the most probable failure point of a read of 0 and of a read of 1, gives
P = Q(beta) there, and checks it by importance sampling around the weaker
point.

## Controller logic and flow

`rtl/tb/bhars_ctrl_tb.sv` checks the controller against a model of its
sequencing in Icarus, on the RTL and on the gate netlist, over 20,000 random
cycles for each of three seeds (reads, writes, idle cycles, speed changes and
resets), with the replica WL and WWL returns delayed by a seeded 0.2 to 4 ns.
At every event it checks the four orders of the array, the input latches'
windows and the read flag. `rtl/tb/bhars_ctrl_reset_tb.sv` counts unknown
outputs after reset from every power-up state of the 13 latch bits.
`make logic` runs both, on the RTL and on the netlist that yosys maps.
`scripts/flow.sh` (`make flow`) takes the controller through the kit's stock
OpenROAD flow on sky130hd to a routed design, 36 by 100 um with the macro's
inputs on its left edge and the periphery's nets on its right, at the slow and
fast corners with a 5 % derate, and times it with OpenSTA at full speed and on
the 1.28 V library at 40 ns. The flow swaps the port buffers of pre_n and wl_en
for `buf_8` after placement (`flow/enables.tcl`), so that their edges meet the
SDC's 1.5 ns in the low-voltage mode too. `make ctrl` runs the flow and writes
`build/bhars_ctrl.spice` from its routed netlist (`6_final.v`) through the
kit's cell SPICE; every bench simulates that netlist.

## Results

Every figure below comes from one run: `signoff run signoff/bhars.toml` in a
whole `.ci/run` on a clean clone of revision 9009981 (2026-12-26), in which
every leaf is drawn and simulated extracted by Magic (capacitance only): the
cell, the core and the three columns of each bit group, the row decoder, the
column decoder and the delay chain, joined by the wired macro netlist and
driven by the routed controller. The controller's cells are simulated from
the kit's netlists, which carry no junction or wire capacitance, so its clock
path and hold buffers are fast and light, and the flat-extracted drawn macro
is slower and draws more. "Extracted cell" means a bench of one cell or column
with the drawn cell extracted. The worst value over the run's corners,
temperatures and samples is given. Before the periphery was drawn (CI run of
revision c694c21) the access was 3.19 ns and 7.21 ns at ss. The drawn delay
chain is about a third slower than its schematic, which lengthens the access
and widens the split. Every row was met in this run. The configuration ended
SIGNOFF OPEN only because one planted fault is a listed miss (see Planted
faults).

| Row | Limit | Result | Netlist | Bench and corners |
|---|---|---|---|---|
| function_tt: pattern errors, full speed | 0 | 0 | extracted | pattern, tt |
| function: pattern errors, full speed | 0 | 0 at tt, ss, ff, sf, fs | extracted | pattern, each corner |
| half_select_flips, half_select_rise | 0, 25 % | 0, 0.51 % (ff) | extracted | pattern, each corner |
| weakest-cell split at SAE (own check) | 200 mV | 386.5 mV (ss) | extracted | pattern, each corner |
| function_low: pattern errors, low-voltage mode | 0 | 0 at tt, ss, ff, sf, fs | extracted | pattern_low, each corner |
| half_select_flips_low, half_select_rise_low | 0, 25 % | 0, 0.41 % (ff) | extracted | pattern_low, each corner |
| weakest-cell split at SAE, low-voltage mode (own check) | 200 mV | 307.7 mV (ss) | extracted | pattern_low, each corner |
| access_1v62, ss, 0 and 85 C | 5 ns | 3.68 ns (85 C), the drawn macro slower | extracted | access, ss |
| access_1v3, ss, 1.3 V, 0 and 85 C | 15 ns (stretch 10) | 8.47 ns (0 C), the drawn macro slower and missing the stretch at 0 C | extracted | access_low, ss |
| standby_leakage, ff, 85 C, 1.98 V | 2 uA | 0.019 uA | extracted cell | leakage, ff |
| power, tt, 50 MHz | 500 uW | 319 uW, the drawn macro more | extracted | power, tt |
| model_agreement: model against the macro's access, full speed | 15 % | 5.4 % (ff, 0 C) | extracted | model, every corner, 0 and 85 C |
| model_agreement_low: the same, low-voltage mode | 15 % | 3.8 % (ff, 0 C) | extracted | model, every corner, 0 and 85 C |
| model_split, model_split_low: model's weakest-cell split at SAE (own rows) | 200 mV | 397.4 mV (sf, 0 C), 302.8 mV (sf, 0 C) | extracted | model, every corner, 0 and 85 C |
| model_split_agreement, model_split_agreement_low: model's split against the macro's at SAE (own rows) | 15 % | 11.0 %, 13.4 % (ss, 0 C) | extracted | model, every corner, 0 and 85 C |
| split_fs_hot: the same alone, full speed (own row) | 200 mV | 514.8 mV | extracted | split, fs, 85 C |
| read_fail (stretch): read-failure probability per bit per read, 1.3 V | 1e-9 | 5.3e-21 (0 C), 1.3e-24 (85 C) | extracted | model_fail, ss, 0 and 85 C, 3 samples |
| rsnm, 1.3 V, mean - 3 sigma of 30 | 120 mV | 293.8 mV (sf, 0 C) | extracted cell | rsnm, every corner, 0 and 85 C |
| write_margin, ss, 1.3 V, 0 C, mean - 3 sigma of 30 | 150 mV | 299.7 mV | extracted cell | wm, ss |
| cell_area (reported) | none | 23.37 um2 (bounding box) | drawn cell | LVS of bhars_cell |
| walk_tt: seven-address walk errors | 0 | 0 | extracted | walk, tt |
| read_fail_fs (stretch, own row): the same at fs | 1e-9 | 1.1e-17 | extracted | model_fail, fs, 0 C |
| rsnm_openram_dp (reported): kit's OpenRAM dual-port cell, same bench | none | 80.4 mV (lowest of 20 conditions) | schematic | rsnm_dp, every corner, 0 and 85 C |
| logic_bench, logic_reset: failures, unknown outputs | 0, 0 | 0, 0 | RTL and gate netlist | logic, Icarus |
| flow_route, flow_setup, flow_hold, flow_derate | 0, 0 ns, 0 ns, 5 % | 0, 1.596 ns, 0.197 ns, 5 % | routed controller | flow, slow and fast |
| flow_low_slew: transitions over the SDC's limit at 1.28 V (own row) | 0 | 0 (0.44 ns of slack) | routed controller | flow, ss, 1.28 V, 40 ns |

The weakest split at ss and 1.3 V was 190.8 mV on the extracted core with a
standard PMOS mux leg, which stops passing the falling bitline near 0.8 V
there; the leg is now a low-threshold PMOS pair (design notes, weakest split
short at ss, 1.3 V). On the schematic, before the
core was drawn, the access rows gave 2.51 ns and 6.18 ns at ss. Drawing the
core added its wiring to the sense amplifier (design notes, access slower on
the extracted core). The access benches integrate by Gear with the step bound
to 100 ps across each timed read, within 5.3 ps of a reference with a 10 ps
step at ss, 0 C (design notes, access set by the integration method). `doc/crossings.rst` gives each block's shortest bench at
the crossings of the specification's ranges.

## Use

Write and read the macro at typical, seven addresses with each address bit
walked alone, at full speed:

    make walk

It draws the core, simulates the whole macro with the drawn core extracted,
and prints each access: its cycle, whether it writes or reads, its address, the
word written and the word read. It takes about three minutes on one thread.
The whole checkerboard pattern has its own target, `make pattern` (tt,
full speed, about half an hour), and `make pattern CORNER=ss` runs another
corner.

Run the tests:

    make test

It installs the Python packages in `requirements.txt` first. `make signoff`
runs `signoff run` on every configuration in `signoff/`, `make picture`
remakes `doc/bhars_core.png` from the drawn core, `make spread` remeasures
the cell's read-current spread (`benches/read_spread.inc`), and
`make crossings` runs each block's shortest bench at the crossings of the
specification's ranges (`doc/crossings.rst`). `make logic` runs the
controller's benches in Icarus (about a minute) and `make flow` its run
through the stock OpenROAD flow (about a minute). Outside CI, `make
setup-hold` bisects the inputs' setup and hold times and measures their
capacitance (`doc/setup_hold.csv`, `doc/pin_capacitance.csv`), and `make
plots RUN=build/signoff/bhars` draws the datasheet's plots from a signoff
run. The datasheet is `doc/datasheet.rst`.

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy
of the project, and a short run of one row must fail on it; the last, on a
rule that `signoff run` does not hold, is applied by the project's tests.

| Fault | Patch | Caught by |
|---|---|---|
| The column decoder ignores the column bits, so a write reaches all four words of the row | `column_decoder_ignores_column.patch` | walk_tt, the seven-address walk at tt |
| The sense enable chain's MOS loads are drawn at 0.15 um instead of 1.5 um, so SAE fires early | `delay_chain_loads_minimum_length.patch` | aimed at split_fs_hot, the model's split at SAE at fs, 85 C, which it no longer breaks (443.4 mV against 514.8 mV clean and the row's 200 mV), so it stands in `signoff/pending` as a listed miss |
| The controller releases precharge while the replica WL is still high | `controller_precharge_before_wl_falls.patch` | logic_bench, the controller's self-checking bench |
| BL and BLB crossed at the drawn core's mux leg | `core_layout_crossed_bitlines.patch` | LVS of `signoff/bhars_core.toml` |
| Row 5's WL strap reaches row 6's WL rail as well, across the vss rail between them | `row_decoder_strap_on_neighbour.patch` | LVS of `signoff/bhars_macro.toml` |
| One LVTN spans both mux legs of the column and comes 0.11 um from the equaliser's standard-threshold pfet | `column_lvtn_spans_equaliser.patch` | `make kit-drc`'s deck, applied by `tests/test_kit_drc.py` to a copy of the layout scripts (lvtn.3a and lvtn.3b in bhars_column) |

## Rows that do not apply

The macro has no amplifier loop and no bias circuit, so loop stability,
start-up and PSRR are not measured. The sense amplifier is a clocked latch with
no feedback through a bias, and every block runs from vdd and vss alone.

Power-up has no row either. The cells come up in any state, and the pattern
writes every address before it reads one. The sense amplifier's SR latch also
powers up in either state, so dout is undefined until the first read ends. The
benches set every cell to the inverse of the first data written there
(`benches/stimulus/array_state.inc`), so that each first write must flip its
cells, and judge no read before the first write of its address.

## Requirements

The build needs ngspice 45, yosys with `read_slang`, Python 3 with the
packages of `requirements.txt` (NumPy, pytest and gdstk, which `make
requirements` installs), KLayout's Python module under `$PYTHON_EXE` for the
picture, the `klayout` command and `patch` for `make kit-drc` and its test,
the SKY130 kit under `$PDK_ROOT` (sky130A), and `signoff`, the
project's sign-off command, which runs Magic, netgen and KLayout for the drawn
core. Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failed item stands in `signoff/pending`, with
its reason.

## Documents

- `doc/design_review.rst`: review findings and the test or run that covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: each block's shortest bench at the crossings of the
  specification's ranges.
