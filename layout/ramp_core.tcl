# ------------------------------------------------------------------
# ramp_core.tcl  Magic drawing of the ramp core
# ------------------------------------------------------------------
# Run from the project root with the commands on standard input:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc < layout/ramp_core.tcl
# A script named on the command line runs before Magic opens its layout window, and getcell then places nothing.

# ==================================================================
# Device sizes
# ==================================================================
# Schematic sizes in um: total width, length and the number of equal units drawn for it. A unit array of the
# schematic (mirror XMP1..XMP4, XMN1..XMN11) lists one unit.
#                         w        l       units
set size(vtoi.XMP)      {10       1       1}
set size(miller.XM1)    {4        2       1}
set size(miller.XM2)    {4        2       1}
set size(miller.XM3)    {40       2       4}
set size(miller.XM4)    {40       2       4}
set size(miller.XM5)    {12       12      1}
set size(miller.XM6)    {12       12      1}
set size(miller.XM7)    {24       3       2}
set size(miller.XM8)    {16       2       4}
set size(mirror.XMB1)   {2.4      4       1}
set size(mirror.XMB2)   {2.4      4       1}
set size(mirror.XMB3)   {2        3.5     1}
set size(mirror.XMP)    {16       5       1}
set size(mirror.XMPC1)  {20       1       2}
set size(mirror.XMPC2)  {20       1       2}
set size(mirror.XMN)    {14       28      1}
set size(mirror.XMNC1)  {40       1       10}
set size(mirror.XMNC2)  {4        1       1}
set size(ota.XMB1)      {8        2       1}
set size(ota.XMB2)      {2        2       1}
set size(ota.XMB3)      {4        4       1}
set size(ota.XMB4)      {2        2       1}
set size(ota.XMB5)      {2        7       1}
set size(ota.XMB6)      {1        1.4     1}
set size(ota.XMB7)      {4        4       1}
set size(ota.XMT)       {44       2       4}
set size(ota.XM1)       {240      0.5     24}
set size(ota.XM2)       {240      0.5     24}
set size(ota.XMF1)      {52       4       4}
set size(ota.XMF2)      {52       4       4}
set size(ota.XMC1)      {2        1       1}
set size(ota.XMC2)      {2        1       1}
set size(ota.XMNC1)     {30       1.5     2}
set size(ota.XMNC2)     {30       1.5     2}
set size(ota.XMP1)      {20       1       2}
set size(ota.XMP2)      {20       1       2}
set size(ota.XMPC1)     {10       1       1}
set size(ota.XMPC2)     {10       1       1}

# Resistors (w l) and MIM capacitors (side)
set size(vtoi.XR)       {4        181}
set size(miller.XR1)    {1        120}
set size(ota.XR1)       {2        11}
set size(miller.XC1)    36.5
set size(core.XC)       46.15

# ==================================================================
# Drawing rules
# ==================================================================
set gap(n)          1.2     ;# between NMOS units
set gap(p)          0.0     ;# between PMOS units, wells abut
set gap(r)          1.5     ;# between resistors
set group_gap       4.0     ;# between well and tap groups
set tap_margin      1.2     ;# tap strip start to first unit
set track_pitch     0.9
set track_width     0.4
set spine_pitch     1.2
set spine_width     0.4
set row_gap         1.4     ;# last track to the next row
set stub_width      0.2

set out_file        build/gds/ramp_core_magic.gds

# ==================================================================
# Painting
# ==================================================================
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Device cells
# Each generated cell leaves the box in that cell, so the top cell is loaded again before anything is placed.
proc device_cell {type args} {
    global cell_cache
    set key "$type $args"
    if {![info exists cell_cache($key)]} {
        set cell_cache($key) [magic::gencell_makecell sg13g2::$type {*}$args]
        load ramp_core
    }
    return $cell_cache($key)
}

