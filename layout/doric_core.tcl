set top doric_core
set folder [file normalize [file join [file dirname [info script]] .. build layout]]
set kit_gds [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
random seed 1

# MOS UNITS
# name kind w l fingers drain gate source
# Every PMOS source is drawn from the 2.5u/3u finger and every cascode from
# the 5u/1u finger, so MPM and MCM are one unit and the others two. MNC,
# MND and MBN0 stay single fingers as in the schematic: split into fingers,
# MBN0 and MNC left the macro's core loop with no operating point at 2.7 V.
array set device {
    MPA {p 2.5 3 1 sa vpg vdd}
    MPB {p 2.5 3 1 sb vpg vdd}
    MPC {p 2.5 3 1 sc vpg vdd}
    MPI {p 2.5 3 1 si vpg vdd}
    MPM {p 2.5 3 1 sm vpg vdd}
    DPS {p 2.5 3 1 vdd vdd vdd}
    MCA {p 5 1 1 ina vpc sa}
    MCB {p 5 1 1 inb vpc sb}
    MCC {p 5 1 1 top vpc sc}
    MCI {p 5 1 1 ibias vpc si}
    MCM {p 5 1 1 vpg vpc sm}
    DPC {p 5 1 1 vdd vdd vdd}
    MBP {p 0.625 3 1 ncas vpg vdd}
    MBD {p 1 12 1 vpc vpc vdd}
    MNC {n 12.8 2 1 vpg ncas ndrv}
    MND {n 12.8 5 1 ndrv vdrv vss}
    MBN0 {n 16 1 1 ncas ncas nb}
    MBN1 {n 6 10 1 nb nb vss}
    MBN2 {n 6 10 1 vpc nb vss}
}

# FLOORPLAN
# Bands of units from the bottom up. Drains and gates rise to the channel
# above their band, sources fall to the channel below it.
set bands {
    {MND MBN1 MBN2}
    {MNC MBN0}
    {DPS MPA MPB MPC MPI MPM MPI MPC MPB MPA DPS MBP MBD}
    {DPC MCA MCB MCC MCI MCM MCI MCC MCB MCA DPC}
}

# Tie strip of each channel (channel c lies below band c): type, net, side
set ties {
    {p vss low} {p vss low} {n vdd high} {n vdd low} {n vdd low}
}

# Each cascode stands over its source unit, so that their shared nets
# rise and fall on separate columns: start and gap of every band
set band_start {0 0 0 1.0}
set band_gap {0.6 0.6 0.6 2.6}

# M4 trunks west of the bands, from the bands outwards, and east of them
set trunks {vpg ncas vpc ina top ibias}
set east_trunks {vdrv inb q3 q2}

# BIPOLAR ARRAY
# Rows from the bottom: D dummy, 1 Q1, 2 Q2, 3 Q3. The two rows that hold Q1
# and Q3 read the same both ways, so both sit on the array's centre.
set array {
    {D D D D D D D D D D}
    {D 2 2 2 2 2 2 2 2 D}
    {D 2 1 3 2 2 3 1 2 D}
    {D 2 2 2 2 2 2 2 2 D}
    {D 2 1 3 2 2 3 1 2 D}
    {D 2 2 2 2 2 2 2 2 D}
    {D D D D D D D D D D}
}
array set unit_net {1 ina 2 q2 3 q3}
set unit_bus {q2 2.6 ina 3.4 q3 4.2}   ;# bus heights above a unit's centre

# RESISTOR ROW
# Nine rppd segments of 26.2 um from the west: a dummy, three of R2, R1,
# three of R2 and a dummy. R2 runs bot, R2a to R2c, across R1 to R2d to R2f, q3.
set segments {D R2a R2b R2c R1 R2d R2e R2f D}
set segment_nets {
    D {vss vss} R2a {bot r2ab} R2b {r2bc r2ab} R2c {r2bc r2cd}
    R1 {inb q2} R2d {r2de r2cd} R2e {r2de r2ef} R2f {q3 r2ef}
}

set pitch 0.8            ;# between bus centres
set bus_width 0.38       ;# below the wide-metal rules
set trunk_pitch 0.8
set power_width 2.0
set tie_height 1.0       ;# ntap and ptap diffusion, 1 um for NBL.a

set npn_pitch_x 6.7      ;# pSD outlines of the kit cell abut
set npn_pitch_y 7.91     ;# ring, 0.3 um, 0.6 um tie, 0.3 um, ring
set segment_pitch 2.0
set segment_length 26.2

# GEOMETRY HELPERS
# Coordinates are snapped to the 5 nm grid first, so that a via box is never
# rounded below its minimum size.
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc via {level x y} {
    set x [snap $x]
    set y [snap $y]
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    kit_via $level
}

# The kit's via helpers read the box in internal units, as its generators do
proc kit_via {level} {
    units internal
    sg13g2::via${level}_draw
    units microns
}

# A via stack from metal1 to metal4, with landing pads for minimum area
proc stack {x y {from 1} {to 4}} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        via $level $x $y
    }
}

