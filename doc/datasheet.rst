BHARS datasheet
===============

BHARS is a 256-bit static RAM macro for SKY130 that holds 64 words of 4 bits.
It is built for the weight buffers beside the MAC arrays of a CNN accelerator,
where a word is written once and read many times. Each bit is a 12T cell whose
read port discharges the bitline through a stack that the storage nodes do not
see, so a read cannot disturb the data, and a cell is written only where its
word line (WL) and its column's write word line (WWL) are both high. The four
bits of a word lie four columns apart, so the three other words of the
selected row are read but never written.

You run the macro from one supply, either at full speed (1.62 to 1.98 V, 50 MHz)
or in the low-voltage mode (1.3 to 1.5 V, 25 MHz), chosen by the speed pin.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Clock. The high phase is the access, the low phase precharges the bitlines.
   * - rst_n
     - in
     - Clears the controller, active low. The array keeps its data.
   * - en
     - in
     - An access takes place in this cycle.
   * - we
     - in
     - 1 writes, 0 reads.
   * - speed
     - in
     - 1 selects full speed, 0 the low-voltage mode. Change it only while the
       macro is idle.
   * - addr[5:0]
     - in
     - Word address. addr[5:2] selects the row and addr[1:0] the word in the row.
   * - din[3:0]
     - in
     - Write data.
   * - dout[3:0]
     - out
     - Read data, held from the end of a read until the next read ends.
   * - vdd, vss
     - supply
     - One supply for the array, periphery and controller.

Operation
---------

The inputs are taken by latches that close at the rising edge of clk. They
open again only when precharge starts in the low phase, after WL and WWL have
fallen at the far end of the array, so you may change the inputs at any time
in the low phase once the hold time has passed.

A read
   At the rising edge the latches close, precharge ends and the decoded WL
   rises. A replica word line rises with it, and at its far end it starts the
   sense enable chain, whose delay sets the bitline split at SAE. The sense
   amplifier resolves when SAE rises, its SR latch takes the result and dout
   moves. When clk falls, WL falls, and precharge starts once the replica line
   is low at the far end. dout then holds until the next read.

A write
   At the rising edge WL of the row and WWL of the addressed word's columns
   rise together, and each write driver pulls one bitline of its column low.
   dout does not move in a write.

::

               ______________                ______________
   clk   _____|              |______________|              |_____
         _____ ______________________________ ______________________
   addr  _____X___read A_____________________X___write B____________
                ___________                    ___________
   WL    ______|           |__________________|           |________
                                                ___________
   WWL   ______________________________________|           |________
                        __
   SAE   ______________|  |_________________________________________
         _________________ __________________________________________
   dout  _________________X___data at A______________________________

         ^ setup and hold of addr, din, we and en to the rising edge of clk

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Mode
     - speed
     - Supply
     - Clock
     - Notes
   * - Full speed
     - 1
     - 1.62 to 1.98 V
     - up to 50 MHz
     - Speed 1 below 1.62 V is not supported.
   * - Low-voltage
     - 0
     - 1.3 to 1.5 V
     - up to 25 MHz
     - The sense enable chain runs with its speed legs off, so the bitline has
       more time to split at the lower read current.

To change mode, hold en low for a whole cycle and keep it low until the change
is complete. Going to full speed, raise the supply into 1.62 to 1.98 V first
and then set speed to 1. Going to the low-voltage mode, set speed to 0 first
and then lower the supply. The latches take speed at the next rising edge of
clk, so give that edge before the supply moves down. In this order the macro
never runs at speed 1 below 1.62 V, where its sense timing is not specified.

Timing
------

Setup and hold
~~~~~~~~~~~~~~

Setup and hold are measured at the pins, from the 50 % point of clk rising to
the 50 % point of the input, on the routed controller (its hold buffers, port
buffers and clock tree) in transistors, with the decoders and the array's
estimated loads (``benches/setup_hold.sp``). An access passes when the
intended value is taken: the right WL and WWL reach 90 % of the supply at the
far end, no other line passes 10 %, write data holds while WWL is high, and the
read flag is right. Each figure is bisected to 10 ps by ``make setup-hold``,
which covers every corner at 0 and 85 C in both modes at the corner's supply
(400 figures). Its runs were stopped and taken up again, and
``doc/setup_hold.csv`` holds the 263 figures they closed: every figure at ss,
ff and fs, all of sf, 0 C at full speed and 3 of the 20 of sf, 85 C at full
speed. The rest of sf and all of tt were not bisected. The ss and ff figures,
except 13 of ff, 85 C, 1.5 V, were bisected on revision 8c31eab, where the
decoders and the delay chain were still schematics (1,329 runs in 102 minutes).
The other 116 were bisected on revision 9009981, with every drawn leaf
extracted, in 1,145 runs over 75 minutes at five and six jobs. The bisections
in progress at each stop were dropped. Two ss, 0 C, 1.3 V figures bisected
again on revision 9009981 gave 1.848 ns of setup for addr0 rising (1.428 ns on
8c31eab) and 1.779 ns for addr2 rising (1.789 ns), so the ss and ff rows of the
table may be up to 0.42 ns short of the drawn periphery's and stay to be
bisected again. The table gives the larger of the rising and falling input's
figure. A negative figure means that the input may move on the other side of
the edge.

