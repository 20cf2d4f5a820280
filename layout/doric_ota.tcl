set top doric_ota
set folder [file normalize [file join [file dirname [info script]] .. build layout]]
random seed 1

# DEVICES
# name kind w l fingers drain gate source
# M1 and M2 are eight units of two 10u fingers each, M3 and M4 four units
# of one 4u finger. Dummies carry the tie's net on every terminal.
array set device {
    MT  {p 6.25 3 1 tail vbp vdd}
    M1  {p 10 2 2 d1 inp tail}
    M2  {p 10 2 2 out inn tail}
    MDP {p 10 2 2 tail tail tail}
    M3  {n 4 5 1 d1 d1 vss}
    M4  {n 4 5 1 out d1 vss}
    MDN {n 4 5 1 vss vss vss}
}

# FLOORPLAN
# Bands of units from the bottom up. The two pair rows mirror each other,
# so both inputs share one centroid in x and in y.
set bands {
    {MT}
    {MDP M1 M2 M2 M1 M1 M2 M2 M1 MDP}
    {MDP M2 M1 M1 M2 M2 M1 M1 M2 MDP}
    {MDN M3 M4 M4 M3 M3 M4 M4 M3 MDN}
}

# Tie strips under each band (channel c lies below band c), type and net
set ties {{n vdd} {n tail} {n tail} {p vss} {p vss}}

# Left-hand M4 trunks, from the array outwards
set trunks {vbp tail inp inn d1 out}

set gap 0.6              ;# between unit outlines
set pitch 0.8            ;# between bus centres
set bus_width 0.38       ;# below the wide-metal rules
set trunk_pitch 0.8
set power_width 2.0
set tie_height 1.0       ;# ntap and ptap diffusion, 1 um for NBL.a
set well_space 2.0       ;# NWell of vdd to NWell of tail, 1.8 um (NW.b1)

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

# Terminals of every band: {net x direction kind w}. A terminal on the net
# of the tie below or above its band lands on that tie; others rise or fall
# to a bus.
for {set b 0} {$b < $band_count} {incr b} {
    set below [lindex $ties $b 1]
    set above [lindex $ties [expr {$b + 1}] 1]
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
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            if {$net eq $below} {
                set direction down
            } elseif {$net eq $above || $k % 2 == 0} {
                set direction up
            } else {
                set direction down
            }
            lappend terminals($b) [list $net $column $direction diffusion $w]
        }
        set gate_x [expr {$centre + (0.5 - $fingers / 2.0) * $finger_pitch}]
        lappend terminals($b) [list $gate $gate_x [expr {$gate eq $below ? "down" : "up"}] gate $w]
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
    set tie_net [lindex $ties $c 1]
    if {$c > 0} {
        foreach terminal $terminals([expr {$c - 1}]) {
            lassign $terminal net x direction
            if {$direction eq "up" && $net ne $tie_net && $net ni $lower($c)} {lappend lower($c) $net}
        }
    }
    if {$c < $band_count} {
        foreach terminal $terminals($c) {
            lassign $terminal net x direction
            if {$direction eq "down" && $net ne $tie_net && $net ni $upper($c)} {lappend upper($c) $net}
        }
    }
}

# Vertical positions
# Where an n tie of another net follows a PMOS band, the tie moves up so
# that the two wells keep their spacing.
set y 0.0
for {set c 0} {$c <= $band_count} {incr c} {
    set position [expr {$y + 0.7}]
    foreach net $lower($c) {
        set bus_y($c,$net,lower) $position
        set position [expr {$position + $pitch}]
    }
    set tie_y($c) [expr {$position + 0.3}]
    if {$c > 0} {
        lassign [lindex $ties [expr {$c - 1}]] kind_below net_below
        lassign [lindex $ties $c] kind net
        if {$kind eq "n" && $kind_below eq "n" && $net ne $net_below} {
            set tie_y($c) [expr {max($tie_y($c), $y + 0.3 + $well_space + 1.2)}]
        }
    }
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
    set above [expr {$b + 1}]
    foreach terminal $terminals($b) {
        lassign $terminal net x direction kind w
        set edge [expr {$w / 2.0 - 0.08}]
        set sign [expr {$direction eq "up" ? 1 : -1}]
        if {$kind eq "gate"} {
            set start [expr {$middle + $sign * ($w / 2.0 + 0.22)}]
            via 1 $x $start
        } else {
            set start [expr {$middle + $sign * $edge}]
        }

        # Risers are 0.2 um wide, so that a gate riser clears the drain
        # riser beside it.
        if {$direction eq "up" && $net eq [lindex $ties $above 1]} {
            set end $tie_y($above)
            rect m2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] [expr {$end + 0.145}]
            via 1 $x $end
        } elseif {$direction eq "up"} {
            set key $above,$net,lower
            set end $bus_y($key)
            rect m2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] [expr {$end + 0.145}]
            via 2 $x $end
            reach $key $x
        } elseif {$net eq [lindex $ties $b 1]} {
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
# NWell overlaps an HV tap by 0.62 um at least (NW.e1). The tail device has
# a well of its own on vdd, the pair rows share one on tail.
rect nwell [expr {[lindex $tie_span(0) 0] - 0.8}] [expr {$tie_y(0) - 1.2}] \
    [expr {[lindex $tie_span(0) 1] + 0.8}] [expr {$band_y(0) + $band_half(0) + 0.3}]
rect nwell [expr {[lindex $tie_span(1) 0] - 0.8}] [expr {$tie_y(1) - 1.2}] \
    [expr {[lindex $tie_span(1) 1] + 0.8}] [expr {$band_y(2) + $band_half(2) + 0.3}]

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
foreach port {vdd vss inp inn out vbp} {
    incr index
    set x $trunk_x($port)
    set y $trunk_top($port)
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $port c m4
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
