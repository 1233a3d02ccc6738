# ==============================================================================
# sh_core.tcl: stage-1 sample-and-hold core, drawn in Magic
# ==============================================================================

units internal
snap internal
set nfet sky130::sky130_fd_pr__nfet_01v8_lvt

# ---------------------------------------------------------------- drawing helpers
# Coordinates are in um, on the 5 nm grid (200 internal units to the um).
proc grid {value} { return [expr {round($value * 200)}] }

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer x0 y0 x1 y1} {
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- generated devices
# One generator call a row of fingers, gate contacts on top only, so every
# source and drain strip can run down to the tracks under its row. The
# generator leaves the fingers apart, and the script wires them.

proc device {name x0 y0 l w nf} {
    global nfet device
    box [grid $x0] [grid $y0] [grid $x0] [grid $y0]
    magic::gencell $nfet $name w $w l $l nf $nf m 1 guard 0 full_metal 1 topc 1 botc 0
    set device($name) [list $x0 $y0 $l $w]
}

# x of source/drain strip j, x of gate i, bottom and top of the diffusion
proc strip_x {name j} {
    global device
    lassign $device($name) x0 y0 l w
    return [expr {$x0 + 0.145 + $j * ($l + 0.29)}]
}
proc gate_x {name i} {
    global device
    lassign $device($name) x0 y0 l w
    return [expr {$x0 + 0.29 + $l / 2.0 + $i * ($l + 0.29)}]
}
proc diff_bottom {name} {
    global device
    lassign $device($name) x0 y0 l w
    return [expr {$y0 + 0.13}]
}
proc diff_top {name} {
    global device
    lassign $device($name) x0 y0 l w
    return [expr {$y0 + 0.13 + $w}]
}
proc pad_half {name} {
    global device
    lassign $device($name) x0 y0 l w
    return [expr {(($l > 0.33) ? $l : 0.33) / 2.0 - 0.02}]
}

# strip j down to the track at y, with a via onto it
proc strip_down {name j y} {
    set x [strip_x $name $j]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {[diff_bottom $name] + 0.1}]
    via1 $x $y
}

