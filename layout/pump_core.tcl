# pump_core, drawn with the kit's device procedures and plain paint (make layout)

# stage nets by role; the left capacitor is on p1, the right one on p2
set stages {
    {in vin out v1   left a1 right b1 well w1}
    {in v1  out v2   left b2 right a2 well w2}
    {in v2  out vout left a3 right b3 well w3}
}

# devices: stages, kind, row, x, w, l, nf, drain, gate, source
# the right half is the left one moved by 11 um
set devices {}
lappend devices {{1 2 3} nmos n -8.2   2 0.45  1 well  right left}  ;# schematic's 2/0.45 body switch
lappend devices {{1 2 3} nmos n -2.8  32 0.45  8 left  right in}
lappend devices {{1 2 3} nmos n  2.8   2 0.45  1 well  left  right}
lappend devices {{1 2 3} nmos n  8.2  32 0.45  8 right left  in}    ;# schematic's 32/0.45
lappend devices {{1 2}   pmos p -4.7  80 0.45  8 left  right out}   ;# schematic's 80/0.45
lappend devices {{1 2}   pmos p  4.7  80 0.45  8 right left  out}
lappend devices {3       pmos p -7.2 140 0.45 14 left  right out}   ;# schematic's 140/0.45 in the last stage
lappend devices {3       pmos p  7.2 140 0.45 14 right left  out}

# rows from the bottom: well, its tie, tracks from the bottom
set rows {
    {n isolated well {in left right well}}
    {p nwell    out  {left right out}}
}

set cap_size 42.4 ;# the schematic's 2.7 pF cap_cmim
set cap_plate [expr {$cap_size + 1.2}]
set row_pitch [expr {$cap_plate + 2.4}]
set track_pitch 1.0
set track_width 0.5
set ring_margin 1.2
set isolation_margin 2.2 ;# keeps the p-well ring 1.3 um inside the isolation's n-well
set row_gap 2.0

# helpers

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc stack {x y bottom top {half 0.2}} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc mark {name layer x y {index 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

# The kit's ring diffusion is 0.3 um wide, which leaves the thick-oxide marker of its top side
# 0.84 um wide (TGO.f), so it is widened to 0.4 um, and an n-type ring's well with it (NW.e1).
proc ring {draw diffusion x1 y1 x2 y2 {grow 0}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::$draw
    set x1 [expr {$x1 - $grow}]
    set y1 [expr {$y1 - $grow}]
    set x2 [expr {$x2 + $grow}]
    set y2 [expr {$y2 + $grow}]
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $diffusion [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
        if {$diffusion eq "hvnsd"} {
            rect nwell [expr {$a - 0.82}] [expr {$b - 0.82}] [expr {$c + 0.82}] [expr {$d + 0.82}]
        }
    }
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Gate vias are left out: the generator puts their metal2 0.1 um from the drain strips (M2.b).
proc device {kind w l nf} {
    return [magic::gencell_makecell sg13g2::sg13_hv_$kind w [expr {$w / $nf}] l $l nf $nf \
        guard 0 conn_gates 1 viagate 0 doports 0]
}

# contact columns, gate strap height and outer column, as the kit's generator draws them
proc fingers {w l nf} {
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {($i - $nf / 2.0) * $pitch}]
    }
    return [list $columns [expr {$w / $nf / 2.0 + 0.22}] [expr {$nf * $pitch / 2.0}]]
}

# cells

set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_size l $cap_size doports 0]

load pump_core
units microns
box values 0 0 0 0

foreach row $rows {
    set name [lindex $row 0]
    set half($name) 0
    set row_left($name) 1e9
    set row_right($name) -1e9
}
foreach dev $devices {
    lassign $dev - kind row x w l nf
    set cell($kind,$w,$l,$nf) [device $kind $w $l $nf]
    lassign [fingers $w $l $nf] columns gate_y reach
    set half($row) [expr {max($half($row), $w / $nf / 2.0 + 0.37)}]
    set row_left($row) [expr {min($row_left($row), $x - $reach - 1.0)}]
    set row_right($row) [expr {max($row_right($row), $x + $reach + 0.2)}]
}

# floor plan of a stage

set y 3.0
set widest 0
foreach row $rows {
    lassign $row name well
    set ring_half [expr {$half($name) + $ring_margin}]
    if {$well eq "isolated"} {
        set outside [expr {$isolation_margin + 0.805}]
    } else {
        set outside 0.77
    }
    set centre($name) [expr {$y + $ring_half + $outside}]
    set y [expr {$y + 2 * ($ring_half + $outside) + $row_gap}]
    set widest [expr {max($widest, $ring_margin + $outside - $row_left($name), $ring_margin + $outside + $row_right($name))}]
}
set strap_x [expr {$widest + 1.2}]
set cap_x [expr {$strap_x + 1.5 + $cap_plate / 2.0}]
set trunk_x [expr {$cap_x + $cap_plate / 2.0}]
set height [expr {[llength $stages] * $row_pitch}]
set bottom_row [lindex $rows 0 0]
set top_row [lindex $rows end 0]

