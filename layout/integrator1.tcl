# first integrator: OTA1, switches1 and the Cs1/Ci1 array, drawn with the kit's generators

# device sizes, as in ota.sch and switches1.sch, whose notes give the reasons
# name  type  W  L  fingers  units  drain gate source
# W is the total width in um, units the number of separately placed pieces
set devices {
    Mtvp  nlvt  20  0.35  2  1  top_p  p1e  vcm
    Mtsp  nlvt  40  0.35  4  1  top_p  p2  sump
    Minpn nlvt   8  0.35  2  1  bottom_p  p1i  inp
    Mshpn nlvt   8  0.35  2  1  bottom_p  p1sp  refp
    Mslpn nlvt   8  0.35  2  1  bottom_p  p1sn  refn
    Mdhpn nlvt   8  0.35  2  1  bottom_p  p2p  refp
    Mdlpn nlvt   8  0.35  2  1  bottom_p  p2n  refn
    Mrspn nlvt   4  0.35  1  1  sump  rst  outp
    Minpp plvt  16  0.35  2  1  bottom_p  p1ib  inp
    Mshpp plvt  16  0.35  2  1  bottom_p  p1spb  refp
    Mslpp plvt  16  0.35  2  1  bottom_p  p1snb  refn
    Mdhpp plvt  16  0.35  2  1  bottom_p  p2pb  refp
    Mdlpp plvt  16  0.35  2  1  bottom_p  p2nb  refn
    Mrspp plvt   8  0.35  2  1  sump  rstb  outp
    Mtspp plvt  40  0.35  4  1  top_p  p2b  sump
    Mtvn  nlvt  20  0.35  2  1  top_n  p1e  vcm
    Mtsn  nlvt  40  0.35  4  1  top_n  p2  sumn
    Minnn nlvt   8  0.35  2  1  bottom_n  p1i  inn
    Mshnn nlvt   8  0.35  2  1  bottom_n  p1sp  refn
    Mslnn nlvt   8  0.35  2  1  bottom_n  p1sn  refp
    Mdhnn nlvt   8  0.35  2  1  bottom_n  p2p  refn
    Mdlnn nlvt   8  0.35  2  1  bottom_n  p2n  refp
    Mrsnn nlvt   4  0.35  1  1  sumn  rst  outn
    Minnp plvt  16  0.35  2  1  bottom_n  p1ib  inn
    Mshnp plvt  16  0.35  2  1  bottom_n  p1spb  refn
    Mslnp plvt  16  0.35  2  1  bottom_n  p1snb  refp
    Mdhnp plvt  16  0.35  2  1  bottom_n  p2pb  refn
    Mdlnp plvt  16  0.35  2  1  bottom_n  p2nb  refp
    Mrsnp plvt   8  0.35  2  1  sumn  rstb  outn
    Mtsnp plvt  40  0.35  4  1  top_n  p2b  sumn

    M1    nlvt  40  2     4  2  fold_n  sumn  tail
    M2    nlvt  40  2     4  2  fold_p  sump  tail
    M3    nfet  40  2     8  1  tail  ib  vss
    M4    nfet  40  2     8  1  ib  ib  vss
    M5    pfet  80  2    16  8  fold_p  vbp  vdd
    M6    pfet  80  2    16  8  fold_n  vbp  vdd
    M7    pfet  15  0.5   1  1  outp  vbpc  fold_p
    M8    pfet  15  0.5   1  1  outn  vbpc  fold_n
    M9    nlvt  15  1     1  1  outp  vbnc  sink_p
    M10   nlvt  15  1     1  1  outn  vbnc  sink_n
    M11   nfet  10  4     2  2  sink_p  vbn  vss
    M12   nfet  10  4     2  2  sink_n  vbn  vss
    M13   nfet  10  4     2  2  sink_p  cmgate  vss
    M14   nfet  10  4     2  2  sink_n  cmgate  vss
    M15   pfet  10  2     2  1  pref  vbp  vdd
    M16   pfet  3.75  0.5 1  1  vbp  vbpc  pref
    M17   nfet  5   2     1  1  vbp  ib  vss
    M18   phvt  1   1.2   1  1  vbpc  vbpc  vdd
    M19   nfet  5   2     1  1  vbpc  ib  vss
    M20   pfet  10  2     2  1  vbnc  vbp  vdd
    M21   nfet  0.42  1   1  1  vbnc  vbnc  vss
    M22   pfet  10  2     2  1  rfold  vbp  vdd
    M23   pfet  3.75  0.5 1  1  vbn  vbpc  rfold
    M24   nlvt  3.75  1   1  1  vbn  vbnc  rsink
    M25   nfet  5   4     1  1  rsink  vbn  vss
    M26   pfet  0.42  1   1  1  cmfb_on  en_b  vdd
    M27   nfet  0.42  1   1  1  cmfb_on  en_b  vss
    M28   nfet  0.42  0.15  1  1  ib  en_b  vss
    M29   nfet  0.42  0.15  1  1  vbnc  en_b  vss
    M30   nfet  0.42  0.15  1  1  vbn  en_b  vss
    M31   nfet  0.42  0.15  1  1  cmgate  en_b  vss
    M32   pfet  0.42  0.15  1  1  vbp  en  vdd
    M33   pfet  0.42  0.15  1  1  vbpc  en  vdd
    M34   nlvt  0.42  0.35  1  1  cmsense  rst  vbn
    M35   nlvt  4     0.35  1  1  outp  rst  vcm
    M36   nlvt  4     0.35  1  1  outn  rst  vcm
    M37   nlvt  2     0.35  1  1  cmgate  cmfb_on  cmsense
    M38   nlvt  0.42  0.35  1  1  csp_out  p1  vcm
    M39   nlvt  0.42  0.35  1  1  csn_out  p1  vcm
    M40   nlvt  0.42  0.35  1  1  csp_ctl  p1  vbn
    M41   nlvt  0.42  0.35  1  1  csn_ctl  p1  vbn
    M42   nlvt  0.42  0.35  1  1  csp_out  p2  outp
    M43   plvt  0.42  0.35  1  1  csp_out  p2b  outp
    M44   nlvt  0.42  0.35  1  1  csn_out  p2  outn
    M45   plvt  0.42  0.35  1  1  csn_out  p2b  outn
    M46   nlvt  0.42  0.35  1  1  csp_ctl  p2  cmsense
    M47   nlvt  0.42  0.35  1  1  csn_ctl  p2  cmsense
    M48   nlvt  0.42  0.35  1  1  cmsense  p2b  cmsense
    Minvn nfet  0.65  0.15  1  1  en_b  en  vss
    Minvp phvt  1     0.15  1  1  en_b  en  vdd
}