# pSD and EXTBlock have no Magic layer to paint. Rectangles in a
# MASKHINTS_ property of the top cell are written as that GDS layer, so they
# are collected here and set once at the end, in microns.
proc hint {layer x0 y0 x1 y1} {
    global hints
    lappend hints($layer) [snap $x0] [snap $y0] [snap $x1] [snap $y1]
}

# Gate contacts on top only, so that every gate riser leaves upwards
proc cell_for {name} {
    global device cells top
    lassign $device($name) kind w l fingers
    set key "$kind $w $l $fingers"
    if {![info exists cells($key)]} {
        set generator [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set cells($key) [magic::gencell_makecell sg13g2::$generator w $w l $l nf $fingers \
            conn_gates 1 viagate 0 guard 0 topc 1 botc 0 doports 0]
        load $top
    }
    return $cells($key)
}

proc half_width {name} {
    global device
    lassign $device($name) kind w l fingers
    return [expr {$fingers * ($l + 0.38) / 2.0 + 0.15}]
}

proc half_height {name} {
    global device
    lassign $device($name) kind w
    return [expr {$w / 2.0 + 0.5}]
}

# The generator centres the cell with its one gate contact, which moves the
# diffusion 0.095 um below the cell's origin.
set diffusion_offset -0.095

# BIPOLAR ARRAY PLACEMENT
gds readonly true
gds read $kit_gds
load $top
box values 0 0 0 0

set rows [llength $array]
set columns [llength [lindex $array 0]]
set array_x0 4.5
set array_y0 4.2
set array_west [expr {$array_x0 - 3.35}]
set array_east [expr {$array_x0 + ($columns - 1) * $npn_pitch_x + 3.35}]

proc unit_x {column} {expr {$::array_x0 + $column * $::npn_pitch_x}}
proc unit_y {row} {expr {$::array_y0 + $row * $::npn_pitch_y}}

for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    set row_nets($row) {}
    for {set column 0} {$column < $columns} {incr column} {
        set x [unit_x $column]
        set role [lindex $array $row $column]
        getcell npn13G2 child 0 0 parent [snap $x] [snap $y]

        # Base and collector joined east of the emitter. The kit cell's
        # emitter Metal1 is 0.7 um wide and 1.555 um long, so the strap
        # keeps 0.22 um from it (M1.e), not the 0.18 um of M1.b.
        if {$role eq "D"} {
            rect m1 [expr {$x + 0.57}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
            via 1 [expr {$x + 0.74}] $y
            continue
        }
        rect m1 [expr {$x + 0.57}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 2.2}]
        via 1 [expr {$x + 0.74}] [expr {$y + 2.0}]
        set net $unit_net($role)
        set bus [expr {$y + [dict get $unit_bus $net]}]
        rect m2 [expr {$x + 0.64}] [expr {$y + 1.9}] [expr {$x + 0.84}] [expr {$bus + 0.145}]
        via 2 [expr {$x + 0.74}] $bus
        if {$net ni $row_nets($row)} {lappend row_nets($row) $net}
    }
}

