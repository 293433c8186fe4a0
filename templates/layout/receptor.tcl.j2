# ------------------------------------------------------------------
# receptor.tcl    Magic layout of the log receptor
# ------------------------------------------------------------------
# Rendered by rungm layout from templates/layout/receptor.tcl.j2
# and sizing/receptor.toml.  Lengths in um, origin at lower left.

# ------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------
{%- for name, dev in fet_sizes.items() %}
{{ "%-15s"|format("set size(" ~ name ~ ")") }} [list {{ dev.type }} {{ dev.w }} {{ dev.l }}]
{%- endfor %}
set pnp_device {{ pnp.Q1 }}
{%- for name, cap in (caps | default({})).items() %}
{{ "%-19s"|format("set capacitor(" ~ name ~ ")") }} [list {{ cap.type }} {{ cap.w }} {{ cap.l }} {{ cap.count }}]
{%- endfor %}

# ------------------------------------------------------------------
# Rules of the layout
# ------------------------------------------------------------------
# Gate contact centre beyond the channel edge, as the kit's
# generator draws it
set gate_contact(nfet) 0.275
set gate_contact(pfet) 0.32

# Margin from a generated cell's bounding box to its guard ring
# centre line (well or pwell surround plus half the ring)
set ring_margin 0.265

set track_pitch  0.55
set track_clear  0.45
set stub_width   0.26
set stub_pitch   0.42
set rail_width   0.40

# MIM units: bottom plate beyond the top plate, gap between bottom
# plates in a column (capm.2a), space between columns (capm.2b), and
# clearance from a via tap's centre to a top plate (capm.11)
set mim_margin   0.20
set mim_gap      0.50
set column_space 1.20
set mim_clear    1.70
set spine_width  1.00

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.25
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

proc mcon {x y} {
    square locali $x $y 0.145
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    square mcon $x $y 0.085
}

proc bbox_of {name} {
    select cell $name
    return [select bbox]
}

proc move_by {name dx dy} {
    select cell $name
    set dx [grid $dx]
    set dy [grid $dy]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
}

# Places a cell with the lower left of its bounding box at x, y.
proc place {name x y} {
    lassign [bbox_of $name] left bottom
    move_by $name [expr {$x - $left}] [expr {$y - $bottom}]
}

proc width_of {name} {
    lassign [bbox_of $name] left bottom right top
    return [expr {$right - $left}]
}

proc height_of {name} {
    lassign [bbox_of $name] left bottom right top
    return [expr {$top - $bottom}]
}

# ------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------
# Every fet has its own guard ring.  nfets have the gate contact on
# top and the ring tied to metal 1 below, pfets the reverse, so the
# gates face the routing channel and the rings meet the rails.
# Each fet is made on a spot of its own: gencell renames the use it
# finds under the box, which may be an earlier fet of the same size.
proc fet {name x y} {
    global size
    lassign $size($name) kind width length
    box values ${x}um ${y}um ${x}um ${y}um
    if {$kind eq "nfet"} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 X$name w $width l $length nf 1 \
            guard 1 topc 1 botc 0 viagb 100 full_metal 1
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 X$name w $width l $length nf 1 \
            guard 1 topc 0 botc 1 viagt 100 full_metal 1
    }
}

proc mirror {name} {
    select cell X$name
    sideways
}

# Terminal geometry of a placed fet; mirrored fets have the drain on
# the right.
proc terminals {name {mirrored 0}} {
    global size gate_contact ring_margin geometry
    lassign $size($name) kind width length
    lassign [bbox_of X$name] left bottom right top
    set centre_x [expr {($left + $right) / 2.0}]
    set centre_y [expr {($bottom + $top) / 2.0}]
    set contact $gate_contact($kind)
    set side [expr {$mirrored ? -1 : 1}]

    # The single gate contact shifts the channel off the ring centre.
    if {$kind eq "nfet"} {
        set toward 1
        set channel_y [expr {$centre_y - ($contact + 0.035) / 2.0}]
    } else {
        set toward -1
        set channel_y [expr {$centre_y + ($contact + 0.035) / 2.0}]
    }
    set reach [expr {$length / 2.0 + 0.145}]

    dict set geometry $name toward    $toward
    dict set geometry $name side      $side
    dict set geometry $name length    $length
    dict set geometry $name x         $centre_x
    dict set geometry $name y         $channel_y
    dict set geometry $name drain     [expr {$centre_x - $side * $reach}]
    dict set geometry $name source    [expr {$centre_x + $side * $reach}]
    dict set geometry $name gate_y    [expr {$channel_y + $toward * ($width / 2.0 + $contact)}]
    dict set geometry $name edge_y    [expr {$channel_y + $toward * $width / 2.0}]
    dict set geometry $name ring_left  [expr {$left + $ring_margin}]
    dict set geometry $name ring_right [expr {$right - $ring_margin}]
}

