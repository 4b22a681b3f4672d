# Run from the project root with the kit's magicrc (make layout)

set out build/layout
file mkdir $out

# Devices sit in one row, 2 um apart, gates vertical and 40 um tall. The two
# diodes are interleaved A B B A between two dummies, so each stack has its
# centroid at the middle of the row.
set pitch 2.0
set track_width 0.6
set gate_y 21.8

# Horizontal Metal3 tracks over the row
array set track_y {vin 17 vin_mid 10 vdda 0 vref_mid -10 vref -17}

# Strips are set so that vin and vref each lie beside one vdda strip, and
# vin_mid beside vref_mid, to give both inputs the same side-wall load.
# name  slot  left strip  right strip  gate
set row {
    DL  0  vdda     vdda     vdda
    XM1 1  vin_mid  vdda     vin
    XM3 2  vref_mid vdda     vref
    XM4 3  vref     vref_mid vref
    XM2 4  vin_mid  vin      vin
    DR  5  vdda     vdda     vdda
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via2 on a vertical Metal2 strip at one track
proc drop {x net} {
    global track_y
    set y $track_y($net)
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}

cellname create logpair
load logpair
box values 0 0 0 0

# DEVICES
set device [magic::gencell_makecell sg13g2::sg13_lv_pmos w 40 l 0.5 nf 1]

foreach {name slot left right gate} $row {
    set x [expr {$slot * $pitch}]
    box values $x 0 $x 0
    getcell $device child 0 0
    identify $name

    # source and drain strips carry Via1 and Metal2 along their length
    drop [expr {$x - 0.44}] $left
    drop [expr {$x + 0.44}] $right

    # GATES
    # Every gate pad gets Metal2 up to the minimum area (M2.d), used or not.
    rect m2 [expr {$x - 0.14}] 20.1 [expr {$x + 0.14}] 20.7
    rect m2 [expr {$x - 0.14}] -20.7 [expr {$x + 0.14}] -20.1
    if {$gate eq "vdda"} {
        # dummy: gate, source and drain joined on Metal1 at the top end
        rect m1 [expr {$x - 0.59}] 19.9 [expr {$x + 0.59}] 20.33
    } elseif {$gate eq "vin"} {
        rect m2 [expr {$x - 0.14}] 20.1 [expr {$x + 0.14}] [expr {$gate_y + 0.3}]
        rect via2 [expr {$x - 0.1}] [expr {$gate_y - 0.2}] [expr {$x + 0.1}] [expr {$gate_y + 0.2}]
    } else {
        rect m2 [expr {$x - 0.14}] [expr {-$gate_y - 0.3}] [expr {$x + 0.14}] -20.1
        rect via2 [expr {$x - 0.1}] [expr {-$gate_y - 0.2}] [expr {$x + 0.1}] [expr {-$gate_y + 0.2}]
    }
}

set xmin [expr {-$pitch}]
set xmax [expr {6 * $pitch}]

# WELL AND TAPS
rect nwell [expr {$xmin - 0.8}] -20.8 [expr {$xmax + 0.8}] 20.8
foreach x [list [expr {$xmin + 0.2}] [expr {$xmax - 0.2}]] {
    rect nsd [expr {$x - 0.25}] -19.5 [expr {$x + 0.25}] 19.5
    rect nsc [expr {$x - 0.08}] -19.3 [expr {$x + 0.08}] 19.3
    rect m1 [expr {$x - 0.15}] -19.4 [expr {$x + 0.15}] 19.4
    rect via1 [expr {$x - 0.1}] -0.3 [expr {$x + 0.1}] 0.3
    rect m2 [expr {$x - 0.15}] -0.35 [expr {$x + 0.15}] 0.35
    drop $x vdda
}

# TRACKS
set left [expr {$xmin - 1.4}]
set right [expr {$xmax + 1.4}]
set half [expr {$track_width / 2}]
foreach net [array names track_y] {
    set y $track_y($net)
    rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
}
foreach y [list $gate_y [expr {-$gate_y}]] {
    rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
}

# Each gate track meets its diode's drain track at both ends of the row
foreach x [list $left [expr {$right - $track_width}]] {
    rect m3 $x $track_y(vin) [expr {$x + $track_width}] $gate_y
    rect m3 $x [expr {-$gate_y}] [expr {$x + $track_width}] $track_y(vref)
}

# PORTS
set index 1
foreach net {vdda vin vref} {
    box values [expr {$left + 0.1}] [expr {$track_y($net) - 0.2}] [expr {$left + 0.5}] [expr {$track_y($net) + 0.2}]
    label $net FreeSans 0.3 0 0 0 c m3
    port make $index
    incr index
}

gds write $out/logpair.gds
quit -noprompt
