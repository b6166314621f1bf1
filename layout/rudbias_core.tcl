# rudbias_core layout: the beta-multiplier core (ip/rudbias_core.sp) on IHP SG13G2, placed from the kit's
# Magic device generators and wired with plain boxes. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rudbias_core.tcl
# Writes build/layout/rudbias_core.gds (then layout/extblock.py adds EXTBlock over the rppd).
#
# Floorplan, top to bottom (x in um, all devices upright: drain strip left, source strip right):
#   n-tap rail (VDD)
#   P1  PMOS mirror row, fingers w=10 l=10, 12.2 um pitch:  Dp A B O N O B A Dp
#       (XPA, XPB, XPO are two fingers each, XPN one: every unit has its centroid on the middle column)
#   P2  PMOS cascodes w=10 l=3 interdigitated the same way:  Dc CA CB CO CO CB CA Dc,
#       with the sense copy XPS/XPCS on the left and the pcb diode XPB2 on the right
#   n-tap rail (VDD), end of the n-well;  p-tap rail (VSS)
#   N2  NMOS cascodes XNCB XNCA (w=12 l=3), the bias pair XNB XNM (w=1.5 l=10) on the left,
#       the rppd (six 10.8 um strips in series, a dummy strip each side, own p-tap ring) on the right
#   p-tap rail (VSS)
#   N1  M1 and the four M2 units common-centroid, w=12 l=10:  Dn M2 M2 M1 M2 M2 Dn
#   p-tap rail (VSS)
# Dummies: gate tied to the source rail by a Metal2 bridge, drain and source on the rail (LVS drops them).
# Wiring: generator Metal2 strips on every source/drain and gate contact; Metal3 horizontal tracks in
# each row (Via2 down onto the strips); Metal4 risers between rows (Via3). Metal lines are 0.3 um wide,
# so no wide-line spacing applies; rails stack Metal1 to Metal3.

drc off
snap internal
load rudbias_core -silent
box values 0 0 0 0

