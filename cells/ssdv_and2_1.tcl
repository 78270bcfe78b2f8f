# ssdv_and2_1 layout: proposed small-swing domino AND2 with the PMOS bodies on
# VPB (devices and sizes: build/sch/ssdv_and2_1.spice, made from
# schematics/ssd_and2_1.spice).
# Lower row (as rjb_and2_1): precharge MPC and keeper MPK on the left
# (XC-MPK-PRE-MPC-XC, the two XC sources joined on met1), pull-down stack
# VGND-MNF-MNB-MNA-PRE on the right.  PRE runs on met1 along the stack
# (y=0.775) and up on li1 at x=1.145, then on met1 to the inverter gates.
# Both VGND contacts reach their rails on met1 (no li1 at the outer rails).
# Upper row, left to right: the output inverter MPI (X-MPI-YC) over MNI
# (X-MNI-VGND) with linked gates and X straight down at x=0.365 to the keeper
# gate and the X pin; then the clamps YC-MNL1-VPWR-MNL2-XC sharing their VPWR
# contact (met1 down to the rail) and one V_REF gate contact on a poly bar
# under XC, right of the stack.  YC jogs from the MPI source to MNL1 at
# y=3.6; XC comes down to the precharge at x=1.575; V_REF comes from the met2
# pin (track 4) up at x=2.07, along the VPWR rail on li1 and up at x=2.69.
nw::cell_begin ssdv_and2_1 7 full

# --- lower row ---------------------------------------------------------------
# pull-down stack; A low (jog right), B high, CLK low (jog left) with poly to MPC
nw::stack 1.635 0.235 {VGND MNF ~N2 MNB ~N1 MNA PRE} -ncont 1
lassign [nw::T MNA.g] xa; lassign [nw::T MNB.g] xb; lassign [nw::T MNF.g] xf
nw::poly [list $xa 0.81 $xa 1.16 [expr {$xa+0.06}] 1.16]
nw::pcont [expr {$xa+0.06}] 1.16 v h
nw::poly [list $xb 0.81 $xb 1.70]
nw::pcont [expr {$xb+0.06}] 1.70 v v
# VGND on met1 straight down from the contact (no li1 at the rail, where
# the cells and taps across the rail bring theirs)
set xg [nw::tx_of MNF.s]
nw::mcon $xg 0.45 h
nw::paint metal1 [expr {$xg-0.145}] 0 [expr {$xg+0.145}] 0.565

# keeper and precharge: XC-MPK-PRE-MPC-XC
nw::stack 0.57 1.485 {XC MPK PRE MPC XC} -ncont 2
set xcs {}
foreach k [lsort [array names nw::term XC@*]] { lappend xcs [lindex $nw::term($k) 0] }
lassign $xcs xc1 xc2
set ycm 1.695
nw::mcon $xc1 $ycm v
nw::m1 [list $xc1 $ycm $xc2 $ycm]
nw::mcon $xc2 $ycm v
lassign [nw::T MPC.g] xc
nw::poly [list $xf 0.81 $xf 1.16 $xc 1.16 $xc 1.42]
nw::pcont [expr {$xf-0.06}] 1.16 v h
lassign [nw::T MPK.g] xk
set pk [expr {$xk-0.13}]
nw::poly [list $xk 1.42 $xk 1.16 $pk 1.16]
nw::pcont $pk 1.16 v v

# PRE: met1 from the stack end to the precharge drain column, li1 up
set xpn [nw::tx_of MNA.d]
set xpp [nw::tx_of MPK.d]
# (at y=0.775, above the VGND mcon; the stack end's mcon sits high in its
# contact)
nw::mcon $xpn 0.66 h
nw::m1 [list $xpn 0.66 $xpn 0.775 $xpp 0.775]
nw::mcon $xpp 0.775
nw::li [list $xpp 0.775 $xpp 3.25]
nw::mcon $xpp 3.25 v

# --- upper row ---------------------------------------------------------------
set ybn 4.555
# output inverter, gates linked, PRE contact right of the link
nw::stack 0.22 2.955 {X MPI YC} -ncont 2
nw::stack 0.22 $ybn {X MNI VGND} -ncont 1
nw::gate_link MPI MNI
# VGND on met1 straight up from the contact (no li1 at the rail, where the
# cells and taps across the rail bring theirs)
set xg2 [nw::tx_of MNI.s]
nw::mcon $xg2 4.75 v
nw::m1 [list $xg2 4.75 $xg2 [nw::r cell_h]]
lassign [nw::T MNI.g] xi
set ypg 4.28
set pp [expr {$xi+0.215}]
nw::poly [list $xi $ypg $pp $ypg]
nw::pcont $pp $ypg h h

# clamps: YC-MNL1-VPWR-MNL2-XC, V_REF contact on a poly bar right of XC
nw::stack 1.345 $ybn {YC MNL1 VPWR MNL2 XC} -ncont 1
lassign [nw::T MNL1.g] xl1; lassign [nw::T MNL2.g] xl2
set xxc [nw::tx_of MNL2.s]
set pv [expr {$xxc+0.34}]
nw::poly [list $xl1 4.45 $xl1 $ypg $pv $ypg]
nw::poly [list $xl2 4.45 $xl2 $ypg]
nw::pcont $pv $ypg v v
set xvp [nw::tx_of MNL1.d]
set yvp [expr {([lindex [nw::T MNL1.d] 1]+[lindex [nw::T MNL1.d] 2])/2.0}]
nw::mcon $xvp $yvp v
nw::m1 [list $xvp $yvp $xvp 2.72]

# X straight down: MNI and MPI drains, keeper gate
set xx [nw::tx_of MNI.d]
nw::li [list $xx 4.8 $xx 1.16 $pk 1.16]

# YC: MPI source up to y=3.6, over to the MNL1 source
set xy1 [nw::tx_of MPI.s]; set xy2 [nw::tx_of MNL1.s]
nw::li [list $xy1 3.3 $xy1 3.6 $xy2 3.6 $xy2 4.8]

# XC: MNL2 source down, over to the precharge sources (x=xc2)
nw::li [list $xxc 4.8 $xxc 3.2 $xc2 3.2 $xc2 $ycm]

# PRE on met1 from the li1 lane to the inverter gate contact
nw::m1 [list $xpp 3.25 $xpp $ypg]
nw::m1 [list $xpp $ypg $pp $ypg] 0.23
nw::mcon $pp $ypg

# V_REF: met2 pin on track 4, via and mcon, li1 up, along the rail, up to
# the clamp gates' contact
set xr [nw::supply_pin V_REF 4 signal]
nw::via1 $xr 1.70
nw::mcon $xr 1.70 v
nw::li [list $xr 1.70 $xr 2.72 $pv 2.72 $pv $ypg]

# --- pins --------------------------------------------------------------------
nw::pin A   input  2.905 1.075 3.075 1.615
nw::li [list [expr {$xa+0.06}] 1.16 2.99 1.16]
nw::pin B   input  2.33 1.445 2.615 1.955
nw::pin CLK input  1.525 1.075 2.155 1.275
nw::pin X   output 0.145 1.445 0.45 2.215
nw::cell_end
