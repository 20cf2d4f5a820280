set top doric_buffer
set folder [file normalize [file join [file dirname [info script]] .. build layout]]
random seed 1

# DEVICES
# name kind w l fingers drain gate source
# Finger widths and lengths follow the schematic, and every device is split
# into units of a few fingers so that matched devices can be interleaved.
array set device {
    MB0 {n 2 12 2 ibias ibias vss}
    MB1 {n 2 12 3 pbias ibias vss}
    MB2 {p 2 2 3 pbias pbias vdd}
    MB3 {p 2 2 3 ncasc pbias vdd}
    MB4 {n 12 1 1 ncasc ncasc ncasc_low}
    MB5 {n 1 8 1 ncasc_low ncasc vss}
    MB6 {n 2 12 3 pcasc ibias vss}
    MB7 {p 8 1 1 pcasc pcasc pcasc_high}
    MB8 {p 2.5 5.5 1 pcasc_high pcasc vdd}
    MT  {p 2 2 10 tail pbias vdd}
    MI1 {p 10 2 2 fold_inp inp tail}
    MI2 {p 10 2 2 fold_inn inn tail}
    MID {p 10 2 1 tail tail tail}
    MS1 {n 2 12 2 fold_inp ibias vss}
    MS2 {n 2 12 2 fold_inn ibias vss}
    MC1 {n 15 1 2 stage1 ncasc fold_inp}
    MC2 {n 15 1 2 mirror ncasc fold_inn}
    MP1 {p 20 1 1 stage1 pcasc load_inp}
    MP2 {p 20 1 1 mirror pcasc load_inn}
    ML1 {p 15 3 1 load_inp mirror vdd}
    ML2 {p 15 3 1 load_inn mirror vdd}
    MO  {p 8 1 3 out stage1 vdd}
    MK  {n 2 12 2 out ibias vss}
    MEP {p 1 1 1 hold enable vdd}
    MEN {n 1 1 1 hold enable vss}
    MH1 {p 8 0.5 1 stage1 enable vdd}
    MH2 {n 2 1 1 out hold vss}
}

# FLOORPLAN
# Bands of units from the bottom up. Drains and gates rise to buses above
# their band, sources fall to buses or a tie strip below it.
set bands {
    {MK MK MK MK MK}
    {MK MK MK MK MK}
    {MB0 MB0 MB0 MB0 MB5}
    {MB1 MB6}
    {MS1 MS2 MS1 MS2 MS1}
    {MS2 MS1 MS2 MS1 MS2}
    {MS2 MS1 MS2 MS1 MS2}
    {MS1 MS2 MS1 MS2 MS1}
    {MB4 MC1 MC2 MC2 MC1 MEN MH2}
    {MID MI1 MI2 MI2 MI1 MI1 MI2 MI2 MI1 MID}
    {ML1 ML2 ML2 ML1 MP1 MP2 MP2 MP1 MO MH1 MEP MT MB2 MB3 MB7 MB8}
}

# Tie strips under each band (channel c lies below band c), type and net
set ties {
    {p vss} {p vss} {p vss} {p vss} {p vss} {p vss} {p vss} {p vss} {p vss}
    {n tail} {n vdd} {n vdd}
}

# Left-hand M4 trunks, from the array outwards
set trunks {ibias fold_inn stage1 mirror ncasc ncasc_low pbias pcasc pcasc_high tail load_inp load_inn hold enable}

set gap 0.6              ;# between unit outlines
set pitch 0.8            ;# between bus centres
set bus_width 0.38       ;# below the wide-metal rules
set trunk_pitch 0.8
set power_width 2.0
set tie_height 1.0       ;# ntap and ptap diffusion, 1 um for NBL.a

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

