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
set rail_width   0.40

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
proc fet {name spot} {
    global size
    lassign $size($name) kind width length
    set x [expr {$spot * 20}]
    box values ${x}um -100um ${x}um -100um
    if {$kind eq "nfet"} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 X$name w $width l $length nf 1 \
            guard 1 topc 1 botc 0 viagb 100 full_metal 1
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 X$name w $width l $length nf 1 \
            guard 1 topc 0 botc 1 viagt 100 full_metal 1
    }
}

# Terminal geometry of a placed fet; mirrored fets have the drain on
# the right.
proc terminals {name {mirrored 0}} {
    global size gate_contact ring_margin geometry
    lassign $size($name) kind width length
    if {$mirrored} {
        select cell X$name
        sideways
    }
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

# Gate tied to drain in metal 1, beside the gate contact.
proc diode {name} {
    set outward [expr {-[geo $name side]}]
    set half    [expr {[geo $name length] / 2.0}]
    set outer   [expr {[geo $name drain] + $outward * 0.115}]
    set inner   [expr {[geo $name x] + $outward * ($half - 0.28)}]
    set toward  [geo $name toward]
    rect metal1 $outer [expr {[geo $name edge_y] - $toward * 0.3}] $inner [expr {[geo $name gate_y] + $toward * 0.115}]
}

# ------------------------------------------------------------------
# Channel routing
# ------------------------------------------------------------------
# Stubs leave each fet on metal 1 toward the channel; tracks run
# along it on metal 2.  Drain and source stubs step out from the
# contact strip to clear the gate contact.
proc stub {name terminal net} {
    global track_y stub_width tracks
    set y      $track_y($net)
    set toward [geo $name toward]
    set end    [expr {$y + $toward * 0.18}]
    if {$terminal eq "g"} {
        set x [geo $name x]
        set half [expr {$stub_width / 2.0}]
        rect metal1 [expr {$x - $half}] [geo $name gate_y] [expr {$x + $half}] $end
    } else {
        set strip [geo $name [expr {$terminal eq "d" ? "drain" : "source"}]]
        set outward [expr {$strip > [geo $name x] ? 1 : -1}]
        set inner [expr {[geo $name x] + $outward * ([geo $name length] / 2.0 + 0.13)}]
        set outer [expr {$inner + $outward * 0.28}]
        set x [expr {($inner + $outer) / 2.0}]
        rect metal1 $inner [expr {[geo $name edge_y] - $toward * 0.3}] $outer $end
    }
    via1 $x $y
    lappend tracks($net) $x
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
    fet $name [incr spot]
}
box values 0um -100um 0um -100um
magic::gencell sky130::$pnp_device XQ1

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
set nfet_row {MD1 0 MD2 1 MT 0 MNR 0 MBD 0}
set pfet_row {MPE 0 MPA 0 ML1 0 ML2 1 MPR 0}
set track_order {IBIAS tail d1 vref g e OUT}

set x $row_x
set nfet_top 0
foreach {name mirrored} $nfet_row {
    place X$name $x 0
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

set stack_height [height_of XMN2]
set pfet_height  [height_of XMPE]
set pfet_bottom  [expr {max($pfet_bottom, $stack_height - $pfet_height)}]

set x $row_x
foreach {name mirrored} $pfet_row {
    place X$name $x $pfet_bottom
    set x [expr {$x + [width_of X$name]}]
}
set pfet_end $x
set pfet_top [expr {$pfet_bottom + $pfet_height}]

set stack_x [expr {max($nfet_end, $pfet_end) + 0.6}]
place XMN2 $stack_x 0
place XMN1 [expr {$stack_x + [width_of XMN2]}] 0

foreach {name mirrored} [concat $nfet_row $pfet_row {MN2 0 MN1 0}] {
    terminals $name $mirrored
}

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
foreach {name terminal net} {
    MPE d e     MPE g g
    MPA d OUT   MPA g g
    ML1 d d1    ML1 g d1
    ML2 d g     ML2 g d1
    MPR d vref  MPR g vref
    MD1 d d1    MD1 g e     MD1 s tail
    MD2 d g     MD2 g vref
    MT  d tail  MT  g IBIAS
    MNR d vref  MNR g IBIAS
    MBD d IBIAS MBD g IBIAS
} {
    stub $name $terminal $net
}

# Output lands on the stack's drain strip.
via1 [geo MN2 drain] $track_y(OUT)
foreach net {IBIAS tail d1 vref g} {
    set span($net) [track $net]
}
set span(e)   [track e [list $pnp_centre_x]]
set span(OUT) [track OUT [list [geo MN2 drain]]]

# ------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------
set half [expr {$rail_width / 2.0}]
set stack_right [geo MN1 ring_right]
rect metal1 [expr {$pnp_centre_x - 0.2}] [expr {$vss_y - $half}] [expr {$stack_right + 0.145}] [expr {$vss_y + $half}]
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
