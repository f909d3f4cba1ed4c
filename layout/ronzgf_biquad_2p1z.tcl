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

# sizes in um, as the kit's netlists give them, or in metres with a scale suffix
proc number {text} {
    set to_um {f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> value suffix]} {
        fail "cannot read number '$text'"
    }
    if {$suffix eq ""} { return [expr {double($value)}] }
    return [expr {$value * [dict get $to_um [string tolower $suffix]]}]
}

proc read_netlist {path cell} {
    if {[catch {open $path} handle]} { fail "cannot open $path" }
    # a comment block after an instance opens a new section of the netlist
    set lines {}
    set section 0
    set after_comment 1
    foreach raw [split [read $handle] "\n"] {
        set line [string trim [regsub {\$.*$} $raw ""]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "*"} {
            if {!$after_comment} { incr section }
            set after_comment 1
            continue
        }
        if {[string index $line 0] eq "+"} {
            lassign [lindex $lines end] last_section last
            lset lines end [list $last_section "$last [string range $line 1 end]"]
            continue
        }
        set after_comment 0
        lappend lines [list $section $line]
    }
    close $handle

    set ports {}
    set devices {}
    set inside 0
    foreach entry $lines {
        lassign $entry section line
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
        lappend devices [dict create name [lindex $words 0] model $model nets $nets section $section \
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
    global drawing
    if {!$drawing} return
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

# gate contact centre above the diffusion edge, and the generated cell's size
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
set names [dict keys $device_by_name]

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

proc body_of {name} {
    global device_by_name
    return [lindex [dict get [dict get $device_by_name $name] nets] 3]
}

proc class_of {name} {
    global device_by_name nmos_models pmos_models
    set device [dict get $device_by_name $name]
    set model [dict get $device model]
    if {[string match *cap_mim* $model]} { return cap }
    if {[llength [dict get $device nets]] != 4} { fail "$name has not four terminals" }
    set body [body_of $name]
    if {$model in $nmos_models} { return [expr {$body eq "VSS" ? "nsub" : "nwell_iso"}] }
    if {$model in $pmos_models} { return [expr {$body eq "VDD" ? "pvdd" : "pown"}] }
    fail "$name: model $model is not supported"
}

# units: one finger each, parallel in the netlist sense
# Widths are never split below the drawn finger, because a narrower bin has another
# threshold and would move every weak-inversion current.
proc units_of {name} {
    global device_by_name
    set device [dict get $device_by_name $name]
    set count [expr {[dict get $device nf] * [dict get $device m]}]
    set w [expr {[dict get $device w] / [dict get $device nf]}]
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        lappend units [dict create name ${name}_$i model [dict get $device model] \
            w $w l [dict get $device l] nets [dict get $device nets]]
    }
    return $units
}

# slices: netlist sections, with each upper section joined to its lower one and
# sections that share an isolated body joined too
set parent [dict create]
proc root_of {section} {
    global parent
    while {[dict exists $parent $section] && [dict get $parent $section] != $section} {
        set section [dict get $parent $section]
    }
    return $section
}
proc join_sections {a b} {
    global parent
    set ra [root_of $a]
    set rb [root_of $b]
    if {$ra != $rb} { dict set parent [expr {max($ra, $rb)}] [expr {min($ra, $rb)}] }
}
set body_section [dict create]
foreach device $devices {
    set name [dict get $device name]
    set section [dict get $device section]
    set other [partner_of $name $names]
    if {$other ne ""} { join_sections $section [dict get [dict get $device_by_name $other] section] }
    set class [class_of $name]
    if {$class in {nwell_iso pown}} {
        set body [body_of $name]
        if {[dict exists $body_section $body]} { join_sections $section [dict get $body_section $body] }
        dict set body_section $body $section
    }
}
set slices [dict create]
foreach device $devices {
    dict lappend slices [root_of [dict get $device section]] [dict get $device name]
}

# one slice in rows: shared devices, then upper and lower pairs alternating AB and BA
proc interleave {members} {
    global names
    set shared {}
    set pairs {}
    set done {}
    foreach name $members {
        if {$name in $done} continue
        set lower [partner_of $name $names]
        set upper [upper_of $name $names]
        if {$lower ne "" && $lower in $members} {
            lappend pairs [list $name $lower]
            lappend done $name $lower
        } elseif {$upper ne "" && $upper in $members} {
            lappend pairs [list $upper $name]
            lappend done $upper $name
        } else {
            lappend shared $name
        }
    }
    set units {}
    foreach name $shared { lappend units {*}[units_of $name] }
    set turn 0
    foreach pair $pairs {
        set a [units_of [lindex $pair 0]]
        set b [units_of [lindex $pair 1]]
        for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
            set order [expr {$turn % 2 == 0 ? [list $a $b] : [list $b $a]}]
            incr turn
            foreach side $order {
                if {$i < [llength $side]} { lappend units [lindex $side $i] }
            }
        }
    }
    return $units
}

# isolated bodies of a slice, each upper body followed by its lower one
proc well_bodies {members} {
    global names
    set bodies {}
    foreach name $members {
        set body [body_of $name]
        if {$body in $bodies} continue
        lappend bodies $body
        set other [partner_of $name $names]
        if {$other ne "" && $other in $members} {
            set other_body [body_of $other]
            if {$other_body ni $bodies} { lappend bodies $other_body }
        }
    }
    return $bodies
}

set slice_list {}
set own_bodies [dict create]
set capacitors {}
foreach key [lsort -integer [dict keys $slices]] {
    set nsub {}
    set iso {}
    set pvdd {}
    foreach name [dict get $slices $key] {
        switch [class_of $name] {
            cap { lappend capacitors $name }
            nsub { lappend nsub $name }
            nwell_iso { lappend iso $name }
            pvdd { lappend pvdd $name }
            pown { dict lappend own_bodies [body_of $name] $name }
        }
    }
    set wells {}
    foreach body [well_bodies $iso] {
        set members {}
        foreach name $iso {
            if {[body_of $name] eq $body} { lappend members $name }
        }
        lappend wells [list $body [interleave $members]]
    }
    if {[llength $nsub] + [llength $iso] + [llength $pvdd] == 0} continue
    lappend slice_list [dict create nunits [interleave $nsub] wells $wells punits [interleave $pvdd]]
}

# placement

load $cell
set terminals {}
set device_gap 0.5
set ring_margin 0.7
set ring_width 0.53
set tap_width 0.53
set dnwell_grow 1.45
set well_ring 0.4
set well_gap 1.5
set dnwell_space 6.4
set slice_gap 1.5

proc unit_size {unit} {
    return [device_size [dict get $unit model] [dict get $unit w] [dict get $unit l]]
}

proc units_width {units} {
    global device_gap
    set width 0
    foreach unit $units { set width [expr {$width + [lindex [unit_size $unit] 0] + $device_gap}] }
    return [expr {max(0, $width - $device_gap)}]
}

proc units_half {units} {
    set half 0
    foreach unit $units { set half [expr {max($half, [lindex [unit_size $unit] 1] / 2.0)}] }
    return $half
}

proc place_unit {unit cx cy row} {
    global terminals drawing
    set model [dict get $unit model]
    set w [dict get $unit w]
    set l [dict get $unit l]
    lassign [device_size $model $w $l] width height
    lassign [dict get $unit nets] drain gate source body
    set column [expr {$l / 2.0 + 0.145}]
    lappend terminals [list $drain [expr {$cx + $column}] $cy m1 $row]
    lappend terminals [list $source [expr {$cx - $column}] $cy m1 $row]
    lappend terminals [list $gate $cx [expr {$cy + $w / 2.0 + [gate_offset $model]}] m1 $row]
    if {!$drawing} return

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
}

proc place_units {units x0 cy row} {
    global device_gap
    set x $x0
    foreach unit $units {
        set width [lindex [unit_size $unit] 0]
        place_unit $unit [expr {$x + $width / 2.0}] $cy $row
        set x [expr {$x + $width + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

# a tap strip on a body net, with its strap
proc tap_strip {x y1 y2 diff cont net row} {
    global tap_width terminals
    rect $diff [expr {$x - $tap_width / 2.0}] $y1 [expr {$x + $tap_width / 2.0}] $y2
    rect locali [expr {$x - 0.165}] [expr {$y1 + 0.1}] [expr {$x + 0.165}] [expr {$y2 - 0.1}]
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.18}] [expr {$x + 0.085}] [expr {$y2 - 0.18}]
    via_li_m2 $x [expr {$y2 - 0.265}]
    lappend terminals [list $net $x [expr {$y2 - 0.265}] m2 $row]
}

# devices between tap strips, so no diffusion is over 15 um from a tap
proc tapped_width {units} {
    global tap_width
    set width [expr {$tap_width + 0.6}]
    set last_tap 0
    foreach unit $units {
        set w [lindex [unit_size $unit] 0]
        if {$width + $w - $last_tap > 10.0} {
            set last_tap $width
            set width [expr {$width + $tap_width + 0.6}]
        }
        set width [expr {$width + $w + 0.6}]
    }
    if {$width - $last_tap <= 7.0} { return [expr {$width - 0.6}] }
    return [expr {$width + $tap_width}]
}

proc place_tapped {units x0 cy half diff cont net row} {
    global tap_width
    set y1 [expr {$cy - $half}]
    set y2 [expr {$cy + $half}]
    set x $x0
    tap_strip [expr {$x + $tap_width / 2.0}] $y1 $y2 $diff $cont $net $row
    set last_tap $x
    set x [expr {$x + $tap_width + 0.6}]
    foreach unit $units {
        set width [lindex [unit_size $unit] 0]
        if {$x + $width - $last_tap > 10.0} {
            tap_strip [expr {$x + $tap_width / 2.0}] $y1 $y2 $diff $cont $net $row
            set last_tap $x
            set x [expr {$x + $tap_width + 0.6}]
        }
        place_unit $unit [expr {$x + $width / 2.0}] $cy $row
        set x [expr {$x + $width + 0.6}]
    }

    # a short well needs no second strip, and its p-well junction loads the body net
    if {$x - $last_tap <= 7.0} { return [expr {$x - 0.6}] }
    tap_strip [expr {$x + $tap_width / 2.0}] $y1 $y2 $diff $cont $net $row
    return [expr {$x + $tap_width}]
}

# the isolated p-wells of a slice: one deep n-well, its n-well ring on VDD, and an
# n-well strip between neighbouring p-wells, each p-well with p-tap strips on its body net
set strip_width 1.3
set strip_clear 0.42

proc wells_width {wells} {
    global dnwell_grow well_ring strip_width strip_clear
    set width [expr {2 * ($dnwell_grow + $well_ring)}]
    foreach well $wells { set width [expr {$width + [tapped_width [lindex $well 1]]}] }
    return [expr {$width + ([llength $wells] - 1) * ($strip_width + 2 * $strip_clear)}]
}

proc place_wells {wells x0 cy half row} {
    global dnwell_grow well_ring strip_width strip_clear terminals drawing
    set y1 [expr {$cy - $half - $dnwell_grow}]
    set y2 [expr {$cy + $half + $dnwell_grow}]
    set x [expr {$x0 + $well_ring + $dnwell_grow}]
    set index 0
    foreach well $wells {
        lassign $well body units
        if {$index > 0} {
            rect nwell [expr {$x - $strip_clear - $strip_width}] [expr {$y1 - $well_ring}] \
                [expr {$x - $strip_clear}] [expr {$y2 + $well_ring}]
        }
        set end [place_tapped $units $x $cy $half psubdiff psubdiffcont $body $row]
        set x [expr {$end + 2 * $strip_clear + $strip_width}]
        incr index
    }
    set x1 [expr {$x0 + $well_ring}]
    set x2 [expr {$end + $dnwell_grow}]
    if {$drawing} {
        box_um $x1 $y1 $x2 $y2
        sky130::deep_nwell_draw
    }
    via_li_m2 [expr {$x1 + 0.4}] [expr {$y2 + 0.03}]
    lappend terminals [list VDD [expr {$x1 + 0.4}] [expr {$y2 + 0.03}] m2 $row]
    return [expr {$x2 + $well_ring}]
}

# row heights
set nhalf 0.0
set well_half 0.0
set phalf 0.0
foreach slice $slice_list {
    set nhalf [expr {max($nhalf, [units_half [dict get $slice nunits]])}]
    set phalf [expr {max($phalf, [units_half [dict get $slice punits]])}]
    foreach well [dict get $slice wells] {
        set well_half [expr {max($well_half, [units_half [lindex $well 1]])}]
    }
}
set own_half 0.0
foreach body [dict keys $own_bodies] {
    foreach name [dict get $own_bodies $body] {
        set own_half [expr {max($own_half, [units_half [units_of $name]])}]
    }
}
set row1_half [expr {max($nhalf + $ring_margin, $well_half > 0 ? $well_half + $dnwell_grow + $well_ring + 0.6 : 0)}]
set row2_half [expr {max($phalf + $ring_margin, $own_half + 0.5)}]

# row 2 starts with the pfets whose body is not VDD, one n-well each
set own_x 0.0
set own_plan {}
foreach body [dict keys $own_bodies] {
    set units {}
    foreach name [dict get $own_bodies $body] { lappend units {*}[units_of $name] }
    lappend own_plan [list $body $units $own_x]
    set own_x [expr {$own_x + [tapped_width $units] + 1.0 + 2.0}]
}
set slice_x0 [expr {$own_x + ($own_x > 0 ? 0.5 : 0) + $ring_width + 0.2}]

# slice order: the one with the shortest spans of the inner nets, because their wiring
# adds excess phase in the loops, with capacitor plates, ports and bias lines at a tenth
proc slice_width {slice} {
    global well_gap dnwell_space well_ring
    set row1 [units_width [dict get $slice nunits]]
    if {[llength [dict get $slice wells]] > 0} {
        set row1 [expr {$row1 + $well_gap + [wells_width [dict get $slice wells]]}]
        set row1 [expr {$row1 + ($dnwell_space - 2 * $well_ring - $well_gap)}]
    }
    return [expr {max($row1, [units_width [dict get $slice punits]])}]
}

proc slice_nets {slice} {
    set units [concat [dict get $slice nunits] [dict get $slice punits]]
    foreach well [dict get $slice wells] { lappend units {*}[lindex $well 1] }
    set nets {}
    foreach unit $units {
        foreach net [lrange [dict get $unit nets] 0 2] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

set paired_channel {}
set shared_channel {}
set plates {}
foreach device $devices {
    set name [dict get $device name]
    lassign [dict get $device nets] drain gate source
    if {[class_of $name] eq "cap"} {
        lappend plates $drain
    } elseif {[partner_of $name $names] ne "" || [upper_of $name $names] ne ""} {
        lappend paired_channel $drain $source
    } else {
        lappend shared_channel $drain $source
    }
}
proc net_weight {net} {
    global ports plates paired_channel shared_channel
    if {$net in {VDD VSS}} { return 0.0 }
    if {$net in $ports || $net in $plates || $net in $shared_channel || $net ni $paired_channel} { return 0.1 }
    return 1.0
}

proc order_cost {order widths nets_of} {
    global slice_gap
    set x 0.0
    set reach [dict create]
    foreach index $order {
        set centre [expr {$x + [lindex $widths $index] / 2.0}]
        foreach net [lindex $nets_of $index] {
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] low high
                dict set reach $net [list [expr {min($low, $centre)}] [expr {max($high, $centre)}]]
            } else {
                dict set reach $net [list $centre $centre]
            }
        }
        set x [expr {$x + [lindex $widths $index] + $slice_gap}]
    }
    set cost 0.0
    foreach net [dict keys $reach] {
        lassign [dict get $reach $net] low high
        set cost [expr {$cost + [net_weight $net] * ($high - $low)}]
    }
    return $cost
}

proc permutations {items} {
    if {[llength $items] <= 1} { return [list $items] }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [permutations $rest] { lappend result [concat [list $item] $tail] }
    }
    return $result
}

set widths {}
set nets_of {}
foreach slice $slice_list {
    lappend widths [slice_width $slice]
    lappend nets_of [slice_nets $slice]
}
set identity {}
for {set i 0} {$i < [llength $slice_list]} {incr i} { lappend identity $i }
set best $identity
if {[llength $slice_list] <= 7} {
    set best_cost [order_cost $identity $widths $nets_of]
    foreach order [permutations $identity] {
        set cost [order_cost $order $widths $nets_of]
        if {$cost < $best_cost - 1e-6} {
            set best $order
            set best_cost $cost
        }
    }
}
set ordered {}
foreach index $best { lappend ordered [lindex $slice_list $index] }
set slice_list $ordered

# dummies at both ends of each row, every terminal on the rail
proc dummy_like {unit rail side} {
    return [dict create name XDUMMY_[string tolower $rail]_$side model [dict get $unit model] \
        w [dict get $unit w] l [dict get $unit l] nets [list $rail $rail $rail $rail]]
}
foreach {field rail} {nunits VSS punits VDD} {
    set first -1
    set last -1
    for {set i 0} {$i < [llength $slice_list]} {incr i} {
        if {[llength [dict get [lindex $slice_list $i] $field]] > 0} {
            if {$first < 0} { set first $i }
            set last $i
        }
    }
    if {$first < 0} continue
    set slice [lindex $slice_list $first]
    set units [dict get $slice $field]
    dict set slice $field [linsert $units 0 [dummy_like [lindex $units 0] $rail left]]
    lset slice_list $first $slice
    set slice [lindex $slice_list $last]
    set units [dict get $slice $field]
    dict set slice $field [concat $units [list [dummy_like [lindex $units end] $rail right]]]
    lset slice_list $last $slice
}

# slice positions, each as wide as its wider row
set slice_plan {}
set x $slice_x0
foreach slice $slice_list {
    set row1 [units_width [dict get $slice nunits]]
    if {[llength [dict get $slice wells]] > 0} {
        set row1 [expr {$row1 + $well_gap + [wells_width [dict get $slice wells]]}]
        set row1 [expr {$row1 + ($dnwell_space - 2 * $well_ring - $well_gap)}]
    }
    set row2 [units_width [dict get $slice punits]]
    lappend slice_plan $x
    set x [expr {$x + max($row1, $row2) + $slice_gap}]
}
set slices_end [expr {$x - $slice_gap}]

# every device, well and tap, at the given row heights; while planning only the terminals are kept
proc place_all {row1_y row2_y} {
    global terminals slice_list slice_plan own_plan slice_x0 slices_end row1_half row2_half phalf own_half
    global ring_margin ring_width tap_width well_gap well_half dnwell_space well_ring
    set terminals {}

    # row 1: substrate nfets and isolated p-wells inside one p-tap ring
    set x1 [expr {$slice_x0 - $ring_margin - $ring_width}]
    set x2 [expr {$slices_end + $ring_margin + $ring_width}]
    set ring [list $x1 [expr {$row1_y - $row1_half - $ring_width}] $x2 [expr {$row1_y + $row1_half + $ring_width}]]
    foreach slice $slice_list x0 $slice_plan {
        set x [place_units [dict get $slice nunits] $x0 $row1_y 1]
        if {[llength [dict get $slice wells]] > 0} {
            set x [place_wells [dict get $slice wells] [expr {$x + $well_gap}] $row1_y $well_half 1]
        }
    }
    tap_ring {*}$ring psubdiff psubdiffcont
    lassign $ring rx1 ry1 rx2 ry2
    via_li_m2 [expr {$rx1 + 0.265}] [expr {$ry2 - 0.265}]
    lappend terminals [list VSS [expr {$rx1 + 0.265}] [expr {$ry2 - 0.265}] m2 1]

    # row 2: pfets on VDD in one n-well inside an n-tap ring
    set ring [list $x1 [expr {$row2_y - $row2_half - $ring_width}] $x2 [expr {$row2_y + $row2_half + $ring_width}]]
    foreach slice $slice_list x0 $slice_plan {
        place_units [dict get $slice punits] $x0 $row2_y 2
    }
    lassign $ring rx1 ry1 rx2 ry2
    rect nwell [expr {$rx1 - 0.2}] [expr {$ry1 - 0.2}] [expr {$rx2 + 0.2}] [expr {$ry2 + 0.2}]
    tap_ring {*}$ring nsubdiff nsubdiffcont
    via_li_m2 [expr {$rx1 + 0.265}] [expr {$ry2 - 0.265}]
    lappend terminals [list VDD [expr {$rx1 + 0.265}] [expr {$ry2 - 0.265}] m2 2]

    # left of it the pfets whose body is not VDD, each body in its own n-well
    foreach plan $own_plan {
        lassign $plan body units x0
        set inner [expr {$x0 + 0.5}]
        set end [place_tapped $units $inner $row2_y $own_half nsubdiff nsubdiffcont $body 2]
        rect nwell $x0 [expr {$row2_y - $own_half - 0.5}] [expr {$end + 0.5}] [expr {$row2_y + $own_half + 0.5}]
    }
    return $terminals
}

# plan: terminal positions with both rows at height 0
set drawing 0
set planned [place_all 0.0 0.0]

# capacitor array: each upper and lower pair on a diagonal, bottom plates merged on VSS
# capacitor units, m of them for each capacitor
proc cap_units {name} {
    global device_by_name
    set device [dict get $device_by_name $name]
    set units {}
    for {set i 0} {$i < [dict get $device m]} {incr i} { lappend units [list ${name}_$i $name] }
    return $units
}
set cap_pairs {}
set cap_single {}
set done {}
foreach name $capacitors {
    if {$name in $done} continue
    set lower [partner_of $name $capacitors]
    set upper [upper_of $name $capacitors]
    if {$upper ne ""} { lassign [list $upper $name] name lower }
    if {$lower ne ""} {
        foreach a [cap_units $name] b [cap_units $lower] {
            if {$a eq "" || $b eq ""} { fail "$name and $lower differ in m" }
            lappend cap_pairs [list $a $b]
        }
        lappend done $name $lower
    } else {
        lappend cap_single {*}[cap_units $name]
        lappend done $name
    }
}
set cap_slots {}
set index 0
foreach pair $cap_pairs {
    lassign $pair upper lower
    lappend cap_slots [list {*}$upper $index 0] [list {*}$lower [expr {[llength $cap_pairs] - 1 - $index}] 1]
    incr index
}
foreach unit $cap_single {
    lappend cap_slots [list {*}$unit $index 0]
    incr index
}
set cap_columns $index

# the generated capacitor is 1.86 um wider and 0.4 um taller than its plate
set cap_w 0.0
set cap_h 0.0
foreach name $capacitors {
    set device [dict get $device_by_name $name]
    set cap_w [expr {max($cap_w, [dict get $device w] + 1.86)}]
    set cap_h [expr {max($cap_h, [dict get $device l] + 0.4)}]
}
set cap_gap 4.0
set cap_row_gap 1.5

set cap_nets {}
foreach name $capacitors {
    lassign [dict get [dict get $device_by_name $name] nets] top bottom
    if {$bottom ne "VSS"} { fail "$name: bottom plate on $bottom, the array expects VSS" }
    lappend cap_nets $top
}
set sum 0.0
set count 0
foreach terminal $planned {
    if {[lindex $terminal 0] in $cap_nets} {
        set sum [expr {$sum + [lindex $terminal 1]}]
        incr count
    }
}
set array_width [expr {$cap_columns * $cap_w + ($cap_columns - 1) * $cap_gap}]
set array_left [expr {$count > 0 ? max(4.0, $sum / $count - $array_width / 2.0) : 4.0}]
proc cap_column_left {column} {
    global array_left cap_w cap_gap
    return [expr {$array_left + $column * ($cap_w + $cap_gap)}]
}

# metal 4 verticals: capacitor straps, then one for each net on both channels
set m4_used {}
set cap_straps {}
foreach slot $cap_slots {
    lassign $slot unit name column row
    set x [expr {[cap_column_left $column] - 1.0 - $row * 1.2}]
    lappend cap_straps $x
    lappend m4_used $x
}
set finger_x [expr {$cap_columns > 1 ? [cap_column_left 1] - $cap_gap / 2.0 : [cap_column_left 0] + $cap_w / 2.0}]
if {[llength $capacitors] > 0} {
    lappend m4_used [expr {$finger_x - 1.0}] $finger_x [expr {$finger_x + 1.0}]
}

set spans [dict create]
proc extend {key x} {
    global spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b
        dict set spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
foreach terminal $planned {
    lassign $terminal net x y kind row
    extend $row,$net $x
}
foreach slot $cap_slots x $cap_straps {
    extend 2,[lindex [dict get [dict get $device_by_name [lindex $slot 1]] nets] 0] $x
}
# the track runs past both sides of the 2 um plate finger, so no notch is left at its foot
if {[llength $capacitors] > 0} {
    extend 2,VSS [expr {$finger_x - 1.5}]
    extend 2,VSS [expr {$finger_x + 1.5}]
}

set cross {}
foreach key [dict keys $spans] {
    lassign [split $key ,] channel net
    if {$channel != 1 || ![dict exists $spans 2,$net]} continue
    set xs {}
    foreach terminal $planned {
        if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] }
    }
    set xs [lsort -real $xs]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$middle + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 1.0}]
        set free 1
        foreach used $m4_used {
            if {abs($used - $x) < 1.0} { set free 0; break }
        }
        if {$free} break
    }
    if {!$free} { fail "no free metal 4 column for $net" }
    lappend m4_used $x
    lappend cross [list $net $x]
    extend 1,$net $x
    extend 2,$net $x
}

