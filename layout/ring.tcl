# pll_ring: the ring oscillator and its band bank, drawn in Magic from the kit's device generators.
# Run (make layout): magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl
# It writes build/layout/pll_ring.gds, the layout that signoff/ring.toml and signoff/jampll.toml judge and extract.
#
# Two parts, each drawn by hand in its own cell (their floorplans are in their own headers):
#   pll_ring_bank (layout/ring_bank.tcl): everything that sources the starving current into the rail vtop;
#   pll_ring_core (layout/ring_core.tcl): the three stages, their switches, the rail MIM, clamp, en logic and
#                                         restorers.
# Top floorplan: the bank on the left (251.8 x 89.1 um), the core to its right with its top edge (vtop, en,
# ph2 and its vdda rail) facing up just below the bank's vtop pin, so that vtop leaves the bank's right edge
# and drops straight onto the core's vtop pin: the rail's wire is about 40 um of met2. The 4 um gap between the
# parts carries vdda (met1, from the core's top rail up to the bank's met2 rail) and vss (the core's bottom
# rail, round under the bank on met2 to the bank's vss pin on its left edge). Every port is labelled on a
# met shape of this cell, laid over the part's own pin.

set ::ring_top 1
set here [file dirname [info script]]
source [file join $here ring_bank.tcl]
source [file join $here ring_core.tcl]

namespace eval top {
    proc rect {layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
    # a via1 array over a met1/met2 overlap (x1..x2, y1..y2), cuts 0.26 um at 0.52 um pitch
    proc via1s {x1 y1 x2 y2} {
        rect metal1 $x1 $y1 $x2 $y2
        rect metal2 $x1 $y1 $x2 $y2
        for {set x [expr {$x1 + 0.12}]} {$x + 0.38 <= $x2} {set x [expr {$x + 0.52}]} {
            for {set y [expr {$y1 + 0.12}]} {$y + 0.38 <= $y2} {set y [expr {$y + 0.52}]} {
                rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
            }
        }
    }
    # pin r = {layer x1 y1 x2 y2} of a part placed at (dx, dy), in this cell's coordinates
    proc at {r dx dy} {
        lassign $r layer x1 y1 x2 y2
        list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    proc pin {name r} {
        lassign $r layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
}

set bankpins [bank::draw]
set corepins [core::draw]
set CY [expr {[lindex [dict get $bankpins vtop] 2] - 0.5 - 28.4}]

load pll_ring -silent
# the bank at the origin; the core right of it, its top edge (local y 28.4) 0.5 um below the bank's vtop pin
set BX 0.0;   set BY 0.0
set CX 286.8
# each part's own origin (not its bounding box's corner) at (X, Y): its pins are given in its own coordinates
box ${BX}um ${BY}um ${BX}um ${BY}um
getcell pll_ring_bank child 0 0
box ${CX}um ${CY}um ${CX}um ${CY}um
getcell pll_ring_core child 0 0
foreach {n r} $bankpins { set B($n) [top::at $r $BX $BY] }
foreach {n r} $corepins { set C($n) [top::at $r $CX $CY] }

set gap0 [expr {[lindex $B(vdda) 3] + 0.7}]   ;# left edge of the wiring in the gap (the bank ends at 251.8)
set gap1 [expr {$CX - 31.0 - 0.7}]            ;# right edge of the gap (the core starts at CX - 31)

# ---- vtop: met2 from the bank's right-edge pin along y = 60 .. 61, then down onto the core's top-edge pin
lassign $B(vtop) l x1 y1 x2 y2
lassign $C(vtop) l cx1 cy1 cx2 cy2
top::rect metal2 $x1 $y1 $cx2 $y2
top::rect metal2 $cx1 $cy1 $cx2 $y2

# ---- vdda: the core's top rail (met1) runs left into the gap, up to the bank's rail height, and joins the
# bank's met2 rail, carried into the gap, through a via1 array
lassign $C(vdda) l rx1 ry1 rx2 ry2
lassign $B(vdda) l bx1 by1 bx2 by2
top::rect metal1 $gap0 $ry1 $rx1 $ry2
top::rect metal1 $gap0 $ry1 [expr {$gap0 + 1.5}] $by2
top::rect metal2 $bx2 $by1 [expr {$gap0 + 1.5}] $by2
top::via1s $gap0 $by1 [expr {$gap0 + 1.5}] $by2

# ---- vss: the core's bottom rail (met1) runs left into the gap, drops through a via1 array onto met2, and
# met2 runs under the bank (y = -3 .. -2) to its left side and up to its vss pin
lassign $C(vss) l sx1 sy1 sx2 sy2
lassign $B(vss) l px1 py1 px2 py2
set xr [expr {$gap1 - 1.5}]
top::rect metal1 $xr $sy1 $sx1 $sy2
top::via1s $xr [expr {$sy1 - 0.8}] $gap1 $sy2
top::rect metal1 $xr [expr {$sy1 - 0.8}] $gap1 $sy2
top::rect metal2 $xr -3.0 $gap1 $sy2
top::rect metal2 -3.0 -3.0 $gap1 -2.0
top::rect metal2 -3.0 -3.0 -2.0 $py2
top::rect metal2 -3.0 $py1 $px2 $py2

# ---- ports, each labelled over its part's pin
foreach n {vctrl b0 b1 b2 ib byp vss vdda} { top::pin $n $B($n) }
foreach n {en ck ph1 ph2} { top::pin $n $C($n) }

select top cell
file mkdir build/layout
gds write build/layout/pll_ring.gds
puts "ring.tcl: wrote build/layout/pll_ring.gds, [box size] internal units (0.005 um)"
quit -noprompt
