# Run from the project root with the kit's magicrc (make layout)

set out build/layout
file mkdir $out

# Every device stands in a row with its gate vertical and its gate contact at
# the top. Gates rise on Metal2 to horizontal Metal3 tracks in a band above the
# row, and sources and drains fall on Metal2 to a band below it. A net that
# meets more than one band also gets a vertical Metal4 column left of the
# array, joined to each of its tracks by a Via3.
set device_gap 1.2
set track_pitch 0.9
set track_width 0.4
set column_pitch 0.9
set band_clearance 1.9

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Tap ring: diffusion and Metal1 along four sides, contacts clear of the corners
proc tap_ring {diff contact left bottom right top} {
    set sides [list $left $top $right $top  $left $bottom $right $bottom \
        $left $bottom $left $top  $right $bottom $right $top]
    foreach {x1 y1 x2 y2} $sides {
        rect $diff [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
        rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    }
    foreach {x1 y1 x2 y2} [list \
        [expr {$left + 0.6}] $top [expr {$right - 0.6}] $top \
        [expr {$left + 0.6}] $bottom [expr {$right - 0.6}] $bottom \
        $left [expr {$bottom + 0.6}] $left [expr {$top - 0.6}] \
        $right [expr {$bottom + 0.6}] $right [expr {$top - 0.6}]] {
        rect $contact [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    }
}

cellname create wlr
load wlr
box values 0 0 0 0

# ROWS
# A row is: name, type, devices, the gate band's nets (nearest the row first)
# and the source and drain band's nets (nearest first). A shield is a track
# of the row's supply. Each device is: name type w l left right gate. The
# generator puts the
# drain label on the left strip and the source on the right one, and LVS
# treats the two alike. Fingers of one schematic device carry the suffix _N
# and are merged in parallel by LVS. Dummies (DUM) have every terminal on
# their row's supply, so LVS drops them.

# PMOS loads and their mirror copies, 48 fingers of 10/2 in two rows. Each
# row is three palindromes, A B C D D C B A, B A D C C D A B and the first
# again, over the other row's B A D C C D A B, A B C D D C B A and B A D C
# C D A B, so the four devices share one centroid in x and in y.
set finger(A) {XM11 leg_p vdda leg_p}
set finger(B) {XM12 leg_n vdda leg_n}
set finger(C) {XM13 src_mirror vdda leg_p}
set finger(D) {XM15 turn_mirror vdda leg_n}

# A finger is: name left right gate, and its width where it is not the row's
proc finger_row {type w l pattern dummy} {
    global finger count
    set devices [list [list DUM $type $w $l $dummy $dummy $dummy]]
    foreach letter [split $pattern ""] {
        lassign $finger($letter) name left right gate width
        if {$width eq ""} {
            set width $w
        }
        if {$name eq "DUM"} {
            lappend devices [list DUM $type $width $l $left $right $gate]
            continue
        }
        incr count($name)
        lappend devices [list ${name}_$count($name) $type $width $l $left $right $gate]
    }
    lappend devices [list DUM $type $w $l $dummy $dummy $dummy]
    return $devices
}

array set count {XM11 0 XM12 0 XM13 0 XM15 0}
set rows {}
lappend rows [list loads_upper pmos [finger_row pmos 10 2 ABCDDCBABADCCDABABCDDCBA vdda] \
    {leg_p leg_n vdda} {vdda leg_p leg_n src_mirror turn_mirror}]
lappend rows [list loads_lower pmos [finger_row pmos 10 2 BADCCDABABCDDCBABADCCDAB vdda] \
    {leg_p leg_n vdda} {vdda leg_p leg_n src_mirror turn_mirror}]

# Cascodes and boost mirrors
lappend rows [list cascodes pmos {
    {DUM  pmos 4 3 vdda vdda vdda}
    {XM14 pmos 4 3 out src_mirror vrst}
    {XM28 pmos 12 2 boost vdda leg_p}
    {XM29 pmos 12 2 boost vdda leg_n}
    {XM16 pmos 4 3 turn turn_mirror vrst}
    {DUM  pmos 4 3 vdda vdda vdda}
} {vrst shield leg_p leg_n vdda} {vdda boost out src_mirror turn turn_mirror}]

# Input pair (A, B), bump pair (C, D) and dummies (E), 16 fingers of 10/2 in
# one row, A B E C C D B A B A E C C E A B. The input pair and the bump's inp
# device share the row's centroid. The bump is four fingers on inp, on top
# with their drains on vdda, over one 12 um finger on inn next to the
# centre.
# inp and inn swap gate tracks at the middle of the row, so each has the
# near track over one half and the far one over the other, and both have
# the same stubs. Every input track lies between two vssa tracks.
set finger(A) {XM4 leg_p src_p inp}
set finger(B) {XM5 leg_n src_n inn}
set finger(C) {XM8 vdda bump_mid inp}
set finger(D) {XM9 bump_mid bump_src inn 12}
set finger(E) {DUM vssa vssa vssa}
array set count {XM4 0 XM5 0 XM8 0 XM9 0}
set devices {}
set index 0
foreach device [finger_row nmos 10 2 ABECCDBABAECCEAB vssa] {
    set side [expr {$index <= 8 ? "left" : "right"}]
    set gate [lindex $device 6]
    if {$gate in {inp inn}} {
        set device [lreplace $device 6 6 $gate#$side]
    }
    lappend devices $device
    incr index
}
lappend rows [list inputs nmos $devices \
    {vssa {inp#left inn#right} shield {inn#left inp#right} shield} \
    {vssa src_p src_n leg_p leg_n bump_mid bump_src vdda}]

# Degeneration diodes, two rows of three. Each stack of two diodes (XM6 and
# XM25, XM7 and XM26, XM10 and XM27) takes opposite corners or the middle
# column, so the three stacks share one centroid.
lappend rows [list diodes_upper nmos {
    {DUM  nmos 18 16 vssa vssa vssa}
    {XM6  nmos 18 16 src_p deg_p src_p}
    {XM10 nmos 18 16 bump_src bump_deg bump_src}
    {XM7  nmos 18 16 src_n deg_n src_n}
    {DUM  nmos 18 16 vssa vssa vssa}
} {vssa src_p bump_src src_n} {vssa src_p deg_p bump_src bump_deg src_n deg_n}]
lappend rows [list diodes_lower nmos {
    {DUM  nmos 12 16 vssa vssa vssa}
    {XM26 nmos 12 16 deg_n tail deg_n}
    {XM27 nmos 12 16 bump_deg tail bump_deg}
    {XM25 nmos 12 16 deg_p tail deg_p}
    {DUM  nmos 12 16 vssa vssa vssa}
} {vssa deg_n bump_deg deg_p} {vssa deg_n deg_p bump_deg tail}]

# Bias diode, tail and null-tail mirrors, in two rows. The two fingers of the
# diode M1 and of the tail M2 cross between the rows (M1 M2 over M2 M1), so
# the pair shares one centroid in x and in y.
lappend rows [list mirrors_upper nmos {
    {XM3    nmos 3 16 nsrc_n vssa ibias}
    {XM22_1 nmos 15 1 ibias ibias_mid ibias}
    {XM22_2 nmos 15 1 ibias ibias_mid ibias}
    {XM1_1  nmos 6 72 ibias_mid vssa ibias}
    {XM2_1  nmos 6 72 tail_mid vssa ibias}
    {XM23_1 nmos 15 1 tail tail_mid ibias}
    {XM23_2 nmos 15 1 tail tail_mid ibias}
} {ibias} {vssa ibias ibias_mid tail_mid tail nsrc_n}]
lappend rows [list mirrors_lower nmos {
    {XM22_3 nmos 15 1 ibias ibias_mid ibias}
    {XM22_4 nmos 15 1 ibias ibias_mid ibias}
    {XM2_2  nmos 6 72 tail_mid vssa ibias}
    {XM1_2  nmos 6 72 ibias_mid vssa ibias}
    {XM23_3 nmos 15 1 tail tail_mid ibias}
    {XM23_4 nmos 15 1 tail tail_mid ibias}
    {XM24   nmos 3 16 nsrc_p vssa ibias}
} {ibias} {vssa ibias ibias_mid tail_mid tail nsrc_p}]

# Output sink and null pair, the turnaround diode M17 and the sink M18 A B B A.
# naz lies next to the row's tap ring with a vssa
# shield track above it, and reaches C_AZ at the right end of the row.
lappend rows [list output nmos {
    {XM17_1 nmos 8 12 turn vssa turn}
    {XM18_1 nmos 8 12 sink_mirror vssa turn}
    {XM18_2 nmos 8 12 sink_mirror vssa turn}
    {XM17_2 nmos 8 12 turn vssa turn}
    {XM19 nmos 4 3 out sink_mirror boost}
    {XM30 nmos 0.5 8 boost vssa sink_mirror}
    {XM32 nmos 2.5 2 vdda nsrc_p vrst}
    {XM21 nmos 2 2 leg_p nsrc_p vrst}
    {XM20 nmos 2 2 leg_n nsrc_n naz}
    {XM31 nmos 2.5 2 vdda nsrc_n naz}
} {naz shield turn boost sink_mirror shield vrst shield} {vssa turn sink_mirror out boost vdda nsrc_p nsrc_n leg_p leg_n}]

# PLACEMENT
# uses(band,net) collects the x of every Metal2 drop onto a track
set y 0.0
set band_index 0
set row_left 0.0

proc add_use {band net x} {
    global uses
    lappend uses($band,$net) $x
}

foreach row $rows {
    lassign $row row_name type devices gate_nets sd_nets
    if {$type eq "pmos"} {
        set diff nsd
        set contact nsc
        set supply vdda
    } else {
        set diff psd
        set contact psc
        set supply vssa
    }

    # gate band, above the row
    set gate_band $band_index
    incr band_index
    set count_gate [llength $gate_nets]
    set band_top [expr {$y}]
    set index 0
    foreach entry [lreverse $gate_nets] {
        foreach net $entry {
            if {$net eq "shield"} {
                set net $supply#$index
                lappend shields($gate_band) $net
            }
            set track($gate_band,$net) [expr {$band_top - $index * $track_pitch}]
        }
        incr index
    }
    set row_top [expr {$band_top - ($count_gate - 1) * $track_pitch - $band_clearance - 0.6}]

    # devices
    set x $row_left
    set row_bottom $row_top
    foreach entry $devices {
        lassign $entry name kind w l left right gate
        set half [expr {$l / 2.0 + 0.34}]
        set xc [expr {$x + $half}]
        set yc [expr {$row_top - $w / 2.0 + 0.095}]
        if {$kind eq "pmos"} {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf 1 botc 0]
        } else {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf 1 botc 0]
        }
        box values [snap $xc] [snap $yc] [snap $xc] [snap $yc]
        getcell $cell child 0 0
        if {$name ne "DUM"} {
            identify $name
        }
        lappend centers($row_name) $xc
        set strip_bottom [expr {$yc - $w / 2.0 - 0.065}]
        set pad_bottom [expr {$yc + $w / 2.0 - 0.02}]
        set strip_offset [expr {$l / 2.0 + 0.19}]
        lappend drops [list sd [expr {$xc - $strip_offset}] $strip_bottom $left]
        lappend drops [list sd [expr {$xc + $strip_offset}] $strip_bottom $right]
        lappend drops [list gate $xc $pad_bottom $gate]
        set x [expr {$x + 2 * $half + $device_gap}]
        set row_bottom [expr {min($row_bottom, $row_top - $w)}]
    }
    set row_right [expr {$x - $device_gap}]

    # source and drain band, below the row
    set sd_band $band_index
    incr band_index
    set band_top [expr {$row_bottom - $band_clearance - 0.4}]
    set index 0
    foreach net $sd_nets {
        set track($sd_band,$net) [expr {$band_top - $index * $track_pitch}]
        incr index
    }
    set y [expr {$band_top - ([llength $sd_nets] - 1) * $track_pitch - 2.4}]

    # drops
    foreach drop $drops {
        lassign $drop side xd yd net
        if {$side eq "sd"} {
            set ty $track($sd_band,$net)
            rect m2 [expr {$xd - 0.1}] [expr {$ty - 0.2}] [expr {$xd + 0.1}] [expr {$yd + 0.1}]
            rect via2 [expr {$xd - 0.1}] [expr {$ty - 0.2}] [expr {$xd + 0.1}] [expr {$ty + 0.2}]
            add_use $sd_band $net $xd
        } else {
            set ty $track($gate_band,$net)
            rect m2 [expr {$xd - 0.14}] $yd [expr {$xd + 0.14}] [expr {$ty + 0.2}]
            rect via2 [expr {$xd - 0.1}] [expr {$ty - 0.2}] [expr {$xd + 0.1}] [expr {$ty + 0.2}]
            add_use $gate_band $net $xd
        }
    }
    set drops {}

    # TAP RING
    # A substrate or well tap ring around every row, tied on Metal1 and
    # dropped to the row's supply track at its lower left corner
    set ring_left [expr {$row_left - 1.2}]
    set ring_right [expr {$row_right + 1.2}]
    set ring_top [expr {$row_top + 1.15}]
    set ring_bottom [expr {$row_bottom - 0.95}]
    tap_ring $diff $contact $ring_left $ring_bottom $ring_right $ring_top
    set ty $track($sd_band,$supply)
    rect via1 [expr {$ring_left - 0.1}] [expr {$ring_bottom + 0.3}] [expr {$ring_left + 0.1}] [expr {$ring_bottom + 0.9}]
    rect m2 [expr {$ring_left - 0.15}] [expr {$ring_bottom + 0.25}] [expr {$ring_left + 0.15}] [expr {$ring_bottom + 0.95}]
    rect m2 [expr {$ring_left - 0.1}] [expr {$ty - 0.2}] [expr {$ring_left + 0.1}] [expr {$ring_bottom + 0.3}]
    rect via2 [expr {$ring_left - 0.1}] [expr {$ty - 0.2}] [expr {$ring_left + 0.1}] [expr {$ty + 0.2}]
    add_use $sd_band $supply $ring_left

    if {$type eq "pmos"} {
        lappend well_boxes [list [expr {$ring_left - 0.7}] [expr {$ring_bottom - 0.7}] \
            [expr {$ring_right + 0.7}] [expr {$ring_top + 0.7}]]
    }

    # Shield tracks run the whole row on its supply
    if {[info exists shields($gate_band)]} {
        foreach net $shields($gate_band) {
            add_use $gate_band $net $row_left
            add_use $gate_band $net $row_right
        }
    }

    set row_extent($row_name) [list $row_left $row_bottom $row_right $row_top $gate_band $sd_band]
}

# INPUT CROSSOVER
# Between the eighth and ninth input fingers inn steps from the far track to
# the near one on Metal2, and inp steps the other way over it on Metal4.
set inputs_gate_band [lindex $row_extent(inputs) 4]
set x_cross [expr {([lindex $centers(inputs) 8] + [lindex $centers(inputs) 9]) / 2.0}]
set near $track($inputs_gate_band,inp#left)
set far $track($inputs_gate_band,inn#left)
rect m2 [expr {$x_cross - 0.1}] [expr {$near - 0.2}] [expr {$x_cross + 0.1}] [expr {$far + 0.2}]
foreach track_y [list $near $far] {
    rect via2 [expr {$x_cross - 0.1}] [expr {$track_y - 0.2}] [expr {$x_cross + 0.1}] [expr {$track_y + 0.2}]
}
add_use $inputs_gate_band inn#left $x_cross
add_use $inputs_gate_band inn#right $x_cross
set x_left [expr {$x_cross - 1.0}]
set x_right [expr {$x_cross + 1.0}]
rect m4 [expr {$x_left - 0.2}] [expr {$near - 0.2}] [expr {$x_left + 0.2}] [expr {$far + 0.2}]
rect m4 [expr {$x_left - 0.2}] [expr {$far - 0.2}] [expr {$x_right + 0.2}] [expr {$far + 0.2}]
rect via3 [expr {$x_left - 0.2}] [expr {$near - 0.2}] [expr {$x_left + 0.2}] [expr {$near + 0.2}]
rect via3 [expr {$x_right - 0.2}] [expr {$far - 0.2}] [expr {$x_right + 0.2}] [expr {$far + 0.2}]
add_use $inputs_gate_band inp#left $x_left
add_use $inputs_gate_band inp#right $x_right

# One n-well over the three PMOS rows and the bands between them
set well_left 1e9
set well_right -1e9
set well_bottom 1e9
set well_top -1e9
foreach well $well_boxes {
    lassign $well x1 y1 x2 y2
    set well_left [expr {min($well_left, $x1)}]
    set well_right [expr {max($well_right, $x2)}]
    set well_bottom [expr {min($well_bottom, $y1)}]
    set well_top [expr {max($well_top, $y2)}]
}
rect nwell $well_left $well_bottom $well_right $well_top

# NULL RESISTOR
# R1 is forty rhigh segments of 25 um in series, joined head to head on
# Metal2, so both ends come out at the top. A substrate tap ring on vssa
# surrounds the block.
set segments 40
set segment_length 25
set segment_pitch 1.5
set resistor_band $band_index
incr band_index
set resistor_nets {nsrc_n nsrc_p vssa}
set index 0
foreach net [lreverse $resistor_nets] {
    set track($resistor_band,$net) [expr {$y - $index * $track_pitch}]
    incr index
}
set resistor_top [expr {$y - ([llength $resistor_nets] - 1) * $track_pitch - $band_clearance - 0.6}]
set yc [expr {$resistor_top - $segment_length / 2.0 - 0.43}]
set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $segment_length bar 0 guard 0]
set pad_top [expr {$yc + $segment_length / 2.0 + 0.055}]
set pad_bottom [expr {$yc - $segment_length / 2.0 - 0.425}]
for {set index 0} {$index < $segments} {incr index} {
    set xc [expr {$row_left + 1.5 + $index * $segment_pitch}]
    box values [snap $xc] [snap $yc] [snap $xc] [snap $yc]
    getcell $cell child 0 0
    identify R1_[expr {$index + 1}]
    if {$index < $segments - 1} {
        if {$index % 2 == 0} {
            rect m2 [expr {$xc - 0.18}] [expr {$pad_bottom}] [expr {$xc + $segment_pitch + 0.18}] [expr {$pad_bottom + 0.37}]
        } else {
            rect m2 [expr {$xc - 0.18}] [expr {$pad_top}] [expr {$xc + $segment_pitch + 0.18}] [expr {$pad_top + 0.37}]
        }
    }
}
set resistor_ends [list nsrc_n [expr {$row_left + 1.5}] nsrc_p [expr {$row_left + 1.5 + ($segments - 1) * $segment_pitch}]]
foreach {net xd} $resistor_ends {
    set ty $track($resistor_band,$net)
    rect m2 [expr {$xd - 0.1}] [expr {$pad_top + 0.1}] [expr {$xd + 0.1}] [expr {$ty + 0.2}]
    rect via2 [expr {$xd - 0.1}] [expr {$ty - 0.2}] [expr {$xd + 0.1}] [expr {$ty + 0.2}]
    add_use $resistor_band $net $xd
}
set ring_left [expr {$row_left}]
set ring_right [expr {$row_left + 3.0 + ($segments - 1) * $segment_pitch}]
set ring_top [expr {$pad_top + 1.2}]
set ring_bottom [expr {$pad_bottom - 0.85}]
tap_ring psd psc $ring_left $ring_bottom $ring_right $ring_top
set ty $track($resistor_band,vssa)
rect via1 [expr {$ring_left - 0.1}] [expr {$ring_top - 0.9}] [expr {$ring_left + 0.1}] [expr {$ring_top - 0.3}]
rect m2 [expr {$ring_left - 0.15}] [expr {$ring_top - 0.95}] [expr {$ring_left + 0.15}] [expr {$ring_top - 0.25}]
rect m2 [expr {$ring_left - 0.1}] [expr {$ring_top - 0.3}] [expr {$ring_left + 0.1}] [expr {$ty + 0.2}]
rect via2 [expr {$ring_left - 0.1}] [expr {$ty - 0.2}] [expr {$ring_left + 0.1}] [expr {$ty + 0.2}]
add_use $resistor_band vssa $ring_left

# C_AZ
# The MIM stands right of the output row. Its top plate (naz) leaves on
# TopMetal1 to a via stack onto the naz track, and its bottom plate (vssa)
# on a Metal5 tab to a stack onto the vssa shield track above naz.
set mirrors_right [expr {max([lindex $row_extent(mirrors_upper) 2], [lindex $row_extent(mirrors_lower) 2])}]
lassign $row_extent(output) output_left output_bottom output_right output_top output_gate_band
set naz_y $track($output_gate_band,naz)
set shield [lindex $shields($output_gate_band) 0]
set shield_y $track($output_gate_band,$shield)
set stack_x [expr {max($mirrors_right, $output_right) + 3.0}]
set cap_x [expr {$stack_x + 6.0 + 13.5}]
set cap_y [expr {$naz_y + 2.0}]
set cell [magic::gencell_makecell sg13g2::cap_cmim w 25.8 l 25.8]
box values [snap $cap_x] [snap $cap_y] [snap $cap_x] [snap $cap_y]
getcell $cell child 0 0
identify XC1

proc via_stack {x y top_layer} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$top_layer eq "m6"} {
        rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
}

via_stack $stack_x $naz_y m6
rect m6 [expr {$stack_x - 1.0}] [expr {$naz_y - 1.0}] [expr {$cap_x - 6.0}] [expr {$naz_y + 1.0}]
add_use $output_gate_band naz $stack_x

set tab_x [expr {$cap_x - 13.5 - 1.5}]
via_stack $tab_x $shield_y m5
rect m5 [expr {$tab_x - 0.5}] [expr {$shield_y - 0.5}] [expr {$cap_x - 13.0}] [expr {$shield_y + 0.5}]
add_use $output_gate_band $shield $tab_x
add_use $output_gate_band $shield $stack_x

# TRACKS AND COLUMNS
# A net gets a column when it has tracks in more than one band
foreach key [array names uses] {
    lassign [split $key ,] band net
    lappend bands_of([lindex [split $net #] 0]) $band
}
foreach net [array names bands_of] {
    set bands_of($net) [lsort -unique $bands_of($net)]
}
set column_x [expr {$row_left - 3.0}]
set column_order {vdda vssa leg_p leg_n src_mirror turn_mirror out shield vrst shield boost turn
    src_p src_n bump_src bump_mid deg_p deg_n bump_deg tail ibias ibias_mid tail_mid nsrc_n nsrc_p
    sink_mirror}
set shield_columns {}
foreach net $column_order {
    if {$net eq "shield"} {
        lappend shield_columns $column_x
        set column_x [expr {$column_x - $column_pitch}]
    } elseif {[info exists bands_of($net)] && [llength $bands_of($net)] > 1} {
        set column($net) $column_x
        set column_x [expr {$column_x - $column_pitch}]
    }
}
foreach net [array names bands_of] {
    if {[llength $bands_of($net)] > 1 && ![info exists column($net)]} {
        error "no column for $net"
    }
}

set half [expr {$track_width / 2.0}]
foreach key [array names uses] {
    lassign [split $key ,] band net
    set base [lindex [split $net #] 0]
    set xs $uses($key)
    if {[info exists column($base)]} {
        lappend xs $column($base)
    }
    if {$base eq "vssa"} {
        lappend xs {*}$shield_columns
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set ty $track($band,$net)
    rect m3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    if {[info exists column($base)]} {
        set cx $column($base)
        rect via3 [expr {$cx - 0.2}] [expr {$ty - 0.2}] [expr {$cx + 0.2}] [expr {$ty + 0.2}]
        lappend column_ys($base) $ty
    }
    if {$base eq "vssa"} {
        foreach cx $shield_columns {
            rect via3 [expr {$cx - 0.2}] [expr {$ty - 0.2}] [expr {$cx + 0.2}] [expr {$ty + 0.2}]
        }
    }
}
foreach net [array names column] {
    set cx $column($net)
    set y1 [expr {[tcl::mathfunc::min {*}$column_ys($net)] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$column_ys($net)] + 0.3}]
    rect m4 [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
}

# VRST SHIELD
# Two vssa columns flank the vrst column over its whole length and every
# vssa track reaches them. The vrst column otherwise runs 120 um beside out
# and boost, which step at the steering edges.
set y1 [expr {min([tcl::mathfunc::min {*}$column_ys(vrst)], [tcl::mathfunc::min {*}$column_ys(vssa)]) - 0.3}]
set y2 [expr {max([tcl::mathfunc::max {*}$column_ys(vrst)], [tcl::mathfunc::max {*}$column_ys(vssa)]) + 0.3}]
foreach cx $shield_columns {
    rect m4 [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
}

# PORTS
# Labelled on the column where there is one, else on the net's only track
set index 1
foreach net {vdda vssa inp inn out naz vrst ibias} {
    if {[info exists column($net)]} {
        set cx $column($net)
        set y2 [expr {[tcl::mathfunc::max {*}$column_ys($net)]}]
        box values [snap [expr {$cx - 0.15}]] [snap [expr {$y2 - 0.15}]] [snap [expr {$cx + 0.15}]] [snap [expr {$y2 + 0.15}]]
        label $net FreeSans 0.3 0 0 0 c m4
    } else {
        set key [lindex [lsort [array names uses *,$net*]] 0]
        lassign [split $key ,] band net_key
        set ty $track($band,$net_key)
        set x1 [expr {[tcl::mathfunc::min {*}$uses($key)]}]
        box values [snap [expr {$x1 - 0.2}]] [snap [expr {$ty - 0.15}]] [snap [expr {$x1 + 0.2}]] [snap [expr {$ty + 0.15}]]
        label $net FreeSans 0.3 0 0 0 c m3
    }
    port make $index
    incr index
}

gds write $out/wlr.gds
quit -noprompt