# TRUNKS
# West trunks sit outside the array's tie column, the supplies outermost
set left_x [expr {$array_west - 2.4}]
foreach net $trunks {
    set trunk_x($net) $left_x
    set left_x [expr {$left_x - $trunk_pitch}]
}
set trunk_x(vdd) [expr {$left_x - $power_width / 2.0}]
set trunk_x(vss) [expr {$trunk_x(vdd) - $power_width - 0.8}]

# ARRAY TIES
# A ptap strip under every row and above the last, and a column at each
# side. pSD hints close the gaps to the kit cell's own pSD ring.
set tie_west [expr {$trunk_x(vss) - $power_width / 2.0 + 0.2}]
set tie_east [expr {$array_east + 0.95}]
set contact [expr {0.6 / 2.0 - 0.07}]

proc ptap {x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    sg13g2::subconn_draw
}

for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {[unit_y $row] - 3.73}]
    ptap $tie_west [expr {$y - $contact}] $tie_east [expr {$y + $contact}]
    hint PSD [expr {$array_west - 1.05}] [expr {$y - 0.5}] [expr {$array_east + 1.05}] [expr {$y + 0.5}]
    foreach offset {-0.5 0.5} {stack [expr {$trunk_x(vss) + $offset}] $y}
    lappend trunk_y(vss) $y
}
set array_bottom [expr {[unit_y 0] - 3.73 - 0.5}]
set array_top [expr {[unit_y $rows] - 3.73 + 0.5}]

foreach x [list [expr {$array_west - 0.65}] [expr {$array_east + 0.65}]] {
    ptap [expr {$x - $contact}] [expr {[unit_y 0] - 3.73}] [expr {$x + $contact}] [expr {[unit_y $rows] - 3.73}]
    hint PSD [expr {$x - 0.4}] $array_bottom [expr {$x + 0.4}] $array_top
}
hint PSD [expr {$array_west - 0.3}] $array_bottom [expr {$array_west + 0.08}] $array_top
hint PSD [expr {$array_east - 0.08}] $array_bottom [expr {$array_east + 0.3}] $array_top

# Emitter rails to vss at the west trunk
for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    rect m2 [expr {$trunk_x(vss) - 0.3}] [expr {$y - 0.785}] [expr {$array_east - 2.4}] [expr {$y + 0.77}]
    stack $trunk_x(vss) $y 2 4
    lappend trunk_y(vss) $y
}

# MOS BANDS
set band_count [llength $bands]
set mos_y0 [expr {$array_top + 0.6}]

# Terminals of every band: {net x direction kind}
for {set b 0} {$b < $band_count} {incr b} {
    set x [lindex $band_start $b]
    set unit_gap [lindex $band_gap $b]
    set terminals($b) {}
    set height 0.0
    set placed($b) {}
    foreach name [lindex $bands $b] {
        lassign $device($name) kind w l fingers drain gate source
        set half [half_width $name]
        set centre [snap [expr {$x + $half}]]
        lappend placed($b) [list $name $centre]
        set finger_pitch [expr {$l + 0.38}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set column [expr {$centre + ($k - $fingers / 2.0) * $finger_pitch}]
            if {$k % 2 == 0} {
                lappend terminals($b) [list $drain $column up drain $w]
            } else {
                lappend terminals($b) [list $source $column down source $w]
            }
        }
        set gate_x [expr {$centre + (0.5 - $fingers / 2.0) * $finger_pitch}]
        lappend terminals($b) [list $gate $gate_x up gate $w]
        set height [expr {max($height, [half_height $name])}]
        set x [expr {$centre + $half + $unit_gap}]
    }
    set band_half($b) $height
    set band_right($b) [expr {$x - $unit_gap}]
}