proc place {cell x y {orient 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    set instance [getcell $cell $orient]
    select cell $instance
    move to [snap $x]um [snap $y]um
    select cell $instance
    set bounds [box values]
    select clear
    return [list $instance {*}$bounds]
}

proc label_at {instance name} {
    box values -9999um -9999um -9999um -9999um
    findlabel $instance/$name
    set point [box values]
    if {[lindex $point 0] == -9999} {error "no terminal $name on $instance"}
    return [list [lindex $point 0] [lindex $point 1]]
}

# ==================================================================
# Connections
# ==================================================================
# Every terminal is brought by a vertical Metal2 stub (or a via stack for the capacitors) to a Metal3 track of its
# net in the channel above or below its row. Nets that reach more than one channel, and the ports, run on a Metal4
# spine at the left.
set stubs {}
proc stub {net channel x y kind} {
    global stubs
    lappend stubs [list $net $channel $x $y $kind]
}

proc mos_terminals {instance drain gate source channel} {
    foreach {pin net} [list D $drain S $source] {
        lassign [label_at $instance $pin] x y
        stub $net $channel $x $y m2
    }
    lassign [label_at $instance G] x y
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.75}]
    via via1 $x [expr {$y + 0.55}]
    stub $gate $channel $x [expr {$y + 0.4}] m2
}

proc res_terminals {instance left left_dir right right_dir channel} {
    foreach {pin net dir} [list R2 $left $left_dir R1 $right $right_dir] {
        lassign [label_at $instance $pin] x y
        if {$dir eq "up"} {
            stub $net $channel $x $y m2
        } else {
            stub $net [expr {$channel - 1}] $x $y m2
        }
    }
    lassign [label_at $instance B] x y
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via via1 $x $y
    stub VSS $channel $x [expr {$y - 0.15}] m2
}

# ==================================================================
# Rows
# ==================================================================
# A row is a list of groups {kind body units}. Kind n and p groups get a tap strip on their body net above the
# units, and p groups one n-well over units and strip. Kind r groups hold resistors turned on their side, whose
# guard rings are the substrate taps.
set rows {}

proc unit_size {key} {
    global size
    lassign $size($key) w l units
    return [list [expr {double($w) / $units}] $l]
}

proc mos {key drain gate source} {
    return [list mos $key $drain $gate $source]
}

proc res {key left left_dir right right_dir} {
    return [list res $key $left $left_dir $right $right_dir]
}

# Units from a pattern, one letter a unit
proc pattern {letters mapping} {
    set units {}
    foreach letter [split $letters ""] {
        lappend units [dict get $mapping $letter]
    }
    return $units
}

proc row_nets {row} {
    set up {}
    set down {}
    foreach group $row {
        lassign $group kind body units
        if {$kind ne "r"} {
            lappend up $body
        } else {
            lappend up VSS
        }
        foreach unit $units {
            switch [lindex $unit 0] {
                mos {
                    lappend up {*}[lrange $unit 2 4]
                }
                res {
                    lassign $unit - - left left_dir right right_dir
                    if {$left_dir eq "up"} {lappend up $left} else {lappend down $left}
                    if {$right_dir eq "up"} {lappend up $right} else {lappend down $right}
                }
            }
        }
    }
    return [list $up $down]
}

proc unique {items} {
    set seen {}
    foreach item $items {
        if {[lsearch -exact $seen $item] < 0} {lappend seen $item}
    }
    return $seen
}

# Tracks of each channel, in order of first use
proc plan_channels {first_channel} {
    global rows channel_nets
    set count [llength $rows]
    for {set k 0} {$k < $count} {incr k} {
        lassign [row_nets [lindex $rows $k]] up down
        set channel [expr {$first_channel + $k}]
        lappend channel_nets($channel) {*}$up
        lappend channel_nets([expr {$channel - 1}]) {*}$down
    }
    foreach channel [array names channel_nets] {
        set channel_nets($channel) [unique $channel_nets($channel)]
    }
}

proc track_y {channel net} {
    global channel_base channel_nets track_pitch
    set index [lsearch -exact $channel_nets($channel) $net]
    if {$index < 0} {error "net $net has no track in channel $channel"}
    return [expr {$channel_base($channel) + $index * $track_pitch}]
}

