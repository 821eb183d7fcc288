# ============================================================================
# gm_core.tcl
# Magic layout of G1, G2 and their tail and load array
# ============================================================================
# Run by `make layout`: magic -dnull -noconsole -rcfile <kit magicrc> layout/gm_core.tcl
# Coordinates are in um. The slice is 80 x 78 um, its axis at x = 40.

# ---------------------------------------------------------------- drawing helpers

# Coordinates go to Magic rounded to 1 nm, so that sums such as 3.05 + 1.3
# reach it as written.
proc um {v} { format %.3fum $v }

proc shape {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# a wire of width w between two points on one axis
proc track {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    shape $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

# via stack from metal a to metal b (0 is local interconnect)
proc stack {a b x y} {
    set pad  {0.5 0.7 0.7 0.8 0.8}
    set cut  {mcon via1 via2 via3}
    set size {0.23 0.32 0.4 0.4}
    set metal {locali metal1 metal2 metal3 metal4}
    for {set i $a} {$i < $b} {incr i} {
        foreach j [list $i [expr {$i + 1}]] {
            set h [expr {[lindex $pad $j] / 2.0}]
            shape [lindex $metal $j] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        set h [expr {[lindex $size $i] / 2.0}]
        shape [lindex $cut $i] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc put {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# substrate tap strip with local interconnect and metal1 on top
proc ptap {x1 y1 x2 y2} {
    shape psubdiff $x1 $y1 $x2 $y2
    shape locali $x1 $y1 $x2 $y2
    shape metal1 $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
            shape psubdiffcont $x [expr {$cy - 0.085}] [expr {$x + 0.17}] [expr {$cy + 0.085}]
            shape mcon $x [expr {$cy - 0.085}] [expr {$x + 0.17}] [expr {$cy + 0.085}]
        }
    } else {
        for {set y [expr {$y1 + 0.3}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.5}]} {
            shape psubdiffcont [expr {$cx - 0.085}] $y [expr {$cx + 0.085}] [expr {$y + 0.17}]
            shape mcon [expr {$cx - 0.085}] $y [expr {$cx + 0.085}] [expr {$y + 0.17}]
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- kit devices

proc devices {} {
    global gm wdev cas res
    set gm   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 16 l 8 nf 2 guard 0]
    set wdev [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 10 l 2 nf 2 guard 1]
    set cas  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 2 nf 1 guard 0]
    set res  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 20 nx 1 guard 0]
}

# ---------------------------------------------------------------- slice
# GM block of each arm: gate-line devices of the arm in two rows of two,
# the n arm the mirror image of the p arm about x = 40.
#   row 1 (y 32.5): outer GM mirror (yp), inner GM diode (gp)
#   row 0 (y 13.5): outer lower bump (midb), inner upper bump (tail, mida)
# Stripes of a GM device sit at cx - 8.29, cx and cx + 8.29; the middle one
# is the drain. Metal2 bars cross the rows, metal3 runs vertically.

proc slice {} {
    global gm wdev cas res
    load wlr_ota

    # GM devices
    put $gm xbb2 10.5 13.5
    put $gm xba1 29.0 13.5
    put $gm xbb1 51.0 13.5
    put $gm xba2 69.5 13.5
    put $gm xmp  10.5 32.5
    put $gm xgp  29.0 32.5
    put $gm xgn  51.0 32.5
    put $gm xmn  69.5 32.5

    # substrate taps: bottom rail, top row, columns between the devices
    ptap 0.0 1.0 80.0 1.8
    ptap 0.0 41.6 80.0 42.4
    ptap 0.3 1.8 0.9 41.6
    ptap 39.8 1.8 40.2 41.6
    foreach x {19.75 60.25} {
        ptap [expr {$x - 0.2}] 1.8 [expr {$x + 0.2}] 21.3
        ptap [expr {$x - 0.2}] 24.7 [expr {$x + 0.2}] 41.6
    }

    # gate plates between the rows
    shape metal1 2.375 21.66 37.125 24.34
    shape metal1 42.875 21.66 77.625 24.34

    # row 0 bars: vss, mida, midb, tail
    track metal2 0.4 0 8 80 8
    foreach x {2.21 18.79 61.21 77.79 0.6} { stack 1 2 $x 8 }
    track metal2 0.4 20.71 11 69.5 11
    foreach x {20.71 37.29 69.5} { stack 1 2 $x 11 }
    track metal2 0.4 10.5 14 59.29 14
    foreach x {10.5 42.71 59.29} { stack 1 2 $x 14 }
    track metal2 0.4 29 17 51 17
    foreach x {29 51} { stack 1 2 $x 17 }

    # row 1 bars: vss, drains
    track metal2 0.4 0 27 80 27
    foreach x {2.21 18.79 20.71 37.29 42.71 59.29 61.21 77.79 0.6} { stack 1 2 $x 27 }
    track metal2 0.4 4.855 31 10.5 31
    track metal2 0.4 29 31 31 31
    track metal2 0.4 49 31 51 31
    track metal2 0.4 69.5 31 75.145 31
    foreach x {10.5 29 51 69.5} { stack 1 2 $x 31 }

    # upper row: cascodes, W devices in their own wells, resistors
    put $cas  xcp 6.0  50.0
    put $cas  xcn 74.0 50.0
    put $wdev xwp 16.0 56.5
    put $wdev xwn 64.0 56.5
    for {set i 0} {$i < 10} {incr i} {
        put $res r$i [expr {40 + ($i - 4.5) * 1.4}] 56.5
    }

    # vcn rail and cascode gates
    track metal2 0.4 0 43.2 80 43.2
    foreach x {6.0 74.0} {
        shape metal1 [expr {$x - 0.3}] 43.2 [expr {$x + 0.3}] 48.84
        stack 1 2 $x 43.2
    }

    # resistor ends: D p n n p p n n p D, p chain 1-4-5-8 and n chain 2-3-6-7
    set top 67.5
    set bot 45.5
    proc rx {i} { expr {40 + ($i - 4.5) * 1.4} }
    foreach {a b} {1 4 5 8} {
        stack 1 2 [rx $a] 68.0
        stack 1 2 [rx $b] 68.0
        track metal2 0.4 [rx $a] 68.0 [rx $b] 68.0
    }
    foreach {a b} {2 3 6 7} { track metal1 0.3 [rx $a] $top [rx $b] $top }
    track metal1 0.3 [rx 4] $bot [rx 5] $bot
    stack 1 2 [rx 3] 44.8
    stack 1 2 [rx 6] 44.8
    track metal2 0.4 [rx 3] 44.8 [rx 6] 44.8
    track metal1 0.3 [rx 7] 44.8 [rx 8] 44.8

    # dummy resistors shorted to the top tap row
    foreach i {0 9} {
        track metal1 0.25 [rx $i] 42.0 [rx $i] 68.5
    }

    # sp and sn from the resistor ends to the W sources
    stack 1 2 [rx 1] 46.2
    track metal2 0.4 [rx 1] 46.2 16.0 46.2
    track metal2 0.4 16.0 46.2 16.0 54.0
    stack 1 2 16.0 54.0
    stack 1 2 [rx 2] 46.2
    track metal2 0.4 [rx 2] 46.2 64.0 46.2
    track metal2 0.4 64.0 46.2 64.0 54.0
    stack 1 2 64.0 54.0

    # W drains and gates to gp and gn
    foreach {cx gx} {16.0 31.0 64.0 49.0} {
        stack 1 2 [expr {$cx - 2.29}] 58.5
        stack 1 2 [expr {$cx + 2.29}] 58.5
        track metal2 0.4 [expr {$cx - 2.29}] 58.5 [expr {$cx + 2.29}] 58.5
        track metal2 0.4 $cx 58.5 $gx 58.5
        shape metal1 [expr {$cx - 2.125}] 61.705 [expr {$cx + 2.125}] 61.935
        shape metal1 [expr {$cx - 1.445}] 61.705 [expr {$cx - 0.845}] 62.5
        stack 1 2 [expr {$cx - 1.145}] 62.5
        track metal2 0.4 [expr {$cx - 1.145}] 62.5 [expr {$cx - 1.145}] 58.5
        stack 2 3 $gx 58.5
        track metal3 0.6 $gx 58.5 $gx 23.0
        stack 1 3 $gx 23.0
        stack 2 3 $gx 31.0
    }

    # tail from the resistors to the bumps and down to the port
    stack 1 3 44.2 44.8
    track metal3 0.6 44.2 44.8 44.2 0
    stack 2 3 44.2 17.0

    # yp and yn from the mirrors to the cascode sources
    foreach {x cx} {4.855 6.0 75.145 74.0} {
        stack 1 3 $x 50.0
        track metal3 0.6 $x 50.0 $x 31.0
        stack 2 3 $x 31.0
    }

    # port columns up to the top band
    foreach {name x y0} {outp 7.145 50.0 outn 72.855 50.0} {
        stack 1 3 $x $y0
        track metal3 0.6 $x $y0 $x 78.0
    }
    foreach {name cx} {inp 16.0 inn 64.0} {
        shape mcon [expr {$cx - 0.085}] 62.245 [expr {$cx + 0.085}] 62.415
        shape metal1 [expr {$cx - 0.3}] 62.185 [expr {$cx + 0.3}] 63.6
        stack 1 3 $cx 63.6
        track metal3 0.6 $cx 63.6 $cx 78.0
    }

    # ports
    pin inp  metal3 15.7 77.4 16.3 78.0
    pin inn  metal3 63.7 77.4 64.3 78.0
    pin outp metal3 6.845 77.4 7.445 78.0
    pin outn metal3 72.555 77.4 73.155 78.0
    pin tail metal3 43.9 0 44.5 0.6
    pin vcn  metal2 0 43.0 0.6 43.4
    pin vss  metal1 0 1.0 0.6 1.8
}

# ---------------------------------------------------------------- tail and load array
# gain_array: the 45 matched fingers on an 11 x 7 grid with a ring of
# dummies, cascodes in a row above, gate switches in two rows below.

proc gain_array {} {

    # ------------------------------------------------------------ geometry
    set pitch      21.6
    set origin     11.0
    set columns    11
    set slot       7.2
    set sd_offset  10.32
    set gate_x     3.6
    set track      0.5
    set width      238.0

    # ------------------------------------------------------------ finger plan
    # Drain nets of the matched rows, top row first. Every gate group is
    # point-symmetric about the centre finger (t2), so all four centroids meet.
    set plan {
        {l8n l3p t6  l9p t8  t1  l7p t3  t7 }
        {t7  t9  t2  t4  l6n t4  t5  t1  l2n}
        {t6  l4n l5n l1n t2  l1p l5p l4p t5 }
        {l2p t9  t5  t3  l6p t4  t2  t9  t8 }
        {t7  t3  l7n t1  t8  l9n t6  l3n l8p}
    }
    set gate_of {1 vbp 2 g1 3 g2 4 g2 5 g4 6 g4 7 g4 8 g4 9 vbp}
    set cascode_of {vbp vcp g1 c1 g2 c2 g4 c4}

    # ------------------------------------------------------------ vertical lines
    # Three metal3 lines per finger column, clear of every riser.
    set slots {
        l1p t1  l1n   l2p t2  l2n   l3p t3  l3n   l4p t4  l4n
        vdd vbp g1    g2  g4  vcp
        l5p t5  l5n   l6p t6  l6n   l7p t7  l7n   l8p t8  l8n   l9p t9  l9n
    }
    set lines {}
    set index 0
    foreach net $slots {
        dict set lines $net [expr {$origin + ($index / 3) * $pitch + ($index % 3 - 1) * $slot}]
        incr index
    }
    set right [expr {$origin + ($columns - 1) * $pitch}]
    dict set lines amp   [expr {$right + 2.4}]
    dict set lines amp_n [expr {$right + 4.8}]

    # ------------------------------------------------------------ switch plan
    # Group origins sit 1.8 um off the line grid, so enable lines fall between.
    # A group's cascode line rises between two finger columns.
    set switch_x     [dict get $lines vdd]
    set switch_pitch 21.6
    # Devices alternate between the rows so that no two risers of different
    # nets share a column.
    set switch_devices {
        {0.0   pinverter  xi@p  vdd  en@  b@ }
        {1.75  ninverter  xi@n  vss  en@  b@ }
        {3.75  pswitch    xs@   vbp  b@   g@ }
        {6.1   nswitch    xn@   vbp  en@  g@ }
        {8.45  pswitch    xp@   g@   en@  vdd}
        {10.8  pswitch    xsc@  vcp  b@   c@ }
        {13.15 nswitch    xnc@  vcp  en@  c@ }
        {15.5  pswitch    xpc@  c@   en@  vdd}
    }
    set groups {1 2 4}
    foreach group $groups {
        set x0 [expr {$switch_x + [lsearch $groups $group] * $switch_pitch}]
        dict set lines en$group [expr {$x0 + 9.0}]
        dict set lines c$group  [expr {$x0 + 17.5}]
    }
    dict set lines vss [expr {$switch_x - 5.0}]

    # ------------------------------------------------------------ vertical stack
    set nfet_y    3.05
    set switch_y  [expr {$nfet_y + 1.3}]
    set levels    {vss {en1 en2 en4} {b1 b2 b4} vbp vcp g1 g2 g4 {c1 c2 c4} vdd}
    set pfet_y    [expr {$switch_y + ([llength $levels] - 1) * $track + 1.7}]
    set rows      [concat [list {}] [lreverse $plan] [list {}]]
    set row_nets  {}
    set tallest   0
    foreach row $rows {
        set nets [list vdd]
        foreach net $row {
            set gate [dict get $gate_of [string index $net 1]]
            if {$gate ni $nets} { lappend nets $gate }
        }
        foreach net $row {
            if {$net ni $nets} { lappend nets $net }
        }
        lappend row_nets $nets
        set tallest [expr {max($tallest, [llength $nets])}]
    }

    # Matched rows share one pitch, so the plan stays point-symmetric in y.
    set row_y [list [expr {$pfet_y + 6.0}]]
    foreach row $rows {
        set tracks [expr {$row eq {} ? 1 : $tallest}]
        lappend row_y [expr {[lindex $row_y end] + 4.7 + ($tracks - 1) * $track + 4.0}]
    }
    set row_y [lrange $row_y 0 end-1]
    set land_y    [expr {[lindex $row_y end] + 4.7 + 1.0}]
    set cascode_y [expr {$land_y + 2.0}]
    set top_y     [expr {$cascode_y + 5.0}]

    # ------------------------------------------------------------ channels
    set track_y {}
    set number 0
    foreach nets $row_nets y $row_y {
        set base [expr {$y + 4.7}]
        foreach net $nets {
            dict set track_y row$number,$net $base
            set base [expr {$base + $track}]
        }
        incr number
    }
    foreach net [dict keys $lines l*] {
        dict set track_y land,$net $land_y
    }
    set base [expr {$cascode_y + 2.2}]
    foreach net {amp vcp c1 c2 c4 amp_n} {
        dict set track_y cascode,$net $base
        set base [expr {$base + $track}]
    }
    set base $switch_y
    foreach nets $levels {
        foreach net $nets {
            dict set track_y switch,$net $base
        }
        set base [expr {$base + $track}]
    }

    # ------------------------------------------------------------ new cell
    load gain_array
    set finger  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 6 l 20 nf 1 guard 0]
    set cascode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w 2 l 2 nf 1 guard 0]
    # Pass devices and pull-ups are 0.42/1 against leakage into the bias
    # lines, as in the schematic. The enable inverters keep 0.15 um.
    set pinverter [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 1 l 0.15 nf 1 guard 0 topc 0]
    set ninverter [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w 0.42 l 0.15 nf 1 guard 0 botc 0]
    set pswitch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 0.42 l 1 nf 1 guard 0 topc 0]
    set nswitch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w 0.42 l 1 nf 1 guard 0 botc 0]
    load gain_array

    set square {{layer x y half} {
        list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }}
    set shapes {}
    set hooks  {}

    # ------------------------------------------------------------ finger array
    # Each hook becomes a metal1 riser from a terminal to its net's track.
    set count {}
    set dummy 0
    set number 0
    foreach row $rows y $row_y {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$origin + $column * $pitch}]
            if {$row eq {} || $column == 0 || $column == $columns - 1} {
                set drain vdd
                set gate  vdd
                set name  xd[incr dummy]
            } else {
                set drain [lindex $row [expr {$column - 1}]]
                set gate  [dict get $gate_of [string index $drain 1]]
                if {[string index $drain 0] eq "t"} {
                    dict incr count $drain
                    set name xu[string index $drain 1][string index abc [expr {[dict get $count $drain] - 1}]]
                } else {
                    set name x$drain
                }
            }
            put $finger $name $x $y
            lappend hooks [list row$number vdd   [expr {$x - $sd_offset}] $y 0.19]
            lappend hooks [list row$number $drain [expr {$x + $sd_offset}] $y 0.19]
            lappend hooks [list row$number $gate  [expr {$x + $gate_x}] [expr {$y + 3.205}] 0.19]
            lappend shapes [apply $square mcon [expr {$x - $sd_offset}] [expr {$y + 3.95}] 0.085]
        }

        # n-tap stripe under the channel
        lappend shapes [list nsubdiff 0.4 [expr {$y + 3.70}] [expr {$width - 0.4}] [expr {$y + 4.20}]]
        lappend shapes [list locali   0.5 [expr {$y + 3.78}] [expr {$width - 0.5}] [expr {$y + 4.12}]]
        lappend shapes [list nsc      0.6 [expr {$y + 3.865}] [expr {$width - 0.6}] [expr {$y + 4.035}]]
        incr number
    }

    # ------------------------------------------------------------ cascodes
    foreach net [dict keys $lines l*] {
        set x [expr {[dict get $lines $net] + 2.0}]
        set output [expr {[string index $net end] eq "p" ? "amp" : "amp_n"}]
        put $cascode xc[string range $net 1 end] $x $cascode_y
        lappend hooks [list land    $net    [expr {$x - 1.32}] $cascode_y 0.19]
        lappend hooks [list cascode $output [expr {$x + 1.32}] $cascode_y 0.19]
        set gate [dict get $cascode_of [dict get $gate_of [string index $net 1]]]
        lappend hooks [list cascode $gate   $x [expr {$cascode_y + 1.205}] 0.19]
    }

    # ------------------------------------------------------------ gate switches
    # Hooks from the cell origin: row, source and drain riser offset, riser
    # end and gate pad. With one gate contact the generator shifts the
    # device off the cell origin. A long device's risers stand clear of its
    # wide gate contact.
    set hook_of {
        pinverter {pfet 0.48  0.68   -0.525}
        ninverter {nfet 0.48  -0.365 0.215}
        pswitch   {pfet 0.825 0.39   -0.235}
        nswitch   {nfet 0.825 -0.365 0.215}
    }
    foreach group $groups {
        set x0 [expr {$switch_x + [lsearch $groups $group] * $switch_pitch}]
        foreach device $switch_devices {
            lassign [string map [list @ $group] $device] dx kind name left gate right
            lassign [dict get $hook_of $kind] row sd end pad
            set x [expr {$x0 + $dx}]
            set y [expr {$row eq "pfet" ? $pfet_y : $nfet_y}]
            put [set $kind] $name $x $y
            lappend hooks [list switch $left  [expr {$x - $sd}] [expr {$y + $end}] 0.19]
            lappend hooks [list switch $right [expr {$x + $sd}] [expr {$y + $end}] 0.19]
            lappend hooks [list switch $gate  $x [expr {$y + $pad}] 0.145]
        }
        lappend hooks [list switch vss [expr {$x0 - 1.9}] [expr {$nfet_y - 1.35}] 0.19]
        lappend shapes [apply $square mcon [expr {$x0 - 1.9}] [expr {$nfet_y - 1.2}] 0.085]
    }

    # p-tap under the nFETs
    set x0 [expr {$switch_x - 2.5}]
    set x1 [expr {$switch_x + 2 * $switch_pitch + 16.0}]
    lappend shapes [list psubdiff $x0 [expr {$nfet_y - 1.45}] $x1 [expr {$nfet_y - 0.95}]]
    lappend shapes [list locali [expr {$x0 + 0.1}] [expr {$nfet_y - 1.37}] [expr {$x1 - 0.1}] [expr {$nfet_y - 1.03}]]
    lappend shapes [list psc [expr {$x0 + 0.2}] [expr {$nfet_y - 1.285}] [expr {$x1 - 0.2}] [expr {$nfet_y - 1.115}]]

    # ------------------------------------------------------------ n-well
    lappend shapes [list nwell 0 [expr {$pfet_y - 1.2}] $width [expr {$cascode_y + 2.0}]]

    # ------------------------------------------------------------ risers and tracks
    set span {}
    foreach hook $hooks {
        lassign $hook channel net x y half
        set level [dict get $track_y $channel,$net]
        if {$level > $y} {
            lappend shapes [list metal1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$level + 0.18}]]
        } else {
            lappend shapes [list metal1 [expr {$x - $half}] [expr {$level - 0.18}] [expr {$x + $half}] $y]
        }
        lappend shapes [apply $square via1 $x $level 0.13]
        dict lappend span $channel,$net $x
    }

    # Every track of a net with a vertical line gets a via2 onto it.
    set reach {}
    dict for {key points} $span {
        lassign [split $key ,] channel net
        set level [dict get $track_y $key]
        if {[dict exists $lines $net]} {
            set x [dict get $lines $net]
            lappend points $x
            lappend shapes [apply $square via2 $x $level 0.14]
            dict lappend reach $net $level
        }
        set points [lsort -real $points]
        lappend shapes [list metal2 [expr {[lindex $points 0] - 0.25}] [expr {$level - 0.16}] \
            [expr {[lindex $points end] + 0.25}] [expr {$level + 0.16}]]
    }

    # ------------------------------------------------------------ ports
    set ports {vbp vcp en1 en2 en4 t1 t2 t3 t4 t5 t6 t7 t8 t9 amp amp_n vdd vss}
    set pads {}
    foreach net $ports {
        set x [dict get $lines $net]
        if {[regexp {^(t[1-9]|amp|amp_n)$} $net]} {
            dict lappend reach $net [expr {$top_y - 0.6}]
            dict set pads $net [list [expr {$x - 0.6}] [expr {$top_y - 1.2}] [expr {$x + 0.6}] $top_y]
        } else {
            dict lappend reach $net 0.6
            dict set pads $net [list [expr {$x - 0.6}] 0.0 [expr {$x + 0.6}] 1.2]
        }
    }
    dict for {net levels} $reach {
        set x [dict get $lines $net]
        set levels [lsort -real $levels]
        lappend shapes [list metal3 [expr {$x - 0.2}] [expr {[lindex $levels 0] - 0.2}] \
            [expr {$x + 0.2}] [expr {[lindex $levels end] + 0.2}]]
    }
    dict for {net pad} $pads {
        lappend shapes [concat metal3 $pad]
    }

    # ------------------------------------------------------------ paint
    # Contacts go down last so that wires painted later cannot split them.
    set order {nwell nsubdiff psubdiff locali metal1 metal2 metal3 nsc psc mcon via1 via2}
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape type x0 y0 x1 y1
            if {$type ne $layer} continue
            shape $type $x0 $y0 $x1 $y1
        }
    }

    # ------------------------------------------------------------ labels
    set index 0
    foreach net $ports {
        lassign [dict get $pads $net] x0 y0 x1 y1
        box [um $x0] [um $y0] [um $x1] [um $y1]
        label $net c metal3
        port make [incr index]
    }
    select clear
    return gain_array
}

