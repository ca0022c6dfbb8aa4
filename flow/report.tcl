# Sequencer slack at one corner
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

if {$corner eq "slow"} {
    set liberty $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
} else {
    set liberty $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
}

# Load the routed design at this corner
read_liberty $liberty
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
if {[file exists $results/6_final.spef]} {
    read_spef $results/6_final.spef
} else {
    source $platform/setRC.tcl
    estimate_parasitics -placement
}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