proc tap_strip {kind body x1 x2 y channel} {
    if {$kind eq "n"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    rect $diffusion $x1 $y $x2 [expr {$y + 0.6}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.15}] [expr {$x2 - 0.12}] [expr {$y + 0.45}]
    rect m1 [expr {$x1 + 0.07}] [expr {$y + 0.1}] [expr {$x2 - 0.07}] [expr {$y + 0.5}]
    via via1 [expr {$x1 + 0.35}] [expr {$y + 0.3}]
    stub $body $channel [expr {$x1 + 0.35}] [expr {$y + 0.1}] m2
}

# Places one row with its bottom at y, returns its top
proc draw_row {row channel x0 y} {
    global gap group_gap tap_margin size
    set x $x0
    set top $y
    set drawn {}
    foreach group $row {
        lassign $group kind body units
        set group_x [expr {$x + ($kind eq "r" ? 0 : $tap_margin)}]
        set x $group_x
        foreach unit $units {
            switch [lindex $unit 0] {
                mos {
                    lassign $unit - key drain gate source
                    lassign [unit_size $key] w l
                    set model [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
                    set cell [device_cell $model w $w l $l viagate 0 botc 0]
                    lassign [place $cell $x $y] instance x1 y1 x2 y2
                    mos_terminals $instance $drain $gate $source $channel
                }
                res {
                    lassign $unit - key left left_dir right right_dir
                    lassign $size($key) w l
                    set cell [device_cell rppd w $w l $l bar 0]
                    lassign [place $cell $x $y 90] instance x1 y1 x2 y2
                    res_terminals $instance $left $left_dir $right $right_dir $channel
                }
            }
            set x [expr {$x2 + $gap($kind)}]
            if {$y2 > $top} {set top $y2}
        }
        set group_end [expr {$x - $gap($kind) + 0.6}]
        lappend drawn [list $kind $body [expr {$group_x - $tap_margin}] $group_end]
        set x [expr {$group_end + $group_gap}]
    }

    # Taps and wells
    foreach group $drawn {
        lassign $group kind body x1 x2
        if {$kind eq "r"} continue
        tap_strip $kind $body $x1 $x2 [expr {$top + 1.0}] $channel
        if {$kind eq "p"} {
            rect nwell [expr {$x1 - 0.8}] $y [expr {$x2 + 0.8}] [expr {$top + 2.4}]
        }
    }
    return [list $top $x]
}

# ==================================================================
# Capacitors
# ==================================================================
# C_INT is a 2 x 2 array of plates with abutting Metal5 bottom plates on RAMP and one TopMetal1 sheet over the
# top plates on VSUM. The plates are placed so here because LVS accepts a MIM capacitor either way round.
proc bottom_plate_tab {net x y_plate} {
    rect m5 [expr {$x - 1.0}] [expr {$y_plate - 1.0}] [expr {$x + 1.0}] [expr {$y_plate + 1.0}]
    stub $net 0 $x $y_plate m5
}

proc top_plate_tab {net x y_plate} {
    stub $net 0 $x $y_plate m6
}

proc draw_capacitors {x0 y0} {
    global size
    set side $size(core.XC)
    set cell [device_cell cap_cmim w $side l $side]
    set pitch [expr {$side + 1.2}]
    for {set i 0} {$i < 2} {incr i} {
        for {set j 0} {$j < 2} {incr j} {
            place $cell [expr {$x0 + $i * $pitch}] [expr {$y0 + $j * $pitch}]
        }
    }
    set x1 [expr {$x0 + 2 * $pitch}]
    set y1 [expr {$y0 + 2 * $pitch}]
    rect m6 [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x1 - 0.8}] [expr {$y1 - 0.8}]
    bottom_plate_tab RAMP [expr {$x0 + 10}] $y1
    top_plate_tab VSUM [expr {$x0 + 30}] [expr {$y1 - 1.0}]

    # Miller capacitor of the V-to-I amplifier, top plate on its zero resistor
    set side $size(miller.XC1)
    set cell [device_cell cap_cmim w $side l $side]
    set mx [expr {$x1 + 4.0}]
    lassign [place $cell $mx $y0] instance cx1 cy1 cx2 cy2
    rect m6 [expr {$mx + 0.8}] [expr {$y0 + 0.8}] [expr {$cx2 - 0.8}] [expr {$cy2 - 0.8}]
    set width [expr {$cx2 - $mx}]
    bottom_plate_tab vtoi.gate [expr {$mx + 0.25 * $width}] $cy2
    top_plate_tab miller.cz [expr {$mx + 0.7 * $width}] [expr {$cy2 - 1.0}]
    return [list $y1 $cx2]
}

