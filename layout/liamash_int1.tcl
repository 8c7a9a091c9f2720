# run from the project root
set output build/layout/liamash_int1.gds

# drawing

proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# device cells

proc device {name type parameters} {
    set parameters [dict merge [sky130::${type}_defaults] $parameters]
    cellname create $name
    pushstack $name
    sky130::${type}_draw $parameters
    property library sky130
    property gencell $type
    property parameters $parameters
    popstack
    return $name
}

# kind n or p, or nlvt or plvt for the low-threshold devices
proc mos_cell {kind w l nf} {
    global made
    set name [string map {. p} ${kind}fet_w${w}_l${l}_nf${nf}]
    set type sky130_fd_pr__[string index $kind 0]fet_01v8
    if {[string match *lvt $kind]} {append type _lvt}
    if {![info exists made($name)]} {
        set made($name) [device $name $type [list w $w l $l nf $nf guard 1]]
    }
    return $name
}

proc mim_cell {w} {
    global made
    set name [string map {. p} mim_w${w}]
    if {![info exists made($name)]} {
        set made($name) [device $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]]
    }
    return $name
}

# Generator geometry about the device centre, as sky130A.tcl draws it with a
# guard ring: finger pitch l + 0.29, gate pads 0.16 (n) or 0.205 (p) beyond
# the diffusion, ring centreline 0.57 beyond the outer strips.

proc mos_size {kind w l nf} {
    set pitch [expr {$l + 0.29}]
    set ring_x [expr {$nf * $pitch / 2.0 + 0.57}]
    set nmos [string match n* $kind]
    set ring_y [expr {$w / 2.0 + ($nmos ? 0.785 : 0.83)}]
    set pad [expr {$w / 2.0 + ($nmos ? 0.16 : 0.205)}]
    return [list $pitch $ring_x $ring_y $pad]
}

proc mos_extent {spec} {
    lassign $spec kind w l nf
    lassign [mos_size $kind $w $l $nf] pitch ring_x ring_y
    return [list [expr {$ring_x + 0.27}] [expr {$ring_y + 0.27}]]
}

# A riser goes up to the channel above its row, a drop down to the one below.

proc riser {channel net x y} {
    global risers
    lappend risers($channel) [list $net $x $y]
}

proc drop {channel net x y} {
    global drops
    lappend drops($channel) [list $net $x $y]
}

proc mos {row spec x y} {
    lassign $spec kind w l nf strips gates bulk
    lassign [mos_size $kind $w $l $nf] pitch ring_x ring_y pad
    place [mos_cell $kind $w $l $nf] $x $y

    # source and drain strips, from their upper ends
    set sy [expr {$y + $w / 2.0 - 0.2}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$sx - 0.13}] [expr {$sy - 0.2}] [expr {$sx + 0.13}] [expr {$sy + 0.2}]
        square via1 $sx $sy 0.26
        riser [expr {$row + 1}] [lindex $strips $i] $sx $sy
    }

    # The upper pads stay unused. At l = 0.15 and 0.35 they are under the met1
    # minimum area (met1.6), so they are lengthened.
    if {$l < 0.5} {
        set top [expr {$y + $pad}]
        rect metal1 [expr {$x - 0.145}] $top [expr {$x + 0.145}] [expr {$top + 0.33}]
    }

    # gates, from the lower pads
    set top [expr {$y - $pad}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$gx - 0.13}] [expr {$top - 0.32}] [expr {$gx + 0.13}] $top
        square via1 $gx [expr {$top - 0.16}] 0.26
        drop $row [lindex $gates $i] $gx [expr {$top - 0.16}]
    }

    # guard ring, at its upper left corner
    set bx [expr {$x - $ring_x}]
    set by [expr {$y + $ring_y}]
    square mcon $bx $by 0.17
    rect metal1 [expr {$bx - 0.16}] [expr {$by - 0.19}] [expr {$bx + 0.16}] [expr {$by + 0.19}]
    square via1 $bx $by 0.26
    riser [expr {$row + 1}] $bulk $bx $by
}

# Each MIM unit brings both plates out on met2 lines in the gap to its left.
# The units of the two inner rows meet on tracks in a channel between those
# rows, and the rest go down to the channel under the array, where a dummy
# shorts its plates onto one line. The lines of the lower units lie nearest
# the array, so no stub crosses the line of another used unit. Every met3
# keeps 1.2 um (capm.2b) from a bottom plate.

