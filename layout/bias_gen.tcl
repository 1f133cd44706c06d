# SIZES
# W is the whole width over nf fingers, as in the schematic; nets are drain gate source bulk
set mos {
    M1  pfet 1    0.15 1  {enb en vdd vdd}
    M2  nfet 0.5  0.15 1  {enb en vss vss}
    M3  pfet 4    1    1  {nb np vdd vdd}
    M4  pfet 4    1    1  {np np vdd vdd}
    M5  nfet 2    1    1  {nb nb vss vss}
    M6  nfet 8    1    4  {np nb nr vss}
    M7  pfet 0.42 1    1  {su enb vdd vdd}
    M8  nfet 16   0.5  4  {su nb vss vss}
    M9  nfet 1    0.5  1  {np su vss vss}
    M10 pfet 1    0.15 1  {np en vdd vdd}
    M11 pfet 1    0.15 1  {vbp en vdd vdd}
    M12 pfet 1    0.15 1  {dm en vdd vdd}
    M13 pfet 1    0.15 1  {bm en vdd vdd}
    M14 nfet 1    0.15 1  {nb enb vss vss}
    M15 nfet 1    0.15 1  {su enb vss vss}
    M16 nfet 1    0.15 1  {xr enb vss vss}
    M17 nfet 1    0.15 1  {g enb vss vss}
    M18 nfet 1    0.15 1  {vcmi enb vrefp vss}
    M19 pfet 6    1    1  {g vbp vdd vdd}
    M20 nfet 2    0.3  1  {xr g s1r vss}
    M21 nfet 2.7  0.4  1  {s1r xr vss vss}
    M22 nfet 2    0.3  1  {outr xr vss vss}
    M23 pfet 4    1    1  {dm dm vdd vdd}
    M24 pfet 4    1    1  {vbpo dm vdd vdd}
    M25 lvt  4    1    1  {dm vrefp sa1 vss}
    M26 lvt  4    1    1  {vbpo outr sb1 vss}
    M27 lvt  4    1    1  {dm vrefn sa2 vss}
    M28 lvt  4    1    1  {vbpo outr sb2 vss}
    M29 nfet 4    1    1  {sa1 nb vss vss}
    M30 nfet 4    1    1  {sb1 nb vss vss}
    M31 nfet 4    1    1  {sa2 nb vss vss}
    M32 nfet 4    1    1  {sb2 nb vss vss}
    M33 pfet 80   0.5  16 {bm bm vdd vdd}
    M34 pfet 80   0.5  16 {vcmi bm vdd vdd}
    M35 nfet 20   0.5  2  {bm gf bt vss}
    M36 nfet 20   0.5  2  {vcmi vfb bt vss}
    M37 nfet 96   1    48 {bt nt vss vss}
    M38 pfet 6    1    1  {nt vbp vdd vdd}
    M39 nfet 6    1    3  {nt nt vss vss}
    M40 nfet 1    0.15 1  {nt enb vss vss}
    M41 pfet 6    1    1  {gf vbp vdd vdd}
    M42 nfet 2    0.3  1  {xf gf s1f vss}
    M43 nfet 2.7  0.4  1  {s1f xf vss vss}
    M44 nfet 1    0.15 1  {gf enb vss vss}
}

# res_high_po: body width and length, units in series, nets at the two ends
set res {
    R1  1p41 1.41 70  1  {vss nr}
    R2  0p35 0.35 16  1  {g xr}
    R35 0p35 0.35 53  1  {sb1 sa1}
    R36 0p35 0.35 53  1  {sb2 sa2}
    RT1 5p73 5.73 0.51 1 {vbp vbpo}
    RT2 5p73 5.73 0.51 1 {vfb vcmi}
    RL  1p41 1.41 5   32 {outr vdd}
    R37 0p35 0.35 16  1  {gf xf}
}

# MIM arrays of 3 x 3 um units: columns, rows, top plate, bottom plate
set mim {
    C1 2 13 vdd vbp
    C2 5 5  vcmi vss
}

