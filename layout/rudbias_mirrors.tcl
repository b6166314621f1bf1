# rudbias_mirrors layout: the output mirror array (ip/rudbias_mirrors.sp) on IHP SG13G2, placed from the
# kit's Magic device generators and wired with plain boxes in loops over the placement maps. Run from the
# project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rudbias_mirrors.tcl
# Writes build/layout/rudbias_mirrors.gds (flattened, so that the thick-oxide marker is formed over the
# whole block and bridges the gaps between devices).
#
# Floorplan, top to bottom, every device upright (gate contact on top, source/drain strips below):
#   n-well (VDD): PMOS M1 array (map pmap, dummy ring), PMOS M2 row, PMOS M3 row (and msp), PMOS MC
#                 rows, the sink cells' M4 (PMOS) rows
#   p-substrate:  the source cells' M4 (NMOS) rows, NMOS MC rows, NMOS M3 row (and msn), NMOS M2 row,
#                 NMOS M1 array (map nmap, dummy ring)
# Under every row lies a channel: a substrate (or n-well) tap strip, then Metal2 tracks, the row's
# source/drain nets first (Metal1 stubs down from the strips), the next row's gate nets last (Metal1
# stubs up from the gate contacts), so no stub crosses another. Each net has one Metal3 spine at the
# right; every track of the net runs to it. A cell's M1 drains (X) thus join on tracks of their own.
# Lines are 0.3 um wide (no wide-line spacing applies), tracks and spines on a 0.7 um pitch.
# Supply rejection sets the channels under the two M2 rows, where the outputs run (see "output
# channels" below): a source's output sits at VSS (its load) and its M1 drain X follows VDD, a sink's
# the other way round, so each track there lies beside tracks of its own kind or its own cell's X only,
# and both M2 rows sit at the right, near the spines, with the measured outputs nearest. Under each M4
# row, whose drains G2 belong to the other rail's family, a track of the other rail lies on each side
# of the G2 tracks ("M4 channels" below).

drc off
snap internal
units microns
crashbackups stop
load rudbias_mirrors_h -silent
box values 0 0 0 0

# ---- cells of ip/rudbias_mirrors.sp: name letter family units output M1-gate ------------------------
set cells {
    mn M n 2  nb       nb
    fd F n 2  pb       nb
    s0 a n 10 ISNK50_0 nbf
    s1 b n 10 ISNK50_1 nbf
    s2 c n 10 ISNK50_2 nbf
    s3 d n 10 ISNK50_3 nbf
    s4 H n 20 ISNK100  nbf
    r0 0 n 1  rep0     nbf
    r1 1 n 1  rep1     nbf
    r2 2 n 1  rep2     nbf
    r3 3 n 1  rep3     nbf
    r4 4 n 2  rep4     nbf
    mp P p 10 pb       pb
    p5 S p 50 ISRC50   pbf
    p6 t p 20 ISRC20_0 pbf
    p7 u p 20 ISRC20_1 pbf
    r5 5 p 5  rep5     pbf
    r6 6 p 2  rep6     pbf
    r7 7 p 2  rep7     pbf
}
foreach {c L fam n out g} $cells { set CELL($L) $c; set FAM($c) $fam; set N($c) $n; set OUT($c) $out; set GATE($c) $g }