set mim_pitch 13.0
set line_pitch 0.6
set middle_pitch 1.6

proc mim {channel unit x y bottom_slot top_slot} {
    global line_pitch
    lassign $unit w top bottom
    place [mim_cell $w] $x $y
    set edge [expr {$x - $w / 2.0 - 0.93}]

    # bottom plate, met3
    set lx [expr {$edge - 1.7 - $bottom_slot * $line_pitch}]
    set ly [expr {$y - 1.5}]
    rect metal3 [expr {$edge + 0.3}] [expr {$ly - 0.25}] [expr {$lx - 0.25}] [expr {$ly + 0.25}]
    square via2 $lx $ly 0.28
    drop $channel $bottom $lx $ly

    # top plate, met4
    set lx [expr {$edge - 1.7 - $top_slot * $line_pitch}]
    set ly [expr {$y + 1.5}]
    rect metal4 [expr {$edge + 0.7}] [expr {$ly - 0.25}] [expr {$lx - 0.25}] [expr {$ly + 0.25}]
    square via3 $lx $ly 0.32
    square metal3 $lx $ly 0.5
    square via2 $lx $ly 0.28
    drop $channel $top $lx $ly
}

proc mim_extent {unit} {
    return [expr {[lindex $unit 0] / 2.0 + 0.93}]
}

# Slots of the lines left of a column: a used unit takes every other slot
# for its two plates, so its lines keep a free slot between them, and so
# do the lines that leave the middle channel.
proc mim_slots {units {exits 0}} {
    set slots {}
    set slot 0
    foreach unit $units {
        if {[lindex $unit 1] ne "vss"} {
            lappend slots [list $slot [expr {$slot + 2}]]
            incr slot 4
        } else {
            lappend slots {}
        }
    }
    set index 0
    foreach unit $units {
        if {[lindex $unit 1] eq "vss"} {
            lset slots $index [list $slot $slot]
            incr slot
        }
        incr index
    }
    set exit_slots {}
    for {set i 0} {$i < $exits} {incr i} {
        lappend exit_slots [expr {$slot + 2 * $i + 1}]
    }
    return [list $slots [expr {$slot + 2 * $exits}] $exit_slots]
}

# rows, bottom to top: {kind w l nf strips gates bulk}

proc tg_units {count kind w l a b gate bulk} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        lappend units [list $kind $w $l 1 [list $a $b] [list $gate] $bulk]
    }
    return $units
}

# A standard unit is nmos 10/0.15 and pmos 5/0.15. A low-threshold unit
# (lvt) is nmos 10/0.15 and pmos 5/0.35, the shortest such pmos.
proc tg_rows {gates} {
    set n {}
    set p {}
    foreach {a b en enb well count flavour} $gates {
        set suffix [expr {$flavour eq "lvt" ? "lvt" : ""}]
        set length [expr {$flavour eq "lvt" ? 0.35 : 0.15}]
        lappend n {*}[tg_units $count n$suffix 10 0.15 $a $b $en vss]
        lappend p {*}[tg_units $count p$suffix 5 $length $a $b $enb $well]
    }
    return [list $n $p]
}

# sampling and dac gates, two units a gate
# side n mirrors side p, strips included
lassign [tg_rows {
    topp  vrefp selp        selpb       vrefp 2 std
    topp  vrefn seln        selnb       vrefp 2 std
    topp  vcm   phi1d_zero  phi1db_zero vrefp 2 lvt
    topp  fs4p  phi1d_fs4   phi1db_fs4  vrefp 2 lvt
    topp  inp   phi1d_in    phi1db_in   vrefp 2 lvt
    inn   topn  phi1d_in    phi1db_in   vrefp 2 lvt
    fs4n  topn  phi1d_fs4   phi1db_fs4  vrefp 2 lvt
    vcm   topn  phi1d_zero  phi1db_zero vrefp 2 lvt
    vrefn topn  selp        selpb       vrefp 2 std
    vrefp topn  seln        selnb       vrefp 2 std
}] sample_n sample_p