# Buses of every channel, those of the band below first, then the nets
# that both bands use, then those of the band above. A terminal on the
# channel's tie net lands on the tie.
for {set c 0} {$c <= $band_count} {incr c} {
    set tie_net [lindex $ties $c 1]
    set from_below {}
    set from_above {}
    if {$c > 0} {
        foreach terminal $terminals([expr {$c - 1}]) {
            lassign $terminal net x direction
            if {$direction eq "up" && $net ne $tie_net && $net ni $from_below} {lappend from_below $net}
        }
    }
    if {$c < $band_count} {
        foreach terminal $terminals($c) {
            lassign $terminal net x direction
            if {$direction eq "down" && $net ne $tie_net && $net ni $from_above} {lappend from_above $net}
        }
    }
    set below_only {}
    set shared {}
    foreach net $from_below {
        if {$net in $from_above} {lappend shared $net} else {lappend below_only $net}
    }
    set above_only {}
    foreach net $from_above {
        if {$net ni $shared} {lappend above_only $net}
    }
    set buses($c) [concat $below_only $shared $above_only]
}

# Vertical positions
set y $mos_y0
for {set c 0} {$c <= $band_count} {incr c} {
    set side [lindex $ties $c 2]
    set position [expr {$y + 0.7}]
    if {$side eq "low"} {
        set tie_y($c) [expr {$position + 0.3}]
        set position [expr {$tie_y($c) + 1.1}]
    }
    foreach net $buses($c) {
        set bus_y($c,$net) $position
        set position [expr {$position + $pitch}]
    }
    if {$side eq "high"} {
        set tie_y($c) [expr {$position + 0.3}]
        set position [expr {$tie_y($c) + 1.1}]
    }
    set channel_top($c) [expr {$position - $pitch + 0.9}]
    if {$side eq "high" || $buses($c) eq {}} {set channel_top($c) [expr {$tie_y($c) + 1.1}]}
    if {$c < $band_count} {
        set band_y($c) [snap [expr {$channel_top($c) + $band_half($c)}]]
        set y [expr {$band_y($c) + $band_half($c)}]
    }
}

set mos_east 0.0
for {set b 0} {$b < $band_count} {incr b} {set mos_east [expr {max($mos_east, $band_right($b))}]}

# East trunks between the bands and the capacitor
set right_x [expr {max($mos_east, $array_east + 1.5) + 1.6}]
foreach net $east_trunks {
    set trunk_x($net) $right_x
    set right_x [expr {$right_x + $trunk_pitch}]
}

# DEVICE UNITS
for {set b 0} {$b < $band_count} {incr b} {
    foreach unit $placed($b) {
        lassign $unit name centre
        getcell [cell_for $name] child 0 0 parent [snap $centre] [snap $band_y($b)]
    }
}

# RISERS
# A bus takes every riser that reaches it; its ends reach its trunk too.
proc reach {key x} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# Risers are 0.2 um wide, so that a gate riser clears the drain riser beside
# it on a 1 um finger.
set risers {}
for {set b 0} {$b < $band_count} {incr b} {
    set middle [expr {$band_y($b) + $diffusion_offset}]
    foreach terminal $terminals($b) {
        lassign $terminal net x direction kind w
        set start $middle
        if {$kind eq "gate"} {
            set start [expr {$middle + $w / 2.0 + 0.22}]
            via 1 $x $start
        }
        set c [expr {$direction eq "up" ? $b + 1 : $b}]
        if {$net eq [lindex $ties $c 1]} {
            set end $tie_y($c)
            via 1 $x $end
        } else {
            set end $bus_y($c,$net)
            via 2 $x $end
            reach $c,$net $x
        }
        set low [expr {min($start, $end) - 0.145}]
        set high [expr {max($start, $end) + 0.145}]
        rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        lappend risers [list $net $x $low $high]
    }
}

