# pll_ring: the ring oscillator and its band bank, drawn in Magic from the kit's device generators.
# Run (make layout): magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl
# It writes build/layout/pll_ring.gds, the layout that signoff/ring.toml and signoff/jampll.toml judge and extract.
#
# Two parts, each drawn by hand in its own cell and namespace (their floorplans are in their own sections):
#   pll_ring_bank (namespace bank): everything that sources the starving current into the rail vtop;
#   pll_ring_core (namespace core): the three stages, their switches, the rail MIM, clamp, en logic and
#                                   restorers.
# Each part's draw proc builds its cell and returns its pins, {name {layer llx lly urx ury}} in um; the top
# section at the end places both and wires and labels the block.
# Top floorplan: the bank on the left (251.8 x 89.1 um), the core to its right with its top edge (vtop, en,
# ph2 and its vdda rail) facing up just below the bank's vtop pin, so that vtop leaves the bank's right edge
# and drops straight onto the core's vtop pin: the rail's wire is about 40 um of met2. The 4 um gap between the
# parts carries vdda (met1, from the core's top rail up to the bank's met2 rail) and vss (the core's bottom
# rail, round under the bank on met2 to the bank's vss pin on its left edge). Every port is labelled on a
# met shape of this cell, laid over the part's own pin.

# ==============================================================================================================
# Part 1: the band bank, cell pll_ring_bank
# ==============================================================================================================
# pll_ring_bank: layout of the ring's band bank (everything that sources the starving current into vtop),
# drawn by hand from the kit's device generators. Schematic: subcircuit pll_ring_bank in circuits/pll_ring.spice.
# bank::draw builds the cell and returns its pins.
#
# Floorplan (bottom to top), every wire drawn by hand in straight pieces:
#   band 0    : the b-inverters, the V-to-I follower xmv and the V-to-I source resistors (turned to lie along x,
#               so that the band is as low as xmv), terminals up into C
#   channel C : horizontal met3 tracks, one a net (V-to-I sources, b and not-b, vctrl, vtop, vdda, vss), 0.4 um
#               on a 0.7 um pitch (vdda, vss, vtop 0.6 um)
#   row V     : the V-to-I lvt PFET units (W=4 L=1), diode (D) and base output (O) interleaved D O D O O D O D
#               about the row's centre, the band shares split in halves at either end, a dummy unit at each end;
#               then the steering switches
#   channel B : met3 tracks for the unit drains and gates (ngp, ib, vtop, d0..d2, dv, dv0..dv2)
#   row P     : the PFET current units (W=6 L=2, gate ngp) in one row symmetric about the ib diode: b2 b1 b0 ka | ib |
#               ka b0 b1 b2, each group split in halves, a dummy unit at each end
#   channel A : met3 tracks for the unit sources, the filter's ends (ib, ngp), byp and vdda
#   band 3    : unit source resistors (to the vdda rail above), the bypass switch, the filter resistor xrf (a
#               serpentine of 18 series segments) and the filter MIM xcf (5 units)
#   vdda rail : met2 along the top edge
# A spine of met2 risers at the left edge joins the tracks that two channels share; the ports other than vdda
# sit on the left edge (vtop on the right), each a met2 square on its track.
# Devices: sources of every MOS cell go one way (a met2 bar over its even strips), drains the other way (a met2
# bar over the odd strips), the gate bar (met1 over the gate contacts) the drain's way; each then rises on met2
# to its net's track and drops a via2 there. Each group has the generator's guard ring; n-wells of a row are one
# well tied to vdda; the substrate is tied to vss by the inverters' and xmv's rings. The dummies (gate, source and
# drain on vdda) are dropped by LVS. draw stops with an error if two risers of different nets would touch.

namespace eval bank {
    variable T      ;# track y (um) by "channel,net"
    variable TW     ;# track width (um) by "channel,net"
    variable X      ;# x extent of each track by "channel,net": {xmin xmax}
    variable R      ;# every riser drawn: {net x1 y1 x2 y2}, for the clash check
    variable RAIL   ;# y of the vdda rail's lower edge

    # ---- small drawing helpers (um) -----------------------------------------------------------------------
    proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
    proc rect {layer x1 y1 x2 y2} {
        box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
        paint $layer
    }
    # via1 with its met1 and met2 pads (0.26 x 0.32: the 0.085 end enclosure along y)
    proc v1 {x y} {
        rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
        rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
        rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    }
    proc v2 {x y} {
        rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
        rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    }
    proc v3 {x y} {
        rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
        rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
        rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    }
    # li guard ring to met2: mcon + via1 stacked on a 0.4 um met1 pad
    proc tap {x y} {
        rect metal1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        v1 $x $y
    }
    # the tracks of one channel, from y0 up: {net width ...}. Centres leave 0.3 um of met3 between a track (or a
    # via's 0.4 um pad on it) and the next. Returns the channel's top edge.
    proc tracks {ch y0 spec} {
        variable T; variable TW
        set prev 0
        foreach {n w} $spec {
            set h [expr {max($w / 2.0, 0.2)}]
            set y [expr {$prev == 0 ? $y0 + $h : $y + $prev + 0.3 + $h}]
            set T($ch,$n) $y; set TW($ch,$n) $w; set prev $h
        }
        return [expr {$y + $prev}]
    }