proc geo {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

# Source to the adjacent side of its own guard ring, on li.
proc source_to_ring {name} {
    set source [geo $name source]
    if {[geo $name side] > 0} { set ring [geo $name ring_right] } else { set ring [geo $name ring_left] }
    set y [geo $name y]
    rect locali $source [expr {$y - 0.17}] $ring [expr {$y + 0.17}]
}

# Drain likewise, on an nfet used as a capacitor
proc drain_to_ring {name} {
    set drain [geo $name drain]
    if {[geo $name side] > 0} { set ring [geo $name ring_left] } else { set ring [geo $name ring_right] }
    set y [geo $name y]
    rect locali $drain [expr {$y - 0.17}] $ring [expr {$y + 0.17}]
}

# Gate tied to drain in metal 1, beside the gate contact.  Metal on a
# drain or source starts on the channel centre line, where the straps
# between fets run: started 0.3 inside the diffusion edge it leaves a
# notch under 0.14 against a strap on any fet narrower than 1.2.
proc diode {name} {
    set outward [expr {-[geo $name side]}]
    set half    [expr {[geo $name length] / 2.0}]
    set outer   [expr {[geo $name drain] + $outward * 0.115}]
    set inner   [expr {[geo $name x] + $outward * ($half - 0.28)}]
    set toward  [geo $name toward]
    rect metal1 $outer [geo $name y] $inner [expr {[geo $name gate_y] + $toward * 0.115}]
}

# ------------------------------------------------------------------
# Channel routing
# ------------------------------------------------------------------
# Stubs leave each fet on metal 1 toward the channel; tracks run
# along it on metal 2.  Drain and source stubs step out from the
# contact strip to clear the gate contact, and start on the channel
# centre line like the diode strap.
proc stub_x {name terminal} {
    if {$terminal eq "g"} {
        return [geo $name x]
    }
    set strip   [geo $name [expr {$terminal eq "d" ? "drain" : "source"}]]
    set outward [expr {$strip > [geo $name x] ? 1 : -1}]
    return [expr {[geo $name x] + $outward * ([geo $name length] / 2.0 + 0.27)}]
}

proc stub {name terminal net} {
    global track_y stub_width tracks
    set y      $track_y($net)
    set toward [geo $name toward]
    set end    [expr {$y + $toward * 0.18}]
    set x      [stub_x $name $terminal]
    if {$terminal eq "g"} {
        set half  [expr {$stub_width / 2.0}]
        set start [geo $name gate_y]
    } else {
        set half  0.14
        set start [geo $name y]
    }
    rect metal1 [expr {$x - $half}] $start [expr {$x + $half}] $end
    via1 $x $y
    lappend tracks($net) $x
}

# An nfet stub rises past the tracks below its own and a pfet stub
# drops past those above, so the two meet unless the nfet stub's
# track is the lower.  Returns how far east a group of pfets must
# move to keep such stubs a stub pitch apart.
proc clash {group} {
    global channel track_y stub_pitch size
    set shift 0
    foreach {name terminal net} $channel {
        if {![dict exists $group $name]} {
            continue
        }
        set x [stub_x $name $terminal]
        foreach {other other_terminal other_net} $channel {
            if {[lindex $size($other) 0] ne "nfet" || $track_y($other_net) < $track_y($net)} {
                continue
            }
            set other_x [stub_x $other $other_terminal]
            if {abs($x - $other_x) < $stub_pitch} {
                set shift [expr {max($shift, $other_x + $stub_pitch - $x)}]
            }
        }
    }
    return [expr {ceil($shift / 0.005 - 1e-6) * 0.005}]
}

proc track {net {extra {}}} {
    global track_y tracks
    set xs [concat $tracks($net) $extra]
    set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    set y $track_y($net)
    rect metal2 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
    return [list $left $right]
}

# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------
units microns
snap internal
drc off
cellname create receptor
load receptor
select top cell

set spot 0
foreach name {MPE MPA ML1 ML2 MPR MD1 MD2 MT MNR MBD MN2 MN1} {
    fet $name [expr {[incr spot] * 20}] -100
}
box values 0um -100um 0um -100um
magic::gencell sky130::$pnp_device XQ1

# Capacitor units, one row of spots for each entry
foreach {name row} {CB -200 CG -300} {
    if {![info exists capacitor($name)]} {
        continue
    }
    lassign $capacitor($name) kind width length count
    set pitch [expr {max($width, $length) + 10}]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$index * $pitch}]
        if {$kind eq "mim"} {
            box values ${x}um ${row}um ${x}um ${row}um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 X$name$index w $width l $length
        } else {
            set size($name$index) [list nfet $width $length]
            fet $name$index $x $row
        }
    }
}