# summing-node and bottom-plate reset gates
# The summing gates stand outside, so that the two bottom-plate tracks lie
# side by side between the summing-node tracks and neither meets the vcm
# track. With the bottom plates outside, botn met the vcm track and the
# extraction read twice the offset.
lassign [tg_rows {
    sumn  botp  phi2        phi2b       vrefp 2 lvt
    botp  vcm   phi1        phi1b       vrefp 2 lvt
    vcm   botn  phi1        phi1b       vrefp 2 lvt
    botn  sump  phi2        phi2b       vrefp 2 lvt
}] sum_n sum_p

# dac driver
set dac_n {
    {n 1 0.15 1 {bitb vss} {y1} vss}
    {n 4 0.15 1 {selpb nandp} {phi2d} vss}
    {n 4 0.15 1 {nandp vss} {y1} vss}
    {n 2 0.15 1 {selp vss} {phi2db} vss}
    {n 2 0.15 1 {selp vss} {bitb} vss}
    {n 4 0.15 1 {selnb nandn} {phi2d} vss}
    {n 4 0.15 1 {nandn vss} {bitb} vss}
    {n 2 0.15 1 {seln vss} {phi2db} vss}
    {n 2 0.15 1 {seln vss} {y1} vss}
}
set dac_p {
    {p 2 0.15 1 {bitb vdd} {y1} vdd}
    {p 2 0.15 1 {selpb vdd} {phi2d} vdd}
    {p 2 0.15 1 {selpb vdd} {y1} vdd}
    {p 8 0.15 1 {selp norp} {phi2db} vdd}
    {p 8 0.15 1 {norp vdd} {bitb} vdd}
    {p 2 0.15 1 {selnb vdd} {phi2d} vdd}
    {p 2 0.15 1 {selnb vdd} {bitb} vdd}
    {p 8 0.15 1 {seln norn} {phi2db} vdd}
    {p 8 0.15 1 {norn vdd} {y1} vdd}
}

# tail, bias mirrors and the cmfb switches off the outputs
set ota_n {
    {n 1.5 6 1 {vbrefd vss} {vbref} vss}
    {n 1.65 0.5 1 {vbref vbrefd} {vcn} vss}
    {n 6 0.15 1 {share3 vbref} {phi2} vss}
    {n 6 0.15 1 {share4 vbref} {phi2} vss}
    {n 6 0.15 1 {share3 vctrl} {phi1} vss}
    {n 6 0.15 1 {share4 vctrl} {phi1} vss}
    {n 6 0.15 1 {share1 vcm} {phi2} vss}
    {n 6 0.15 1 {share2 vcm} {phi2} vss}
    {n 16 1 4 {vss tail vss tail vss} {ibias ibias ibias ibias} vss}
    {n 8 1 1 {ibias vss} {ibias} vss}
    {n 8 1 1 {vbp vss} {ibias} vss}
    {n 4 1 1 {vcp vss} {ibias} vss}
    {n 1 20 1 {vcn vss} {vcn} vss}
}

# folding sources AABBBBAA with dummies, cmfb switches, bias and the cascode
# replica stack
# The folding sources, their diode and its clamp sit on the switched well.
set ota_p {
    {p 8.85 6 1 {vbref vdd} {vbp} vdd}
    {p 12 0.15 1 {share3 vbref} {phi2b} well}
    {p 12 0.15 1 {share4 vbref} {phi2b} well}
    {p 12 0.15 1 {share3 vctrl} {phi1b} well}
    {p 12 0.15 1 {share4 vctrl} {phi1b} well}
    {p 12 0.15 1 {share1 vcm} {phi2b} well}
    {p 24 6 10 {vdd vdd fold1 vdd fold2 vdd fold2 vdd fold1 vdd vdd}
        {vdd vbp vbp vbp vbp vbp vbp vbp vbp vdd} well}
    {p 12 0.15 1 {share2 vcm} {phi2b} well}
    {p 8.85 6 1 {vbp vdd} {vbp} well}
    {p 1 2 1 {vbp well} {vdd} well}
    {p 5.3 6 1 {vcr vdd} {vbp} vdd}
    {p 0.5 1 1 {vcp vcr} {vcp} vcr}
    {p 4.425 6 1 {vcn vdd} {vbp} vdd}
    {plvt 1 0.5 1 {well vdd} {vcm} well}
    {plvt 1 0.5 1 {well vcm} {vdd} well}
}

