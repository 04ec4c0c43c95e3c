# ------------------------------------------------------------------
# comparator.tcl  Magic drawing of the column comparator
# ------------------------------------------------------------------
# Run from the project root with the commands on standard input:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc < layout/comparator.tcl
# With COMPARATOR_ROW set in the environment the same run writes the row of three abutted comparators instead.

# ==================================================================
# Device sizes
# ==================================================================
# Schematic sizes in um: total width, length and the number of equal units drawn for it. up. and dn. are the
# level shifters.
#                       w       l       units
set size(XMB1)        {0.6     0.6     1}
set size(XMBD)        {0.3     0.6     1}
set size(XMB2)        {0.5     0.6     1}
set size(XMB3)        {0.3     24      1}
set size(XMB4)        {3       2       1}
set size(XMB5)        {0.3     4       1}
set size(XMB6)        {1       2       1}
set size(XMB7)        {1       2       1}
set size(XMR1)        {1       2       1}
set size(XMR2)        {2       2       1}
set size(XMW1)        {1       0.5     1}
set size(XMW2)        {0.5     0.6     1}
set size(XMW3)        {0.3     4       1}
set size(XMW4)        {2       2       1}
set size(XMN1)        {16      1       4}      ;# four units for ABBA twice
set size(XMN2)        {16      1       4}
set size(XMN3)        {8       2       1}
set size(XMN4)        {8       2       1}
set size(XMP1)        {16      1       4}      ;# four units for ABBA twice
set size(XMP2)        {16      1       4}
set size(XMP7)        {16      1       2}      ;# two units as tall as the pair's
set size(XMV1)        {0.8     2       1}
set size(XMV2)        {2       1       1}
set size(XMV3)        {2       1       1}
set size(XML1)        {8       2       2}      ;# two units for ABBA
set size(XML2)        {8       2       2}
set size(XML3)        {1.6     2       1}
set size(XML4)        {8       2       2}      ;# two units for ABBA
set size(XML5)        {8       2       2}
set size(XML6)        {1.6     2       1}
set size(XML7)        {1       2       1}
set size(XML8)        {2       2       1}
set size(XML9)        {1       2       1}
set size(XML10)       {2       2       1}
set size(XMO1)        {0.25    1       1}
set size(XMO2)        {0.25    1       1}
set size(XMO3)        {1       2       1}
set size(XMO4)        {1       2       1}
set size(XMC2)        {1       0.6     1}
set size(XMS1)        {0.5     1       1}
set size(XMS2)        {1       0.6     1}
set size(XMS3)        {0.5     1       1}
set size(XMS4)        {1       0.6     1}
set size(XMS5)        {2       0.6     1}
set size(XMS6)        {2       0.6     1}
foreach key {XMP3 XMP4 XMP5 XMP6} {set size($key) {4 2 1}}
foreach key {XML11 XML12 XML13 XML14} {set size($key) {1 1 1}}
foreach key {XMK2 XMK3 XMK4 XMK8 XMK9 XMK10} {set size($key) {0.3 24 1}}
set size(up.XM1)      {0.5     0.13    1}
set size(up.XM2)      {1       0.13    1}
set size(up.XM3)      {2.7     0.6     1}
set size(up.XM4)      {2.7     0.6     1}
set size(up.XM5)      {0.5     1       1}
set size(up.XM6)      {0.5     1       1}
set size(up.XM7)      {1       0.6     1}
set size(up.XM8)      {2       0.5     1}
set size(up.XM9)      {1       0.6     1}
set size(up.XM10)     {2       0.5     1}
set size(dn.XM1)      {1       0.6     1}
set size(dn.XM2)      {2       0.5     1}
set size(dn.XM3)      {0.5     0.13    1}
set size(dn.XM4)      {1       0.13    1}

# Loads, w, l and legs in series
# 17 legs of 27.355 um fill the pitch and add up to 465.04 um.
set size(XRN)         {1       465     17}
set size(XRP)         {1       465     17}

# ==================================================================
# Drawing rules
# ==================================================================
set pitch           30.0
set edge            0.9     ;# wells and diffusion to the cell side, half of NW.b1
set gap(n)          0.4     ;# between NMOS units
set gap(p)          -1.0    ;# between PMOS units, their wells overlap
set gap(ln)         1.0     ;# room for the gate taken past the source
set gap(lp)         0.4
set tap_margin      0.8     ;# tap strip start to first unit
set tap_offset      0.8     ;# device edge to tap strip, clear of the gate pads
set tap_height      0.6
set well_margin     0.7
set group_gap       1.6
set well_gap        3.3     ;# between wells on different nets
set row_gap         1.0     ;# between rows that turn their backs
set row_well_gap    2.0
set track_pitch     0.45
set track_width     0.22
set shared_pitch    0.55    ;# stubs from both sides end at shared tracks, 0.25 um apart
set track_clear     0.55    ;# tap or resistor to the first track
set channel_min     3.3     ;# between two tap strips, wells on different nets
set spine_pitch     0.6
set spine_width     0.26
set spine_first     0.6
set stub_width      0.2
set stack_pitch     1.05
set stack_stub      0.6
set quiet_column    1.2     ;# sink drain column of a quiet net to its neighbours
set leg_pitch       1.18    ;# GatPoly space of 0.18 between legs
set column_offset   0.36    ;# resistor end to outer column, clear of the head pads
set quiet_pitch     0.9     ;# quiet track to its neighbours
set quiet_pair_pitch 1.35   ;# between two quiet tracks

# Nets of the latch and output, kept apart from their neighbours
set quiet           {x y o w}

# Full-swing logic nets, and the bias, input and tail nets whose steps reach the ramp line
# Enable edges coupled onto vref, gpm and the tail gate stepped the input pairs at every power-down, so the two
# groups keep apart: a logic track from an analog one in a channel, and a logic spine ten columns (6 um) from
# an analog spine of the same height.
set logic_nets      {EN TRIP up.inb up.nodea up.nodeb dn.inb enh enb ready rsk q qb}
set analog_nets     {INP sp sn pa na pb nb vref vmid gpm gb nd VBIAS fg fade fp}
set apart_pitch     1.35
set apart_columns   10

