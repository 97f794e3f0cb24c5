# SETTINGS
# A caller may set these and source the script to draw a test cell of its own.
if {![info exists cell_name]} {set cell_name loop}
if {![info exists output_dir]} {set output_dir build/layout}
if {![info exists capacitor_file]} {set capacitor_file spice/capacitors.spice}

# GEOMETRY
set stub_width 0.28
set track_width 0.3
set track_pitch 0.6
set spine_width 0.3
set spine_pitch 0.6
set channel_gap 1.0
set device_gap 1.5
set bulk_gap 3.0
set unit_pitch 8.0

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {kind x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    box [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um \
        [snap [expr {$x + $half}]]um [snap [expr {$y + $half}]]um
    # The kit's via procedures read the box in internal units.
    set saved [units]
    units internal
    sg13g2::${kind}_draw
    units {*}$saved
}

# DEVICE CELLS
# One generated cell for each parameter set, placed by its origin.
proc device_cell {generator parameters} {
    global device_cells
    set key "$generator $parameters"
    if {![info exists device_cells($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$generator scratch {*}$parameters
        set device_cells($key) [instance list celldef scratch]
        select cell scratch
        delete
        select clear
    }
    return $device_cells($key)
}

proc place {generator parameters name x y} {
    set cell [device_cell $generator $parameters]
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

# ROWS
# A row holds devices side by side. Each device is {kind name nets parameters}, and its shape
# is its half width, half height and terminals {net dx dy kind side} about its centre. The
# offsets are those of the kit's generators with a guard ring.
# Source and drain are taken near the lower end of each strip, so that the stubs of
# neighbouring strips run side by side for the least length.
proc mos_shape {type w l nf nets} {
    lassign $nets drain gate source bulk
    set pitch [expr {$l + 0.38}]
    set last [expr {$nf * $pitch / 2.0}]
    set terminals {}
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        lappend terminals [list $net [expr {-$last + $i * $pitch}] [expr {0.45 - $w / 2.0}] m1 down]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gate_x [expr {-$last + ($i + 0.5) * $pitch}]
        lappend terminals [list $gate $gate_x [expr {$w / 2.0 + 0.22}] gate up]
        lappend terminals [list $gate $gate_x [expr {-$w / 2.0 - 0.22}] gate none]
    }
    lappend terminals [list $bulk [expr {-$last - 0.51}] [expr {-$w / 2.0 - 0.59}] m1 down]
    if {$type eq "pmos"} {
        set half_x [expr {$last + 1.28}]
        set half_y [expr {$w / 2.0 + 1.36}]
    } else {
        set half_x [expr {$last + 0.93}]
        set half_y [expr {$w / 2.0 + 1.01}]
    }
    return [list $half_x $half_y $terminals]
}

proc resistor_shape {w l nets} {
    lassign $nets top bottom bulk
    set end [expr {$l / 2.0 + 0.24}]
    set terminals [list [list $top 0 $end pad up] [list $bottom 0 -$end pad down] \
                       [list $bulk -0.81 [expr {-$l / 2.0 - 0.99}] m1 down]]
    return [list [expr {$w / 2.0 + 0.74}] [expr {$l / 2.0 + 1.17}] $terminals]
}

# A MIM's top plate leaves by a TopMetal1 tab at its lower left into the channel below. Its
# bottom plate leaves by a metal5 tab at its right, down as well or, with {bottom up}, into the
# channel above, so that no stub of a switched bottom plate crosses a track of a top plate.
proc mim_shape {side nets parameters} {
    lassign $nets top bottom
    set half [expr {$side / 2.0 + 0.6}]
    set bottom_side down
    if {[dict exists $parameters bottom]} {set bottom_side [dict get $parameters bottom]}
    set bottom_y [expr {$bottom_side eq "up" ? $half : -$half}]
    set terminals [list [list $top [expr {-$side / 2.0 + 0.2 + 0.82}] -$half tm1 down] \
                       [list $bottom [expr {$half - 0.7}] $bottom_y m5 $bottom_side]]
    return [list $half $half $terminals]
}

proc device_shape {device} {
    lassign $device kind name nets parameters
    switch $kind {
        nmos - pmos {
            return [mos_shape $kind [dict get $parameters w] [dict get $parameters l] \
                        [dict get $parameters nf] $nets]
        }
        rppd {return [resistor_shape [dict get $parameters w] [dict get $parameters l] $nets]}
        mim {return [mim_shape [dict get $parameters w] $nets $parameters]}
    }
}

proc draw_device {device x y} {
    lassign $device kind name nets parameters
    switch $kind {
        nmos {place sg13_hv_nmos [concat $parameters {guard 1 viasrc 0 viadrn 0}] $name $x $y}
        pmos {place sg13_hv_pmos [concat $parameters {guard 1 viasrc 0 viadrn 0}] $name $x $y}
        rppd {place rppd [concat $parameters {bar 0}] $name $x $y}
        mim {
            set side [dict get $parameters w]
            place cap_cmim [list w $side l $side wmax $side lmax $side] $name $x $y
        }
    }
}

# A row: {gap device gap device ...} read as devices with the spacing before each.
# Returns the row's terminals in absolute coordinates, its half height and its right edge,
# and draws it unless asked only for its shape.
proc draw_row {devices x0 y {draw 1}} {
    set x $x0
    set terminals {}
    set half_height 0
    foreach {gap device} $devices {
        lassign [device_shape $device] half_x half_y shape
        set x [expr {$x + $gap + $half_x}]
        if {$draw} {draw_device $device $x $y}
        foreach terminal $shape {
            lassign $terminal net dx dy kind side
            lappend terminals [list $net [expr {$x + $dx}] [expr {$y + $dy}] $kind $side]
        }
        set x [expr {$x + $half_x}]
        if {$half_y > $half_height} {set half_height $half_y}
    }
    return [list $terminals $half_height $x]
}

proc channel_nets {terminals side} {
    set nets {}
    foreach terminal $terminals {
        lassign $terminal net x y kind terminal_side
        if {$terminal_side eq $side && [lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    return $nets
}

# STUBS
# A terminal's vertical connection from its device down or up to the track at track_y.
proc draw_stub {terminal track_y} {
    global stub_width
    lassign $terminal net x y kind side
    set half [expr {$stub_width / 2.0}]
    switch $kind {
        gate {
            # The kit's gate pads of short fingers are under the metal2 minimum area, so each is
            # lengthened away from its finger.
            set away [expr {$side eq "none" ? -1 : 1}]
            rect m2 [expr {$x - 0.115}] [expr {$y - $away * 0.145}] [expr {$x + 0.115}] [expr {$y + $away * 0.545}]
            if {$side eq "none"} return
            via via2 $x $y
            rect m3 [expr {$x - $half}] $y [expr {$x + $half}] $track_y
            via via3 $x $track_y
        }
        m1 - m2 - pad {
            # A pad is a kit contact whose metal2 is under the minimum area.
            if {$kind eq "m1"} {via via1 $x $y}
            if {$kind ne "m2"} {
                rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
            via via2 $x $y
            rect m3 [expr {$x - $half}] $y [expr {$x + $half}] $track_y
            via via3 $x $track_y
        }
        m5 {
            rect m5 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $track_y
            via via4 $x $track_y
        }
        tm1 {
            # Tab from the top plate, down past the bottom plate to a TopVia1 on its own metal5.
            rect m6 [expr {$x - 0.82}] [expr {$y + 1.0}] [expr {$x + 0.82}] [expr {$y - 1.82}]
            via via5 $x [expr {$y - 1.19}] 0.62
            rect m5 [expr {$x - 0.31}] [expr {$y - 0.88}] [expr {$x + 0.31}] $track_y
            via via4 $x $track_y
        }
    }
}

# CHANNELS
# Every terminal drops on a metal3 stub (metal5 for a capacitor plate) to a metal4 track of its
# own net in the channel above or below its row. A track that leaves its channel runs left to
# a metal5 spine of its net, so no track is shared and no router is needed.

# Tracks of one channel, from start_y going in direction (+1 up, -1 down), with a vss track
# on either side of every other track. Stray capacitance from a plate's net to any switched
# net would add to a coefficient, and a shield leaves it only to ground. Returns the tracks
# {net y x_min x_max} and the far edge of the channel.
proc draw_channel {terminals side start_y direction} {
    global track_pitch channel_gap
    set nets [channel_nets $terminals $side]
    if {$nets eq {}} {return [list {} $start_y]}
    set x_min 1e9
    set x_max -1e9
    foreach terminal $terminals {
        set x [lindex $terminal 1]
        if {$x < $x_min} {set x_min $x}
        if {$x > $x_max} {set x_max $x}
    }
    # The integrators' own nets go nearest the row, so that the stubs of a reset switch, whose
    # strips alternate between them, run side by side for the least length.
    set first {}
    foreach net {vg1 v1 vg2 v2} {
        if {[lsearch -exact $nets $net] >= 0} {lappend first $net}
    }
    set order vss
    foreach net [concat $first $nets] {
        if {$net ne "vss" && [lsearch -exact $order $net] < 0} {lappend order $net vss}
    }
    set tracks {}
    set y [expr {$start_y + $direction * $channel_gap}]
    set first_shield 1
    foreach net $order {
        if {$net eq "vss"} {
            # The first shield also takes the channel's own vss terminals.
            if {$first_shield} {
                foreach terminal $terminals {
                    if {[lindex $terminal 0] eq "vss" && [lindex $terminal 4] eq $side} {
                        draw_stub $terminal $y
                    }
                }
                set first_shield 0
            }
            lappend tracks [list vss $y [expr {$x_min - 0.5}] [expr {$x_max + 0.5}]]
        } else {
            set track_min 1e9
            set track_max -1e9
            foreach terminal $terminals {
                lassign $terminal terminal_net x
                if {$terminal_net ne $net || [lindex $terminal 4] ne $side} continue
                draw_stub $terminal $y
                if {$x < $track_min} {set track_min $x}
                if {$x > $track_max} {set track_max $x}
            }
            lappend tracks [list $net $y $track_min $track_max]
        }
        set y [expr {$y + $direction * $track_pitch}]
    }
    set edge [expr {$y - $direction * $track_pitch + $direction * $channel_gap}]
    return [list $tracks $edge]
}

# Metal4 for every track, run left to its spine where the net has one. A vss track is tied to
# every shield spine that it crosses.
proc draw_tracks {tracks spines shields} {
    global track_width
    set half [expr {$track_width / 2.0}]
    foreach track $tracks {
        lassign $track net y x_min x_max
        if {[dict exists $spines $net]} {
            set x_min [dict get $spines $net]
            via via4 $x_min $y
        }
        if {$net eq "vss"} {
            foreach x $shields {
                if {$x > $x_min && $x < $x_max} {via via4 $x $y}
            }
        }
        rect m4 [expr {$x_min - $half}] [expr {$y - $half}] [expr {$x_max + $half}] [expr {$y + $half}]
    }
}

# CAPACITOR COUNTS
# Unit counts by coefficient, and the unit's side on the 5 nm grid, from the design package.
proc read_counts {path} {
    set counts {}
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {[regexp {^\.param c_([a-z0-9]+)=([0-9]+)} $line -> name value]} {
            dict set counts $name $value
        }
        if {[regexp {^\.param cap_side=([0-9.]+)u} $line -> side]} {
            set ::unit_side [snap $side]
        }
    }
    close $file
    return $counts
}

# BLOCK
# Rows from top to bottom, each with its channels, then the spines and port labels. A row's
# entry in minimum_tracks, where given, pads both its channels to that many tracks. Each row's
# top and foot and every track are kept for what is drawn over the block afterwards.
set row_spans {}
set block_tracks {}

proc draw_block {rows ports {minimum_tracks {}}} {
    global spine_pitch spine_width
    set x0 0.0
    set y_top 0.0
    set tracks {}
    set index 0
    foreach devices $rows {
        lassign [draw_row $devices $x0 0.0 0] shape half_height
        set up_nets [channel_nets $shape up]
        set min_tracks [lindex $minimum_tracks $index]
        set top_height 0.0
        if {$up_nets ne {}} {
            set up_count [expr {2 * [llength [lsearch -all -inline -not -exact $up_nets vss]] + 1}]
            if {$min_tracks ne {} && $up_count < $min_tracks} {set up_count $min_tracks}
            set top_height [expr {2 * $::channel_gap + ($up_count - 1) * $::track_pitch}]
        }
        set y [expr {$y_top - $top_height - $half_height}]
        lassign [draw_row $devices $x0 $y] terminals
        lassign [draw_channel $terminals up [expr {$y + $half_height}] 1] up_tracks
        lassign [draw_channel $terminals down [expr {$y - $half_height}] -1] down_tracks y_top
        foreach terminal $terminals {
            if {[lindex $terminal 4] eq "none"} {draw_stub $terminal 0}
        }
        if {$min_tracks ne {}} {
            set least [expr {$y - $half_height - 2 * $::channel_gap - ($min_tracks - 1) * $::track_pitch}]
            if {$y_top > $least} {set y_top $least}
        }
        set tracks [concat $tracks $up_tracks $down_tracks]
        lappend ::row_spans [list [expr {$y + $half_height}] $y_top]
        incr index
    }

    # Spines for nets in more than one channel, and for every port, each between two vss
    # shields; vss itself runs leftmost, so that every vss track crosses every shield.
    set channel_count {}
    foreach track $tracks {dict incr channel_count [lindex $track 0]}
    set spines {}
    set shields {}
    set spine_x [expr {$x0 - 2.0}]
    foreach net [concat $ports [dict keys $channel_count]] {
        if {$net eq "vss" || [dict exists $spines $net]} continue
        if {[lsearch -exact $ports $net] < 0 && [dict get $channel_count $net] < 2} continue
        lappend shields $spine_x
        dict set spines $net [expr {$spine_x - $spine_pitch}]
        set spine_x [expr {$spine_x - 2 * $spine_pitch}]
    }
    lappend shields $spine_x
    dict set spines vss [expr {$spine_x - $spine_pitch}]
    draw_tracks $tracks $spines $shields
    set ::block_tracks $tracks

    set half [expr {$spine_width / 2.0}]
    set top_y -1e9
    set bottom_y 1e9
    foreach track $tracks {
        set y [lindex $track 1]
        if {$y > $top_y} {set top_y $y}
        if {$y < $bottom_y} {set bottom_y $y}
    }
    set top_y [expr {$top_y + 2.0}]
    foreach {net x} $spines {
        set y_min 1e9
        foreach track $tracks {
            lassign $track track_net y
            if {$track_net eq $net && $y < $y_min} {set y_min $y}
        }
        if {$y_min > $top_y} {set y_min $top_y}
        rect m5 [expr {$x - $half}] [expr {$y_min - $half}] [expr {$x + $half}] $top_y
    }
    foreach x $shields {
        rect m5 [expr {$x - $half}] [expr {$bottom_y - $half}] [expr {$x + $half}] [expr {$top_y - 1.0}]
    }

    # PORT LABELS
    set number 1
    foreach net $ports {
        set x [dict get $spines $net]
        box [snap [expr {$x - $half}]]um [snap [expr {$top_y - 0.6}]]um [snap [expr {$x + $half}]]um [snap $top_y]um
        label $net c m5
        port make $number
        incr number
    }
}

# OTA
# Input pair and load mirror in ABBA, each half of a schematic device drawn as one finger.
# The generator's w is the width of one finger, so w=20u in four fingers is {w 5 nf 4}.
# Nets are {vdd vss ib inp inn out}; inner nets take the prefix.
proc ota_rows {cell prefix nets} {
    lassign $nets vdd vss ib inp inn out
    foreach net {tail d1 x z} {set $net ${prefix}_$net}
    set mirror {w 5 l 2 nf}
    if {$cell eq "ota_int"} {
        set output_fingers 8
        set sink [concat $mirror 4]
        set pair {w 10 l 1 nf 1}
        set load {w 2.5 l 2 nf 1}
        set resistor_length 15
        set compensation_side 30
    } else {
        set output_fingers 12
        set sink {w 5 l 1 nf 12}
        set pair {w 10 l 1 nf 3}
        set load {w 5 l 1 nf 1}
        set resistor_length 22
        set compensation_side 28
    }
    set gap $::device_gap
    return [list \
        [list 0 [list pmos ${prefix}_m0 [list $ib $ib $vdd $vdd] {w 4 l 2 nf 1}] \
              $gap [list pmos ${prefix}_m5 [list $tail $ib $vdd $vdd] [concat $mirror 4]] \
              $gap [list pmos ${prefix}_m7 [list $out $ib $vdd $vdd] [concat $mirror $output_fingers]]] \
        [list 0 [list pmos ${prefix}_m1a [list $d1 $inn $tail $tail] $pair] \
              $gap [list pmos ${prefix}_m2a [list $x $inp $tail $tail] $pair] \
              $gap [list pmos ${prefix}_m2b [list $x $inp $tail $tail] $pair] \
              $gap [list pmos ${prefix}_m1b [list $d1 $inn $tail $tail] $pair]] \
        [list 0 [list nmos ${prefix}_m3a [list $d1 $d1 $vss $vss] $load] \
              $gap [list nmos ${prefix}_m4a [list $x $d1 $vss $vss] $load] \
              $gap [list nmos ${prefix}_m4b [list $x $d1 $vss $vss] $load] \
              $gap [list nmos ${prefix}_m3b [list $d1 $d1 $vss $vss] $load] \
              $gap [list nmos ${prefix}_m6 [list $out $x $vss $vss] $sink]] \
        [list 0 [list rppd ${prefix}_r1 [list $x $z $vss] [list w 0.5 l $resistor_length]] \
              $gap [list mim ${prefix}_c1 [list $z $out] [list w $compensation_side]]]]
}

# Rows of one OTA and then another, side by side.
proc join_rows {left right} {
    set result {}
    foreach a $left b $right {
        lappend result [concat $a [lreplace $b 0 0 $::bulk_gap]]
    }
    return $result
}

# SWITCHES
# Transmission gates {name a b en enb wide}, in the order of the loop's schematic, grouped by
# the plate that they serve.
set switches {
    f_p1 f_p vg1 phi1e phi1e_b 0
    f_p2 f_p vcm phi2e phi2e_b 0
    f_q1 f_q v1 phi1 phi1_b 0
    f_q2 f_q vcm phi2 phi2_b 0
    g_p1 g_p vg1 phi1e phi1e_b 0
    g_p2 g_p vcm phi2e phi2e_b 0
    g_q1 g_q vin_loop phi1 phi1_b 0
    g_q2 g_q vcm phi2 phi2_b 0
    c_p1 c_p vg1 phi1e phi1e_b 0
    c_p2 c_p vcm phi2e phi2e_b 0
    c_q1 c_q v2 phi1 phi1_b 0
    c_q2 c_q vcm phi2 phi2_b 0
    a_p1 a_p vcm phi1e phi1e_b 0
    a_p2 a_p vg2 phi2e phi2e_b 0
    a_q1 a_q v1 phi1 phi1_b 0
    a_q2 a_q vcm phi2 phi2_b 0
    rst1 vg1 v1 rst_int rst_int_b 1
    rst2 vg2 v2 rst_int rst_int_b 1
    sel_in vin vin_loop insel insel_b 1
    sel_cm vcm vin_loop insel_b insel 1
}

# One row of the p-channel halves and one of the n-channel halves of the switches named, as in
# the tgate cells.
proc switch_rows {names} {
    global switches device_gap
    set upper {}
    set lower {}
    foreach {name a b en enb wide} $switches {
        if {[lsearch -exact $names $name] < 0} continue
        set gap [expr {$upper eq {} ? 0 : $device_gap}]
        set p_size [expr {$wide ? {w 5 l 0.4 nf 4} : {w 3 l 0.4 nf 1}}]
        set n_size [expr {$wide ? {w 4 l 0.45 nf 2} : {w 1 l 0.45 nf 1}}]
        lappend upper $gap [list pmos ${name}_p [list $b $enb $a vdd] $p_size]
        lappend lower $gap [list nmos ${name}_n [list $a $en $b vss] $n_size]
    }
    return [list $upper $lower]
}

# A vss line of metal5 in every gap between columns of units, from the top of the first row
# given to the foot of the last, so that part of a plate's stray capacitance to its
# neighbours' bottom plates goes to ground instead.
proc draw_column_shields {first last columns} {
    global unit_pitch unit_side
    set top [lindex $::row_spans $first 0]
    set bottom [lindex $::row_spans $last 1]
    set edge [expr {$unit_side + 1.2}]
    for {set column 1} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_pitch - ($unit_pitch - $edge) / 2.0}]
        rect m5 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
        foreach track $::block_tracks {
            lassign $track net y x_min x_max
            if {$net eq "vss" && $y < $top && $y > $bottom && $x > $x_min && $x < $x_max} {
                via via4 $x $y
            }
        }
    }
}

# LOOP
proc draw_loop {} {
    global capacitor_file
    set all [read_counts $capacitor_file]
    set counts {}
    foreach name {b d f g c a} {dict set counts $name [dict get $all $name]}
    # Switches of the bottom plates, then those of the top plates next to the array, so that
    # each channel holds tracks of one side only.
    set rows [switch_rows {rst1 rst2 f_q1 f_q2 g_q1 g_q2 c_q1 c_q2 a_q1 a_q2 sel_in sel_cm}]
    set rows [concat $rows [switch_rows {f_p1 f_p2 g_p1 g_p2 c_p1 c_p2 a_p1 a_p2}]]
    set minimum_tracks {{} {} {} {}}
    set array [array_rows $counts 7 13]
    foreach row $array {lappend minimum_tracks 13}
    set rows [concat $rows $array]
    set rows [concat $rows [join_rows [ota_rows ota_int ota1 {vdd vss ib1 vcm vg1 v1}] \
                                      [ota_rows ota_int2 ota2 {vdd vss ib2 vcm vg2 v2}]]]
    draw_block $rows {vdd vss ib1 ib2 vin vcm v1 v2 phi1 phi1_b phi1e phi1e_b phi2 phi2_b
                      phi2e phi2e_b rst_int rst_int_b insel insel_b} $minimum_tracks
    draw_column_shields 4 [expr {[llength $array] + 3}] [expr {13 + 2}]
}

# Magic writes no EXTBlock (111/0), without which an rppd is no device, so it is added over
# each resistor's SalBlock (28/0) after the GDS is written.
set extblock_code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(salblock)))
layout.write(sys.argv[1])
}