    # a met2 riser from (x, y) to the track of net in channel ch, with its via2; the track's extent grows to x
    proc rise {ch net x y} {
        variable T; variable X
        variable R
        set yt $T($ch,$net)
        rect metal2 [expr {$x-0.13}] [expr {min($y,$yt)}] [expr {$x+0.13}] [expr {max($y,$yt)}]
        lappend R [list $net [expr {$x-0.13}] [expr {min($y,$yt)}] [expr {$x+0.13}] [expr {max($y,$yt)}] $yt]
        v2 $x $yt
        if {![info exists X($ch,$net)]} { set X($ch,$net) [list $x $x] }
        lassign $X($ch,$net) a b
        set X($ch,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    }

    # ---- a MOS cell from the generator, with its bars and risers -------------------------------------------
    # dev: pfet_01v8 | pfet_01v8_lvt | nfet_01v8 | nfet_01v8_lvt. Strips: even = source, odd = drain.
    # s, d, g: {channel net}; the bar of a terminal that goes up sits high on the strips, one that goes down low.
    # Returns the cell's right edge (um).
    proc mos {name dev W L nf x y s d g} {
        variable T
        box [g $x]um [g $y]um [g $x]um [g $y]um
        magic::gencell sky130::sky130_fd_pr__$dev $name w $W l $L nf $nf m 1 guard 1
        set nmos [string match n* $dev]
        set p [expr {$L + 0.29}]
        set db [expr {$nmos ? 0.785 : 0.83}]            ;# diffusion bottom, cell coordinates
        set dt [expr {$db + $W}]
        set tp [expr {$dt + ($nmos ? 0.16 : 0.205)}]    ;# top gate pads' bottom
        set ylo [expr {$y + max(0.93, $db + 0.30)}]
        set yhi [expr {$y + min(max(0.93, $dt - 0.30), $tp - 0.30)}]
        set ypb [expr {$y + 0.51}]                      ;# bottom gate pads' centre
        set ypt [expr {$y + $tp + 0.115}]               ;# top gate pads' centre
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$x + 0.57 + $p * $i}] }
        foreach term {s d} par [list 0 1] {
            lassign [set $term] ch net
            set up [expr {$T($ch,$net) > $y}]
            set yb [expr {$up ? $yhi : $ylo}]
            set xs {}
            for {set k $par} {$k <= $nf} {incr k 2} {
                set xs_i [lindex $strips $k]; v1 $xs_i $yb; lappend xs $xs_i
            }
            if {[llength $xs] > 1} {
                rect metal2 [expr {[lindex $xs 0]-0.13}] [expr {$yb-0.16}] [expr {[lindex $xs end]+0.13}] [expr {$yb+0.16}]
            }
            rise $ch $net [lindex $xs 0] $yb
        }
        lassign $g ch net
        set up [expr {$T($ch,$net) > $y}]
        set yp [expr {$up ? $ypt : $ypb}]
        set pl [expr {$x + 0.735}]
        set pr [expr {$x + 0.735 + $p * ($nf - 1) + $L - 0.04}]
        if {$L >= 0.5} {
            rect metal1 $pl [expr {$yp-0.115}] $pr [expr {$yp+0.115}]
            set xg [expr {$pl + ($L - 0.04) / 2.0}]
        } else {
            # both gate contacts of a short single finger get a bar (an unused 0.29 um pad is under m1's
            # minimum area); the via sits on the bar left of the cell
            foreach yb2 [list $ypb $ypt] {
                rect metal1 [expr {$x-0.75}] [expr {$yb2-0.115}] [expr {$x+0.935}] [expr {$yb2+0.115}]
            }
            set xg [expr {$x - 0.55}]
        }
        v1 $xg $yp
        rise $ch $net $xg $yp
        return [expr {$x + 0.455 + $p * $nf + 0.23 + 0.72}]
    }

    # ---- a res_high_po resistor from the generator, standing; terminal ends: bottom b, top t ----------------
    # mode "hang": b to its track below, t up to the vdda rail. mode "stand": both to tracks above, the bottom
    # end through a met1 jog past the guard ring. mode "lie": turned to lie along x (a low band), b at the left
    # end and t at the right end, both rising to tracks above. Returns the right edge.
    proc res {name dev l x y b t mode} {
        variable RAIL
        set w [expr {$dev eq "res_high_po_0p35" ? 0.35 : 1.41}]
        set cx [expr {$x + 0.565 + $w / 2.0}]
        set yb [expr {$y + 1.65}]
        set gr [expr {$x + 0.565 + $w + 0.65 + 0.085}]   ;# guard ring's outer right edge
        box [g $x]um [g $y]um [g $x]um [g $y]um
        magic::gencell sky130::sky130_fd_pr__$dev $name l $l guard 1
        if {$mode eq "lie"} {
            # clockwise keeps the lower left corner: the terminals come out at the generator's places with x, y swapped
            select cell $name; clockwise 90; select clear
            set cy [expr {$y + 0.565 + $w / 2.0}]
            set xl [expr {$x + 1.65}]; set xr [expr {$x + $l + 3.64}]
            v1 $xl $cy; rise {*}$b $xl $cy
            v1 $xr $cy; rise {*}$t $xr $cy
            return [expr {$x + $l + 5.375}]
        }
        set yt [expr {$y + $l + 3.64}]
        if {$mode eq "hang"} {
            v1 $cx $yb; rise {*}$b $cx $yb
            v1 $cx $yt; rect metal2 [expr {$cx-0.13}] $yt [expr {$cx+0.13}] $RAIL
            return $gr
        }
        v1 $cx $yt; rise {*}$t $cx $yt
        set xj [expr {$gr + 0.45}]
        rect metal1 [expr {$cx-0.13}] [expr {$yb-0.16}] $xj [expr {$yb+0.16}]
        v1 $xj $yb; rise {*}$b $xj $yb
        return [expr {$xj + 0.13}]
    }

    # a check, not a router: two risers of different nets that come within met2 spacing of each other, or two
    # of one net whose vias on the same track are too close to stand apart and too far to merge
    proc clashes {} {
        variable R
        set n [llength $R]; set bad {}
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $R $i] na ax1 ay1 ax2 ay2 ayt
            for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                lassign [lindex $R $j] nb bx1 by1 bx2 by2 byt
                if {$na ne $nb && $ax1 < $bx2+0.16 && $bx1 < $ax2+0.16 && $ay1 < $by2+0.3 && $by1 < $ay2+0.3} {
                    lappend bad [list $na $nb [g $ax1] [g $ay1] [g $by1]]
                }
                set dx [expr {abs($ax1 - $bx1)}]
                if {$na eq $nb && $ayt == $byt && $dx > 0.001 && $dx < 0.5} {
                    lappend bad [list $na $nb [g $ax1] [g $ayt] [g $bx1]]
                }
            }
        }
        return $bad
    }

    proc draw {} {
        variable T; variable TW; variable X; variable RAIL; variable R
        array unset T; array unset X; set R {}
        load pll_ring_bank -silent

        # ---- channels and bands, bottom to top; vdda, vss and vtop carry the band's current: wider tracks ---
        array unset TW
        set y0 0.265 ;# band 0 cells' origin
        set cTop [tracks C 11.0 {vdda 0.6 vss 0.6 b0n 0.4 b0 0.4 b1n 0.4 b1 0.4 b2n 0.4 b2 0.4 sv 0.4 vctrl 0.4
                                 dv 0.4 svd 0.4 svo 0.4 sv0 0.4 sv1 0.4 sv2 0.4 vtop 0.6}]
        set yV [expr {$cTop + 0.9}]    ;# row V cells' origin
        set bTop [tracks B [expr {$yV + 6.5}] {dv 0.4 dv0 0.4 dv1 0.4 dv2 0.4 vtop 0.6 ngp 0.4 ib 0.4 d0 0.4 d1 0.4 d2 0.4}]
        set yP [expr {$bTop + 0.9}]    ;# row P cells' origin
        set aTop [tracks A [expr {$yP + 8.5}] {su2 0.4 su1 0.4 su0 0.4 ska 0.4 sr 0.4 vdda 0.6 ib 0.4 ngp 0.4 byp 0.4}]
        set y3 [expr {$aTop + 1.0}]    ;# band 3 cells' origin
        set RAIL [expr {$y3 + 33.0}]

        # ---- row P: current units, symmetric about the ib diode; halves as even as the counts allow -------
        # the ib diode's drain and gate both go to ib; every other unit's gate to ngp (all down into B)
        # a dummy unit (all terminals on vdda, dropped by LVS) at each end keeps the outer b2 fingers as far from
        # the well's ends as the inner ones are from each other's guard rings
        set xP0 8.0
        set x [expr {[mos mdpa pfet_01v8 6 2 1 $xP0 $yP {A vdda} {A vdda} {A vdda}] + 0.8}]
        foreach {nm nf src drn} {
            mu2a 22 su2 d2   mu1a 11 su1 d1   mu0a 5 su0 d0   mkaa 9 ska vtop
            mr   3  sr  ib
            mkab 9 ska vtop  mu0b 6 su0 d0   mu1b 11 su1 d1   mu2b 22 su2 d2
        } {
            set gn [expr {$nm eq "mr" ? "ib" : "ngp"}]
            set x [expr {[mos $nm pfet_01v8 6 2 $nf $x $yP [list A $src] [list B $drn] [list B $gn]] + 0.8}]
        }
        set xP1 [mos mdpb pfet_01v8 6 2 1 $x $yP {A vdda} {A vdda} {A vdda}]
        rect nwell [expr {$xP0-0.265}] [expr {$yP-0.265}] [expr {$xP1+0.265}] [expr {$yP+7.925}]
        tap $xP0 [expr {$yP+4.0}]; rise A vdda [expr {$xP0}] [expr {$yP+4.0}]

        # ---- row V: V-to-I lvt units, D/O interleaved about the centre, band shares split at the ends ------
        set xV0 8.0
        set x [expr {[mos mdva pfet_01v8_lvt 4 1 1 $xV0 $yV {C vdda} {C vdda} {C vdda}] + 0.8}]
        foreach {nm nf src drn} {
            mv2a 10 sv2 dv2  mv1a 5 sv1 dv1  mv0a 2 sv0 dv0
            mvd1 10 svd dv   mvo1 10 svo vtop  mvd2 10 svd dv   mvo2 10 svo vtop
            mvo3 10 svo vtop mvd3 10 svd dv    mvo4 10 svo vtop mvd4 10 svd dv
            mv0b 3 sv0 dv0   mv1b 5 sv1 dv1    mv2b 10 sv2 dv2
        } {
            set x [expr {[mos $nm pfet_01v8_lvt 4 1 $nf $x $yV [list C $src] [list B $drn] [list B dv]] + 0.8}]
        }
        set x [expr {[mos mdvb pfet_01v8_lvt 4 1 1 $x $yV {C vdda} {C vdda} {C vdda}] + 0.8}]
        # steering switches (one W=4 or W=2 finger each; a wider switch is several in parallel): the unit
        # side up into B, vtop or vss down into C, gates from C
        set x [expr {$x + 0.6}]
        foreach {nm W n src drn gn} {
            su0 4 1 d0 vtop b0n   du0 4 1 d0 vss b0
            su1 4 2 d1 vtop b1n   du1 4 2 d1 vss b1
            su2 4 4 d2 vtop b2n   du2 4 4 d2 vss b2
            sv0 2 1 dv0 vtop b0n  dv0 2 1 dv0 vss b0
            sv1 2 1 dv1 vtop b1n  dv1 2 1 dv1 vss b1
            sv2 4 1 dv2 vtop b2n  dv2 4 1 dv2 vss b2
        } {
            for {set i 0} {$i < $n} {incr i} {
                set x [expr {[mos x${nm}_$i pfet_01v8 $W 0.15 1 $x $yV [list B $src] [list C $drn] [list C $gn]] + 0.9}]
            }
        }
        set xV1 [expr {$x - 0.9}]
        rect nwell [expr {$xV0-0.265}] [expr {$yV-0.265}] [expr {$xV1+0.265}] [expr {$yV+5.925}]
        tap $xV0 [expr {$yV+3.0}]; rise C vdda $xV0 [expr {$yV+3.0}]

        # ---- band 0: b-inverters, the V-to-I follower, the V-to-I resistors; all up into C ---------------
        set x 11.0
        foreach {nm dev W k} {ib0p pfet_01v8 0.84 0  ib1p pfet_01v8 0.84 1  ib2p pfet_01v8 0.84 2} {
            if {$k == 0} { set xi0 $x }
            set x [expr {[mos x$nm $dev $W 0.15 1 $x $y0 [list C vdda] [list C b${k}n] [list C b$k]] + 1.0}]
        }
        rect nwell [expr {$xi0-0.265}] [expr {$y0-0.265}] [expr {$x-1.0+0.265}] [expr {$y0+$W+1.925}]
        tap [expr {$x-1.0-0.265}] [expr {$y0+0.9}]
        rise C vdda [expr {$x-1.0-0.265}] [expr {$y0+0.9}]
        set x [expr {$x + 2.5}]
        foreach {nm k} {ib0n 0 ib1n 1 ib2n 2} {
            set x [expr {[mos x$nm nfet_01v8 0.42 0.15 1 $x $y0 [list C vss] [list C b${k}n] [list C b$k]] + 1.0}]
        }
        tap [expr {$x-1.0-0.265}] [expr {$y0+0.9}]
        rise C vss [expr {$x-1.0-0.265}] [expr {$y0+0.9}]
        set x [expr {$x + 1.0}]
        set x [expr {[mos xmv nfet_01v8_lvt 8 1 1 $x $y0 [list C sv] [list C dv] [list C vctrl]] + 1.0}]
        tap [expr {$x-1.0-0.265}] [expr {$y0+4.0}]
        rise C vss [expr {$x-1.0-0.265}] [expr {$y0+4.0}]
        set x [expr {$x + 1.6}]
        foreach {nm dev l b t} {
            xrvd res_high_po_1p41 11.82 svd vdda   xrvo res_high_po_1p41 11.82 svo vdda
            xrv0 res_high_po_0p35 23.16 sv0 vdda   xrv1 res_high_po_0p35 11.10 sv1 vdda
            xrv2 res_high_po_1p41 24.85 sv2 vdda   xrv  res_high_po_0p35 6.43  vss sv
        } {
            set x [expr {[res $nm $dev $l $x $y0 [list C $b] [list C $t] lie] + 1.0}]
        }

        # ---- band 3: unit source resistors (hanging from the rail), bypass switch, filter ----------------
        set x 11.5
        foreach {nm dev l b} {
            xrr  res_high_po_0p35 26.02 sr    xrka res_high_po_1p41 18.26 ska
            xru0 res_high_po_0p35 6.40  su0   xru1 res_high_po_1p41 14.71 su1
            xru2 res_high_po_1p41 6.75  su2
        } {
            set x [expr {[res $nm $dev $l $x $y3 [list A $b] {} hang] + 1.2}]
        }
        set x [expr {$x + 1.0}]
        set x [expr {[mos xmbyp nfet_01v8_lvt 1 0.15 1 $x $y3 [list A ngp] [list A ib] [list A byp]] + 1.5}]
        # xrf: 18 segments of 25 um in series (top joints after even segments, bottom joints after odd ones).
        # LVS adds the lengths (450 um), but each segment brings its own end resistance (the schematic's fit at
        # tt: 0.96 kohm a device), so the drawn resistor is about 17 x 0.96 kohm above the schematic's one.
        set lf 25
        box [g $x]um [g $y3]um [g $x]um [g $y3]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrf l $lf nx 18 guard 1
        for {set i 0} {$i < 17} {incr i} {
            set xa [expr {$x + 0.615 + 0.83 * $i}]
            if {$i % 2 == 0} {
                rect metal1 $xa [expr {$y3 + $lf + 2.59}] [expr {$xa + 0.83 + 0.25}] [expr {$y3 + $lf + 4.695}]
            } else {
                rect metal1 $xa [expr {$y3 + 0.595}] [expr {$xa + 0.83 + 0.25}] [expr {$y3 + 2.7}]
            }
        }
        set c0 [expr {$x + 0.74}]; set c17 [expr {$x + 0.74 + 0.83 * 17}]
        v1 $c0 [expr {$y3 + 1.65}];  rise A ib  $c0 [expr {$y3 + 1.65}]
        v1 $c17 [expr {$y3 + 1.65}]; rise A ngp $c17 [expr {$y3 + 1.65}]
        set x [expr {$x + 0.83 * 18 + 0.5 + 2.0}]
        # xcf: 5 MIM units of 28.52 um; top plates (ngp, met4) strapped below, bottom plates (met3) joined and
        # tied up to the rail
        set ym [expr {$y3 + 2.2}]
        set xm0 $x
        for {set i 0} {$i < 5} {incr i} {
            set xm [expr {$xm0 + 32.0 * $i}]
            box [g $xm]um [g $ym]um [g $xm]um [g $ym]um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcf_$i w 28.52 l 28.52
            rect metal4 [expr {$xm+10}] [expr {$ym-1.6}] [expr {$xm+19}] [expr {$ym+0.6}]
        }
        set xm1 [expr {$xm0 + 32.0 * 4 + 30.38}]
        rect metal4 [expr {$xm0+10}] [expr {$ym-2.2}] [expr {$xm1-11.38}] [expr {$ym-1.2}]
        rect metal3 $xm0 [expr {$ym+28.92}] $xm1 [expr {$RAIL+1.0}]
        for {set xv [expr {$xm0+1.0}]} {$xv < $xm1-1.0} {set xv [expr {$xv+3.0}]} { v2 $xv [expr {$RAIL+0.5}] }
        v3 [expr {$xm0+11.0}] [expr {$ym-1.7}]
        v2 [expr {$xm0+11.0}] [expr {$ym-1.7}]
        rise A ngp [expr {$xm0+11.0}] [expr {$ym-1.7}]
        set xE [g [expr {max($xV1, $xm1, $xP1) + 3.0}]]

        # ---- spine: risers that join the tracks two channels share, at the left edge ---------------------
        # vdda and vtop carry the band's current (up to about 0.5 mA): 1 um wide, two vias at each joint
        rect metal2 1.6 $T(C,vdda) 2.6 $RAIL
        foreach xv {1.85 2.35} { v2 $xv $T(C,vdda); v2 $xv $T(A,vdda) }
        foreach {xs n c1 c2 hw} {3.3 ngp A B 0.13  4.0 ib A B 0.13  4.7 dv B C 0.13  5.7 vtop B C 0.5} {
            rect metal2 [expr {$xs-$hw}] $T($c2,$n) [expr {$xs+$hw}] $T($c1,$n)
            foreach xv [expr {$hw > 0.2 ? [list [expr {$xs-0.25}] [expr {$xs+0.25}]] : $xs}] {
                v2 $xv $T($c1,$n); v2 $xv $T($c2,$n)
            }
            foreach c [list $c1 $c2] {
                lassign $X($c,$n) a b; set X($c,$n) [list [expr {min($a,$xs)}] $b]
            }
        }
        foreach c {A C} { lassign $X($c,vdda) a b; set X($c,vdda) [list 1.85 $b] }

        # ---- pins: met2 squares on the boundary; their tracks run out to them ----------------------------
        set pins [dict create]
        foreach {n c} {vss C vctrl C b0 C b1 C b2 C ib A byp A} {
            lassign $X($c,$n) a b; set X($c,$n) [list 0.2 $b]
            set pin [list metal2 0.0 [expr {$T($c,$n)-0.5}] 1.2 [expr {$T($c,$n)+0.5}]]
            rect {*}$pin
            v2 0.6 $T($c,$n)
            dict set pins $n $pin
        }
        lassign $X(B,vtop) a b; set X(B,vtop) [list $a [expr {$xE-0.2}]]
        set pin [list metal2 [expr {$xE-1.2}] [expr {$T(B,vtop)-0.5}] $xE [expr {$T(B,vtop)+0.5}]]
        rect {*}$pin
        v2 [expr {$xE-0.6}] $T(B,vtop)
        dict set pins vtop $pin
        rect metal2 0.0 $RAIL $xE [expr {$RAIL+2.0}]
        dict set pins vdda [list metal2 0.0 $RAIL $xE [expr {$RAIL+2.0}]]

        # ---- tracks, each as long as its connections -----------------------------------------------------
        foreach key [array names X] {
            lassign $X($key) a b
            set h [expr {$TW($key) / 2.0}]
            rect metal3 [expr {$a-0.2}] [expr {$T($key)-$h}] [expr {$b+0.2}] [expr {$T($key)+$h}]
        }
        set bad [clashes]
        if {[llength $bad]} { error "risers of different nets clash: $bad" }
        set out [dict create]
        dict for {n r} $pins { dict set out $n [concat [lindex $r 0] [lmap v [lrange $r 1 end] {g $v}]] }
        return $out
    }
}

