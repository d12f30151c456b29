# rotor_ota layout, drawn by coordinate on the kit's own device generators (make layout)

# device sizes, W and L in um, as in blocks/*.spice
set sizes {
    c_element {
        MPS p 0.42 3     MPI p 0.42 0.5   MNX n 16 0.15
        MNI n 10 0.15    MPX p 0.42 0.35  MNS n 0.42 6
    }
    trip_inverter {
        MP1 p 0.42 1     MN1 n 8 0.15
        MP2 p 0.42 1     MN2 n 0.42 0.5
        MP3 p 0.42 0.5   MN3 n 2 0.5
    }
    equaliser {
        MPI p 0.42 0.35  MNI n 0.42 0.5
        MNG n 0.42 0.5   MPG p 0.42 0.35
    }
    mcswap_driver {
        MPE p 0.42 0.35  MNE n 0.42 0.5
        MP1 p 0.42 0.35  MP2 p 0.42 0.35  MP3 p 0.42 0.35
        MN1 n 1 0.5      MN2 n 1 0.5      MN3 n 0.42 0.5
        MP4 p 0.42 0.35  MN4 n 0.42 0.5   MP5 p 0.42 4     MN5 n 0.42 4
        MP6 p 0.42 1     MP7 p 0.42 0.35  MN6 n 0.42 2     MN7 n 0.42 0.5
        MP8 p 0.42 0.35  MN8 n 1 0.5      MP9 p 0.42 0.35  MN9 n 0.42 0.5
        MP10 p 0.42 0.35 MP11 p 0.42 0.35 MP12 p 0.42 0.35 MP13 p 0.42 0.35
        MN10 n 1 0.5     MN11 n 1 0.5     MN12 n 1 0.5     MN13 n 1 0.5
        MP14 p 0.42 0.35 MP15 p 0.42 0.35 MN14 n 0.42 0.5  MN15 n 0.42 0.5
    }
    state_decoder {
        MP1 p 0.42 0.35  MN1 n 1 0.5      MP2 p 0.42 0.35  MN2 n 1 0.5
        MP3 p 0.42 0.35  MN3 n 1 0.5
        MP4 p 0.42 0.35  MP5 p 0.42 0.35  MP6 p 0.42 0.35
        MN4 n 3 0.5      MN5 n 3 0.5      MN6 n 3 0.5
        MP7 p 0.42 0.35  MP8 p 0.42 0.35  MP9 p 0.42 0.35
        MN7 n 1 0.5      MN8 n 1 0.5      MN9 n 1 0.5
    }
    output_stage {
        MPO p 5 1        MNO n 2.5 0.5
    }
}
set mim {w 2 l 2}

# instance to block
set blocks {cep c_element cen c_element tip trip_inverter tin trip_inverter
    eq equaliser sw mcswap_driver dec state_decoder out output_stage}

# Three row pairs, top to bottom: the core, the MCswap driver, the decoder and output stage.
# A slot holds a pfet over an nfet as {device left gate right}, and "-" leaves a half empty;
# "gap N" adds N um of slack. The core is given as its left half, from the outside in, and
# the right half is its mirror image about x = 0.
set core_left {
    {cep.MPS VDD PD cep.up}         {cep.MNS VSS PD cep.down}
    {cep.MPI cep.up INP MULP}       {cep.MNI cep.down INP MULP}
    {cep.MPX MULP INN cep.down}     {cep.MNX MULP INN cep.up}
    {tip.MP1 VDD MULP tip.n1}       {tip.MN1 VSS MULP tip.n1}
    {tip.MP2 VDD tip.n1 tip.n2}     {tip.MN2 VSS tip.n1 tip.n2}
    {tip.MP3 VDD tip.n2 MULBP}      {tip.MN3 VSS tip.n2 MULBP}
}
set core_axis {
    {eq.MPG MULP eq.EQB MULN}       {eq.MNG MULP EQ MULN}
}
set mirror_map {tip. tin. cep. cen. MULP MULN MULBP MULBN INP INN INN INP}