for {set stage 0} {$stage < [llength $stages]} {incr stage} {
    set base [expr {$stage * $row_pitch}]
    array set net [lindex $stages $stage]

    # wells, rings and tracks
    foreach row $rows {
        lassign $row name well tie tracks
        set yc [expr {$base + $centre($name)}]
        set x1 [expr {$row_left($name) - $ring_margin}]
        set x2 [expr {$row_right($name) + $ring_margin}]
        set y1 [expr {$yc - $half($name) - $ring_margin}]
        set y2 [expr {$yc + $half($name) + $ring_margin}]
        if {$well eq "isolated"} {
            ring hvsubconn_guard_draw hvpsd $x1 $y1 $x2 $y2
            set m $isolation_margin
            ring hvdeep_nwell_draw hvnsd [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}] 0.03
            set isolation_top [expr {$y2 + $m + 0.03}]
        } else {
            ring hvnwell_draw hvnsd $x1 $y1 $x2 $y2
        }

        set count [llength $tracks]
        for {set i 0} {$i < $count} {incr i} {
            set role [lindex $tracks $i]
            set ty [expr {$yc + ($i - ($count - 1) / 2.0) * $track_pitch}]
            set track($name,$role) $ty
            rect m3 [expr {-$strap_x - 0.3}] [expr {$ty - $track_width / 2}] [expr {$strap_x + 0.3}] [expr {$ty + $track_width / 2}]
            mark $net($role) m3 [expr {-$strap_x + 0.5}] $ty
        }

        # well tie where its track crosses the ring
        foreach x [list $x1 $x2] {
            stack $x $track($name,$tie) 1 3
        }
    }

    # devices
    foreach dev $devices {
        lassign $dev used kind row x w l nf drain gate source
        if {($stage + 1) ni $used} continue
        set yc [expr {$base + $centre($row)}]
        place $cell($kind,$w,$l,$nf) $x $yc
        lassign [fingers $w $l $nf] columns gate_y reach
        set levels {}
        foreach role [list $drain $gate $source] {
            lappend levels $track($row,$role)
        }
        set low [expr {min([tcl::mathfunc::min {*}$levels] - 0.3, $yc)}]
        set high [expr {max([tcl::mathfunc::max {*}$levels] + 0.3, $yc)}]

        # drain and source columns, stretched over every track of the row
        set i 0
        foreach column $columns {
            set ty $track($row,[expr {$i % 2 ? $source : $drain}])
            set cx [expr {$x + $column}]
            rect m2 [expr {$cx - 0.1}] $low [expr {$cx + 0.1}] $high
            rect via2 [expr {$cx - 0.1}] [expr {$ty - 0.1}] [expr {$cx + 0.1}] [expr {$ty + 0.1}]
            incr i
        }

        # gate, from both poly straps to a strip on the left
        set gx [expr {$x - $reach - 0.65}]
        foreach side {1 -1} {
            set gy [expr {$yc + $side * $gate_y}]
            rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] [expr {$x - $reach + 0.5}] [expr {$gy + 0.08}]
            stack $gx $gy 1 2 0.15
        }
        rect m2 [expr {$gx - 0.15}] [expr {$yc - $gate_y}] [expr {$gx + 0.15}] [expr {$yc + $gate_y}]
        set ty $track($row,$gate)
        rect via2 [expr {$gx - 0.1}] [expr {$ty - 0.1}] [expr {$gx + 0.1}] [expr {$ty + 0.1}]
    }

    # capacitors, their plate tabs on topmetal1 and straps on metal4
    foreach role {left right} side {-1 1} {
        set sx [expr {$side * $strap_x}]
        set y1 $track($bottom_row,$role)
        set y2 $track($top_row,$role)
        rect m4 [expr {$sx - 0.3}] [expr {$y1 - 0.3}] [expr {$sx + 0.3}] [expr {$y2 + 0.3}]
        foreach ty [list $y1 $y2] {
            stack $sx $ty 3 4 0.3
        }
        set tab [expr {($y1 + $y2) / 2.0}]
        rect m5 [expr {$sx - 0.5}] [expr {$tab - 1.3}] [expr {$sx + 0.5}] [expr {$tab + 0.5}]
        rect via4 [expr {$sx - 0.2}] [expr {$tab - 1.0}] [expr {$sx + 0.2}] [expr {$tab - 0.6}]
        rect via5 [expr {$sx - 0.31}] [expr {$tab - 0.31}] [expr {$sx + 0.31}] [expr {$tab + 0.31}]
        set plate [expr {$side * ($cap_x - $cap_size / 2.0 + 1.2)}]
        rect m6 [expr {min($sx - $side, $plate)}] [expr {$tab - 1.0}] [expr {max($sx - $side, $plate)}] [expr {$tab + 1.0}]
        place $cap_cell [expr {$side * $cap_x}] [expr {$base + $cap_plate / 2.0}]
    }

    # riser on metal4: input from below to its track, output from its track
    # down to the isolation ring and up to the next stage
    set y_in $track($bottom_row,in)
    stack 0 $y_in 3 4 0.3
    stack 0 $track($top_row,out) 3 4 0.3
    stack 0 $isolation_top 1 4 0.3
    set from [expr {$stage == 0 ? -2.0 : $base}]
    set to [expr {$stage == [llength $stages] - 1 ? $height + 2.0 : $base + $row_pitch}]
    rect m4 -0.3 $from 0.3 [expr {$y_in + 0.3}]
    rect m4 -0.3 [expr {$isolation_top - 0.3}] 0.3 $to
}

# clock trunks on metal5, joined to the bottom plates
rect m5 [expr {-$trunk_x - 3.0}] 0 [expr {-$trunk_x + 0.1}] [expr {$height - 2.4}]
rect m5 [expr {$trunk_x - 0.1}] 0 [expr {$trunk_x + 3.0}] [expr {$height - 2.4}]

# substrate ring
set edge [expr {$trunk_x + 5.0}]
ring hvsubconn_guard_draw hvpsd [expr {-$edge}] -4 $edge [expr {$height + 4.0}]

# ports
mark vin m4 0 -1.7 1
mark vout m4 0 [expr {$height + 1.7}] 2
mark p1 m5 [expr {-$trunk_x - 1.5}] 1.0 3
mark p2 m5 [expr {$trunk_x + 1.5}] 1.0 4
mark vss m1 [expr {-$edge}] -4 5

select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write pump_core
quit -noprompt
