# xschemrc   written by figlio views: the kit's settings and this folder's cells
source /opt/pdk/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set top_is_subckt 1