# ---- placement maps of the M1 units (top row first; D = dummy, gate, drain and source on the rail) -----
# NMOS, 7 x 10 units: every even cell is point-symmetric about the centre (master_n, feeder, ISNK100,
# rep4 share it); each one-unit replica 0..3 sits on its 50 uA sink's centroid, the four replicas round
# the centre so that master_n's centroid is that of the four sinks together.
set nmap {
    "D D D D D D D D D D D D"
    "D b d H d b d b d H b D"
    "D H H d a c H 4 H F H D"
    "D a c H c 3 1 H M H b D"
    "D b d d b b a a c c a D"
    "D a H M H 0 2 d H d b D"
    "D H F H 4 H d b c H H D"
    "D a H c a c a c H c a D"
    "D D D D D D D D D D D D"
}
# PMOS, 9 x 13 units: point-symmetric about the centre unit (rep5), so master_p, ISRC50 and every
# source share one centroid with their replicas; 8 inner dummies fill the grid.
set pmap {
    "D D D D D D D D D D D D D D D"
    "D t S t S t 5 S u S P S u S D"
    "D 7 P S u S t u S P S t S u D"
    "D S u D S P S D t S 5 S t S D"
    "D t S 6 D S u S D t S u S t D"
    "D S u S P u S 5 S u P S u S D"
    "D t S u S t D S u S D 6 S t D"
    "D S t S 5 S t D S P S D u S D"
    "D u S t S P S u t S u S P 7 D"
    "D S u S P S u S 5 t S t S t D"
    "D D D D D D D D D D D D D D D"
}

# ---- centroid check: counts, and the pairs that must share a centroid (in unit pitches) ---------------
proc centroids {map} {
    set R [llength $map]
    set res [dict create]
    for {set r 0} {$r < $R} {incr r} {
        set row [lindex $map $r]
        for {set c 0} {$c < [llength $row]} {incr c} {
            set L [lindex $row $c]
            dict update res $L v { if {![info exists v]} {set v {0 0 0}}
                lassign $v k sx sy; set v [list [incr k] [expr {$sx + $c}] [expr {$sy + $R - 1 - $r}]] }
        }
    }
    return $res
}
set CN [dict merge [centroids $nmap] [centroids $pmap]]
proc cen {args} {
    global CN; set k 0; set sx 0; set sy 0
    foreach L $args { lassign [dict get $CN $L] a b c; incr k $a; set sx [expr {$sx+$b}]; set sy [expr {$sy+$c}] }
    return [list [expr {double($sx)/$k}] [expr {double($sy)/$k}]]
}
foreach {c L fam n out g} $cells {
    lassign [dict get $CN $L] k
    if {$k != $n} { error "placement map: cell $c ($L) has $k units, the netlist $n" }
    puts [format "centroid %-3s %s %2d units at (%5.2f, %5.2f)" $c $L $n {*}[cen $L]]
}
foreach {A B} {F H  4 H  0 a  1 b  2 c  3 d  M {a b c d}  S P  5 S  6 t  7 u} {
    lassign [cen {*}$A] ax ay; lassign [cen {*}$B] bx by
    if {abs($ax-$bx) > 1e-9 || abs($ay-$by) > 1e-9} { error "centroids of $A and $B differ" }
    puts "centroid pair $A / $B coincide"
}

