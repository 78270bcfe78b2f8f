# ssdv_inv_rs_1 layout: reordered reduced-swing inverter with the MPI body on
# VPB (devices and sizes: schematics/ssdv_inv_rs_1.spice).
# Lower row: the two clamp fingers in one strip VPWR-MNLA-YC-MNLB-VPWR; both
# VPWR contacts go up to the rail on met1; the two gates share a poly bar in
# the gap with its contact right of the strip, where V_REF comes in on li1
# from the met2 pin (track 3).  YC runs straight up on li1 at x=0.72.
# Upper row: MPI (YC-MPI-Y) over MNI (VGND-MNI-Y, at the top of its band),
# gates linked; the A contact sits on the link, jogged left; Y runs straight
# between the drains at x=1.15.  VGND reaches its rail through nw::to_rail.
# Width: 4 sites, what the devices need (the two-finger clamp strip is
# 1.15 um long, 3 sites hold only 1.09 um of diffusion).  The clamp bar's
# contact sits at x 1.15, 0.69 from the right side (template rule npc_side
# wants 0.37), its pad joined to MNLB's gate column by poly fill.
set sites 4
nw::cell_begin ssdv_inv_rs_1 $sites full

# middle of a recorded contact column's li1
proc ymid {key} { lassign [nw::T $key] x a b; return [expr {($a+$b)/2.0}] }

# --- lower row: clamp ----------------------------------------------------------
nw::stack 0.145 [nw::nband_lo_yb {MNLA MNLB}] {VPWR MNLA YC MNLB VPWR} -ncont 1
foreach k [lsort [array names nw::term VPWR@*]] {
    lassign $nw::term($k) x a b
    set y [expr {($a+$b)/2.0}]
    nw::mcon $x $y v
    nw::m1 [list $x $y $x [nw::r vpwr_y]]
}
lassign [nw::T MNLA.g] xla; lassign [nw::T MNLB.g] xlb
set pl 1.15
nw::poly [list $xla 0.81 $xla 1.16 $pl 1.16]
nw::poly [list $xlb 0.81 $xlb 1.16]
nw::pcont $pl 1.16 v v
# (the contact's pad joins MNLB's column: no notch between them)
nw::paint poly [expr {$xlb-0.075}] 0.995 [expr {$pl+0.135}] 1.325

# V_REF: met2 pin on track 3, via and mcon, li1 to the bar's contact
set xr [nw::supply_pin V_REF 3 signal]
nw::via1 $xr 1.16
nw::mcon $xr 1.16 v
nw::li [list $pl 1.16 $xr 1.16]

# --- upper row: inverter ---------------------------------------------------------
nw::stack 0.575 2.955 {YC MPI Y} -ncont 2
nw::stack 0.575 4.785 {VGND MNI Y} -ncont 1
nw::gate_link MPI MNI
lassign [nw::T MNI.s] xg
nw::to_rail $xg [ymid MNI.s] VGND
lassign [nw::T MNI.g] xgi
set pa [expr {$xgi-0.125}]
set ya 4.28
nw::pcont $pa $ya v v
nw::paint poly [expr {$pa-0.135}] [expr {$ya-0.075}] $xgi [expr {$ya+0.075}]

# YC straight up from the clamp to the MPI source
set xyc [nw::tx_of MNLA.s]
nw::li [list $xyc [ymid MNLA.s] $xyc [ymid MPI.s]]
# Y straight between the drains
set xy [nw::tx_of MPI.d]
nw::li [list $xy [ymid MPI.d] $xy [ymid MNI.d]]

# --- pins ------------------------------------------------------------------------
nw::pin A input 0.605 [expr {$ya-0.165}] [expr {$pa+0.085}] [expr {$ya+0.165}]
nw::pin Y output [expr {$xy-0.085}] 3.145 [expr {$xy+0.085}] 3.655
nw::cell_end