# Rails
#                       width   channel
set rail(VDDL)        {1.0     0}
set rail(VSS)         {2.0     1}
set rail(VBIAS)       {1.0     3}
set rail(VDD)         {2.0     7}
set rail(INP)         {1.0     6}

set out_file        build/gds/comparator_magic.gds
set row_file        build/gds/comparator_row_magic.gds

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

# Via1 on a Metal1 pad, where the Metal1 below is narrower than V1.c wants
proc via1_pad {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
}

# Device cells
# Each generated cell leaves the box in that cell, so the cell being drawn is loaded again before anything is
# placed.
proc device_cell {type args} {
    global cell_cache top_cell
    set key "$type $args"
    if {![info exists cell_cache($key)]} {
        set cell_cache($key) [magic::gencell_makecell sg13g2::$type {*}$args]
        load $top_cell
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

proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# ==================================================================
# Floorplan
# ==================================================================
# The cell is a stack of items, bottom up: rows of devices, the sink stack, the two load blocks and the channels
# between them. A row sends every terminal to the channel it faces, so two rows that face each other share one.
set items {}

proc item {kind args} {
    global items
    lappend items [list $kind {*}$args]
}

proc mos {key drain gate source args} {
    return [list $key $drain $gate $source $args]
}

proc pattern {letters mapping} {
    set units {}
    foreach letter [split $letters ""] {
        lappend units [dict get $mapping $letter]
    }
    return $units
}

proc unit_size {key} {
    global size
    lassign $size($key) w l units
    return [list [expr {double($w) / $units}] $l]
}

proc unique {values} {
    set seen {}
    foreach value $values {
        if {[lsearch -exact $seen $value] < 0} {lappend seen $value}
    }
    return $seen
}

# ==================================================================
# Channels
# ==================================================================
# A channel's tracks are named by side and net: b/ tracks serve the item below, a/ tracks the item above. A
# net that both items use shares one s/ track where no stub from below would pass one from above; elsewhere it
# has a track on each side, joined by its spine. The ramp input is a middle net (m/), alone in the middle with
# an empty track on either side, which keeps its load low.
proc item_nets {item} {
    set down {}
    set up {}
    switch [lindex $item 0] {
        row {
            lassign $item - facing groups back taps
            set front {}
            set rear {}
            foreach group $groups {
                lassign $group kind body units
                lappend [expr {$taps eq "behind" ? "rear" : "front"}] $body
                foreach unit $units {
                    lassign $unit key drain gate source flags
                    lappend [expr {"turned" in $flags ? "rear" : "front"}] $gate
                    foreach net [list $drain $source] {
                        lappend [expr {$net in $back ? "rear" : "front"}] $net
                    }
                }
            }
            if {$facing eq "up"} {
                set up $front
                set down $rear
            } else {
                set down $front
                set up $rear
            }
        }
        stack {
            lassign $item - body units
            lappend up $body
            foreach unit $units {lappend up {*}[lrange $unit 1 3]}
        }
        loads {
            lassign $item - key_a key_b dummy start_a end_a start_b end_b
            set down [list $dummy $start_a $start_b]
            set up [list $dummy $end_a $end_b]
        }
    }
    return [list $down $up]
}

set planned_stubs {}
proc plan_channels {} {
    global items channel_tracks channel_count rail middle shared shared_high track_pitch shared_pitch planned_stubs
    set channel -1
    foreach item $items {
        if {[lindex $item 0] eq "channel"} {
            incr channel
            continue
        }
        lassign [item_nets $item] down up
        lappend above($channel) {*}$down
        lappend below([expr {$channel + 1}]) {*}$up
    }
    set channel_count [expr {$channel + 1}]

    # Once a first placement has recorded its stubs, a channel holds just the nets that reach it.
    if {[llength $planned_stubs]} {
        array unset above
        array unset below
        foreach record $planned_stubs {
            lassign $record net target
            lassign [split $target .] c side
            lappend [expr {$side eq "b" ? "below" : "above"}]($c) $net
        }
    }
    for {set c 0} {$c < $channel_count} {incr c} {
        foreach side {below above} {
            if {![info exists ${side}($c)]} {set ${side}($c) {}}
        }
        set centre [expr {[info exists middle($c)] ? $middle($c) : {}}]
        set common [expr {[info exists shared($c)] ? $shared($c) : {}}]
        set lower {}
        set upper {}
        foreach net [unique $below($c)] {
            if {[lsearch -exact [concat $centre $common] $net] < 0} {lappend lower $net}
        }
        foreach net [unique $above($c)] {
            if {[lsearch -exact [concat $centre $common] $net] < 0} {lappend upper $net}
        }

        # Offsets from the first track
        set entries {}
        set offset 0.0
        foreach net $lower {add_track b/$net $track_pitch}
        foreach net $centre {add_track m/$net [expr {2 * $track_pitch}]}
        set apart [expr {[llength $centre] ? 2 * $track_pitch : $shared_pitch}]
        if {[info exists shared_high($c)]} {
            foreach net $upper {
                add_track a/$net $apart
                set apart $track_pitch
            }
            foreach net $common {
                add_track s/$net $apart
                set apart $shared_pitch
            }
        } else {
            foreach net $common {add_track s/$net $apart}
            foreach net $upper {
                add_track a/$net $apart
                set apart $track_pitch
            }
        }
        set channel_tracks($c) $entries
    }
    foreach net [array names rail] {
        set c [lindex $rail($net) 1]
        if {[track_key $channel_tracks($c) $net b] eq "" && [track_key $channel_tracks($c) $net a] eq ""} {
            error "rail $net has no track in channel $c"
        }
    }
}

proc add_track {key spacing} {
    global quiet quiet_pitch quiet_pair_pitch apart_pitch
    upvar 1 entries entries offset offset
    if {[llength $entries]} {
        set last [lindex [split [lindex $entries end-1] /] 1]
        set net [lindex [split $key /] 1]
        if {$net in $quiet && $last in $quiet} {
            set spacing [expr {max($spacing, $quiet_pair_pitch)}]
        } elseif {$net in $quiet || $last in $quiet} {
            set spacing [expr {max($spacing, $quiet_pitch)}]
        }
        if {[logic_beside_analog $net $last]} {
            set spacing [expr {max($spacing, $apart_pitch)}]
        }
        set offset [expr {$offset + $spacing}]
    }
    lappend entries $key $offset
}

proc logic_beside_analog {net other} {
    global logic_nets analog_nets
    return [expr {($net in $logic_nets && $other in $analog_nets) || ($net in $analog_nets && $other in $logic_nets)}]
}

# The track that a stub from side b or a of a channel lands on
proc track_key {entries net side} {
    foreach key [list m/$net s/$net $side/$net] {
        if {[dict exists $entries $key]} {return $key}
    }
    return ""
}

proc track_y {target net} {
    global channel_base channel_tracks
    lassign [split $target .] channel side
    set key [track_key $channel_tracks($channel) $net $side]
    if {$key eq ""} {error "net $net has no track at $target"}
    return [expr {$channel_base($channel) + [dict get $channel_tracks($channel) $key]}]
}

proc rail_y {net} {
    global rail channel_tracks
    set channel [lindex $rail($net) 1]
    foreach side {b a} {
        if {[track_key $channel_tracks($channel) $net $side] ne ""} {return [track_y $channel.$side $net]}
    }
}

# Height that a channel's tracks take, and that it is given
proc channel_used {channel} {
    global channel_tracks track_clear
    return [expr {[lindex $channel_tracks($channel) end] + 2 * $track_clear}]
}

proc channel_span {channel walled} {
    global channel_min
    return [expr {$walled ? max([channel_used $channel], $channel_min) : [channel_used $channel]}]
}

# Shared tracks from the stubs of a first placement
# A net shares a track when every pair of stubs that could meet, one from below to it and one from above to
# another shared net, can be put in order; a net caught in a cycle keeps two tracks.
proc plan_shared {} {
    global stubs shared middle
    array unset shared
    foreach record $stubs {
        lassign $record net target x
        lassign [split $target .] channel side
        lappend stub_x($channel,$side,$net) $x
        lappend side_nets($channel,$side) $net
    }
    foreach key [array names side_nets *,b] {
        set channel [lindex [split $key ,] 0]
        if {[info exists middle($channel)] || ![info exists side_nets($channel,a)]} continue
        set lower [unique $side_nets($channel,b)]
        set upper [unique $side_nets($channel,a)]
        set common {}
        foreach net $lower {
            if {[lsearch -exact $upper $net] >= 0} {lappend common $net}
        }

        # q must lie above p when a stub from below to p meets one from above to q
        set after [dict create]
        foreach p $common {
            foreach q $common {
                if {$p eq $q} continue
                set meet 0
                foreach xb $stub_x($channel,b,$p) {
                    foreach xa $stub_x($channel,a,$q) {
                        if {abs($xb - $xa) < 0.42} {set meet 1}
                    }
                }
                if {$meet} {dict lappend after $q $p}
            }
        }
        set order {}
        set left $common
        while {[llength $left]} {
            set next ""
            foreach q $left {
                set waiting 0
                if {[dict exists $after $q]} {
                    foreach p [dict get $after $q] {
                        if {[lsearch -exact $left $p] >= 0} {set waiting 1}
                    }
                }
                if {!$waiting} {set next $q; break}
            }
            if {$next eq ""} {
                set left [lrange $left 1 end]
                continue
            }
            lappend order $next
            set left [lsearch -all -inline -not -exact $left $next]
        }
        set shared($channel) $order
    }
}

# ==================================================================
# Connections
# ==================================================================
# Every terminal reaches a Metal3 track of its channel by a vertical Metal2 stub. Nets in more than one channel,
# rails and pins run on Metal4 spines, each in a column of its own over its height.
set stubs {}
proc stub {net channel x y} {
    global stubs
    lappend stubs [list $net $channel $x $y]
}

# The gate pad is taken out on Metal1 towards the channel before it turns to Metal2. A thin-oxide gate lies too
# close to its drain and source stubs, so its pad is taken 0.5 um past the source first. Drain and source
# contacts narrower than 0.45 um get Metal1 away from the gate for M1.d.
# On thick oxide, a terminal on the body net is tied to the tap strip instead of the channel, and a diode's gate
# pad is joined to its drain on Metal1, which keeps those stubs out of the channel.
set ties {}
proc mos_terminals {instance w drain gate source body kind channel back rear facing turned behind} {
    global ties
    set sign [expr {($facing eq "up") != $turned ? 1 : -1}]
    set thick [expr {$kind eq "n" || $kind eq "p"}]
    set xs {}
    foreach {pin net} [list D $drain S $source] {
        lassign [label_at $instance $pin] x y
        set at($pin) [list $x $y]
        if {$thick && $net eq $body} {
            lappend ties [list m2 $x $y]
        } else {
            stub $net [expr {$net in $rear ? $back : $channel}] $x $y
        }
        lappend xs $x
        if {$w < 0.45} {
            rect m1 [expr {$x - 0.15}] [expr {$y - $sign * 0.4}] [expr {$x + 0.15}] [expr {$y + $sign * 0.1}]
        }
    }
    lassign [label_at $instance G] x y
    if {$thick && $gate eq $body && !$behind && !$turned} {
        lappend ties [list m1 $x $y]
        return
    }
    if {$thick && $gate eq $drain} {
        lassign $at(D) dx dy
        rect m1 [expr {$dx - 0.15}] [expr {min($y, $dy) - 0.1}] [expr {$dx + 0.15}] [expr {max($y, $dy) + 0.1}]
        rect m1 [expr {min($x, $dx) - 0.15}] [expr {$y - 0.1}] [expr {max($x, $dx)}] [expr {$y + 0.1}]
        return
    }
    set stub_x $x
    if {abs($x - [lindex $xs 0]) < 0.42 || abs($x - [lindex $xs 1]) < 0.42} {
        set stub_x [expr {max([lindex $xs 0], [lindex $xs 1]) + 0.5}]
    }
    rect m1 [expr {$x - 0.15}] [expr {$y - $sign * 0.08}] [expr {$x + 0.15}] [expr {$y + $sign * 0.75}]
    rect m1 [expr {$x - 0.15}] [expr {$y + $sign * 0.35}] [expr {$stub_x + 0.15}] [expr {$y + $sign * 0.75}]
    via via1 $stub_x [expr {$y + $sign * 0.55}]
    stub $gate [expr {$turned ? $back : $channel}] $stub_x [expr {$y + $sign * 0.4}]
}

# Ties of one row to its tap strip, whose via row lies at tap_y
proc draw_ties {tap_y} {
    global ties
    foreach tie $ties {
        lassign $tie layer x y
        if {$layer eq "m2"} {
            set low [expr {min($y, $tap_y - 0.15)}]
            set high [expr {max($y, $tap_y + 0.15)}]
            rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
            via via1 $x $tap_y
        } else {
            rect m1 [expr {$x - 0.15}] [expr {min($y, $tap_y)}] [expr {$x + 0.15}] [expr {max($y, $tap_y)}]
        }
    }
    set ties {}
}

# ==================================================================
# Rows
# ==================================================================
# A row is a list of groups {kind body units}, kind n or p (thick oxide) or ln or lp (thin oxide). Every group
# gets a tap strip on its body net between its units and the channel, and p and lp groups one n-well over both.
proc model_of {kind} {
    return [dict get {n sg13_hv_nmos p sg13_hv_pmos ln sg13_lv_nmos lp sg13_lv_pmos} $kind]
}

proc has_well {kind} {
    return [expr {$kind eq "p" || $kind eq "lp"}]
}

proc tap_strip {kind body x1 x2 y channel facing} {
    lassign [dict get {n {hvpsd hvpsc} p {hvnsd hvnsc} ln {psd psc} lp {nsd nsc}} $kind] diffusion contact
    rect $diffusion $x1 $y $x2 [expr {$y + 0.6}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.15}] [expr {$x2 - 0.12}] [expr {$y + 0.45}]
    rect m1 [expr {$x1 + 0.07}] [expr {$y + 0.1}] [expr {$x2 - 0.07}] [expr {$y + 0.5}]
    via via1 [expr {$x1 + 0.35}] [expr {$y + 0.3}]
    stub $body $channel [expr {$x1 + 0.35}] [expr {$y + ($facing eq "up" ? 0.15 : 0.45)}]
}

# Thick-oxide hints
# Magic draws ThickGateOx inside each device cell, and the tap strips' own stays 0.5 um short of it, a gap that
# TGO.e refuses. A hint over every thick-oxide group from its tap strip to its far edge closes the gap.
set oxide_hints {}
proc oxide_hint {x1 y1 x2 y2} {
    global oxide_hints
    lappend oxide_hints [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

# Places one row. A row facing up has its units at y and its taps above them; one facing down has its taps at
# y and its units turned over above them. Returns the top of the row.
proc draw_row {groups facing channel back rear taps y} {
    global gap group_gap well_gap tap_margin tap_offset tap_height well_margin edge pitch
    set behind [expr {$taps eq "behind"}]
    set taps_low [expr {($facing eq "down") != $behind}]
    set unit_y [expr {$taps_low ? $y + $tap_height + $tap_offset : $y}]
    set x $edge
    set top $unit_y
    set drawn {}
    set placed {}
    set last {}
    foreach group $groups {
        lassign $group kind body units
        if {[llength $last]} {
            lassign $last last_kind last_body
            if {[has_well $kind] && [has_well $last_kind]} {
                set x [expr {$x + ($body eq $last_body ? 2 * $well_margin : $well_gap)}]
            } else {
                set x [expr {$x + $group_gap}]
            }
        }
        set group_x [expr {$x + $tap_margin}]
        set x $group_x
        foreach unit $units {
            lassign $unit key drain gate source flags
            lassign [unit_size $key] w l
            set turned [expr {"turned" in $flags}]
            set orient [dict get {up,0 0 up,1 h down,0 v down,1 180} \
                [expr {($facing eq "up") != $turned ? "up" : "down"}],[expr {"mirrored" in $flags}]]
            set cell [device_cell [model_of $kind] w $w l $l viagate 0 botc 0]
            lassign [place $cell $x $unit_y $orient] instance x1 y1 x2 y2
            lappend placed [list $instance $x1 $y1 $y2 $w $drain $gate $source $body $kind $turned]
            set x [expr {$x2 + $gap($kind)}]
            if {$y2 > $top} {set top $y2}
        }
        set x [expr {$x - $gap($kind) + 0.3}]
        lappend drawn [list $kind $body [expr {$group_x - $tap_margin}] $x]
        set last [list $kind $body]
    }
    if {$x > $pitch - $edge} {error "row ends at x = $x, past the pitch"}

    # Units of a row facing up are aligned at the top, so that every gate lies as close to its tap strip
    foreach record $placed {
        lassign $record instance x1 y1 y2 w drain gate source body kind turned
        if {$facing eq "up" && $y2 < $top} {
            select cell $instance
            move to [snap $x1]um [snap [expr {$y1 + $top - $y2}]]um
            select clear
        }
        mos_terminals $instance $w $drain $gate $source $body $kind $channel $back $rear $facing $turned $behind
    }

    # Taps and wells
    if {$taps_low} {
        set tap_y $y
        set well_y1 [expr {$y - $well_margin}]
        set well_y2 $top
    } else {
        set tap_y [expr {$top + $tap_offset}]
        set well_y1 $unit_y
        set well_y2 [expr {$tap_y + $tap_height + $well_margin}]
    }
    draw_ties [expr {$tap_y + 0.3}]
    foreach group $drawn {
        lassign $group kind body x1 x2
        if {$behind} {
            tap_strip $kind $body $x1 $x2 $tap_y $back [expr {$facing eq "up" ? "down" : "up"}]
        } else {
            tap_strip $kind $body $x1 $x2 $tap_y $channel $facing
        }
        if {[has_well $kind]} {
            rect nwell [expr {$x1 - $well_margin}] $well_y1 [expr {$x2 + $well_margin}] $well_y2
        }
        if {$kind eq "n" || $kind eq "p"} {
            oxide_hint [expr {$x1 - 0.3}] [expr {min($tap_y, $unit_y)}] [expr {$x2 + 0.3}] \
                [expr {max($tap_y + $tap_height, $top)}]
        }
    }
    return [expr {$taps_low ? $top : $tap_y + $tap_height}]
}

proc row_has_well {groups} {
    foreach group $groups {
        if {[has_well [lindex $group 0]]} {return 1}
    }
    return 0
}

# ==================================================================
# Sink stack
# ==================================================================
# The 24 um sinks lie one above the other with their sources at the right. A Metal1 bus joins the gate pads,
# which run the whole length of each gate, and a Metal2 bus the sources. Each drain is taken on Metal2 to a stub
# column of its own that climbs over the sinks above it. Lower sinks take the columns further right, so that no
# drain strap crosses a stub from below.
proc draw_stack {body units channel y} {
    global edge tap_margin tap_offset tap_height stack_pitch stack_stub quiet quiet_column
    set x0 [expr {$edge + $tap_margin}]
    set count [llength $units]
    set gates {}
    set sources {}

    # Drain columns from the top sink down, quiet nets' a column further from their neighbours
    set x [expr {$x0 + 1.0}]
    set last ""
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        set net [lindex $units $j 1]
        if {$last ne ""} {
            set x [expr {$x + (($net in $quiet || $last in $quiet) ? $quiet_column : $stack_stub)}]
        }
        set column($j) $x
        set last $net
    }

    for {set j 0} {$j < $count} {incr j} {
        lassign [lindex $units $j] key drain gate source
        lassign [unit_size $key] w l
        set cell [device_cell sg13_hv_nmos w $w l $l viagate 0 botc 0]
        lassign [place $cell $x0 [expr {$y + $j * $stack_pitch}]] instance x1 y1 right top
        lassign [label_at $instance D] dx dy
        lassign [label_at $instance S] sx sy

        # Metal1 area of the narrow contacts, then the drain strap
        rect m1 [expr {$dx - 0.4}] [expr {$dy - 0.105}] [expr {$dx + 0.15}] [expr {$dy + 0.105}]
        rect m1 [expr {$sx - 0.15}] [expr {$sy - 0.105}] [expr {$sx + 0.4}] [expr {$sy + 0.105}]
        rect m2 [expr {$dx - 0.1}] [expr {$dy - 0.1}] [expr {$column($j) + 0.1}] [expr {$dy + 0.1}]
        stub $drain $channel $column($j) $dy
        lappend gates [label_at $instance G]
        lappend sources [list $sx $sy]
    }

    # Gate and source buses
    lassign [lindex $gates 0] gx gy0
    set gy1 [lindex $gates end 1]
    rect m1 [expr {$gx - 0.15}] [expr {$gy0 - 0.08}] [expr {$gx + 0.15}] [expr {$gy1 + 0.75}]
    via via1 $gx [expr {$gy1 + 0.55}]
    stub $gate $channel $gx [expr {$gy1 + 0.4}]
    lassign [lindex $sources 0] sx sy0
    rect m2 [expr {$sx - 0.13}] [expr {$sy0 - 0.15}] [expr {$sx + 0.13}] [lindex $sources end 1]
    stub $source $channel $sx $sy0

    set tap_y [expr {$top + $tap_offset}]
    tap_strip n $body $edge [expr {$right + 0.3}] $tap_y $channel up
    oxide_hint [expr {$edge - 0.3}] $y [expr {$right + 0.6}] [expr {$tap_y + $tap_height}]
    return [expr {$tap_y + $tap_height}]
}

# ==================================================================
# Loads
# ==================================================================
# The legs of two resistors A and B lie across the pitch, interleaved from the bottom as D A B A B ... A B D.
# A enters at the left of its first leg and B at the right of its first, so each chain snakes up and ends at the
# top. Joints of A run on Metal2 over the contact heads, with a via on A's heads only; joints of B leave their
# heads on Metal1 for an outer column beyond the leg ends. The dummy legs are tied to the dummy net at both ends.
proc draw_loads {key_a key_b dummy start_a end_a start_b end_b below above y} {
    global size pitch leg_pitch column_offset
    lassign $size($key_a) w l legs
    if {$size($key_b) ne $size($key_a)} {error "$key_a and $key_b differ"}
    if {$legs % 2 == 0} {error "$key_a needs an odd number of legs"}
    set leg_l [expr {round(double($l) / $legs * 200.0) / 200.0}]
    set cell [device_cell rppd w $w l $leg_l bar 0 guard 0 vias 0]
    set rows [expr {2 * $legs + 2}]

    # Legs, centred on the pitch
    lassign [place $cell 0 $y 90] instance x1 y1 x2 y2
    set length [expr {$x2 - $x1}]
    set x_leg [expr {($pitch - $length) / 2.0}]
    select cell $instance
    delete
    for {set r 0} {$r < $rows} {incr r} {
        set instance [lindex [place $cell $x_leg [expr {$y + $r * $leg_pitch}] 90] 0]
        set heads [lsort -real -index 0 [list [label_at $instance R1] [label_at $instance R2]]]
        set head(left,$r) [lindex $heads 0]
        set head(right,$r) [lindex $heads 1]
    }
    set outer(left) [expr {$x_leg - $column_offset}]
    set outer(right) [expr {$x_leg + $length + $column_offset}]

    # Joints
    # A's leg k (row 2k - 1) turns to the next at the right when k is odd, and B's (row 2k) at the left.
    for {set k 1} {$k < $legs} {incr k} {
        set side [expr {$k % 2 ? "right" : "left"}]
        lassign $head($side,[expr {2 * $k - 1}]) x y1
        set y2 [lindex $head($side,[expr {2 * $k + 1}]) 1]
        via1_pad $x $y1
        via1_pad $x $y2
        rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.15}] [expr {$x + 0.13}] [expr {$y2 + 0.15}]

        set side [expr {$k % 2 ? "left" : "right"}]
        set x $outer($side)
        set ys {}
        foreach r [list [expr {2 * $k}] [expr {2 * $k + 2}]] {
            lassign $head($side,$r) hx hy
            rect m1 [expr {min($hx, $x) - 0.15}] [expr {$hy - 0.15}] [expr {max($hx, $x) + 0.15}] [expr {$hy + 0.15}]
            lappend ys $hy
        }
        rect m1 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys 1] + 0.15}]
    }

    # Ends
    #              net      side    column  row                   channel
    set ends [list \
        [list $start_a left     head    1                     $below] \
        [list $start_b right    outer   2                     $below] \
        [list $dummy   left     outer   0                     $below] \
        [list $dummy   right    head    0                     $below] \
        [list $end_a   right    head    [expr {$rows - 3}]    $above] \
        [list $end_b   left     head    [expr {$rows - 2}]    $above] \
        [list $dummy   left     outer   [expr {$rows - 1}]    $above] \
        [list $dummy   right    outer   [expr {$rows - 1}]    $above]]
    foreach end $ends {
        lassign $end net side column r channel
        lassign $head($side,$r) hx hy
        if {$column eq "outer"} {
            set x $outer($side)
            rect m1 [expr {min($hx, $x) - 0.15}] [expr {$hy - 0.15}] [expr {max($hx, $x) + 0.15}] [expr {$hy + 0.15}]
            via via1 $x $hy
        } else {
            set x $hx
            via1_pad $x $hy
        }
        stub $net $channel $x [expr {$channel eq $below ? $hy + 0.15 : $hy - 0.15}]
    }
    return [expr {$y + ($rows - 1) * $leg_pitch + $w}]
}

