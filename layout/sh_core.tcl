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

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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
# Matched array: two rows of 19 fingers (3 um, L = 0.75), a dummy at each end
# and one in the middle, and eight units of two fingers on a shared drain.
# The diode units fill one half of a row and the memory units the other, the
# halves swapped between rows, so every device's centroid is the array's
# centre and each device has one unit beside an end dummy, one beside the
# middle dummy and two inside. No memory finger sits next to a diode finger.
set unit_pitch    1.04
set fingers       19
set middle_finger 9
set row_width     [expr {$fingers * $unit_pitch + 0.29}]
set centre        [expr {$row_width / 2.0}]

array set gate_net  {Dp inp Dn inn Mp gp Mn gn}
array set drain_net {Dp xp Dn xn Mp dp Mn dn}
array set twin      {inp inn inn inp gp gn gn gp}
set row_units(1) {Dn Dp Dp Dn Mn Mp Mp Mn}
set row_units(2) {Mp Mn Mn Mp Dp Dn Dn Dp}

proc unit_drain {unit} { return [expr {$unit < 4 ? 2 * $unit + 2 : 2 * $unit + 3}] }

# Track offsets (um) from the diffusion top (gate side) and bottom (drain
# side). The memory gates run on metal3 over a vss plane on metal2, between
# two metal3 vss shields, and the diode gates on metal2 beyond the plane. A
# diode gate stub passes under the plane, so it never crosses or faces a
# memory gate track. A p net and its n twin share each band.
set row_y(1) 23.7
set row_y(2) 11.0
array set gate_offset  {shield_low 1.0 gp 1.7 gn 2.4 shield_high 3.1 inp 4.1 inn 4.7 shield_top 5.3}
array set drain_offset {vss -0.8 xp -1.4 xn -2.0 shield -2.6 dp -3.2 dn -3.8 shield_bottom -4.4}
set plane_low   0.6
set plane_high  3.5

set shield_tracks {}
foreach row {1 2} {
    set top [expr {$row_y($row) + 3.0}]
    foreach net {inp inn gp gn shield_low shield_high} {
        set gate_track($row,$net) [expr {$top + $gate_offset($net)}]
    }
    foreach net {vss xp xn dp dn} {
        set drain_track($row,$net) [expr {$row_y($row) + $drain_offset($net)}]
    }
    set plane($row) [list [expr {$top + $plane_low}] [expr {$top + $plane_high}]]
    lappend shield_tracks [expr {$top + $gate_offset(shield_top)}]
    foreach key {vss shield shield_bottom} {
        lappend shield_tracks [expr {$row_y($row) + $drain_offset($key)}]
    }
}
set shield_tracks [lsort -real -unique [lmap y $shield_tracks {format %.2f $y}]]

set cascode_y     2.4
set source_track  1.0
set drain_track_c 1.6

# switch band above row 1, phases at the top
set switch_y   33.6
set inp_jog    [expr {$switch_y - 0.2}]
set gp_jog     [expr {$switch_y - 0.75}]
set phi_track  35.6
set phib_track 36.2

# Straps: p side left of the array, n side mirrored right. The memory gate
# strap is on metal4 over a metal3 vss strap, so the diode gate and drain
# tracks that pass under it on their way out are screened from it.
array set column_x {gp -0.9 dp -1.9 xp -2.7 inp -3.5}
foreach {p n} {dp dn xp xn gp gn inp inn} {
    set column_x($n) [expr {$row_width - $column_x($p)}]
}

set ring_x0 -4.7
set ring_y0 -0.6
set ring_x1 [expr {$row_width + 4.7}]
set ring_y1 37.0

