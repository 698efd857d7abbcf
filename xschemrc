# sastune: the project's symbols first, then xschem's stock devices (pins, R, C)
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]/cells
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
set netlist_type spice
set spiceprefix 1
