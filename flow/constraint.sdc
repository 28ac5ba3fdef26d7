# teatouchlock_logic, 6 MHz reference and its divided clocks

set ref_period 166.667
set cmp_period [expr {2.0 * $ref_period}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# divided clocks
# They sit on the buffers that flow/taps.tcl puts after the divider registers,
# and exist only once those buffers do (not in the synthesis netlist).
if {[llength [get_cells -quiet clk_cmp_tap]] && [llength [get_cells -quiet clk_dlf_tap]]} {
    create_generated_clock -name clk_cmp_free -source [get_ports ref_clk] \
        -edges {1 3 5} [get_pins clk_cmp_tap/X]
    create_generated_clock -name clk_dlf_free -source [get_ports ref_clk] \
        -edges {2 4 6} [get_pins clk_dlf_tap/X]

    # Forwarded comparator clock. Its latency is traced through the gate's
    # clock input only, because the full search takes the enable register's
    # path instead.
    create_generated_clock -name clk_cmp -combinational \
        -source [get_pins clk_cmp_tap/X] -master_clock clk_cmp_free [get_ports clk_cmp]
    set have_divided_clocks 1
} else {
    set have_divided_clocks 0
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# port electricals
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs keep a bound of 20 ns to every register. pd and rst_n
# clear the sequencer at once, and on their release every register but the
# divider keeps its value until the awake synchroniser starts the sequence.
# The divider leaves reset unsynchronised, which can only move its first edge.
# The pins (coarse, tail, kp, ki) are held by the system from power-down until
# they are latched on the third clk_cmp edge after pd falls, so they have no
# hold relation. The input delay of 0 only gives the bound a start.
set async_inputs [get_ports {pd rst_n coarse[*] tail[*] kp[*] ki[*]}]
set_input_delay 0.0 -clock ref_clk $async_inputs
set_max_delay 20.0 -ignore_clock_latency -from $async_inputs -to [all_registers]
set_false_path -hold -from $async_inputs

if {$have_divided_clocks} {
    # dec comes from the comparator's set-reset latch, clocked by clk_cmp. It
    # regenerates within 10 ns, plus 2 ns for the latch and the wire, and its
    # fastest decision takes 0.5 ns.
    set_input_delay -clock clk_cmp -max 12.0 [get_ports dec]
    set_input_delay -clock clk_cmp -min 0.5 [get_ports dec]

    # Analog loads (fine DAC, kick device, bias enable, settle paths, DAC switches) must have
    # switched a quarter period before the next comparator sample. The last to
    # leave is the loop clear on clk_dlf falling, which then gets 20 ns.
    set analog_outputs [get_ports {bs kick en settle coarse_q[*] tail_q[*]}]
    set_output_delay -clock clk_cmp -max [expr {0.25 * $cmp_period - 20.0}] $analog_outputs
    set_output_delay -clock clk_cmp -min 0.0 $analog_outputs

    # ready and freq go to the system, which registers them on the next
    # ref_clk rising edge. They leave on clk_dlf edges and get 20 ns.
    set system_outputs [get_ports {ready freq[*]}]
    set_output_delay -clock ref_clk -max [expr {0.5 * $ref_period - 20.0}] $system_outputs
    set_output_delay -clock ref_clk -min 0.0 $system_outputs

    # en and kick fall straight from pd and rst_n through a gate. A bound on a
    # path to a port includes its output delay, so this one leaves 20 ns.
    set_max_delay [expr {0.25 * $cmp_period}] -ignore_clock_latency \
        -from [get_ports {pd rst_n}] -to [get_ports {en kick}]

    # The clear of bs and ready from pd runs through reset arcs, which the
    # timer does not follow, so only the recovery checks above bound it.
}
