# ==============================================================================
# ashmap_core.tcl  Common-centroid layout of the array core
# ==============================================================================
# Run from build/layout with Magic in batch (see the Makefile). Lengths in um.

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc on_grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { square via1 $x $y 0.32 }
proc via2 {x y} { square via2 $x $y 0.40 }
proc via3 {x y} { square via3 $x $y 0.40 }

proc place {cell x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc pin {name layer x y {size 0.30}} {
    square $layer $x $y $size
    set x [on_grid $x]
    set y [on_grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# tap strip with its contacts up to metal1: psd and psc for the substrate,
# nsd and nsc for the well
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect mcon [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One generated cell for each size, placed as many times as needed. Every
# placement is its own device, so mismatch is drawn per unit.
load ashmap_core_devices
proc device {name args} {
    global cell
    box values 0 0 0 0
    eval magic::gencell $args
    set cell($name) [instance list celldef $name]
}
# unit source, 24/4 as two fingers of 12 with the drain in the middle
device unit sky130::sky130_fd_pr__nfet_01v8 unit w 12 l 4 nf 2 guard 0 botc 0
# keep-alive source, 10/2, 5/24 of a half
device keep sky130::sky130_fd_pr__nfet_01v8 keep w 10 l 2 nf 1 guard 0 topc 0
# quad switch, low-VT 4/0.35, also the replica's switch; its contact strips
# sit 0.14 um beyond the gate's edge
set quad_width 4.0
set quad_length 0.35
set quad_contact [expr {$quad_length / 2 + 0.14}]
device quad sky130::sky130_fd_pr__nfet_01v8_lvt quad w $quad_width l $quad_length nf 1 guard 0 topc 0
# cascode, thick oxide 20/0.5
device cascode sky130::sky130_fd_pr__nfet_g5v0d10v5 cascode w 20 l 0.5 nf 1 guard 0 topc 0
# range mirror unit, low-VT 88/4 as four fingers of 22
device mirror sky130::sky130_fd_pr__pfet_01v8_lvt mirror w 22 l 4 nf 4 guard 0 botc 0
# range switch 4/0.15
device rangesw sky130::sky130_fd_pr__pfet_01v8 rangesw w 4 l 0.15 nf 1 guard 0 topc 0
# range inverter, the sizes of the kit's inv_1
device invp sky130::sky130_fd_pr__pfet_01v8_hvt invp w 1 l 0.15 nf 1 guard 0 topc 0
device invn sky130::sky130_fd_pr__nfet_01v8 invn w 0.65 l 0.15 nf 1 guard 0 topc 0

load ashmap_core

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Unit array: 18 columns by 10 rows at 12 by 14 um, the outer ring dummies.
# Column pair p (inner columns p and 15-p) holds cells A_p and B_p. The first
# half of A_p takes rows 0-1 of the left column and rows 6-7 of the right one,
# the second half the mirror image, so each half's four units share the
# array's centre and the two halves are mirror images, wiring included. Word
# B does the same in rows 2-5. Pair 7 holds the replica in rows 0-1 and 6-7,
# and four inner dummies.
set pitch_x 12.0
set pitch_y 14.0
set columns 18
set rows 10
# Track offsets of the four row groups. The second word's tile track passes
# through the first tier on the tile's centre line, as far from cp as from cn.
set track {-2.5 -1.2 0.0 1.2}

proc column_x {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc row_y {row} { global pitch_y; return [expr {$row * $pitch_y}] }

# inner column c (0..15) is drawn as column c+1; the right half is mirrored
proc side {c} { return [expr {$c < 8 ? 1 : -1}] }
proc pair_of {c} { return [expr {$c < 8 ? $c : 15 - $c}] }
proc track_x {c j} {
    global track
    return [expr {[column_x [expr {$c + 1}]] + [side $c] * [lindex $track $j]}]
}
# row group, which is also the index of the group's track in its column
proc group_of {r} { return [lindex {0 0 2 2 3 3 1 1} $r] }
proc group_low {g} { return [lindex {0 6 2 4} $g] }
proc unit_net {c r} {
    set p [pair_of $c]
    set g [group_of $r]
    if {$p == 7} { return [expr {$g < 2 ? "rd" : "dummy"}] }
    set word [expr {$g < 2 ? "A" : "B"}]
    set half [expr {($g % 2 == 0) == ($c < 8) ? 1 : 2}]
    return ${word}${p}h${half}
}

set array_bottom -6.5
set array_top [expr {[row_y [expr {$rows - 1}]] + 6.5}]
set channel_base [expr {$array_top + 3.0}]
set line_pitch 0.9
set tier_base(1) [expr {$channel_base + 61 * $line_pitch + 3.0}]
set tier_pitch 45.0
set tier_base(2) [expr {$tier_base(1) + $tier_pitch}]
set vb_spine -10.0
set vdd_spine -13.0
set vcas_spine 216.0
# quads stand on the tier's base with their diffusion from 1.0 um up, so the
# gate pads stay below it whatever their width
set quad_y [expr {1.0 + $quad_width / 2}]

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------
# Unit: source strips at +-4.29, drain strip at 0, gate pads on top.
for {set ci 0} {$ci < $columns} {incr ci} {
    for {set ri 0} {$ri < $rows} {incr ri} {
        set x [column_x $ci]
        set y [row_y $ri]
        place $cell(unit) $x $y

        # gate pads joined and widened for their vias
        rect metal1 [expr {$x - 3.9}] [expr {$y + 6.01}] [expr {$x + 3.9}] [expr {$y + 6.33}]

        # sources to the ground bands either side, in short pieces so that
        # no part of the ground metal counts as wide
        foreach s {-1 1} {
            foreach dy {-4.5 0.0 4.5} {
                rect metal1 [expr {$x + $s * 4.175}] [expr {$y + $dy - 0.5}] [expr {$x + $s * 4.85}] [expr {$y + $dy + 0.5}]
            }
        }

        set c [expr {$ci - 1}]
        set r [expr {$ri - 1}]
        set net dummy
        if {$c >= 0 && $c < 16 && $r >= 0 && $r < 8} {
            set net [unit_net $c $r]
        }

        if {$net eq "dummy"} {
            # gate, drain and source on ground
            rect metal1 [expr {$x - 0.4}] [expr {$y + 5.7}] [expr {$x + 0.4}] [expr {$y + 6.1}]
            foreach s {-1 1} {
                rect metal1 [expr {$x + $s * 3.8}] [expr {$y + 6.01}] [expr {$x + $s * 4.9}] [expr {$y + 6.33}]
            }
            continue
        }

        # gate to the row's VB line
        via1 [expr {$x - 2.1}] [expr {$y + 6.17}]
        via1 [expr {$x + 2.1}] [expr {$y + 6.17}]

        # drain to its net's track
        set tx [track_x $c [group_of $r]]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] $tx [expr {$y + 0.16}]
        via1 $tx $y
        via2 $tx $y
    }
}

# VB lines, one for each inner row
for {set ri 1} {$ri < $rows - 1} {incr ri} {
    set y [row_y $ri]
    rect metal2 [expr {$vb_spine - 0.4}] [expr {$y + 5.97}] [expr {[column_x [expr {$columns - 1}]] + 4.2}] [expr {$y + 6.37}]
    via1 $vb_spine [expr {$y + 6.17}]
}

# ground bands between columns, with their taps
for {set ci -1} {$ci < $columns} {incr ci} {
    set xb [expr {[column_x $ci] + 6.0}]
    rect metal1 [expr {$xb - 1.2}] [expr {$array_bottom - 3.0}] [expr {$xb + 1.2}] $array_top
    tap psd psc [expr {$xb - 0.5}] [expr {$array_bottom}] [expr {$xb + 0.5}] [expr {$array_top - 0.5}]
}
set array_left [expr {[column_x -1] + 4.8}]
set array_right [expr {[column_x $columns] - 4.8}]
rect metal1 $array_left [expr {$array_bottom - 3.0}] $array_right [expr {$array_bottom - 1.5}]
tap psd psc [expr {$array_left + 1.0}] [expr {$array_bottom - 2.75}] [expr {$array_right - 1.0}] [expr {$array_bottom - 1.75}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Each net's two columns are joined on a metal4 line of its own, between
# grounded shield lines, so that every line sees the same neighbours and no
# half couples into another. The track under a net's tile runs on up to it,
# the other one stops at the line.
for {set k 0} {$k <= 30} {incr k} {
    set y [expr {$channel_base + 2 * $k * $line_pitch}]
    rect metal4 [expr {[column_x 0] + 5.5}] [expr {$y - 0.2}] [expr {[column_x 16] + 6.5}] [expr {$y + 0.2}]
    foreach x [list [expr {[column_x 0] + 6.0}] [expr {[column_x 16] + 6.0}]] {
        via1 $x $y
        via2 $x $y
        via3 $x $y
        square metal3 $x $y 0.6
    }
}
set line 0
for {set p 0} {$p < 8} {incr p} {
    foreach word {A B} {
        if {$p == 7 && $word eq "B"} { continue }
        set net [expr {$p == 7 ? "rd" : "${word}${p}"}]
        set g [expr {$word eq "A" ? 0 : 2}]
        set tier [expr {$word eq "A" ? 1 : 2}]
        set tile_y [expr {$tier_base($tier) + 2.2}]
        foreach half {1 2} {
            set left_g [expr {$half == 1 ? $g : $g + 1}]
            set right_g [expr {$half == 1 ? $g + 1 : $g}]
            set left [track_x $p $left_g]
            set right [track_x [expr {15 - $p}] $right_g]
            set y [expr {$channel_base + (2 * $line + 1) * $line_pitch}]
            incr line
            rect metal4 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
            via3 $left $y
            via3 $right $y

            # the first half's tile stands over the left column, the second
            # half's over the right; both replica tracks of the left column
            # go up to its tile, the second half's 1 um higher
            set left_top [expr {$half == 1 || $p == 7 ? $tile_y : $y}]
            if {$p == 7 && $half == 2} { set left_top [expr {$tile_y + 1.0}] }
            set right_top [expr {$half == 2 && $p != 7 ? $tile_y : $y}]
            rect metal3 [expr {$left - 0.2}] [expr {[row_y [expr {[group_low $left_g] + 1}]] - 0.2}] [expr {$left + 0.2}] [expr {$left_top + 0.2}]
            rect metal3 [expr {$right - 0.2}] [expr {[row_y [expr {[group_low $right_g] + 1}]] - 0.2}] [expr {$right + 0.2}] [expr {$right_top + 0.2}]
            if {$p < 7} {
                set end(${net}h${half}) [expr {$half == 1 ? $left : $right}]
            }
        }
    }
}

# ground bands carry on up through the channel and the tiers
proc band {xb y1 y2} {
    rect metal1 [expr {$xb - 0.97}] $y1 [expr {$xb + 0.97}] $y2
    if {$y2 - $y1 > 1.5} {
        tap psd psc [expr {$xb - 0.3}] [expr {$y1 + 0.3}] [expr {$xb + 0.3}] [expr {$y2 - 0.3}]
    }
}
proc bridge {xb y1 y2} {
    rect metal2 [expr {$xb - 0.5}] [expr {$y1 - 0.5}] [expr {$xb + 0.5}] [expr {$y2 + 0.5}]
    via1 $xb [expr {$y1 - 0.3}]
    via1 $xb [expr {$y2 + 0.3}]
}
for {set ci 0} {$ci <= 16} {incr ci} {
    set xb [expr {[column_x $ci] + 6.0}]
    rect metal1 [expr {$xb - 0.97}] $array_top [expr {$xb + 0.97}] $tier_base(1)
    foreach tier {1 2} {
        set b $tier_base($tier)
        band $xb $b [expr {$b + 6.25}]
        bridge $xb [expr {$b + 6.25}] [expr {$b + 7.3}]
        band $xb [expr {$b + 7.3}] [expr {$b + 21.15}]
        bridge $xb [expr {$b + 21.15}] [expr {$b + 22.3}]
        band $xb [expr {$b + 22.3}] [expr {$b + $tier_pitch}]
    }
}

# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------
# Each half's quad, keep-alive pair and cascode pair stand over its column,
# word A in the first tier and word B in the second. Local u runs towards the
# array's centre line in the right half, so the two halves are mirror images.
proc tile {c tier word k half} {
    global cell tier_base end quad_contact quad_y
    set xc [column_x [expr {$c + 1}]]
    set s [side $c]
    set b $tier_base($tier)
    set net ${word}${k}h${half}

    # quad: P1 and P2 on the cp side, N1 and N2 mirrored on the cn side, so
    # that h couples equally into both legs. Sources outer on h.
    set u {-4.3 1.5 -1.5 4.3}
    for {set i 0} {$i < 4} {incr i} {
        set ui [lindex $u $i]
        set x [expr {$xc + $s * $ui}]
        set outer [expr {$ui < 0 ? -$quad_contact : $quad_contact}]
        place $cell(quad) $x [expr {$b + $quad_y}]
        set bit [expr {8 * $k + 4 * ($half - 1) + $i}]
        rect metal1 [expr {$x - 0.22}] [expr {$b + 0.765}] [expr {$x + 0.22}] [expr {$b + 0.995}]
        pin G${word}\[$bit\] metal1 $x [expr {$b + 0.88}] 0.2
        via1 [expr {$x + $s * $outer}] [expr {$b + 2.2}]
        via1 [expr {$x - $s * $outer}] [expr {$b + 3.2}]
    }
    rect metal2 [expr {$xc - $s * 5.05}] [expr {$b + 2.04}] [expr {$xc + $s * 5.05}] [expr {$b + 2.36}]
    rect metal2 [expr {$xc - $s * 4.44}] [expr {$b + 3.04}] [expr {$xc - $s * 0.95}] [expr {$b + 3.36}]
    rect metal2 [expr {$xc + $s * 0.95}] [expr {$b + 3.04}] [expr {$xc + $s * 4.44}] [expr {$b + 3.36}]
    via2 $end($net) [expr {$b + 2.2}]

    # cp and cn risers
    set xp [expr {$xc - $s * 3.0}]
    set xn [expr {$xc + $s * 3.0}]
    rect metal2 [expr {$xp - 0.16}] [expr {$b + 3.04}] [expr {$xp + 0.16}] [expr {$b + 23.16}]
    rect metal2 [expr {$xn - 0.16}] [expr {$b + 3.04}] [expr {$xn + 0.16}] [expr {$b + 23.16}]

    # keep-alive sources: drains inner, sources to the ground bands
    place $cell(keep) [expr {$xc - $s * 4.0}] [expr {$b + 12.0}]
    place $cell(keep) [expr {$xc + $s * 4.0}] [expr {$b + 12.0}]
    rect metal2 $xp [expr {$b + 9.84}] [expr {$xc - $s * 2.855}] [expr {$b + 10.16}]
    rect metal2 $xn [expr {$b + 9.84}] [expr {$xc + $s * 2.855}] [expr {$b + 10.16}]
    via1 [expr {$xc - $s * 2.855}] [expr {$b + 10.0}]
    via1 [expr {$xc + $s * 2.855}] [expr {$b + 10.0}]

    # cascodes: sources inner from the risers, drains outer up to the buses
    place $cell(cascode) $xp [expr {$b + 32.0}]
    place $cell(cascode) $xn [expr {$b + 32.0}]
    rect metal2 $xp [expr {$b + 22.84}] [expr {$xc - $s * 2.605}] [expr {$b + 23.16}]
    rect metal2 $xn [expr {$b + 22.84}] [expr {$xc + $s * 2.605}] [expr {$b + 23.16}]
    via1 [expr {$xc - $s * 2.605}] [expr {$b + 23.0}]
    via1 [expr {$xc + $s * 2.605}] [expr {$b + 23.0}]
    foreach {x y} [list [expr {$xc - $s * 3.395}] [expr {$b + 37.0}] [expr {$xc + $s * 3.395}] [expr {$b + 27.0}]] {
        via1 $x $y
        via2 $x $y
        via3 $x $y
        square metal3 $x $y 0.6
    }
}

for {set p 0} {$p < 7} {incr p} {
    tile $p 1 A $p 1
    tile [expr {15 - $p}] 1 A $p 2
    tile $p 2 B $p 1
    tile [expr {15 - $p}] 2 B $p 2
}

# replica: one quad switch for each half, gates on VDD, drains joined on S
set xc [column_x 8]
set b $tier_base(1)
set y_s [expr {$b + 4.5}]
foreach k {1 2} x [list [expr {$xc + 1.0}] [expr {$xc + 3.0}]] rd_y [list [expr {$b + 2.2}] [expr {$b + 3.2}]] track [list [track_x 7 0] [track_x 7 1]] {
    place $cell(quad) $x [expr {$b + $quad_y}]
    set source [expr {$x - $quad_contact}]
    set drain [expr {$x + $quad_contact}]
    rect metal2 [expr {$track - 0.2}] [expr {$rd_y - 0.16}] [expr {$source + 0.16}] [expr {$rd_y + 0.16}]
    via2 $track $rd_y
    via1 $source $rd_y
    via1 $drain $y_s
}
rect metal2 [expr {$xc + 1.0 + $quad_contact - 0.16}] [expr {$y_s - 0.16}] [expr {$xc + 3.0 + $quad_contact + 0.16}] [expr {$y_s + 0.16}]
pin S metal2 [expr {$xc + 2.3}] $y_s
rect metal1 [expr {$xc + 0.6}] [expr {$b + 0.2}] [expr {$xc + 3.4}] [expr {$b + 0.995}]
via1 [expr {$xc + 2.0}] [expr {$b + 0.4}]
rect metal2 $vdd_spine [expr {$b + 0.24}] [expr {$xc + 2.16}] [expr {$b + 0.56}]

# gate lines of each tier: VB for the keep-alives, VCASA for the array's
# cascodes
set vcasa_left -7.0
foreach tier {1 2} {
    set b $tier_base($tier)
    rect metal1 [expr {$vb_spine - 0.4}] [expr {$b + 6.55}] [expr {[column_x 16] + 6.5}] [expr {$b + 7.0}]
    rect metal1 $vcasa_left [expr {$b + 21.45}] [expr {$vcas_spine + 0.4}] [expr {$b + 22.0}]
}
rect metal1 [expr {$vb_spine - 0.4}] [expr {[row_y 1] + 5.9}] [expr {$vb_spine + 0.4}] [expr {$tier_base(2) + 7.0}]
rect metal1 [expr {$vcas_spine - 0.4}] [expr {$tier_base(1) + 21.45}] [expr {$vcas_spine + 0.4}] [expr {$tier_base(2) + 22.0}]
pin VB metal1 $vb_spine [expr {[row_y 4] + 2.0}]
pin VCASA metal1 $vcas_spine [expr {$tier_base(1) + 30.0}]

# output buses: OUTN and OUTP of each tier on metal4, 7 um wide for up to
# 8 mA, joined on metal5 through via arrays
foreach tier {1 2} {
    set b $tier_base($tier)
    rect metal4 -6.0 [expr {$b + 23.5}] [expr {[column_x 16] + 12.0}] [expr {$b + 30.5}]
    rect metal4 -6.0 [expr {$b + 33.5}] [expr {[column_x 16] + 12.0}] [expr {$b + 40.5}]
    rect via4 -5.5 [expr {$b + 34.0}] -2.5 [expr {$b + 40.0}]
    rect via4 [expr {[column_x 16] + 8.5}] [expr {$b + 24.0}] [expr {[column_x 16] + 11.5}] [expr {$b + 30.0}]
}
rect metal5 -6.0 [expr {$tier_base(1) + 33.5}] -2.0 [expr {$tier_base(2) + 40.5}]
rect metal5 [expr {[column_x 16] + 8.0}] [expr {$tier_base(1) + 23.5}] [expr {[column_x 16] + 12.0}] [expr {$tier_base(2) + 30.5}]
pin OUTP metal5 -4.0 [expr {$tier_base(2) - 2.0}]
pin OUTN metal5 [expr {[column_x 16] + 10.0}] [expr {$tier_base(2) - 2.0}]

# ------------------------------------------------------------------------------
# Range mirror
# ------------------------------------------------------------------------------
# Eleven units in one row under the array: dummy, ro2, ro0, ro3, ro4, input,
# ro5, ro6, ro1, ro7, dummy. The fixed pair, the switched six and the input
# share the row's centre.
set order {dummy 2 0 3 4 in 5 6 1 7 dummy}
set mirror_pitch 19.0
set mirror_y -31.5
set mirror_x0 [expr {[column_x 8.5] - 5 * $mirror_pitch}]
set switch_y -52.0

# unit geometry: strip pitch (gate length and contact strip), top of the strips
set finger 4.29
set mirror_top [expr {$mirror_y + 10.82}]

proc mirror_x {k} { global mirror_x0 mirror_pitch; return [expr {$mirror_x0 + $k * $mirror_pitch}] }

set first [mirror_x 0]
set last [mirror_x 10]
set edge [expr {2 * $finger}]
rect nwell [expr {$first - $edge - 1.92}] [expr {$switch_y - 3.6}] [expr {$last + $edge + 1.92}] [expr {$mirror_top + 2.28}]
tap nsd nsc [expr {$first - $edge - 0.92}] [expr {$mirror_top + 1.23}] [expr {$last + $edge - 0.28}] [expr {$mirror_top + 1.78}]
rect metal1 [expr {$first - $edge - 0.92}] [expr {$mirror_top + 1.23}] [expr {$last + $edge - 0.28}] [expr {$mirror_top + 1.78}]

# second well tap between the mirror and the switches, tied to the VDD spine
tap nsd nsc [expr {$first - $edge - 0.92}] [expr {$switch_y + 5.75}] [expr {$last + $edge - 0.28}] [expr {$switch_y + 6.3}]
rect metal1 [expr {$vdd_spine - 0.2}] [expr {$switch_y + 5.75}] [expr {$last + $edge - 0.28}] [expr {$switch_y + 6.3}]
via1 $vdd_spine [expr {$switch_y + 6.02}]

# gates: one bar over the nine active units
rect metal1 [expr {[mirror_x 1] - $edge + 0.165}] [expr {$mirror_top + 0.18}] [expr {[mirror_x 9] + $edge - 0.165}] [expr {$mirror_top + 0.48}]
pin IT metal1 [mirror_x 5] [expr {$mirror_top + 0.33}]

# VDD line through the sources, out to the VDD spine
set vdd_y [expr {$mirror_y + 4.0}]
rect metal2 [expr {$vdd_spine - 0.2}] [expr {$vdd_y - 0.16}] [expr {$last + $edge + 0.22}] [expr {$vdd_y + 0.16}]
rect metal2 [expr {$vdd_spine - 0.2}] [expr {$vdd_y - 0.16}] [expr {$vdd_spine + 0.2}] [expr {$tier_base(1) + 0.56}]
pin VDD metal2 [expr {$first - $edge - 3.42}] $vdd_y

# strips to the gate bar or the top tap
proc strap {x} {
    global mirror_top
    rect metal1 [expr {$x - 0.115}] [expr {$mirror_top - 0.12}] [expr {$x + 0.115}] [expr {$mirror_top + 0.28}]
}

for {set k 0} {$k < 11} {incr k} {
    set x [mirror_x $k]
    set unit [lindex $order $k]
    place $cell(mirror) $x $mirror_y
    foreach n {-2 0 2} { via1 [expr {$x + $n * $finger}] $vdd_y }

    if {$unit eq "dummy"} {
        # every terminal on VDD
        rect metal1 [expr {$x - $edge - 0.12}] [expr {$mirror_top + 0.18}] [expr {$x + $edge + 0.12}] [expr {$mirror_top + 1.78}]
        foreach n {-2 -1 0 1 2} { strap [expr {$x + $n * $finger}] }
        foreach n {-1 1} { via1 [expr {$x + $n * $finger}] $vdd_y }
        continue
    }
    if {$unit eq "in"} {
        # diode
        foreach n {-1 1} { strap [expr {$x + $n * $finger}] }
        continue
    }

    # output drains joined and taken down to the switches on metal3
    set y [expr {$mirror_y - 2.0}]
    rect metal2 [expr {$x - $finger - 0.16}] [expr {$y - 0.16}] [expr {$x + $finger + 0.16}] [expr {$y + 0.16}]
    via1 [expr {$x - $finger}] $y
    via1 [expr {$x + $finger}] $y
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$switch_y - 1.4}] [expr {$x + 0.2}] $y
    via2 $x [expr {$switch_y - 1.2}]
    rect metal2 [expr {$x - 1.88}] [expr {$switch_y - 1.36}] [expr {$x + 1.44}] [expr {$switch_y - 1.04}]

    # fixed units have one switch, always on; switched units steer or dump
    set sw_in [expr {$x - 1.5}]
    place $cell(rangesw) $sw_in $switch_y
    via1 [expr {$sw_in - 0.22}] [expr {$switch_y - 1.2}]
    via1 [expr {$sw_in + 0.22}] [expr {$switch_y + 0.0}]
    if {$unit < 2} {
        rect metal1 [expr {$sw_in - 0.16}] [expr {$switch_y - 3.8}] [expr {$sw_in + 0.16}] [expr {$switch_y - 2.03}]
    } else {
        rect metal1 [expr {$sw_in - 0.16}] [expr {$switch_y - 2.96}] [expr {$sw_in + 0.16}] [expr {$switch_y - 2.03}]
        via1 $sw_in [expr {$switch_y - 2.8}]
        set sw_out [expr {$x + 1.5}]
        place $cell(rangesw) $sw_out $switch_y
        via1 [expr {$sw_out - 0.22}] [expr {$switch_y - 1.2}]
        via1 [expr {$sw_out + 0.22}] [expr {$switch_y + 1.2}]
        via1 $sw_out [expr {$switch_y - 2.14}]
        via2 $sw_out [expr {$switch_y - 2.14}]
    }
}

# lines along the switches: IM and the dump on metal2 through the drains,
# RANGE_B on metal2 and RANGE on metal3 by the gate pads, ground on metal1
set sw_left [expr {[mirror_x 1] - 2.2}]
set sw_right [expr {[mirror_x 9] + 2.2}]
rect metal2 $sw_left [expr {$switch_y - 0.16}] $sw_right [expr {$switch_y + 0.16}]
rect metal2 $sw_left [expr {$switch_y + 1.04}] [expr {$last + $edge + 0.92}] [expr {$switch_y + 1.36}]
rect metal2 [expr {$first - 2.0}] [expr {$switch_y - 2.96}] $sw_right [expr {$switch_y - 2.64}]
rect metal3 [expr {$first - 4.0}] [expr {$switch_y - 2.34}] $sw_right [expr {$switch_y - 1.94}]
rect metal1 [expr {$first - $edge - 0.42}] [expr {$switch_y - 4.1}] [expr {$last + $edge + 1.02}] [expr {$switch_y - 3.6}]
pin IM metal2 [mirror_x 5] $switch_y
pin RANGE metal3 [expr {$first - 3.8}] [expr {$switch_y - 2.14}]

# dump and switch-row ground up to the array's ground
via1 [expr {$last + $edge + 0.72}] [expr {$switch_y + 1.2}]
rect metal1 [expr {$last + $edge + 0.42}] [expr {$switch_y - 4.1}] [expr {$last + $edge + 1.02}] [expr {$array_bottom - 1.5}]

# range inverter under the first dummy: PMOS in the well, NMOS below it
set xi [expr {$first - 1.0}]
place $cell(invp) $xi $switch_y
place $cell(invn) $xi [expr {$switch_y - 7.0}]

# PMOS source to VDD
via1 [expr {$xi - 0.22}] [expr {$switch_y - 0.1}]
rect metal2 [expr {$vdd_spine - 0.2}] [expr {$switch_y - 0.26}] [expr {$xi - 0.22}] [expr {$switch_y + 0.06}]
rect metal2 [expr {$vdd_spine - 0.2}] [expr {$switch_y - 0.26}] [expr {$vdd_spine + 0.2}] $vdd_y

# drains to RANGE_B
via1 [expr {$xi + 0.22}] [expr {$switch_y + 0.46}]
via1 [expr {$xi + 0.22}] [expr {$switch_y - 6.85}]
rect metal2 [expr {$xi + 0.22}] [expr {$switch_y + 0.30}] [expr {$xi + 0.82}] [expr {$switch_y + 0.62}]
rect metal2 [expr {$xi + 0.22}] [expr {$switch_y - 7.01}] [expr {$xi + 0.82}] [expr {$switch_y - 6.69}]
rect metal2 [expr {$xi + 0.5}] [expr {$switch_y - 7.01}] [expr {$xi + 0.82}] [expr {$switch_y + 0.62}]

# gates to RANGE on metal3
foreach y [list [expr {$switch_y - 0.64}] [expr {$switch_y - 7.5}]] {
    via1 $xi $y
    via2 $xi $y
}
rect metal3 [expr {$xi - 0.2}] [expr {$switch_y - 7.7}] [expr {$xi + 0.2}] [expr {$switch_y - 0.44}]

# NMOS source to its tap and the ground line
tap psd psc [expr {$xi - 3.0}] [expr {$switch_y - 8.0}] [expr {$xi - 1.5}] [expr {$switch_y - 6.0}]
rect metal1 [expr {$xi - 2.85}] [expr {$switch_y - 7.0}] [expr {$xi - 0.105}] [expr {$switch_y - 6.7}]
rect metal1 [expr {$xi - 2.85}] [expr {$switch_y - 7.9}] [expr {$xi - 2.35}] [expr {$switch_y - 3.6}]

# ------------------------------------------------------------------------------
# Ground pin and save
# ------------------------------------------------------------------------------
pin VSS metal1 [expr {[column_x -1] + 7.0}] [row_y 4]
cellname delete ashmap_core_devices
cellname delete (UNNAMED)
writeall force
gds write ashmap_core
quit -noprompt
