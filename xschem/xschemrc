# xschemrc: project symbols and netlisting setup
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :/usr/local/share/xschem/xschem_library/devices
set undo_type memory
