# rx_frontend xschem setup

# find the cells and testbenches before the kit's file changes info script
set rx_frontend_dir [file dirname [file normalize [info script]]]
set rx_benches_dir [file normalize [file join $rx_frontend_dir .. .. benches]]

source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :$rx_frontend_dir
append XSCHEM_LIBRARY_PATH :$rx_benches_dir
