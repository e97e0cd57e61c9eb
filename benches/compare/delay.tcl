# -----------------------------------------------------------------------------
# delay.tcl    Worst OpenSTA delay of every input-output pair
# -----------------------------------------------------------------------------

# The run folder's run.tcl sets liberty, netlist, top, transition and load, then sources this file.

# design
read_liberty $liberty
read_verilog $netlist
link_design  $top

# units
# Command units are set, so transition, load and every reported time are in ns and pF whatever
# units the Liberty file declares.
set_cmd_units -time ns -capacitance pF
report_units

# conditions
# No wire-load model is set. The kit Liberty names a default one that OpenSTA leaves unused, so
# the inner nets of a composite carry pin capacitance only, as kit cells placed in abutment do.
set_input_transition $transition [all_inputs]
set_load             $load       [all_outputs]

# paths
foreach input [all_inputs] {
    foreach output [all_outputs] {
        foreach edge {rise fall} {
            puts "compare-path [get_full_name $input] [get_full_name $output] $edge"
            report_checks -unconstrained -path_delay max -from $input -${edge}_to $output \
                -format full -digits 6
        }
    }
}
puts "compare-end"
