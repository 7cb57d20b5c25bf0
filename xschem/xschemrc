# regsyn xschem start-up: the kit's settings, then the project's benches
# Keep local_netlist_dir unset here: it makes xschem ignore -o.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file dirname [file normalize [info script]]]]/benches
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set XSCHEM_START_WINDOW {}
