# OpenSTA reads one Liberty file; run by checks/sta_read.sh, which fails on
# any warning or error in the log.  Environment: LIB.
if {[catch {read_liberty $env(LIB)} msg]} { puts "Error: $msg"; exit 1 }
set lib [lindex [get_libs *] 0]
set n [llength [get_lib_cells [get_name $lib]/*]]
puts "read [get_name $lib]: $n cells"
exit 0
