# SOKO core from the kit's device generators, written into build/layout (make layout)

# Device sizes, as in the schematic
# Widths are totals over all fingers and sections, as netgen compares them.
set size {
    pair_w       20
    pair_l       0.5
    pair_nf      4
    swing_w      20
    swing_l      0.5
    sink_units   42
    sink_unit_w  1
    sink_l       2
    cas_w        21
    cas_l        0.5
    tailcas_w    64
    tailcas_l    0.5
    tail_w       64
    tail_l       1
    tail_nf      8
    res_w        0.69
    r1_l         50
    r_l          37
    c0_side      27.2
    preset_w     1
    preset_l     0.15
}
dict for {key value} $size {set $key $value}

# Cells are saved by their bare names, so Magic runs inside the output folder.
set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir
file delete {*}[glob -nocomplain *.mag *.gds]

# ---------------------------------------------------------------------------
# Drawing primitives (all coordinates in um)

proc snap5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [snap5 $value]]
}

proc setbox {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# a wire of the given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

proc via_at {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# via stack from the lower metal up to the upper metal (1 to 4)
proc stack {x y from to} {
    set vias {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via_at [lindex $vias [expr {$level - 1}]] $x $y
    }
}

proc ptap {x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::subconn_draw
    setbox $x1 $y1 $x2 $y2
    sky130::mcon_draw
}

proc port_label {name layer x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c [dict get {m1 metal1 m2 metal2 m3 metal3} $layer]
    port make
}

# ---------------------------------------------------------------------------
# Devices from the kit's generators, one cell for each size

set device_gate {}

proc device_cell {kind parameters} {
    global device_gate
    set name [string map {sky130_fd_pr__ "" . p} $kind]
    dict for {key value} $parameters {append name _$key[string map {. p} $value]}
    if {[dict exists $device_gate $name]} {return $name}
    load $name -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
    save $name
    select top cell
    if {[string match *fet* $kind]} {
        select area [expr {[string match *pfet* $kind] ? "pfet" : "nfet"}]
        set gate {}
        foreach value [select bbox] {lappend gate [magic::i2u $value]}
        dict set device_gate $name $gate
    } else {
        dict set device_gate $name {}
    }
    select clear
    return $name
}

proc place {cell x y {orient ""}} {
    global top
    load $top -silent
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# A transistor placed by its diffusion's top-left corner. Returns its geometry: the
# centres of the source/drain strips, the gate spans and the top gate-contact row.
proc mos {kind w l nf xleft ytop} {
    global device_gate
    set cell [device_cell sky130_fd_pr__$kind [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    lassign [dict get $device_gate $cell] gx1 gy1 gx2 gy2
    place $cell [expr {$xleft - ($gx1 - 0.29)}] [expr {$ytop - $gy2}]
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {lappend strips [snap5 [expr {$xleft + 0.145 + $i * $pitch}]]}
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set left [expr {$xleft + 0.29 + $i * $pitch}]
        lappend gates [list [snap5 $left] [snap5 [expr {$left + $l}]]]
    }
    if {$l >= 0.33} {
        set pad [list [expr {[lindex $gates 0 0] + 0.02}] [expr {$ytop + 0.16}] \
            [expr {[lindex $gates end 1] - 0.02}] [expr {$ytop + 0.39}]]
    } else {
        set middle [expr {([lindex $gates 0 0] + [lindex $gates end 1]) / 2.0}]
        set pad [list [expr {$middle - 0.145}] [expr {$ytop + 0.205}] \
            [expr {$middle + 0.145}] [expr {$ytop + 0.435}]]
    }
    return [dict create strips $strips gates $gates pad $pad ytop $ytop w $w \
        xleft $xleft xright [snap5 [expr {$xleft + $nf * $pitch + 0.29}]]]
}

proc mos_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# m2 strap level k inside a device, counted down from the top of its diffusion
proc level_y {device k} {
    set pitch [expr {[dict get $device w] >= 4.0 ? 1.2 : 0.64}]
    return [expr {[dict get $device ytop] - 0.18 - $k * $pitch}]
}

# join the gate contacts of a device into one m1 bar
proc gate_bar {device} {
    lassign [dict get $device pad] x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 $y2
}

# via1 on the listed strips at level k, and the m2 bar over them from x1 to x2
proc strap {device indices k x1 x2} {
    set y [level_y $device $k]
    foreach i $indices {via_at via1 [lindex [dict get $device strips] $i] $y}
    wire m2 0.36 $x1 $y $x2 $y
    return $y
}

# source strips run down onto the tap bar below the device
proc drop {device indices} {
    set bottom [expr {[dict get $device ytop] - [dict get $device w]}]
    foreach i $indices {
        set x [lindex [dict get $device strips] $i]
        rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$bottom - 0.6}]
    }
}

proc tap_bar {device indices x1 x2} {
    set bottom [expr {[dict get $device ytop] - [dict get $device w]}]
    drop $device $indices
    rect m1 $x1 [expr {$bottom - 0.4}] $x2 [expr {$bottom - 0.8}]
    ptap [expr {$x1 + 0.2}] [expr {$bottom - 0.685}] [expr {$x2 - 0.2}] [expr {$bottom - 0.515}]
    return [expr {$bottom - 0.6}]
}

# a dummy: gate bridged to its first strip, every strip on the tap bar
proc dummy_ties {device} {
    set x0 [lindex [dict get $device strips] 0]
    set ytop [dict get $device ytop]
    gate_bar $device
    lassign [dict get $device pad] px1 py1 px2 py2
    rect m1 [expr {$x0 - 0.115}] $ytop [expr {$x0 + 0.115}] $py2
    rect m1 [expr {$x0 - 0.115}] $py1 [expr {$px1 + 0.1}] $py2
}

proc strip_indices {device parity} {
    set result {}
    set count [llength [dict get $device strips]]
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == $parity} {lappend result $i}
    }
    return $result
}