# ==================================================================
# Wiring
# ==================================================================
proc draw_stub {net channel x y} {
    global stub_width
    set track [track_y $channel $net]
    set half [expr {$stub_width / 2}]
    # A stub shorter than M2.d's area allows runs on past its track.
    if {$track > $y} {
        set low $y
        set high [expr {max($track + 0.15, $y + 0.75)}]
    } else {
        set low [expr {min($track - 0.15, $y - 0.75)}]
        set high $y
    }
    rect m2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    # Two stubs of one net that land on its track closer than the Via2 space share the first one's via,
    # joined to it on Metal2 along the track.
    global stub_vias
    set key "[format %.3f $track]/$net"
    if {![info exists stub_vias($key)]} {set stub_vias($key) {}}
    foreach other $stub_vias($key) {
        if {abs($other - $x) < 0.45} {
            rect m2 [expr {min($x, $other) - $half}] [expr {$track - 0.1}] [expr {max($x, $other) + $half}] [expr {$track + 0.1}]
            return [list $x $low $high]
        }
    }
    lappend stub_vias($key) $x
    via via2 $x $track
    return [list $x $low $high]
}

# Stubs of different nets keep the Metal2 spacing; a slip in the floorplan shows up here before LVS. Stubs of
# one net that end close to each other, from the two sides of a channel, are bridged.
proc check_stubs {segments} {
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] net_a x_a low_a high_a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $j] net_b x_b low_b high_b
            if {abs($x_a - $x_b) >= 0.42 || $low_a >= $high_b + 0.22 || $low_b >= $high_a + 0.22} continue
            if {$net_a ne $net_b} {
                error "stubs of $net_a and $net_b meet: [lindex $segments $i] and [lindex $segments $j]"
            }
            set y1 [expr {min($high_a, $high_b)}]
            set y2 [expr {max($low_a, $low_b)}]
            rect m2 [expr {min($x_a, $x_b) - 0.1}] [expr {min($y1, $y2)}] [expr {max($x_a, $x_b) + 0.1}] [expr {max($y1, $y2)}]
        }
    }
}