# ------------------------------------------------------------------
# Photo transistor block
# ------------------------------------------------------------------
# The kit's pnp inside a p+ ring at VSS, inside an n-well ring at VDD.
set pnp_size     [width_of XQ1]
set nring_width  1.00
set ptap_width   0.41
set ring_gap     0.34
set pnp_gap      0.30
set block_inset  [expr {$nring_width + $ring_gap + $ptap_width + $pnp_gap}]
set block_size   [expr {$pnp_size + 2 * $block_inset}]

# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------
set row_x $block_size
set nfet_row    {MD1 0 MD2 1 MT 0 MNR 0 MBD 0}
set pfet_row    [list {MPE 0 MPA 0} {ML1 0 ML2 1} {MPR 0}]
set track_order {IBIAS mid tail d1 vref g e OUT}

set channel {
    MPE d e     MPE g g
    MPA d OUT   MPA g g
    ML1 d d1    ML1 g d1
    ML2 d g     ML2 g d1
    MPR d vref  MPR g vref
    MD1 d d1    MD1 g e     MD1 s tail
    MD2 d g     MD2 g vref
    MT  d tail  MT  g mid
    MNR d vref  MNR g IBIAS
    MBD d IBIAS MBD g IBIAS
}

foreach {name mirrored} [concat $nfet_row [join $pfet_row]] {
    if {$mirrored} {
        mirror $name
    }
}

set x $row_x
set nfet_top 0
foreach {name mirrored} $nfet_row {
    place X$name $x 0
    terminals $name $mirrored
    set x [expr {$x + [width_of X$name]}]
    set nfet_top [expr {max($nfet_top, [height_of X$name])}]
}
set nfet_end $x

set y [expr {$nfet_top + $track_clear}]
foreach net $track_order {
    set track_y($net) $y
    set y [expr {$y + $track_pitch}]
}
set pfet_bottom [expr {$y - $track_pitch + $track_clear}]

set pfet_height 0
foreach {name mirrored} [join $pfet_row] {
    set pfet_height [expr {max($pfet_height, [height_of X$name])}]
}
set stack_height [height_of XMN2]
set pfet_bottom  [expr {max($pfet_bottom, $stack_height - $pfet_height)}]
set pfet_top     [expr {$pfet_bottom + $pfet_height}]

# pfets hang from the VDD rail, so that a short one still has its
# ring on it.  Each group slides east until its stubs clear those of
# the nfets, a matched pair as one.
set x $row_x
foreach group $pfet_row {
    set shift 0
    while 1 {
        set left [expr {$x + $shift}]
        foreach {name mirrored} $group {
            place X$name $left [expr {$pfet_top - [height_of X$name]}]
            terminals $name $mirrored
            set left [expr {$left + [width_of X$name]}]
        }
        set more [clash $group]
        if {$more <= 0} {
            break
        }
        set shift [expr {$shift + $more}]
    }
    set x $left
}
set pfet_end $x

set stack_x [expr {max($nfet_end, $pfet_end) + 0.6}]
place XMN2 $stack_x 0
place XMN1 [expr {$stack_x + [width_of XMN2]}] 0
terminals MN2
terminals MN1

