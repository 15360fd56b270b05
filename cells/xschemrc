# xschem set-up for the leaf cells: the stock device symbols and the project's own
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_type spice
set top_is_subckt 0
set spiceprefix 1
