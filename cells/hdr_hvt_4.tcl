# hdr_hvt_4 layout: power-switch header, 4 fingers of pfet_01v8_hvt from VPWRA
# to the VPWR rail (devices and sizes: schematics/hdr_hvt_4.spice; drawing:
# cells/parts/hdr_hvt.tcl).
set hdr_cell hdr_hvt_4
set hdr_sites 13
source [file join [file dirname [info script]] parts hdr_hvt.tcl]
