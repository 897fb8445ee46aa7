# The CSN clock reaches the shift register's clear through a gate. The tree
# builder would balance that net against the CSN tree with hundreds of delay
# buffers, and the repair leaves it alone as a clock net, so every reset net
# stays out of the tree and the clocked one gets a buffer here.
set reset_nets {}
foreach pin [get_pins -hierarchical {*/RESET_B */SET_B}] {
    lappend reset_nets [get_full_name [get_nets -of_objects $pin]]
}
set reset_nets [lsort -unique $reset_nets]
set_cts_config -skip_nets $reset_nets

foreach name $reset_nets {
    set net [get_nets $name]
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $driver] == 1 && [llength [get_property $driver clocks]] > 0} {
        insert_buffer -net $net -buffer_cell sky130_fd_sc_hd__clkbuf_4 \
            -buffer_name ${name}_buffer -net_name ${name}_buffered
    }
}
