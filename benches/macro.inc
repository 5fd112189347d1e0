* BHARS macro netlists
.include ../spice/bhars_half.spice
.include ../spice/bhars_cell.spice
.include ../spice/bhars_precharge.spice
.include ../spice/bhars_write_driver.spice
.include ../spice/bhars_mux.spice
.include ../spice/bhars_column.spice
.include ../spice/bhars_sense.spice
.include ../spice/bhars_core.spice
.include ../spice/bhars_row_decoder.spice
.include ../spice/bhars_column_decoder.spice
.include ../spice/bhars_delay.spice
.include ../build/bhars_ctrl.spice
.include ../spice/bhars_macro_wired.spice

.include macro_top.inc