# Rails on the guard ring lines
set vss_y $ring_margin
set vdd_y [expr {$pfet_top - $ring_margin}]
set block_top    [expr {$vdd_y + $nring_width / 2.0}]
set block_bottom [expr {$block_top - $block_size}]
set pnp_x [expr {$block_inset}]
set pnp_y [expr {$block_bottom + $block_inset}]
place XQ1 $pnp_x $pnp_y
set pnp_centre_x [expr {$pnp_x + $pnp_size / 2.0}]
set pnp_centre_y [expr {$pnp_y + $pnp_size / 2.0}]

# Well over the pfet row, joined to the n-well ring
rect nwell [expr {$block_size - $nring_width / 2.0}] $pfet_bottom $pfet_end $pfet_top

# ------------------------------------------------------------------
# Guard rings of the pnp
# ------------------------------------------------------------------
# Contact strips stop short of the corners, as in the kit's own
# guard rings.
proc ring {layer left bottom right top width} {
    rect $layer $left $bottom $right [expr {$bottom + $width}]
    rect $layer $left [expr {$top - $width}] $right $top
    rect $layer $left $bottom [expr {$left + $width}] $top
    rect $layer [expr {$right - $width}] $bottom $right $top
}

proc ring_contacts {layer left bottom right top width clear {sides {s n w e}}} {
    foreach side $sides {
        switch $side {
            s { rect $layer [expr {$left + $clear}] $bottom [expr {$right - $clear}] [expr {$bottom + $width}] }
            n { rect $layer [expr {$left + $clear}] [expr {$top - $width}] [expr {$right - $clear}] $top }
            w { rect $layer $left [expr {$bottom + $clear}] [expr {$left + $width}] [expr {$top - $clear}] }
            e { rect $layer [expr {$right - $width}] [expr {$bottom + $clear}] $right [expr {$top - $clear}] }
        }
    }
}

# Closed p+ ring at VSS: tap, li and metal 1 all round
set edge [expr {$nring_width + $ring_gap}]
set p_left   [expr {$edge}]
set p_bottom [expr {$block_bottom + $edge}]
set p_right  [expr {$block_size - $edge}]
set p_top    [expr {$block_top - $edge}]
set p_mid    [expr {$ptap_width / 2.0}]
ring psd $p_left $p_bottom $p_right $p_top $ptap_width
set inset [expr {($ptap_width - 0.29) / 2.0}]
ring locali [expr {$p_left + $inset}] [expr {$p_bottom + $inset}] [expr {$p_right - $inset}] [expr {$p_top - $inset}] 0.29
ring metal1 [expr {$p_left + $inset}] [expr {$p_bottom + $inset}] [expr {$p_right - $inset}] [expr {$p_top - $inset}] 0.29
set inset [expr {($ptap_width - 0.17) / 2.0}]
ring_contacts psc [expr {$p_left + $inset}] [expr {$p_bottom + $inset}] [expr {$p_right - $inset}] [expr {$p_top - $inset}] 0.17 0.4
ring_contacts mcon [expr {$p_left + $inset}] [expr {$p_bottom + $inset}] [expr {$p_right - $inset}] [expr {$p_top - $inset}] 0.17 0.4

# Closed n-well ring at VDD, tied to the rail along its top side
set n_left   0
set n_bottom $block_bottom
set n_right  $block_size
set n_top    $block_top
ring nwell $n_left $n_bottom $n_right $n_top $nring_width
set inset [expr {($nring_width - $ptap_width) / 2.0}]
ring nsd [expr {$n_left + $inset}] [expr {$n_bottom + $inset}] [expr {$n_right - $inset}] [expr {$n_top - $inset}] $ptap_width
set inset [expr {($nring_width - 0.29) / 2.0}]
ring locali [expr {$n_left + $inset}] [expr {$n_bottom + $inset}] [expr {$n_right - $inset}] [expr {$n_top - $inset}] 0.29
set inset [expr {($nring_width - 0.17) / 2.0}]
ring_contacts nsc [expr {$n_left + $inset}] [expr {$n_bottom + $inset}] [expr {$n_right - $inset}] [expr {$n_top - $inset}] 0.17 0.7
ring_contacts mcon [expr {$n_left + $inset}] [expr {$n_bottom + $inset}] [expr {$n_right - $inset}] [expr {$n_top - $inset}] 0.17 0.7 {n}