# ---------------------------------------------------------------- row-end dummy
# One column of GM devices with every terminal on vss, so that the end
# slices see the same neighbours as the inner ones.

proc dummy {} {
    global gm
    load gm_dummy
    put $gm xd0 10.5 13.5
    put $gm xd1 10.5 32.5
    ptap 0.0 1.0 21.0 1.8
    ptap 0.0 41.6 21.0 42.4
    ptap 0.3 1.8 0.9 41.6
    ptap 20.1 1.8 20.7 41.6
    shape metal1 0.3 21.66 20.7 24.34
    foreach y {8 27} {
        track metal2 0.4 0 $y 21 $y
        foreach x {0.6 2.21 10.5 18.79 20.4} { stack 1 2 $x $y }
    }
}

# ---------------------------------------------------------------- slice row
# Slices left to right by tail: each gate group has its centroid on the
# middle slice (G2), except t1 and t2, one slice either side of it.

set order {t5 t3 t6 t1 t9 t2 t7 t4 t8}
# Input buses lie over the upper row and the output buses 5 um apart in the
# top band, because adjacent tracks put 44 fF from g1n onto amp_n alone
# and 86 fF between amp and amp_n in the first draw.
set bus   {g1p 65.0 g1n 66.6 amp_n 72.4 amp 77.4}