# horizontal track from the column of its net to the farthest point it feeds
proc track {layer net y half xs} {
    global column_x
    set xs [concat $xs $column_x($net)]
    rect $layer [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
}

# ---------------------------------------------------------------- matched rows
foreach row {1 2} {
    set name row$row
    device $name 0 [expr {$row_y($row) - 0.13}] 0.75 3 $fingers
    set top [diff_top $name]

    # end dummies: gate, source and drain on vss
    foreach {finger strip} [list 0 0 [expr {$fingers - 1}] $fingers] {
        set x [strip_x $name $strip]
        set bar_top [expr {$top + 0.39}]
        rect metal1 [expr {$x - 0.115}] [expr {$top - 0.2}] [expr {$x + 0.115}] $bar_top
        set gx [gate_x $name $finger]
        set half [pad_half $name]
        rect metal1 [expr {min($x - 0.115, $gx - $half)}] [expr {$bar_top - 0.23}] \
                    [expr {max($x + 0.115, $gx + $half)}] $bar_top
    }

    # vss plane under the memory gate tracks, open where a memory gate climbs to metal3
    lassign $plane($row) low high
    rect metal2 [expr {$ring_x0 + 0.04}] $low [expr {$ring_x1 - 0.04}] $high
    via1 [expr {$ring_x0 + 0.205}] [expr {($low + $high) / 2.0}]
    via1 [expr {$ring_x1 - 0.205}] [expr {($low + $high) / 2.0}]
    set unit 0
    foreach part $row_units($row) {
        if {$gate_net($part) in {gp gn}} {
            set x [strip_x $name [unit_drain $unit]]
            set y $gate_track($row,$gate_net($part))
            box [grid [expr {$x - 0.35}]] [grid [expr {$y - 0.35}]] [grid [expr {$x + 0.35}]] [grid [expr {$y + 0.35}]]
            erase metal2
        }
        incr unit
    }

    # middle dummy: gate into the plane
    gate_up $name $middle_finger $middle_finger [gate_x $name $middle_finger] \
        [expr {($gate_track($row,gp) + $gate_track($row,gn)) / 2.0}]

    # sources on vss
    set drains {}
    foreach unit {0 1 2 3 4 5 6 7} { lappend drains [unit_drain $unit] }
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        if {$strip ni $drains} { strip_down $name $strip $drain_track($row,vss) }
    }

    # Units: shared drain down, both gates up. The stubs of a p gate and its n
    # twin end level, so both see the same length of plane and track.
    set unit 0
    foreach part $row_units($row) {
        set drain [unit_drain $unit]
        set x [strip_x $name $drain]
        set gate $gate_net($part)
        strip_down $name $drain $drain_track($row,$drain_net($part))
        gate_up $name [expr {$drain - 1}] $drain $x $gate_track($row,$gate)
        if {$gate in {gp gn}} { via2 $x $gate_track($row,$gate) }
        set level [expr {max($gate_track($row,$gate), $gate_track($row,$twin($gate)))}]
        rect metal1 [expr {$x - 0.16}] $gate_track($row,$gate) [expr {$x + 0.16}] [expr {$level + 0.16}]
        lappend reach($row,$gate) $x
        lappend reach($row,$drain_net($part)) $x
        incr unit
    }

    # memory gate tracks and their shields on metal3
    foreach net {gp gn} {
        set y $gate_track($row,$net)
        track metal3 $net $y 0.2 $reach($row,$net)
        via3 $column_x($net) $y
    }
    foreach key {shield_low shield_high} {
        set y $gate_track($row,$key)
        rect metal3 [expr {$column_x(gp) - 0.4}] [expr {$y - 0.2}] [expr {$column_x(gn) + 0.4}] [expr {$y + 0.2}]
        via2 $column_x(gp) $y
        via2 $column_x(gn) $y
    }

    # diode gate and drain tracks on metal2
    foreach net {inp inn} {
        track metal2 $net $gate_track($row,$net) 0.16 $reach($row,$net)
        via2 $column_x($net) $gate_track($row,$net)
    }
    foreach net {xp xn dp dn} {
        track metal2 $net $drain_track($row,$net) 0.16 $reach($row,$net)
        via2 $column_x($net) $drain_track($row,$net)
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
# Beside the array, between the memory gate strap and the diode gate strap of
# their side, mirrored about the centre. Each switch meets the diode gate only
# at its own terminal.
proc place_switch {name xc l w} {
    global switch_y
    device $name [expr {$xc - 0.365}] [expr {$switch_y - 0.13}] $l $w 1
}
set switch_x -2.885
set dummy_x  -1.685
place_switch swp  $switch_x 0.15 1
place_switch dump $dummy_x  0.15 0.52
place_switch swn  [expr {$row_width - $switch_x}] 0.15 1
place_switch dumn [expr {$row_width - $dummy_x}]  0.15 0.52

foreach {name left_net right_net phase} [list \
        swp  inp gp  $phi_track  \
        dump gp  gp  $phib_track \
        swn  gn  inn $phi_track  \
        dumn gn  gn  $phib_track] {
    foreach {strip net} [list 0 $left_net 1 $right_net] {
        strip_down $name $strip [expr {$net in {inp inn} ? $inp_jog : $gp_jog}]
    }
    if {$left_net eq $right_net} {
        rect metal1 [strip_x $name 0] [expr {$gp_jog - 0.16}] [strip_x $name 1] [expr {$gp_jog + 0.16}]
    }
    gate_up $name 0 0 [gate_x $name 0] $phase
}

# jogs to the straps
rect metal2 [expr {$column_x(inp) - 0.19}] [expr {$inp_jog - 0.16}] [expr {[strip_x swp 0] + 0.16}] [expr {$inp_jog + 0.16}]
rect metal2 [expr {[strip_x swn 1] - 0.16}] [expr {$inp_jog - 0.16}] [expr {$column_x(inn) + 0.19}] [expr {$inp_jog + 0.16}]
rect metal2 [expr {[strip_x swp 1] - 0.16}] [expr {$gp_jog - 0.16}] [expr {$column_x(gp) + 0.19}] [expr {$gp_jog + 0.16}]
rect metal2 [expr {$column_x(gn) - 0.19}] [expr {$gp_jog - 0.16}] [expr {[strip_x swn 0] + 0.16}] [expr {$gp_jog + 0.16}]
foreach net {inp inn} { via2 $column_x($net) $inp_jog }
foreach net {gp gn} {
    set x $column_x($net)
    via2 $x $gp_jog
    via3 $x $gp_jog
    rect metal3 [expr {$x - 0.2}] [expr {$gp_jog - 0.2}] [expr {$x + 0.2}] [expr {$gp_jog + 0.45}]
}

foreach {net y} [list phi $phi_track phib $phib_track] {
    rect metal2 [expr {$column_x(inp) - 0.1}] [expr {$y - 0.16}] [expr {$column_x(inn) + 0.1}] [expr {$y + 0.16}]
}

# ---------------------------------------------------------------- straps
foreach net {inp inn xp xn dp dn} {
    set ys {}
    foreach row {1 2} {
        if {[info exists gate_track($row,$net)]}  { lappend ys $gate_track($row,$net) }
        if {[info exists drain_track($row,$net)]} { lappend ys $drain_track($row,$net) }
    }
    if {$net in {xp xn}}   { lappend ys $source_track }
    if {$net in {inp inn}} { lappend ys $drain_track_c $inp_jog }
    set x $column_x($net)
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
                [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# memory gate straps on metal4, each over a metal3 vss strap broken where its own gate tracks arrive
set strap_low  [expr {[lindex $plane(2) 0]}]
set strap_high [expr {$gp_jog - 0.65}]
foreach net {gp gn} {
    set x $column_x($net)
    rect metal4 [expr {$x - 0.2}] [expr {$gate_track(2,gp) - 0.2}] [expr {$x + 0.2}] [expr {$gp_jog + 0.2}]
    set y $strap_low
    foreach arrival [lsort -real [list $gate_track(2,$net) $gate_track(1,$net)]] {
        rect metal3 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [expr {$arrival - 0.5}]
        set y [expr {$arrival + 0.5}]
    }
    rect metal3 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $strap_high
    foreach shield $shield_tracks {
        if {$shield > $strap_low && $shield < $strap_high} { via2 $x $shield }
    }
}

# ---------------------------------------------------------------- substrate guard ring
# p tap ring on vss around the whole core, joined to every shield track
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
set phase_left [expr {$column_x(inp) - 0.1}]
pin phi  metal2 $phase_left [expr {$phi_track - 0.16}]  [expr {$phase_left + 0.6}] [expr {$phi_track + 0.16}]
pin phib metal2 $phase_left [expr {$phib_track - 0.16}] [expr {$phase_left + 0.6}] [expr {$phib_track + 0.16}]
pin vcn  metal1 [expr {$centre - 0.3}] $bar_bottom [expr {$centre + 0.3}] [expr {$bar_bottom + 0.34}]
pin vss  metal1 $ring_x0 10.0 [expr {$ring_x0 + $w}] 11.0

# ---------------------------------------------------------------- output
cellname rename (UNNAMED) sh_core
select top cell
writeall force
gds write sh_core.gds
quit -noprompt