# doc/loop_layout.png is drawn from the GDS by layout/png.py.
proc write_cell {name} {
    global output_dir extblock_code env
    file mkdir $output_dir
    select top cell
    gds write $output_dir/$name.gds
    set python python3
    if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}
    exec $python -c $extblock_code $output_dir/$name.gds
}

# CAPACITOR ARRAY
# Units of every coefficient in one array, paired through its centre so that each coefficient
# has the array's centroid. Pairs are dealt out from the centre outwards to the coefficient
# furthest behind its share, so every coefficient also spreads over near and far places; an odd
# count takes the centre cell, and the places left over are dummies.
set plates {b {vg1 v1} d {vg2 v2} f {f_p f_q} g {g_p g_q} c {c_p c_q} a {a_p a_q}}

proc array_places {counts rows columns} {
    set centre_row [expr {($rows - 1) / 2}]
    set centre_column [expr {($columns - 1) / 2}]
    set grid [dict create]
    set pairs {}
    foreach name [dict keys $counts] {
        set count [dict get $counts $name]
        if {$count % 2} {
            if {[dict exists $grid "$centre_row $centre_column"]} {error "two odd counts"}
            dict set grid "$centre_row $centre_column" $name
        }
        dict set pairs $name [expr {$count / 2}]
    }
    set places {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$row * $columns + $column >= ($rows * $columns) / 2} continue
            set distance [expr {hypot($row - $centre_row, ($column - $centre_column) * 1.0)}]
            lappend places [list $distance $row $column]
        }
    }
    set total 0
    foreach name [dict keys $pairs] {incr total [dict get $pairs $name]}
    set dealt [dict create]
    foreach name [dict keys $pairs] {dict set dealt $name 0}
    set given 0
    foreach place [lsort -real -index 0 $places] {
        lassign $place distance row column
        set choice ""
        set worst 0.0
        foreach name [dict keys $pairs] {
            set share [expr {double([dict get $pairs $name]) / $total}]
            set behind [expr {$share * ($given + 1) - [dict get $dealt $name]}]
            if {[dict get $dealt $name] < [dict get $pairs $name] && ($choice eq "" || $behind > $worst)} {
                set choice $name
                set worst $behind
            }
        }
        if {$choice eq ""} break
        dict incr dealt $choice
        incr given
        dict set grid "$row $column" $choice
        dict set grid "[expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]" $choice
    }
    return $grid
}

# Rows of units with a ring of dummies, both plates on vss.
proc array_rows {counts rows columns} {
    global plates unit_pitch unit_side
    set grid [array_places $counts $rows $columns]
    set gap [expr {$unit_pitch - $unit_side - 1.2}]
    set result {}
    for {set row -1} {$row <= $rows} {incr row} {
        set devices {}
        for {set column -1} {$column <= $columns} {incr column} {
            set nets {vss vss}
            set name dummy
            if {[dict exists $grid "$row $column"]} {
                set name [dict get $grid "$row $column"]
                set nets [dict get $plates $name]
            }
            set gap_before [expr {$column < 0 ? 0 : $gap}]
            lappend devices $gap_before [list mim "c${name}_[expr {$row + 1}]_[expr {$column + 1}]" $nets \
                                             [list w $unit_side bottom up]]
        }
        lappend result $devices
    }
    return $result
}

if {$cell_name eq "loop"} {
    load loop
    draw_loop
    write_cell loop
    quit -noprompt
}