# The driver and decoder take the MULB pair in the middle, under the trip inverters' risers.
set swap_row {
    {sw.MP11 VDD sw.PDB sw.e1}      {sw.MN11 VSS sw.PDB sw.e2}
    {sw.MP10 sw.e1 sw.X VDD}        {sw.MN10 sw.e2 sw.X sw.EQB}
    {sw.MP12 sw.e1 sw.XN sw.EQB}    {sw.MN12 sw.EQB sw.XN sw.e3}
    {sw.MP13 sw.EQB PD sw.e1}       {sw.MN13 sw.e3 PD VSS}
    {sw.MP9 sw.PDB PD VDD}          {sw.MN9 sw.PDB PD VSS}
    {sw.MP8 VDD sw.d1 PD}           {sw.MN8 VSS sw.d1 PD}
    {sw.MP6 sw.d1 VSS sw.dp}        {sw.MN6 sw.d1 VDD sw.dn}
    {sw.MP7 sw.dp sw.X VDD}         {sw.MN7 sw.dn sw.X VSS}
    {sw.MP1 VDD MULBP sw.x1}        {sw.MN1 sw.X MULBP sw.x3}
    {sw.MP2 sw.x1 MULBN sw.x2}      {sw.MN2 sw.x3 MULBN VSS}
    {sw.MP3 sw.x2 sw.ENB sw.X}      {sw.MN3 VSS sw.ENB sw.X}
    {eq.MPI eq.EQB EQ VDD}          {eq.MNI eq.EQB EQ VSS}
    {sw.MP15 EQ sw.EQB sw.e4}       {sw.MN14 VSS sw.EQB EQ}
    {sw.MP14 sw.e4 sw.ENB VDD}      {sw.MN15 EQ sw.ENB VSS}
    {sw.MPE VDD EN sw.ENB}          {sw.MNE VSS EN sw.ENB}
    {sw.MP4 VDD sw.X sw.XN}         {sw.MN4 VSS sw.X sw.XN}
    {sw.MP5 VDD sw.XN sw.X}         {sw.MN5 VSS sw.XN sw.X}
}
set decoder_row {
    {out.MPO VDD UPB OUT}           {-}
    {dec.MP6 VDD EN UPB}            {dec.MN6 VSS EN dec.u2}
    {dec.MP5 UPB dec.MULBNN VDD}    {dec.MN5 dec.u2 dec.MULBNN dec.u1}
    {dec.MP4 VDD MULBP UPB}         {dec.MN4 dec.u1 MULBP UPB}
    {dec.MP8 dec.d2 MULBP dec.d1}   {dec.MN8 VSS MULBP DN}
    {dec.MP1 VDD MULBP dec.MULBPN}  {dec.MN1 VSS MULBP dec.MULBPN}
    {dec.MP2 dec.MULBNN MULBN VDD}  {dec.MN2 dec.MULBNN MULBN VSS}
    {dec.MP7 dec.d1 dec.MULBNN DN}  {dec.MN7 VSS dec.MULBNN DN}
    {dec.MP9 dec.d2 dec.ENB VDD}    {dec.MN9 DN dec.ENB VSS}
    {dec.MP3 VDD EN dec.ENB}        {dec.MN3 VSS EN dec.ENB}
    {-}                             {out.MNO VSS DN OUT}
}
# x of one slot's centre in a row, so that its MULB gate sits beside the riser
set anchors {2 {sw.MP1 -0.79} 3 {dec.MP1 -0.79}}

# Tracks of each channel, first one nearest the row above. Nets in one {} share a track.
# In a middle channel a pfet gate net must lie above the nfet gate net of its slot.
set channels {
    top1 {VDD}
    mid1 {{cep.down tip.n2 tin.n2 cen.down} {MULP MULN} PD INP INN
          {cep.up tip.n1 MULBP MULBN tin.n1 cen.up} eq.EQB EQ}
    bot1 {VSS}
    top2 {VDD sw.e1}
    mid2 {{sw.PDB VSS sw.ENB} sw.X sw.XN sw.EQB {PD EQ} {sw.d1 MULBP MULBN EN} {VDD eq.EQB}}
    bot2 {VSS}
    top3 {VDD dec.d1 dec.d2}
    mid3 {{MULBP MULBN} UPB dec.MULBNN {dec.MULBPN dec.ENB} DN EN OUT}
    bot3 {VSS}
}