# capacitors: name  side (um)  top plate  bottom plate
set capacitors {
    C1  7  outp  cmsense
    C2  7  outn  cmsense
    C3  7  csp_out  csp_ctl
    C4  7  csn_out  csn_ctl
}
set unit_side 11.03

# Cs1/Ci1 array: each column half joins its units and leaves through the edge it faces;
# a half of segments (kind count ...) lists them from the edge inwards
# A = Ci1 p side, B = Ci1 n side, P = Cs1 p side, N = Cs1 n side
set array_rows 8
set array_upper {A B B A {P 2 N 2} A B B A}
set array_lower {B A A B {P 2 N 2} B A A B}
set array_nets {
    A {sump outp}
    B {sumn outn}
    P {top_p bottom_p}
    N {top_n bottom_n}
}

# rows from bottom to top; a bar leaves a gap between guard rings
set rows {
    array
    {Mtvp Mtsp Minpn Mshpn Mslpn Mdhpn Mdlpn Mrspn | Mrsnn Mdlnn Mdhnn Mslnn Mshnn Minnn Mtsn Mtvn |
        M21 M27 M28 M29 M30 M31 Minvn | M34 M35 M36 M37 M38 M39 M40 M41 M42 M44 M46 M47 M48}
    {Mtspp Minpp Mshpp Mslpp Mdhpp Mdlpp Mrspp | Mrsnp Mdlnp Mdhnp Mslnp Mshnp Minnp Mtsnp |
        M7 M8 M16 M23 M26 M32 M33 | M18 Minvp | M43 M45}
    {M4 M17 M19 M3 | M1 M2 M2 M1 | M24 M25 | M9 | M11 M12 M13 M14 M14 M13 M12 M11 | M10}
    {M15 M20 M22 M5 M6 M6 M5 M5 M6 M6 M5 M5 M6 M6 M5 M5 M6 M6 M5}
    caps
}