# roles of the strips of a section drawn on the right of the axis are mirrored
proc drain_strips {device side} {
    set nf [expr {[llength [dict get $device strips]] - 1}]
    return [strip_indices $device [expr {$side > 0 ? $nf % 2 : 0}]]
}

proc source_strips {device side} {
    set nf [expr {[llength [dict get $device strips]] - 1}]
    return [strip_indices $device [expr {$side > 0 ? 1 - $nf % 2 : 1}]]
}

# a straight res_high_po strip centred on x, its lower contact's bottom at ybottom
proc res_strip {l x ybottom} {
    global res_w
    set tag [string map {. p} [format %.2f $res_w]]
    set cell [device_cell sky130_fd_pr__res_high_po_$tag [list l $l nx 1 guard 0]]
    set body [expr {($l - 0.16) / 2.0}]
    set y [expr {$ybottom + $body + 2.13}]
    place $cell $x $y
    return [dict create x $x bottom_pad [list [expr {$y - $body - 2.13}] [expr {$y - $body - 0.025}]] \
        top_pad [list [expr {$y + $body + 0.025}] [expr {$y + $body + 2.13}]]]
}

# ---------------------------------------------------------------------------
# Floorplan, symmetric about x = 0; side -1 is S1, side +1 is S2

set top soko_core
load $top -silent
tech unlock *

set swing_nf 2
set swing_fw [expr {$swing_w / 2.0 / $swing_nf}]
set cas_fw [expr {$cas_w / 2.0 / 2}]
set tail_fw [expr {$tail_w / 2.0 / ($tail_nf / 2)}]
set tailcas_fw [expr {$tailcas_w / 2.0 / ($tail_nf / 2)}]
set pair_fw [expr {$pair_w / $pair_nf}]
set sink_big [expr {($sink_units + 3) / 4}]
set sink_small [expr {$sink_units / 2 - $sink_big}]

set gap 0.6
set c0_contact 5
set res_pitch [expr {$res_w + 0.48}]
set cap_inner 2.13
set s_bus_x [snap5 [expr {$cap_inner + $c0_side / 2.0}]]
set e_x 5.5
set d_x 1.2