# Collector ring of the kit cell strapped to the p+ ring.  Tap
# places are offsets from the kit cell's edge, where its collector
# li runs from 0.13 to 0.63 and the top of its base ring from 0.95
# to 1.31.
foreach {tap ring_x} [list [expr {$pnp_x + 0.38}] [expr {$p_left + $p_mid}] \
                           [expr {$pnp_x + $pnp_size - 0.38}] [expr {$p_right - $p_mid}]] {
    rect metal1 $ring_x [expr {$pnp_centre_y - 0.145}] $tap [expr {$pnp_centre_y + 0.145}]
    mcon $tap $pnp_centre_y
}

# Base tap on the top side of the base ring, out on metal 2
set base_y [expr {$pnp_y + $pnp_size - 1.125}]
rect metal1 [expr {$pnp_centre_x - 0.2}] [expr {$base_y - 0.16}] [expr {$pnp_centre_x + 0.2}] [expr {$base_y + 0.16}]
square mcon $pnp_centre_x $base_y 0.085
via1 $pnp_centre_x $base_y
rect metal2 [expr {$pnp_centre_x - 0.15}] $base_y [expr {$pnp_centre_x + 0.15}] $block_top

# Emitter down to its track
via1 $pnp_centre_x $pnp_centre_y
rect metal2 [expr {$pnp_centre_x - 0.15}] $track_y(e) [expr {$pnp_centre_x + 0.15}] $pnp_centre_y

# p+ ring down to the VSS rail across the n-well ring
rect metal1 [expr {$pnp_centre_x - 0.2}] $vss_y [expr {$pnp_centre_x + 0.2}] [expr {$p_bottom + $p_mid}]

# ------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------
# MIM units of one entry stack in a column.  The generator brings each
# bottom plate up to metal 4 along the unit's east side, where a strap
# across a row of top plates would short to it, so the bottom plates
# join on metal 3 across the gaps and the top plates on a metal 4 spine.
proc mim_column {name left bottom} {
    global capacitor mim_margin mim_gap
    lassign $capacitor($name) kind width length count
    set y $bottom
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index > 0} {
            rect metal3 $left [expr {$y - $mim_gap}] [expr {$left + [width_of X$name$index]}] $y
        }
        place X$name$index $left $y
        lappend centres [expr {$y + $mim_margin + $length / 2.0}]
        set y [expr {$y + [height_of X$name$index] + $mim_gap}]
    }
    return [list [expr {$left + $mim_margin + $width / 2.0}] $centres]
}

# Spine through the top plates, with a jog on metal 4 to the tap.
proc spine {column tap_x tap_y} {
    global spine_width
    lassign $column x centres
    set half [expr {$spine_width / 2.0}]
    set low  [expr {min($tap_y, [lindex $centres 0])}]
    set high [expr {max($tap_y, [lindex $centres end])}]
    rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    rect metal4 [expr {min($x, $tap_x) - 0.25}] [expr {$tap_y - 0.25}] [expr {max($x, $tap_x) + 0.25}] [expr {$tap_y + 0.25}]
}

set east_x    [expr {$stack_x + [width_of XMN2] + [width_of XMN1]}]
set vss_right [expr {[geo MN1 ring_right] + 0.145}]

# Base capacitance in a column above the pnp block.  Its bottom plates
# take VSS from the p+ ring, its top plates PHOTO from the base strip.
set column_right 0
if {[info exists capacitor(CB)]} {
    set photo_y [expr {$block_top - 0.35}]
    set column [mim_column CB 0 [expr {$photo_y + $mim_clear - $mim_margin}]]
    set column_right [width_of XCB0]
    via2 $pnp_centre_x $photo_y
    via3 $pnp_centre_x $photo_y
    spine $column $pnp_centre_x $photo_y

    set tie_x [expr {$p_left + $p_mid + 1.0}]
    set tie_y [expr {$p_top - $p_mid}]
    via1 $tie_x $tie_y
    via2 $tie_x $tie_y
    lassign [bbox_of XCB0] left bottom
    rect metal3 [expr {$tie_x - 0.25}] $tie_y [expr {$tie_x + 0.25}] [expr {$bottom + $mim_margin / 2.0}]
}