set ports {vdd vss inp inn refp refn vcm ib en p1 p1b p1e p1i p1ib p1sp p1spb p1sn p1snb
    p2 p2b p2p p2pb p2n p2nb rst rstb outp outn}

# spines nearest the cells, for the nets that load the amplifier; a dash leaves a
# slot empty. The two sides, and the top plates from the bottom plates, are kept
# apart on spines and tracks, because coupling there changes the Cs1/Ci1 ratio.
# The common-mode feedback nets are spaced the same way, because coupling among
# them slowed settling at ss_cold.
set near_nets {sump outp - top_p - - bottom_p vss bottom_n - - top_n - outn sumn fold_p fold_n
    - cmsense - csp_out - csn_out - csp_ctl - csn_ctl - cmgate -}
set track_order {sump outp - top_p - - cmsense - csp_out - csn_out - csp_ctl - csn_ctl - cmgate - - * bottom_p vss bottom_n - - top_n - outn sumn}

# routing pitches (um)
set track_pitch 0.5
set spine_pitch 0.8
set array_pitch_x 15.0
set array_pitch_y 13.5
set band_margin 0.8
set row_gap 2.0
set ring_gap 0.6

# geometry helpers

proc grid {value} {
    return [expr {int(round($value / 0.005))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
}

# generated cells, measured once per parameter set

set kinds {
    nfet {sky130_fd_pr__nfet_01v8 nfet vss 0.275}
    nlvt {sky130_fd_pr__nfet_01v8_lvt nfetlvt vss 0.275}
    pfet {sky130_fd_pr__pfet_01v8 pfet vdd 0.32}
    plvt {sky130_fd_pr__pfet_01v8_lvt pfetlvt vdd 0.32}
    phvt {sky130_fd_pr__pfet_01v8_hvt pfethvt vdd 0.32}
}

proc measure {cell layer} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    set fixed [property FIXED_BBOX]
    load integrator1
    set result {}
    foreach value [concat $bounds $fixed] {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

proc mos_cell {kind w l nf} {
    global kinds cache
    set key "$kind $w $l $nf"
    if {![info exists cache($key)]} {
        lassign [dict get $kinds $kind] generator gate
        set cell [magic::gencell_makecell sky130::$generator w $w l $l nf $nf \
            guard 1 topc 0 botc 1 viagl 100 viagr 100 viagt 0 viagb 0]
        set cache($key) [concat $cell [measure $cell $gate]]
    }
    return $cache($key)
}

proc cap_cell {side {coverage 100}} {
    global cache
    set key "cap $side $coverage"
    if {![info exists cache($key)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side \
            ccov $coverage]
        lassign [measure $cell mimcc] x0 y0 x1 y1 fx0 fy0 fx1 fy1
        lassign [measure $cell via3] sx0 sy0 sx1 sy1
        set cache($key) [list $cell $fx0 $fy0 $fx1 $fy1 [expr {($x0 + $x1) / 2}] \
            [expr {($sx0 + $sx1) / 2}]]
    }
    return $cache($key)
}

# place a cell so that its fixed box corner lands at the given offset from (x, y)
proc place {cell fx0 fy0 x y} {
    box values [grid [expr {$x + $fx0}]] [grid [expr {$y + $fy0}]] \
        [grid [expr {$x + $fx0}]] [grid [expr {$y + $fy0}]]
    getcell $cell
}

# device table

foreach {name kind w l fingers units drain gate source} $devices {
    if {$fingers % $units != 0} {
        puts stderr "$name: $fingers fingers do not split into $units units"
        exit 1
    }
    set device($name) [list $kind $w $l $fingers $units $drain $gate $source]
}

# each row is placed at y = 0 first; terminals are {net x y direction layer width}
# and extents {bottom top left right}, all relative to the row's center line

proc mos_row {index items} {
    global device kinds rowparts terminals extents used ring_gap
    set x 0.0
    set left ""
    set bottom 0.0
    set top 0.0
    foreach item $items {
        if {$item eq "|"} {
            set x [expr {$x + 2.0}]
            continue
        }
        lassign $device($item) kind w l fingers units drain gate source
        set body [lindex [dict get $kinds $kind] 2]
        set gate_pad [lindex [dict get $kinds $kind] 3]
        set nf [expr {$fingers / $units}]
        set wf [expr {double($w) / $fingers}]
        incr used($item)
        lassign [mos_cell $kind $wf $l $nf] cell gx0 gy0 gx1 gy1 fx0 fy0 fx1 fy1
        # neighbouring rings stay apart: contacts may not partly overlap between cells
        set center [expr {$x + $ring_gap - $fx0}]
        lappend rowparts($index) [list $cell $fx0 $fy0 $center]
        if {$left eq ""} {set left [expr {$center + $fx0 - 0.6}]}
        set x [expr {$center + $fx1}]
        set bottom [expr {min($bottom, $fy0 - 0.6)}]
        set top [expr {max($top, $fy1 + 0.6)}]
        set yc [expr {($gy0 + $gy1) / 2}]
        if {$nf > 1 && $l < 0.185} {set leff 0.185} else {set leff $l}
        set pitch [expr {$leff + 0.29}]
        set first [expr {$center + $gx0 + $l / 2.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$first - $pitch / 2.0 + $k * $pitch}]
            if {$k % 2 == 0} {set net $drain} else {set net $source}
            lappend terminals($index) [list $net $sx [expr {$yc + $wf / 2.0 - 0.1}] up metal1 0.23]
        }
        set pad_y [expr {$yc - $wf / 2.0 - $gate_pad}]
        if {$nf > 1} {
            lappend rowparts($index) [list bar $first $pad_y [expr {$first + ($nf - 1) * $pitch}]]
        }
        lappend terminals($index) [list $gate $first $pad_y down metal1 0.23]
        lappend terminals($index) [list $body [expr {$center + $fx0}] 0.0 up metal1 0.23]
    }
    set extents($index) [list $bottom $top $left [expr {$x + 0.6}]]
}

proc array_row {index} {
    global array_upper array_lower array_rows array_nets array_pitch_x array_pitch_y unit_side
    global rowparts terminals extents
    set via_reach [expr {$unit_side / 2.0 + 1.2}]
    lassign [cap_cell $unit_side] cell fx0 fy0 fx1 fy1 top_x strip_x
    # dummies tie their top plate through a narrow contact at the left, so that
    # little fourth metal lies under the stubs that cross them
    lassign [cap_cell $unit_side +20] dummy_cell - - - - dummy_x
    # stub positions: the outer segment of a half leaves at the plate and strip,
    # an inner one through lanes beside its column, so that its stubs pass over
    # no plate of the outer segment
    set slots [list [list $top_x $strip_x] \
        [list [expr {$top_x - $unit_side / 2.0 - 1.8}] [expr {$strip_x + 3.4}]]]
    set columns [expr {[llength $array_upper] + 2}]
    set rows [expr {$array_rows + 2}]
    set half [expr {$array_rows / 2}]
    set middle [expr {($rows - 1) / 2.0}]
    set lane 4.0
    set previous 0
    set x [expr {-0.5 * $array_pitch_x}]
    for {set column 0} {$column < $columns} {incr column} {
        set wide 0
        if {$column > 0 && $column < $columns - 1} {
            foreach pattern [list $array_upper $array_lower] {
                if {[llength [lindex $pattern [expr {$column - 1}]]] > 2} {set wide 1}
            }
        }
        set x [expr {$x + $array_pitch_x + ($previous + $wide) * $lane}]
        set column_x($column) $x
        set previous $wide
    }

    # dummy ring
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set edge_row [expr {$row == 0 || $row == $rows - 1}]
            set edge_column [expr {$column == 0 || $column == $columns - 1}]
            if {!$edge_row && !$edge_column} continue
            set x $column_x($column)
            set y [expr {($row - $middle) * $array_pitch_y}]
            lappend rowparts($index) [list $dummy_cell $fx0 $fy0 $x $y]
            lappend rowparts($index) [list metal4 [expr {$x + $dummy_x}] [expr {$y - 1.0}] \
                [expr {$x + $strip_x + 0.24}] [expr {$y + 1.0}]]
            if {$edge_row && $column < $columns - 1} {
                lappend rowparts($index) [list metal4 [expr {$x + $strip_x}] [expr {$y - 1.0}] \
                    [expr {$column_x([expr {$column + 1}]) + $dummy_x}] [expr {$y + 1.0}]]
            }
            if {$edge_column && $row < $rows - 1} {
                lappend rowparts($index) [list metal4 [expr {$x + $dummy_x - 1.0}] $y \
                    [expr {$x + $dummy_x + 1.0}] [expr {$y + $array_pitch_y}]]
            }
        }
    }

    # active units, half a column at a time, in segments from the outer edge inwards
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x $column_x($column)
        foreach direction {up down} pattern [list $array_upper $array_lower] {
            set segments [lindex $pattern [expr {$column - 1}]]
            if {[llength $segments] == 1} {lappend segments $half}
            if {$direction eq "up"} {
                set row [expr {$rows - 2}]
                set step -1
                set reach $via_reach
            } else {
                set row 1
                set step 1
                set reach [expr {-$via_reach}]
            }
            set slot 0
            foreach {kind count} $segments {
                lassign [dict get $array_nets $kind] top bottom
                lassign [lindex $slots $slot] top_slot bottom_slot
                set y [expr {($row - $middle) * $array_pitch_y}]
                set yv [expr {$y + $reach}]
                for {set k 0} {$k < $count} {incr k} {
                    set yu [expr {($row + $k * $step - $middle) * $array_pitch_y}]
                    lappend rowparts($index) [list $cell $fx0 $fy0 $x $yu]
                    if {$k > 0} {
                        set yp [expr {$yu - $step * $array_pitch_y}]
                        lappend rowparts($index) [list metal4 [expr {$x + $top_x - 1.5}] $yp \
                            [expr {$x + $top_x + 1.5}] $yu]
                        lappend rowparts($index) [list metal4 [expr {$x + $strip_x - 0.24}] $yp \
                            [expr {$x + $strip_x + 0.24}] $yu]
                    }
                }
                # vias to the fifth metal sit beyond the plate, clear of the cell's own contacts
                set pad [expr {$reach > 0 ? 0.59 : -0.59}]
                lappend rowparts($index) [list metal4 [expr {$x + $top_x - 0.59}] [expr {$y + 0.5 * $reach}] \
                    [expr {$x + $top_x + 0.59}] [expr {$yv + $pad}]]
                lappend rowparts($index) [list metal4 [expr {$x + min($top_x, $top_slot) - 0.59}] [expr {$yv - 0.59}] \
                    [expr {$x + max($top_x, $top_slot) + 0.59}] [expr {$yv + 0.59}]]
                lappend rowparts($index) [list metal4 [expr {$x + $strip_x - 0.24}] $y \
                    [expr {$x + $strip_x + 0.24}] $yv]
                lappend rowparts($index) [list metal4 [expr {$x + min($strip_x, $bottom_slot) - 0.59}] [expr {$yv - 0.59}] \
                    [expr {$x + max($strip_x, $bottom_slot) + 0.59}] [expr {$yv + 0.59}]]
                lappend terminals($index) [list $top [expr {$x + $top_slot}] $yv $direction metal5 1.7]
                lappend terminals($index) [list $bottom [expr {$x + $bottom_slot}] $yv $direction metal5 1.7]
                set row [expr {$row + $count * $step}]
                incr slot
            }
        }
    }

    # dummy ring to ground from its lower left unit
    set y0 [expr {-$middle * $array_pitch_y}]
    set yv [expr {$y0 - $via_reach}]
    lappend rowparts($index) [list metal4 [expr {$column_x(0) + $dummy_x - 0.59}] [expr {$yv - 0.59}] \
        [expr {$column_x(0) + $dummy_x + 0.59}] $y0]
    lappend terminals($index) [list vss [expr {$column_x(0) + $dummy_x}] $yv down metal5 1.7]
    set extents($index) [list [expr {-($middle + 0.5) * $array_pitch_y}] [expr {($middle + 0.5) * $array_pitch_y}] \
        0.0 [expr {$column_x([expr {$columns - 1}]) + 0.5 * $array_pitch_x}]]
}