# FLOORPLAN
# Each row starts with the edge its devices line up on
set rows {
    {bottom M19 M23 M24 M33 M34 M1 M10 M11 M12 M13 M7 M3 M4 M38 M41}
    {bottom M17 M20 M16 M21 M22 M25 M26 M28 M27 M2 M14 M15 M18 M44 M42 M43}
    {top R2 M35 M36 RL RT1 RT2}
    {bottom M29 M30 M31 M32 M39 M37 M40}
    {bottom M9 M8 M5 M6}
    {bottom R1 R35 R36 R37}
}
# The common-mode pairs are turned so that outr meets M22 and the replica load in one channel
set turned {M25 M26 M27 M28}
set gap 1.5         ;# between guard rings
set track_pitch 0.8
set spine_pitch 2.0

# HELPERS
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Box values are in Magic's internal units of 5 nm
proc center {inst} {
    select cell $inst
    set b [box values]
    select clear
    return [list [expr {([lindex $b 0] + [lindex $b 2]) * 0.0025}] [expr {([lindex $b 1] + [lindex $b 3]) * 0.0025}]]
}

proc half_size {inst} {
    set fixed [cellname list property [instance list celldef $inst] FIXED_BBOX]
    return [list [expr {[lindex $fixed 2] * 0.005}] [expr {[lindex $fixed 3] * 0.005}]]
}

proc shift {inst dx dy} {
    select cell $inst
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
}

# Terminals as {net x y up|down}, relative to the device centre
proc terminals {name} {
    global device turned
    lassign [half_size $name] hx hy
    lassign $device($name) kind w l count nets type
    set ends {}
    if {$kind eq "mos"} {
        lassign $nets drain gate source bulk
        set pitch [expr {$l + 0.29}]
        set finger [expr {double($w) / $count}]
        # With no bottom gate contact the diffusion sits below the centre of the guard ring
        set middle [expr {$type eq "pfet" ? -0.18 : -0.155}]
        for {set i 0} {$i <= $count} {incr i} {
            lappend ends [list [expr {$i % 2 ? $source : $drain}] [expr {($i - $count / 2.0) * $pitch}] $middle down]
        }
        for {set i 0} {$i < $count} {incr i} {
            lappend ends [list $gate [expr {($i - ($count - 1) / 2.0) * $pitch}] [expr {$middle + $finger / 2 + 0.25}] up]
        }
    } else {
        lassign $nets top bottom
        set bulk vss
        set pitch [expr {$w + 0.48}]
        set head [expr {$l / 2.0 + 1.0}]
        set x0 [expr {-($count - 1) / 2.0 * $pitch}]
        lappend ends [list $top $x0 $head up]
        set y [expr {$count % 2 ? -$head : $head}]
        lappend ends [list $bottom [expr {-$x0}] $y [expr {$count % 2 ? "down" : "up"}]]
    }

    # turned devices
    if {[lsearch $turned $name] >= 0} {
        set flipped {}
        foreach end $ends {
            lassign $end net x y dir
            lappend flipped [list $net [expr {-$x}] [expr {-$y}] [expr {$dir eq "up" ? "down" : "up"}]]
        }
        set ends $flipped
    }
    lappend ends [list $bulk -$hx 0.15 down]
    return $ends
}

# DEVICES
# Each generated device first lands on its own spot, because Magic refuses a cell on an exact copy of itself
load bias_gen
set spot 0
proc spot {} {
    global spot
    incr spot
    box [um [expr {-200.0 * $spot}]] 0 [um [expr {-200.0 * $spot}]] 0
}

set model(pfet) sky130_fd_pr__pfet_01v8
set model(nfet) sky130_fd_pr__nfet_01v8
set model(lvt) sky130_fd_pr__nfet_01v8_lvt
foreach {name type w l nf nets} $mos {
    set device($name) [list mos $w $l $nf $nets $type]
    spot
    magic::gencell sky130::$model($type) $name w [expr {double($w) / $nf}] l $l nf $nf guard 1 botc 0
    if {[lsearch $turned $name] >= 0} {
        select cell $name
        rotate 180
        select clear
    }
}
foreach {name kind w l units nets} $res {
    set device($name) [list res $w $l $units $nets $kind]
    spot
    magic::gencell sky130::sky130_fd_pr__res_high_po_$kind $name w $w l $l nx $units guard 1
}
foreach {name columns lines top bottom} $mim {
    spot
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 3 l 3 nx $columns ny $lines
}

# ROWS
# The high-impedance nodes of the common-mode loop take the tracks next to the row
set loop_nets {outr xr g s1r dm vbpo}
proc nearest_first {nets} {
    global loop_nets
    set first {}
    set rest {}
    foreach net $nets {
        if {[lsearch $loop_nets $net] >= 0} {lappend first $net} else {lappend rest $net}
    }
    return [concat $first $rest]
}