# Two risers of different nets must not meet
foreach first $risers {
    lassign $first net x low high
    foreach second $risers {
        lassign $second other x2 low2 high2
        if {$other ne $net && abs($x - $x2) < 0.41 && $low < $high2 && $low2 < $high} {
            error "risers of $net and $other meet at x = $x"
        }
    }
}

# Array rows reach their trunks
for {set row 0} {$row < $rows} {incr row} {
    foreach net $row_nets($row) {
        set y [expr {[unit_y $row] + [dict get $unit_bus $net]}]
        set bus_y(a$row,$net) $y
        for {set column 0} {$column < $columns} {incr column} {
            set role [lindex $array $row $column]
            if {[info exists unit_net($role)] && $unit_net($role) eq $net} {
                reach a$row,$net [expr {[unit_x $column] + 0.74}]
            }
        }
    }
}

# RESISTOR ROW
# Heads get a wider Metal1 pad for their via. The segments carry no vias of
# their own, so that Metal2 is free for the links between heads.
set row_x0 [expr {$right_x + 2.5}]
set row_y [expr {$array_y0 + 2.0 * $npn_pitch_y}]
set head [expr {$segment_length / 2.0 + 0.35}]
set segment [magic::gencell_makecell sg13g2::rppd w 1 l $segment_length bar 0 guard 0 vias 0 doports 0]
load $top

set index 0
foreach name $segments {
    set x [expr {$row_x0 + $index * $segment_pitch}]
    getcell $segment child 0 0 parent [snap $x] [snap $row_y]
    lassign [dict get $segment_nets $name] upper lower
    foreach {end net} [list 1 $upper -1 $lower] {
        set y [expr {$row_y + $end * $head}]
        rect m1 [expr {$x - 0.48}] [expr {$y - 0.2}] [expr {$x + 0.48}] [expr {$y + 0.2}]
        if {$net ne "vss"} {via 1 $x $y}
        lappend heads($net) [list $x $y $end]
    }
    incr index
}
set row_east [expr {$row_x0 + ($index - 1) * $segment_pitch + 1.5}]

# EXTBlock over every rppd body and head (Magic leaves it out)
hint EXTBLOCK [expr {$row_x0 - 0.68}] [expr {$row_y - $segment_length / 2.0 - 0.61}] \
    [expr {$row_east - 1.5 + 0.68}] [expr {$row_y + $segment_length / 2.0 + 0.61}]

# Links between heads on Metal2, and the one across R1 on Metal3
foreach net {r2ab r2bc r2de r2ef} {
    lassign $heads($net) first second
    lassign $first x0 y
    lassign $second x1
    rect m2 [expr {$x0 - 0.1}] [expr {$y - 0.145}] [expr {$x1 + 0.1}] [expr {$y + 0.145}]
}
lassign $heads(r2cd) first second
lassign $first x0 y
lassign $second x1
foreach x [list $x0 $x1] {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via 2 $x $y
}
rect m3 [expr {$x0 - 0.145}] [expr {$y - 0.145}] [expr {$x1 + 0.145}] [expr {$y + 0.145}]

# Row ties above and below, joined to the array's east tie column
foreach end {1 -1} {
    set y [expr {$row_y + $end * ($head + 1.0)}]
    ptap [expr {$array_east + 0.65 - $contact}] [expr {$y - $contact}] $row_east [expr {$y + $contact}]
    set row_tie($end) $y
}

# Dummy heads on the ties
foreach item $heads(vss) {
    lassign $item x y end
    rect m1 [expr {$x - 0.2}] [expr {min($y, $row_tie($end))}] [expr {$x + 0.2}] [expr {max($y, $row_tie($end))}]
}

# Row terminals on buses outside the ties
set row_bus_y(q3) [expr {$row_tie(1) + 1.2}]
set row_bus_y(inb) [expr {$row_tie(1) + 2.0}]
set row_bus_y(bot) [expr {$row_tie(1) + 2.8}]
set row_bus_y(q2) [expr {$row_tie(-1) - 1.2}]
foreach net {q3 inb bot q2} {
    lassign [lindex $heads($net) 0] x y end
    set end_y $row_bus_y($net)
    if {$end_y > $y} {
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$end_y + 0.145}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$end_y - 0.145}] [expr {$x + 0.1}] $y
    }
    via 2 $x $end_y
    set bus_y(r,$net) $end_y
    reach r,$net $x
}