# tracks: nets whose spans do not overlap share a height; VSS has the top of channel 2 alone
set track_pitch 1.6
set track_width 0.4
set channel_margin 1.0
proc pack {channel keep_top} {
    global spans
    set items {}
    foreach key [dict keys $spans] {
        lassign [split $key ,] c net
        if {$c != $channel || $net eq $keep_top} continue
        lappend items [list $net {*}[dict get $spans $key]]
    }
    set rows {}
    set place [dict create]
    foreach item [lsort -real -index 1 $items] {
        lassign $item net left right
        set chosen -1
        for {set r 0} {$r < [llength $rows]} {incr r} {
            if {[lindex $rows $r] + 1.5 < $left} { set chosen $r; break }
        }
        if {$chosen < 0} {
            set chosen [llength $rows]
            lappend rows $right
        } else {
            lset rows $chosen $right
        }
        dict set place $net $chosen
    }
    if {$keep_top ne "" && [dict exists $spans $channel,$keep_top]} {
        dict set place $keep_top [llength $rows]
        lappend rows 0
    }
    return [list $place [llength $rows]]
}
lassign [pack 1 ""] place1 rows1
lassign [pack 2 [expr {[llength $capacitors] > 0 ? "VSS" : ""}]] place2 rows2

# heights
set row1_y 0.0
set row1_top [expr {$row1_y + $row1_half + $ring_width}]
set channel1_base [expr {$row1_top + $channel_margin}]
set channel1_top [expr {$channel1_base + 2 * $channel_margin + max(0, $rows1 - 1) * $track_pitch}]
set row2_reach [expr {max($row2_half + $ring_width + 0.2, $own_half + 0.5)}]
set row2_y [expr {$channel1_top + $channel_margin + $row2_reach}]
set channel2_base [expr {$row2_y + $row2_reach + $channel_margin}]
set channel2_top [expr {$channel2_base + 2 * $channel_margin + max(0, $rows2 - 1) * $track_pitch}]
set track_y [dict create]
foreach {channel place base} [list 1 $place1 $channel1_base 2 $place2 $channel2_base] {
    foreach net [dict keys $place] {
        dict set track_y $channel,$net [expr {$base + $channel_margin + [dict get $place $net] * $track_pitch}]
    }
}

