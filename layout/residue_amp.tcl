# residue_amp: the linearized residue amplifier, drawn with Magic's sky130 device generators.
# Run by `make layout` in build/layout/; writes residue_amp.gds there. Sizes and their reasons:
# doc/amp_design.md. Lengths in um; x = 0 is the centre line and the layout is mirror-symmetric
# about it. Rows from the top: M7/M8 in an n-well with a vdd ring, the resistors, M1/M2 (with
# M9/M10 at the ends), M3/M4, and M5/M6 in two rows, inside one vss tap ring, and CS1/CS2 below
# the ring. Each row has its gate buses (metal2) above it and its drain buses below it; metal3
# trunks outside the rows join the buses of one net, the m-side nets on the left and the p-side
# nets on the right.

drc off
snap internal
load residue_amp
box values 0 0 0 0

proc r {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}
proc via1 {x y} { r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} { r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# A tap strip (kind p: ptap to vss, n: ntap to vdd) from (x1, y1) to (x2, y2), 0.5 wide, its
# contacts stopping `inset` short of its ends (0.5 where it meets the ring's sides)
proc tap {kind x1 y1 x2 y2 {inset 0.13}} {
    r ${kind}sd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        set c [list [expr {$x1 + $inset}] [expr {$cy - 0.085}] [expr {$x2 - $inset}] [expr {$cy + 0.085}]]
        set li [list [expr {$x1 + $inset - 0.08}] [expr {$cy - 0.085}] [expr {$x2 - $inset + 0.08}] [expr {$cy + 0.085}]]
        set m1 [list $x1 [expr {$cy - 0.2}] $x2 [expr {$cy + 0.2}]]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        set c [list [expr {$cx - 0.085}] [expr {$y1 + $inset}] [expr {$cx + 0.085}] [expr {$y2 - $inset}]]
        set li [list [expr {$cx - 0.085}] [expr {$y1 + $inset - 0.08}] [expr {$cx + 0.085}] [expr {$y2 - $inset + 0.08}]]
        set m1 [list [expr {$cx - 0.2}] $y1 [expr {$cx + 0.2}] $y2]
    }
    r li {*}$li
    r ${kind}sc {*}$c
    r mcon {*}$c
    r m1 {*}$m1
}
proc htap {kind y} { global XR; tap $kind -$XR [expr {$y - 0.25}] $XR [expr {$y + 0.25}] 0.5 }

# DEVICES: kind w l nf for each unit; the pairs are split into units of 2 (M5/M6: 4) fingers,
# and each row ends in a one-finger dummy with every terminal on the row's supply
array set DEV {
    p7 {pfet 6 1 2}     p7d {pfet 6 1 1}
    n1 {nfet 2 0.3 2}   n1d {nfet 2 0.3 1}
    n3 {nfet 2.7 0.4 2} n3d {nfet 2.7 0.4 1}
    n5 {nfet 2 0.3 4}   n9  {nfet 1 0.15 1}
}
proc cell {type} {
    global DEV CELL
    if {![info exists CELL($type)]} {
        lassign $DEV($type) kind w l nf
        set CELL($type) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
            w $w l $l nf $nf guard 0 topc 1 botc 0]
        load residue_amp
    }
    return $CELL($type)
}
# Generator geometry about the cell origin: finger pitch l + 0.29 (contact and its spacing),
# diffusion centred 0.155 (nfet) or 0.18 (pfet) below it, gate-contact metal 0.39 (0.435) above it
proc geom {type} {
    global DEV
    lassign $DEV($type) kind w l nf
    set yc [expr {$kind eq "pfet" ? -0.18 : -0.155}]
    set pad [expr {$kind eq "pfet" ? 0.435 : 0.39}]
    return [list $nf [expr {$l + 0.29}] [expr {$yc - $w / 2.0}] [expr {$yc + $w / 2.0 + $pad}]]
}

# Bus points: BUS(net,y) lists the x of each via1 on the bus of that net at that height
proc drop {net x y} { global BUS; via1 $x $y; lappend BUS($net,$y) $x }