# Mirror-gate capacitance east of the stack, on the g track and the
# VSS rail.
if {[info exists capacitor(CG)]} {
    lassign $capacitor(CG) kind width length count
    if {$kind eq "mim"} {
        set tap_x [expr {$east_x + 0.25}]
        set left  [expr {max($tap_x + $mim_clear - $mim_margin, $column_right + $column_space)}]
        set column [mim_column CG $left 0]
        via2 $tap_x $track_y(g)
        via3 $tap_x $track_y(g)
        lappend tracks(g) $tap_x
        spine $column $tap_x $track_y(g)

        # VSS tap in the first unit's bottom-plate contact end
        set tie_x [expr {$left + $mim_margin + $width + 0.6}]
        via1 $tie_x $vss_y
        via2 $tie_x $vss_y
        set vss_right [expr {$tie_x + 0.2}]
    } else {
        set x [expr {max($east_x, $column_right)}]
        for {set index 0} {$index < $count} {incr index} {
            place XCG$index $x 0
            set x [expr {$x + [width_of XCG$index]}]
            terminals CG$index
            source_to_ring CG$index
            drain_to_ring CG$index
            stub CG$index g g
        }
        set vss_right [expr {[geo CG[expr {$count - 1}] ring_right] + 0.145}]
    }
}

# ------------------------------------------------------------------
# Local wiring
# ------------------------------------------------------------------
foreach name {MPE MPA ML1 ML2 MPR MT MNR MBD MN1} {
    source_to_ring $name
}
diode MN2
diode MN1

# Gain-stage sources joined across the pair
set y [geo MD1 y]
rect metal1 [expr {[geo MD1 source] - 0.115}] [expr {$y - 0.15}] [expr {[geo MD2 source] + 0.115}] [expr {$y + 0.15}]

# Stack midpoint
set y [geo MN2 y]
rect metal1 [expr {[geo MN2 source] - 0.115}] [expr {$y - 0.15}] [expr {[geo MN1 drain] + 0.115}] [expr {$y + 0.15}]

# ------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------
foreach {name terminal net} $channel {
    stub $name $terminal $net
}

# Stack drains to the output and midpoint tracks.  A tail as tall as
# the stack lifts every track above the drain strips, so the stack
# takes stubs like the other fets.
stub MN2 d OUT
stub MN1 d mid
foreach net {IBIAS mid tail d1 vref g OUT} {
    set span($net) [track $net]
}
set span(e) [track e [list $pnp_centre_x]]

# ------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------
set half [expr {$rail_width / 2.0}]
rect metal1 [expr {$pnp_centre_x - 0.2}] [expr {$vss_y - $half}] $vss_right [expr {$vss_y + $half}]
rect metal1 [expr {$nring_width / 2.0 - 0.145}] [expr {$vdd_y - $half}] [expr {$pfet_end - $ring_margin + 0.145}] [expr {$vdd_y + $half}]

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
proc port_label {name index layer x y use class} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
    port use $use
    port class $class
}

port_label VDD   1 metal1 [expr {$nring_width / 2.0 + 0.3}] $vdd_y power inout
port_label VSS   2 metal1 [expr {$pnp_centre_x}] $vss_y ground inout
port_label OUT   3 metal2 [expr {[lindex $span(OUT) 1] - 0.25}] $track_y(OUT) signal output
port_label PHOTO 4 metal2 $pnp_centre_x [expr {$block_top - 0.2}] signal inout
port_label IBIAS 5 metal2 [expr {[lindex $span(IBIAS) 1] - 0.25}] $track_y(IBIAS) signal input

# ------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------
select top cell
lassign [select bbox] left bottom right top
puts [format "receptor size %.3f x %.3f um, area %.1f um2" \
    [expr {$right - $left}] [expr {$top - $bottom}] [expr {($right - $left) * ($top - $bottom)}]]

drc style drc(full)
drc on
drc check
drc catchup
puts "receptor Magic DRC errors [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] x $why"
}
drc off

writeall force
gds write ../gds/receptor.gds
quit -noprompt