proc row {} {
    global order bus
    load gm_core
    put gm_dummy xdl -21.0 0
    put gm_dummy xdr 720.0 0
    set k 0
    foreach tail $order {
        set x0 [expr {80.0 * $k}]
        put wlr_ota [expr {$tail eq "t9" ? "xg2" : "xs$tail"}] $x0 0
        if {$tail eq "t9"} {
            set nets {amp_n 16.0 amp 64.0 amp 7.145 amp_n 72.855}
        } else {
            set nets {g1p 16.0 g1n 64.0 amp 7.145 amp_n 72.855}
        }
        foreach {net x} $nets {
            stack 3 4 [expr {$x0 + $x}] [dict get $bus $net]
        }
        incr k
    }

    # input and output buses across the row
    foreach {net y} $bus {
        track metal4 0.8 -30.0 $y 741.0 $y
        pin $net metal4 -30.0 [expr {$y - 0.4}] -29.2 [expr {$y + 0.4}]
    }
}

# ---------------------------------------------------------------- array placement
# gain_array (238 x 113.95 um) sits centred below the row. Its top pads
# are met3 at the x below, 1.2 um wide, on its top edge.

set array_x   241.0
set array_y   -139.95
set array_top [expr {$array_y + 113.95}]
set pads {t1 11.0 t2 32.6 t3 54.2 t4 75.8 t5 140.6 t6 162.2 t7 183.8 t8 205.4 t9 227.0 amp 229.4 amp_n 231.8}
set lower_pins {vss 85.2 vdd 90.2 vbp 97.4 en1 99.2 en2 120.8 en4 142.4 vcp 126.2}