.. list-table:: Setup and hold to clk rising, ns
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Condition
     - addr setup
     - din setup
     - we setup
     - en setup
     - hold, addr, din, we
     - en hold
   * - ss, 0 C, 1.62 V, full speed
     - 0.945
     - 0.545
     - 0.545
     - 0.662
     - -0.513
     - -0.523
   * - ss, 85 C, 1.62 V, full speed
     - 0.999
     - 0.599
     - 0.596
     - 0.690
     - -0.577
     - -0.580
   * - ss, 0 C, 1.3 V, low-voltage
     - 1.790
     - 1.077
     - 1.038
     - 1.292
     - -0.986
     - -1.044
   * - ss, 85 C, 1.3 V, low-voltage
     - 1.646
     - 1.027
     - 1.004
     - 1.171
     - -0.965
     - -0.997
   * - ff, 0 C, 1.98 V, full speed
     - 0.672
     - 0.477
     - 0.467
     - 0.496
     - -0.426
     - -0.426
   * - ff, 85 C, 1.98 V, full speed
     - 0.707
     - 0.491
     - 0.495
     - 0.518
     - -0.444
     - -0.451
   * - ff, 0 C, 1.5 V, low-voltage
     - 1.293
     - 1.000
     - 1.000
     - 1.009
     - -0.898
     - -0.898
   * - ff, 85 C, 1.5 V, low-voltage
     - 1.196
     - 0.910
     - 0.910
     - 0.913
     - -0.818
     - -0.824
   * - fs, 0 C, 1.62 V, full speed
     - 1.238
     - 0.818
     - 0.818
     - 0.828
     - -0.758
     - -0.748
   * - fs, 85 C, 1.62 V, full speed
     - 1.227
     - 0.826
     - 0.826
     - 0.842
     - -0.776
     - -0.766
   * - fs, 0 C, 1.3 V, low-voltage
     - 2.464
     - 1.820
     - 1.810
     - 1.810
     - -1.679
     - -1.660
   * - fs, 85 C, 1.3 V, low-voltage
     - 2.079
     - 1.499
     - 1.495
     - 1.507
     - -1.415
     - -1.396
   * - sf, 0 C, 1.62 V, full speed
     - 1.531
     - 1.150
     - 1.150
     - 1.218
     - -1.031
     - -1.037

The worst figure of each input over these conditions, plus the 10 ps
bisection step and a guard band of 100 ps, is 2.58 ns of setup for addr,
1.93 ns for din, 1.92 ns for we and 1.92 ns for en, all at fs, 0 C, 1.3 V, and
a hold of -0.31 ns for every input (the worst, -0.426 ns, at ff, 0 C, 1.98 V).
These figures come from the kit's cell netlists of the controller, which carry
no junction or wire capacitance, and the drawn macro's inputs are slower. In
the low-voltage mode at ss, fs, sf and tt, and at sf, 0 C, 1.62 V, an input
that changes at these setups and at the hold of -0.31 ns is taken wrongly, so
they are not figures to design with. Every input but clk first meets a
``dlygate4sd3_1`` hold buffer, whose delay rests on its internal nodes, and
the hold buffers are why the setup is long and the hold negative. Only addr0,
addr2, din0, we and en were bisected. In the routed netlist each input has its
own hold buffers, port buffer and wire, so the other address and data bits
were not shown to match them. rst_n is an asynchronous clear and speed changes
only while the macro is idle, so neither has a setup or hold figure, and reset
recovery was not characterised.

Input capacitance
~~~~~~~~~~~~~~~~~