# gate contacts from gate i to gate k joined, and a stub up to the track at y at x
proc gate_up {name i k x y} {
    set half [pad_half $name]
    set bottom [expr {[diff_top $name] + 0.16}]
    rect metal1 [expr {[gate_x $name $i] - $half}] $bottom [expr {[gate_x $name $k] + $half}] [expr {$bottom + 0.23}]
    rect metal1 [expr {$x - 0.16}] $bottom [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
}

# ---------------------------------------------------------------- floorplan
# Matched array: two rows of 18 fingers (3 um, L = 0.75), a dummy at each end
# and eight units of two fingers on a shared drain between them. Each unit
# belongs to one of the four matched devices, placed so that every device's
# centroid is the array's centre.
set unit_pitch 1.04
set row_width  [expr {18 * $unit_pitch + 0.29}]
set centre     [expr {$row_width / 2.0}]

array set gate_net  {Dp inp Dn inn Mp gp Mn gn}
array set drain_net {Dp xp Dn xn Mp dp Mn dn}
set row_units(1) {Dp Mp Mn Dn Dn Mn Mp Dp}
set row_units(2) {Dn Mn Mp Dp Dp Mp Mn Dn}

# Track heights (um): gate tracks above each row, drain tracks under it. A p
# net and its n twin share a pair of tracks between two vss shields, so both
# sides of the memory see the same neighbours. A gate track that faces phi
# alone takes its charge at every switch opening.
set row_y(1) 23.0
set row_y(2) 11.0
array set gate_track {
    1,inp 27.6  1,inn 28.2  1,gp 29.4  1,gn 30.0
    2,inp 15.6  2,inn 16.2  2,gp 17.4  2,gn 18.0
}
array set drain_track {
    1,vss 22.2  1,xp 21.6  1,xn 21.0  1,dp 19.8  1,dn 19.2
    2,vss 10.2  2,xp 9.6   2,xn 9.0   2,dp 7.8   2,dn 7.2
}
set shield_tracks {6.6 8.4 10.2 15.0 16.8 18.6 20.4 22.2 27.0 28.8 30.6}
set cascode_y     2.4
set source_track  1.0
set drain_track_c 1.6
set switch_y      31.4
set phi_track     33.4
set phib_track    34.0

# vertical straps on metal3: p side left of the array, n side mirrored right
array set column_x {dp -0.9 xp -1.7 gp -2.5 inp -3.3}
foreach {p n} {dp dn xp xn gp gn inp inn} {
    set column_x($n) [expr {$row_width - $column_x($p)}]
}

proc net_side {net} { return [expr {[string index $net end] eq "p" ? "left" : "right"}] }

# ---------------------------------------------------------------- matched rows
foreach row {1 2} {
    set name row$row
    device $name 0 [expr {$row_y($row) - 0.13}] 0.75 3 18
    set left  -0.3
    set right [expr {$row_width + 0.3}]

    # dummies: gate, source and drain on vss
    foreach {finger strip} {0 0 17 18} {
        set x [strip_x $name $strip]
        set top [expr {[diff_top $name] + 0.39}]
        rect metal1 [expr {$x - 0.115}] [expr {[diff_top $name] - 0.2}] [expr {$x + 0.115}] $top
        set gx [gate_x $name $finger]
        set half [pad_half $name]
        rect metal1 [expr {min($x - 0.115, $gx - $half)}] [expr {$top - 0.23}] [expr {max($x + 0.115, $gx + $half)}] $top
    }

    # shared sources on vss
    foreach strip {0 1 3 5 7 9 11 13 15 17 18} {
        strip_down $name $strip $drain_track($row,vss)
    }

    # units: shared drain down, both gates up
    set unit 0
    foreach part $row_units($row) {
        set drain [expr {2 * $unit + 2}]
        strip_down $name $drain $drain_track($row,$drain_net($part))
        gate_up $name [expr {$drain - 1}] $drain [strip_x $name $drain] $gate_track($row,$gate_net($part))
        incr unit
    }

    # tracks: p nets run to the left straps, n nets to the right ones
    foreach net {inp inn gp gn} {
        set y $gate_track($row,$net)
        if {[net_side $net] eq "left"} {
            rect metal2 [expr {$column_x($net) - 0.3}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]
        } else {
            rect metal2 $left [expr {$y - 0.16}] [expr {$column_x($net) + 0.3}] [expr {$y + 0.16}]
        }
        via2 $column_x($net) $y
    }
    foreach net {xp xn dp dn} {
        set y $drain_track($row,$net)
        if {[net_side $net] eq "left"} {
            rect metal2 [expr {$column_x($net) - 0.3}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]
        } else {
            rect metal2 $left [expr {$y - 0.16}] [expr {$column_x($net) + 0.3}] [expr {$y + 0.16}]
        }
        via2 $column_x($net) $y
    }
}

# ---------------------------------------------------------------- cascodes
# under the array, mirrored about its centre, gates joined on one bar (vcn)
set cascode_width [expr {8 * 0.79 + 0.29}]
device cascp [expr {$centre - 1.0 - $cascode_width}] [expr {$cascode_y - 0.13}] 0.5 3 8
device cascn [expr {$centre + 1.0}] [expr {$cascode_y - 0.13}] 0.5 3 8
foreach name {cascp cascn} {
    foreach strip {0 2 4 6 8} { strip_down $name $strip $source_track }
    foreach strip {1 3 5 7}   { strip_down $name $strip $drain_track_c }
}
set bar_bottom [expr {[diff_top cascp] + 0.16}]
rect metal1 [expr {[gate_x cascp 0] - [pad_half cascp]}] $bar_bottom \
            [expr {[gate_x cascn 7] + [pad_half cascn]}] [expr {$bar_bottom + 0.34}]
foreach {net y} [list xp $source_track inp $drain_track_c] {
    rect metal2 [expr {$column_x($net) - 0.3}] [expr {$y - 0.16}] [expr {$centre - 0.3}] [expr {$y + 0.16}]
    via2 $column_x($net) $y
}
foreach {net y} [list xn $source_track inn $drain_track_c] {
    rect metal2 [expr {$centre + 0.3}] [expr {$y - 0.16}] [expr {$column_x($net) + 0.3}] [expr {$y + 0.16}]
    via2 $column_x($net) $y
}

# ---------------------------------------------------------------- switches and half-size dummies
# Over the memory gate tracks, in the gaps between the row-1 gate stubs, and
# mirrored about the centre, so both memory gates see the same switch wiring.
proc place_switch {name xc l w} {
    global switch_y
    device $name [expr {$xc - 0.365}] [expr {$switch_y - 0.13}] $l $w 1
}
set gap [expr {2 * $unit_pitch}]
place_switch swp  [expr {$centre - $gap}]     0.15 1
place_switch dump [expr {$centre - 2 * $gap}] 0.15 0.52
place_switch swn  [expr {$centre + $gap}]     0.15 1
place_switch dumn [expr {$centre + 2 * $gap}] 0.15 0.52

foreach {name left_net right_net gate_track_y} [list \
        swp  gp  inp $phi_track  \
        dump gp  gp  $phib_track \
        swn  inn gn  $phi_track  \
        dumn gn  gn  $phib_track] {
    foreach {strip net} [list 0 $left_net 1 $right_net] {
        set x [strip_x $name $strip]
        rect metal1 [expr {$x - 0.115}] [expr {$gate_track(1,$net) - 0.16}] [expr {$x + 0.115}] [expr {[diff_bottom $name] + 0.1}]
        via1 $x $gate_track(1,$net)
    }
    if {$left_net eq $right_net} {
        set y $gate_track(1,$left_net)
        rect metal1 [strip_x $name 0] [expr {$y - 0.16}] [strip_x $name 1] [expr {$y + 0.16}]
    }
    gate_up $name 0 0 [gate_x $name 0] $gate_track_y
}
foreach {net y} [list phi $phi_track phib $phib_track] {
    rect metal2 -0.3 [expr {$y - 0.16}] [expr {$row_width + 0.3}] [expr {$y + 0.16}]
}

# ---------------------------------------------------------------- metal3 straps
foreach net {inp inn gp gn xp xn dp dn} {
    set ys {}
    foreach row {1 2} {
        if {[info exists gate_track($row,$net)]}  { lappend ys $gate_track($row,$net) }
        if {[info exists drain_track($row,$net)]} { lappend ys $drain_track($row,$net) }
    }
    if {$net in {xp xn}}   { lappend ys $source_track }
    if {$net in {inp inn}} { lappend ys $drain_track_c }
    set x $column_x($net)
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
                [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# ---------------------------------------------------------------- substrate guard ring
# p tap ring on vss around the whole core, joined to every shield track
set ring_x0 -4.5
set ring_y0 -0.6
set ring_x1 [expr {$row_width + 4.5}]
set ring_y1 34.8
proc ring_side {x0 y0 x1 y1} {
    rect psd    $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
}
proc ring_contact {x0 y0 x1 y1} {
    rect psc  $x0 $y0 $x1 $y1
    rect mcon $x0 $y0 $x1 $y1
}
set w 0.41
ring_side $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $w}]
ring_side $ring_x0 [expr {$ring_y1 - $w}] $ring_x1 $ring_y1
ring_side $ring_x0 $ring_y0 [expr {$ring_x0 + $w}] $ring_y1
ring_side [expr {$ring_x1 - $w}] $ring_y0 $ring_x1 $ring_y1
set c0 0.12
set c1 0.29
ring_contact [expr {$ring_x0 + $c0}] [expr {$ring_y0 + $c0}] [expr {$ring_x1 - $c0}] [expr {$ring_y0 + $c1}]
ring_contact [expr {$ring_x0 + $c0}] [expr {$ring_y1 - $c1}] [expr {$ring_x1 - $c0}] [expr {$ring_y1 - $c0}]
ring_contact [expr {$ring_x0 + $c0}] [expr {$ring_y0 + $c0}] [expr {$ring_x0 + $c1}] [expr {$ring_y1 - $c0}]
ring_contact [expr {$ring_x1 - $c1}] [expr {$ring_y0 + $c0}] [expr {$ring_x1 - $c0}] [expr {$ring_y1 - $c0}]

foreach y $shield_tracks {
    rect metal2 [expr {$ring_x0 + 0.04}] [expr {$y - 0.16}] [expr {$ring_x1 - 0.04}] [expr {$y + 0.16}]
    via1 [expr {$ring_x0 + 0.205}] $y
    via1 [expr {$ring_x1 - 0.205}] $y
}

# ---------------------------------------------------------------- ports
foreach net {inp inn gp gn dp dn} {
    set x $column_x($net)
    set y [expr {[info exists gate_track(1,$net)] ? $gate_track(1,$net) : $drain_track(1,$net)}]
    pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
pin phi  metal2 -0.3 [expr {$phi_track - 0.16}]  0.3 [expr {$phi_track + 0.16}]
pin phib metal2 -0.3 [expr {$phib_track - 0.16}] 0.3 [expr {$phib_track + 0.16}]
pin vcn  metal1 [expr {$centre - 0.3}] $bar_bottom [expr {$centre + 0.3}] [expr {$bar_bottom + 0.34}]
pin vss  metal1 $ring_x0 10.0 [expr {$ring_x0 + $w}] 11.0

# ---------------------------------------------------------------- output
cellname rename (UNNAMED) sh_core
select top cell
writeall force
gds write sh_core.gds
quit -noprompt