# One row of units, left to right with 0.4 um between diffusions, centred on x = 0.
# units: {type gate {strip nets from the left}}; the supply net goes straight to the taps.
# gates: gate buses from the row up; drains: buses from the row down. Returns the lower tap's y.
proc row {kind ytop units gates drains {gap 0.4}} {
    set supply [expr {$kind eq "n" ? "vdd" : "vss"}]
    set g0 [expr {$ytop - 0.75 - 0.6 * ([llength $gates] - 1)}]
    set bartop [expr {$g0 - 0.4}]
    set width [expr {-$gap}]
    foreach u $units {
        lassign [geom [lindex $u 0]] nf p
        set width [expr {$width + $nf * $p + 0.29 + $gap}]
    }
    set x [expr {-$width / 2.0}]
    set ybot 1e9
    set placed {}
    foreach u $units {
        lassign $u type gate nets
        lassign [geom $type] nf p ydiff padtop
        set hw [expr {$nf * $p / 2.0 + 0.145}]
        set cx [expr {$x + $hw}]
        set oy [expr {$bartop - $padtop}]
        box values 0 0 0 0
        getcell [cell $type] child 0 0 parent [format %.3fum $cx] [format %.3fum $oy]
        set ybot [expr {min($ybot, $oy + $ydiff)}]
        lappend placed [list $cx $oy $nf $p $ydiff $gate $nets]
        set x [expr {$cx + $hw + $gap}]
    }
    set t0 [expr {$ybot - 0.45}]
    set ytap [expr {$t0 - 0.6 * ([llength $drains] - 1) - 0.75}]
    htap $kind $ytap
    foreach u $placed {
        lassign $u cx oy nf p ydiff gate nets
        # gate: join the contacts, then one stub up to its bus or to the upper tap
        set half [expr {($nf - 1) * $p / 2.0}]
        if {$nf > 1} { r m1 [expr {$cx - $half}] [expr {$bartop - 0.23}] [expr {$cx + $half}] $bartop }
        if {$gate eq $supply} {
            r m1 [expr {$cx - 0.13}] [expr {$bartop - 0.1}] [expr {$cx + 0.13}] $ytop
        } else {
            set y [expr {$g0 + 0.6 * [lsearch $gates $gate]}]
            r m1 [expr {$cx - 0.13}] [expr {$bartop - 0.1}] [expr {$cx + 0.13}] [expr {$y + 0.19}]
            drop $gate $cx $y
        }
        # sources and drains: stubs down to their buses or to the lower tap
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$cx + ($k - $nf / 2.0) * $p}]
            set net [lindex $nets $k]
            set top [expr {$oy + $ydiff + 0.1}]
            if {$net eq $supply} {
                r m1 [expr {$xs - 0.13}] $ytap [expr {$xs + 0.13}] $top
            } else {
                set y [expr {$t0 - 0.6 * [lsearch $drains $net]}]
                r m1 [expr {$xs - 0.13}] [expr {$y - 0.19}] [expr {$xs + 0.13}] $top
                drop $net $xs $y
            }
        }
    }
    return $ytap
}

# FLOORPLAN
set XR 19.0            ;# centre of the ring's sides
# metal3 trunks: m-side nets on the left, p-side on the right, mirrored
array set TRUNK {vxm -15.5 vxp 15.5 s1 -16.3 s2 16.3 gxm -17.1 gxp 17.1 outp -17.9 outn 17.9}

# Row P: M7 (A) and M8 (B), common centroid ABBAABBA, in the n-well with the vdd ring
set A {p7 vbp {vdd vxm vdd}}
set B {p7 vbp {vdd vxp vdd}}
set D {p7d vdd {vdd vdd}}
set ntop 0.0
htap n $ntop
set nbot [row n $ntop [list $D $A $B $B $A $A $B $B $A $D] {vbp} {vxm vxp}]
tap n [expr {-$XR - 0.25}] $nbot [expr {-$XR + 0.25}] $ntop
tap n [expr {$XR - 0.25}] $nbot [expr {$XR + 0.25}] $ntop
r nwell [expr {-$XR - 0.65}] [expr {$nbot - 0.65}] [expr {$XR + 0.65}] [expr {$ntop + 0.65}]