proc cell_for {name} {
    global device cells top
    lassign $device($name) kind w l fingers
    set key "$kind $w $l $fingers"
    if {![info exists cells($key)]} {
        set generator [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set cells($key) [magic::gencell_makecell sg13g2::$generator w $w l $l nf $fingers \
            conn_gates 1 viagate 0 guard 0 doports 0]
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
    return [expr {$w / 2.0 + 0.37}]
}

# PLACEMENT
load $top
set band_count [llength $bands]
foreach {role name} {cascode_band MC1 pair_band MI1 load_band ML1} {
    set $role [lsearch -regexp $bands "\\m$name\\M"]
}

# Terminals of every band: {net x direction kind}
for {set b 0} {$b < $band_count} {incr b} {
    set x 0.0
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
        set x [expr {$centre + $half + $::gap}]
    }
    set band_half($b) $height
    set band_right($b) [expr {$x - $gap}]
}

# Buses of every channel: lower ones serve the band below, upper ones the band above
for {set c 0} {$c <= $band_count} {incr c} {
    set lower($c) {}
    set upper($c) {}
    if {$c > 0} {
        foreach terminal $terminals([expr {$c - 1}]) {
            lassign $terminal net x direction
            if {$direction eq "up" && $net ni $lower($c)} {lappend lower($c) $net}
        }
    }
    if {$c < $band_count} {
        set tie_net [lindex $ties $c 1]
        foreach terminal $terminals($c) {
            lassign $terminal net x direction
            if {$direction eq "down" && $net ne $tie_net && $net ni $upper($c)} {lappend upper($c) $net}
        }
    }
}

# Vertical positions
set y 0.0
for {set c 0} {$c <= $band_count} {incr c} {
    set position [expr {$y + 0.7}]
    foreach net $lower($c) {
        set bus_y($c,$net,lower) $position
        set position [expr {$position + $pitch}]
    }
    set tie_y($c) [expr {$position + 0.3}]
    set position [expr {$tie_y($c) + 1.1}]
    foreach net $upper($c) {
        set bus_y($c,$net,upper) $position
        set position [expr {$position + $pitch}]
    }
    set channel_top($c) [expr {$position - $pitch + 0.9}]
    if {$upper($c) eq {}} {set channel_top($c) [expr {$tie_y($c) + 0.5 + 0.6}]}
    if {$c < $band_count} {
        set band_y($c) [snap [expr {$channel_top($c) + $band_half($c)}]]
        set y [expr {$band_y($c) + $band_half($c)}]
    }
}

# TRUNKS
set left_x -1.0
foreach net $trunks {
    set trunk_x($net) $left_x
    set left_x [expr {$left_x - $trunk_pitch}]
}
set trunk_x(vdd) [expr {$left_x - $power_width / 2.0}]
set trunk_x(vss) [expr {$trunk_x(vdd) - $power_width - 0.8}]

# The cap's trunks run east of the bands above the sinks
set upper_east 0.0
for {set b $cascode_band} {$b < $band_count} {incr b} {set upper_east [expr {max($upper_east, $band_right($b))}]}
set trunk_x(out) [expr {$upper_east + 1.5}]
set trunk_x(fold_inp) [expr {$trunk_x(out) + $trunk_pitch}]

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

for {set b 0} {$b < $band_count} {incr b} {
    set middle $band_y($b)
    set tie_net [lindex $ties $b 1]
    foreach terminal $terminals($b) {
        lassign $terminal net x direction kind w
        set edge [expr {$w / 2.0 - 0.08}]
        if {$kind eq "gate"} {
            set start [expr {$middle + $w / 2.0 + 0.22}]
            via 1 $x $start
        } elseif {$direction eq "up"} {
            set start [expr {$middle + $edge}]
        } else {
            set start [expr {$middle - $edge}]
        }

        # Risers are 0.2 um wide, so that a gate riser clears the drain
        # riser beside it on a 0.5 um finger.
        if {$direction eq "up"} {
            set key [expr {$b + 1}],$net,lower
            set end $bus_y($key)
            rect m2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] [expr {$end + 0.145}]
            via 2 $x $end
            reach $key $x
        } elseif {$net eq $tie_net} {
            set end $tie_y($b)
            rect m2 [expr {$x - 0.1}] [expr {$end - 0.145}] [expr {$x + 0.1}] $start
            via 1 $x $end
        } else {
            set key $b,$net,upper
            set end $bus_y($key)
            rect m2 [expr {$x - 0.1}] [expr {$end - 0.145}] [expr {$x + 0.1}] $start
            via 2 $x $end
            reach $key $x
        }
    }
}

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