# ==================================================================
# Wiring
# ==================================================================
proc draw_stub {net channel x y kind} {
    global stub_width
    set track [track_y $channel $net]
    set half [expr {$stub_width / 2}]
    switch $kind {
        m2 {
            if {$track > $y} {
                rect m2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$track + 0.15}]
            } else {
                rect m2 [expr {$x - $half}] [expr {$track - 0.15}] [expr {$x + $half}] $y
            }
            via via2 $x $track
        }
        m5 {
            rect m5 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$track + 0.5}]
            rect m4 [expr {$x - 0.5}] [expr {$track - 0.5}] [expr {$x + 0.5}] [expr {$track + 0.5}]
            via via4 $x $track 0.3
            via via3 $x $track
        }
        m6 {
            rect m6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$track + 1.0}]
            rect m5 [expr {$x - 0.7}] [expr {$track - 0.7}] [expr {$x + 0.7}] [expr {$track + 0.7}]
            via via5 $x $track 0.5
            rect m4 [expr {$x - 0.5}] [expr {$track - 0.5}] [expr {$x + 0.5}] [expr {$track + 0.5}]
            via via4 $x $track 0.3
            via via3 $x $track
        }
    }
    return [list $x [expr {min($y, $track)}] [expr {max($y, $track)}]]
}

# Stubs of different nets keep the Metal2 spacing; a slip in the row lists shows up here before LVS
proc check_stubs {segments} {
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] net_a x_a low_a high_a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $j] net_b x_b low_b high_b
            if {$net_a eq $net_b} continue
            if {abs($x_a - $x_b) < 0.42 && $low_a < $high_b + 0.3 && $low_b < $high_a + 0.3} {
                error "stubs of $net_a and $net_b meet at x = $x_a"
            }
        }
    }
}

