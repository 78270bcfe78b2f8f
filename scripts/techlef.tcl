# The library's tech LEF: its SITE, from the template's numbers.
#   usage: tclsh scripts/techlef.tcl OUT.tlef
namespace eval nw {}
source [file join [file dirname [info script]] .. tech template.tcl]
lassign $argv out
set s [nw::r site_name]
set fh [open $out.tmp w]
puts $fh "# newswing tech LEF: the double-height site (generated from tech/template.tcl)
VERSION 5.7 ;
BUSBITCHARS \"\[\]\" ;
DIVIDERCHAR \"/\" ;

SITE $s
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE [format %.3f [nw::r site_w]] BY [format %.3f [nw::r cell_h]] ;
END $s

END LIBRARY"
close $fh
file rename -force $out.tmp $out