# ==============================================================================================================
# Part 2: the ring core, cell pll_ring_core
# ==============================================================================================================
# pll_ring_core: the ring of pll_ring without its band bank (Magic Tcl, from the kit's device generators).
# Stages, series switches, en devices, the rail MIM, the stopped-state clamp, the en logic, the replica and the
# three restorers. Ports vdda vss en vtop ck ph1 ph2 (vtop is the rail that the bank feeds).
# core::draw builds the cell pll_ring_core and returns its pins as a dict
# {name {layer llx lly urx ury}}, in um in the cell's own frame (vdda, vss: met1 rails along the top and
# bottom edges; en, vtop and ph2 on the top edge, ck and ph1 on the right edge: met2, 1 x 1 um).
# The cell spans x -31.0 .. 58.6, y -6.6 .. 28.4.
#
# Wiring rules of this file: met1 is the devices' own source/drain strips and gate bars. In the stages, met2
# runs horizontal tracks and met3 vertical risers; in the restorer and logic rows the reverse (a met2 riser
# joins an NFET's drain to its PFET's, met3 tracks run in the channel between the rows). met4 reaches the
# MIMs' top plates. Every MOS has the generator's guard ring, whole (two generator rings may not overlap); a
# ring is tied to its body net by a li1 bridge from a source strip, or by mcons onto a rail.