# ==================================================================
# Layout
# ==================================================================
# A failed check ends Magic with a non-zero exit, because commands read from standard input go on after an error.
if {[catch {
    units microns
    drc off
    load ramp_core

    set ports {VDD VSS VDAC VFB VRES VINN VSUM RAMP VREFL IBVTOI IBMIR IBOTA}

    # R_V, four units in series, one a row
    lappend rows [list [list r VSS [list [res vtoi.XR VRES up vtoi.r1 up]]]]
    lappend rows [list [list r VSS [list [res vtoi.XR vtoi.r2 up vtoi.r1 down]]]]
    lappend rows [list [list r VSS [list [res vtoi.XR vtoi.r2 down vtoi.r3 up]]]]
    lappend rows [list [list r VSS [list [res vtoi.XR VSS up vtoi.r3 down]]]]

    # Miller zero resistor and OTA input shift
    lappend rows [list [list r VSS [list [res miller.XR1 miller.out1 up miller.cz up] \
                                         [res ota.XR1 ota.tail up ota.shift up]]]]

    # Mirror 10:1, common centroid with the output unit in the middle
    set units [dict create \
        D [mos mirror.XMN VSS VSS VSS] \
        A [mos mirror.XMN mirror.nsin mirror.nin VSS] \
        B [mos mirror.XMN mirror.nsout mirror.nin VSS]]
    foreach letters {DDADD DAAAD DABAD DAAAD DDADD} {
        lappend rows [list [list n VSS [pattern $letters $units]]]
    }

    # Mirror cascodes and OTA bias
    set units [dict create \
        A [mos mirror.XMNC1 mirror.nin mirror.vbcn mirror.nsin] \
        B [mos mirror.XMNC2 VSUM mirror.vbcn mirror.nsout]]
    lappend rows [list [list n VSS [concat \
        [pattern AAAAABAAAAA $units] \
        [list [mos mirror.XMB3 mirror.vbcn mirror.vbcn VSS] \
              [mos ota.XMB3 ota.vbn ota.vbn VSS] \
              [mos ota.XMB7 ota.vbcp ota.vbn VSS] \
              [mos ota.XMB5 ota.vbcn ota.vbcn VSS] \
              [mos ota.XMC1 ota.f1 ota.f1 VSS] \
              [mos ota.XMC2 ota.f2 ota.f2 VSS]]]]]

    # OTA fold sinks and NMOS cascodes, common centroid
    set sinks [dict create A [mos ota.XMF1 ota.f1 ota.vbn VSS] B [mos ota.XMF2 ota.f2 ota.vbn VSS]]
    set cascodes [dict create A [mos ota.XMNC1 ota.d1 ota.vbcn ota.f1] B [mos ota.XMNC2 RAMP ota.vbcn ota.f2]]
    lappend rows [list [list n VSS [concat [pattern ABBAABBA $sinks] [pattern ABBA $cascodes]]]]

    # Miller load, output stage and pass device
    lappend rows [list [list n VSS [concat \
        [list [mos miller.XM5 miller.dn miller.dn VSS] [mos miller.XM6 miller.out1 miller.dn VSS]] \
        [lrepeat 2 [mos miller.XM7 vtoi.gate miller.out1 VSS]] \
        [list [mos vtoi.XMP vtoi.iout vtoi.gate VRES]]]]]

    # Mirror 1:1, common centroid, and its cascodes
    set units [dict create \
        D [mos mirror.XMP VDD VDD VDD] \
        A [mos mirror.XMP mirror.pin vtoi.iout VDD] \
        B [mos mirror.XMP mirror.pout vtoi.iout VDD]]
    lappend rows [list [list p VDD [concat \
        [list [mos mirror.XMB1 IBMIR IBMIR VDD] [mos mirror.XMB2 mirror.vbcn IBMIR VDD]] \
        [pattern DABBAD $units] \
        [lrepeat 2 [mos mirror.XMPC1 vtoi.iout IBMIR mirror.pin]] \
        [lrepeat 2 [mos mirror.XMPC2 mirror.nin IBMIR mirror.pout]]]]]

    # OTA and Miller PMOS on VDD, OTA cascodes in their own wells
    set loads [dict create A [mos ota.XMP1 ota.p1 ota.d1 VDD] B [mos ota.XMP2 ota.p2 ota.d1 VDD]]
    lappend rows [list \
        [list p VDD [concat \
            [list [mos ota.XMB1 IBOTA IBOTA VDD] [mos ota.XMB2 ota.vbn IBOTA VDD] \
                  [mos ota.XMB4 ota.vbcn IBOTA VDD] [mos ota.XMB6 ota.vbcp ota.vbcp VDD]] \
            [lrepeat 4 [mos ota.XMT ota.tail IBOTA VDD]] \
            [pattern ABBA $loads] \
            [list [mos miller.XM1 IBVTOI IBVTOI VDD] [mos miller.XM2 miller.tail IBVTOI VDD]] \
            [lrepeat 4 [mos miller.XM8 vtoi.gate IBVTOI VDD]]]] \
        [list p ota.p1 [list [mos ota.XMPC1 ota.d1 ota.vbcp ota.p1]]] \
        [list p ota.p2 [list [mos ota.XMPC2 RAMP ota.vbcp ota.p2]]]]

    # Input pairs
    # The OTA pair is common centroid in three wells, because its two halves have their bodies on TAIL and SHIFT.
    set pair [dict create A [mos miller.XM3 miller.dn VFB miller.tail] B [mos miller.XM4 miller.out1 VDAC miller.tail]]
    lappend rows [list \
        [list p ota.tail [lrepeat 12 [mos ota.XM1 ota.f1 VREFL ota.tail]]] \
        [list p ota.shift [lrepeat 24 [mos ota.XM2 ota.f2 VINN ota.shift]]] \
        [list p ota.tail [lrepeat 12 [mos ota.XM1 ota.f1 VREFL ota.tail]]] \
        [list p miller.tail [pattern ABBAABBA $pair]]]

    # Channels and spines
    set channel_nets(0) {RAMP VSUM vtoi.gate miller.cz}
    plan_channels 1

    foreach channel [array names channel_nets] {
        foreach net $channel_nets($channel) {
            lappend net_channels($net) $channel
        }
    }
    set spine_nets $ports
    foreach net [lsort [array names net_channels]] {
        if {[llength $net_channels($net)] > 1 && [lsearch -exact $spine_nets $net] < 0} {
            lappend spine_nets $net
        }
    }
    set index 0
    foreach net $spine_nets {
        set spine_x($net) [expr {2.0 + $index * $spine_pitch}]
        incr index
    }
    set x_rows [expr {2.0 + $index * $spine_pitch + 4.0}]

    # Placement, bottom up
    lassign [draw_capacitors $x_rows 0] cap_top cap_right
    set channel_base(0) [expr {$cap_top + 2.6}]
    set y [expr {$channel_base(0) + ([llength $channel_nets(0)] - 1) * $track_pitch + 0.2 + $row_gap}]
    set right $cap_right
    set channel 1
    foreach row $rows {
        lassign [draw_row $row $channel $x_rows $y] top row_right
        if {$row_right > $right} {set right $row_right}
        set channel_base($channel) [expr {$top + 2.6}]
        set nets [expr {[info exists channel_nets($channel)] ? [llength $channel_nets($channel)] : 1}]
        set y [expr {$channel_base($channel) + ($nets - 1) * $track_pitch + 0.2 + $row_gap}]
        incr channel
    }

    # Stubs
    set segments {}
    foreach record $stubs {
        lassign $record net channel x y kind
        lassign [draw_stub $net $channel $x $y $kind] sx low high
        if {$kind eq "m2"} {lappend segments [list $net $sx $low $high]}
        lappend track_x($channel,$net) $x
    }
    check_stubs $segments

    # Tracks
    set half [expr {$track_width / 2}]
    foreach key [array names track_x] {
        lassign [split $key ,] channel net
        set xs $track_x($key)
        if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
        set xs [lsort -real $xs]
        set ty [track_y $channel $net]
        rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - $half}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + $half}]
        if {[info exists spine_x($net)]} {
            via via3 $spine_x($net) $ty
            lappend spine_y($net) $ty
        }
    }

    # Spines and port labels
    set half [expr {$spine_width / 2}]
    foreach net $spine_nets {
        if {![info exists spine_y($net)]} {error "port $net has no track"}
        set ys [lsort -real $spine_y($net)]
        set x $spine_x($net)
        set top [expr {[lindex $ys end] + 1.0}]
        rect m4 [expr {$x - $half}] [expr {[lindex $ys 0] - $half}] [expr {$x + $half}] $top
        if {[lsearch -exact $ports $net] >= 0} {
            set x1 [snap [expr {$x - $half}]]
            set x2 [snap [expr {$x + $half}]]
            box values ${x1}um [snap [expr {$top - 0.4}]]um ${x2}um [snap $top]um
            label $net c m4
            select area label
            port make
            select clear
        }
    }

    select top cell
    puts "ramp_core bounds [box values]"
    gds write $out_file
} message]} {
    puts stderr "ramp_core.tcl: $message"
    exit 1
}
quit -noprompt