set y_cap_bottom [expr {-$c0_side - 0.4}]
set y_s1_cross [expr {$y_cap_bottom - 1.6}]
set y_s2_cross [expr {$y_s1_cross - 1.4}]
set y_preset [expr {$y_s2_cross - 3.6}]
set y_dnw_top [expr {$y_preset - 7.5}]
set y_pair [expr {$y_dnw_top - 2.0}]
set y_dnw_bottom [expr {$y_pair - $pair_fw - 2.3}]
set y_swing [expr {$y_dnw_bottom - 5.5}]
set y_cas [expr {$y_swing - $swing_fw - 2.5}]
set y_row1 [expr {$y_cas - max($cas_fw, $tailcas_fw) - 2.5}]
set y_row2 [expr {$y_row1 - $sink_unit_w - 2.0}]
set y_res_top [expr {min($y_row2 - $sink_unit_w - 1.8, $y_row1 - $tail_fw - 1.2)}]
set y_res_bottom [expr {$y_res_top - $r1_l - 4.1}]

# sink array columns, trunks at the edges
set big_width [mos_width $sink_l $sink_big]
set small_width [mos_width $sink_l $sink_small]
set row_span [expr {2 * $big_width + 2 * $small_width + 3 * $gap}]
set section_left [list [expr {-$row_span / 2.0}] \
    [expr {-$row_span / 2.0 + $big_width + $gap}] \
    [expr {$gap / 2.0}] \
    [expr {$gap / 2.0 + $small_width + $gap}]]
set section_centre {}
foreach left $section_left width [list $big_width $small_width $small_width $big_width] {
    lappend section_centre [expr {$left + $width / 2.0}]
}
set dummy_width [mos_width $sink_l 1]
set array_edge [expr {$row_span / 2.0 + $gap + $dummy_width}]
set tail_width [mos_width $tail_l [expr {$tail_nf / 2}]]
set tail_centre [snap5 [expr {$array_edge + 0.8 + $tail_width / 2.0}]]
set q_x [snap5 [expr {$row_span / 2.0 + $gap + $dummy_width / 2.0}]]
set vss_x [snap5 [expr {$tail_centre + $tail_width / 2.0 + 2.0}]]
set vdd_x [expr {$vss_x + 2.5}]


# ---------------------------------------------------------------------------
# C0: two MIM squares on the axis, each side's top plate on its own half.
# S1 reaches the right square's bottom plate on metal4 under the squares, and S2
# the left square's bottom plate on metal3 below that, so the two crossings are equal.

set cap [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $c0_side l $c0_side ccov $c0_contact]]
set cap_centre [expr {$cap_inner + $c0_side / 2.0 - 0.73}]
set cap_y [expr {-$c0_side / 2.0 - 0.2}]
place $cap [expr {-$cap_centre}] $cap_y
place $cap $cap_centre $cap_y h
load $top -silent

set plate_bottom [expr {$cap_y - $c0_side / 2.0 + 0.195}]
set strip_bottom [expr {$cap_y - $c0_side / 2.0 - 0.14}]
foreach side {-1 1} {
    set tab_x [expr {$side * $s_bus_x}]
    set strip_x [expr {-$side * 0.73}]
    if {$side < 0} {
        rect m4 [expr {$tab_x - 0.4}] [expr {$plate_bottom + 0.4}] [expr {$tab_x + 0.4}] [expr {$y_s1_cross - 0.4}]
        wire m4 0.8 $tab_x $y_s1_cross 0.97 $y_s1_cross
        rect m4 0.49 $strip_bottom 0.97 [expr {$y_s1_cross - 0.4}]
        via_at via3 $tab_x $y_s1_cross
    } else {
        rect m4 [expr {$tab_x - 0.4}] [expr {$plate_bottom + 0.4}] [expr {$tab_x + 0.4}] [expr {$y_s2_cross - 0.4}]
        wire m3 0.8 -0.97 $y_s2_cross $tab_x $y_s2_cross
        rect m3 -0.97 $y_cap_bottom -0.49 [expr {$y_s2_cross - 0.4}]
        via_at via3 $tab_x $y_s2_cross
    }
}

# ---------------------------------------------------------------------------
# Preset and its twin in one guarded n-well