Each input was stepped through 500 ohm at tt, 1.8 V, 27 C, with the macro idle
(clk low, en low, latches open), and its charge divided by the swing, on the
routed controller (``benches/pin_cap.sp``, ``doc/pin_capacitance.csv``,
``python3 scripts/setup_hold.py --only capacitance`` on revision 8c31eab, whose
controller netlist is the one of every later revision). The figures are the
gate of the first cell on the kit's netlist, without the cell's layout or the
routed pin wire, so the drawn pins load a driver with more. That cell is a
``dlygate4sd3_1`` hold buffer at every input but clk, and clk meets a
``nor2_1``, an ``a211o_1`` and an ``and3_1``. Rising and falling edges agree
within 0.1 fF; the table gives the larger. A 10 fF capacitor on the same bench
read 10.00 fF.

.. list-table:: Input capacitance at tt, fF
   :header-rows: 1
   :widths: 50 50

   * - Pin
     - Capacitance
   * - clk
     - 4.22
   * - rst_n, en, we, speed
     - 1.09
   * - addr[5:0], din[3:0]
     - 1.09

Clock to data out
~~~~~~~~~~~~~~~~~

Clock to dout is measured from clk rising at the pin to dout crossing half the
supply into 10 fF, for word 0 of the top row at bit 3, the bit farthest from
the word line drivers, in a read that moves dout up and one that moves it down,
and the slower is given. Every figure below is the wired macro in
transistors, as the model bench simulates it beside its estimate, in the
``signoff run`` of CI on revision 9009981, with every leaf extracted and the
routed controller's cells on the kit's netlists, without their junction and
wire capacitance. Full speed runs at the corner's supply, and the low-voltage
mode at the corner's low supply.

.. list-table:: Clock to dout, ns
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Full speed supply
     - Full speed, 0 C
     - Full speed, 85 C
     - Low-voltage supply
     - Low-voltage, 0 C / 85 C
   * - tt
     - 1.8 V
     - 2.37
     - 2.49
     - 1.4 V
     - 4.91 / 4.71
   * - ss
     - 1.62 V
     - 3.60
     - 3.68
     - 1.3 V
     - 8.47 / 7.57
   * - ff
     - 1.98 V
     - 1.74
     - 1.86
     - 1.5 V
     - 3.28 / 3.29
   * - sf
     - 1.62 V
     - 2.95
     - 2.93
     - 1.3 V
     - 6.34 / 5.44
   * - fs
     - 1.62 V
     - 2.98
     - 3.12
     - 1.3 V
     - 6.78 / 6.37

The specification holds access to 5 ns at 1.62 V and 15 ns at 1.3 V at ss,
with 10 ns at 1.3 V as a goal. The flat-extracted drawn macro is slower than
these figures and misses the goal at ss, 0 C.
The access benches of the same run give the same ss figures (3.60 ns and
8.47 ns at 0 C, 3.68 ns and 7.57 ns at 85 C). Before the periphery was drawn
(revision c694c21) they were 3.11 and 7.21 ns at 0 C, and 3.19 and 6.50 ns
at 85 C.

Electrical characteristics
--------------------------