# draw
set drawing 1
set terminals [place_all $row1_y $row2_y]

foreach terminal $terminals {
    lassign $terminal net x y kind row
    set ty [dict get $track_y $row,$net]
    if {$kind eq "m1"} { via_m1_m2 $x $y }
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
    via_m2_m3 $x $ty
}

foreach key [dict keys $spans] {
    lassign [dict get $spans $key] x1 x2
    set y [dict get $track_y $key]
    rect metal3 [expr {$x1 - 0.4}] [expr {$y - $track_width / 2.0}] [expr {$x2 + 0.4}] [expr {$y + $track_width / 2.0}]
}

foreach item $cross {
    lassign $item net x
    set y1 [dict get $track_y 1,$net]
    set y2 [dict get $track_y 2,$net]
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via_m3_m4 $x $y1
    via_m3_m4 $x $y2
}

# capacitors, top plates brought down on metal 4 beside each column
set cap_bottom [expr {$channel2_top + 3.0}]
foreach slot $cap_slots strap_x $cap_straps {
    lassign $slot unit name column row
    set device [dict get $device_by_name $name]
    set w [expr {[dict get $device w] + 1.86}]
    set h [expr {[dict get $device l] + 0.4}]
    set cx [expr {[cap_column_left $column] + $cap_w / 2.0}]
    set cy [expr {$cap_bottom + $row * ($cap_h + $cap_row_gap) + $cap_h / 2.0}]
    box_um [expr {$cx - $w / 2.0}] [expr {$cy - $h / 2.0}] [expr {$cx - $w / 2.0}] [expr {$cy - $h / 2.0}]
    magic::gencell sky130::[dict get $device model] $unit w [dict get $device w] l [dict get $device l]
    select cell $unit
    lassign [box values] x1 y1 x2 y2
    if {abs([magic::i2u $x2] - [magic::i2u $x1] - $w) > 0.01 || abs([magic::i2u $y2] - [magic::i2u $y1] - $h) > 0.01} {
        fail "$name is not drawn [format %.2f $w] x [format %.2f $h] um as this array expects"
    }
    select clear
    set ty [dict get $track_y 2,[lindex [dict get $device nets] 0]]
    rect metal4 [expr {$cx - 0.73}] [expr {$cy - 0.3}] [expr {$strap_x - 0.25}] [expr {$cy + 0.3}]
    rect metal4 [expr {$strap_x - 0.25}] $cy [expr {$strap_x + 0.25}] $ty
    via_m3_m4 $strap_x $ty
}
if {[llength $cap_slots] > 0} {
    set rows [expr {[llength $cap_pairs] > 0 ? 2 : 1}]
    set plane_top [expr {$cap_bottom + $rows * $cap_h + ($rows - 1) * $cap_row_gap}]
    rect metal3 $array_left $cap_bottom [expr {$array_left + $array_width}] $plane_top
    set vss_y [dict get $track_y 2,VSS]
    rect metal3 [expr {$finger_x - 1.0}] $vss_y [expr {$finger_x + 1.0}] $cap_bottom
}

# ports, labelled at the left end of their tracks in the schematic's order
set index 1
foreach port $ports {
    set key ""
    foreach channel {1 2} {
        if {$key eq "" && [dict exists $spans $channel,$port]} { set key $channel,$port }
    }
    if {$key eq ""} { fail "port $port reaches no device" }
    set x [expr {[lindex [dict get $spans $key] 0] - 0.05}]
    set y [dict get $track_y $key]
    box_um [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $port c metal3
    port make $index
    incr index
}
select clear

# write
file mkdir [file dirname $gds_path]
puts "layout: [llength $devices] devices in [llength $slice_list] slices (netlist sections in the order $best), [llength $capacitors] capacitors, channels of $rows1 and $rows2 tracks"
gds write $gds_path
if {![file exists $gds_path]} { fail "no GDS written to $gds_path" }
puts "layout: wrote $gds_path"
quit -noprompt