set preset_width [mos_width $preset_l 1]
set preset [mos pfet_01v8 $preset_w $preset_l 1 [expr {-1.6}] $y_preset]
set twin [mos pfet_01v8 $preset_w $preset_l 1 [expr {1.6 - $preset_width}] $y_preset]
load $top -silent
set ring_bottom [expr {$y_preset - $preset_w - 1.0}]
setbox -2.6 $ring_bottom 2.6 [expr {$y_preset + 1.2}]
sky130::nwell_draw
set ring_y [expr {$ring_bottom - 0.03}]
setbox -2.0 [expr {$ring_y - 0.085}] 2.0 [expr {$ring_y + 0.085}]
sky130::mcon_draw

foreach {device side} [list $preset -1 $twin 1] {
    set outer [lindex [dict get $device strips] [expr {$side < 0 ? 0 : 1}]]
    set inner [lindex [dict get $device strips] [expr {$side < 0 ? 1 : 0}]]
    rect m1 [expr {$inner - 0.115}] [expr {$y_preset - $preset_w}] [expr {$inner + 0.115}] $ring_y
    set y [level_y $device 0]
    via_at via1 $outer $y
    wire m2 0.36 $outer $y [expr {$side * $s_bus_x}] $y
    via_at via2 [expr {$side * $s_bus_x}] $y
}
gate_bar $preset
lassign [dict get $preset pad] px1 py1 px2 py2
rect m1 $px1 $py1 $px2 [expr {$py2 + 0.4}]
port_label RUN m1 [expr {($px1 + $px2) / 2}] [expr {$py2 + 0.2}]
set twin_source [lindex [dict get $twin strips] 0]
lassign [dict get $twin pad] px1 py1 px2 py2
rect m1 $px1 $py1 $px2 $py2
rect m1 [expr {$twin_source - 0.115}] $y_preset [expr {$twin_source + 0.115}] $py2
wire m1 0.4 [expr {-$vdd_x}] $ring_y $vdd_x $ring_y

# ---------------------------------------------------------------------------
# Timing pair: two p-wells in one deep n-well, split by an n-well strip

set pair_width [mos_width $pair_l $pair_nf]
set pair_centre [expr {1.6 + $pair_width / 2.0}]
set dnw_x [snap5 [expr {1.6 + $pair_width + 0.6 + 1.03}]]
setbox [expr {-$dnw_x}] $y_dnw_bottom $dnw_x $y_dnw_top
sky130::deep_nwell_draw
rect nwell -1.0 $y_dnw_bottom 1.0 $y_dnw_top
rect pwell [expr {-$dnw_x + 1.03}] [expr {$y_dnw_bottom + 1.03}] -1.0 [expr {$y_dnw_top - 1.03}]
rect pwell 1.0 [expr {$y_dnw_bottom + 1.03}] [expr {$dnw_x - 1.03}] [expr {$y_dnw_top - 1.03}]
set ring_y [expr {$y_dnw_bottom - 0.03}]
setbox [expr {0.5 - $dnw_x}] [expr {$ring_y - 0.085}] [expr {$dnw_x - 0.5}] [expr {$ring_y + 0.085}]
sky130::mcon_draw
wire m1 0.4 [expr {-$vdd_x}] $ring_y $vdd_x $ring_y

foreach side {-1 1} {
    set centre [expr {$side * $pair_centre}]
    set device [mos nfet_01v8 $pair_fw $pair_l $pair_nf [expr {$centre - $pair_width / 2.0}] $y_pair]
    load $top -silent
    set left [dict get $device xleft]
    set right [dict get $device xright]

    # source and p-well on one bar, out to the S bus
    set y [tap_bar $device [strip_indices $device 1] $left $right]
    wire m1 0.4 $centre $y [expr {$side * $s_bus_x}] $y
    stack [expr {$side * $s_bus_x}] $y 1 3

    # drain to the stage-1 load
    set y [strap $device [strip_indices $device 0] 0 $left $right]
    wire m2 0.36 $centre $y [expr {$side * $d_x}] $y
    via_at via2 [expr {$side * $d_x}] $y

    # gate from the swing load
    gate_bar $device
    set y [expr {[lindex [dict get $device pad] 3] + 0.7}]
    rect m1 [expr {$centre - 0.15}] [lindex [dict get $device pad] 1] [expr {$centre + 0.15}] $y
    via_at via1 $centre $y
    wire m2 0.36 $centre $y [expr {$side * $e_x}] $y
    via_at via2 [expr {$side * $e_x}] $y
    set top_of_e($side) $y
    set top_of_d($side) [level_y $device 0]
}