# Row R: RG1 D RL1 R_S RL2 D RG2, vertical, their heads under the buses. A head meets its bus
# through a via on a metal1 tab beside it (the head is covered by the generator's contacts)
set ptop [expr {$nbot - 1.1}]
htap p $ptop
set yr [expr {$ptop - 6.25}]
set pbot [expr {$yr - 6.25}]
htap p $pbot
foreach {name type l x} {
    RG1 5p73 0.51 -9.39  DL 1p41 5 -4.82  RL1 1p41 5 -2.41  RS 1p41 5.8 0
    RL2 1p41 5 2.41     DR 1p41 5 4.82   RG2 5p73 0.51 9.39
} {
    set w [expr {$type eq "5p73" ? 5.73 : 1.41}]
    set c [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$type w $w l $l guard 0]
    load residue_amp
    box values 0 0 0 0
    getcell $c child 0 0 parent [format %.3fum $x] [format %.3fum $yr]
    set HEAD($name) [list $x [expr {$w / 2.0 - 0.05}] [expr {$l / 2.0 - 0.05}]]
}
# tabs: name, top or bottom head, side, net, bus height above or below the row's centre
proc tab {name end side net dy} {
    global HEAD yr
    lassign $HEAD($name) x hw
    set y [expr {$yr + $end * $dy}]
    set edge [expr {$x + $side * $hw}]
    r m1 [expr {min($edge - $side * 0.1, $edge + $side * 0.39)}] [expr {$y - 0.16}] \
         [expr {max($edge - $side * 0.1, $edge + $side * 0.39)}] [expr {$y + 0.16}]
    drop $net [expr {$edge + $side * 0.2}] $y
}
tab RL1 1 -1 vdd 4.15
tab RL2 1 1 vdd 4.15
tab RS 1 -1 s1 3.6
tab RS -1 1 s2 3.6
tab RL1 -1 -1 outp 4.15
tab RL2 -1 1 outn 4.15
foreach {name end net} {RG1 1 vxm RG2 1 vxp RG1 -1 gxm RG2 -1 gxp} {
    lassign $HEAD($name) x hw hl
    set y [expr {$yr + $end * 3.05}]
    r m1 [expr {$x - 0.2}] [expr {min($yr + $end * ($hl + 1.5), $y + $end * 0.19)}] \
         [expr {$x + 0.2}] [expr {max($yr + $end * ($hl + 1.5), $y + $end * 0.19)}]
    drop $net $x $y
}
# dummies: both heads to the taps above and below
foreach name {DL DR} {
    lassign $HEAD($name) x hw hl
    r m1 [expr {$x - 0.4}] $pbot [expr {$x + 0.4}] [expr {$yr - $hl - 1.0}]
    r m1 [expr {$x - 0.4}] [expr {$yr + $hl + 1.0}] [expr {$x + 0.4}] $ptop
}
# vdd: two straps from the R_L bus up to tabs under the n-well ring
foreach x {-1.2 1.2} {
    r m1 [expr {$x - 0.13}] [expr {$nbot - 0.59}] [expr {$x + 0.13}] [expr {$nbot - 0.1}]
    via1 $x [expr {$nbot - 0.4}]
    r m2 [expr {$x - 0.16}] [expr {$yr + 4.15}] [expr {$x + 0.16}] [expr {$nbot - 0.2}]
}

# Row 2: M1 (A) and M2 (B) common centroid, dummies, M9 and M10 at the ends. The pd bus runs
# between the input buses, which keeps inp and inn from coupling (each load is on a top plate)
set A {n1 inp {s1 vxm s1}}
set B {n1 inn {s2 vxp s2}}
set D {n1d vss {vss vss}}
set y [row p $pbot [list {n9 pd {vss vxm}} $D $A $B $B $A $A $B $B $A $D {n9 pd {vxp vss}}] \
    {inp pd inn} {vxm vxp s1 s2}]