# TIES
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
    set left [expr {$trunk_x($net) - 0.5}]
    if {$net in {vdd vss}} {set left [expr {$trunk_x($net) - $power_width / 2.0 + 0.2}]}
    tie $kind $left [expr {$right + 0.3}] $tie_y($c)
    lappend trunk_y($net) $tie_y($c)
    if {$net in {vdd vss}} {
        foreach offset {-0.5 0.5} {stack [expr {$trunk_x($net) + $offset}] $tie_y($c)}
    } else {
        stack $trunk_x($net) $tie_y($c)
    }
    set tie_span($c) [list $left [expr {$right + 0.3}]]
}

# WELLS
# NWell overlaps an HV tap by 0.62 um at least (NW.e1)
set b $pair_band
rect nwell [expr {[lindex $tie_span($b) 0] - 0.8}] [expr {$tie_y($b) - 1.2}] \
    [expr {[lindex $tie_span($b) 1] + 0.8}] [expr {$band_y($b) + $band_half($b) + 0.3}]
set b $load_band
rect nwell [expr {[lindex $tie_span($b) 0] - 0.8}] [expr {$tie_y($b) - 1.2}] \
    [expr {[lindex $tie_span($b) 1] + 0.8}] [expr {$tie_y($band_count) + 1.2}]

# COMPENSATION CAPACITOR
# Top plate to out on TopMetal1, bottom plate to fold_inp on Metal5, both
# brought down outside the MIM to the trunks on its west side.
set cap_half 23.1
set cap_x [expr {$trunk_x(fold_inp) + 2.0 + $cap_half}]
set cap_y [expr {$band_y($cascode_band) - $band_half($cascode_band) + $cap_half}]
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 45 l 45 doports 0]
load $top
getcell $capacitor child 0 0 parent [snap $cap_x] [snap $cap_y]

set tab_y [expr {$cap_y - 10.0}]
rect m5 [expr {$trunk_x(fold_inp) - 0.4}] [expr {$tab_y - 0.5}] [expr {$cap_x - $cap_half + 0.5}] [expr {$tab_y + 0.5}]
via 4 $trunk_x(fold_inp) $tab_y
lappend trunk_y(fold_inp) $tab_y

set tab_y [expr {$cap_y + 10.0}]
rect m6 [expr {$trunk_x(out) - 1.0}] [expr {$tab_y - 1.0}] [expr {$cap_x - $cap_half + 2.0}] [expr {$tab_y + 1.0}]
set x [snap $trunk_x(out)]
set y [snap $tab_y]
box values [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
kit_via 5
rect m5 [expr {$trunk_x(out) - 0.31}] [expr {$tab_y - 1.2}] [expr {$trunk_x(out) + 0.31}] [expr {$tab_y + 0.31}]
via 4 $trunk_x(out) [expr {$tab_y - 0.8}]
lappend trunk_y(out) [expr {$tab_y - 0.8}]

# Trunks run between their lowest and highest landings
foreach net [array names trunk_y] {
    set low [tcl::mathfunc::min {*}$trunk_y($net)]
    set high [tcl::mathfunc::max {*}$trunk_y($net)]
    set half [expr {$net in {vdd vss} ? $power_width / 2.0 : 0.15}]
    rect m4 [expr {$trunk_x($net) - $half}] [expr {$low - 0.3}] [expr {$trunk_x($net) + $half}] [expr {$high + 0.3}]
    set trunk_top($net) $high
}

# PORTS
set index 0
foreach port {vdd vss inp inn out ibias enable} {
    incr index
    if {[info exists trunk_x($port)]} {
        set x $trunk_x($port)
        set y $trunk_top($port)
        set layer m4
    } else {
        set key [expr {$pair_band + 1}],$port,lower
        set x [expr {[lindex $span($key) 0] - 0.1}]
        set y $bus_y($key)
        set layer m3
    }
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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
