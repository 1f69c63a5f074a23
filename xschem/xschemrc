# lemur-steer xschem setup

# PDK setup first
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# project cells after the PDK
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