namespace eval core {
    variable pins {}

    # ---- small painting helpers -----------------------------------------------------------------------------
    proc rect {layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
    # straight wires of width w: horizontal at y from x1 to x2, vertical at x from y1 to y2
    proc hw {layer y x1 x2 {w 0.34}} {
        set h [expr {$w / 2.0}]
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
    }
    proc vw {layer x y1 y2 {w 0.34}} {
        set h [expr {$w / 2.0}]
        rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
    }
    proc sq {layer x y s} {
        set h [expr {$s / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    # vias centred at (x, y) with their metal landings
    proc v1 {x y} { sq metal1 $x $y 0.32; sq metal2 $x $y 0.32; sq via1 $x $y 0.26 }
    proc v2 {x y} { sq metal2 $x $y 0.38; sq metal3 $x $y 0.34; sq via2 $x $y 0.28 }
    proc v3 {x y} { sq metal3 $x $y 0.50; sq metal4 $x $y 0.40; sq via3 $x $y 0.32 }
    proc v12 {x y} { v1 $x $y; v2 $x $y }
    # li1 to met1 contact (guard-ring ties, resistor heads)
    proc mc {x y} { sq metal1 $x $y 0.29; sq mcon $x $y 0.17 }
    # li1 bridge from a source strip to its guard ring (the source is the body net)
    proc bridge {x1 x2 y} { rect locali [expr {min($x1,$x2)}] [expr {$y - 0.085}] [expr {max($x1,$x2)}] [expr {$y + 0.085}] }

    # ---- device placement -----------------------------------------------------------------------------------
    # MOS from the generator with its guard ring, lower-left corner of its boundary at (x, y).
    # The generator's strips sit at x + 0.57 + k * pitch (pitch = l + 0.29; 0.48 for l = 0.15 NFETs of two or
    # more fingers, whose gate contacts alternate bottom and top), from y + 0.83 (PFET) or y + 0.785 (NFET) up
    # over w; a finger's gate pad is 0.51 um inside the bottom (and top) edge, midway between its strips.
    variable geo
    proc mos {name type w l nf x y} {
        variable geo
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf m 1 guard 1
        set p [expr {$l + 0.29}]
        if {[string match nfet* $type] && $l < 0.2 && $nf > 1} { set p 0.48 }
        set s0 [expr {[string match pfet* $type] ? 0.83 : 0.785}]
        set h [expr {$w + 2 * $s0}]
        set geo($name) [list $x $y $p [expr {$y + $s0}] [expr {$y + $s0 + $w}] $h]
    }
    # x of strip k; y range of the strips; gate pad centre of finger k, bottom (b) or top (t)
    proc sx {name k} { variable geo; lassign $geo($name) x y p; expr {$x + 0.57 + $k * $p} }
    proc sy0 {name} { variable geo; lindex $geo($name) 3 }
    proc sy1 {name} { variable geo; lindex $geo($name) 4 }
    proc gx {name k} { variable geo; lassign $geo($name) x y p; expr {$x + 0.57 + ($k + 0.5) * $p} }
    proc gy {name side} {
        variable geo; lassign $geo($name) x y p a b h
        expr {$side eq "b" ? $y + 0.51 : $y + $h - 0.51}
    }
    # tie a PFET's guard ring (top edge) up to the vdda rail of its row (at y = yr)
    proc ring2rail {d yr} {
        variable geo
        lassign $geo($d) x y p a b h
        set xt [expr {$x + 0.3}]
        mc $xt [expr {$y + $h}]
        rect metal1 [expr {$xt - 0.145}] [expr {$y + $h}] [expr {$xt + 0.145}] $yr
    }
    proc pin {name layer x1 y1 x2 y2} {
        variable pins
        dict set pins $name [list $layer $x1 $y1 $x2 $y2]
        rect $layer $x1 $y1 $x2 $y2
    }
}

namespace eval core {
    # ---- the ring: three stage columns, side by side at a pitch of 6.48 um ------------------------------------
    # Column k, from the bottom: row A the series switch xne_k, row B the pull-down xn_k, a channel holding the
    # three ring-node tracks, row C the pull-up xp_k with its en device xpe_k beside it. The PFET rows of the
    # three columns share one n-well (body vtop); devices stand 0.5 um apart, and the NFET rows' rings are
    # joined by li1. Every column is wired alike; each ring node's met2 track spans all three columns (and
    # runs on to its coupling MIM), so that x0, x1 and x2 have the same length and load. The node tracks
    # stand 1 um apart, not at the minimum pitch, to cut their coupling to each other.
    variable CP 6.48
    variable yA 0.0
    variable yB 6.07
    variable yC 14.6
    variable ynode {11.8 12.8 13.8}
    proc ynode {k} { variable ynode; lindex $ynode [expr {($k + 3) % 3}] }
    variable ytop_vtop 21.2
    variable ytop_en 21.8
    variable ytop_vdda 22.4
    variable ybot_en -1.0
    variable ybot_vdda -1.6

    proc draw_ring {} {
        variable CP; variable yA; variable yB; variable yC
        variable ytop_vtop; variable ytop_en; variable ytop_vdda; variable ybot_en; variable ybot_vdda
        for {set k 0} {$k < 3} {incr k} {
            set X [expr {$k * $CP}]
            set km [expr {($k + 2) % 3}]
            # row A: en series switch xne_k (lvt, W = 16 as 4 fingers of 4); sources vss, drains s_k
            set ne xne$k
            mos $ne nfet_01v8_lvt 4 0.15 4 $X $yA
            # gate: the bottom pads (fingers 0, 2) and the top pads (1, 3) joined round the right side
            rect metal1 [expr {[gx $ne 0] - 0.145}] [expr {$yA + 0.395}] [expr {$X + 3.05}] [expr {$yA + 0.625}]
            rect metal1 [expr {[gx $ne 1] - 0.145}] [expr {$yA + 4.945}] [expr {$X + 3.05}] [expr {$yA + 5.175}]
            rect metal1 [expr {$X + 2.79}] [expr {$yA + 0.395}] [expr {$X + 3.11}] [expr {$yA + 5.175}]
            v12 [expr {$X + 2.95}] [expr {$yA + 1.0}]
            set yg [expr {$k == 0 ? $ybot_en : $ybot_vdda}]
            vw metal3 [expr {$X + 2.95}] [expr {$yA + 1.0}] $yg
            v2 [expr {$X + 2.95}] $yg
            # sources to vss: met2 across strips 0, 2, 4; strip 0 bridged to the ring; ring to the vss rail
            foreach s {0 2 4} { v1 [sx $ne $s] [expr {$yA + 3.5}] }
            hw metal2 [expr {$yA + 3.5}] [sx $ne 0] [sx $ne 4]
            bridge $X [sx $ne 0] [expr {$yA + 2.7}]
            foreach dx {0.3 1.5 2.7} { mc [expr {$X + $dx}] $yA }
            # drains s_k, up to row B's sources by a met2 riser beside the column
            foreach s {1 3} { v1 [sx $ne $s] [expr {$yA + 2.0}] }
            hw metal2 [expr {$yA + 2.0}] [sx $ne 1] [expr {$X + 3.0}]
            vw metal2 [expr {$X + 3.0}] [expr {$yA + 2.0}] [expr {$yB + 1.43}]

            # row B: pull-down xn_k (lvt, W = 8 as 2 fingers of 4): sources s_k (strips 0, 2), drain x_k (1)
            set n xn$k
            mos $n nfet_01v8_lvt 4 0.15 2 $X $yB
            foreach s {0 2} { v1 [sx $n $s] [expr {$yB + 1.43}] }
            hw metal2 [expr {$yB + 1.43}] [sx $n 0] [expr {$X + 3.0}]
            # gate x_(k-1): bottom pad (finger 0) and top pad (finger 1) joined round the right side
            rect metal1 [expr {[gx $n 0] - 0.145}] [expr {$yB + 0.395}] [expr {$X + 2.05}] [expr {$yB + 0.625}]
            rect metal1 [expr {[gx $n 1] - 0.145}] [expr {$yB + 4.945}] [expr {$X + 2.05}] [expr {$yB + 5.175}]
            rect metal1 [expr {$X + 1.85}] [expr {$yB + 0.395}] [expr {$X + 2.11}] [expr {$yB + 5.175}]
            v12 [expr {$X + 1.95}] [expr {$yB + 4.98}]
            # its ring (vss) joined to row A's ring by li1 down the left side
            rect locali [expr {$X - 0.085}] [expr {$yA + 5.5}] [expr {$X + 0.085}] [expr {$yB + 0.07}]
            vw metal3 [expr {$X + 1.95}] [expr {$yB + 4.98}] [ynode $km]
            v2 [expr {$X + 1.95}] [ynode $km]
            # drain x_k: up to its node track
            v12 [sx $n 1] [expr {$yB + 4.43}]
            vw metal3 [sx $n 1] [expr {$yB + 4.43}] [ynode $k]
            v2 [sx $n 1] [ynode $k]

            # row C: pull-up xp_k (lvt, W = 16 as 4 fingers of 4, L = 0.35): sources vtop, drains x_k
            set p xp$k
            mos $p pfet_01v8_lvt 4 0.35 4 $X $yC
            set pe xpe$k
            mos $pe pfet_01v8_lvt 0.42 0.35 1 [expr {$X + 4.2}] $yC
            # gate x_(k-1): the four bottom pads in one met1 bar, down to the node track
            rect metal1 [expr {[gx $p 0] - 0.155}] [expr {$yC + 0.395}] [expr {[gx $p 3] + 0.155}] [expr {$yC + 0.625}]
            rect metal1 [expr {[gx $p 0] - 0.155}] [expr {$yC + 5.035}] [expr {[gx $p 3] + 0.155}] [expr {$yC + 5.265}]
            rect metal1 [expr {[gx $pe 0] - 0.155}] [expr {$yC + 1.455}] [expr {[gx $pe 0] + 0.155}] [expr {$yC + 1.745}]
            v12 [gx $p 3] [expr {$yC + 0.51}]
            vw metal3 [gx $p 3] [expr {$yC + 0.51}] [ynode $km]
            v2 [gx $p 3] [ynode $km]
            # vtop: sources 0, 2, 4 and xpe's strip 0 on one met2 track, up to the top channel; ring bridged
            set yv [expr {$yC + 1.04}]
            foreach s {0 2 4} { v1 [sx $p $s] $yv }
            v1 [sx $pe 0] $yv
            hw metal2 $yv [sx $p 0] [sx $pe 0]
            v2 [sx $p 0] $yv
            vw metal3 [sx $p 0] $yv $ytop_vtop
            v2 [sx $p 0] $ytop_vtop
            bridge $X [sx $p 0] [expr {$yC + 2.9}]
            # drains x_k: strips 1, 3 and xpe's strip 1, down to the node track
            set yd [expr {$yC + 3.9}]
            foreach s {1 3} { v1 [sx $p $s] $yd }
            v1 [sx $pe 1] $yv
            vw metal2 [sx $pe 1] $yv $yd
            hw metal2 $yd [sx $p 1] [sx $pe 1]
            v2 [expr {$X + 3.5}] $yd
            vw metal3 [expr {$X + 3.5}] $yd [ynode $k]
            v2 [expr {$X + 3.5}] [ynode $k]
            # xpe gate: en for stage 0, vdda (off) for the matching devices of stages 1 and 2
            v12 [gx $pe 0] [expr {$yC + 0.51}]
            set yg [expr {$k == 0 ? $ytop_en : $ytop_vdda}]
            vw metal3 [gx $pe 0] [expr {$yC + 0.51}] $yg
            v2 [gx $pe 0] $yg
        }
        # the three ring-node tracks and the channel tracks, across the three columns
        set x1 0.3
        set x2 [expr {3 * $CP - 0.3}]
        for {set k 0} {$k < 3} {incr k} { hw metal2 [ynode $k] $x1 $x2 }
        hw metal2 $ytop_vtop $x1 $x2
        hw metal2 $ytop_en $x1 $x2
        hw metal2 $ytop_vdda $x1 $x2
        hw metal2 $ybot_en $x1 $x2
        hw metal2 $ybot_vdda $x1 $x2
        # one n-well over the PFET row
        rect nwell -0.265 [expr {$yC - 0.265}] [expr {2 * $CP + 6.245}] [expr {$yC + 5.925}]
        # vss rail (met1) along the bottom ring edges
        rect metal1 -0.5 -0.5 [expr {3 * $CP}] 0.145
    }
}

namespace eval core {
    # ---- restorers: three identical slices, one a row, each NFET under its PFET -------------------------------
    # Sub-columns, left to right: slicer (xs), NAND input o (xc_1), NAND input enr (xc_2), output inverter (xd).
    # A sub-column's gate is one met1 bar from the NFET's top pad to the PFET's bottom pad; its drains one met2
    # riser. The channel between the rows holds the met3 tracks o, c and enr. Sources are bridged to their
    # rings (the body nets); the rings sit on the row's vss rail (y = YR) and vdda rail (y = YR + 10.46).
    proc slice {k XR YR} {
        set YP [expr {$YR + 5.8}]
        set yo [expr {$YR + 3.5}]
        set yc [expr {$YR + 4.2}]
        set ye [expr {$YR + 4.9}]
        # devices (names as in the schematic)
        mos xs${k}n nfet_01v8_lvt 0.75 0.15 1 $XR $YR
        mos xc${k}n1 nfet_01v8 1.5 0.15 1 [expr {$XR + 2.3}] $YR
        mos xc${k}n2 nfet_01v8 1.5 0.15 1 [expr {$XR + 4.6}] $YR
        mos xd${k}n nfet_01v8 1 0.15 1 [expr {$XR + 6.9}] $YR
        mos xs${k}p pfet_01v8_lvt 2 0.35 1 [expr {$XR - 0.1}] $YP
        mos xc${k}p1 pfet_01v8 3 0.15 1 [expr {$XR + 2.3}] $YP
        mos xc${k}p2 pfet_01v8 3 0.15 1 [expr {$XR + 4.6}] $YP
        mos xd${k}p pfet_01v8 2.5 0.15 1 [expr {$XR + 6.9}] $YP
        # gates: N top pad to P bottom pad; the N bottom pads and P top pads grown to the minimum met1 area
        foreach {n p dx} [list xs${k}n xs${k}p 0.79 xc${k}n1 xc${k}p1 3.09 xc${k}n2 xc${k}p2 5.39 xd${k}n xd${k}p 7.69] {
            set x [expr {$XR + $dx}]
            rect metal1 [expr {$x - 0.145}] [expr {[gy $n t] - 0.115}] [expr {$x + 0.145}] [expr {[gy $p b] + 0.115}]
            rect metal1 [expr {$x - 0.145}] [expr {[gy $n b] - 0.185}] [expr {$x + 0.145}] [expr {[gy $n b] + 0.115}]
            rect metal1 [expr {$x - 0.145}] [expr {[gy $p t] - 0.115}] [expr {$x + 0.145}] [expr {[gy $p t] + 0.185}]
        }
        # sources to their rings (li1), rings to the rails (mcons); xc_n1's source is cq, its ring only tied
        foreach d [list xs${k}n xc${k}n2 xd${k}n xs${k}p xc${k}p1 xc${k}p2 xd${k}p] {
            bridge [expr {[sx $d 0] - 0.57}] [sx $d 0] [expr {[sy0 $d] + 0.25}]
        }
        foreach d [list xs${k}n xc${k}n1 xc${k}n2 xd${k}n] { mc [expr {[sx $d 0] - 0.27}] $YR }
        foreach d [list xc${k}p1 xc${k}p2] { mc [expr {[sx $d 0] - 0.27}] [expr {$YP + 4.66}] }
        # the shorter PFETs' rings reach up to the vdda rail in met1
        foreach d [list xs${k}p xd${k}p] { ring2rail $d [expr {$YP + 4.66}] }
        # o: slicer drains (one met2 riser), to xc_1's gate through a stub left of its drain riser
        v1 [sx xs${k}n 1] [expr {$YR + 1.16}]
        v1 [sx xs${k}p 1] [expr {$YP + 1.2}]
        vw metal2 [sx xs${k}n 1] [expr {$YR + 1.16}] [expr {$YP + 1.2}]
        v2 [sx xs${k}n 1] $yo
        set xg [expr {$XR + 2.55}]
        hw metal1 $yo $xg [expr {$XR + 3.09}] 0.29
        v12 $xg $yo
        hw metal3 $yo [sx xs${k}n 1] $xg
        # c: xc_1's drains (one riser), xc_p2's drain (a stub), to xd's gate (a stub)
        v1 [sx xc${k}n1 1] [expr {$YR + 2.0}]
        v1 [sx xc${k}p1 1] [expr {$YP + 1.2}]
        vw metal2 [sx xc${k}n1 1] [expr {$YR + 2.0}] [expr {$YP + 1.2}]
        v2 [sx xc${k}n1 1] $yc
        v1 [sx xc${k}p2 1] [expr {$YP + 1.2}]
        vw metal2 [sx xc${k}p2 1] $yc [expr {$YP + 1.2}]
        v2 [sx xc${k}p2 1] $yc
        set xg [expr {$XR + 7.15}]
        hw metal1 $yc $xg [expr {$XR + 7.69}] 0.29
        v12 $xg $yc
        hw metal3 $yc [sx xc${k}n1 1] $xg
        # cq: xc_n1's source to xc_n2's drain, a met2 track across the NFET row
        v1 [sx xc${k}n1 0] [expr {$YR + 1.2}]
        v1 [sx xc${k}n2 1] [expr {$YR + 1.2}]
        hw metal2 [expr {$YR + 1.2}] [sx xc${k}n1 0] [sx xc${k}n2 1]
        # enr: xc_2's gate through a stub, onto the enr track
        set xg [expr {$XR + 4.85}]
        hw metal1 $ye $xg [expr {$XR + 5.39}] 0.29
        v12 $xg $ye
        # output: xd's drains, one met2 riser (the caller takes it to the pin)
        v1 [sx xd${k}n 1] [expr {$YR + 1.3}]
        v1 [sx xd${k}p 1] [expr {$YP + 1.2}]
        vw metal2 [sx xd${k}n 1] [expr {$YR + 1.3}] [expr {$YP + 1.2}]
        # g: the slicer's gate, from the NFET's bottom pad, onto the row's g track (met3 at YR + 0.47)
        v12 [expr {$XR + 0.79}] [expr {$YR + 0.47}]
        # rails of the row, n-well over its PFETs
        rect metal1 28.7 [expr {$YR - 0.145}] 58.6 [expr {$YR + 0.145}]
        rect metal1 28.7 [expr {$YP + 4.515}] 58.6 [expr {$YP + 4.805}]
        rect nwell [expr {$XR - 0.6}] [expr {$YP - 0.265}] [expr {$XR + 8.8}] [expr {$YP + 4.925}]
        return [sx xd${k}n 1]
    }
}

namespace eval core {
    proc mim {name w x y} {
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    }
    # res_high_po_0p35 drawn as a serpentine of nx series segments of length l (both heads at the bottom)
    proc res {name l nx x y} {
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx snake 1 guard 1
    }

    proc draw {} {
        variable pins; set pins {}
        load pll_ring_core -silent
        set xouts {}
        draw_ring

        # ---- restorers: one row each (rows at YR = -6.0, 5.6, 17.2), from left to right the coupling MIM
        # xcc_k, the slice, the bias resistor xrb_k. Each row is drawn alike, so that g_k (the MIM's bottom
        # plate, the slicer's gate and the resistor's head on one met3 track) is alike in the three restorers.
        # The ring-node tracks end in via stacks beside the stages and reach their MIM's top plate on met4.
        set rows {-6.0 5.6 17.2}
        set XR 30.5
        for {set k 0} {$k < 3} {incr k} {
            set YRk [lindex $rows $k]
            set xs [expr {19.5 + 0.8 * $k}]
            hw metal2 [ynode $k] 19.0 $xs
            v2 $xs [ynode $k]; v3 $xs [ynode $k]
            mim xcc$k 4 22.8 [expr {$YRk - 0.3}]
            set xo [slice $k $XR $YRk]
            # xrb_k: 40 um as 6 segments of 7.25 um (the generator's serpentine extracts as nx x (l - 4.16)
            # + (nx - 1) x 4.29 um, so this is the schematic's 40 um); its heads at the row's bottom, on g's track
            res xrb$k 7.25 6 40.0 [expr {$YRk - 0.3}]
            mc 40.0 $YRk
            # g_k: the MIM's bottom plate, the slicer's gate (its NFET's bottom pad) and the resistor's head
            set yg [expr {$YRk + 0.47}]
            hw metal3 $yg 28.5 40.74
            mc 40.74 $yg; v12 40.74 $yg
            # the resistor's other head: vm, on a met4 line through the three rows
            mc 44.89 $yg; v12 44.89 $yg; v3 44.89 $yg
            # enr: from the met2 riser left of the rows onto the row's enr track
            v2 28.9 [expr {$YRk + 4.9}]
            hw metal3 [expr {$YRk + 4.9}] 28.9 [expr {$XR + 4.85}]
            lappend xouts $xo
        }
        # the node taps: met4 from each node's via stack into its MIM's top plate
        vw metal4 19.5 [ynode 0] -2.6; hw metal4 -2.6 19.5 23.8
        vw metal4 20.3 [ynode 1] 7.5; hw metal4 7.5 20.3 23.8
        vw metal4 21.1 [ynode 2] 19.0; hw metal4 19.0 21.1 23.8
        vw metal4 44.89 [expr {[lindex $rows 0] + 0.47}] [expr {[lindex $rows 2] + 0.47}]
        # rails of the rows joined left of the slices (met2): vdda at x 29.5, vss at x 30.1; enr riser at 28.9
        vw metal2 29.5 4.46 27.66
        foreach y {4.46 16.06 27.66} { v1 29.5 $y }
        vw metal2 30.1 -6.0 17.2
        foreach y {-6.0 5.6 17.2} { v1 30.1 $y }
        # outputs: ck (on met3 over the replica) and ph1 out to the right edge, ph2 up to the top edge; none
        # crosses a g track
        lassign $xouts xo0 xo1 xo2
        v2 $xo0 -0.4
        hw metal3 -0.4 $xo0 58.1
        v2 58.1 -0.4
        pin ck metal2 57.6 -0.9 58.6 0.1
        hw metal2 10.6 $xo1 58.1
        pin ph1 metal2 57.6 10.1 58.6 11.1
        vw metal2 $xo2 24.2 28.23
        pin ph2 metal2 [expr {$xo2 - 0.5}] 27.4 [expr {$xo2 + 0.5}] 28.4

        # replica (vm) right of the first row's resistor, drawn as a slicer with its gate on its drains; its MIM
        # xcvm above it, the top plate on the vm line
        set XQ 46.6; set YR -6.0; set YP -0.2
        mos xrpn nfet_01v8_lvt 0.75 0.15 1 $XQ $YR
        mos xrpp pfet_01v8_lvt 2 0.35 1 [expr {$XQ - 0.1}] $YP
        set xq [expr {$XQ + 0.79}]
        rect metal1 [expr {$xq - 0.145}] [expr {[gy xrpn t] - 0.115}] [expr {$xq + 0.145}] [expr {[gy xrpp b] + 0.115}]
        rect metal1 [expr {$xq - 0.145}] [expr {[gy xrpn b] - 0.185}] [expr {$xq + 0.145}] [expr {[gy xrpn b] + 0.115}]
        rect metal1 [expr {$xq - 0.145}] [expr {[gy xrpp t] - 0.115}] [expr {$xq + 0.145}] [expr {[gy xrpp t] + 0.185}]
        bridge $XQ [sx xrpn 0] [expr {[sy0 xrpn] + 0.25}]
        bridge [expr {$XQ - 0.1}] [sx xrpp 0] [expr {[sy0 xrpp] + 0.25}]
        mc [expr {$XQ + 0.3}] $YR
        ring2rail xrpp [expr {$YP + 4.66}]
        rect nwell [expr {$XQ - 0.6}] [expr {$YP - 0.265}] [expr {$XQ + 2.0}] [expr {$YP + 4.925}]
        v1 [sx xrpn 1] [expr {$YR + 1.16}]
        v1 [sx xrpp 1] [expr {$YP + 1.2}]
        vw metal2 [sx xrpn 1] [expr {$YR + 1.16}] [expr {$YP + 1.2}]
        v1 $xq [expr {$YR + 3.5}]
        v2 [sx xrpn 1] [expr {$YR + 4.2}]; v3 [sx xrpn 1] [expr {$YR + 4.2}]
        hw metal4 [expr {$YR + 4.2}] 44.89 [sx xrpn 1]
        mim xcvm 8 48.6 6.0
        hw metal4 10.0 44.89 49.6
        # xcvm's bottom plate to the second row's vss rail
        rect metal3 48.8 5.4 49.8 6.2
        v2 49.3 5.6; v1 49.3 5.6
        # enr from the NAND (left) on met2 at y = -3.0, past the first row's MIM (not under it) to the riser
        vw metal2 20.0 -3.0 -1.3
        hw metal2 -1.3 20.0 28.9
        vw metal2 28.9 -1.3 22.1

        # ---- en logic: en inverter (xien), delayed-stop NAND (xh); same scheme as a restorer slice -----------
        # Left of the stages, under the rail MIM: en comes from the ring's en riser, enb goes on to the clamp
        # and the delay RC further left, enr leaves on met2 under the stages to the restorers.
        set XL -10.5; set YL -6.0; set YLP -0.2
        mos xienn nfet_01v8 0.42 0.15 1 $XL $YL
        mos xienp pfet_01v8 0.84 0.15 1 $XL $YLP
        mos xhn1 nfet_01v8 1 0.15 1 [expr {$XL + 2.3}] $YL
        mos xhp1 pfet_01v8 1 0.15 1 [expr {$XL + 2.3}] $YLP
        mos xhn2 nfet_01v8 1 0.15 1 [expr {$XL + 4.6}] $YL
        mos xhp2 pfet_01v8 1 0.15 1 [expr {$XL + 4.6}] $YLP
        foreach {n p dx} {xienn xienp 0.79 xhn1 xhp1 3.09 xhn2 xhp2 5.39} {
            set x [expr {$XL + $dx}]
            rect metal1 [expr {$x - 0.145}] [expr {[gy $n t] - 0.115}] [expr {$x + 0.145}] [expr {[gy $p b] + 0.115}]
            rect metal1 [expr {$x - 0.145}] [expr {[gy $n b] - 0.185}] [expr {$x + 0.145}] [expr {[gy $n b] + 0.115}]
            rect metal1 [expr {$x - 0.145}] [expr {[gy $p t] - 0.115}] [expr {$x + 0.145}] [expr {[gy $p t] + 0.185}]
        }
        foreach d {xienn xhn2 xienp xhp1 xhp2} { bridge [expr {[sx $d 0] - 0.57}] [sx $d 0] [expr {[sy0 $d] + 0.25}] }
        foreach d {xienn xhn1 xhn2} { mc [expr {[sx $d 0] - 0.27}] $YL }
        foreach d {xhp1 xhp2} { mc [expr {[sx $d 0] - 0.27}] [expr {$YLP + 2.66}] }
        mc [expr {$XL + 0.3}] [expr {$YLP + 2.5}]
        rect metal1 [expr {$XL - 0.3}] [expr {$YLP + 2.515}] -1.0 [expr {$YLP + 2.805}]
        v12 -1.0 [expr {$YLP + 2.66}]
        rect nwell [expr {$XL - 0.4}] [expr {$YLP - 0.265}] [expr {$XL + 6.5}] [expr {$YLP + 2.925}]
        # enb: inverter drains, to the NAND's first gate, on to the clamp and the delay resistor (met3, y -2.5)
        v1 [sx xienn 1] [expr {$YL + 0.995}]
        v1 [sx xienp 1] [expr {$YLP + 1.2}]
        vw metal2 [sx xienn 1] [expr {$YL + 0.995}] [expr {$YLP + 1.2}]
        v2 [sx xienn 1] -2.5
        hw metal1 -2.5 [expr {$XL + 2.55}] [expr {$XL + 3.09}] 0.29
        v12 [expr {$XL + 2.55}] -2.5
        hw metal3 -2.5 -21.45 [expr {$XL + 2.55}]
        # enr: the NAND's drains, then on met2 (y -3.0) to the restorers
        v1 [sx xhn1 1] [expr {$YL + 1.6}]
        v1 [sx xhp1 1] [expr {$YLP + 1.2}]
        vw metal2 [sx xhn1 1] [expr {$YL + 1.6}] [expr {$YLP + 1.2}]
        v2 [sx xhn1 1] -1.8
        v1 [sx xhp2 1] [expr {$YLP + 1.2}]
        vw metal2 [sx xhp2 1] -1.8 [expr {$YLP + 1.2}]
        v2 [sx xhp2 1] -1.8
        hw metal3 -1.8 [sx xhn1 1] [expr {$XL + 6.2}]
        v2 [expr {$XL + 6.2}] -1.8
        vw metal2 [expr {$XL + 6.2}] -1.8 -3.0
        hw metal2 -3.0 [expr {$XL + 6.2}] 20.0
        # hq: the NAND's series node
        v1 [sx xhn1 0] [expr {$YL + 0.95}]
        v1 [sx xhn2 1] [expr {$YL + 0.95}]
        hw metal2 [expr {$YL + 0.95}] [sx xhn1 0] [sx xhn2 1]
        # eny: the NAND's second gate, to the delay resistor and its MIM (met3, y -3.2)
        hw metal1 -3.2 [expr {$XL + 4.85}] [expr {$XL + 5.39}] 0.29
        v12 [expr {$XL + 4.85}] -3.2
        hw metal3 -3.2 -27.8 [expr {$XL + 4.85}]
        # en: the inverter's gate, to the ring's en riser (met3, y -1.1)
        hw metal1 -1.1 [expr {$XL + 0.25}] [expr {$XL + 0.79}] 0.29
        v12 [expr {$XL + 0.25}] -1.1
        hw metal3 -1.1 [expr {$XL + 0.25}] -1.8

        # ---- stopped-state clamp: lvt switch xmcs (W 16 as 4 x 4) and lvt diode xmcd (W 20 as 4 x 5, L 0.5) ------
        # Beside the en logic (its gate is enb) and under the rail MIM, whose top plate (vtop) it reaches on met4.
        set XM -15.0
        mos xmcs nfet_01v8_lvt 4 0.15 4 $XM $YL
        rect metal1 [expr {[gx xmcs 0] - 0.145}] [expr {$YL + 0.395}] [expr {$XM + 3.11}] [expr {$YL + 0.625}]
        rect metal1 [expr {[gx xmcs 1] - 0.145}] [expr {$YL + 4.945}] [expr {$XM + 3.11}] [expr {$YL + 5.175}]
        rect metal1 [expr {$XM + 2.79}] [expr {$YL + 0.395}] [expr {$XM + 3.11}] [expr {$YL + 5.175}]
        v12 [expr {$XM + 2.95}] -2.5
        mc [expr {$XM + 0.3}] $YL; mc [expr {$XM + 1.5}] $YL
        # drains vtop (met2 at y -4.4, up on met4 to the rail MIM's top plate)
        foreach s {1 3} { v1 [sx xmcs $s] [expr {$YL + 1.6}] }
        hw metal2 [expr {$YL + 1.6}] [sx xmcs 1] [sx xmcs 3]
        v2 [sx xmcs 1] [expr {$YL + 1.6}]; v3 [sx xmcs 1] [expr {$YL + 1.6}]
        vw metal4 [sx xmcs 1] [expr {$YL + 1.6}] 5.6
        # sources cl (met2 at y -3.4) to the diode's drains
        set XD -20.0
        mos xmcd nfet_01v8_lvt 5 0.5 4 $XD $YL
        foreach s {0 2 4} { v1 [sx xmcs $s] [expr {$YL + 2.6}] }
        foreach s {1 3} { v1 [sx xmcd $s] [expr {$YL + 2.6}] }
        hw metal2 [expr {$YL + 2.6}] [sx xmcd 1] [sx xmcs 4]
        # diode: the top pads in one bar, down to its drains
        rect metal1 [expr {[gx xmcd 0] - 0.23}] [expr {$YL + 5.945}] [expr {[gx xmcd 3] + 0.23}] [expr {$YL + 6.175}]
        v1 [gx xmcd 1] [expr {$YL + 6.06}]
        vw metal2 [gx xmcd 1] [expr {$YL + 6.06}] [expr {$YL + 2.6}]
        # diode sources vss
        foreach s {0 2 4} { v1 [sx xmcd $s] [expr {$YL + 1.6}] }
        hw metal2 [expr {$YL + 1.6}] [sx xmcd 0] [sx xmcd 4]
        bridge $XD [sx xmcd 0] [expr {$YL + 3.0}]
        mc [expr {$XD + 0.3}] $YL; mc [expr {$XD + 2.0}] $YL

        # ---- delayed stop: xhr (58 um as 8 x 7.66 um, by the same rule) from enb to eny, xhc (5 x 5 MIM) to vss ----
        set XH -28.0
        res xhr 7.66 8 $XH $YL
        mc [expr {$XH + 0.3}] $YL
        mc [expr {$XH + 0.74}] -3.6
        rect metal1 [expr {$XH + 0.595}] -3.745 [expr {$XH + 0.885}] -3.04
        v12 [expr {$XH + 0.74}] -3.2
        mc [expr {$XH + 6.55}] -3.6
        rect metal1 [expr {$XH + 6.405}] -3.745 [expr {$XH + 6.695}] -2.34
        v12 [expr {$XH + 6.55}] -2.5
        mim xhc 5 -30.6 3.0
        v3 -27.8 -3.2
        vw metal4 -27.8 -3.2 5.0
        vw metal3 -30.3 3.2 -6.2 0.5
        v2 -30.3 -6.2; v1 -30.3 -6.2

        # ---- rail MIM xcd (16 x 16 um, 0.5 pF) left of the stages: top plate vtop, bottom plate vss ------------
        # The top plate is fed from the stages' own vtop track (top channel) on met4; the bottom plate reaches
        # the vss rail through its met4 strip, down beside the en logic.
        mim xcd 16 -22.5 4.5
        variable ytop_vtop; variable ytop_en; variable ytop_vdda
        set yv $ytop_vtop; set yw [expr {$yv + 1.4}]
        hw metal2 $yv -3.6 0.3
        v2 -3.6 $yv; v3 -3.6 $yv
        vw metal4 -3.6 $yv $yw; hw metal4 $yw -3.6 -8.0; vw metal4 -8.0 $yw 20.0
        vw metal4 -4.9 4.7 3.5; hw metal4 3.5 -4.9 -3.3; vw metal4 -3.3 3.5 -6.0
        v3 -3.3 -6.0; v2 -3.3 -6.0; v1 -3.3 -6.0

        # ---- the ring's en and vdda: met3 risers left of the stages join the top and bottom channels ----------
        vw metal3 -1.8 -1.1 27.9
        foreach y [list -1.0 $ytop_en] { hw metal2 $y -1.8 0.3; v2 -1.8 $y }
        vw metal3 -1.0 -1.6 28.0
        foreach y [list -1.6 $ytop_vdda] { hw metal2 $y -1.0 0.3; v2 -1.0 $y }
        v12 -1.0 28.0
        # the ring's vss rail down to the cell's
        rect metal1 -0.5 -6.6 -0.2 0.145

        # ---- rails and pins ---------------------------------------------------------------------------------------
        pin vss metal1 -31.0 -6.6 58.6 -5.855
        pin vdda metal1 -31.0 27.6 58.6 28.4
        v2 -1.8 27.9
        pin en metal2 -2.6 27.4 -1.6 28.4
        vw metal3 9.0 $yv 27.9
        v2 9.0 $yv; v2 9.0 27.9
        pin vtop metal2 8.5 27.4 9.5 28.4
        return $pins
    }
}

# ==============================================================================================================
# Top: pll_ring
# ==============================================================================================================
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

# ---- vtop: met2 from the bank's right-edge pin, at its height, then down onto the core's top-edge pin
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