# Taps join a pad straight to its net's middle track, {device pad offset}; the core's are
# mirrored with the device. Pads without a tap run up or down to the outer channel.
set taps_core {
    {cep.MPS r 0} {cep.MNX r -0.4}
    {cep.MNS r 0} {cep.MPX r 0}
    {cep.MPI r 0} {cep.MNI r 0} {eq.MPG l -0.15} {eq.MNG l -0.075}
    {tip.MP1 r 0} {tip.MN1 r 0.425}
    {tip.MP2 r 0} {tip.MN2 r 0}
    {tip.MP3 r 0} {tip.MN3 r 0}
}
set taps {
    {sw.MP9 l 0} {sw.MN9 l 0}
    {sw.MP12 r 0} {sw.MN10 r 0}
    {sw.MP8 r 0} {sw.MN8 r -0.075}
    {sw.MP6 l 0} {sw.MN6 l 0.5}
    {sw.MN1 l 1.185} {sw.MP3 r 0} {sw.MN3 r 0} {sw.MP5 r 0} {sw.MN5 r 0}
    {sw.MP15 l 0.94} {sw.MN14 r 0.225}
    {eq.MPI l 0.27} {eq.MNI l 0.345}
    {sw.MPE r 0} {sw.MNE r 0}
    {sw.MP4 r 0} {sw.MN4 r 0}
    {dec.MP6 r 0} {dec.MP4 r 0} {dec.MN4 r 0}
    {out.MPO r 0} {out.MNO r 0}
    {dec.MP2 l 0} {dec.MN2 l 0}
    {dec.MN8 r 0} {dec.MP7 r 0} {dec.MN7 r 0}
    {dec.MP3 r 0} {dec.MN3 r 0}
    {dec.MP1 r 0} {dec.MN1 r 0}
}

# Vertical metal3 risers join a net's tracks in different channels.
# A place is {device pad offset}, pad l, g or r, with the channels it joins as an optional
# fourth entry; core places are mirrored with the device.
set risers_core {
    MULBP    {tip.MP3 r 0}
}
set risers {
    PD       {{sw.MP8 r 0}}
    EQ       {{sw.MP15 l 0.94}}
    eq.EQB   {{eq.MPI l 0.27}}
    EN       {{sw.MPE g -0.27}}
    VSS      {{sw.MP6 g 0 {mid2 bot2}}}
    VDD      {{sw.MP6 g 0.7 {top2 mid2}}}
}

# The MULB pair's tracks below the core are drawn as mirror images, so MULBN's reach as far
# right as MULBP's reach left although MULBN has fewer gates to meet.
set track_mirrors {mid2 {MULBN MULBP} mid3 {MULBN MULBP}}

set ports {VDD VSS EN INP INN OUT}

# spacings in um: diffusion gap between slots, track pitch, first track to channel edge
set gap 0.5
set pitch 0.6
set edge 0.5
# gate to poly contact centre, as the generators draw it
set g2pc_p 0.32
set g2pc_n 0.275