# ---------------------------------------------------------------------------
# Swing pair M3/M4: dummy A B B A dummy, each A or B a two-finger device

set swing_width [mos_width $swing_l $swing_nf]
set span [expr {6 * $swing_width + 5 * $gap}]
set x [expr {-$span / 2.0}]
foreach role {dummy A B B A dummy} {
    lappend swing [list $role [mos nfet_01v8 $swing_fw $swing_l $swing_nf $x $y_swing]]
    set x [expr {$x + $swing_width + $gap}]
}
load $top -silent
set first [lindex $swing 1 1]
set last [lindex $swing 4 1]
set a_left [lindex [dict get $first strips] 0]
set a_right [lindex [dict get $last strips] end]
foreach item $swing {
    lassign $item role device
    switch $role {
        dummy {dummy_ties $device}
        A {
            strap $device {0 2} 0 [expr {-$e_x - 0.2}] [expr {$e_x + 0.2}]
            strap $device {1} 2 [expr {-$tail_centre + 0.8}] [expr {$tail_centre - 0.8}]
            gate_bar $device
            lassign [dict get $device pad] px1 py1 px2 py2
            set middle [expr {($px1 + $px2) / 2.0}]
            rect m1 [expr {$middle - 0.15}] $py1 [expr {$middle + 0.15}] [expr {$py2 + 0.7}]
            via_at via1 $middle [expr {$py2 + 0.55}]
        }
        B {
            strap $device {0 2} 1 [expr {-$e_x - 0.2}] [expr {$e_x + 0.2}]
            strap $device {1} 2 [expr {-$tail_centre + 0.8}] [expr {$tail_centre - 0.8}]
            gate_bar $device
        }
    }
}
set tap_y [tap_bar [lindex $swing 0 1] {0 1 2} [expr {-$span / 2.0 - 0.2}] [expr {$span / 2.0 + 0.2}]]
drop [lindex $swing end 1] {0 1 2}
wire m1 0.4 [expr {-$vss_x}] $tap_y $vss_x $tap_y
foreach side {-1 1} {stack [expr {$side * $vss_x}] $tap_y 1 3}
set swing_tap_y $tap_y

# A gates (D1) on metal2 above, B gates (D2) joined on metal1
set a_pad_y [expr {[lindex [dict get $first pad] 3] + 0.55}]
wire m2 0.36 [expr {$a_left - 0.2}] $a_pad_y [expr {$a_right + 0.2}] $a_pad_y
via_at via2 [expr {-$d_x}] $a_pad_y
lassign [dict get [lindex $swing 2 1] pad] bx1 by1 bx2 by2
lassign [dict get [lindex $swing 3 1] pad] cx1 cy1 cx2 cy2
rect m1 $bx1 $by1 $cx2 $cy2
set b_pad_y [expr {$by2 + 1.11}]
rect m1 [expr {$d_x - 0.15}] $by1 [expr {$d_x + 0.15}] [expr {$b_pad_y + 0.13}]
stack $d_x $b_pad_y 1 3

set e1_y [level_y $first 0]
set e2_y [level_y $first 1]
set tail_y [level_y $first 2]
via_at via2 [expr {-$e_x}] $e1_y
via_at via2 $e_x $e2_y
port_label E1 m2 [expr {-$e_x}] $e1_y
port_label E2 m2 $e_x $e2_y

# ---------------------------------------------------------------------------
# Cascodes: A B B A above the first sink row, tail cascode halves at both ends