# Every row has a channel of tracks above it for gates and one below it for drains, sources and taps
set y 0.0
set width 0.0
set index 0
foreach row $rows {
    set row [lrange $row 1 end]
    set up {}
    set down {}
    set height 0.0
    foreach name $row {
        foreach end [terminals $name] {
            lassign $end net dx dy dir
            if {$dir eq "up"} {lappend up $net} else {lappend down $net}
        }
        set height [expr {max($height, 2 * [lindex [half_size $name] 1])}]
    }
    set up [nearest_first [lsort -unique $up]]
    set down [nearest_first [lsort -unique $down]]
    set top [expr {$y - 1.2 - [llength $up] * $track_pitch}]
    set bottom [expr {$top - $height}]
    foreach net $up {
        set track($index,up,$net) [expr {$top + 1.2 + [lsearch $up $net] * $track_pitch}]
    }
    foreach net $down {
        set track($index,down,$net) [expr {$bottom - 1.2 - [lsearch $down $net] * $track_pitch}]
    }

    set x 0.0
    set edge [lindex $rows $index 0]
    foreach name $row {
        lassign [half_size $name] hx hy
        lassign [center $name] cx cy
        set y_center [expr {$edge eq "top" ? $top - $hy : $bottom + $hy}]
        shift $name [expr {$x + $hx - $cx}] [expr {$y_center - $cy}]
        set row_of($name) $index
        set x [expr {$x + 2 * $hx + $gap}]
    }
    set width [expr {max($width, $x)}]
    set y [expr {$bottom - 1.2 - [llength $down] * $track_pitch - 1.0}]
    set extent($index) [list $bottom [expr {$top - $bottom}] [expr {$x - $gap}]]
    incr index
}

# One n-well over each row of pfets
foreach row $rows {
    set first [lindex $row 1]
    if {[lindex $device($first) 5] eq "pfet"} {
        lassign $extent($row_of($first)) bottom height right
        rect nwell -0.3 [expr {$bottom - 0.3}] [expr {$right + 0.3}] [expr {$bottom + $height + 0.3}]
    }
}

# STUBS AND TRACKS
set nets {}
foreach row $rows {
    foreach name [lrange $row 1 end] {
        lassign [center $name] cx cy
        set index $row_of($name)
        foreach end [terminals $name] {
            lassign $end net dx dy dir
            set x [expr {$cx + $dx}]
            set y [expr {$cy + $dy}]
            set ty $track($index,$dir,$net)
            if {$dx == -[lindex [half_size $name] 0]} {
                rect mcon [expr {$x - 0.085}] [expr {$cy - 0.085}] [expr {$x + 0.085}] [expr {$cy + 0.085}]
            }
            rect metal1 [expr {$x - 0.115}] [expr {min($y, $ty)}] [expr {$x + 0.115}] [expr {max($y, $ty)}]
            rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.2}] [expr {$x + 0.13}] [expr {$ty + 0.2}]
            rect metal2 [expr {$x - 0.17}] [expr {$ty - 0.21}] [expr {$x + 0.17}] [expr {$ty + 0.21}]
            rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
            rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
            set key "$index,$dir,$net"
            if {![info exists start($key)] || $x < $start($key)} {set start($key) $x}
            if {![info exists finish($key)] || $x > $finish($key)} {set finish($key) $x}
            lappend nets $net
            lappend reach($net) $x
        }
    }
}

# Resistor units in series, joined alternately at the bottom and the top
foreach {name kind w l units ends} $res {
    lassign [center $name] cx cy
    set pitch [expr {$w + 0.48}]
    set head [expr {$l / 2.0 + 1.0}]
    set x0 [expr {$cx - ($units - 1) / 2.0 * $pitch}]
    for {set i 0} {$i < $units - 1} {incr i} {
        set y [expr {$i % 2 ? $cy + $head : $cy - $head}]
        rect metal1 [expr {$x0 + $i * $pitch}] [expr {$y - 0.15}] [expr {$x0 + ($i + 1) * $pitch}] [expr {$y + 0.15}]
    }
}

