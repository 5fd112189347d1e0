* BHARS read-failure bench, operating point before the reads
* The same groups as the read bench, at rest before pre_n and wl_en rise. The
* node voltages are written as .ic lines; the reads take them as .nodeset,
* which saves most of the Newton iterations of their own operating points.
* Parameters: vsup (supply), spd (speed pin), t_end.
.include model.inc
.include fail.inc

* supply
vsupply vdd 0 {vsup}

.control
op
wrnodev nodes.ic
quit
.endc
.end