proc cap_row {index} {
    global capacitors rowparts terminals extents
    set x 0.0
    set bottom 0.0
    set top 0.0
    foreach {name side top_net bottom_net} $capacitors {
        lassign [cap_cell $side] cell fx0 fy0 fx1 fy1 top_x strip_x
        set origin [expr {$x - $fx0 + 0.5}]
        lappend rowparts($index) [list $cell $fx0 $fy0 $origin 0.0]
        lappend terminals($index) [list $top_net [expr {$origin + $top_x}] 0.0 up metal4 1.0]
        lappend terminals($index) [list $bottom_net [expr {$origin + $strip_x}] 0.0 up metal4 0.48]
        set x [expr {$origin + $fx1 + 3.0}]
        set bottom [expr {min($bottom, $fy0 - 0.5)}]
        set top [expr {max($top, $fy1 + 0.5)}]
    }
    set extents($index) [list $bottom $top 0.0 $x]
}

if {[catch {

load integrator1
snap internal
drc off

# rows at y = 0

set count [llength $rows]
for {set index 0} {$index < $count} {incr index} {
    set rowparts($index) {}
    set terminals($index) {}
    set items [lindex $rows $index]
    if {$items eq "array"} {
        array_row $index
    } elseif {$items eq "caps"} {
        cap_row $index
    } else {
        mos_row $index $items
    }
}
foreach name [array names device] {
    set units [lindex $device($name) 4]
    if {![info exists used($name)] || $used($name) != $units} {
        error "$name is placed [expr {[info exists used($name)] ? $used($name) : 0}] times, not $units"
    }
}

# wiring: every terminal leaves its row on a straight stub (first metal from a
# transistor, fifth or fourth from a capacitor) to its net's track on second metal
# in the band above or below; a net on more than one track, and every port, has a
# spine on third metal left of the rows that joins its tracks.
# Band i lies below row i; its lower tracks take row i-1's upward stubs and its
# upper tracks row i's downward stubs, with a ground track between the two groups.

for {set band 0} {$band <= $count} {incr band} {
    set lower($band) {}
    set upper($band) {}
    if {$band > 0} {
        foreach terminal [lsort -real -index 1 $terminals([expr {$band - 1}])] {
            set net [lindex $terminal 0]
            if {[lindex $terminal 3] eq "up" && [lsearch -exact $lower($band) $net] < 0} {
                lappend lower($band) $net
            }
        }
    }
    if {$band < $count} {
        foreach terminal [lsort -real -index 1 $terminals($band)] {
            set net [lindex $terminal 0]
            if {[lindex $terminal 3] eq "down" && [lsearch -exact $upper($band) $net] < 0} {
                lappend upper($band) $net
            }
        }
    }
}

proc order_tracks {nets} {
    global track_order
    set result {}
    foreach entry $track_order {
        if {$entry eq "*"} {
            foreach net $nets {
                if {$net ni $track_order} {lappend result $net}
            }
        } elseif {$entry eq "-" || $entry in $nets} {
            lappend result $entry
        }
    }
    # empty slots only between tracks, at most two in a row
    while {[lindex $result 0] eq "-"} {set result [lrange $result 1 end]}
    while {[lindex $result end] eq "-"} {set result [lrange $result 0 end-1]}
    set packed {}
    foreach entry $result {
        if {$entry eq "-" && [lrange $packed end-1 end] eq {- -}} continue
        lappend packed $entry
    }
    return $packed
}
for {set band 0} {$band <= $count} {incr band} {
    set lower($band) [order_tracks $lower($band)]
    set upper($band) [order_tracks $upper($band)]
}

# vertical placement

set y 0.0
for {set band 0} {$band <= $count} {incr band} {
    set tracks [expr {[llength $lower($band)] + [llength $upper($band)] + 1}]
    set height [expr {2 * $band_margin + $tracks * $track_pitch}]
    if {$height < $row_gap} {set height $row_gap}
    if {$band > 0} {
        set y [expr {$y + [lindex $extents([expr {$band - 1}]) 1]}]
    }
    set band_bottom $y
    set k 0
    foreach net $lower($band) {
        set track_y($band,lower,$net) [expr {$y + $band_margin + ($k + 0.5) * $track_pitch}]
        incr k
    }
    # the ground track keeps gate edges off the summing nodes: without it p1e, p2
    # and p2b reached sumn through 3 to 4 fF each and offset the integrator step
    if {[llength $lower($band)] && [llength $upper($band)]} {
        set track_y($band,shield,vss) [expr {$y + $band_margin + ($k + 0.5) * $track_pitch}]
        incr k
    }
    foreach net $upper($band) {
        set track_y($band,upper,$net) [expr {$y + $band_margin + ($k + 0.5) * $track_pitch}]
        incr k
    }
    set y [expr {$y + $height}]
    if {$band < $count} {
        set row_y($band) [expr {$y - [lindex $extents($band) 0]}]
        set y [expr {$row_y($band)}]
    }
}
set top_y $y

# cells and local wiring

for {set index 0} {$index < $count} {incr index} {
    set yr $row_y($index)
    foreach part $rowparts($index) {
        set what [lindex $part 0]
        if {$what eq "bar"} {
            lassign $part what x0 y0 x1
            rect metal1 $x0 [expr {$yr + $y0 - 0.115}] $x1 [expr {$yr + $y0 + 0.115}]
        } elseif {[string match metal* $what]} {
            lassign $part layer x0 y0 x1 y1
            rect $layer $x0 [expr {$yr + $y0}] $x1 [expr {$yr + $y1}]
        } elseif {[llength $part] == 5} {
            lassign $part cell fx0 fy0 x y0
            place $cell $fx0 $fy0 $x [expr {$yr + $y0}]
        } else {
            lassign $part cell fx0 fy0 x
            place $cell $fx0 $fy0 $x $yr
        }
    }
    if {[string match {M*} [lindex $rows $index 0]]} {
        set is_pmos 0
        foreach item [lindex $rows $index] {
            if {$item ne "|" && [string match p* [lindex $device($item) 0]]} {set is_pmos 1}
        }
        foreach item [lindex $rows $index] {
            if {$item ne "|" && [string match p* [lindex $device($item) 0]] != $is_pmos} {
                error "row $index mixes n and p devices"
            }
        }
        if {$is_pmos} {
            lassign $extents($index) bottom top left right
            rect nwell [expr {$left + 0.2}] [expr {$yr + $bottom + 0.2}] \
                [expr {$right - 0.2}] [expr {$yr + $top - 0.2}]
        }
    }
}

# stubs and tracks

set spine_nets {}
foreach net [concat $near_nets $ports] {
    if {$net eq "-" || [lsearch -exact $spine_nets $net] < 0} {lappend spine_nets $net}
}
set where {}
for {set band 0} {$band <= $count} {incr band} {
    foreach net $lower($band) {
        if {$net ne "-"} {dict lappend where $net "$band,lower"}
    }
    foreach net $upper($band) {
        if {$net ne "-"} {dict lappend where $net "$band,upper"}
    }
}
foreach net [lsort [dict keys $where]] {
    if {[llength [dict get $where $net]] > 1 && [lsearch -exact $spine_nets $net] < 0} {
        lappend spine_nets $net
    }
}
set k 0
foreach net $spine_nets {
    set spine_x($net) [expr {-1.0 - $k * $spine_pitch}]
    incr k
}

for {set index 0} {$index < $count} {incr index} {
    set yr $row_y($index)
    foreach terminal $terminals($index) {
        lassign $terminal net x y0 direction layer width
        if {$direction eq "up"} {
            set ty $track_y([expr {$index + 1}],lower,$net)
            set key "[expr {$index + 1}],lower,$net"
        } else {
            set ty $track_y($index,upper,$net)
            set key "$index,upper,$net"
        }
        lappend track_x($key) $x
        set half [expr {$width / 2.0}]
        set ys [expr {$yr + $y0}]
        if {$direction eq "up"} {
            set ye [expr {$ty + 0.2}]
        } else {
            set ye [expr {$ty - 0.2}]
        }
        if {$layer eq "metal5"} {
            via4 $x $ys
            if {$direction eq "up"} {set ye [expr {$ty + 0.85}]} else {set ye [expr {$ty - 0.85}]}
        }
        rect $layer [expr {$x - $half}] $ys [expr {$x + $half}] $ye
        switch $layer {
            metal1 {via1 $x $ty}
            metal4 {via3 $x $ty; via2 $x $ty}
            metal5 {via4 $x $ty; via3 $x $ty; via2 $x $ty}
        }
    }
}

foreach key [array names track_y *,shield,vss] {
    set band [lindex [split $key ,] 0]
    set track_x($key) {}
    foreach other [array names track_x $band,*] {
        lappend track_x($key) {*}$track_x($other)
    }
}

foreach key [array names track_x] {
    lassign [split $key ,] band side net
    set xs $track_x($key)
    if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set ty $track_y($key)
    rect metal2 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
    if {[info exists spine_x($net)]} {
        via2 $spine_x($net) $ty
        lappend spine_y($net) $ty
    }
}

# spines and ports

set index 1
foreach net $spine_nets {
    if {$net eq "-"} continue
    set x $spine_x($net)
    if {[info exists spine_y($net)]} {
        set y0 [expr {[tcl::mathfunc::min {*}$spine_y($net)] - 0.3}]
        set y1 [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.3}]
    } else {
        set y0 [expr {$top_y - 2.0}]
        set y1 $top_y
    }
    if {$y1 - $y0 < 2.0} {set y1 [expr {$y0 + 2.0}]}
    rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    if {[lsearch -exact $ports $net] >= 0} {
        box values [grid [expr {$x - 0.2}]] [grid [expr {$y1 - 0.4}]] \
            [grid [expr {$x + 0.2}]] [grid $y1]
        label $net c metal3
        port make $index
        incr index
    }
}

# checks and output

select top cell
drc on
drc check
drc catchup
set errors [drc listall count total]
puts "magic drc: $errors"
puts "bounding box (um): [lmap v [box values] {expr {$v * 0.005}}]"
writeall force
gds write integrator1.gds

} message]} {
    puts stderr "integrator1 layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}

quit -noprompt