Every figure below comes from the ``signoff run signoff/bhars.toml`` of a
whole ``.ci/run`` on a clean clone of revision 9009981, in which every row
passed (SIGNOFF OPEN, for one planted fault that no longer fails its row).
The worst value over the row's corners, temperatures and samples is given.
"Extracted" means the whole macro with every drawn leaf extracted by Magic
(capacitance only): the core and the three columns of each bit group, the row
and column decoders and the delay chain, joined by the wire loads of the drawn
top and driven by the routed controller on the kit's cell netlists, which
carry no junction or wire capacitance. It is not the flat extraction of the
drawn macro, which is slower and draws more. "Extracted
cell" means a bench of one cell or column with the drawn cell extracted.
"Model" means the Python model of ``bhars/model.py`` fed by block benches of
the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 20 16 16

   * - Parameter
     - Limit
     - Result
     - Conditions
     - Source
   * - Read and write of the checkerboard, its inverse and an address walk
     - 0 errors
     - 0 errors
     - every corner, both modes
     - extracted
   * - Half-selected cell flips, and rise of its low node
     - 0, 25 %
     - 0, 0.51 %
     - every corner, both modes
     - extracted
   * - Clock to dout, full speed, 1.62 V
     - 5 ns
     - 3.68 ns (the drawn macro is slower)
     - ss, 0 and 85 C
     - extracted
   * - Clock to dout, low-voltage mode, 1.3 V
     - 15 ns (goal 10 ns)
     - 8.47 ns (the drawn macro is slower and misses the goal at ss, 0 C)
     - ss, 0 and 85 C
     - extracted
   * - Read static noise margin, 1.3 V, mean less 3 sigma of 30
     - 120 mV
     - 293.8 mV
     - sf, 0 C (every corner, 0 and 85 C)
     - extracted cell
   * - Write margin, 1.3 V, mean less 3 sigma of 30
     - 150 mV
     - 299.7 mV
     - ss, 0 C
     - extracted cell
   * - Array standby current, bitlines precharged
     - 2 uA
     - 0.019 uA
     - ff, 85 C, 1.98 V
     - extracted cell
   * - Average power, 50 MHz of alternating reads and writes
     - 500 uW
     - 319 uW (the drawn macro draws more)
     - tt, 1.8 V
     - extracted
   * - Weakest cell's bitline split at SAE, full speed
     - 200 mV
     - 386.5 mV (pattern, ss), 397.4 mV (model, sf, 0 C)
     - every corner
     - extracted, model
   * - Weakest cell's bitline split at SAE, low-voltage mode
     - 200 mV
     - 307.7 mV (pattern, ss), 302.8 mV (model, sf, 0 C)
     - every corner
     - extracted, model
   * - Model against the macro on access time, each mode
     - 15 %
     - 5.4 %
     - ff, 0 C, full speed (every corner, 0 and 85 C)
     - model
   * - Model's split at SAE against the macro's, each mode
     - 15 %
     - 13.4 %
     - ss, 0 C, low-voltage mode (every corner, 0 and 85 C)
     - model
   * - Read failure probability per bit per read, 1.3 V (goal)
     - 1e-9
     - 5.3e-21 (ss, 0 C), 1.3e-24 (ss, 85 C), 1.1e-17 (fs)
     - ss, 0 and 85 C; fs, 0 C
     - most probable failure point
   * - Cell area, bounding box
     - reported
     - 23.37 um2
     - drawn cell
     - layout

The weakest cell reads with its mean read current less 3 sigma.

The read-failure figure is the probability that one read of one bit resolves
the wrong way at 1.3 V in the low-voltage mode. It is found on the extracted
core with the kit's own mismatch switched off. Each of the eight devices that
decide a read has a DC source in series with its gate, which shifts its
threshold in units of its sigma from the kit's mismatch formula for its drawn
fingers:

.. list-table:: Devices of the read and their threshold sigma
   :header-rows: 1
   :widths: 50 25 25

   * - Device
     - Drawn
     - Sigma
   * - Selected cell's read access
     - 0.64 / 0.15 um
     - 32.8 mV
   * - Selected cell's read driver
     - 0.42 / 0.15 um
     - 55.4 mV
   * - Amplifier's input pair, each side
     - 2 x 0.5 / 0.5 um
     - 9.5 mV
   * - n latch, each side
     - 2 x 0.75 / 0.3 um
     - 9.7 mV
   * - p latch, each side
     - 2 x 0.5 / 0.3 um
     - 10.7 mV

A read fails when the amplifier's latch has not swung half the supply the right
way 2 ns after SAE. The bench searches for the smallest shift vector, in
sigma, at which a read of 0 fails and then one at which a read of 1 fails, so
the drawn amplifier's own offset between the two is part of the figure. For
the weaker of the two it gives Q(beta), checks it by importance sampling with
16 draws around that point, and quotes the larger of Q(beta) and the 95 %
upper bound of the sampling.

.. list-table:: Read failure at 1.3 V, low-voltage mode
   :header-rows: 1
   :widths: 22 13 13 17 35

   * - Corner
     - beta, read of 0
     - beta, read of 1
     - Probability
     - Importance sampling, read of 1
   * - ss, 0 C
     - 10.01
     - 9.37
     - 5.3e-21
     - 2.7e-23 to 2.3e-21 over three seeds
   * - ss, 85 C
     - 10.70
     - 10.17
     - 1.3e-24
     - 4.9e-27 to 5.5e-25 over three seeds
   * - fs, 0 C
     - 10.72
     - 8.59
     - 1.1e-17
     - 4.5e-18, one seed

At the most probable point the read driver is 8 to 10 sigma weak (about 0.5 V
of threshold) and every device of the amplifier stays within 2.1 sigma, so the
read fails where the cell barely discharges its bitline. A read of 1 is the
weaker at every corner, by 0.5 to 0.6 sigma at ss and 2.1 sigma at fs, whose
most probable point also shifts the right p latch device by 2.1 sigma. The search takes a few gradient steps
from a fixed start, so beta is the smallest failing shift that it found, not
a proven minimum, and 16 draws give an importance-sampling check that moves
over an order of magnitude with its seed. The mismatch of the other devices
(precharge, mux leg, decoders and the sense enable chain) is not part of the
figure. Every figure is from the CI run of revision 9009981, on the drawn
core, row decoder and delay chain.

