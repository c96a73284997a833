# ============================================================================
# ring.tcl    Layout of the Ovesta three-stage ring
# ============================================================================

# Run from the project root with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ring.tcl

catch {random seed 1}
drc off
load ring -silent
box 0 0 0 0

# ----------------------------------------------------------------------------
# Drawing helpers (microns, snapped to the 5 nm grid)
# ----------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [snap [expr {min($x1, $x2)}]]
    set right  [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top    [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Mirrored frame for the banks: x = ox + xdir u, y = oy + ydir v
set frame {0 0 1 1}

proc frame_xy {u v} {
    lassign $::frame ox oy xdir ydir
    return [list [expr {$ox + $xdir * $u}] [expr {$oy + $ydir * $v}]]
}

proc lrect {layer u1 v1 u2 v2} {
    lassign [frame_xy $u1 $v1] x1 y1
    lassign [frame_xy $u2 $v2] x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

proc device {type params} {
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$params
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $cell
}

# Source and drain strips stay on Metal1, with vias only under the straps,
# because full Metal2 strips double the drain to source coupling.
set fet_options {guard 1 conn_gates 1 viasrc 0 viadrn 0}
set pmos_main   [device sg13_lv_pmos [list w 3.5  l 0.13 nf 4 {*}$fet_options]]
set nmos_main   [device sg13_lv_nmos [list w 3.2  l 0.2  nf 2 {*}$fet_options]]
set pmos_keeper [device sg13_lv_pmos [list w 2.1  l 0.26 nf 1 {*}$fet_options]]
set nmos_keeper [device sg13_lv_nmos [list w 0.96 l 0.26 nf 1 {*}$fet_options]]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set y_pmos     2.8
set y_nmos     8.25
set y_nkeeper  7.65
set y_wrap     5.6
set y_bank     11.01
set spine_gap  1.2
set stage_step [expr {6.73 + $spine_gap}]

set bank_width 25.52
set x_stage0   [expr {$bank_width + 3.0}]

for {set i 0} {$i < 3} {incr i} {
    set cx($i) [expr {$x_stage0 + $i * $stage_step}]
    set kx($i) [expr {$cx($i) + 2.92}]
    set spine(p,$i) [expr {$cx($i) + 4.43}]
    set spine(n,$i) [expr {$spine(p,$i) + $spine_gap}]
}

set x_vss_left  [expr {$x_stage0 - 2.6}]
set x_tail      [expr {$spine(n,2) + 2.0}]
set x_vss_right [expr {$x_tail + 1.1}]
set x_bank_right [expr {$x_vss_right + 0.9 + $bank_width}]

# Band tracks on Metal3 across the middle, bit 4 on top
foreach bit {4 3 2 1 0} y {0.84 0.42 0.0 -0.42 -0.84} {
    set y_band($bit) $y
}

# ----------------------------------------------------------------------------
# Stage halves
# ----------------------------------------------------------------------------

proc strap_via {x y1 y2} {
    foreach layer {via1 via2} {
        rect $layer [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# Side p is drawn above the axis and side n mirrored below it. Each node has
# its own Metal4 spine, and the keepers of one side take their gates from the
# other side's spine.
proc half {side} {
    global cx kx spine y_pmos y_nmos y_nkeeper y_wrap y_bank
    global pmos_main nmos_main pmos_keeper nmos_keeper
    set s [expr {$side eq "p" ? 1 : -1}]
    set other [expr {$side eq "p" ? "n" : "p"}]

    for {set i 0} {$i < 3} {incr i} {
        set c $cx($i)
        set k $kx($i)
        set own $spine($side,$i)
        set cross $spine($other,$i)

        # devices
        place $pmos_main   $c [expr {$s * $y_pmos}]
        place $pmos_keeper $k [expr {$s * $y_pmos}]
        place $nmos_main   $c [expr {$s * $y_nmos}]
        place $nmos_keeper $k [expr {$s * $y_nkeeper}]

        # PMOS drains
        rect m3 [expr {$c - 1.12}] [expr {$s * 1.9}] [expr {$own + 0.2}] [expr {$s * 2.5}]
        foreach x [list [expr {$c - 1.02}] $c [expr {$c + 1.02}] [expr {$k - 0.32}]] {
            strap_via $x [expr {$s * 1.9}] [expr {$s * 2.5}]
        }
        square via3 $own [expr {$s * 2.2}] 0.4

        # PMOS sources and wells to tail
        foreach x [list [expr {$c - 0.51}] [expr {$c + 0.51}]] {
            strap_via $x [expr {$s * 3.15}] [expr {$s * 3.75}]
        }

        # the keeper's gate strip leaves less room above its source
        strap_via [expr {$k + 0.32}] [expr {$s * 3.1}] [expr {$s * 3.65}]
        rect m2 [expr {$k + 0.19}] [expr {$s * 3.1}] [expr {$k + 0.5}] [expr {$s * 3.65}]
        foreach layer {m1 via1 via2} {
            rect $layer [expr {$c + 1.38}] [expr {$s * 3.25}] [expr {$c + 1.68}] [expr {$s * 3.75}]
        }
        rect m1 [expr {$c + 1.45}] [expr {$s * 2.6}] [expr {$k - 0.75}] [expr {$s * 3.0}]

        # NMOS drains
        rect m3 [expr {$c - 0.7}] [expr {$s * 7.35}] [expr {$own + 0.2}] [expr {$s * 7.95}]
        foreach x [list [expr {$c - 0.58}] [expr {$c + 0.58}] [expr {$k - 0.32}]] {
            strap_via $x [expr {$s * 7.35}] [expr {$s * 7.95}]
        }
        square via3 $own [expr {$s * 7.65}] 0.4

        # NMOS sources and substrate to vss
        strap_via $c [expr {$s * 8.55}] [expr {$s * 9.15}]
        foreach layer {m1 via1 via2} {
            rect $layer [expr {$c + 0.94}] [expr {$s * 8.6}] [expr {$c + 1.24}] [expr {$s * 9.1}]
        }
        rect m1 [expr {$c + 1.01}] [expr {$s * 7.45}] [expr {$k - 0.75}] [expr {$s * 7.85}]
        rect m1 [expr {$k + 0.32}] [expr {$s * ($y_nkeeper - 0.15)}] [expr {$k + 0.83}] [expr {$s * ($y_nkeeper + 0.15)}]

        # gate links between the rows
        rect m2 [expr {$c - 0.4}] [expr {$s * 4.7}] [expr {$c + 0.4}] [expr {$s * 6.5}]
        rect m2 [expr {$k - 0.15}] [expr {$s * 4.0}] [expr {$k + 0.15}] [expr {$s * 7.0}]

        # keeper gates from the other side
        rect m3 [expr {$k - 0.2}] [expr {$s * 6.05}] [expr {$cross + 0.2}] [expr {$s * 6.35}]
        rect via2 [expr {$k - 0.15}] [expr {$s * 6.0}] [expr {$k + 0.15}] [expr {$s * 6.4}]
        square via3 $cross [expr {$s * 6.2}] 0.4

        # stage input from the previous node
        if {$i > 0} {
            set previous $spine($side,[expr {$i - 1}])
            rect m3 [expr {$previous - 0.2}] [expr {$s * 5.45}] [expr {$c + 0.2}] [expr {$s * 5.75}]
            square via3 $previous [expr {$s * $y_wrap}] 0.4
            rect via2 [expr {$c - 0.15}] [expr {$s * 5.4}] [expr {$c + 0.15}] [expr {$s * 5.8}]
        }

        # node spine
        set top [expr {$i < 2 ? $y_bank + 0.2 : 7.85}]
        rect m4 [expr {$own - 0.2}] [expr {$s * -6.4}] [expr {$own + 0.2}] [expr {$s * $top}]
        if {$i < 2} {
            square via4 $own [expr {$s * $y_bank}] 0.4
            square via5 $own [expr {$s * $y_bank}] 0.62
        }
    }

    # Output wrapped back to the first stage on Metal5. Both wraps run to the
    # outer spine, so outp and outn carry the same length of line.
    set last $spine($side,2)
    set c $cx(0)
    rect m5 [expr {$c - 0.3}] [expr {$s * 5.3}] [expr {$spine(n,2) + 0.3}] [expr {$s * 5.9}]
    square via4 $last [expr {$s * $y_wrap}] 0.4
    square via4 $c [expr {$s * $y_wrap}] 0.4
    square via3 $c [expr {$s * $y_wrap}] 0.4
    rect via2 [expr {$c - 0.15}] [expr {$s * 5.4}] [expr {$c + 0.15}] [expr {$s * 5.8}]
}

half p
half n

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

set core_left  [expr {$cx(0) - 1.7}]
set x_well_right [expr {$kx(2) + 1.29}]
rect nwell [expr {$cx(0) - 1.99}] -5.6 $x_well_right 5.6

foreach s {1 -1} {
    # tail strap
    rect m3 $core_left [expr {$s * 3.1}] [expr {$x_tail + 0.4}] [expr {$s * 3.9}]
    square via3 $x_tail [expr {$s * 3.5}] 0.6

    # vss strap
    rect m3 [expr {$x_vss_left - 0.3}] [expr {$s * 8.55}] [expr {$x_vss_right + 0.3}] [expr {$s * 9.15}]
    square via3 $x_vss_left  [expr {$s * 8.85}] 0.5
    square via3 $x_vss_right [expr {$s * 8.85}] 0.5
}
rect m4 [expr {$x_tail - 0.4}] -3.9 [expr {$x_tail + 0.4}] 3.9
rect m4 [expr {$x_vss_left - 0.3}] -9.15 [expr {$x_vss_left + 0.3}] 9.15
rect m4 [expr {$x_vss_right - 0.3}] -9.15 [expr {$x_vss_right + 0.3}] 9.15

# ----------------------------------------------------------------------------
# Band banks
# ----------------------------------------------------------------------------

# Unit capacitors in rows of 3.3 um, so that the TopMetal1 rows keep their
# 1.64 um spacing. Each bit has its own Metal5 plate, and its switches sit
# in one group below the plate.
set mim_size    1.42
set mim_columns {4 {0.6 2.62 4.64 6.66} 3 {9.88 11.90} 2 {15.12} 1 {18.34} 0 {21.56}}
set mim_rows    {4 4 3 4 2 4 1 2 0 1}
set plates      {4 {0 8.68} 3 {9.28 13.92} 2 {14.52 17.14} 1 {17.74 20.36} 0 {20.96 23.58}}
set switch_start {4 0.2 3 9.9 2 15.06 1 17.94 0 21.0}
set switch_drain {4 7 3 3 2 1 1 1 0 1}

set y_switch 1.7
set y_mim    3.7
set row_step 3.3
set finger   0.57

proc bank {ox oy xdir ydir u_bar} {
    global mim_size mim_columns mim_rows plates switch_start switch_drain
    global y_switch y_mim row_step finger y_band
    set ::frame [list $ox $oy $xdir $ydir]
    set v $y_switch

    foreach {bit columns} $mim_columns {
        set rows [dict get $mim_rows $bit]
        lassign [dict get $plates $bit] plate_left plate_right
        set plate_top [expr {$y_mim + ($rows - 1) * $row_step + $mim_size + 0.6}]
        lrect m5 $plate_left [expr {$v + 0.25}] $plate_right $plate_top

        # unit capacitors
        foreach u $columns {
            for {set r 0} {$r < $rows} {incr r} {
                set bottom [expr {$y_mim + $r * $row_step}]
                lrect mimcap $u $bottom [expr {$u + $mim_size}] [expr {$bottom + $mim_size}]
                lrect mimcc [expr {$u + 0.14}] [expr {$bottom + 0.14}] \
                    [expr {$u + $mim_size - 0.14}] [expr {$bottom + $mim_size - 0.14}]
            }
        }

        # switches: one diffusion a bit, sources at both ends
        set fingers [expr {1 << $bit}]
        set start [dict get $switch_start $bit]
        set end [expr {$start + $fingers * $finger}]
        lrect ndiff $start [expr {$v - 0.075}] $end [expr {$v + 0.075}]
        for {set j 0} {$j <= $fingers} {incr j} {
            set u [expr {$start + $j * $finger}]
            lrect ndiff [expr {$u - 0.15}] [expr {$v - 0.15}] [expr {$u + 0.15}] [expr {$v + 0.15}]
            lrect ndiffc [expr {$u - 0.08}] [expr {$v - 0.08}] [expr {$u + 0.08}] [expr {$v + 0.08}]
            if {$j % 2} {
                lrect m1 [expr {$u - 0.13}] [expr {$v - 0.08}] [expr {$u + 0.13}] [expr {$v + 0.7}]
                lrect via1 [expr {$u - 0.13}] [expr {$v + 0.4}] [expr {$u + 0.13}] [expr {$v + 0.7}]
            } else {
                lrect m1 [expr {$u - 0.13}] [expr {$v - 0.08}] [expr {$u + 0.13}] [expr {$v + 1.3}]
            }
        }
        for {set j 0} {$j < $fingers} {incr j} {
            set u [expr {$start + ($j + 0.5) * $finger}]
            lrect poly [expr {$u - 0.065}] [expr {$v - 0.52}] [expr {$u + 0.065}] [expr {$v + 0.255}]
            lrect poly [expr {$u - 0.15}] [expr {$v - 0.52}] [expr {$u + 0.15}] [expr {$v - 0.22}]
            lrect pc [expr {$u - 0.08}] [expr {$v - 0.45}] [expr {$u + 0.08}] [expr {$v - 0.29}]
        }
        set first_gate [expr {$start + 0.5 * $finger}]
        set last_gate [expr {$end - 0.5 * $finger}]
        lrect m1 [expr {$first_gate - 0.15}] [expr {$v - 0.45}] [expr {$last_gate + 0.15}] [expr {$v - 0.29}]

        # drains to the plate
        set first_drain [expr {$start + $finger}]
        set last_drain [expr {$start + ($fingers == 1 ? 1 : $fingers - 1) * $finger}]
        lrect m2 [expr {$first_drain - 0.13}] [expr {$v + 0.4}] [expr {$last_drain + 0.13}] [expr {$v + 0.7}]
        set u [expr {$start + [dict get $switch_drain $bit] * $finger}]
        foreach layer {via2 via3 via4} {
            lrect $layer [expr {$u - 0.2}] [expr {$v + 0.3}] [expr {$u + 0.2}] [expr {$v + 0.7}]
        }

        # gate stub down to the band track
        lassign [frame_xy $last_gate 0] x_gate
        rect m1 [expr {$x_gate - 0.13}] [expr {$ydir * ($v - 0.45)}] [expr {$x_gate + 0.13}] $y_band($bit)
        foreach layer {via1 via2} {
            rect $layer [expr {$x_gate - 0.13}] [expr {$y_band($bit) - 0.1}] [expr {$x_gate + 0.13}] [expr {$y_band($bit) + 0.1}]
        }
        rect m2 [expr {$x_gate - 0.4}] [expr {$y_band($bit) - 0.1}] [expr {$x_gate + 0.4}] [expr {$y_band($bit) + 0.1}]
        set ::gate_x($bit,$xdir) $x_gate
    }

    # substrate taps along the switches
    lrect psubdiff 0 [expr {$v + 0.95}] 23.58 [expr {$v + 1.35}]
    lrect psc 0.1 [expr {$v + 1.07}] 23.48 [expr {$v + 1.23}]
    lrect m1 0 [expr {$v + 1.0}] 23.58 [expr {$v + 1.3}]

    # TopMetal1 rows and spine, row 2 continued to the node spine
    foreach r {0 1 2 3} {
        set centre [expr {$y_mim + $r * $row_step + $mim_size / 2.0}]
        set right 25.52
        if {$r == 2} {set right $u_bar}
        lrect m6 0.49 [expr {$centre - 0.82}] $right [expr {$centre + 0.82}]
    }
    lrect m6 23.88 [expr {$y_mim + $mim_size / 2.0 - 0.82}] 25.52 \
        [expr {$y_mim + 3 * $row_step + $mim_size / 2.0 + 0.82}]
}

# Left banks for nodes a, right banks for nodes b
bank 0 0 1 1 [expr {$spine(p,0) + 0.82}]
bank 0 0 1 -1 [expr {$spine(n,0) + 0.82}]
bank $x_bank_right 0 -1 1 [expr {$x_bank_right - $spine(p,1) + 0.82}]
bank $x_bank_right 0 -1 -1 [expr {$x_bank_right - $spine(n,1) + 0.82}]

# tap strips to the vss verticals
foreach s {1 -1} {
    set y [expr {$s * ($y_switch + 1.15)}]
    rect m1 23.5 [expr {$y - 0.15}] [expr {$x_vss_left + 0.3}] [expr {$y + 0.15}]
    rect m1 [expr {$x_vss_right - 0.3}] [expr {$y - 0.15}] [expr {$x_bank_right - 23.5}] [expr {$y + 0.15}]
    foreach x [list $x_vss_left $x_vss_right] {
        foreach layer {via1 via2 via3} {
            square $layer $x $y 0.4
        }
    }
}

# band tracks
foreach bit {4 3 2 1 0} {
    rect m3 [expr {$gate_x($bit,1) - 0.4}] [expr {$y_band($bit) - 0.1}] \
        [expr {$gate_x($bit,-1) + 0.4}] [expr {$y_band($bit) + 0.1}]
}

# ----------------------------------------------------------------------------
# Ports, in the schematic's order
# ----------------------------------------------------------------------------

# vdd reaches no device in this cell, so its pin is a bare pad
pin vdd  m3 [expr {$cx(0) - 0.3}] 12.6 [expr {$cx(0) + 0.3}] 13.2 1
pin vss  m4 [expr {$x_vss_left - 0.3}] -0.3 [expr {$x_vss_left + 0.3}] 0.3 2
pin tail m4 [expr {$x_tail - 0.4}] -0.4 [expr {$x_tail + 0.4}] 0.4 3
set index 4
foreach bit {4 3 2 1 0} {
    set x [expr {$x_stage0 - 1.3}]
    pin band\[$bit\] m3 [expr {$x - 0.3}] [expr {$y_band($bit) - 0.1}] [expr {$x + 0.3}] [expr {$y_band($bit) + 0.1}] $index
    incr index
}
pin outp m5 [expr {$spine(p,2) - 0.3}] [expr {$y_wrap - 0.3}] [expr {$spine(p,2) + 0.3}] [expr {$y_wrap + 0.3}] 9
pin outn m5 [expr {$spine(n,2) - 0.3}] [expr {-$y_wrap - 0.3}] [expr {$spine(n,2) + 0.3}] [expr {-$y_wrap + 0.3}] 10

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ring.gds
quit -noprompt