# the 5 nm grid
proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return [format %.3fum [on_grid $v]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# Centres are snapped first: a via whose two edges round apart loses a grid step, and
# Magic then writes no cut into it.
proc square {layer x y size} {
    set x [on_grid $x]
    set y [on_grid $y]
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { square via1 $x $y 0.26 }
proc via2 {x y} { square via2 $x $y 0.28 }

# vertical wire of width w on layer from y1 to y2
proc vwire {layer x y1 y2 {w 0.26}} {
    set x [on_grid $x]
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# one generated cell for each size
array set cells {}
proc device_cell {type w l gate_side} {
    global cells
    set key "$type $w $l $gate_side"
    if {[info exists cells($key)]} { return $cells($key) }
    if {$type eq "p"} {
        set gencell sky130::sky130_fd_pr__pfet_01v8_lvt
        set gate_layer pmoslvt
    } else {
        set gencell sky130::sky130_fd_pr__nfet_01v8_lvt
        set gate_layer nmoslvt
    }
    set topc [expr {$gate_side eq "top"}]
    set botc [expr {$gate_side eq "bottom"}]
    # A long gate's contact head would run its whole length in local interconnect and metal1
    # over the field, so one contact at the centre takes the gate wire.
    set cover [expr {$l >= 2 ? 10 : 100}]
    set name [magic::gencell_makecell $gencell w $w l $l nf 1 m 1 guard 0 \
        topc $topc botc $botc viasrc 100 viadrn 100 viagate $cover polycov $cover]
    # gate centre inside the cell, used as its reference point
    pushstack $name
    box values -100um -100um 100um 100um
    select clear
    select area $gate_layer
    set bbox [select bbox]
    select clear
    popstack
    set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    set cells($key) [list $name $cx $cy]
    return $cells($key)
}

proc mirror_net {net} {
    global mirror_map
    foreach {from to} $mirror_map {
        if {[string first $from $net] == 0} {
            return "$to[string range $net [string length $from] end]"
        }
    }
    return $net
}

# a slot is as wide as its longer device's diffusion
proc slot_width {entry} {
    global dev
    set width 0
    foreach half [lrange $entry 0 1] {
        set name [lindex $half 0]
        if {$name eq "-"} continue
        set width [expr {max($width, $dev($name,l) + 0.58)}]
    }
    return $width
}

# entries come in pfet, nfet pairs, and a gap is one entry
proc split_entries {entries} {
    set slots {}
    set i 0
    while {$i < [llength $entries]} {
        set e [lindex $entries $i]
        if {[lindex $e 0] eq "gap"} {
            lappend slots [list gap [lindex $e 1]]
            incr i
        } else {
            lappend slots [list $e [lindex $entries [expr {$i + 1}]]]
            incr i 2
        }
    }
    return $slots
}

# slots of one row as {x pfet nfet}, x the slot centre
proc place_slots {slots x0} {
    global gap
    set placed {}
    set x $x0
    foreach slot $slots {
        if {[lindex $slot 0] eq "gap"} {
            set x [expr {$x + [lindex $slot 1]}]
            continue
        }
        set w [slot_width $slot]
        if {[llength $placed] > 0} { set x [expr {$x + $gap}] }
        lappend placed [list [expr {$x + $w / 2.0}] {*}$slot]
        set x [expr {$x + $w}]
    }
    return [list $placed $x]
}

proc mirror_slots {placed} {
    set out {}
    foreach slot [lreverse $placed] {
        lassign $slot x p n
        set halves {}
        foreach half [list $p $n] {
            lassign $half name left gate right
            if {$name eq "-"} { lappend halves $half; continue }
            lappend halves [list [mirror_net $name] [mirror_net $right] [mirror_net $gate] [mirror_net $left]]
        }
        lappend out [list [expr {-$x}] {*}$halves]
    }
    return $out
}

# device table
foreach {prefix block} $blocks {
    foreach {name type w l} [dict get $sizes $block] {
        set dev($prefix.$name,type) $type
        set dev($prefix.$name,w) $w
        set dev($prefix.$name,l) $l
    }
}

# row pairs, each centred on x = 0
set core_slots [split_entries $core_left]
set axis_slots [split_entries $core_axis]
lassign [place_slots $axis_slots 0] axis_placed axis_width
set shift [expr {-$axis_width / 2.0}]
set axis_placed [lmap s $axis_placed {lset s 0 [expr {[lindex $s 0] + $shift}]}]
lassign [place_slots $core_slots 0] left_placed left_width
set shift [expr {-$axis_width / 2.0 - $gap - $left_width}]
set left_placed [lmap s $left_placed {lset s 0 [expr {[lindex $s 0] + $shift}]}]
set pair(1) [concat $left_placed $axis_placed [mirror_slots $left_placed]]
foreach {index row} [list 2 $swap_row 3 $decoder_row] {
    lassign [place_slots [split_entries $row] 0] placed width
    set shift [expr {-$width / 2.0}]
    if {[dict exists $anchors $index]} {
        lassign [dict get $anchors $index] name x
        foreach slot $placed {
            if {[lindex $slot 1 0] eq $name} { set shift [expr {$x - [lindex $slot 0]}] }
        }
    }
    set pair($index) [lmap s $placed {lset s 0 [expr {[lindex $s 0] + $shift}]}]
}

# mirror the core risers
set riser_list $risers
foreach {net place} $risers_core {
    lassign $place name pad dx
    set mpad [dict get {l r g g r l} $pad]
    dict lappend riser_list $net $place
    dict lappend riser_list [mirror_net $net] [list [mirror_net $name] $mpad [expr {-$dx}]]
}
set risers $riser_list
set tap_list $taps
foreach {name pad dx} [concat {*}$taps_core] {
    lappend tap_list [list $name $pad $dx]
    lappend tap_list [list [mirror_net $name] [dict get {l r r l} $pad] [expr {-$dx}]]
}
set taps $tap_list
foreach place $taps {
    lassign $place name pad dx
    set tapped($name,$pad) $dx
}

# track y of each channel's nets
proc track_index {channel net} {
    global channels
    set tracks [dict get $channels $channel]
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        if {[lsearch -exact [lindex $tracks $i] $net] >= 0} { return $i }
    }
    return -1
}

cellname create rotor_ota
load rotor_ota
units internal
snap internal

# vertical extent of the pairs
set y 0.0
set xmin 0.0
set xmax 0.0
foreach index {1 2 3} {
    set wp 0.0
    set wn 0.0
    foreach slot $pair($index) {
        lassign $slot x p n
        set name [lindex $p 0]
        if {$name ne "-"} { set wp [expr {max($wp, $dev($name,w))}] }
        set name [lindex $n 0]
        if {$name ne "-"} { set wn [expr {max($wn, $dev($name,w))}] }
        set xmin [expr {min($xmin, $x - [slot_width [lrange $slot 1 2]] / 2.0)}]
        set xmax [expr {max($xmax, $x + [slot_width [lrange $slot 1 2]] / 2.0)}]
    }
    set ntop [llength [dict get $channels top$index]]
    set nmid [llength [dict get $channels mid$index]]
    set nbot [llength [dict get $channels bot$index]]

    set chan(top$index) [expr {$y - $edge}]
    set y [expr {$y - 2 * $edge - ($ntop - 1) * $pitch}]
    set ntap($index) [expr {$y - 0.205}]
    set pbottom($index) [expr {$y - 0.41 - 0.5 - $wp}]
    set y [expr {$pbottom($index) - $g2pc_p - 0.115}]
    set chan(mid$index) [expr {$y - $edge}]
    set y [expr {$y - 2 * $edge - ($nmid - 1) * $pitch}]
    # an nfet row taller than 8 um gets a second p-tap over it, to stay within 15 um of a tap (LU.2)
    if {$wn > 8} {
        set ptap_top($index) [expr {$y - 0.205}]
        set ntop_y($index) [expr {$y - 0.41 - 0.74}]
    } else {
        set ntop_y($index) [expr {$y - 0.115 - $g2pc_n}]
    }
    set ptap($index) [expr {$ntop_y($index) - $wn - 0.5 - 0.205}]
    set y [expr {$ptap($index) - 0.205}]
    set chan(bot$index) [expr {$y - $edge}]
    set y [expr {$y - 2 * $edge - ($nbot - 1) * $pitch}]
}
set ybottom $y

proc track_y {channel net} {
    global chan pitch
    set i [track_index $channel $net]
    if {$i < 0} { return "" }
    return [expr {$chan($channel) - $i * $pitch}]
}

# points on each track: via1 and via2 places
array set points {}
proc add_point {channel net x} {
    global points
    lappend points($channel,$net) $x
}

# place the devices and record their pads
foreach index {1 2 3} {
    foreach slot $pair($index) {
        lassign $slot x p n
        foreach half [list $p $n] side {p n} {
            lassign $half name left gate right
            if {$name eq "-"} continue
            set w $dev($name,w)
            set l $dev($name,l)
            if {$side eq "p"} {
                set yc [expr {$pbottom($index) + $w / 2.0}]
                set gy [expr {$pbottom($index) - $g2pc_p}]
                set gate_side bottom
            } else {
                set yc [expr {$ntop_y($index) - $w / 2.0}]
                set gy [expr {$ntop_y($index) + $g2pc_n}]
                set gate_side top
            }
            lassign [device_cell $dev($name,type) $w $l $gate_side] cell cx cy
            box values 0 0 0 0
            set inst [getcell $cell child $cx $cy parent [um $x] [um $yc]]
            select cell $inst
            identify [string map {. _} $name]
            set dev($name,x) $x
            set dev($name,yc) $yc
            set dev($name,gy) $gy
            set dev($name,l_x) [expr {$x - $l / 2.0 - 0.145}]
            set dev($name,r_x) [expr {$x + $l / 2.0 + 0.145}]
            set dev($name,g_x) $x
            set dev($name,nets) [list $left $gate $right]
            set dev($name,row) $index
            set dev($name,side) $side
        }
    }
}

proc pad_x {name pad} {
    global dev
    return $dev($name,${pad}_x)
}

# Source and drain wires: a jumper joins facing pads of neighbours on the same net,
# and the leftmost pad of such a chain takes the stub to the outer track unless it is tapped.
proc is_power {net} { return [expr {$net eq "VDD" || $net eq "VSS"}] }

foreach index {1 2 3} {
    foreach side {p n} {
        set row {}
        foreach slot $pair($index) {
            set half [lindex $slot [expr {$side eq "p" ? 1 : 2}]]
            if {[lindex $half 0] ne "-"} { lappend row [lindex $half 0] }
        }
        if {$side eq "p"} {
            set channel top$index
            set jy [expr {$pbottom($index) + 0.21}]
            set tap_y $ntap($index)
            set power VDD
        } else {
            set channel bot$index
            set jy [expr {$ntop_y($index) - 0.21}]
            set tap_y $ptap($index)
            set power VSS
        }
        set chained {}
        for {set i 0} {$i < [llength $row]} {incr i} {
            set name [lindex $row $i]
            set nets $dev($name,nets)
            foreach pad {l r} net [list [lindex $nets 0] [lindex $nets 2]] {
                set x [pad_x $name $pad]
                if {$pad eq "r" && $i + 1 < [llength $row]} {
                    set next [lindex $row [expr {$i + 1}]]
                    if {[lindex $dev($next,nets) 0] eq $net && ![is_power $net]} {
                        rect metal1 $x [expr {$jy - 0.115}] [pad_x $next l] [expr {$jy + 0.115}]
                        lappend chained "$next l"
                    }
                }
                if {[lsearch -exact $chained "$name $pad"] >= 0} continue
                if {[info exists tapped($name,$pad)]} continue
                if {$pad eq "r" && $i + 1 < [llength $row]} {
                    set next [lindex $row [expr {$i + 1}]]
                    if {[lsearch -exact $chained "$next l"] >= 0 && [info exists tapped($next,l)]} continue
                }
                set ty [track_y $channel $net]
                if {$ty eq ""} {
                    # a net with no track here must be chained to a neighbour
                    set next_ok 0
                    if {$pad eq "r" && $i + 1 < [llength $row]} {
                        set next [lindex $row [expr {$i + 1}]]
                        if {[lindex $dev($next,nets) 0] eq $net} { set next_ok 1 }
                    }
                    if {!$next_ok} { error "$name pad $pad: net $net has no track in $channel" }
                    continue
                }
                if {$side eq "p"} {
                    vwire metal1 $x $dev($name,yc) [expr {$ty + 0.16}]
                } else {
                    vwire metal1 $x $dev($name,yc) [expr {$ty - 0.16}]
                }
                via1 $x $ty
                add_point $channel $net $x
                if {$net eq $power} { square mcon $x $tap_y 0.17 }
            }
        }
    }
}

# Gate wires: a slot whose two gates share a net gets one wire from pad to pad.
foreach index {1 2 3} {
    set channel mid$index
    foreach slot $pair($index) {
        lassign $slot x p n
        set pname [lindex $p 0]
        set nname [lindex $n 0]
        set pnet [expr {$pname eq "-" ? "" : [lindex $p 2]}]
        set nnet [expr {$nname eq "-" ? "" : [lindex $n 2]}]
        if {$pnet ne "" && $pnet eq $nnet} {
            vwire metal1 $x $dev($pname,gy) $dev($nname,gy)
            set ty [track_y $channel $pnet]
            if {$ty ne ""} {
                via1 $x $ty
                add_point $channel $pnet $x
            }
            continue
        }
        if {$pnet ne ""} {
            set ty [track_y $channel $pnet]
            if {$ty eq ""} { error "$pname gate: net $pnet has no track in $channel" }
            vwire metal1 $x $dev($pname,gy) [expr {$ty - 0.16}]
            via1 $x $ty
            add_point $channel $pnet $x
        }
        if {$nnet ne ""} {
            set ty [track_y $channel $nnet]
            if {$ty eq ""} { error "$nname gate: net $nnet has no track in $channel" }
            if {$pnet ne "" && $ty > [track_y $channel $pnet]} {
                error "$nname gate: $nnet must lie below $pnet in $channel"
            }
            vwire metal1 $x $dev($nname,gy) [expr {$ty + 0.16}]
            via1 $x $ty
            add_point $channel $nnet $x
        }
    }
}

# supply risers at both ends, outside the rows
set vdd_x(l) [expr {$xmin - 1.2}]
set vss_x(l) [expr {$xmin - 1.9}]
set vdd_x(r) [expr {$xmax + 1.2}]
set vss_x(r) [expr {$xmax + 1.9}]
dict lappend risers VDD $vdd_x(l) $vdd_x(r)
dict lappend risers VSS $vss_x(l) $vss_x(r)

# taps: n-tap under the top channel, p-tap over the bottom channel, joined to the supply tracks at both ends
proc tap_strip {tap_y diff contact x1 x2} {
    rect $diff $x1 [expr {$tap_y - 0.205}] $x2 [expr {$tap_y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$tap_y - 0.085}] [expr {$x2 - 0.12}] [expr {$tap_y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$tap_y - 0.085}] [expr {$x2 - 0.04}] [expr {$tap_y + 0.085}]
}

foreach index {1 2 3} {
    set x1 [expr {$xmin - 0.6}]
    set x2 [expr {$xmax + 0.6}]
    foreach {tap_y diff contact net channel} [list $ntap($index) nsd nsc VDD top$index \
            $ptap($index) psd psc VSS bot$index] {
        tap_strip $tap_y $diff $contact $x1 $x2
        set ty [track_y $channel $net]
        set far $tap_y
        if {$net eq "VSS" && [info exists ptap_top($index)]} {
            tap_strip $ptap_top($index) psd psc $x1 $x2
            set far $ptap_top($index)
        }
        set sign [expr {$ty > $tap_y ? 1 : -1}]
        foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
            square mcon $x $tap_y 0.17
            square mcon $x $far 0.17
            vwire metal1 $x [expr {$far - $sign * 0.145}] [expr {$ty + $sign * 0.16}]
            via1 $x $ty
            add_point $channel $net $x
        }
    }
    # the well covers the generators' own n-well round the gate contacts
    rect nwell [expr {$x1 - 0.3}] [expr {$pbottom($index) - 0.8}] \
        [expr {$x2 + 0.3}] [expr {$ntap($index) + 0.205 + 0.3}]
}

# risers
proc place_x {place} {
    if {[llength $place] == 1} { return $place }
    lassign $place name pad dx
    return [expr {[pad_x $name $pad] + $dx}]
}

# a net on more than one channel needs a riser
set seen {}
dict for {channel tracks} $channels {
    foreach net [concat {*}$tracks] { dict lappend seen $net $channel }
}
dict for {net where} $seen {
    if {[llength $where] > 1 && ![dict exists $risers $net]} { error "net $net is on $where but has no riser" }
}

set riser_spans {}
dict for {net places} $risers {
    set ys {}
    foreach channel [dict keys $channels] {
        set ty [track_y $channel $net]
        if {$ty ne ""} { lappend ys [list $channel $ty] }
    }
    foreach place $places {
        set x [place_x $place]
        # the supply risers at the ends stay out of the middle channels
        if {[llength $place] == 4} {
            set joined [lmap c $ys {expr {[lindex $c 0] in [lindex $place 3] ? $c : [continue]}}]
        } elseif {[llength $place] == 1} {
            set joined [lmap c $ys {expr {[string match mid* [lindex $c 0]] ? [continue] : $c}}]
        } else {
            set joined $ys
        }
        set top [tcl::mathfunc::max {*}[lmap c $joined {lindex $c 1}]]
        set bottom [tcl::mathfunc::min {*}[lmap c $joined {lindex $c 1}]]
        vwire metal3 $x [expr {$top + 0.3}] [expr {$bottom - 0.3}] 0.34
        lappend riser_spans [list $net $x $top $bottom]
        foreach c $joined {
            via2 $x [lindex $c 1]
            add_point [lindex $c 0] $net $x
        }
    }
}

# Taps: a pad joins its net's middle track on a short metal3 riser. The via1 sits on the pad's
# edge toward the middle channel and the via2 0.4 um further on, at x + dx. A via2 stacked
# straight on the via1 fails the one-direction enclosures of metal2 (m2.5, via2.4a).
proc tap_place {name pad dx} {
    global dev pbottom ntop_y
    set index $dev($name,row)
    if {$dev($name,side) eq "p"} {
        set y [expr {$pbottom($index) + 0.21}]
    } else {
        set y [expr {$ntop_y($index) - 0.21}]
    }
    return [list [pad_x $name $pad] [expr {[pad_x $name $pad] + $dx}] $y]
}

foreach place $taps {
    lassign $place name pad dx
    set net [lindex $dev($name,nets) [expr {$pad eq "l" ? 0 : 2}]]
    set channel mid$dev($name,row)
    set ty [track_y $channel $net]
    if {$ty eq ""} { error "$name pad $pad: net $net has no track in $channel" }
    lassign [tap_place $name $pad $dx] px x y
    set y2 [expr {$y + ($ty > $y ? 0.4 : -0.4)}]
    rect metal1 [expr {$px - 0.13}] [expr {$y - 0.165}] [expr {$px + 0.13}] [expr {$y + 0.165}]
    via1 $px $y
    rect metal2 [expr {$px - 0.16}] [expr {$y - 0.2}] [expr {$px + 0.16}] [expr {$y + 0.2}]
    rect metal2 [expr {min($px, $x) - 0.15}] [expr {$y - 0.2}] [expr {max($px, $x) + 0.15}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y2
    rect metal2 [expr {$x - 0.15}] [expr {$y2 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
    via2 $x $y2
    via2 $x $ty
    vwire metal3 $x [expr {max($y, $ty) + 0.3}] [expr {min($y, $ty) - 0.3}] 0.34
    add_point $channel $net $x
    lappend riser_spans [list $net $x [expr {max($y, $ty)}] [expr {min($y, $ty)}]]
}

foreach {channel nets} $track_mirrors {
    lassign $nets net image
    foreach x $points($channel,$image) { add_point $channel $net [expr {-$x}] }
}

# risers of different nets must clear each other
foreach a $riser_spans {
    foreach b $riser_spans {
        lassign $a na xa ta ba
        lassign $b nb xb tb bb
        if {$na eq $nb || abs($xa - $xb) >= 0.64} continue
        if {$ta + 0.3 < $bb - 0.3 || $tb + 0.3 < $ba - 0.3} continue
        error "risers $na and $nb are [format %.2f [expr {abs($xa - $xb)}]] um apart"
    }
}

# tracks
foreach key [array names points] {
    lassign [split $key ,] channel net
    set xs $points($key)
    set ty [track_y $channel $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.15}]
}

# nets sharing a track must not touch
dict for {channel tracks} $channels {
    foreach slot $tracks {
        if {[llength $slot] < 2} continue
        set spans {}
        foreach net $slot {
            if {![info exists points($channel,$net)]} continue
            set xs $points($channel,$net)
            lappend spans [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $net]
        }
        set spans [lsort -real -index 0 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            if {[lindex $spans $i 0] - [lindex $spans [expr {$i - 1}] 1] < 0.3} {
                error "$channel: [lindex $spans [expr {$i - 1}] 2] and [lindex $spans $i 2] overlap"
            }
        }
    }
}

# MIM capacitor for t_D in the free corner right of the decoder rows, clear of other metal3 by
# 1.5 um (capm.11). Both plates are reached on metal4: the top plate from the riser of sw.d1's
# tap on MP6, at the pad where that riser has no via2, and the bottom plate from the VSS riser.
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$mim]
set mim_x [expr {$vdd_x(r) - 0.17 - 1.5 - 1.93 - 0.5}]
set mim_y [expr {$ntop_y(3) - 1.2}]
box values 0 0 0 0
set inst [getcell $mim_cell child 0 0 parent [um $mim_x] [um $mim_y]]
select cell $inst
identify sw_CD
lassign [tap_place sw.MP6 l 0] d1_x - d1_y
set bend_x [expr {$mim_x - 1.0}]
rect metal4 [expr {$bend_x - 0.2}] [expr {$mim_y - 0.2}] [expr {$mim_x - 0.7}] [expr {$mim_y + 0.2}]
rect metal4 [expr {$bend_x - 0.2}] [expr {$mim_y - 0.2}] [expr {$bend_x + 0.2}] [expr {$d1_y + 0.2}]
rect metal4 [expr {$d1_x - 0.2}] [expr {$d1_y - 0.2}] [expr {$bend_x + 0.2}] [expr {$d1_y + 0.2}]
square via3 $d1_x $d1_y 0.32
rect metal4 [expr {$mim_x + 1.6}] [expr {$mim_y - 0.2}] [expr {$vss_x(r) + 0.2}] [expr {$mim_y + 0.2}]
square via3 $vss_x(r) $mim_y 0.32

# label at the left end of the net's first track
proc track_label {net} {
    global channels points
    foreach channel [dict keys $channels] {
        if {[info exists points($channel,$net)]} break
    }
    set x [expr {[tcl::mathfunc::min {*}$points($channel,$net)] - 0.15}]
    set ty [track_y $channel $net]
    box values [um [expr {$x - 0.1}]] [um [expr {$ty - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$ty + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c metal2
}

# ports
set i 1
foreach net $ports {
    track_label $net
    port make $i
    incr i
}

# Inner nets that the benches probe get plain labels, so they keep their names in an
# extraction that is not matched to the schematic.
foreach net {MULP MULN MULBP MULBN PD EQ UPB DN} { track_label $net }

puts [format "rotor_ota: %d devices, %.2f x %.2f um" [llength [array names dev *,type]] \
    [expr {$xmax - $xmin}] [expr {-$ybottom}]]

select top cell
file mkdir build/layout
gds write build/layout/rotor_ota.gds
quit -noprompt