# ---- helpers --------------------------------------------------------------------------------------
proc f {x} { return [format %.3f [expr {round($x*200.0)/200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}
proc via {cut lo hi x y} {
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect $lo [expr {$x-0.13}] [expr {$y-0.15}] [expr {$x+0.13}] [expr {$y+0.15}]
    rect $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
# a device: family w l fingers copies gate-net strip-nets (nf+1 strips, left to right; copies m > 1
# are stacked by the generator, nf = 1, and joined by Metal1 bars 0.6 um outside their strips)
proc dev {fam w l nf m g sd} { return [dict create fam $fam w $w l $l nf $nf m $m g $g sd $sd] }
proc ext {d} { return [expr {[dict get $d m] > 1 ? 0.6 : 0.0}] }
proc dwid {d} { return [expr {[dict get $d nf]*([dict get $d l]+0.38) + 0.30}] }
proc dhgt {d} { dict with d { return [expr {($m-1)*($w+0.73) + $w + 0.37}] } }
set GAP 1.2

# ---- the rows, top to bottom: {region device...} -------------------------------------------------------
set rows {}
proc unitrow {fam line} {
    global CELL OUT GATE
    set r [list $fam]
    foreach L $line {
        if {$fam eq "n"} { set w 7.5; set l 19; set rail VSS } else { set w 2.5; set l 12; set rail VDD }
        if {$L eq "D"} { lappend r [dev $fam $w $l 1 1 $rail [list $rail $rail]]
        } else { set c $CELL($L); lappend r [dev $fam $w $l 1 1 $GATE($c) [list $rail X_$c]] }
    }
    return $r
}
# split n copies into stacks of at most k
proc stacks {n k} { set s [expr {($n + $k - 1)/$k}]; set o {}
    for {set i 0} {$i < $s} {incr i} { lappend o [expr {$n/$s + ($i < $n % $s)}] }; return $o }
proc alt {a b n} { set o {}; for {set j 0} {$j <= $n} {incr j} { lappend o [expr {$j % 2 ? $b : $a}] }; return $o }
proc rep {a n} { return [lrepeat [expr {$n+1}] $a] }
set PC {mp p5 p6 p7 r5 r6 r7}
set NC {s4 s0 s1 s2 s3 mn fd r0 r1 r2 r3 r4}
# ---- output channels: the M2 rows and the tracks under them ---------------------------------------------
# Every nonzero capacitance from a source's output to a node that follows VDD (other cells' X and G2, pb,
# the n-well) injects j w C v_dd into the pin; so does one from a source's X to a node that stays at VSS
# (other sources' outputs), which takes current from M1 before M2. A capacitance from an output to its
# own cell's X only moves current inside the cell as far as the loop holds X (loosely at 1 MHz, near
# its crossing), so it costs little. For the sinks the same holds with VDD and VSS exchanged. So in
# each channel under an M2 row the tracks run in groups of one kind: source outputs (VSS side) beside
# each other or their own X, X, pb and G2 (VDD side) beside each other; the first track lies under the
# rail track and the last over the next row's gate tracks (X of the PMOS M3 row; VSS of the NMOS map's
# dummy row), both of the second kind. The M2 rows are right-aligned (as every row), the measured
# outputs nearest the spines (ISRC20, at 20 uA, the most sensitive to a femtofarad), so the output
# tracks are short; each row's cells run right to left in the order of their tracks top down, so that
# no M1 stub comes down across another cell's track.
# PMOS (sources): VSS side ISRC*, rep5..rep7; VDD side X_*, pb (master_p's gate node).
set PC2 {mp r7 r6 r5 p5 p6 p7}
set TORD(p) {X_p7 ISRC20_1 ISRC20_0 X_p6 X_p5 ISRC50 rep5 X_r5 X_r6 rep6 rep7 X_r7 X_mp pb}
# NMOS (sinks): VDD side ISNK*, rep0..rep4, pb (the feeder's output); VSS side X_*, nb. rep0 has no X
# beside it: it lies between ISNK100 and rep1 (an odd group of three keeps the ends on the VSS side).
# pb is also master_p's gate line, which every source copies: it gets a VDD and a VSS shield track
# (sh:) between it and the feeder's X, whose own loop holds X only loosely at 1 MHz.
set NC2 {mn fd r4 r3 r2 r1 r0 s4 s3 s2 s1 s0}
set TORD(n) {X_s0 ISNK50_0 ISNK50_1 X_s1 X_s2 ISNK50_2 ISNK50_3 X_s3 X_s4 ISNK100 rep0 rep1 X_r1
    X_r0 X_r2 rep2 rep3 X_r3 X_r4 rep4 pb sh:VDD sh:VSS X_fd nb X_mn}

foreach line $pmap { lappend rows [unitrow p $line] }
# PMOS M2: cascode, n fingers of 1 um, strips alternate X and the output
set r {p}; foreach c $PC2 { lappend r [dev p 1.0 0.5 $N($c) 1 G2_$c [alt X_$c $OUT($c) $N($c)]] }; lappend rows $r
set M2ROW(p) [expr {[llength $rows] - 1}]
# PMOS M3: aux amplifier, n copies w=0.8 l=12 stacked (at most 13 high), drain G2, gate X
set r {p}; foreach c $PC { foreach k [stacks $N($c) 13] { lappend r [dev p 0.8 12 1 $k X_$c [list G2_$c VDD]] } }
lappend rows $r
# PMOS MC: gate-oxide cap on G2, n fingers w=5 l=5, all strips on VDD
lappend rows [list p [dev p 5 5 50 1 G2_p5 [rep VDD 50]] [dev p 5 5 5 1 G2_r5 [rep VDD 5]] \
    [dev p 5 5 2 1 G2_r6 [rep VDD 2]] [dev p 5 5 2 1 G2_r7 [rep VDD 2]]]
lappend rows [list p [dev p 5 5 10 1 G2_mp [rep VDD 10]] [dev p 5 5 20 1 G2_p6 [rep VDD 20]] \
    [dev p 5 5 20 1 G2_p7 [rep VDD 20]]]
# sink cells' M4: PMOS w=0.5 l=40 on pb, n copies stacked (at most 10 high), drain G2
set r {p}; foreach c {s4 s0 s1 s2 s3} { foreach k [stacks $N($c) 10] { lappend r [dev p 0.5 40 1 $k pb [list G2_$c VDD]] } }
lappend rows $r; lappend M4ROWS [expr {[llength $rows] - 1}]
set r {p}; foreach c {mn fd r0 r1 r2 r3 r4} { lappend r [dev p 0.5 40 1 $N($c) pb [list G2_$c VDD]] }
lappend rows $r; lappend M4ROWS [expr {[llength $rows] - 1}]
# source cells' M4: NMOS w=0.3 l=100 on nb, stacked (at most 13 high, so every N+ point lies within
# 20 um of the tap strip under its row), drain G2; three stacks a row
set st {}; foreach c $PC { foreach k [stacks $N($c) 13] { lappend st [dev n 0.3 100 1 $k nb [list G2_$c VSS]] } }
for {set i 0} {$i < [llength $st]} {incr i 3} { lappend rows [concat n [lrange $st $i [expr {$i+2}]]]
    lappend M4ROWS [expr {[llength $rows] - 1}] }
# NMOS MC: gate-oxide cap on G2, n fingers w=4.2 l=4.2, all strips on VSS
set r {n}; foreach c {s4 s0 s1 s2} { lappend r [dev n 4.2 4.2 $N($c) 1 G2_$c [rep VSS $N($c)]] }; lappend rows $r
set r {n}; foreach c {s3 mn fd r0 r1 r2 r3 r4} { lappend r [dev n 4.2 4.2 $N($c) 1 G2_$c [rep VSS $N($c)]] }
lappend rows $r
# NMOS M3: aux amplifier, n copies w=1.2 l=19 stacked (at most 10 high), drain G2, gate X
set r {n}; foreach c $NC { foreach k [stacks $N($c) 10] { lappend r [dev n 1.2 19 1 $k X_$c [list G2_$c VSS]] } }
lappend rows $r
# NMOS M2: cascode, n fingers of 1.5 um, strips alternate X and the output
set r {n}; foreach c $NC2 { lappend r [dev n 1.5 0.5 $N($c) 1 G2_$c [alt X_$c $OUT($c) $N($c)]] }; lappend rows $r
set M2ROW(n) [expr {[llength $rows] - 1}]
foreach line $nmap { lappend rows [unitrow n $line] }

# ---- start-up sense copies (drawn last): plain copies on the masters' gate lines --------------------
# XMsn msn nb VSS: w=1.5 l=19, in the NMOS M3 row; XMsp msp pb VDD: w=2.5 l=12, in the PMOS M3 row
# the PMOS M3 row follows the PMOS map and M2 row; the NMOS M3 row precedes the NMOS M2 row and map
set ip3 [expr {[llength $pmap] + 1}]
set in3 [expr {[llength $rows] - [llength $nmap] - 2}]
lset rows $ip3 [concat [lindex $rows $ip3] [list [dev p 2.5 12 1 1 pb {msp VDD}]]]
lset rows $in3 [concat [lindex $rows $in3] [list [dev n 1.5 19 1 1 nb {msn VSS}]]]

# ---- place the devices: x from the left, rows packed top down (y set later) ------------------------------
set NR [llength $rows]
set WMAX 0
for {set i 0} {$i < $NR} {incr i} {
    set x 0.0; set devs {}
    foreach d [lrange [lindex $rows $i] 1 end] {
        set x [expr {$x + [ext $d]}]
        dict set d x0 $x
        lappend devs $d
        set x [expr {$x + [dwid $d] + [ext $d]}]
        set x [expr {$x + $GAP}]
    }
    set REG($i) [lindex $rows $i 0]
    set DEVS($i) $devs
    set XEND($i) [expr {$x - $GAP}]
    if {$XEND($i) > $WMAX} { set WMAX $XEND($i) }
}
# every row right-aligned, beside the spines: each track is only as long as its row needs (the
# extraction puts about a quarter of a Metal2 track's capacitance to the substrate, VSS, even inside the
# n-well, which moves a PMOS cell's X and G2 and the line pbf; output channels, above); a map moves
# as a whole, so its centroids stay
for {set i 0} {$i < $NR} {incr i} { set dx [expr {$WMAX - $XEND($i)}]; set devs {}
    foreach d $DEVS($i) { dict set d x0 [expr {[dict get $d x0] + $dx}]; lappend devs $d }
    set DEVS($i) $devs; set XEND($i) $WMAX }
set XL -1.5
set XR [expr {$WMAX + 1.5}]
set XS [expr {$XR + 2.0}]

# x of every stub that comes down from row i (strips, or the bars of stacked copies)
proc downx {i} { global DEVS; set o {}
    foreach d $DEVS($i) { dict with d {}
        for {set j 0} {$j <= $nf} {incr j} { set cx [expr {$x0 + 0.15 + $j*($l + 0.38)}]
            if {$m > 1} { set cx [expr {$j == 0 ? $cx - 0.6 : $cx + 0.6}] }
            lappend o $cx } }
    return $o }
for {set i 0} {$i < $NR} {incr i} { set DOWNX($i) [downx $i] }
set DOWNX(-1) {}
# a tap contact's Metal1 at x in channel k clears the stubs from the row above by 0.19 um
proc free {k x} { global DOWNX; foreach s $DOWNX([expr {$k-1}]) { if {abs([f $x] - [f $s]) < 0.4399} { return 0 } }; return 1 }

# the rail whose ripple a net follows at 1 MHz: dd (VDD) or ss (VSS); the X and G2 of a PMOS cell, the
# n-well rail and master_p's gate line pb follow VDD, those of an NMOS cell, VSS and nb follow VSS
proc kind {net} { global FAM
    if {$net in {VDD pb pbf}} { return dd }; if {$net in {VSS nb nbf}} { return ss }
    if {[regexp {^(X|G2)_(.*)$} $net -> t c]} { return [expr {$FAM($c) eq "p" ? "dd" : "ss"}] }
    error "net $net: no kind" }
# nets of a row: source/drain nets (first appearance) and gate nets
proc sdnets {i} { global DEVS M2ROW TORD; set o {}
    foreach d $DEVS($i) { foreach n [dict get $d sd] { if {$n ni $o} { lappend o $n } } }
    foreach fam {p n} { if {$i == $M2ROW($fam)} {
        if {[lsort $o] ne [lsort [lsearch -all -inline -not -glob $TORD($fam) sh:*]]} {
            error "track order of the $fam M2 row: $TORD($fam), nets $o" }
        set o $TORD($fam) } }
    return $o }
proc gnets {i} { global DEVS; set o {}
    foreach d $DEVS($i) { set n [dict get $d g]; if {$n ni $o} { lappend o $n } }; return $o }

# ---- channels and rows, top down ------------------------------------------------------------------------
# channel k lies above row k (k = 0..NR); its tap strip's top edge is at ytap, its rail track at ytap-0.85
set P 0.7
set TR {}
proc track {net y} { global TR; lappend TR [list $net $y] }
proc tap {reg y x1 x2 cxs} {
    global XL
    if {$reg eq "n"} { set d hvpsd; set c hvpsc; set m1 m1 } else { set d hvnsd; set c hvnsc; set m1 m1 }
    rect $d $x1 [expr {$y-0.36}] $x2 $y
    foreach cx $cxs {
        rect $c [expr {$cx-0.08}] [expr {$y-0.26}] [expr {$cx+0.08}] [expr {$y-0.10}]
        # Metal1 from the contact down to the rail track, via1 onto it
        rect m1 [expr {$cx-0.13}] [expr {$y-0.10}] [expr {$cx+0.13}] [expr {$y-0.85+0.15}]
        via via1 m1 m2 $cx [expr {$y-0.85}]
    }
}
set ytap 0.0
set NWBOT {}
for {set k 0} {$k <= $NR} {incr k} {
    set reg [expr {$k < $NR ? $REG($k) : $REG([expr {$NR-1}])}]
    if {$k > 0} { set reg $REG([expr {$k-1}]) }
    set rail [expr {$reg eq "n" ? "VSS" : "VDD"}]
    # tap contacts every 5 um (LU.d: no tie diffusion more than 6 um from a contact), each moved right
    # in 0.01 um steps (at most 400) off the stubs that come down from the row above
    set cxs {}
    for {set x [expr {$XL + 0.4}]} {$x < $XR - 0.3} {set x [expr {$x + 5.0}]} {
        for {set t 0} {$t < 400 && ![free $k $x]} {incr t} { set x [expr {$x + 0.01}] }
        if {![free $k $x]} { error "channel $k: no room for a tap contact near x = $x" }
        lappend cxs $x
    }
    lappend cxs [expr {$XR - 0.4}]
    tap $reg $ytap $XL $XR $cxs
    set y [expr {$ytap - 0.85}]
    set CH($k,rail) $y
    track $rail $y
    set CH($k,up) {}
    # M4 channels: a G2 of a source cell follows VDD (its MC holds it there), a sink cell's follows VSS;
    # a capacitance from it to the other rail (the channel's own rail track, nb or pb beside it) moves
    # G2, so the G2 tracks get a shield track of the other rail on each side (G2 to its own rail costs
    # nothing), and a second one, of this channel's rail, where the next row's gate tracks are of that
    # rail's family (the sink cells' G2 of the NMOS MC row under the last source M4 row)
    set m4 [expr {$k > 0 && [lsearch -exact $M4ROWS [expr {$k-1}]] >= 0}]
    set sh [expr {$rail eq "VSS" ? "VDD" : "VSS"}]
    if {$m4} { set y [expr {$y - $P}]; track $sh $y }
    if {$k > 0} { foreach n [sdnets [expr {$k-1}]] {
        if {[string match sh:* $n]} { set y [expr {$y - $P}]; track [string range $n 3 end] $y; continue }
        if {$n eq $rail} { dict set CH($k,up) $n $CH($k,rail); continue }
        set y [expr {$y - $P}]; track $n $y; dict set CH($k,up) $n $y } }
    if {$m4} { set y [expr {$y - $P}]; track $sh $y
        if {$k < $NR && [kind [lindex [gnets $k] 0]] ne [kind $sh]} { set y [expr {$y - $P}]; track $rail $y } }
    # the n-well ends inside the channel below the last PMOS row, 2.4 um above its gate tracks
    if {$k > 0 && $k < $NR && $REG([expr {$k-1}]) eq "p" && $REG($k) eq "n"} {
        set NWBOT [expr {$y - 0.8}]; set y [expr {$y - 2.4}] }
    set CH($k,dn) {}
    if {$k < $NR} { foreach n [gnets $k] { set y [expr {$y - $P}]; track $n $y; dict set CH($k,dn) $n $y } }
    if {$k == $NR} break
    # row k: its top 0.6 um under the channel's last track; devices aligned on their diffusion bottom
    set hmax 0; foreach d $DEVS($k) { set h [dhgt $d]; if {$h > $hmax} { set hmax $h } }
    set Y0($k) [expr {$y - 0.6 - $hmax}]
    set ytap [expr {$Y0($k) - 0.5}]
}
set YBOT [expr {$ytap - 1.0}]

# ---- devices and their stubs ----------------------------------------------------------------------------
proc stub {x ya yb} { rect m1 [expr {$x-0.13}] [expr {min($ya,$yb)}] [expr {$x+0.13}] [expr {max($ya,$yb)}] }
set ndev 0
for {set i 0} {$i < $NR} {incr i} {
    set y0 $Y0($i)
    foreach d $DEVS($i) {
        dict with d {}
        set gen [expr {$fam eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        # the generator's cell has its lower left on the box: poly 0.18 um under the diffusion (NMOS),
        # its n-well 0.62 um round the diffusion (PMOS)
        if {$fam eq "n"} { set ox 0.0; set oy 0.18 } else { set ox 0.62; set oy 0.62 }
        box values [f [expr {$x0-$ox}]]um [f [expr {$y0-$oy}]]um [f [expr {$x0-$ox}]]um [f [expr {$y0-$oy}]]um
        set name D[incr ndev]
        magic::gencell sg13g2::$gen $name w $w l $l nf $nf m $m guard 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates [expr {$nf > 1}]
        select cell $name
        set b [box values]
        set bx [lindex $b 0]; set by [lindex $b 1]
        if {abs($bx - ($x0-$ox)) > 0.006 || abs($by - ($y0-$oy)) > 0.006} {
            error "device $name ($gen w=$w l=$l nf=$nf m=$m) placed at $bx $by, expected [expr {$x0-$ox}] [expr {$y0-$oy}]" }
        select clear
        set fp [expr {$l + 0.38}]
        set dy [expr {$w + 0.73}]
        set ytop [expr {$y0 + ($m-1)*$dy}]
        # source/drain strips: stubs down to the channel below (row i's nets are channel i+1's upper tracks)
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $sd $j]
            set cx [expr {$x0 + 0.15 + $j*$fp}]
            set ty [dict get $CH([expr {$i+1}],up) $net]
            if {$m > 1} {
                # stacked copies: a Metal1 bar 0.6 um outside the strips, a jog to each copy's strip
                set bx [expr {$j == 0 ? $cx - 0.6 : $cx + 0.6}]
                for {set c 0} {$c < $m} {incr c} {
                    set yc [expr {$y0 + $c*$dy}]
                    rect m1 [expr {min($bx,$cx)-0.13}] [expr {$yc+0.07}] [expr {max($bx,$cx)+0.13}] [expr {$yc+$w-0.07}]
                }
                stub $bx [expr {$ytop + $w - 0.07}] [expr {$ty - 0.15}]
                via via1 m1 m2 $bx $ty
            } else {
                stub $cx [expr {$y0 + min($w - 0.07, 0.3)}] [expr {$ty - 0.15}]
                via via1 m1 m2 $cx $ty
            }
        }
        # gate: joined over the stacked copies at the first finger's centre, stub up to the channel above
        set gx [expr {$x0 + 0.15 + 0.5*$fp}]
        set ty [dict get $CH($i,dn) $g]
        stub $gx [expr {$y0 + $w + 0.14}] [expr {$ty + 0.15}]
        via via1 m1 m2 $gx $ty
    }
}

# ---- tracks to the spines --------------------------------------------------------------------------------
set ports {VDD VSS nb pb nbf pbf msn msp ISNK50_0 ISNK50_1 ISNK50_2 ISNK50_3 ISNK100 ISRC50 ISRC20_0
    ISRC20_1 rep0 rep1 rep2 rep3 rep4 rep5 rep6 rep7}
# spines left to right: the long ones in two groups, each beside its own rail (nb beside VSS, pb beside
# VDD: a master's gate line moves every copy, so nb has no VDD-side and pb no VSS-side spine beside it)
set nets [concat {nbf nb VSS VDD pb pbf msp msn} [lrange $ports 8 end]]
foreach {c L fam n out g} $cells { lappend nets X_$c G2_$c }
# a track runs from its leftmost via to its net's spine; the rail from the left end of the taps
proc spx {net} { global nets XS P; set k [lsearch -exact $nets $net]
    if {$k < 0} { error "net $net has no spine" }; return [expr {$XS + $k*$P}] }
# the leftmost via of each track: from the Metal1 stubs drawn above (recorded by y)
foreach t $TR { lassign $t net y; set LEFT($net,[f $y]) $XR }
for {set i 0} {$i < $NR} {incr i} { foreach d $DEVS($i) { dict with d {}
    set fp [expr {$l + 0.38}]
    for {set j 0} {$j <= $nf} {incr j} {
        set n [lindex $sd $j]; set cx [expr {$x0 + 0.15 + $j*$fp}]
        if {$m > 1} { set cx [expr {$j == 0 ? $cx - 0.6 : $cx + 0.6}] }
        set key $n,[f [dict get $CH([expr {$i+1}],up) $n]]
        if {$cx < $LEFT($key)} { set LEFT($key) $cx } }
    set key $g,[f [dict get $CH($i,dn) $g]]
    set gx [expr {$x0 + 0.15 + 0.5*$fp}]
    if {$gx < $LEFT($key)} { set LEFT($key) $gx } } }
foreach t $TR {
    lassign $t net y
    set x1 [expr {$net in {VDD VSS} ? $XL : $LEFT($net,[f $y])}]
    set sx [spx $net]
    rect m2 [expr {$x1-0.15}] [expr {$y-0.15}] [expr {$sx+0.15}] [expr {$y+0.15}]
    via via2 m2 m3 $sx $y
    lappend SPY($net) $y
}
foreach net $nets {
    if {![info exists SPY($net)]} { error "net $net is not used" }
    set sx [spx $net]
    set ya [tcl::mathfunc::min {*}$SPY($net)]; set yb [tcl::mathfunc::max {*}$SPY($net)]
    # at least 0.6 um long (M3.d, 0.144 um^2)
    rect m3 [expr {$sx-0.15}] [expr {$ya-0.3}] [expr {$sx+0.15}] [expr {$yb+0.3}]
    if {$net in $ports} {
        box values [f [expr {$sx-0.1}]]um [f [expr {$yb-0.1}]]um [f [expr {$sx+0.1}]]um [f [expr {$yb+0.1}]]um
        label $net c m3
        select area label
        port make
        select clear
    }
}

# ---- n-well over the PMOS part (rows, channels, the spines beside them: pbf runs over VDD's well) ---------
rect nwell [expr {$XL-1.0}] $NWBOT [expr {[spx G2_r7] + 1.5}] 1.0
# and a finger of it down the spine field under the VDD and pb spines, to the end of pb's (the feeder's
# output in the NMOS M2 channel): pb's spine then lies over VDD's well, not the substrate (VSS), whose
# capacitance would move master_p's gate line and so every source (no diffusion lies in the spine field)
rect nwell [expr {[spx VDD] - 0.35}] [expr {[tcl::mathfunc::min {*}$SPY(pb)] - 1.0}] [expr {[spx pbf] + 0.35}] $NWBOT

puts [format "rudbias_mirrors: %d devices, %.1f x %.1f um" $ndev [expr {[spx G2_r7] + 1.5 - $XL + 1.0}] [expr {1.0 - $YBOT}]]

# ---- flatten and write ------------------------------------------------------------------------------------
flatten rudbias_mirrors
load rudbias_mirrors
file mkdir build/layout
gds write build/layout/rudbias_mirrors.gds
quit -noprompt
