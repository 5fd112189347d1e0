* BHARS model bench, cell read current over many instances
* Each cell is its own mismatch draw and reads through its own ammeters, via1
* and vib1, via2 and vib2 and so on, from model.inc, with its word line high
* and its bitlines 0.1 V below the supply.
* Parameters: vsup (supply).
.include model.inc

* supply
vsupply vdd 0 {vsup}

* bitlines and word line
vbl bl 0 {vsup - 0.1}
vwl wl_source 0 {vsup}
rwl wl_source wl 100

.op
.end