# ---- helpers ---------------------------------------------------------------------------------------
proc f {x} { return [format %.3f $x] }
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
# device registry: name -> {cx cy w l}
array set DEV {}
proc place {name gen cx cy w l} {
    global DEV
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name w $w l $l nf 1 m 1 guard 0
    select cell $name
    set b [box values]
    set dx [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move [f $dx]um [f $dy]um
    select clear
    set DEV($name) [list $cx $cy $w $l]
}
# terminal positions of an upright generator device
proc Dx {n} { global DEV; lassign $DEV($n) cx cy w l; return [expr {$cx - $l/2.0 - 0.19}] }
proc Sx {n} { global DEV; lassign $DEV($n) cx cy w l; return [expr {$cx + $l/2.0 + 0.19}] }
proc Gx {n} { global DEV; return [lindex $DEV($n) 0] }
proc Gy {n} { global DEV; lassign $DEV($n) cx cy w l; return [expr {$cy + $w/2.0 + 0.22}] }
# a 0.2 um via, its lower metal grown 0.045 um north-south and its upper metal east-west (as the kit's vias)
proc via {cut lo hi x y} {
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect $lo [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
    rect $hi [expr {$x-0.145}] [expr {$y-0.1}] [expr {$x+0.145}] [expr {$y+0.1}]
}
proc via2 {x y} { via via2 m2 m3 $x $y }
proc via3 {x y} { via via3 m3 m4 $x $y }
# Metal3 track at y: a Via2 at each x of vias, the line from the least to the greatest x of vias and more
proc trk {y vias {more {}}} {
    foreach x $vias { via2 $x $y }
    set xs [concat $vias $more]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}
# Metal4 riser at x from y1 to y2, a Via3 at each y of ys (default: both ends)
proc riser {x y1 y2 {ys {}}} {
    if {$ys eq {}} { set ys [list $y1 $y2] }
    rect m4 [expr {$x - 0.15}] [expr {min($y1,$y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1,$y2) + 0.15}]
    foreach y $ys { via3 $x $y }
}
# dummy: Metal2 bridge from the top gate bar to the source strip
proc tie {n} {
    global DEV
    lassign $DEV($n) cx cy w l
    set sx [Sx $n]
    rect m2 [expr {$sx - 0.5}] [expr {$cy + $w/2.0 - 0.3}] [expr {$sx + 0.1}] [expr {[Gy $n] + 0.145}]
}
# tap rail: diffusion, contacts, Metal1, Via1, Metal2, Via2, Metal3, centred on y
proc rail {kind x1 x2 y} {
    if {$kind eq "n"} { set d hvnsd; set c hvnsc } else { set d hvpsd; set c hvpsc }
    rect $d $x1 [expr {$y-0.22}] $x2 [expr {$y+0.22}]
    rect $c [expr {$x1+0.15}] [expr {$y-0.08}] [expr {$x2-0.15}] [expr {$y+0.08}]
    rect m1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    rect via1 [expr {$x1+0.2}] [expr {$y-0.1}] [expr {$x2-0.2}] [expr {$y+0.1}]
    rect m2 [expr {$x1+0.1}] [expr {$y-0.15}] [expr {$x2-0.1}] [expr {$y+0.15}]
    rect via2 [expr {$x1+0.2}] [expr {$y-0.1}] [expr {$x2-0.2}] [expr {$y+0.1}]
    rect m3 [expr {$x1+0.1}] [expr {$y-0.15}] [expr {$x2-0.1}] [expr {$y+0.15}]
}
proc pin {name x y layer} {
    box values [f [expr {$x-0.1}]] [f [expr {$y-0.1}]] [f [expr {$x+0.1}]] [f [expr {$y+0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# ---- placement -------------------------------------------------------------------------------------
set yP1 66.0 ; set yP2 52.0 ; set yN2 32.0 ; set yN1 15.5
set P 12.2                       ;# pitch of the l=10 fingers: keeps 0.98 um between thick-oxide areas
set PC 5.1                       ;# pitch of the l=3 cascode fingers
proc X {k} { return [expr {6.1 + 12.2*$k}] }

# P1: mirror fingers, each w=10 l=10 (XPA, XPB, XPO: w=20 ng=2 as two fingers; XPN: w=10, one finger)
foreach k {0 1 2 3 4 5 6 7 8} n {DP1 PA1 PB1 PO1 PN PO2 PB2F PA2 DP2} {
    place $n sg13_hv_pmos [X $k] $yP1 10 10
}
# P2: cascode fingers w=10 l=3 about the middle column; XPS, XPCS left; XPB2 right
foreach j {0 1 2 3 4 5 6 7} n {DC1 PCA1 PCB1 PCO1 PCO2 PCB2 PCA2 DC2} {
    place $n sg13_hv_pmos [expr {[X 4] + $PC*($j - 3.5)}] $yP2 10 3
}
place PS  sg13_hv_pmos 12.2 $yP2 2 10       ;# sense copy, 1/10 of a unit
place PCS sg13_hv_pmos 24.0 $yP2 2 3        ;# its cascode
place PBD sg13_hv_pmos 92.0 $yP2 2.5 10     ;# XPB2, the pcb diode
# N2: NMOS cascodes and the 5 uA bias pair
place NCB sg13_hv_nmos [expr {[X 4] - $PC/2.0}] $yN2 12 3
place NCA sg13_hv_nmos [expr {[X 4] + $PC/2.0}] $yN2 12 3
place NB  sg13_hv_nmos 18.3 $yN2 1.5 10
place NM  sg13_hv_nmos 30.5 $yN2 1.5 10
# N1: Dn M2 M2 M1 M2 M2 Dn, centred under the mirror's middle column
foreach j {0 1 2 3 4 5 6} n {DN1 M2A M2B M1 M2C M2D DN2} {
    place $n sg13_hv_nmos [expr {18.3 + $P*$j}] $yN1 12 10
}
# rppd: eight 1 um x 10.8 um strips (0 and 7 dummies), p-tap ring (thin-oxide tap: an hv ring leaves a ThickGateOx sliver), single contacts (bar 0)
set xR 85.0
box values 0 0 0 0
set Lr 10.8                                ;# strip length: the schematic's six series XR1..XR6
magic::gencell sg13g2::rppd XR w 1 l $Lr m 1 nx 8 bar 0 guard 1 hv_guard 0
select cell XR
set b [box values]
move [f [expr {$xR - ([lindex $b 0]+[lindex $b 2])/2.0}]]um [f [expr {$yN2 - ([lindex $b 1]+[lindex $b 3])/2.0}]]um
select clear
proc Rx {k} { global xR; return [expr {$xR - 5.18 + 1.48*$k}] }
set yRt [expr {$yN2 + $Lr/2 + 0.24}] ; set yRb [expr {$yN2 - $Lr/2 - 0.24}]   ;# the strips' contact heads

# ---- wells and rails -------------------------------------------------------------------------------
rect nwell -1.0 43.4 110.8 75.2            ;# one n-well for P1 and P2 (VDD)
rail n 0.0 110.0 74.0
rail n 0.0 110.0 44.5
rail p 0.0 110.0 40.5
rail p 0.0 110.0 23.6
rail p 0.0 110.0 7.0
foreach x {0.5 109.5} { riser $x 7.0 40.5 {7.0 23.6 40.5} ; riser $x 44.5 74.0 }

# ---- P1: mirror row ----------------------------------------------------------------------------------
tie DP1 ; tie DP2
trk 70.2 [list [Dx DP1] [Sx DP1] [Sx PA1] [Sx PB1] [Sx PO1] [Sx PN] [Sx PO2] [Sx PB2F] [Sx PA2] [Dx DP2] [Sx DP2]]  ;# VDD
foreach x {24.4 48.8 85.4} { riser $x 70.2 74.0 }
trk 64.8 [list [Dx PA1] [Dx PA2]]                       ;# a1
trk 64.2 [list [Dx PB1] [Dx PB2F]]                      ;# b1
trk 63.6 [list [Dx PO1] [Dx PO2]]                       ;# o1
trk 63.0 [list [Dx PN]] {50.3}                          ;# ncb
trk [Gy PA1] [list [Gx PA1] [Gx PB1] [Gx PO1] [Gx PN] [Gx PO2] [Gx PB2F] [Gx PA2]] {12.8}   ;# kick (gates)

# ---- P2: cascode row ---------------------------------------------------------------------------------
tie DC1 ; tie DC2
trk 55.2 [list [Sx PCA1] [Sx PCA2]] {45.0}              ;# a1
trk 54.6 [list [Sx PCB1] [Sx PCB2]] {47.0}              ;# b1
trk 54.0 [list [Sx PCO1] [Sx PCO2]] {56.5}              ;# o1
riser 45.0 55.2 64.8 ; riser 47.0 54.6 64.2 ; riser 56.5 54.0 63.6
trk 50.4 [list [Dx PCA1] [Dx PCA2]] {56.5}              ;# ng
trk 49.8 [list [Dx PCB1] [Dx PCB2]] {51.2 60.0}         ;# kick
riser 60.0 49.8 [Gy PA1]
trk 49.2 [list [Dx PCO1] [Dx PCO2]]                     ;# nb
trk 52.0 [list [Sx PS] [Dx DC1] [Sx DC1] [Dx DC2] [Sx DC2] [Sx PBD]]   ;# VDD
foreach x {33.0 80.0} { riser $x 44.5 52.0 }
trk 51.4 [list [Dx PS] [Sx PCS]]                        ;# s1
trk 52.6 [list [Dx PCS]] [list [expr {[Dx PCS] + 0.6}]]  ;# sense (0.3 x 0.9 um: Metal3 area)
trk [Gy PCA1] [list [Gx PCA1] [Gx PCB1] [Gx PCO1] [Gx PCO2] [Gx PCB2] [Gx PCA2]] {26.2 87.4 92.6}  ;# pcb (gates)
trk [Gy PS] [list [Gx PS]] {12.8}                       ;# kick at XPS's gate
riser 12.8 [Gy PS] [Gy PA1]
trk [Gy PCS] [list [Gx PCS]] {26.2}                     ;# pcb at XPCS's gate
trk 51.4 [list [Dx PBD]] {87.4}                         ;# pcb at XPB2's drain
trk [Gy PBD] [list [Gx PBD]] {92.6}                     ;# pcb at XPB2's gate
riser 87.4 51.4 [Gy PCA1] ; riser 92.6 [Gy PBD] [Gy PCA1]

# ---- N2: NMOS cascodes and bias pair ---------------------------------------------------------------
trk [Gy NCA] [list [Gx NCB] [Gx NCA]] {18.3 30.5 50.3}  ;# ncb (cascode gates)
riser 50.3 [Gy NCA] 63.0
trk 35.8 [list [Dx NCB]] {51.2}                         ;# kick
riser 51.2 35.8 49.8
trk 36.4 [list [Dx NCA]] {56.5}                         ;# ng
trk 27.6 [list [Sx NCB]] {53.5}                         ;# b2
trk 27.0 [list [Sx NCA]] {58.0}                         ;# a2
# bias pair: XNB diode (drain to gate by a Metal3 L), XNM gate on ncb, sources down to the VSS rail
trk 32.0 [list [Dx NB]]
trk [Gy NB] [list [Gx NB]] [list [Dx NB]]
rect m3 [expr {[Dx NB]-0.15}] 31.85 [expr {[Dx NB]+0.15}] [expr {[Gy NB]+0.15}]
rect m3 [expr {[Gx NB]-0.15}] [expr {[Gy NB]-0.15}] [expr {[Gx NB]+0.15}] [expr {[Gy NCA]+0.15}]
trk [Gy NM] [list [Gx NM]]
rect m3 [expr {[Gx NM]-0.15}] [expr {[Gy NM]-0.15}] [expr {[Gx NM]+0.15}] [expr {[Gy NCA]+0.15}]
trk 32.0 [list [Dx NM]] {26.2}                          ;# pcb
riser 26.2 32.0 [Gy PCA1] [list 32.0 [Gy PCS] [Gy PCA1]]
trk 32.0 [list [Sx NB]] {24.1} ; riser 24.1 23.6 32.0  ;# VSS
trk 32.0 [list [Sx NM]] {36.3} ; riser 36.3 23.6 32.0  ;# VSS

# ---- N1: M1 / M2 common centroid -------------------------------------------------------------------
tie DN1 ; tie DN2
trk [Gy M1] [list [Gx M2A] [Gx M2B] [Gx M1] [Gx M2C] [Gx M2D]] {56.5}   ;# ng (gates)
riser 56.5 [Gy M1] 50.4 [list [Gy M1] 36.4 50.4]
trk 20.0 [list [Dx M2A] [Dx M2B] [Dx M2C] [Dx M2D]] {53.5}              ;# b2
riser 53.5 20.0 27.6
trk 19.4 [list [Sx M2A] [Sx M2B] [Sx M2C] [Sx M2D]] [list [Rx 1]]      ;# b3
trk 18.8 [list [Dx M1]] {58.0}                                          ;# a2
riser 58.0 18.8 27.0
trk 11.0 [list [Dx DN1] [Sx DN1] [Sx M1] [Dx DN2] [Sx DN2]]            ;# VSS
foreach x {30.0 55.5 90.0} { riser $x 7.0 11.0 }

# ---- rppd: six strips in series, b3 at the bottom of strip 1, VSS at the bottom of strip 6 ----------
foreach {a b y} [list 1 2 $yRt  3 4 $yRt  5 6 $yRt  2 3 $yRb  4 5 $yRb] {
    rect m2 [Rx $a] [expr {$y-0.185}] [Rx $b] [expr {$y+0.185}]
}
via2 [Rx 1] $yRb
rect m3 [expr {[Rx 1]-0.15}] [expr {$yRb-0.45}] [expr {[Rx 1]+0.15}] [expr {$yRb+0.15}]   ;# Metal3 area
riser [Rx 1] 19.4 $yRb
# dummy strips 0 and 7 at both ends, and strip 6's far end, to the ring (VSS) in Metal1
# the ring's Metal1 runs l/2 + 0.91 to l/2 + 1.07 um above and below the strips' centre (generator)
set ringT [expr {$yN2 + $Lr/2 + 1.0}] ; set ringB [expr {$yN2 - $Lr/2 - 1.0}]
foreach k {0 7} {
    rect m1 [expr {[Rx $k]-0.15}] [expr {$yRt-0.1}] [expr {[Rx $k]+0.15}] $ringT
    rect m1 [expr {[Rx $k]-0.15}] $ringB [expr {[Rx $k]+0.15}] [expr {$yRb+0.1}]
}
rect m1 [expr {[Rx 6]-0.15}] $ringB [expr {[Rx 6]+0.15}] [expr {$yRb+0.1}]
# ring to the VSS rail below
rect m1 [expr {$xR-0.15}] 23.6 [expr {$xR+0.15}] $ringB

# ---- ports (Metal3, top cell) ----------------------------------------------------------------------
pin VDD 55.0 74.0 metal3
pin VSS 55.0 7.0 metal3
pin nb [Dx PCO1] 49.2 metal3
pin kick 40.0 [Gy PA1] metal3
pin sense [Dx PCS] 52.6 metal3

select top cell
file mkdir build/layout
gds write build/layout/rudbias_core.gds
quit -noprompt
