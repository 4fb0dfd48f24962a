# Power of the routed sequencer

# Load the typical and the fast hot Liberty
define_corners typical leakage
read_liberty -corner typical $::env(TYPICAL_LIB_FILE)
read_liberty -corner leakage $::env(LEAKAGE_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Set the activity of a wake-up
# clk toggles twice a cycle from its definition, and code and pd are held. The counter's bit 0
# toggles every cycle and its higher bits less, so half a transition a cycle on every register
# output bounds a wake-up from above. The rest of the logic follows from the registers.
set_power_activity -input -activity 0.0
set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction == output"] \
    -activity 0.5 -duty 0.5

# Write one report for each corner
set path $::env(REPORTS_DIR)/7_power.rpt
set file [open $path w]
close $file
foreach {corner liberty} [list typical $::env(TYPICAL_LIB_FILE) leakage $::env(LEAKAGE_LIB_FILE)] {
    puts "flow: report_power at $corner"
    set file [open $path a]
    puts $file "corner $corner liberty $liberty"
    close $file
    report_power -corner $corner -digits 6 >> $path
}