# Spine columns, quiet nets first and then the longest spans, each in the free column that lengthens its tracks
# least. Spines that share a height keep a column apart, and those of quiet nets three, because the coupling
# between neighbours at the least spacing outweighs the rest of a spine's load. The apart rule is eased only
# where no column would be free, and never between a logic spine and an analog one (apart_columns).
proc plan_spines {spans} {
    global spine_x spine_pitch spine_first pitch quiet apart_columns
    set columns [expr {int(($pitch - 2 * $spine_first) / $spine_pitch) + 1}]
    set order {}
    dict for {net span} $spans {
        lassign $span low high
        lappend order [list $net [expr {$high - $low}]]
    }
    set placed_spans {}
    set order [lsort -real -decreasing -index 1 $order]
    set first {}
    set rest {}
    foreach entry $order {
        if {[lindex $entry 0] in $quiet} {lappend first $entry} else {lappend rest $entry}
    }
    foreach entry [concat $first $rest] {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] low high ranges
        set choices {}
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$spine_first + $c * $spine_pitch}]
            set cost 0.0
            foreach range $ranges {
                lassign $range a b
                set cost [expr {$cost + max($a - $x, 0.0) + max($x - $b, 0.0) + 0.01 * abs($x - ($a + $b) / 2.0)}]
            }
            lappend choices [list $c $cost]
        }
        set choices [lsort -real -index 1 $choices]
        set placed 0
        foreach ease {0 1 2 3} {
            foreach choice $choices {
                set c [lindex $choice 0]
                set free 1
                foreach other $placed_spans {
                    lassign $other other_net other_c a b
                    set apart [expr {($net in $quiet || $other_net in $quiet) ? 3 : 1}]
                    set apart [expr {max($apart - $ease, 0)}]
                    if {[logic_beside_analog $net $other_net]} {set apart $apart_columns}
                    if {abs($c - $other_c) <= $apart && $low < $b + 0.6 && $a < $high + 0.6} {set free 0; break}
                }
                if {$free} {
                    lappend placed_spans [list $net $c $low $high]
                    set spine_x($net) [expr {$spine_first + $c * $spine_pitch}]
                    set placed 1
                    break
                }
            }
            if {$placed} break
        }
        if {!$placed} {error "no spine column free for $net"}
    }
}

