# Layout of ronzgf_biquad_2p1z, placed and routed from its schematic netlist
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ronzgf_biquad_2p1z.tcl
# LAYOUT_NETLIST and LAYOUT_GDS override the input netlist and the output GDS.

set cell ronzgf_biquad_2p1z
set netlist_path cells/$cell.spice
set gds_path build/gds/$cell.gds
if {[info exists env(LAYOUT_NETLIST)]} { set netlist_path $env(LAYOUT_NETLIST) }
if {[info exists env(LAYOUT_GDS)]} { set gds_path $env(LAYOUT_GDS) }
file delete -force $gds_path

proc fail {message} {
    puts stderr "layout: $message"
    exit 1
}

# netlist reader

proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> value suffix]} {
        if {$suffix eq ""} { return [expr {double($value)}] }
        set factor [dict get $scale [string tolower $suffix]]
        if {[string tolower $suffix] eq "m"} { set factor 1e-3 }
        return [expr {$value * $factor}]
    }
    fail "cannot read number '$text'"
}

proc read_netlist {path cell} {
    if {[catch {open $path} handle]} { fail "cannot open $path" }
    set lines {}
    foreach raw [split [read $handle] "\n"] {
        set line [string trim [regsub {\$.*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            set last [lindex $lines end]
            lset lines end "$last [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    close $handle

    set ports {}
    set devices {}
    set inside 0
    foreach line $lines {
        set words [regsub -all {\s*=\s*} $line "="]
        set words [regexp -all -inline {\S+} $words]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} break
        if {[string index $head 0] ne "x"} { fail "unsupported line in $cell: $line" }
        set model ""
        set nets {}
        set params [dict create w 1 l 1 nf 1 m 1]
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } elseif {[string match sky130_fd_pr__* $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        if {$model eq ""} { fail "no kit device in: $line" }
        foreach key {w l nf m} { dict set params $key [number [dict get $params $key]] }
        lappend devices [dict create name [lindex $words 0] model $model nets $nets \
            w [dict get $params w] l [dict get $params l] \
            nf [expr {int([dict get $params nf])}] m [expr {int([dict get $params m])}]]
    }
    if {!$inside} { fail "no .subckt $cell in $path" }
    if {[llength $devices] == 0} { fail "$cell holds no devices" }
    return [list $ports $devices]
}

# geometry helpers, all in um on the 5 nm grid

proc on_grid {value} { return [expr {round($value * 200) / 200.0}] }

proc box_um {x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    box_um [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contact stacks from a terminal to metal 2
proc via_m1_m2 {x y} {
    square metal1 $x $y 0.32
    square via1 $x $y 0.26
    square metal2 $x $y 0.32
}

proc via_li_m2 {x y} {
    square locali $x $y 0.33
    square viali $x $y 0.17
    via_m1_m2 $x $y
}

proc via_m2_m3 {x y} {
    square metal2 $x $y 0.4
    square via2 $x $y 0.28
    square metal3 $x $y 0.4
}

proc via_m3_m4 {x y} {
    square metal3 $x $y 0.5
    square via3 $x $y 0.32
    square metal4 $x $y 0.5
}

# tap ring of diffusion, contacts and local interconnect
proc tap_ring {x1 y1 x2 y2 diff cont} {
    set width 0.53
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect $cont [expr {$a + 0.18}] [expr {$b + 0.18}] [expr {$c - 0.18}] [expr {$d - 0.18}]
    }
}

# device classes

set nmos_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}
set pmos_models {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt}
set width_min 0.42

# gate contact centre above the diffusion edge, and the cell's margin around the diffusion
proc gate_offset {model} { return [expr {[string match *pfet* $model] ? 0.32 : 0.275}] }
proc device_size {model w l} {
    if {[string match *pfet* $model]} {
        return [list [expr {$l + 0.94}] [expr {$w + 1.0}]]
    }
    return [list [expr {$l + 0.58}] [expr {$w + 0.88}]]
}

lassign [read_netlist $netlist_path $cell] ports devices
foreach supply {VDD VSS} {
    if {$supply ni $ports} { fail "$cell has no $supply port" }
}

set device_by_name [dict create]
foreach device $devices { dict set device_by_name [dict get $device name] $device }

# upper and lower halves: the lower name is the upper name with its last U made L
proc partner_of {name names} {
    set index [string last U $name]
    if {$index < 0} { return "" }
    set other [string replace $name $index $index L]
    if {$other in $names} { return $other }
    return ""
}
proc upper_of {name names} {
    set index [string last L $name]
    if {$index < 0} { return "" }
    set other [string replace $name $index $index U]
    if {$other in $names && [partner_of $other $names] eq $name} { return $other }
    return ""
}
set names [dict keys $device_by_name]

# units: one finger each, parallel in the netlist sense
proc units_of {device split} {
    global width_min
    set count [expr {[dict get $device nf] * [dict get $device m]}]
    set w [expr {[dict get $device w] / [dict get $device nf]}]
    if {$split && $count == 1 && $w / 2.0 >= $width_min} {
        return [list 2 [expr {$w / 2.0}]]
    }
    return [list $count $w]
}

proc unit_record {name device index w nets} {
    return [dict create name ${name}_$index model [dict get $device model] \
        w $w l [dict get $device l] nets $nets]
}

# zones: nfets on the substrate, pfets in one n-well, and one isolated p-well a body net
set nzone {}
set pzone {}
set wells [dict create]
set nwells [dict create]
set capacitors {}
foreach device $devices {
    set model [dict get $device model]
    set name [dict get $device name]
    if {[string match *cap_mim* $model]} {
        lappend capacitors $name
        continue
    }
    if {[llength [dict get $device nets]] != 4} { fail "$name has not four terminals" }
    set body [lindex [dict get $device nets] 3]
    if {$model in $nmos_models} {
        if {$body eq "VSS"} {
            lappend nzone $name
        } else {
            dict lappend wells $body $name
        }
    } elseif {$model in $pmos_models} {
        if {$body eq "VDD"} {
            lappend pzone $name
        } else {
            dict lappend nwells $body $name
        }
    } else {
        fail "$name: model $model is not supported"
    }
}

# interdigitated row: shared devices first, then each upper and lower pair as ABBA
proc row_units {zone} {
    global device_by_name names
    set shared {}
    set pairs {}
    set done {}
    foreach name $zone {
        if {$name in $done} continue
        set upper [upper_of $name $names]
        set lower [partner_of $name $names]
        if {$lower ne "" && $lower in $zone} {
            lappend pairs [list $name $lower]
            lappend done $name $lower
        } elseif {$upper ne "" && $upper in $zone} {
            lappend pairs [list $upper $name]
            lappend done $upper $name
        } else {
            lappend shared $name
        }
    }
    set units {}
    foreach name $shared {
        set device [dict get $device_by_name $name]
        lassign [units_of $device 0] count w
        for {set i 0} {$i < $count} {incr i} {
            lappend units [unit_record $name $device $i $w [dict get $device nets]]
        }
    }
    foreach pair $pairs {
        lassign $pair upper lower
        set a [dict get $device_by_name $upper]
        set b [dict get $device_by_name $lower]
        lassign [units_of $a 1] count_a w_a
        lassign [units_of $b 1] count_b w_b
        if {$count_a != $count_b || $w_a != $w_b} {
            set count_a [lindex [units_of $a 0] 0]
            set count_b [lindex [units_of $b 0] 0]
            set w_a [lindex [units_of $a 0] 1]
            set w_b [lindex [units_of $b 0] 1]
        }
        set count [expr {max($count_a, $count_b)}]
        set ia 0
        set ib 0
        for {set i 0} {$i < $count} {incr i} {
            set order [expr {$i % 2 == 0 ? {a b} : {b a}}]
            foreach side $order {
                if {$side eq "a" && $ia < $count_a} {
                    lappend units [unit_record $upper $a $ia $w_a [dict get $a nets]]
                    incr ia
                } elseif {$side eq "b" && $ib < $count_b} {
                    lappend units [unit_record $lower $b $ib $w_b [dict get $b nets]]
                    incr ib
                }
            }
        }
    }
    return $units
}

# dummies at both row ends, every terminal on the rail
proc add_dummies {units rail} {
    if {[llength $units] == 0} { return $units }
    set first [lindex $units 0]
    set last [lindex $units end]
    set left [dict create name XDUMMY_[string tolower $rail]_left model [dict get $first model] \
        w [dict get $first w] l [dict get $first l] nets [list $rail $rail $rail $rail]]
    set right [dict create name XDUMMY_[string tolower $rail]_right model [dict get $last model] \
        w [dict get $last w] l [dict get $last l] nets [list $rail $rail $rail $rail]]
    return [concat [list $left] $units [list $right]]
}

set nunits [add_dummies [row_units $nzone] VSS]
set punits [add_dummies [row_units $pzone] VDD]

# isolated wells in upper and lower pairs, each followed by its partner
set well_order {}
foreach body [dict keys $wells] {
    if {$body in $well_order} continue
    lappend well_order $body
    set first [lindex [dict get $wells $body] 0]
    set other [partner_of $first $names]
    if {$other ne ""} {
        set other_body [lindex [dict get [dict get $device_by_name $other] nets] 3]
        if {[dict exists $wells $other_body] && $other_body ni $well_order} {
            lappend well_order $other_body
        }
    }
}

# placement and terminals
load $cell
set terminals {}
set device_gap 0.5

proc place_unit {unit cx cy} {
    global terminals
    set model [dict get $unit model]
    set w [dict get $unit w]
    set l [dict get $unit l]
    lassign [device_size $model $w $l] width height
    box_um [expr {$cx - $width / 2.0}] [expr {$cy - $height / 2.0}] \
        [expr {$cx - $width / 2.0}] [expr {$cy - $height / 2.0}]
    magic::gencell sky130::$model [dict get $unit name] w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 1
    select cell [dict get $unit name]
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ([magic::i2u $x1] + [magic::i2u $x2]) / 2.0}]
    set dy [expr {$cy - ([magic::i2u $y1] + [magic::i2u $y2]) / 2.0}]
    if {abs($dx) > 0.001 || abs($dy) > 0.001} {
        fail "[dict get $unit name] landed off its centre by $dx $dy um"
    }
    select clear

    lassign [dict get $unit nets] drain gate source body
    set column [expr {$l / 2.0 + 0.145}]
    set gate_y [expr {$cy + $w / 2.0 + [gate_offset $model]}]
    lappend terminals [list $drain [expr {$cx + $column}] $cy m1]
    lappend terminals [list $source [expr {$cx - $column}] $cy m1]
    lappend terminals [list $gate $cx $gate_y m1]
}

proc row_extent {units} {
    set width 0
    set half 0
    foreach unit $units {
        lassign [device_size [dict get $unit model] [dict get $unit w] [dict get $unit l]] w h
        set width [expr {$width + $w}]
        set half [expr {max($half, $h / 2.0)}]
    }
    return [list $width $half]
}

proc place_row {units x0 cy} {
    global device_gap
    set x $x0
    foreach unit $units {
        lassign [device_size [dict get $unit model] [dict get $unit w] [dict get $unit l]] width height
        place_unit $unit [expr {$x + $width / 2.0}] $cy
        set x [expr {$x + $width + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

# a row between tap strips on its body net, so no diffusion is over 15 um from a tap
proc tap_strip {x y1 y2 diff cont net} {
    global tap_width terminals
    rect $diff [expr {$x - $tap_width / 2.0}] $y1 [expr {$x + $tap_width / 2.0}] $y2
    rect locali [expr {$x - 0.165}] [expr {$y1 + 0.1}] [expr {$x + 0.165}] [expr {$y2 - 0.1}]
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.18}] [expr {$x + 0.085}] [expr {$y2 - 0.18}]
    via_li_m2 $x [expr {$y2 - 0.265}]
    lappend terminals [list $net $x [expr {$y2 - 0.265}] m2]
}

proc place_tapped_row {units x0 cy half diff cont net} {
    global tap_width device_gap
    set y1 [expr {$cy - $half}]
    set y2 [expr {$cy + $half}]
    set x $x0
    tap_strip [expr {$x + $tap_width / 2.0}] $y1 $y2 $diff $cont $net
    set last_tap $x
    set x [expr {$x + $tap_width + 0.6}]
    foreach unit $units {
        lassign [device_size [dict get $unit model] [dict get $unit w] [dict get $unit l]] width height
        if {$x + $width - $last_tap > 10.0} {
            tap_strip [expr {$x + $tap_width / 2.0}] $y1 $y2 $diff $cont $net
            set last_tap $x
            set x [expr {$x + $tap_width + 0.6}]
        }
        place_unit $unit [expr {$x + $width / 2.0}] $cy
        set x [expr {$x + $width + 0.6}]
    }
    tap_strip [expr {$x + $tap_width / 2.0}] $y1 $y2 $diff $cont $net
    return [expr {$x + $tap_width}]
}

# row 1: nfets on the substrate inside a p-tap ring
set ring_margin 0.7
set ring_width 0.53
set tap_width 0.53
lassign [row_extent $nunits] nwidth nhalf
set row1_left 0.0
set row1_x0 [expr {$row1_left + $ring_width + $ring_margin}]
set row1_end [place_row $nunits $row1_x0 0.0]
set ring1 [list $row1_left [expr {-$nhalf - $ring_margin - $ring_width}] \
    [expr {$row1_end + $ring_margin + $ring_width}] [expr {$nhalf + $ring_margin + $ring_width}]]
tap_ring {*}$ring1 psubdiff psubdiffcont
lassign $ring1 rx1 ry1 rx2 ry2
via_li_m2 [expr {$rx1 + 0.265}] [expr {$ry2 - 0.265}]
lappend terminals [list VSS [expr {$rx1 + 0.265}] [expr {$ry2 - 0.265}] m2]
set row1_terminals $terminals
set terminals {}
set row1_top $ry2
set row1_right $rx2

# channel geometry
set track_pitch 0.9
set track_width 0.4
set channel_margin 1.0

proc channel_nets {terminal_list extra} {
    set nets {}
    foreach terminal $terminal_list {
        set net [lindex $terminal 0]
        if {$net ni $nets} { lappend nets $net }
    }
    foreach net $extra {
        if {$net ni $nets} { lappend nets $net }
    }
    return $nets
}

# track order: supplies last, so the top track of channel 2 is VSS for the capacitor plates
proc order_tracks {nets last} {
    set ordered {}
    foreach net [lsort -dictionary $nets] {
        if {$net ni $last} { lappend ordered $net }
    }
    foreach net $last {
        if {$net in $nets} { lappend ordered $net }
    }
    return $ordered
}

set channel1_nets [order_tracks [channel_nets $row1_terminals {}] {VDD VSS}]
set channel1_base [expr {$row1_top + $channel_margin}]
set track_y [dict create]
set index 0
foreach net $channel1_nets {
    dict set track_y 1,$net [expr {$channel1_base + $channel_margin + $index * $track_pitch}]
    incr index
}
set channel1_top [expr {$channel1_base + 2 * $channel_margin + ([llength $channel1_nets] - 1) * $track_pitch}]

# row 2: pfets in one n-well with an n-tap ring, then the isolated p-wells
lassign [row_extent $punits] pwidth phalf
set well_half 0.0
foreach body $well_order {
    foreach name [dict get $wells $body] {
        set device [dict get $device_by_name $name]
        lassign [device_size [dict get $device model] [dict get $device w] [dict get $device l]] w h
        set well_half [expr {max($well_half, $h / 2.0)}]
    }
}
# dnwell box grows 1.45 um past the devices, its n-well ring 0.4 um more
set dnwell_grow 1.45
set row2_below [expr {max($phalf + $ring_margin + $ring_width + 0.2, $well_half + $dnwell_grow + 0.4)}]
set row2_y [expr {$channel1_top + $channel_margin + 1.0 + $row2_below}]

set row2_left 0.0
set row2_right $row2_left
set row2_top $row2_y
if {[llength $punits] > 0} {
    set x0 [expr {$row2_left + $ring_width + $ring_margin}]
    set end [place_row $punits $x0 $row2_y]
    set ring2 [list $row2_left [expr {$row2_y - $phalf - $ring_margin - $ring_width}] \
        [expr {$end + $ring_margin + $ring_width}] [expr {$row2_y + $phalf + $ring_margin + $ring_width}]]
    lassign $ring2 rx1 ry1 rx2 ry2
    rect nwell [expr {$rx1 - 0.2}] [expr {$ry1 - 0.2}] [expr {$rx2 + 0.2}] [expr {$ry2 + 0.2}]
    tap_ring {*}$ring2 nsubdiff nsubdiffcont
    via_li_m2 [expr {$rx1 + 0.265}] [expr {$ry2 - 0.265}]
    lappend terminals [list VDD [expr {$rx1 + 0.265}] [expr {$ry2 - 0.265}] m2]
    set row2_right [expr {$rx2 + 0.2 + 2.0}]
    set row2_top [expr {$ry2 + 0.2}]
}

# pfets whose body is not VDD: one n-well each, with an n-tap strip on the body net
foreach body [dict keys $nwells] {
    set units {}
    foreach name [dict get $nwells $body] {
        set device [dict get $device_by_name $name]
        lassign [units_of $device 0] count w
        for {set i 0} {$i < $count} {incr i} {
            lappend units [unit_record $name $device $i $w [dict get $device nets]]
        }
    }
    set inner_left [expr {$row2_right + 0.5}]
    lassign [row_extent $units] unused uhalf
    set end [place_tapped_row $units $inner_left $row2_y $uhalf nsubdiff nsubdiffcont $body]
    set strip_y1 [expr {$row2_y - $uhalf}]
    set strip_y2 [expr {$row2_y + $uhalf}]
    rect nwell [expr {$inner_left - 0.5}] [expr {$strip_y1 - 0.5}] [expr {$end + 0.5}] [expr {$strip_y2 + 0.5}]
    set row2_right [expr {$end + 0.5 + 2.0}]
    set row2_top [expr {max($row2_top, $strip_y2 + 0.5)}]
}
# an n-well keeps 4.5 um from a deep n-well
set row2_right [expr {$row2_right + 2.6}]

# each isolated p-well: a deep n-well with its n-well ring on VDD and a p-tap strip on the body net
foreach body $well_order {
    set units {}
    foreach name [dict get $wells $body] {
        set device [dict get $device_by_name $name]
        lassign [units_of $device 0] count w
        for {set i 0} {$i < $count} {incr i} {
            lappend units [unit_record $name $device $i $w [dict get $device nets]]
        }
    }
    set inner_left [expr {$row2_right + 0.4 + $dnwell_grow}]
    set end [place_tapped_row $units $inner_left $row2_y $well_half psubdiff psubdiffcont $body]
    set dnwell [list [expr {$inner_left - $dnwell_grow}] [expr {$row2_y - $well_half - $dnwell_grow}] \
        [expr {$end + $dnwell_grow}] [expr {$row2_y + $well_half + $dnwell_grow}]]
    lassign $dnwell dx1 dy1 dx2 dy2
    box_um $dx1 $dy1 $dx2 $dy2
    sky130::deep_nwell_draw

    via_li_m2 [expr {$dx1 + 0.4}] [expr {$dy2 + 0.03}]
    lappend terminals [list VDD [expr {$dx1 + 0.4}] [expr {$dy2 + 0.03}] m2]

    # deep n-wells keep 6.3 um apart
    set row2_right [expr {$dx2 + 0.4 + 6.0}]
    set row2_top [expr {max($row2_top, $dy2 + 0.4)}]
}
set row2_terminals $terminals
set terminals {}

# capacitor array: upper and lower of each pair on a diagonal, bottom plates merged on VSS
set cap_pairs {}
set cap_single {}
set done {}
foreach name $capacitors {
    if {$name in $done} continue
    set lower [partner_of $name $capacitors]
    set upper [upper_of $name $capacitors]
    if {$lower ne ""} {
        lappend cap_pairs [list $name $lower]
        lappend done $name $lower
    } elseif {$upper ne ""} {
        lappend cap_pairs [list $upper $name]
        lappend done $upper $name
    } else {
        lappend cap_single $name
    }
}
set columns [expr {[llength $cap_pairs] + [llength $cap_single]}]
set cap_slots {}
set index 0
foreach pair $cap_pairs {
    lassign $pair upper lower
    lappend cap_slots [list $upper $index 0] [list $lower [expr {[llength $cap_pairs] - 1 - $index}] 1]
    incr index
}
foreach name $cap_single {
    lappend cap_slots [list $name $index 0]
    incr index
}
set channel2_extra {}
foreach name $capacitors {
    foreach net [dict get [dict get $device_by_name $name] nets] {
        if {$net ni $channel2_extra} { lappend channel2_extra $net }
    }
}
if {[llength $capacitors] > 0 && "VSS" ni $channel2_extra} { lappend channel2_extra VSS }

set channel2_nets [order_tracks [channel_nets $row2_terminals $channel2_extra] {VDD VSS}]
set channel2_base [expr {$row2_top + $channel_margin}]
set index 0
foreach net $channel2_nets {
    dict set track_y 2,$net [expr {$channel2_base + $channel_margin + $index * $track_pitch}]
    incr index
}
set channel2_top [expr {$channel2_base + 2 * $channel_margin + ([llength $channel2_nets] - 1) * $track_pitch}]

# straps: metal 2 from each terminal up to its net's metal 3 track
set track_span [dict create]
proc extend_track {key x} {
    global track_span
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] a b
        dict set track_span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

proc strap_terminals {terminal_list channel} {
    global track_y
    foreach terminal $terminal_list {
        lassign $terminal net x y kind
        set ty [dict get $track_y $channel,$net]
        if {$kind eq "m1"} { via_m1_m2 $x $y }
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
        via_m2_m3 $x $ty
        extend_track $channel,$net $x
    }
}
strap_terminals $row1_terminals 1
strap_terminals $row2_terminals 2

# capacitors, their top plates brought down on metal 4 to channel 2
set cap_w 28.56
set cap_h 27.1
set cap_gap 4.0
set cap_left 2.0
set cap_bottom [expr {$channel2_top + 3.0}]
set cap_index 0
foreach slot $cap_slots {
    lassign $slot name column row
    set device [dict get $device_by_name $name]
    set cx [expr {$cap_left + $cap_gap + $column * ($cap_w + $cap_gap) + $cap_w / 2.0}]
    set cy [expr {$cap_bottom + $row * ($cap_h + 1.5) + $cap_h / 2.0}]
    box_um [expr {$cx - $cap_w / 2.0}] [expr {$cy - $cap_h / 2.0}] [expr {$cx - $cap_w / 2.0}] [expr {$cy - $cap_h / 2.0}]
    magic::gencell sky130::[dict get $device model] ${name}_0 \
        w [dict get $device w] l [dict get $device l]
    select cell ${name}_0
    lassign [box values] x1 y1 x2 y2
    if {abs([magic::i2u $x2] - [magic::i2u $x1] - $cap_w) > 0.01 || abs([magic::i2u $y2] - [magic::i2u $y1] - $cap_h) > 0.01} {
        fail "$name is not the $cap_w x $cap_h um capacitor this array is drawn for"
    }
    select clear

    lassign [dict get $device nets] top bottom
    if {$bottom ne "VSS"} { fail "$name: bottom plate on $bottom, the array expects VSS" }
    set strap_x [expr {$cx - $cap_w / 2.0 - 1.0 - $row * 1.2}]
    set ty [dict get $track_y 2,$top]
    rect metal4 [expr {$cx - 0.73}] [expr {$cy - 0.3}] [expr {$strap_x - 0.25}] [expr {$cy + 0.3}]
    rect metal4 [expr {$strap_x - 0.25}] $cy [expr {$strap_x + 0.25}] $ty
    via_m3_m4 $strap_x $ty
    extend_track 2,$top $strap_x
    incr cap_index
}
if {[llength $cap_slots] > 0} {
    set plane_x1 [expr {$cap_left + $cap_gap}]
    set plane_x2 [expr {$plane_x1 + $columns * $cap_w + ($columns - 1) * $cap_gap}]
    set plane_y2 [expr {$cap_bottom + 2 * $cap_h + 1.5}]
    rect metal3 $plane_x1 $cap_bottom $plane_x2 $plane_y2
    set finger_x [expr {$plane_x1 + $cap_w + $cap_gap / 2.0}]
    set vss_y [dict get $track_y 2,VSS]
    rect metal3 [expr {$finger_x - 1.0}] $vss_y [expr {$finger_x + 1.0}] $cap_bottom
    extend_track 2,VSS $finger_x
}

# spine: nets on both channels joined on metal 2 right of the rows
set spine_x [expr {max($row1_right, $row2_right) + 2.0}]
foreach net $channel1_nets {
    if {$net ni $channel2_nets} continue
    set y1 [dict get $track_y 1,$net]
    set y2 [dict get $track_y 2,$net]
    rect metal2 [expr {$spine_x - 0.1}] $y1 [expr {$spine_x + 0.1}] $y2
    via_m2_m3 $spine_x $y1
    via_m2_m3 $spine_x $y2
    extend_track 1,$net $spine_x
    extend_track 2,$net $spine_x
    set spine_x [expr {$spine_x + 1.0}]
}

# ports labelled on their tracks, left of every strap
set label_x -2.0
foreach port $ports {
    if {[dict exists $track_y 1,$port]} {
        set key 1,$port
    } elseif {[dict exists $track_y 2,$port]} {
        set key 2,$port
    } else {
        fail "port $port reaches no device"
    }
    extend_track $key $label_x
    set y [dict get $track_y $key]
    box_um [expr {$label_x - 0.2}] [expr {$y - 0.2}] [expr {$label_x + 0.2}] [expr {$y + 0.2}]
    label $port c metal3
}

foreach key [dict keys $track_span] {
    lassign [dict get $track_span $key] x1 x2
    set y [dict get $track_y $key]
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - $track_width / 2.0}] [expr {$x2 + 0.2}] [expr {$y + $track_width / 2.0}]
}

# port order of the schematic
set index 1
foreach port $ports {
    select clear
    set key [expr {[dict exists $track_y 1,$port] ? "1,$port" : "2,$port"}]
    set y [dict get $track_y $key]
    box_um [expr {$label_x - 0.2}] [expr {$y - 0.2}] [expr {$label_x + 0.2}] [expr {$y + 0.2}]
    port make $index
    incr index
}
select clear

# write
file mkdir [file dirname $gds_path]
puts "layout: [llength $devices] devices, [llength $nunits] + [llength $punits] row units, [llength $well_order] isolated wells, [llength $capacitors] capacitors"
gds write $gds_path
if {![file exists $gds_path]} { fail "no GDS written to $gds_path" }
puts "layout: wrote $gds_path"
quit -noprompt
