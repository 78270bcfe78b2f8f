# Study helper: run a check script with another clock at every corner.
#   usage: tclsh char/sizing/atperiod.tcl PERIOD SCRIPT ARG...
#   e.g.   tclsh char/sizing/atperiod.tcl 20e-9 checks/levels.tcl trip ssd_and2_1 fs_n40C_1v80
# For sizing studies only (the stated clock is sim::period in checks/simlib.tcl);
# run it on a study build tree (NW_BUILD), never on the sign-off one.
source [file join [file dirname [info script]] .. .. checks simlib.tcl]
set argv [lassign $argv period script]
if {$script eq ""} { puts stderr "usage: tclsh char/sizing/atperiod.tcl PERIOD SCRIPT ARG..."; exit 2 }
foreach p {tt ss ff sf fs} { foreach t {n40C 025C 100C 125C} { foreach v {1v80 1v62} { set sim::period_at(${p}_${t}_$v) $period } } }
set argc [llength $argv]
set argv0 $script
source $script