# ==================================================================
# Placement
# ==================================================================
# Places every item bottom up and returns the height of the cell. Stubs are only recorded here.
proc draw_items {} {
    global items channel_base row_gap row_well_gap track_clear
    plan_channels
    set y 1.0
    set channel -1
    set last_kind {}
    set last_well 0
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        switch [lindex $item 0] {
            channel {
                incr channel
                set walled [expr {$last_kind ne "loads" && [lindex $items [expr {$i + 1}] 0] ni {loads {}}}]
                set span [channel_span $channel $walled]
                set channel_base($channel) [expr {$y + $track_clear + ($span - [channel_used $channel]) / 2}]
                puts "CHANNEL $channel from $y base $channel_base($channel) span $span"
                set y [expr {$y + $span}]
            }
            row {
                lassign $item - facing groups rear taps
                set well [row_has_well $groups]
                if {$last_kind eq "row"} {
                    set y [expr {$y + ($well && $last_well ? $row_well_gap : $row_gap)}]
                }
                set front [expr {$facing eq "up" ? "[expr {$channel + 1}].b" : "$channel.a"}]
                set back [expr {$facing eq "up" ? "$channel.a" : "[expr {$channel + 1}].b"}]
                puts "ROW $facing at $y"
                set y [draw_row $groups $facing $front $back $rear $taps $y]
                puts "ROW end $y"
                set last_well $well
            }
            stack {
                lassign $item - body units
                if {$last_kind eq "row"} {set y [expr {$y + $row_gap}]}
                set y [draw_stack $body $units [expr {$channel + 1}].b $y]
            }
            loads {
                lassign $item - key_a key_b dummy start_a end_a start_b end_b
                set y [draw_loads $key_a $key_b $dummy $start_a $end_a $start_b $end_b $channel.a \
                    [expr {$channel + 1}].b $y]
            }
        }
        set last_kind [lindex $item 0]
    }
    return [snap [expr {$y + 0.5}]]
}