set cas_width [mos_width $cas_l 2]
set cas_ends [expr {[lindex $section_centre end] + $cas_width / 2.0 + 0.2}]
foreach centre $section_centre role {A B B A} {
    set device [mos nfet_01v8 $cas_fw $cas_l 2 [expr {$centre - $cas_width / 2.0}] $y_cas]
    load $top -silent
    set drain_level [expr {$role eq "A" ? 0 : 1}]
    set source_level [expr {$role eq "A" ? 2 : 3}]
    strap $device {0 2} $drain_level [expr {-$cas_ends}] $cas_ends
    if {$role eq "A"} {
        strap $device {1} $source_level [expr {-$q_x - 0.2}] $cas_ends
    } else {
        strap $device {1} $source_level [expr {-$cas_ends}] [expr {$q_x + 0.2}]
    }
}
set tailcas_width [mos_width $tailcas_l [expr {$tail_nf / 2}]]
foreach side {-1 1} {
    set centre [expr {$side * $tail_centre}]
    set device [mos nfet_01v8 $tailcas_fw $tailcas_l [expr {$tail_nf / 2}] [expr {$centre - $tailcas_width / 2.0}] $y_cas]
    load $top -silent
    set left [dict get $device xleft]
    set right [dict get $device xright]
    set y [strap $device [strip_indices $device 0] 0 $left $right]
    set x [expr {$centre - $side * 1.0}]
    wire m3 0.4 $x $tail_y $x $y
    via_at via2 $x $tail_y
    via_at via2 $x $y
    set y [strap $device [strip_indices $device 1] 1 $left $right]
    set qt_x($side) [expr {$centre + $side * 1.0}]
    set qt_top($side) $y
    via_at via2 $qt_x($side) $y
    set cas_gate_top [lindex [dict get $device pad] 3]
    set tailcas($side) $device
}
set cas_pad_bottom [expr {$y_cas + 0.16}]
rect m1 [expr {-$tail_centre - $tailcas_width / 2.0 + 0.3}] $cas_pad_bottom \
    [expr {$tail_centre + $tailcas_width / 2.0 - 0.3}] $cas_gate_top
port_label NCAS m1 0 [expr {($cas_pad_bottom + $cas_gate_top) / 2.0}]

set s1_cas_y [expr {$y_cas - 0.18}]
set s2_cas_y [expr {$y_cas - 1.38}]
set q1_cas_y [expr {$y_cas - 2.58}]
set q2_cas_y [expr {$y_cas - 3.78}]

# S buses from the C0 crossings to the cascode drains
wire m3 0.4 [expr {-$s_bus_x}] $y_s1_cross [expr {-$s_bus_x}] $s1_cas_y
wire m3 0.4 $s_bus_x $y_s2_cross $s_bus_x $s2_cas_y
via_at via2 [expr {-$s_bus_x}] $s1_cas_y
via_at via2 $s_bus_x $s2_cas_y
port_label S1 m3 [expr {-$s_bus_x}] [expr {$y_s1_cross - 2.0}]
port_label S2 m3 $s_bus_x [expr {$y_s2_cross - 2.0}]

# ---------------------------------------------------------------------------
# Sinks: two rows in common centroid, A B B A over B A A B, dummies at the ends,
# the tail sink halves beside them