# ---------------------------------------------------------------- channel
# One metal4 track a net between the row and the array; metal3 drops from
# the slice tails and from the output buses at the row's right end.

proc channel {} {
    global order bus array_x array_y array_top pads lower_pins
    load gm_core
    put gain_array xarr $array_x $array_y

    set upper {}
    set k 0
    foreach tail $order {
        dict set upper $tail [expr {80.0 * $k + 44.2}]
        incr k
    }
    dict set upper amp   745.0
    dict set upper amp_n 750.0
    foreach net {amp amp_n} {
        set x [dict get $upper $net]
        track metal4 0.8 741.0 [dict get $bus $net] $x [dict get $bus $net]
        stack 3 4 $x [dict get $bus $net]
    }

    set y -3.0
    foreach net {amp t1 t2 t3 t4 t5 t6 t7 t8 t9 amp_n} {
        set xu [dict get $upper $net]
        set xl [expr {$array_x + [dict get $pads $net]}]
        set ytop [expr {$net in {amp amp_n} ? [dict get $bus $net] : 0.0}]
        track metal3 0.6 $xu $ytop $xu $y
        stack 3 4 $xu $y
        track metal4 0.8 $xu $y $xl $y
        stack 3 4 $xl $y
        track metal3 0.6 $xl $y $xl [expr {$array_top - 0.6}]
        set y [expr {$y - 2.0}]
    }

    # vss of the array's enable inverters, around the array to the row's rail
    set xv [expr {$array_x + [dict get $lower_pins vss]}]
    set yv [expr {$array_y - 3.0}]
    track metal3 0.6 $xv [expr {$array_y + 0.6}] $xv $yv
    stack 3 4 $xv $yv
    track metal4 0.8 $xv $yv -20.0 $yv
    stack 3 4 -20.0 $yv
    track metal3 0.6 -20.0 $yv -20.0 1.4
    stack 1 3 -20.0 1.4

    # ports of the core
    foreach {net x} $lower_pins {
        if {$net eq "vss"} { continue }
        set x [expr {$array_x + $x}]
        shape metal3 [expr {$x - 0.6}] $array_y [expr {$x + 0.6}] [expr {$array_y + 1.2}]
        pin $net metal3 [expr {$x - 0.6}] $array_y [expr {$x + 0.6}] [expr {$array_y + 1.2}]
    }
    shape metal2 0 43.0 0.6 43.4
    pin vcn metal2 0 43.0 0.6 43.4
    shape metal1 -21.0 1.0 -20.4 1.8
    pin vss metal1 -21.0 1.0 -20.4 1.8
}

# ---------------------------------------------------------------- build
devices
slice
dummy
gain_array
row
channel

load gm_core
select top cell
writeall force
gds write gm_core.gds
quit -noprompt