Read margin beside a 6T-style cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 12T cell's read port discharges the bitline through a stack that the
storage nodes do not see, so a read leaves the low node at ground. For
comparison, the kit's OpenRAM dual-port cell (sky130_fd_bd_sram__openram_dp_cell)
was run through the same read-margin bench, with its read port's word line
high, at the same corners, temperatures and 30 mismatch samples. Its access
transistor lifts the low node to about 0.11 V at tt, which takes half of the
margin away.

.. list-table:: Read static noise margin at 1.3 V, mean less 3 sigma of 30, mV
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Temperature
     - BHARS 12T cell
     - OpenRAM dual-port cell
   * - tt
     - 0 C
     - 390.9
     - 192.6
   * - tt
     - 85 C
     - 401.7
     - 189.9
   * - ss
     - 0 C
     - 423.3
     - 180.3
   * - ss
     - 85 C
     - 432.7
     - 189.4
   * - ff
     - 0 C
     - 367.0
     - 177.0
   * - ff
     - 85 C
     - 371.2
     - 151.8
   * - sf
     - 0 C
     - 293.8
     - 94.7
   * - sf
     - 85 C
     - 310.4
     - 80.4
   * - fs
     - 0 C
     - 485.6
     - 262.3
   * - fs
     - 85 C
     - 481.7
     - 269.2

At sf the dual-port cell falls below the 120 mV that the specification asks
of this macro.

Layout and abstract
-------------------

The macro is drawn whole and its abstract is ``lef/bhars_macro.lef`` (MACRO
bhars_macro, CLASS BLOCK), written from the GDS by ``make lef``. It is
159.44 by 112.0 um, 17,857 um2 or 69.8 um2 a bit. The array with its sense
amplifiers takes 36.5 um2 a bit and the controller 14.1, and the blocks' own
boxes add up to about 58 um2 a bit before any channel, so the 40 um2 a bit
that was the figure to beat is not reached. Every port lies on the left edge,
0.8 um deep (1.6 um for the supplies); the offset is the pin's centre above the
macro's lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Pin
     - Edge
     - Metal
     - Offset (um)
   * - dout3, dout2, dout1, dout0
     - left
     - met4
     - 0.29, 0.91, 1.53, 2.15
   * - vss
     - left
     - met5
     - 26.12
   * - vdd
     - left
     - met5
     - 39.72
   * - din3, din1, din2, din0
     - left
     - met3
     - 49.58, 50.94, 52.30, 53.66
   * - addr0, addr2, addr4, addr1, addr5
     - left
     - met3
     - 55.02, 56.38, 57.74, 59.10, 60.46
   * - speed, addr3
     - left
     - met3
     - 61.82, 63.18
   * - clk, rst_n, en, we
     - left
     - met3
     - 68.62, 69.98, 71.34, 72.70

The abstract's obstructions cover every metal from li1 to met5 over the whole
macro, except a spacing around each pin, so a router must not cross it. vdd
and vss are one met5 pin each; inside, the controller's met5 stripes run on
across the macro and tie down to the periphery and to met4 straps over every
column's supply lines. ``signoff run signoff/bhars_macro.toml`` checks the
layout flat with KLayout's and Magic's rules and netgen, checks the abstract
against it, and runs the seven-address walk on its extraction.

Plots
-----

The plots are drawn by ``make plots RUN=build/signoff/bhars`` from the folder
of a signoff run (``scripts/datasheet_plots.py``). Those below come from the CI
run of revision 9009981.

.. figure:: butterfly.png

   Read butterflies at tt, 0 C, 1.3 V, mismatch sample 1, with the largest
   square in each lobe.

.. figure:: write_trip.png

   Write trip: the storage nodes against the level of WL and WWL, lowered
   together, at ss, 1.3 V, 0 C.

.. figure:: read_waveforms.png

   A read at ss, 0 C, 1.62 V: clk, the word line, the sense pair, SAE and
   dout, integrated by Gear with the step bound to 100 ps across the read.

.. figure:: access_supply.png

   Clock to dout at ss against supply. Only 1.3 V and 1.62 V were run.

.. figure:: bhars_core.png

   The drawn core: sixteen cells, precharge, write driver, mux leg and sense
   amplifier.

.. figure:: bhars_macro.png

   The whole macro: the routed controller on the left, the strap channel, the
   column decoder, the delay chain, the row decoder and the array with its
   four sense amplifiers.