# COMPENSATION
# CC's top plate to vdrv on TopMetal1 and its bottom plate to RZ on Metal5
set cap_half 25.6
set cap_x [expr {$right_x + 2.0 + $cap_half}]
set cap_y [expr {$mos_y0 + $cap_half}]
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 50 l 50 doports 0]
load $top
getcell $capacitor child 0 0 parent [snap $cap_x] [snap $cap_y]

set tab_y [expr {$cap_y + 10.0}]
rect m6 [expr {$trunk_x(vdrv) - 1.0}] [expr {$tab_y - 1.0}] [expr {$cap_x - $cap_half + 2.0}] [expr {$tab_y + 1.0}]
set x [snap $trunk_x(vdrv)]
set y [snap $tab_y]
box values [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
kit_via 5
rect m5 [expr {$trunk_x(vdrv) - 0.31}] [expr {$tab_y - 1.2}] [expr {$trunk_x(vdrv) + 0.31}] [expr {$tab_y + 0.31}]
via 4 $trunk_x(vdrv) [expr {$tab_y - 0.8}]
lappend trunk_y(vdrv) [expr {$tab_y - 0.8}]

# RZ stands east of the resistor row, its head under the bottom plate
set zero_length 30.7
set zero_x [expr {$row_east + 3.0}]
set zero_y [expr {$row_y - $segment_length / 2.0 + $zero_length / 2.0}]
set zero [magic::gencell_makecell sg13g2::rppd w 1 l $zero_length bar 0 guard 0 vias 0 doports 0]
load $top
getcell $zero child 0 0 parent [snap $zero_x] [snap $zero_y]
hint EXTBLOCK [expr {$zero_x - 0.68}] [expr {$zero_y - $zero_length / 2.0 - 0.61}] \
    [expr {$zero_x + 0.68}] [expr {$zero_y + $zero_length / 2.0 + 0.61}]

set head_y [expr {$zero_y + $zero_length / 2.0 + 0.35}]
rect m1 [expr {$zero_x - 0.48}] [expr {$head_y - 0.2}] [expr {$zero_x + 0.48}] [expr {$head_y + 0.2}]
stack $zero_x $head_y 1 5
set plate_y [expr {$cap_y - $cap_half + 1.0}]
rect m5 [expr {$zero_x - 0.5}] [expr {$head_y - 0.3}] [expr {$zero_x + 0.5}] $plate_y

set head_y [expr {$zero_y - $zero_length / 2.0 - 0.35}]
rect m1 [expr {$zero_x - 0.48}] [expr {$head_y - 0.2}] [expr {$zero_x + 0.48}] [expr {$head_y + 0.2}]
rect m1 [expr {$zero_x - 0.2}] $row_tie(-1) [expr {$zero_x + 0.2}] $head_y
rect m1 [expr {$row_east - 0.5}] [expr {$row_tie(-1) - 0.3}] [expr {$zero_x + 0.2}] [expr {$row_tie(-1) + 0.3}]

# BUSES AND TRUNKS
foreach key [array names span] {
    lassign [split $key ,] c net
    if {[info exists trunk_x($net)]} {
        reach $key $trunk_x($net)
        lappend trunk_y($net) $bus_y($key)
        via 3 $trunk_x($net) $bus_y($key)
    }
    lassign $span($key) low high
    set y $bus_y($key)
    rect m3 [expr {$low - 0.3}] [expr {$y - $bus_width / 2}] [expr {$high + 0.3}] [expr {$y + $bus_width / 2}]
}

# MOS TIES
proc tie {kind x0 x1 y} {
    set contact [expr {$::tie_height / 2.0 - 0.07}]
    box values [snap $x0] [snap [expr {$y - $contact}]] [snap $x1] [snap [expr {$y + $contact}]]
    if {$kind eq "p"} {
        sg13g2::hvsubconn_draw
    } else {
        set half [expr {$::tie_height / 2.0}]
        rect hvnsd [expr {$x0 - 0.07}] [expr {$y - $half}] [expr {$x1 + 0.07}] [expr {$y + $half}]
        rect m1 [expr {$x0 - 0.05}] [expr {$y - $contact}] [expr {$x1 + 0.05}] [expr {$y + $contact}]
        rect hvnsc $x0 [expr {$y - $contact}] $x1 [expr {$y + $contact}]
    }
}

for {set c 0} {$c <= $band_count} {incr c} {
    lassign [lindex $ties $c] kind net
    set right 0.0
    foreach b [list [expr {$c - 1}] $c] {
        if {[info exists band_right($b)]} {set right [expr {max($right, $band_right($b))}]}
    }
    set left [expr {$trunk_x($net) - $power_width / 2.0 + 0.2}]
    tie $kind $left [expr {$right + 0.3}] $tie_y($c)
    lappend trunk_y($net) $tie_y($c)
    foreach offset {-0.5 0.5} {stack [expr {$trunk_x($net) + $offset}] $tie_y($c)}
    set tie_span($c) [list $left [expr {$right + 0.3}]]
}

# BAND TIE COLUMNS
# An NMOS band with no ptap in the channel above it gets a ptap column at
# its west end, joined to the tie below, so that no part of its N+ Activ
# lies more than 20 um from a substrate tie (LU.b): MBN0 is 16 um wide.
for {set b 0} {$b < $band_count} {incr b} {
    set first [lindex $bands $b 0]
    set above [expr {$b + 1}]
    if {[lindex $device($first) 0] ne "n" || [lindex $ties $b 0] ne "p" || [lindex $ties $above 0] eq "p"} continue
    set x [expr {[lindex $band_start $b] - 0.8}]
    box values [snap [expr {$x - $contact}]] [snap $tie_y($b)] [snap [expr {$x + $contact}]] \
        [snap [expr {$band_y($b) + $band_half($b) - 0.6}]]
    sg13g2::hvsubconn_draw
}

# WELLS
# One NWell over both PMOS bands and their ties, 0.62 um past an HV tap
rect nwell [expr {[lindex $tie_span(2) 0] - 0.8}] [expr {$tie_y(2) - 1.2}] \
    [expr {max([lindex $tie_span(3) 1], [lindex $tie_span(2) 1]) + 0.8}] [expr {$tie_y(4) + 1.2}]

# Trunks run between their lowest and highest landings
foreach net [array names trunk_y] {
    set low [tcl::mathfunc::min {*}$trunk_y($net)]
    set high [tcl::mathfunc::max {*}$trunk_y($net)]
    set half [expr {$net in {vdd vss} ? $power_width / 2.0 : 0.15}]
    rect m4 [expr {$trunk_x($net) - $half}] [expr {$low - 0.3}] [expr {$trunk_x($net) + $half}] [expr {$high + 0.4}]
    set trunk_top($net) $high
}

# MASK HINTS
foreach layer [array names hints] {
    property MASKHINTS_$layer $hints($layer)
}

# PORTS
set index 0
foreach port {vdd vss vpg vdrv ina inb top bot ibias} {
    incr index
    if {[info exists trunk_x($port)]} {
        set x $trunk_x($port)
        set y [expr {$trunk_top($port) + 0.2}]
        set layer m4
    } else {
        set x [lindex $span(r,$port) 0]
        set y $bus_y(r,$port)
        set layer m3
    }
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $port c $layer
    select area label
    port make $index
    select clear
}

select top cell
puts "OUTLINE [box values]"
file mkdir $folder
gds write [file join $folder $top.gds]
lef write [file join $folder $top.lef]
quit -noprompt