# Row 3: M3 (A) and M4 (B) common centroid
set A {n3 gxm {vss s1 vss}}
set B {n3 gxp {vss s2 vss}}
set D {n3d vss {vss vss}}
set y [row p $y [list $D $A $B $B $A $A $B $B $A $D] {gxp gxm} {s2 s1}]
# Rows 5a, 5b: M5 (A) and M6 (B) interdigitated, crossed between the rows. The order of the bus
# pairs alternates from row to row, so that each side sees the same wiring on the whole
set A {n5 gxm {vss outp vss outp vss}}
set B {n5 gxp {vss outn vss outn vss}}
set D {n1d vss {vss vss}}
set y [row p $y [list $D $A $B $A $B $B $A $B $A $D] {gxm gxp} {outp outn}]
set y [row p $y [list $D $B $A $B $A $A $B $A $B $D] {gxp gxm} {outn outp}]
set pend $y
tap p [expr {-$XR - 0.25}] $pend [expr {-$XR + 0.25}] $ptop
tap p [expr {$XR - 0.25}] $pend [expr {$XR + 0.25}] $ptop

# Row C: CS1 (bottom plate s1) on the left and CS2 (bottom plate s2) mirrored on the right, below
# the ring. Each top plate reaches the far trunk on a metal4 rail, CS1's above the pair and CS2's
# below it, so that the rails never cross. The generator's bottom-plate strip on metal4 stays unused
set yc [expr {$pend - 7.55}]
set ya [expr {$yc + 6.0}]
set yb [expr {$yc - 6.0}]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10 guard 0]
load residue_amp
foreach {x flip} {-7 0 7 1} {
    box values 0 0 0 0
    getcell $mim child 0 0 parent [format %.3fum $x] [format %.3fum $yc]
    if {$flip} { sideways }
}
# bottom plates to their own trunks
r m3 [expr {$TRUNK(s1) - 0.2}] [expr {$yc - 1.0}] -12.8 [expr {$yc + 1.0}]
r m3 12.8 [expr {$yc - 1.0}] [expr {$TRUNK(s2) + 0.2}] [expr {$yc + 1.0}]
lappend TY(s1) $yb
lappend TY(s2) $yc
# top plates across to the other trunk
r m4 -8.0 [expr {$yc + 4.0}] -6.0 [expr {$ya + 0.3}]
r m4 -8.0 [expr {$ya - 0.3}] [expr {$TRUNK(s2) + 0.3}] [expr {$ya + 0.3}]
via3 $TRUNK(s2) $ya
r m4 6.0 [expr {$yb - 0.3}] 8.0 [expr {$yc - 4.0}]
r m4 [expr {$TRUNK(s1) - 0.3}] [expr {$yb - 0.3}] 8.0 [expr {$yb + 0.3}]
via3 $TRUNK(s1) $yb

# BUSES AND TRUNKS
foreach key [array names BUS] {
    lassign [split $key ,] net y
    set xs $BUS($key)
    if {[info exists TRUNK($net)]} {
        lappend xs $TRUNK($net)
        via2 $TRUNK($net) $y
        lappend TY($net) $y
    }
    r m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.16}] \
         [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.16}]
}
foreach net [array names TY] {
    set x $TRUNK($net)
    r m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$TY($net)] - 0.2}] \
         [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$TY($net)] + 0.2}]
}

# LABELS: ports in the schematic's order, then the inner nets that the benches probe. A net is
# labelled on the end of its trunk, or else on the left end of its bus, clear of the vias.
proc mark {net {port 0}} {
    global TRUNK TY BUS
    if {[info exists TRUNK($net)]} {
        set layer m3; set x $TRUNK($net); set y [expr {[tcl::mathfunc::min {*}$TY($net)] - 0.17}]
    } else {
        set key [lindex [array names BUS $net,*] 0]
        set layer m2; set x [expr {[tcl::mathfunc::min {*}$BUS($key)] - 0.17}]; set y [lindex [split $key ,] 1]
    }
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    if {$port} { port make $port }
}
box values 0 [format %.3fum [expr {$ntop + 0.15}]] 0 [format %.3fum [expr {$ntop + 0.15}]]
label vdd c m1
port make 1
box values 0 [format %.3fum [expr {$pend - 0.15}]] 0 [format %.3fum [expr {$pend - 0.15}]]
label vss c m1
port make 2
set k 3
foreach net {inp inn outp outn vbp pd} { mark $net $k; incr k }
foreach net {vxm vxp s1 s2 gxm gxp} { mark $net }

select top cell
gds write residue_amp
quit -noprompt
