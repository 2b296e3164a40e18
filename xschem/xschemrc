# HAWCS xschem set-up: the kit's own xschemrc, then this project's cells.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set undo_type memory