set rows [list [list $y_row1 {A B B A}] [list $y_row2 {B A A B}]]
foreach row $rows {
    lassign $row ytop roles
    set devices {}
    foreach left $section_left role $roles index {0 1 2 3} {
        set nf [expr {$index == 0 || $index == 3 ? $sink_big : $sink_small}]
        lappend devices [list $role [expr {$index < 2 ? -1 : 1}] \
            [mos nfet_01v8 $sink_unit_w $sink_l $nf $left $ytop]]
    }
    set dummies [list [mos nfet_01v8 $sink_unit_w $sink_l 1 [expr {-$array_edge}] $ytop] \
        [mos nfet_01v8 $sink_unit_w $sink_l 1 [expr {$array_edge - $dummy_width}] $ytop]]
    load $top -silent

    set q1_left [expr {-$q_x - 0.2}]
    set q2_right [expr {$q_x + 0.2}]
    set q1_right -1e9
    set q2_left 1e9
    foreach item $devices {
        lassign $item role side device
        set strips [dict get $device strips]
        if {$role eq "A"} {
            set q1_right [expr {max($q1_right, [lindex $strips end] + 0.2)}]
        } else {
            set q2_left [expr {min($q2_left, [lindex $strips 0] - 0.2)}]
        }
    }
    foreach item $devices {
        lassign $item role side device
        if {$role eq "A"} {
            strap $device [drain_strips $device $side] 0 $q1_left $q1_right
        } else {
            strap $device [drain_strips $device $side] 1 $q2_left $q2_right
        }
        gate_bar $device
    }
    set first_pad [dict get [lindex $devices 0 2] pad]
    set last_pad [dict get [lindex $devices end 2] pad]
    rect m1 [lindex $first_pad 0] [lindex $first_pad 1] [lindex $last_pad 2] [lindex $last_pad 3]

    # sources and dummies on the row's tap bar
    set bottom [expr {$ytop - $sink_unit_w}]
    foreach item $devices {
        lassign $item role side device
        foreach i [source_strips $device $side] {
            set x [lindex [dict get $device strips] $i]
            rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$bottom - 0.6}]
        }
    }
    foreach device $dummies {
        dummy_ties $device
        foreach x [dict get $device strips] {
            rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$bottom - 0.6}]
        }
    }
    set tap_y [expr {$bottom - 0.6}]
    rect m1 [expr {-$array_edge - 0.3}] [expr {$bottom - 0.4}] [expr {$array_edge + 0.3}] [expr {$bottom - 0.8}]
    ptap [expr {-$array_edge}] [expr {$bottom - 0.685}] $array_edge [expr {$bottom - 0.515}]
    foreach side {-1 1} {
        set x [expr {$side * ($array_edge + 0.1)}]
        via_at via1 $x $tap_y
        wire m2 0.36 $x $tap_y [expr {$side * $vss_x}] $tap_y
        via_at via2 [expr {$side * $vss_x}] $tap_y
    }

    # Q buses to the cascode sources, NBT to the first row's gate bar
    via_at via2 [expr {-$q_x}] [expr {$ytop - 0.18}]
    via_at via2 $q_x [expr {$ytop - 0.82}]
    set gate_stub_y [expr {$ytop + 0.9}]
    foreach side {-1 1} {
        set x [expr {$side * 10.0}]
        rect m1 [expr {$x - 0.15}] [expr {$ytop + 0.16}] [expr {$x + 0.15}] [expr {$gate_stub_y + 0.13}]
        stack $x $gate_stub_y 1 3
    }
    set row_gate_stub($ytop) $gate_stub_y
}
wire m3 0.4 [expr {-$q_x}] [expr {$y_row2 - 0.18}] [expr {-$q_x}] $q1_cas_y
wire m3 0.4 $q_x [expr {$y_row2 - 0.82}] $q_x $q2_cas_y
via_at via2 [expr {-$q_x}] $q1_cas_y
via_at via2 $q_x $q2_cas_y
foreach side {-1 1} {
    set x [expr {$side * 10.0}]
    wire m3 0.4 $x $row_gate_stub($y_row2) $x $row_gate_stub($y_row1)
}
port_label NBT m1 0 [expr {$y_row1 + 0.275}]

# tail sink halves, gates on NBF across the array
set nbf_y [expr {$y_row1 + 1.8}]
foreach side {-1 1} {
    set centre [expr {$side * $tail_centre}]
    set device [mos nfet_01v8 $tail_fw $tail_l [expr {$tail_nf / 2}] [expr {$centre - $tail_width / 2.0}] $y_row1]
    load $top -silent
    set left [dict get $device xleft]
    set right [dict get $device xright]
    set y [strap $device [strip_indices $device 0] 0 $left $right]
    wire m3 0.4 $qt_x($side) $qt_top($side) $qt_x($side) $y
    via_at via2 $qt_x($side) $y
    set y [tap_bar $device [strip_indices $device 1] $left $right]
    wire m1 0.4 $centre $y [expr {$side * $vss_x}] $y
    stack [expr {$side * $vss_x}] $y 1 3
    gate_bar $device
    set x [expr {$centre - $side * 1.0}]
    rect m1 [expr {$x - 0.15}] [expr {$y_row1 + 0.16}] [expr {$x + 0.15}] [expr {$nbf_y + 0.13}]
    via_at via1 $x $nbf_y
}
wire m2 0.36 [expr {-$tail_centre + 0.8}] $nbf_y [expr {$tail_centre - 0.8}] $nbf_y