# SPINES
# A net on more than one track, a port or a capacitor plate gets a metal4 spine near the middle of its
# stubs, which keeps the tracks short on the high-impedance nodes of the common-mode loop
set ports {vdd vss en vrefp vrefn vbp vcmi}
foreach {name columns lines top bottom} $mim {lappend nets $top $bottom}
set nets [lsort -unique $nets]
set wanted {}
foreach net $nets {
    set tracks [llength [array names track "*,$net"]]
    if {$tracks > 1 || [lsearch $ports $net] >= 0 || ![info exists reach($net)]} {
        set xs [expr {[info exists reach($net)] ? $reach($net) : $width}]
        lappend wanted [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
    }
}
set next -1e9
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net x
    set spine($net) [expr {max($x, $next)}]
    set next [expr {$spine($net) + $spine_pitch}]
    set low($net) 1e9
    set high($net) -1e9
}
foreach key [array names track] {
    lassign [split $key ,] index dir net
    set ty $track($key)
    set left $start($key)
    set right $finish($key)
    if {[info exists spine($net)]} {
        set sx $spine($net)
        set left [expr {min($left, $sx)}]
        set right [expr {max($right, $sx)}]
        rect via3 [expr {$sx - 0.16}] [expr {$ty - 0.16}] [expr {$sx + 0.16}] [expr {$ty + 0.16}]
        set low($net) [expr {min($low($net), $ty)}]
        set high($net) [expr {max($high($net), $ty)}]
    }
    rect metal3 [expr {$left - 0.3}] [expr {$ty - 0.2}] [expr {$right + 0.3}] [expr {$ty + 0.2}]
}
set spine_end [expr {max($width, $next)}]

# MIM ARRAYS
# The offsets and pitches are those of the generator's 3 x 3 um unit. Top-plate straps are joined above each array and bottom-plate straps below it, both on metal4,
# and each joint reaches its spine on metal5
set cap_x [expr {$spine_end + 6.0}]
set cap_top -2.0
foreach {name columns lines top bottom} $mim {
    set half_height [expr {$lines * 2.3}]
    lassign [center $name] cx cy
    shift $name [expr {$cap_x + ($columns - 1) * 3.03 + 0.73 - $cx}] [expr {$cap_top - 3.0 - $half_height - $cy}]
    lassign [center $name] cx cy
    set first [expr {$cx - ($columns - 1) * 3.03 - 0.73}]
    set last [expr {$first + ($columns - 1) * 6.06}]
    foreach net [list $top $bottom] side {1 -1} offset {0 2.9} {
        set edge [expr {$cy + $side * $half_height}]
        set near [expr {$edge + $side * 0.6}]
        set far [expr {$edge + $side * 2.2}]
        for {set i 0} {$i < $columns} {incr i} {
            set sx [expr {$first + $offset + $i * 6.06}]
            rect metal4 [expr {$sx - 0.26}] [expr {min($edge, $far)}] [expr {$sx + 0.26}] [expr {max($edge, $far)}]
        }
        rect metal4 [expr {$first - 2.0}] [expr {min($near, $far)}] [expr {$last + $offset + 0.26}] [expr {max($near, $far)}]
        set vy [expr {($near + $far) / 2}]
        set vx [expr {$first - 1.2}]
        foreach x [list $vx $spine($net)] {
            rect metal4 [expr {$x - 0.7}] [expr {$vy - 0.7}] [expr {$x + 0.7}] [expr {$vy + 0.7}]
            rect via4 [expr {$x - 0.59}] [expr {$vy - 0.59}] [expr {$x + 0.59}] [expr {$vy + 0.59}]
        }
        rect metal5 [expr {$spine($net) - 0.8}] [expr {$vy - 0.8}] [expr {$vx + 0.8}] [expr {$vy + 0.8}]
        set low($net) [expr {min($low($net), $vy)}]
        set high($net) [expr {max($high($net), $vy)}]
    }
    set cap_top [expr {$cy - $half_height - 6.0}]
}

foreach net [array names spine] {
    set sx $spine($net)
    rect metal4 [expr {$sx - 0.2}] [expr {$low($net) - 0.5}] [expr {$sx + 0.2}] [expr {$high($net) + 0.5}]
}

# PORTS
set order 1
foreach net $ports {
    set sx $spine($net)
    box [um [expr {$sx - 0.2}]] [um [expr {$high($net) - 0.2}]] [um [expr {$sx + 0.2}]] [um [expr {$high($net) + 0.2}]]
    label $net c metal4
    port make $order
    incr order
}

# OUTPUT
select top cell
box values 0 0 0 0
gds write bias_gen.gds
quit -noprompt
