# pll_ring_bank: layout of the ring's band bank (everything that sources the starving current into vtop),
# drawn by hand from the kit's device generators. Schematic: subcircuit pll_ring_bank in circuits/pll_ring.spice.
#
# Run alone:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_bank.tcl
# It writes build/layout/pll_ring_bank.gds. The ring's top script sets ::ring_top, sources this file and calls
# bank::draw, which builds the cell and returns its pins as a dict {name {layer llx lly urx ury}} in um.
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

if {![info exists ::ring_top]} {
    set pins [bank::draw]
    dict for {n r} $pins {
        lassign $r layer x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $n c $layer
        port make
    }
    select top cell
    puts "pll_ring_bank: [box size] (internal units), pins: $pins"
    file mkdir build/layout
    gds write build/layout/pll_ring_bank.gds
    quit -noprompt
}