# Input pair as a quad over two rows, each half with a shorted dummy finger
# at both ends. The sinks take six fingers each in the order ABBAAB. The
# cascodes and the output switches of the cmfb flank the upper half, so the
# outputs stay next to the array.
set pair_lower {
    {n 15 1.65 6 {tail tail fold1 tail fold2 tail tail} {tail sump sump sumn sumn tail} vss}
    {n 1.5 6 14 {vss vss sink1 vss sink2 vss sink2 vss sink1 vss sink1 vss sink2 vss vss}
        {vss vctrl vctrl vctrl vctrl vctrl vctrl vctrl vctrl vctrl vctrl vctrl vctrl vss} vss}
}
set pair_upper {
    {p 12 0.15 1 {share1 v1p} {phi1b} well}
    {n 6 0.15 1 {share1 v1p} {phi1} vss}
    {n 5 0.5 2 {sink2 v1p sink2} {vcn vcn} vss}
    {p 15 1 4 {fold2 v1p fold2 v1p fold2} {vcp vcp vcp vcp} fold2}
    {n 15 1.65 6 {tail tail fold2 tail fold1 tail tail} {tail sumn sumn sump sump tail} vss}
    {p 15 1 4 {fold1 v1n fold1 v1n fold1} {vcp vcp vcp vcp} fold1}
    {n 5 0.5 2 {sink1 v1n sink1} {vcn vcn} vss}
    {n 6 0.15 1 {share2 v1n} {phi1} vss}
    {p 12 0.15 1 {share2 v1n} {phi1b} well}
}

# Every row is centred under the array except the quad, whose halves share
# one centre, and the rows next to the array hold the outputs, the input
# pair and the summing gates: {row centred device}
set rows [list \
    [list $dac_n {}] [list $dac_p {}] [list $sample_n {}] [list $sample_p {}] \
    [list $ota_n {}] [list $ota_p 6] [list $pair_lower 0] [list $pair_upper 4] \
    [list $sum_n {}] [list $sum_p {}]]

# MIM array, bottom row first: {w top bottom}. The cmfb caps come first,
# with the output ones in the inner rows, then Cs1 and Ci1 of both sides in
# a 5 x 2 common centroid inside a ring of dummies.
set dummy {11.03 vss vss}
set cip {11.03 sumn v1p}
set cin {11.03 sump v1n}
set csp {11.03 botp topp}
set csn {11.03 botn topn}
set columns [list \
    [list {6.92 share3 share1} {9.85 vctrl v1p} {9.85 vctrl v1n} {6.92 share4 share2}] \
    [list $dummy $dummy $dummy $dummy] \
    [list $dummy $cip $cin $dummy] \
    [list $dummy $cin $cip $dummy] \
    [list $dummy $csp $csn $dummy] \
    [list $dummy $cin $cip $dummy] \
    [list $dummy $cip $cin $dummy] \
    [list $dummy $dummy $dummy $dummy]]
set centre_column 4

proc middle_unit {column line unit} {
    return [expr {$line in {1 2} && [lindex $unit 1] ne "vss"}]
}

# channels

proc add_unique {name values} {
    upvar $name list
    foreach value $values {
        if {$value ni $list} {lappend list $value}
    }
}

# A channel holds the tracks of the row below (sources, drains and wells)
# under those of the row above (gates, or the MIM plates). The nets are
# collected first because the channel heights depend on them.
set row_count [llength $rows]
for {set row 0} {$row <= $row_count} {incr row} {
    set band_up($row) {}
    set band_down($row) {}
}
for {set row 0} {$row < $row_count} {incr row} {
    foreach spec [lindex $rows $row 0] {
        lassign $spec kind w l nf strips gates bulk
        add_unique band_up([expr {$row + 1}]) [concat $strips [list $bulk]]
        add_unique band_down($row) $gates
    }
}
set middle_nets {}
foreach units $columns column [lsearch -all $columns *] {
    foreach unit $units line {0 1 2 3} {
        if {[middle_unit $column $line $unit]} {
            add_unique middle_nets [lrange $unit 1 2]
        } else {
            add_unique band_down($row_count) [lrange $unit 1 2]
        }
    }
}
set found $middle_nets
set middle_nets {}
foreach net {topp botp sumn v1p vctrl v1n sump botn topn} {
    if {$net in $found} {lappend middle_nets $net}
}
add_unique band_down($row_count) $middle_nets