# the two halves of the tail share QT across the array
set qt_y [expr {$y_cas - $cas_fw - 1.5}]
wire m2 0.36 $qt_x(-1) $qt_y $qt_x(1) $qt_y
foreach side {-1 1} {via_at via2 $qt_x($side) $qt_y}
port_label NBF m2 0 $nbf_y

# ---------------------------------------------------------------------------
# Loads: dummy Ra R1a R1b Rb dummy, signal ends up, VDD ends on one bar below

set strips {}
foreach role {dummy Ra R1a R1b Rb dummy} index {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    set l [expr {[string match R1* $role] ? $r1_l : $r_l}]
    lappend strips [list $role [res_strip $l [snap5 [expr {$index * $res_pitch}]] $y_res_bottom]]
}
load $top -silent
set pad_half 0.295
set vdd_bar [expr {$y_res_bottom + 1.05}]
rect m1 [expr {-1.5 * $res_pitch - $pad_half}] [expr {$y_res_bottom + 0.3}] \
    [expr {1.5 * $res_pitch + $pad_half}] [expr {$y_res_bottom + 1.8}]
via_at via1 0 $vdd_bar
wire m2 0.36 [expr {-$vdd_x}] $vdd_bar $vdd_x $vdd_bar
port_label VDD m1 0.585 $vdd_bar

set res_tap_top [expr {$y_res_bottom + 3.5 + $r_l}]
foreach item $strips {
    lassign $item role strip
    set x [dict get $strip x]
    lassign [dict get $strip top_pad] top_low top_high
    set top_mid [expr {($top_low + $top_high) / 2.0}]
    switch $role {
        dummy {
            lassign [dict get $strip bottom_pad] bottom_low bottom_high
            rect m1 [expr {$x - $pad_half}] $bottom_low [expr {$x + $pad_half}] $top_high
            set side [expr {$x < 0 ? -1 : 1}]
            wire m1 0.4 $x $top_mid [expr {$side * 4.3}] $top_mid
        }
        Ra -
        Rb {
            stack $x $top_mid 1 3
            set side [expr {$x < 0 ? -1 : 1}]
            wire m3 0.4 [expr {$side * $e_x}] $top_of_e($side) [expr {$side * $e_x}] $top_mid
            wire m3 0.4 $x $top_mid [expr {$side * ($e_x + 0.2)}] $top_mid
        }
        default {
            stack $x $top_mid 1 3
            set side [expr {$x < 0 ? -1 : 1}]
            wire m3 0.4 [expr {$side * $d_x}] $top_of_d($side) [expr {$side * $d_x}] $top_mid
            wire m3 0.4 $x $top_mid [expr {$side * ($d_x + 0.2)}] $top_mid
        }
    }
}
foreach side {-1 1} {
    set x [expr {$side * 4.3}]
    ptap [expr {$x - 0.085}] [expr {$y_res_bottom + 2.6}] [expr {$x + 0.085}] $res_tap_top
    rect m1 [expr {$x - 0.2}] [expr {$y_res_bottom + 2.6}] [expr {$x + 0.2}] $res_tap_top
    set y [expr {$y_res_bottom + 3.0 + $r_l / 2.0}]
    wire m1 0.4 $x $y [expr {$side * $vss_x}] $y
    stack [expr {$side * $vss_x}] $y 1 3
}
set vss_bottom [expr {$y_res_bottom + 3.0 + $r_l / 2.0}]
port_label VSS m1 [expr {-$vss_x + 1.0}] $vss_bottom

# ---------------------------------------------------------------------------
# Supply trunks on metal3 at both edges

foreach side {-1 1} {
    wire m3 0.4 [expr {$side * $vss_x}] $swing_tap_y [expr {$side * $vss_x}] $vss_bottom
    set x [expr {$side * $vdd_x}]
    wire m3 0.4 $x [expr {$y_preset - $preset_w - 1.03}] $x $vdd_bar
    stack $x [expr {$y_preset - $preset_w - 1.03}] 1 3
    stack $x [expr {$y_dnw_bottom - 0.03}] 1 3
    via_at via2 $x $vdd_bar
}

# ---------------------------------------------------------------------------
# Write the layout

load $top -silent
select top cell
save $top
gds write $top.gds
puts "soko_core: wrote $out_dir/$top.mag and $out_dir/$top.gds"
quit -noprompt
