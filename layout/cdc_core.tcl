# cdc_core from the kit's device generators, drawn as rows of devices with a routing channel
# between neighbouring rows. Drains and sources reach the channel above on Metal2, gates and
# taps the channel below on Metal4, every channel holds one Metal3 track a net, and nets that
# use several channels are joined by Metal5 trunks. The MIM capacitors sit above the top
# channel and the rhigh segments in a column left of the rows.

set root [pwd]
if {[info exists env(CDC_LAYOUT_DIR)]} {set out $env(CDC_LAYOUT_DIR)} else {set out $root/build/layout}
file mkdir $out/mag
cd $out/mag
foreach old [glob -nocomplain *.mag *.ext] {file delete $old}

load cdc_core
snap internal

# geometry in um on the 5 nm grid
proc g {v} {return [expr {round($v * 200) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc cut {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

set pitch 0.8
set margin 0.6

# devices
proc mos {name type w l nf d g s} {
    global dev
    set dev($name) [list mos $type [list w $w l $l nf $nf m 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0] [list $d $g $s]]
}

# ota bias diodes, tail and feeds
mos mp_dnorm sg13_lv_pmos 2 2 1 IBN_OTA IBN_OTA VDD
mos mp_dboost sg13_lv_pmos 2 1 2 IBN_BST IBN_BST VDD
mos mp_boost_off sg13_lv_pmos 0.3 0.13 1 IBN_BST BOOST VDD
mos mp_tail sg13_lv_pmos 3 2 3 TAIL IBN_OTA VDD
mos mp_tail_boost sg13_lv_pmos 2 1 32 TAIL IBN_BST VDD
mos mp_feedn sg13_lv_pmos 4.5 8 1 VBN IBN_OTA VDD
mos mp_feedn_boost sg13_lv_pmos 5.6 1 1 VBN IBN_BST VDD
mos mp_feedc sg13_lv_pmos 3 8 1 VCN IBN_OTA VDD
mos mp_feedr sg13_lv_pmos 3.6 1 1 VCN IBN_BST VDD
mos mp_vcp sg13_lv_pmos 0.3 8 1 VCP VCP VDD
mos mp_out_fg sg13_lv_pmos 0.3 0.13 1 OUTA FOLLOW_B FG

# ota pmos cascodes and loads
mos mp_casl sg13_lv_pmos 5 0.5 4 DIOL VCP LOADL
mos mp_casr sg13_lv_pmos 5 0.5 4 OUTA VCP LOADR
mos mp_loadl sg13_lv_pmos 5 1 4 LOADL DIOL VDD
mos mp_loadr sg13_lv_pmos 5 1 4 LOADR DIOL VDD

# ota and follower lv nmos
mos mn_sinkl sg13_lv_nmos 2 2 16 FOLDL VBN VSS
mos mn_sinkr sg13_lv_nmos 2 2 16 FOLDR VBN VSS
mos mn_bsink sg13_lv_nmos 2 2 2 VBN VBN VSS
mos mn_rep sg13_lv_nmos 1.6 2 2 VCNS VBN VSS
mos mn_repsw sg13_lv_nmos 1 0.13 1 VCNR BOOST VCNS
mos mn_vcp_boost sg13_lv_nmos 0.3 3.6 1 VCP VBN VSS
mos mn_inm_x sg13_lv_nmos 0.3 0.13 1 INM XLINK X
mos mn_out_fg sg13_lv_nmos 0.3 0.13 1 OUTA FOLLOW FG
mos mn_x_preset sg13_lv_nmos 0.3 0.13 1 X FOLLOW_B VREF
mos mn_follower sg13_lv_nmos 0.5 2 1 FD FG X

# hv nmos
mos mn_casl sg13_hv_nmos 2 2 20 DIOL VCN FOLDL
mos mn_casr sg13_hv_nmos 2 2 20 OUTA VCN FOLDR
mos mn_vcn sg13_hv_nmos 0.3 12 1 VCN VCN VSS
mos mn_vcp sg13_hv_nmos 0.3 12 1 VCP VCN VSS
mos mn_vcnb sg13_hv_nmos 4 2 1 VCN VCN VCNR
mos mn_fg_off sg13_hv_nmos 0.3 0.45 1 FG FOLLOW_B VSS
mos mn_drain_cas sg13_hv_nmos 1 0.5 1 MIN VDD FD
mos mn_cref_gnd sg13_hv_nmos 0.3 0.45 1 CREF PD1 VSS
mos mn_cref_x sg13_hv_nmos 0.3 0.45 1 CREF PD2 X

# mirror bias, cascodes, pass and park switches
mos mp_cas_low sg13_hv_pmos 1.2 1.2 4 CASM CASM VDDH
mos mp_cas_high sg13_hv_pmos 2 0.5 1 IBN_CAS IBN_CAS CASM
mos mp_cas_fix sg13_hv_pmos 2 0.5 1 NINT IBN_CAS DSUM
mos mp_min_park sg13_hv_pmos 0.3 2 1 MIN FOLLOW_H VDDH

# MIN's pins of this row side by side at its left end
set mirror_row {mp_min_park}
foreach bit {0 1 2 3} {
    mos mp_cas_trim$bit sg13_hv_pmos 2 0.5 1 NINT IBN_CAS DSUM
    mos mp_pass$bit sg13_hv_pmos 0.3 2 1 GATE$bit TRL$bit MIN
    mos mp_park$bit sg13_hv_pmos 0.3 2 1 GATE$bit TRH$bit VDDH
    lappend mirror_row mp_pass$bit
}
foreach bit {0 1 2 3} {lappend mirror_row mp_park$bit}
lappend mirror_row mp_cas_low mp_cas_high mp_cas_fix
foreach bit {0 1 2 3} {lappend mirror_row mp_cas_trim$bit}

# input pair: 16 units of 5/0.35 in ABBA order, dummies at both ends tied to the well
set pair_row {}
set order {dummy dummy}
foreach quad {1 2 3 4} {lappend order inp inm inm inp}
lappend order dummy dummy
set unit 0
foreach kind $order {
    set name mp_pair$unit
    switch $kind {
        inp {mos $name sg13_lv_pmos 5 0.35 1 FOLDL VREF TAIL}
        inm {mos $name sg13_lv_pmos 5 0.35 1 FOLDR INM TAIL}
        dummy {mos $name sg13_lv_pmos 5 0.35 1 TAIL TAIL TAIL}
    }
    lappend pair_row $name
    incr unit
}

# Mirror array of 0.4/3.6 units: a 3 x 35 core with trim bit 0 in its centre slot and every
# other group in pairs of slots mirrored through it, ringed by dummies on VDDH. The units are
# turned upright (drain up, source down onto the well tap, gate on the left), which makes the
# array and so MIN's tracks a third as wide.
set core_rows 3
set core_cols 35
set groups {in 32 fix 12 t3 4 t2 2 t1 1 dummy 1}
set pairs [expr {($core_rows * $core_cols - 1) / 2}]
set slots {}
foreach {group count} $groups {
    for {set i 0} {$i < $count} {incr i} {
        lappend slots [list [expr {($i + 0.5) * $pairs / $count}] $group]
    }
}
set slots [lsort -real -index 0 $slots]
set centre [expr {($core_rows * $core_cols - 1) / 2}]
for {set i 0} {$i < $pairs} {incr i} {
    set group [lindex $slots $i 1]
    set cell($i) $group
    set cell([expr {$core_rows * $core_cols - 1 - $i}]) $group
}
set cell($centre) t0
set array_rows {}
for {set r -1} {$r <= $core_rows} {incr r} {
    set row {}
    for {set c -1} {$c <= $core_cols} {incr c} {
        set name mp_unit_[expr {$r + 1}]_[expr {$c + 1}]
        if {$r < 0 || $r == $core_rows || $c < 0 || $c == $core_cols} {
            set group dummy
        } else {
            set group $cell([expr {$r * $core_cols + $c}])
        }
        switch $group {
            in {mos $name sg13_hv_pmos 0.4 3.6 1 MIN MIN VDDH}
            fix {mos $name sg13_hv_pmos 0.4 3.6 1 DSUM MIN VDDH}
            dummy {mos $name sg13_hv_pmos 0.4 3.6 1 VDDH VDDH VDDH}
            default {
                set bit [string index $group 1]
                mos $name sg13_hv_pmos 0.4 3.6 1 DSUM GATE$bit VDDH
            }
        }
        lappend row $name
        set turn($name) 1

        # a short gate contact keeps MIN's Metal1 off the well
        lset dev($name) 2 [concat [lindex $dev($name) 2] {polycov 20}]
    }
    lappend array_rows $row
}

# rows from the bottom: kind, bulk net, gap between devices, devices
set rows [list [list hvp VDDH 1.0 $mirror_row]]
foreach row $array_rows {lappend rows [list hvp VDDH -0.34 $row]}
lappend rows [list lvn VSS 0.8 {mn_sinkl mn_sinkr mn_bsink mn_rep mn_repsw mn_vcp_boost}]

# the drain cascode sits low, near the mirror, which makes MIN short and FD long
lappend rows [list hvn VSS 1.0 {mn_drain_cas mn_vcnb mn_vcn mn_vcp mn_casl mn_casr}]
lappend rows [list lvp TAIL 0.4 $pair_row]
lappend rows [list lvp VDD 0.8 {mp_tail_boost mp_tail mp_dnorm mp_dboost mp_boost_off mp_feedn mp_feedn_boost mp_feedc mp_feedr mp_vcp}]
lappend rows [list lvp VDD 0.8 {mp_out_fg mp_casr mp_casl mp_loadl mp_loadr}]
lappend rows [list lvn VSS 0.8 {mn_out_fg mn_follower mn_x_preset mn_inm_x}]
lappend rows [list hvn VSS 1.0 {mn_fg_off mn_cref_x mn_cref_gnd}]

# Cref's switches face each other, so that CREF is two neighbouring drains
set flipped {mn_cref_x}

# nets of each channel: the row below reaches it from its drains and sources, the row above
# from its gates and its tap
set nrows [llength $rows]
for {set k 0} {$k <= $nrows} {incr k} {set chan($k) {}}
proc chan_add {k net {side 0}} {
    global chan weight
    if {[lsearch -exact $chan($k) $net] < 0} {lappend chan($k) $net}
    if {![info exists weight($k,$net)]} {set weight($k,$net) 0}
    incr weight($k,$net) $side
}
for {set k 0} {$k < $nrows} {incr k} {
    lassign [lindex $rows $k] kind bulk gap names
    chan_add $k $bulk
    foreach name $names {
        lassign [lindex $dev($name) 3] d gate s
        chan_add $k $gate 1
        chan_add [expr {$k + 1}] $d -1
        if {![info exists turn($name)]} {chan_add [expr {$k + 1}] $s -1}
    }
}

# capacitors (top plate first) above the top channel, and the rhigh chain in a column left of
# the rows from the bottom channel (VSS) to the top one (FGR)
set caps {xcref {CREF VSS 6.4} xccomp {FG X 5.6} xcgate {FG FGR 12.8}}
foreach net {VSS FG X FGR} {chan_add $nrows $net}
chan_add 0 VSS

# Tracks mostly reached from below go low and those mostly reached from above go high, so
# that few stubs cross other tracks.
for {set k 0} {$k <= $nrows} {incr k} {
    set keyed {}
    foreach net $chan($k) {lappend keyed [list $weight($k,$net) $net]}
    set chan($k) {}
    foreach item [lsort -integer -index 0 $keyed] {lappend chan($k) [lindex $item 1]}
}

# CREF has no track. VSS takes the lowest one, between CREF's strap and the signal tracks.
set chan($nrows) [concat VSS [lsearch -all -inline -not -regexp $chan($nrows) {^(CREF|VSS)$}]]

# place the rows
set y 0.0
proc track_y {k net} {
    global chan chan_y pitch
    return [expr {$chan_y($k) + ([lsearch -exact $chan($k) $net] + 0.5) * $pitch}]
}
for {set k 0} {$k < $nrows} {incr k} {
    lassign [lindex $rows $k] kind bulk gap names
    set chan_y($k) [expr {$y + $margin}]
    set y [expr {$chan_y($k) + [llength $chan($k)] * $pitch + $margin}]

    # tap strip under the devices
    set tap_y($k) [expr {$y + 0.3}]
    set base [expr {$tap_y($k) + 1.6}]
    set x 2.0
    set top $base
    foreach name $names {
        lassign $dev($name) class type params
        box [g $x]um [g $base]um [g $x]um [g $base]um
        magic::gencell sg13g2::$type $name {*}$params
        if {$name in $flipped} {sideways}
        if {[info exists turn($name)]} {clockwise 90}
        set bbox($name) [box values]
        lassign $bbox($name) x1 y1 x2 y2
        set x [expr {$x2 + $gap}]
        if {$y2 > $top} {set top $y2}
    }
    set row_x($k) [list 2.0 [expr {$x - $gap}]]
    set row_top($k) $top
    set y [expr {$top + 0.4}]
}
set chan_y($nrows) [expr {$y + $margin}]
set y [expr {$chan_y($nrows) + [llength $chan($nrows)] * $pitch + $margin}]

# the capacitors' connections need 2.5 um under them
set cap_y [expr {$y + 2.5}]

# Cref's top-plate tab comes down between its two switches
set x [expr {([lindex $bbox(mn_cref_x) 2] + [lindex $bbox(mn_cref_gnd) 0]) / 2 - 6.0}]
foreach {name spec} $caps {
    lassign $spec top bottom size
    box [g $x]um [g $cap_y]um [g $x]um [g $cap_y]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set cap_box($name) [box values]
    set x [expr {[lindex [box values] 2] + 4.0}]
}

# The schematic's rhigh is l=100u with b=7, 804.7 um of effective length (8 x 100 um and
# 7 bends), drawn here as an odd number of straight segments in series.
set rtotal 804.7
set rbottom [expr {$chan_y(0) + [llength $chan(0)] * $pitch + $margin + 0.5}]
set rspan [expr {$chan_y($nrows) - 1.0 - $rbottom}]
set rsegments [expr {int(ceil($rtotal / ($rspan - 3.0)))}]
if {$rsegments % 2 == 0} {incr rsegments}
set rlen [expr {$rtotal / $rsegments}]
set x -5.0
for {set i 0} {$i < $rsegments} {incr i} {
    box [g $x]um [g $rbottom]um [g $x]um [g $rbottom]um
    magic::gencell sg13g2::rhigh xrgate_$i w 0.5 l [g $rlen] m 1 bar 0 guard 0
    lassign [box values] x1 y1 x2 y2
    set x [expr {$x - ($x2 - $x1) - 0.8}]
}

# read back the generated cells for their contacts
select clear
writeall force
proc read_mag {file} {
    set scale 0.01
    set layer ""
    set rects {}
    set fp [open $file]
    while {[gets $fp line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $fp
    return $rects
}
set fp [open cdc_core.mag]
set top_scale 0.01
while {[gets $fp line] >= 0} {
    if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set top_scale [expr {0.01 * $a / $b}]}
    if {[regexp {^use (\S+)\s+(\S+)} $line -> cellname inst]} {set inst_cell($inst) $cellname}
    if {[regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
        set inst_origin($inst) [list $a $b [expr {$c * $top_scale}] $d $e [expr {$f * $top_scale}]]
    }
}
close $fp

# contacts of an instance in the top cell's um: S/D columns left to right and gate contacts
proc contacts {inst} {
    global inst_cell inst_origin
    lassign $inst_origin($inst) a b ox d e oy
    set columns {}
    set gates {}
    foreach r [read_mag $inst_cell($inst).mag] {
        lassign $r layer x1 y1 x2 y2
        if {$layer in {ndiffc pdiffc hvndiffc hvpdiffc}} {lappend columns [list $x1 $y1 $x2 $y2]}
        if {$layer eq "polycont"} {lappend gates [list $x1 $y1 $x2 $y2]}
    }
    set result {}
    foreach list [list [lsort -real -index 0 $columns] [lsort -real -index 0 $gates]] {
        set placed {}
        foreach r $list {
            lassign $r x1 y1 x2 y2
            set u1 [expr {$a * $x1 + $b * $y1 + $ox}]
            set u2 [expr {$a * $x2 + $b * $y2 + $ox}]
            set v1 [expr {$d * $x1 + $e * $y1 + $oy}]
            set v2 [expr {$d * $x2 + $e * $y2 + $oy}]
            lappend placed [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
        }
        lappend result $placed
    }
    return $result
}

# stubs: up on Metal2 from a contact to its track, down on Metal4 through a via stack
set pins {}
set m4_stubs {}
proc stub_up {k net x y} {
    global pins
    set ty [track_y $k $net]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    cut via2 $x $ty 0.1
    lappend pins [list $k $net $x]
}
proc stub_down {k net x y {from metal2}} {
    global pins m4_stubs
    set ty [track_y $k $net]
    if {$from eq "metal1"} {
        cut via1 $x $y 0.1
    }
    if {$from ne "metal4"} {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        cut metal3 $x $y 0.2
        cut via2 $x $y 0.1
        cut via3 $x $y 0.1
    }
    rect metal4 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    cut via3 $x $ty 0.1
    lappend pins [list $k $net $x]
    lappend m4_stubs [list $k $x]
}

# a drain or source column: Metal1 up past the diffusion to a via, then up to the track
proc sd_pin {k net x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y2 + 0.5}]
    cut via1 $x [expr {$y2 + 0.35}] 0.1
    stub_up $k $net $x [expr {$y2 + 0.35}]
}

# a gate contact: Metal1 down to the via stack, then down to the track
proc gate_pin {k net x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.75}] [expr {$x + 0.13}] $y
    stub_down $k $net $x [expr {$y - 0.5}] metal1
}

# wells, taps and device stubs, row by row
for {set k 0} {$k < $nrows} {incr k} {
    lassign [lindex $rows $k] kind bulk gap names
    lassign $row_x($k) x0 x1
    set ty $tap_y($k)
    switch $kind {
        lvp {set tap nsubdiff; set tapc nsubdiffcont}
        hvp {set tap hvnsubdiff; set tapc hvnsubdiffcont}
        lvn {set tap psubdiff; set tapc psubdiffcont}
        hvn {set tap hvpsubdiff; set tapc hvpsubdiffcont}
    }
    if {$kind in {lvp hvp}} {rect nwell [expr {$x0 - 2.4}] [expr {$ty - 0.8}] [expr {$x1 + 0.4}] $row_top($k)}
    rect $tap [expr {$x0 - 1.6}] $ty [expr {$x1 - 0.4}] [expr {$ty + 0.5}]
    rect $tapc [expr {$x0 - 1.5}] [expr {$ty + 0.1}] [expr {$x1 - 0.5}] [expr {$ty + 0.4}]
    rect metal1 [expr {$x0 - 1.6}] [expr {$ty + 0.05}] [expr {$x1 - 0.4}] [expr {$ty + 0.45}]
    stub_down $k $bulk [expr {$x0 - 1.0}] [expr {$ty + 0.25}] metal1

    foreach name $names {
        lassign $dev($name) class type params nets
        lassign $nets d gate s
        lassign [contacts $name] columns gates
        if {[info exists turn($name)]} {
            lassign [lindex $columns 0] cx1 cy1 cx2 cy2
            sd_pin [expr {$k + 1}] $d [expr {($cx1 + $cx2) / 2}] $cy1 $cy2
            lassign [lindex $columns 1] cx1 cy1 cx2 cy2
            set x [expr {($cx1 + $cx2) / 2}]
            rect metal1 [expr {$x - 0.11}] [expr {$ty + 0.3}] [expr {$x + 0.11}] $cy2
            lassign [lindex $gates 0] cx1 cy1 cx2 cy2
            set x [expr {($cx1 + $cx2) / 2}]
            set y [expr {$ty + 1.25}]
            rect metal1 [expr {$x - 0.11}] [expr {$y - 0.25}] [expr {$x + 0.11}] [expr {$cy1 + 0.3}]
            stub_down $k $gate $x $y metal1
            continue
        }
        set i 0
        foreach c $columns {
            lassign $c cx1 cy1 cx2 cy2
            set net [expr {$i % 2 ? $s : $d}]
            set x [expr {($cx1 + $cx2) / 2}]
            incr i
            if {$net eq "CREF"} {
                rect metal1 [expr {$x - 0.13}] $cy1 [expr {$x + 0.13}] [expr {$cy2 + 0.5}]
                cut via1 $x [expr {$cy2 + 0.35}] 0.1
                lappend cref_drains [list $x [expr {$cy2 + 0.35}]]
                continue
            }
            sd_pin [expr {$k + 1}] $net $x $cy1 $cy2
        }
        foreach c $gates {
            lassign $c cx1 cy1 cx2 cy2
            gate_pin $k $gate [expr {($cx1 + $cx2) / 2}] [expr {($cy1 + $cy2) / 2}]
        }
    }
}

# capacitors: the bottom plate by a Metal5 tab, the top plate by a TopMetal1 tab down to a
# Metal5 island, each then down to its track on Metal4 (CREF's island instead goes straight
# down to its switches)
foreach {name spec} $caps {
    lassign $spec top bottom size
    lassign $cap_box($name) cx1 cy1 cx2 cy2
    set bx [expr {$cx1 + 1.0}]
    set tx [expr {$cx2 - 1.6}]
    rect metal5 [expr {$bx - 0.4}] [expr {$cy1 - 1.7}] [expr {$bx + 0.4}] [expr {$cy1 + 0.3}]
    rect metal4 [expr {$bx - 0.25}] [expr {$cy1 - 1.7}] [expr {$bx + 0.25}] [expr {$cy1 - 1.1}]
    cut via4 $bx [expr {$cy1 - 1.4}] 0.15
    stub_down $nrows $bottom $bx [expr {$cy1 - 1.4}] metal4

    rect metal6 [expr {$tx - 0.85}] [expr {$cy1 - 1.95}] [expr {$tx + 0.85}] [expr {$cy1 + 1.2}]
    rect metal5 [expr {$tx - 0.5}] [expr {$cy1 - 2.25}] [expr {$tx + 0.5}] [expr {$cy1 - 0.7}]
    cut via5 $tx [expr {$cy1 - 1.25}] 0.35
    if {$top eq "CREF"} {
        set cref_riser [list $tx [expr {$cy1 - 2.25}]]
        continue
    }
    rect metal4 [expr {$tx - 0.25}] [expr {$cy1 - 2.25}] [expr {$tx + 0.25}] [expr {$cy1 - 1.75}]
    cut via4 $tx [expr {$cy1 - 2.0}] 0.1
    stub_down $nrows $top $tx [expr {$cy1 - 2.0}] metal4
}

# CREF: the two drains strapped on Metal2, then straight up to Cref's tab on Metal5, which
# keeps it out of the top channel
lassign [lsort -real -index 0 $cref_drains] left right
lassign $cref_riser rx ry
set sy [lindex $left 1]
rect metal2 [expr {[lindex $left 0] - 0.15}] [expr {$sy - 0.15}] [expr {[lindex $right 0] + 0.15}] [expr {$sy + 0.15}]
cut metal3 $rx $sy 0.2
cut metal4 $rx $sy 0.2
cut via2 $rx $sy 0.1
cut via3 $rx $sy 0.1
cut via4 $rx $sy 0.1
rect metal5 [expr {$rx - 0.15}] [expr {$sy - 0.2}] [expr {$rx + 0.15}] [expr {$sy + 0.2}]
rect metal5 [expr {$rx - 0.1}] $sy [expr {$rx + 0.1}] [expr {$ry + 0.1}]

# rhigh segments in series by Metal2 jumpers, alternately at the top and the bottom, from
# the right-hand segment's bottom
set ends {}
for {set i 0} {$i < $rsegments} {incr i} {
    lassign [contacts xrgate_$i] columns heads
    set heads [lsort -real -index 1 $heads]
    lassign [lindex $heads 0] x1 y1 x2 y2
    lappend ends [list bottom [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    lassign [lindex $heads 1] x1 y1 x2 y2
    lappend ends [list top [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}
for {set i 0} {$i < $rsegments - 1} {incr i} {
    set side [expr {$i % 2 ? "bottom" : "top"}]
    set a [lindex $ends [expr {2 * $i + ($side eq "top")}]]
    set b [lindex $ends [expr {2 * ($i + 1) + ($side eq "top")}]]
    rect metal2 [expr {[lindex $a 1] - 0.18}] [expr {[lindex $a 2] - 0.18}] [expr {[lindex $b 1] + 0.18}] [expr {[lindex $b 2] + 0.18}]
}
set first [lindex $ends 0]
set last [lindex $ends [expr {2 * $rsegments - 1}]]
stub_down 0 VSS [lindex $first 1] [lindex $first 2]
rect metal2 [expr {[lindex $last 1] - 0.18}] [expr {[lindex $last 2] - 0.18}] [expr {[lindex $last 1] + 0.18}] [expr {[lindex $last 2] + 0.18}]
stub_up $nrows FGR [lindex $last 1] [lindex $last 2]

# Nets that use more than one channel are joined by Metal5 trunks, each placed near the
# middle of its pins where its Metal4 landing pads clear every Metal4 stub and other trunk.
foreach p $pins {
    lassign $p k net x
    lappend used($net) $k
    lappend xs($k,$net) $x
}
foreach p $m4_stubs {
    lassign $p k x
    lappend m4_at($k) $x
}
# trunks also keep clear of CREF's riser
set trunks [list [list $rx $sy $ry]]
foreach net [lsort [array names used]] {
    set ks [lsort -unique -integer $used($net)]
    if {[llength $ks] < 2} continue
    set all {}
    foreach k $ks {set all [concat $all $xs($k,$net)]}
    set all [lsort -real $all]
    set middle [lindex $all [expr {[llength $all] / 2}]]
    set y1 [expr {[track_y [lindex $ks 0] $net] - 0.2}]
    set y2 [expr {[track_y [lindex $ks end] $net] + 0.2}]
    for {set step 0} {$step < 2000} {incr step} {
        set x [g [expr {$middle + ($step % 2 ? -1 : 1) * ($step + 1) / 2 * 0.1}]]
        set clear 1
        foreach k $ks {
            if {![info exists m4_at($k)]} continue
            foreach other $m4_at($k) {
                if {abs($other - $x) < 0.65} {set clear 0; break}
            }
            if {!$clear} break
        }
        foreach t $trunks {
            lassign $t tx ty1 ty2
            if {abs($tx - $x) < 0.75 && $ty1 < $y2 && $y1 < $ty2} {set clear 0; break}
        }
        if {$clear} break
    }
    if {!$clear} {error "no room for the trunk of $net"}
    set trunk($net) $x
    lappend trunks [list $x $y1 $y2]
    rect metal5 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    foreach k $ks {
        set ty [track_y $k $net]
        lappend xs($k,$net) $x
        lappend m4_at($k) $x
        cut metal4 $x $ty 0.2
        cut via3 $x $ty 0.1
        cut via4 $x $ty 0.1
    }
}
foreach key [array names xs] {
    lassign [split $key ,] k net
    set sorted [lsort -real $xs($key)]
    set ty [track_y $k $net]
    rect metal3 [expr {[lindex $sorted 0] - 0.25}] [expr {$ty - 0.15}] [expr {[lindex $sorted end] + 0.25}] [expr {$ty + 0.15}]
}

# ports, labelled on the trunk or else on the track
set ports {VDD VDDH VSS VREF INM OUTA NINT X FG FOLLOW FOLLOW_B FOLLOW_H XLINK PD1 PD2 BOOST IBN_OTA
    IBN_BST IBN_CAS TRH0 TRH1 TRH2 TRH3 TRL0 TRL1 TRL2 TRL3}
set index 1
foreach net $ports {
    if {[info exists trunk($net)]} {
        set k [lindex [lsort -integer $used($net)] 0]
        set x $trunk($net)
        set layer metal5
    } else {
        set k [lindex $used($net) 0]
        set x [lindex [lsort -real $xs($k,$net)] 0]
        set layer metal3
    }
    set ty [track_y $k $net]
    box [g [expr {$x - 0.1}]]um [g [expr {$ty - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$ty + 0.1}]]um
    label $net c $layer
    port make $index
    incr index
}

select clear
writeall force
file delete -force $out/cdc_core.gds
gds write $out/mag/cdc_core_magic.gds

# Magic writes rhigh without nSD and EXTBlock
puts [exec klayout -b -r $root/layout/rhigh_layers.py -rd gds=$out/mag/cdc_core_magic.gds -rd out=$out/cdc_core.gds]
quit -noprompt