# The nets that set the settling (summing nodes and the plates switched onto
# them, outputs, folding nodes, tail) take their tracks nearest the devices,
# with half a track more on each side. Their trunks run over the devices on
# the centre line in this order, which keeps the two sides apart. The other
# trunks stand on the left.
set critical {topp botp sumn fold2 v1p tail v1n fold1 sump botn topn}
set trunk_pitch 1.0
set track_pitch 0.8

proc ordered {nets first} {
    global critical
    set loud {}
    set quiet {}
    foreach net $nets {
        if {$net in $critical} {lappend loud $net} else {lappend quiet $net}
    }
    if {$first} {return [concat $loud $quiet]}
    return [concat $quiet $loud]
}

for {set row 0} {$row <= $row_count} {incr row} {
    set band_up($row) [ordered $band_up($row) 1]
    set band_down($row) [ordered $band_down($row) 0]
}

array set tracks {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach net [concat $band_up($channel) $band_down($channel)] {
        incr tracks($net)
    }
}
set trunk_nets {}
foreach net [lsort [array names tracks]] {
    if {$tracks($net) > 1} {lappend trunk_nets $net}
}
set x 0.6
foreach net $trunk_nets {
    if {$net ni $critical} {
        set trunk_x($net) $x
        set x [expr {$x + $trunk_pitch}]
    }
}
set left [expr {$x + 2.0}]

proc band {channel side nets y} {
    global critical track track_pitch
    foreach net $nets {
        if {$net in $critical} {set y [expr {$y + $track_pitch / 2}]}
        set track($channel,$side,$net) $y
        set y [expr {$y + $track_pitch}]
        if {$net in $critical} {set y [expr {$y + $track_pitch / 2}]}
    }
    return $y
}

# channel and row heights
set y 0.0
for {set row 0} {$row <= $row_count} {incr row} {
    set y [band $row up $band_up($row) [expr {$y + 0.8}]]
    set y [band $row down $band_down($row) [expr {$y + 0.4}]]
    set base($row) [expr {$y + 0.6}]
    set height 0
    foreach spec [lindex $rows $row 0] {
        set height [expr {max($height, 2 * [lindex [mos_extent $spec] 1])}]
    }
    set y [expr {$base($row) + $height}]
}

# x of every device about the centre line, and of every array column
proc row_centres {specs centred} {
    set centres {}
    set x 0.0
    foreach spec $specs {
        set half [lindex [mos_extent $spec] 0]
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half + 1.4}]
    }
    set shift [expr {$centred eq "" ? ($x - 1.4) / 2.0 : [lindex $centres $centred]}]
    return [lmap centre $centres {expr {$centre - $shift}}]
}

set x 0.0
set column_x {}
foreach units $columns column [lsearch -all $columns *] {
    set exits [expr {$column == $centre_column ? [llength $middle_nets] : 0}]
    lassign [mim_slots $units $exits] slots count
    set x [expr {$x + 3.6 + $count * $line_pitch}]
    set half 0
    foreach unit $units {set half [expr {max($half, [mim_extent $unit])}]}
    lappend column_x $x
    set x [expr {$x + 2 * $half}]
}
set array_centre [expr {[lindex $column_x $centre_column] + [mim_extent $dummy]}]

# the centre line, far enough right of the trunks for the widest row
set reach $array_centre
foreach entry $rows {
    set first [lindex [row_centres {*}$entry] 0]
    set half [lindex [mos_extent [lindex $entry 0 0]] 0]
    set reach [expr {max($reach, $half - $first)}]
}
set centre [expr {$left + $reach}]

set central {}
foreach net $critical {
    if {$net in $trunk_nets} {lappend central $net}
}
set offset [expr {-([llength $central] - 1) / 2.0 * 1.5}]
foreach net $central {
    set trunk_x($net) [expr {$centre + $offset}]
    set offset [expr {$offset + 1.5}]
}

# placement

proc row {index specs centred} {
    global base centre
    foreach spec $specs x [row_centres $specs $centred] {
        set y [expr {$base($index) + [lindex [mos_extent $spec] 1]}]
        mos $index $spec [expr {$centre + $x}] $y
    }
}