# ==================================================================
# Layout
# ==================================================================
# A failed check ends Magic with a non-zero exit, because commands read from standard input go on after an error.
if {[catch {
    units microns
    drc off

    set middle(6)           INP
    set shared_high(4)      1
    set pin_edge(EN)        bottom
    set pin_edge(TRIP)      bottom
    set pin_edge(INN)       top

    # Level shifters, thin oxide at VDDL
    item row up [list \
        [list ln VSS [list [mos up.XM1 up.inb EN VSS] [mos dn.XM3 TRIP dn.inb VSS]]] \
        [list lp VDDL [list [mos up.XM2 up.inb EN VDDL] [mos dn.XM4 TRIP dn.inb VDDL]]] \
        [list p VDDL [list [mos dn.XM2 dn.inb q VDDL]]] \
        [list n VSS [list [mos up.XM3 up.nodea EN VSS] [mos up.XM4 up.nodeb up.inb VSS] \
                          [mos up.XM7 enh up.nodea VSS] [mos up.XM9 enb up.nodeb VSS] \
                          [mos dn.XM1 dn.inb q VSS]]]]
    item channel

    # PMOS of the shifters and set-reset latch, the fade reference and the tail of the latch PMOS inputs
    item row down [list \
        [list p VDD [list [mos up.XM5 up.nodea up.nodeb VDD] [mos up.XM6 up.nodeb up.nodea VDD] \
                          [mos up.XM8 enh up.nodea VDD] [mos up.XM10 enb up.nodeb VDD] \
                          [mos XMS1 qb q VDD] [mos XMS3 q qb VDD] [mos XMW1 ready enh VDD] \
                          [mos XMB4 fp fp VDD] [mos XMB5 fg fp VDD] [mos XMV1 vref gpm VDD] \
                          [mos XML6 sq gpm VDD]]]]

    # NMOS of the set-reset latch, the switches and the blanking
    item row up [list \
        [list n VSS [list [mos XMS2 qb q VSS] [mos XMS4 q qb VSS] [mos XMS6 q enb VSS] \
                          [mos XMW2 ready enh rsk] [mos XMW4 VSS ready VSS] [mos XMW3 rsk VBIAS VSS] \
                          [mos XMB2 fade enb VSS] [mos XMBD gb ready gb] [mos XMB1 VBIAS enh gb]]]]
    item channel

    # References, the fade sink and the latch tail
    item row up [list \
        [list n VSS [list [mos XMB7 gb fg fade] [mos XMB6 fg fg VSS] [mos XMR1 gpm gb VSS] \
                          [mos XML3 sl gb VSS] [mos XMV2 vref vref vmid] [mos XMV3 vmid vmid VSS]]]]
    item channel

    # Latch PMOS inputs, common centroid in their own well, and the fold diodes
    set units [dict create D [mos XML4 sq sq sq] A [mos XML4 u pa sq] B [mos XML5 v pb sq] \
                           a [mos XML4 u pa sq mirrored] b [mos XML5 v pb sq mirrored]]
    item row down [list [list p sq [pattern DABbaD $units]] \
        [list n VSS [list [mos XML7 u u VSS] [mos XML9 v v VSS]]]]

    # Sinks, the latch pair's on top
    set sinks {}
    foreach {key drain} {XMB3 fp XMK2 sn XMK4 nd XMK8 sq XMK3 sl XMK9 x XMK10 y} {
        lappend sinks [mos $key $drain VBIAS VSS]
    }
    item stack VSS $sinks
    item channel

    # Latch NMOS inputs, common centroid, with the fold outputs and the set device
    # Latch nodes are taken behind the row, and the set device is turned so that its gate faces them too.
    set units [dict create D [mos XML1 VSS VSS VSS] A [mos XML1 x nb sl] B [mos XML2 y na sl] \
                           a [mos XML1 x nb sl mirrored] b [mos XML2 y na sl mirrored]]
    item row down [list \
        [list n VSS [concat [list [mos XMS5 qb o VSS turned]] [pattern DABbaD $units] \
                            [list [mos XML8 x u VSS] [mos XML10 y v VSS]]]]] {x y}
    item channel

    # Output stage and latch loads, with their taps behind
    item row down [list \
        [list n VSS [list [mos XMO3 o w VSS] [mos XMO4 w w VSS] [mos XMC2 o ready VSS]]] \
        [list p VDD [list [mos XMO1 o x VDD] [mos XMO2 w y VDD] [mos XML11 x x VDD] \
                          [mos XML14 y x VDD] [mos XML12 x y VDD] [mos XML13 y y VDD]]]] {} behind
    item channel

    # NMOS pair, common centroid, with its tail and switch diode
    set units [dict create D [mos XMN1 VSS VSS VSS] A [mos XMN1 na INP sn] B [mos XMN2 nb INN sn]]
    item row up [list \
        [list n VSS [concat [pattern DABBAABBAD $units] [list [mos XMN3 sn nd VSS] [mos XMN4 nd nd VSS]]]]] \
        {} behind
    item channel

    # PMOS pair, common centroid, and the current switch in the same well
    set units [dict create D [mos XMP1 sp sp sp] A [mos XMP1 pa INP sp] B [mos XMP2 pb INN sp] \
                           C [mos XMP7 nd vref sp]]
    item row down [list [list p sp [pattern DABBAABBADCC $units]]]

    # PMOS tails and mirror diode
    item row up [list \
        [list p VDD [list [mos XMP3 sp gpm VDD] [mos XMP4 sp gpm VDD] [mos XMP5 sp gpm VDD] [mos XMP6 sp gpm VDD] \
                          [mos XMR2 gpm gpm VDD]]]]
    item channel

    # Loads, each with its pair's ends at the bottom
    item loads XRP XRP VSS pa VSS pb VSS
    item channel
    item loads XRN XRN VSS na VDD nb VDD
    item channel

    # First placement in a scratch cell, for the stubs' places
    set top_cell comparator_plan
    load $top_cell
    draw_items
    plan_shared

    # Placement
    set planned_stubs $stubs
    set stubs {}
    set oxide_hints {}
    set top_cell comparator
    load $top_cell
    set height [draw_items]

    # Stubs
    # Stubs from both sides of a shared track gather on one track.
    set segments {}
    foreach record $stubs {
        lassign $record net channel x y
        lappend segments [list $net {*}[draw_stub $net $channel $x $y]]
        lappend track_x([format %.3f [track_y $channel $net]],$net) $x
    }
    check_stubs $segments

    # Spines
    foreach key [array names track_x] {
        lassign [split $key ,] ty net
        lappend net_points($net) $ty
        set xs [lsort -real $track_x($key)]
        lappend net_ranges($net) [list [lindex $xs 0] [lindex $xs end]]
    }
    foreach net [array names rail] {
        lappend net_points($net) [expr {[rail_y $net] + 0.35}]
    }
    foreach net [array names pin_edge] {
        lappend net_points($net) [expr {$pin_edge($net) eq "top" ? $height : 0.0}]
    }
    set spans [dict create]
    foreach net [array names net_points] {
        set ys [lsort -real -unique $net_points($net)]
        if {[llength $ys] < 2} continue
        dict set spans $net [list [lindex $ys 0] [lindex $ys end] $net_ranges($net)]
    }
    plan_spines $spans
    dict for {net span} $spans {puts "SPINE $net $spine_x($net) $span"}
    set half [expr {$spine_width / 2}]
    dict for {net span} $spans {
        lassign $span low high
        set bottom [expr {$low == 0.0 ? 0.0 : $low - 0.3}]
        set top [expr {$high == $height ? $height : $high + 0.3}]
        rect m4 [expr {$spine_x($net) - $half}] $bottom [expr {$spine_x($net) + $half}] $top
    }

    # Tracks
    # Every track runs 0.35 um past its last via, which keeps a track of one stub above the M3.d area.
    set half [expr {$track_width / 2}]
    foreach key [array names track_x] {
        lassign [split $key ,] ty net
        set xs $track_x($key)
        if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0] - 0.35}] [expr {$ty - $half}] [expr {[lindex $xs end] + 0.35}] [expr {$ty + $half}]
        puts "TRACK $net $ty [lindex $xs 0] [lindex $xs end] [llength $xs]"
        if {[info exists spine_x($net)]} {via via3 $spine_x($net) $ty}
    }

    # Rails
    # The via to Metal5 sits 0.35 um above the track's via on the same spine, because Magic keeps one contact
    # type at a point of the Metal4 plane.
    foreach net [array names rail] {
        set ry [rail_y $net]
        set half [expr {[lindex $rail($net) 0] / 2}]
        rect m5 0 [expr {$ry - $half}] $pitch [expr {$ry + $half}]
        via via4 $spine_x($net) [expr {$ry + 0.35}]
        port_label $net m5 0 [expr {$ry - $half}] 1.0 [expr {$ry + $half}]
        set rail_at($net) [list [expr {$ry - $half}] [expr {$ry + $half}]]
    }

    # Pins
    set half [expr {$spine_width / 2}]
    foreach net [array names pin_edge] {
        set x $spine_x($net)
        set y1 [expr {$pin_edge($net) eq "top" ? $height - 0.4 : 0}]
        port_label $net m4 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y1 + 0.4}]
        set pin_at($net) [list [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y1 + 0.4}]]
    }

    set units_now [units]
    units microns
    property MASKHINTS_THKOX $oxide_hints
    units {*}$units_now

    select top cell
    puts "comparator bounds [box values]"
    foreach net [lsort [array names rail_at]] {puts "rail $net $rail_at($net)"}
    foreach net [lsort [array names pin_at]] {puts "pin $net $pin_at($net)"}

    # Magic leaves the resistors' pSD out of every GDS but the first that a session writes, so the row is written
    # by a run of its own.
    if {![info exists ::env(COMPARATOR_ROW)]} {
        gds write $out_file
        quit -noprompt
    }

    # Row of three abutted comparators
    # Each label sits on a piece of the row's own metal over the rail or pin below it.
    load comparator_row
    for {set i 0} {$i < 3} {incr i} {
        place comparator [expr {$i * $pitch}] 0
    }
    foreach net [array names rail_at] {
        lassign $rail_at($net) y1 y2
        rect m5 0 $y1 1.0 $y2
        port_label $net m5 0 $y1 1.0 $y2
    }
    for {set i 0} {$i < 3} {incr i} {
        foreach net [array names pin_at] {
            lassign $pin_at($net) x1 y1 x2 y2
            set x1 [expr {$x1 + $i * $pitch}]
            set x2 [expr {$x2 + $i * $pitch}]
            rect m4 $x1 $y1 $x2 $y2
            port_label $net$i m4 $x1 $y1 $x2 $y2
        }
    }
    select top cell
    puts "comparator_row bounds [box values]"
    gds write $row_file
} message]} {
    puts stderr "comparator.tcl: $message"
    exit 1
}
quit -noprompt
