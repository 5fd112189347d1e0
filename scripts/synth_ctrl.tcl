# BHARS controller synthesis

yosys -import

set liberty "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set dont_use {*lpflow* *clk* *probe* *_0}
file mkdir build

set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

# Read design and kit cells
puts "synth_ctrl: reading rtl/bhars_ctrl.sv"
read_liberty -lib $liberty
read_verilog -sv rtl/bhars_ctrl.sv
hierarchy -check -top bhars_ctrl

# Synthesise with the timing gates kept apart
synth -top bhars_ctrl
delete t:\$scopeinfo

# Map latches and logic to the kit
puts "synth_ctrl: mapping to sky130_fd_sc_hd"
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean

# Upsize the drivers of the shared control nets
# wl_en feeds 17 NAND3 inputs of the row decoder, wwl_en four WWL gates and
# pre_n the precharge devices of 16 columns. Each gate module must map to
# exactly one cell, so a change in mapping stops the script here.
foreach {module from to} {
    bhars_ctrl_precharge sky130_fd_sc_hd__a211o_1 sky130_fd_sc_hd__a211o_4
    bhars_ctrl_wordline  sky130_fd_sc_hd__and3_1  sky130_fd_sc_hd__and3_4
    bhars_ctrl_write     sky130_fd_sc_hd__and2_1  sky130_fd_sc_hd__and2_2
} {
    select -assert-count 1 $module/t:*
    select -assert-count 1 $module/t:$from
    chtype -map $from $to $module
}

# Flatten into one netlist
setattr -mod -unset keep_hierarchy
flatten
opt_clean -purge
hierarchy -top bhars_ctrl -purge_lib
check -assert
yosys rename -enumerate -pattern c%
select -assert-none t:\$*
tee -o build/bhars_ctrl.stat stat -liberty $liberty

# Write netlists
puts "synth_ctrl: writing build/bhars_ctrl.v and build/bhars_ctrl.json"
write_verilog -noattr build/bhars_ctrl.v
write_json build/bhars_ctrl.json
