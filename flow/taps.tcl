# Buffers after the divider registers carry the divided clocks. A generated
# clock on a register's own output stops the clock tree builder, so the SDC
# defines them on these buffers instead.
set block [ord::get_db_block]
foreach {net tap} {clk_cmp_free clk_cmp_tap clk_dlf_free clk_dlf_tap} {
    insert_buffer -net $net -buffer_cell sg13g2_buf_4 -buffer_name $tap

    # insert_buffer adds a suffix to the name, so the SDC's name is set here
    set driver [get_pins -of_objects [get_nets $net] -filter "direction == output"]
    set inst [$block findInst [get_full_name [get_cells -of_objects $driver]]]
    if {![string match ${tap}* [$inst getName]]} {
        error "no tap buffer on $net"
    }
    $inst rename $tap
    set_dont_touch $tap

    # The tree builder skips a net whose driver the resizer inserted, taking it
    # for a tree already built, so the tap is marked as the netlist's own.
    $inst setSourceType NETLIST
}
read_sdc $::env(TEATOUCHLOCK_SDC)
