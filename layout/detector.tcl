# ------------------------------------------------------------------
# detector.tcl: Magic layout of receivers A, B and the detector
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Row geometry (um)
# ------------------------------------------------------------------

set slot_pitch    1.38    ;# three columns
set column_offset 0.46    ;# from the slot centre
set nfet_top      2.10
set track_y0      2.80    ;# clears the n-fet gate contacts
set track_pitch   0.48
set track_count   8
set pfet_bottom   6.90    ;# over track 7
set vdd_y         9.705   ;# 0.35 um over the receiver's 2.25 um p-fets
set top_edge      10.10   ;# n-well over the n-tap
set bottom_edge   -0.24

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

proc fmt {x} { return [format %.3f $x] }

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc track_y {t} { return [expr {$::track_y0 + $t * $::track_pitch}] }

# x of column c, three to a slot
proc column_x {c} {
    return [expr {(($c / 3) + 0.5) * $::slot_pitch + ($c % 3 - 1) * $::column_offset}]
}

# met1 column onto a met2 track
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met2 onto met3
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# li pin of a kit cell up to met2
proc pin_via {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# ------------------------------------------------------------------
# Transistors and channel wiring
# ------------------------------------------------------------------

# generator cell per model and width, with its spans in um
proc devcell {model w} {
    set key $model/$w
    if {[info exists ::devices($key)]} { return $::devices($key) }
    load detector_scratch
    box values 0 0 0 0
    set before [cellname list children detector_scratch]
    # Single finger, because at L 0.15 the generator alternates the gate
    # contacts of several fingers between both ends.
    set top_contact [expr {[string match *nfet* $model] ? 1 : 0}]
    magic::gencell sky130::$model d[incr ::device_count] w $w l 0.15 nf 1 m 1 \
        guard 0 topc $top_contact botc [expr {1 - $top_contact}]
    foreach c [cellname list children detector_scratch] {
        if {$c ni $before} { set cell $c }
    }
    load $cell
    box values -100000 -100000 100000 100000
    set geometry [list cell $cell]
    foreach {part layers} {gate {nmos pmos nmoslvt} con {ndiffc pdiffc} pc {polycont}} {
        select clear
        foreach layer $layers { select more area $layer }
        lassign [select bbox] x1 y1 x2 y2
        lappend geometry $part [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                                    [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
    }
    select clear
    set ::devices($key) $geometry
    return $geometry
}

# mos CELL NAME KIND W SLOT {LEFT GATE RIGHT}, KIND p, n or nlvt. A
# terminal on the row's own rail goes straight to it and every other one
# drops into the channel in its own column.
proc mos {cell name kind w slot nets} {
    set model [dict get {p sky130_fd_pr__pfet_01v8 n sky130_fd_pr__nfet_01v8
                         nlvt sky130_fd_pr__nfet_01v8_lvt} $kind]
    set geometry [devcell $model $w]
    load $cell
    lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
    lassign [dict get $geometry con] cx1 cy1 cx2 cy2
    lassign [dict get $geometry pc] px1 py1 px2 py2
    set xc [expr {($slot + 0.5) * $::slot_pitch}]
    set p [expr {$kind eq "p"}]
    set y0 [expr {$p ? $::pfet_bottom - $gy1 : $::nfet_top - $gy2}]
    box values 0 0 0 0
    getcell [dict get $geometry cell] child 0 0 parent [fmt $xc]um [fmt $y0]um
    identify $name
    set contact_offset [expr {($cx2 - $cx1) / 2.0 - 0.085}]
    set strap_bottom [expr {$y0 + $cy1 - 0.06}]
    set strap_top [expr {$y0 + $cy2 + 0.06}]
    foreach s {-1 0 1} net $nets {
        if {$s == 0} {
            set ye [expr {$p ? $y0 + $py1 - 0.03 : $y0 + $py2 + 0.03}]
            column $cell $xc $ye $net
        } elseif {$net eq ($p ? "VDD" : "VSS")} {
            set x [expr {$xc + $s * $contact_offset}]
            if {$p} {
                rect m1 [expr {$x - 0.115}] $strap_top [expr {$x + 0.115}] $::vdd_y
            } else {
                rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $strap_bottom
            }
        } else {
            set x [expr {$xc + $s * $::column_offset}]
            set xs [expr {$xc + $s * $contact_offset}]
            set ys [expr {$p ? $strap_bottom + 0.17 : $strap_top - 0.17}]
            set ye [expr {$p ? $strap_bottom : $strap_top}]
            rect m1 [expr {min($x - 0.07, $xs)}] [expr {min($ys, $ye)}] \
                    [expr {max($x + 0.07, $xs)}] [expr {max($ys, $ye)}]
            column $cell $x $ys $net
        }
    }
}

# A net written NET/TAG is NET on a second track of its own.
proc net_of {name} { return [lindex [split $name /] 0] }

# met1 column from y0 to the net's track, with its via
proc column {cell x y0 net} {
    set t [dict get $::track($cell) $net]
    if {$t >= $::track_count} { error "track $t of $net is outside the channel" }
    set y [track_y $t]
    foreach c $::columns($cell) {
        lassign $c xo ya yb other
        if {abs($xo - $x) < 0.3 && [net_of $other] ne [net_of $net]
            && min($yb, max($y0, $y)) - max($ya, min($y0, $y)) > -0.5} {
            error "column $net at x=$x crosses $other"
        }
    }
    lappend ::columns($cell) [list $x [expr {min($y0, $y)}] [expr {max($y0, $y)}] $net]
    rect m1 [expr {$x - 0.07}] [expr {min($y0, $y)}] [expr {$x + 0.07}] [expr {max($y0, $y)}]
    via1 $x $y
    dict lappend ::reach($cell) $net $x
}

# met2 tracks over their columns; ends lists {net x} to reach the edges
proc tracks {cell {ends {}}} {
    load $cell
    foreach {net x} $ends { dict lappend ::reach($cell) $net $x }
    set spans {}
    dict for {net xs} $::reach($cell) {
        set t [dict get $::track($cell) $net]
        set x1 [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - 0.16)}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        foreach s $spans {
            lassign $s to a b other
            if {$to == $t && $x1 < $b + 0.2 && $a < $x2 + 0.2} {
                error "track $t: $net meets $other"
            }
        }
        lappend spans [list $t $x1 $x2 $net]
        set y [track_y $t]
        rect m2 $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    }
}

# ------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------

# out on track 0, the track of the detector's clock and data
set track(detector_rx) {out 0 mid 1 in 2}
set columns(detector_rx) {}
set reach(detector_rx) {}

# Fingers of 2.25 um (p) and 1.5 um (n): MP1 2 x 2.25, MN1 2 x 1.5,
# MP2 4 x 2.25 and MN2 3 x 1.5. The last p finger has no n finger under
# it because 4 x 1.125 puts the finger centre off the 5 nm grid.
foreach i {0 1} {
    mos detector_rx MP1_$i p 2.25 $i {mid in VDD}
    mos detector_rx MN1_$i n 1.5 $i {mid in VSS}
}
foreach i {2 3 4 5} {
    mos detector_rx MP2_$i p 2.25 $i {out mid VDD}
    if {$i < 5} { mos detector_rx MN2_$i n 1.5 $i {out mid VSS} }
}
set rx_width [expr {6 * $slot_pitch}]
tracks detector_rx [list in 0.0 out $rx_width]
rect nwell 0 [expr {$pfet_bottom - 0.64}] $rx_width $top_edge

# ------------------------------------------------------------------
# Bang-bang detector
# ------------------------------------------------------------------

# The sampler and its SR latch mirror about MT's gate (column 40), clock
# side on the left. The master latch sits on the clock side and the slave
# on the data side, so both wires pass the same length of latch.
set track(detector_bbpd) {
    clk      0    d              0
    right    1    left           1    tail        1    reset      1    set 1
    sample   2    slave          2    master_hold 2
    set_b    3    clk_d          3    clk_d/slave 3
    reset_b  4    master_b       4    slave_hold  4    master_b/slave 4
    sample_b 5    master         5    slave_b     5
    clk_b    6    clk_b/slave    6
    clk/top  7    set_stack      7    reset_stack 7    up         7
}
set columns(detector_bbpd) {}
set reach(detector_bbpd) {}

# clk_b must stay at least two tracks over clk_d, because the two share
# a gate column in MPM1/MNM1 and in MPS4/MNS4.

# slot  p-fet {L G R}                                n-fet {L G R}
set bbpd {
    0  MPC1 p 0.84 {VDD clk clk_b}                    MNC1 n    0.42 {VSS clk clk_b}
    1  MPC2 p 0.84 {VDD clk_b clk_d}                  MNC2 n    0.42 {VSS clk_b clk_d}
    2  MPM2 p 0.84 {VDD master master_b}              MNM2 n    0.42 {VSS master master_b}
    3  MPM3 p 0.84 {VDD master_b master_hold}         MNM3 n    0.42 {VSS master_b master_hold}
    4  MPM4 p 0.84 {master clk_d master_hold}         -    -    -    -
    5  -    - -    -                                  MNM4 n    0.42 {master clk_b master_hold}
    6  MPM1 p 0.84 {master clk_b sample}              MNM1 n    0.42 {master clk_d sample}

    7  MS1  p 0.84 {VDD reset set_stack}              -    -    -    -
    8  MS2  p 0.84 {set_stack sample_b sample}        MS4  n    0.42 {VSS sample_b sample}
    9  MX4  p 1.0  {VDD set_b reset_b}                MS3  n    0.42 {sample reset VSS}
    10 MPB2 p 0.84 {reset reset_b VDD}                MNB2 n    0.42 {reset reset_b VSS}
    11 MR2  p 0.42 {reset_b clk/top VDD}              MX2  n    1.0  {reset_b set_b right}
    12 MR4  p 0.42 {right clk/top VDD}                MI2  n    1.0  {right clk tail}
    13 -    - -    -                                  MT   nlvt 1.0  {tail clk VSS}
    14 MR3  p 0.42 {VDD clk/top left}                 MI1  n    1.0  {tail d left}
    15 MR1  p 0.42 {VDD clk/top set_b}                MX1  n    1.0  {left reset_b set_b}
    16 MPB1 p 0.84 {VDD set_b set}                    MNB1 n    0.42 {VSS set_b set}
    17 MX3  p 1.0  {set_b reset_b VDD}                MS7  n    0.42 {VSS set sample_b}
    18 MS6  p 0.84 {sample_b sample reset_stack}      MS8  n    0.42 {sample_b sample VSS}
    19 MS5  p 0.84 {reset_stack set VDD}              -    -    -    -

    20 -    - -    -                                  MNS1 n    0.42 {master_b/slave clk_b/slave slave}
    21 MPS1 p 0.84 {master_b/slave clk_d/slave slave} -    -    -    -
    22 MPS4 p 0.84 {slave clk_b/slave slave_hold}     MNS4 n    0.42 {slave clk_d/slave slave_hold}
    23 MPS3 p 0.84 {slave_hold slave_b VDD}           MNS3 n    0.42 {slave_hold slave_b VSS}
    24 MPS2 p 0.84 {slave_b slave VDD}                MNS2 n    0.42 {slave_b slave VSS}
    25 MPO1 p 1.68 {VDD slave up}                     MNO1 n    0.84 {VSS slave up}
}
foreach {slot pfet pkind pwidth pnets nfet nkind nwidth nnets} $bbpd {
    if {$pfet ne "-"} { mos detector_bbpd $pfet $pkind $pwidth $slot $pnets }
    if {$nfet ne "-"} { mos detector_bbpd $nfet $nkind $nwidth $slot $nnets }
}

# clock riser from MT's gate to the precharge track
column detector_bbpd [column_x 40] [track_y 0] clk/top

# The latch clocks and master_b cross the sampler on met3 over the p-fets,
# where a line is as far from set_b as from reset_b. On met2 tracks they
# would sit nearer one of the two.
set crossings {
    clk_b    19 61 7.30
    master_b 20 60 7.95
    clk_d    21 59 8.60
}
set bbpd_ends {}
foreach {net from to y} $crossings {
    foreach c [list $from $to] key [list $net $net/slave] {
        set x [column_x $c]
        rect m2 [expr {$x - 0.07}] [track_y [dict get $track(detector_bbpd) $key]] \
                [expr {$x + 0.07}] $y
        via2 $x $y
        lappend bbpd_ends $key $x
    }
    rect m3 [column_x $from] [expr {$y - 0.15}] [column_x $to] [expr {$y + 0.15}]
}

# Slot 26 is left empty so the data wire to MI1 is as long as the clock
# wire to MI2.
set bbpd_width [expr {27 * $slot_pitch}]
tracks detector_bbpd [list clk 0.0 d $bbpd_width {*}$bbpd_ends]
rect nwell 0 [expr {$pfet_bottom - 0.64}] $bbpd_width $top_edge

# ------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------

set kit_gap    4.68                                     ;# kit cells on either side
set bbpd_left  [expr {$rx_width + $kit_gap}]
set bbpd_right [expr {$bbpd_left + $bbpd_width}]
set cell_width [expr {$bbpd_right + $kit_gap + $rx_width}]
set y0         [track_y 0]

load detector
box values 0 0 0 0
getcell detector_rx child 0 0 parent 0um 0um
identify rx_a
box values 0 0 0 0
getcell detector_rx h child 0 0 parent [fmt $cell_width]um 0um
identify rx_b
box values 0 0 0 0
getcell detector_bbpd child 0 0 parent [fmt $bbpd_left]um 0um
identify bbpd

# Rails, taps and n-well
rect m1 0 -0.24 $cell_width 0.24
rect m1 0 [expr {$vdd_y - 0.24}] $cell_width [expr {$vdd_y + 0.24}]
rect nwell 0 [expr {$pfet_bottom - 0.64}] $cell_width $top_edge
rect nsd 0.2 [expr {$vdd_y - 0.205}] [expr {$cell_width - 0.2}] [expr {$vdd_y + 0.205}]
rect li  0.2 [expr {$vdd_y - 0.17}] [expr {$cell_width - 0.2}] [expr {$vdd_y + 0.17}]
rect nsc 0.3 [expr {$vdd_y - 0.085}] [expr {$cell_width - 0.3}] [expr {$vdd_y + 0.085}]
rect mcon 0.3 [expr {$vdd_y - 0.085}] [expr {$cell_width - 0.3}] [expr {$vdd_y + 0.085}]

# The p-tap stops short of the kit cells, which bring tap cells of their own.
foreach {x1 x2} [list 0 $rx_width $bbpd_left $bbpd_right [expr {$cell_width - $rx_width}] $cell_width] {
    rect psd [expr {$x1 + 0.2}] -0.205 [expr {$x2 - 0.2}] 0.205
    rect li  [expr {$x1 + 0.2}] -0.17 [expr {$x2 - 0.2}] 0.17
    rect psc [expr {$x1 + 0.3}] -0.085 [expr {$x2 - 0.3}] 0.085
    rect mcon [expr {$x1 + 0.3}] -0.085 [expr {$x2 - 0.3}] 0.085
}

# Kit cells
proc kit {name cell x flip} {
    box values 0 0 0 0
    if {$flip} {
        getcell sky130_fd_sc_hd__$cell h child 0 0 parent [fmt $x]um 0um
    } else {
        getcell sky130_fd_sc_hd__$cell child 0 0 parent [fmt $x]um 0um
    }
    identify $name
}
set xa [expr {$rx_width + 0.5}]
set xb [expr {$cell_width - $rx_width - 0.5}]
kit clkbuf_a clkbuf_2 $xa 0
kit tap_a tapvpwrvgnd_1 [expr {$xa + 1.84}] 0
kit clkbuf_b clkbuf_2 $xb 1
kit tap_b tapvpwrvgnd_1 [expr {$xb - 1.84}] 1

# load match on ret_rx, where rx A's side has a gap of the same width
kit load_match inv_2 [expr {$bbpd_right + 0.5}] 0

# VPWR of the tap cells up to the VDD rail
foreach x [list [expr {$xa + 2.07}] [expr {$xb - 2.07}]] {
    rect m1 [expr {$x - 0.15}] 2.5 [expr {$x + 0.15}] $vdd_y
}

# ref_rx and ret_rx, mirror images on track 0
rect m2 [expr {$rx_width - 0.2}] [expr {$y0 - 0.085}] [expr {$bbpd_left + 0.2}] [expr {$y0 + 0.085}]
rect m2 [expr {$bbpd_right - 0.2}] [expr {$y0 - 0.085}] [expr {$cell_width - $rx_width + 0.2}] [expr {$y0 + 0.085}]
foreach x [list [expr {$xa + 0.605}] [expr {$xb - 0.605}] [expr {$bbpd_right + 0.5 + 0.27}]] \
        y {1.035 1.035 1.2} {
    pin_via $x $y
    rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $y0
}

# div_clk down to the bottom edge
set xd [expr {$xa + 1.555}]
pin_via $xd 1.2
rect m2 [expr {$xd - 0.07}] $bottom_edge [expr {$xd + 0.07}] 1.2

# up from track 7 to the top edge
set xu [expr {$bbpd_left + [column_x 77]}]
rect m2 [expr {$xu - 0.07}] [track_y 7] [expr {$xu + 0.07}] $top_edge

# ------------------------------------------------------------------
# Ports, in the order ref ret up div_clk VDD VSS
# ------------------------------------------------------------------

set yin [track_y 2]
foreach {name layer x1 y1 x2 y2} [list \
    ref     m2 0 [expr {$yin - 0.085}] 0.3 [expr {$yin + 0.085}] \
    ret     m2 [expr {$cell_width - 0.3}] [expr {$yin - 0.085}] $cell_width [expr {$yin + 0.085}] \
    up      m2 [expr {$xu - 0.07}] [expr {$top_edge - 0.3}] [expr {$xu + 0.07}] $top_edge \
    div_clk m2 [expr {$xd - 0.07}] $bottom_edge [expr {$xd + 0.07}] [expr {$bottom_edge + 0.3}] \
    VDD     m1 0 [expr {$vdd_y - 0.24}] 0.5 [expr {$vdd_y + 0.24}] \
    VSS     m1 0 -0.24 0.5 0.24] {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_count]
}

# ------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------

puts "detector: [fmt $cell_width] x [fmt [expr {$top_edge - $bottom_edge}]] um"
select top cell
drc check
drc catchup
puts "detector: Magic DRC [drc listall count total]"
gds write detector.gds
quit -noprompt