proc mim_y {line} {
    global base row_count mim_pitch middle_height
    set y [expr {$base($row_count) + ($line + 0.5) * $mim_pitch}]
    if {$line >= 2} {set y [expr {$y + $middle_height}]}
    return $y
}

proc column {column units x} {
    global row_count middle_nets centre_column exit_x line_pitch
    set exits [expr {$column == $centre_column ? [llength $middle_nets] : 0}]
    lassign [mim_slots $units $exits] slots count exit_slots
    foreach unit $units slot $slots line {0 1 2 3} {
        set channel [expr {[middle_unit $column $line $unit] ? "middle" : $row_count}]
        mim $channel $unit [expr {$x + [mim_extent $unit]}] [mim_y $line] {*}$slot
    }
    if {$exits > 0} {
        foreach slot $exit_slots net $middle_nets {
            set exit_x($net) [expr {$x - 1.7 - $slot * $line_pitch}]
        }
    }
}

# middle channel tracks
set middle_height [expr {2.0 + ([llength $middle_nets] - 1) * $middle_pitch + 1.2}]
set y [expr {$base($row_count) + 2 * $mim_pitch + 1.0}]
foreach net $middle_nets {
    set track(middle,down,$net) $y
    set y [expr {$y + $middle_pitch}]
}

cellname create liamash_int1
load liamash_int1

# transistor rows
for {set row 0} {$row < $row_count} {incr row} {
    row $row {*}[lindex $rows $row]
}

# mim array
foreach units $columns x $column_x column [lsearch -all $columns *] {
    column $column $units [expr {$centre - $array_centre + $x}]
}

# wiring

proc line {x y1 y2} {
    set low [expr {min($y1, $y2) - 0.2}]
    set high [expr {max($y1, $y2) + 0.2}]
    rect metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
}

proc track {x1 x2 y} {
    rect metal3 [expr {$x1 - 0.4}] [expr {$y - 0.2}] [expr {$x2 + 0.4}] [expr {$y + 0.2}]
}

proc trunk {x y1 y2} {
    rect metal4 [expr {$x - 0.25}] [expr {$y1 - 0.3}] [expr {$x + 0.25}] [expr {$y2 + 0.3}]
}

# terminals onto their tracks
array set span {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    lappend channels $channel
}
foreach channel [concat $channels middle] {
    foreach side {up down} terminals [list [array get risers $channel] [array get drops $channel]] {
        foreach terminal [lindex $terminals 1] {
            lassign $terminal net x y
            set ty $track($channel,$side,$net)
            line $x $y $ty
            square via2 $x $ty 0.28
            lappend span($channel,$side,$net) $x
        }
    }
}

# middle channel down to the channel under the array
foreach net $middle_nets {
    set x $exit_x($net)
    set y1 $track(middle,down,$net)
    set y2 $track($row_count,down,$net)
    line $x $y1 $y2
    square via2 $x $y1 0.28
    square via2 $x $y2 0.28
    lappend span(middle,down,$net) $x
    lappend span($row_count,down,$net) $x
}

# tracks, joined by the trunks
foreach key [array names span] {
    lassign [split $key ,] channel side net
    set ty $track($channel,$side,$net)
    set xs $span($key)
    if {[info exists trunk_x($net)] && $channel ne "middle"} {
        lappend xs $trunk_x($net)
        square via3 $trunk_x($net) $ty 0.32
        lappend trunk_y($net) $ty
    }
    set xs [lsort -real $xs]
    track [lindex $xs 0] [lindex $xs end] $ty
    set label_at($net) [list [expr {[lindex $xs 0] - 0.4}] $ty]
}
foreach net $trunk_nets {
    set ys [lsort -real $trunk_y($net)]
    trunk $trunk_x($net) [lindex $ys 0] [lindex $ys end]
}

# port labels on met3
set ports {vdd vss inp inn fs4p fs4n vrefp vrefn vcm ibias y1
    phi1 phi1b phi1d_in phi1db_in phi1d_zero phi1db_zero phi1d_fs4 phi1db_fs4
    phi2 phi2b phi2d phi2db v1p v1n}
set index 1
foreach net $ports {
    lassign $label_at($net) lx ly
    box [um $lx] [um [expr {$ly - 0.2}]] [um [expr {$lx + 0.4}]] [um [expr {$ly + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "liamash_int1 size [box size]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
