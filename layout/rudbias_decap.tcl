# rudbias_decap layout: the decoupling block (ip/rudbias_decap.sp) from the kit's Magic generators
# (cap_cmim, rsil). Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rudbias_decap.tcl
# Writes build/layout/rudbias_decap.gds.
#
# Five MIM units in a row, left to right XCA1 XCA2 XCA3 (VDD) XCD1 XCD2 (VDDD), their top plates
# (TopMetal1) joined a group by TopMetal1 bridges. Under XCA2 and XCD1, bottom to top: the supply rail
# (Metal3, 2 um), the group's rsil upright in its own p-tap ring (VSS: rsil's bn), a via stack from the
# rsil's upper end to TopMetal1 and onto the top plate. VSS: the bottom plates (Metal5), joined by Metal5
# bridges; each ring reaches the plate above it by a via stack.

drc off
snap internal
load rudbias_decap -silent
box values 0 0 0 0

# ---- helpers ---------------------------------------------------------------------------------------
proc f {x} { return [format %.3f $x] }
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
# a generator device, its bounding box centred on (cx, cy)
proc place {name cx cy args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    select cell $name
    set b [box values]
    move [f [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0}]]um \
         [f [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]um
    select clear
}
# a square via of side s at (x, y) with its two metals grown by e (Magic arrays the cuts)
proc via {cut lo hi x y {s 0.6} {e 0.2}} {
    set h [expr {$s / 2.0}] ; set g [expr {$h + $e}]
    rect $lo [expr {$x-$g}] [expr {$y-$g}] [expr {$x+$g}] [expr {$y+$g}]
    rect $hi [expr {$x-$g}] [expr {$y-$g}] [expr {$x+$g}] [expr {$y+$g}]
    rect $cut [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# stack from Metal(from) to Metal(to) at (x, y)
proc stack {from to x y} {
    set cuts {via1 via2 via3 via4}
    for {set k $from} {$k < $to} {incr k} {
        if {$k == 5} {
            via via5 m5 m6 $x $y 1.0 0.42      ;# TopVia1: TopMetal1 encloses it by 0.42 um
        } else {
            via [lindex $cuts [expr {$k-1}]] m$k m[expr {$k+1}] $x $y
        }
    }
}
proc pin {name x y layer} {
    box values [f [expr {$x-0.5}]] [f [expr {$y-0.5}]] [f [expr {$x+0.5}]] [f [expr {$y+0.5}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# ---- floorplan -------------------------------------------------------------------------------------
set yRail 1.5            ;# supply rails, Metal3, 0.5 to 2.5
set yR    7.5            ;# rsil centre; its ends (Metal2 pads) at yR -/+ (l/2 + 0.2)
set yT    13.6           ;# stack to the top plate
set yC0   17.0           ;# bottom of the bottom plates
set gap   3.0            ;# between bottom plates (Metal5 0.6 um beside wide lines: M5.f)
# unit: cap, side (um), supply, and for the unit over its group's rsil: rsil, w, l
set units {
    CA1 66.4 VDD  {}
    CA2 66.4 VDD  {RA 4 2}
    CA3 66.4 VDD  {}
    CD1 57.3 VDDD {RD 2 2}
    CD2 57.3 VDDD {}
}
set x0 0.0
set plates {}
foreach {c side net res} $units {
    set wp [expr {$side + 1.2}]                   ;# bottom plate: the MIM and 0.6 um each side
    set cx [expr {$x0 + $wp / 2.0}]
    # Magic's generator stops at 30 um; the kit's deck allows 75 um x 75 um a device (MIM.g)
    place $c $cx [expr {$yC0 + $wp / 2.0}] sg13g2::cap_cmim $c w $side l $side wmax 75 lmax 75
    lappend plates [list $x0 [expr {$x0 + $wp}] $net $cx]
    set x0 [expr {$x0 + $wp + $gap}]
    if {$res eq {}} { continue }
    lassign $res r w l
    # the ring kept 0.8 um from the resistor: the generator's own spacing leaves it within EXTB.c of EXTBlock
    place $r $cx $yR sg13g2::rsil $r w $w l $l m 1 nx 1 bar 0 guard 1 res_diff_spacing 0.8 end_spacing 0.8
    set ye [expr {$l / 2.0 + 0.2}]
    # lower end to the supply rail
    via via2 m2 m3 $cx [expr {$yR - $ye}] 0.2 0.1
    rect m3 [expr {$cx-0.5}] $yRail [expr {$cx+0.5}] [expr {$yR - $ye + 0.1}]
    # upper end up to TopMetal1, then TopMetal1 onto the top plate (which starts 0.8 um inside the plate)
    via via2 m2 m3 $cx [expr {$yR + $ye}] 0.2 0.1
    rect m3 [expr {$cx-0.5}] [expr {$yR + $ye - 0.1}] [expr {$cx+0.5}] $yT
    stack 3 6 $cx $yT
    rect m6 [expr {$cx-1.5}] [expr {$yT-0.92}] [expr {$cx+1.5}] [expr {$yC0 + 3.0}]
    # ring (VSS) out on Metal1 to the left (from the middle of the ring's Metal1), up to Metal5, onto the plate
    set xs [expr {$cx - $w / 2.0 - 3.0}]
    rect m1 [expr {$xs-0.5}] [expr {$yR-0.5}] [expr {$cx - $w / 2.0 - 0.88}] [expr {$yR+0.5}]
    stack 1 5 $xs $yR
    rect m5 [expr {$xs-0.5}] $yR [expr {$xs+0.5}] [expr {$yC0 + 1.0}]
    # the supply rail, 20 um of Metal3 under the rsil, and its port
    rect m3 [expr {$cx-10.0}] [expr {$yRail-1.0}] [expr {$cx+10.0}] [expr {$yRail+1.0}]
    pin $net $cx $yRail metal3
}
# bridges between neighbouring units: Metal5 (bottom plates, VSS) 20 to 30 um up the plates, and
# TopMetal1 (top plates) 40 to 50 um up where both units are of one supply
for {set k 0} {$k < [llength $plates] - 1} {incr k} {
    set xa [lindex $plates $k 1] ; set xb [lindex $plates [expr {$k+1}] 0]
    rect m5 [expr {$xa - 0.5}] [expr {$yC0 + 20.0}] [expr {$xb + 0.5}] [expr {$yC0 + 30.0}]
    if {[lindex $plates $k 2] eq [lindex $plates [expr {$k+1}] 2]} {
        rect m6 [expr {$xa - 1.0}] [expr {$yC0 + 40.0}] [expr {$xb + 1.0}] [expr {$yC0 + 50.0}]
    }
}
pin VSS [expr {[lindex $plates 0 0] + 1.0}] [expr {$yC0 + 25.0}] metal5

select top cell
file mkdir build/layout
gds write build/layout/rudbias_decap.gds
quit -noprompt
