# Errand-Stim output stage core, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/output_stage.tcl

# Floor plan: a PMOS row on top (VDDA rail above it) and an NMOS row below (VSS rail under it),
# with a routing channel between them. Each row holds, left to right, the OTA input pairs with
# their dummies, the OTA tails with their enable switches, the limiter and enable devices, then the output devices with the
# OTA mirror pair and the sense device at their ends. MP and MN are ten units each, in columns.
# Device buses are metal2, drops to the channel metal3, channel tracks metal2. R_lim, the Miller
# resistors and the feedback tap sit to the right; the Miller capacitors under the NMOS row,
# reached in metal4.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
foreach old [glob -nocomplain *.mag] { file delete $old }
drc off
load output_stage -silent

# ---------------------------------------------------------------------------------------------
# Painting

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One via centred on (x, y). The metals get their longer enclosure along dir (v or h).
proc via {layer x y {dir v}} {
    lassign [dict get {via1 {0.26 metal1 0.26 0.32 metal2 0.26 0.32}
                       via2 {0.28 metal2 0.28 0.37 metal3 0.50 0.50}
                       via3 {0.32 metal3 0.50 0.50 metal4 0.50 0.50}} $layer] \
        cut below bw bl above aw al
    foreach {metal w l} [list $below $bw $bl $above $aw $al] {
        if {$dir eq "v"} { set hx [expr {$w / 2.0}]; set hy [expr {$l / 2.0}] } \
        else             { set hx [expr {$l / 2.0}]; set hy [expr {$w / 2.0}] }
        rect $metal [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    set h [expr {$cut / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc label_port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------------------------
# Devices

# Generated device with the lower left of its outline at (x, y); returns the outline in um
proc device {inst gen x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$gen $inst {*}$args
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

# MOS device with no ring of its own (the row has one), its fingers wired to metal2 buses.
# Strips alternate a, b, a, ... from the left. With two or more fingers the a bus covers the
# lower half of the fingers and the b bus the upper half. A single finger has a on the left strip
# and b on the right, and its gate bus runs on past the right strip. The gate bus is on the
# channel side of the row: below the fingers in the PMOS row, above them in the NMOS row.
# The device's first strip lands at x; y is the bottom of its outline.
proc mos {inst type w l nf x y gate_side} {
    lassign [device $inst sky130_fd_pr__${type}fet_g5v0d10v5 $x $y w $w l $l nf $nf guard 0] x1 y1 x2 y2
    set pitch [expr {$l + 0.29}]
    set shift [expr {$x - (($x1 + $x2) / 2.0 - $nf * $pitch / 2.0)}]
    select cell $inst
    move e ${shift}um
    select clear
    set x1 [expr {$x1 + $shift}]
    set x2 [expr {$x2 + $shift}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set hw [expr {$w / 2.0}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xn [expr {$cx + $nf * $pitch / 2.0}]

    # gate: the generator's pads on that side joined by a metal1 bar, vias up to the bus
    set pad [expr {$type eq "n" ? 0.16 : 0.205}]
    if {$gate_side eq "bottom"} {
        set gy2 [expr {$cy - $hw - $pad}]
        set gy1 [expr {$gy2 - 0.28}]
    } else {
        set gy1 [expr {$cy + $hw + $pad}]
        set gy2 [expr {$gy1 + 0.28}]
    }
    set gx1 [expr {$x0 + 0.165}]
    set gx2 [expr {$xn - 0.165}]
    rect metal1 $gx1 $gy1 $gx2 $gy2
    for {set j 0} {$j < $nf} {incr j} {
        via via1 [expr {$x0 + ($j + 0.5) * $pitch}] [expr {($gy1 + $gy2) / 2.0}] h
    }
    if {$nf == 1} { set gx2 [expr {$xn + 0.75}] }
    rect metal2 $gx1 $gy1 $gx2 $gy2

    # source and drain strips
    if {$nf == 1} {
        set a [list [expr {$x0 - 0.13}] [expr {$cy - 0.16}] [expr {$x0 + 0.13}] [expr {$cy + 0.16}]]
        set b [list [expr {$xn - 0.13}] [expr {$cy - 0.16}] [expr {$xn + 0.13}] [expr {$cy + 0.16}]]
        foreach bus [list $a $b] { rect metal1 {*}$bus; rect metal2 {*}$bus }
        via via1 $x0 $cy
        via via1 $xn $cy
    } else {
        set a [list [expr {$x0 - 0.13}] [expr {$cy - $hw + 0.13}] [expr {$xn + 0.13}] [expr {$cy - 0.15}]]
        set b [list [expr {$x0 - 0.13}] [expr {$cy + 0.15}] [expr {$xn + 0.13}] [expr {$cy + $hw - 0.13}]]
        rect metal2 {*}$a
        rect metal2 {*}$b
        for {set i 0} {$i <= $nf} {incr i} {
            set xi [expr {$x0 + $i * $pitch}]
            lassign [expr {$i % 2 ? $b : $a}] - band_y1 - band_y2
            rect metal1 [expr {$xi - 0.13}] $band_y1 [expr {$xi + 0.13}] $band_y2
            set count [expr {max(1, min(8, int(($band_y2 - $band_y1 - 0.17) / 0.32)))}]
            set start [expr {($band_y1 + $band_y2) / 2.0 - ($count - 1) * 0.16}]
            for {set k 0} {$k < $count} {incr k} { via via1 $xi [expr {$start + $k * 0.32}] }
        }
    }
    return [dict create box [list $x1 $y1 $x2 $y2] x0 $x0 xn $xn nf $nf a $a b $b \
                g [list $gx1 $gy1 $gx2 $gy2]]
}

# Tap ring around a row, with its well for PMOS: diffusion, li, contacts and a metal1 ring
proc ring {type x1 y1 x2 y2} {
    set diff [expr {$type eq "p" ? "mvnsubdiff" : "mvpsubdiff"}]
    set cont [expr {$type eq "p" ? "mvnsubdiffcont" : "mvpsubdiffcont"}]
    set w 0.41
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}]  $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2  [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect locali [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        rect $cont [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect viali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect metal1 [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$c - 0.06}] [expr {$d - 0.06}]
    }
    if {$type eq "p"} {
        rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
}

# ---------------------------------------------------------------------------------------------
# Wiring

# Every metal3 drop is kept here with its net, and a new one that would touch another net's
# drop stops the script: drops are placed by hand, so this catches a clash at once.
set drops {}
set clashes {}

proc drop {net x y1 y2} {
    global drops
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set r [list [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]]
    foreach other $drops {
        lassign $other onet ox1 oy1 ox2 oy2
        if {$onet ne $net && [lindex $r 0] < $ox2 + 0.3 && $ox1 - 0.3 < [lindex $r 2] &&
            [lindex $r 1] < $oy2 + 0.3 && $oy1 - 0.3 < [lindex $r 3]} {
            global clashes
            lappend clashes "$net at x $x against $onet at x [expr {($ox1 + $ox2) / 2}]"
        }
    }
    lappend drops [list $net {*}$r]
    rect metal3 {*}$r
}

# Metal2 bus to a metal2 track or another bus through metal3, via2 at both ends
proc link {net x y1 y2 {dir1 v} {dir2 v}} {
    via via2 $x $y1 $dir1
    via via2 $x $y2 $dir2
    drop $net $x $y1 $y2
}

# Channel tracks: one metal2 line a net, widened for the output
set tracks {}
proc track {net y {width 0.5}} {
    global tracks
    dict set tracks $net [list $y $width {}]
}
proc track_y {net} { global tracks; return [lindex [dict get $tracks $net] 0] }
proc track_use {net x} {
    global tracks
    lassign [dict get $tracks $net] y width xs
    lappend xs $x
    dict set tracks $net [list $y $width $xs]
}
proc draw_tracks {} {
    global tracks
    dict for {net spec} $tracks {
        lassign $spec y width xs
        if {[llength $xs] == 0} continue
        set h [expr {$width / 2.0}]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - $h}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + $h}]
    }
}

# Connect a device terminal (a, b or g) to its net's track at x
proc to_track {dev term net x} {
    set bus [dict get $dev $term]
    set ybus [expr {([lindex $bus 1] + [lindex $bus 3]) / 2.0}]
    set dir [expr {$term eq "g" ? "h" : "v"}]
    link $net $x $ybus [track_y $net] $dir h
    track_use $net $x
}

# Connect two terminals of one device (a diode, or a dummy's terminals) at x
proc bridge {dev from to net x} {
    set y1 [expr {([lindex [dict get $dev $from] 1] + [lindex [dict get $dev $from] 3]) / 2.0}]
    set y2 [expr {([lindex [dict get $dev $to] 1] + [lindex [dict get $dev $to] 3]) / 2.0}]
    link $net $x $y1 $y2 [expr {$from eq "g" ? "h" : "v"}] [expr {$to eq "g" ? "h" : "v"}]
}

# Metal2 from a device bus straight to the row's rail at x
proc to_rail {dev term x rail_y} {
    set bus [dict get $dev $term]
    set y [expr {$rail_y > [lindex $bus 3] ? [lindex $bus 1] : [lindex $bus 3]}]
    rect metal2 [expr {$x - 0.25}] [expr {min($y, $rail_y)}] [expr {$x + 0.25}] [expr {max($y, $rail_y)}]
}

# Power rail over one side of a row's ring: metal1 widened outwards, metal2 over it, via1 between
proc rail {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# ---------------------------------------------------------------------------------------------
# Rows
#
# Each entry: instance, type, finger width, length, fingers, gap after it, and its wiring. The
# wiring lists the channel drops left to right as term:net; "rail" names the terminal that goes
# to the row's rail in metal2; "dummy" ties every terminal to the rail.

set gap 0.6
set gap_single 1.3

set none {"" "" 0 0 0 {}}
set p_left [list \
    pair_dummy_p1   p 10 1   2 {dummy} \
    ota_p_inp1      p 10 1   2 {a:tail_p g:fb b:nd} \
    ota_p_inn1      p 10 1   2 {a:tail_p g:vm b:ng} \
    ota_p_inn2      p 10 1   2 {b:ng g:vm a:tail_p} \
    ota_p_inp2      p 10 1   2 {b:nd g:fb a:tail_p} \
    pair_dummy_p2   p 10 1   2 {dummy} \
    ota_p_tail      p 10 2   8 {a:tail_feed_p g:pb a:tail_feed_p g:pb a:tail_feed_p rail:b} \
    tail_switch_p   p 5  0.5 4 {a:tail_feed_p g:enb b:tail_p} \
    {*}$none \
    tail_park_n     p 1  0.5 1 {a:tail_n g:en rail:b} \
    {*}$none \
    reference_n     p 10 2   4 {a:sense_n g:pb a:sense_n rail:b} \
    excess_n        p 4  1   1 {a:sense_n g:sense_n rail:b} \
    turn_n          p 4  1   2 {a:turn_n g:sense_n rail:b} \
    return_p        p 4  1   1 {a:turn_p g:turn_p rail:b} \
    {*}$none \
    pull_p          p 10 1   2 {a:pg g:turn_p a:pg rail:b} \
    off_p           p 2  0.5 2 {a:pg g:en rail:b}]
set n_left [list \
    pair_dummy_n1   n 5  1   2 {dummy} \
    ota_n_inp1      n 5  1   2 {b:pd g:fb a:tail_n} \
    ota_n_inn1      n 5  1   2 {b:pg g:vm a:tail_n} \
    ota_n_inn2      n 5  1   2 {a:tail_n g:vm b:pg} \
    ota_n_inp2      n 5  1   2 {a:tail_n g:fb b:pd} \
    pair_dummy_n2   n 5  1   2 {dummy} \
    ota_n_tail      n 10 2   2 {b:tail_feed_n g:nb rail:a} \
    {*}$none \
    tail_switch_n   n 2.5 0.5 4 {a:tail_feed_n g:en b:tail_n} \
    {*}$none \
    tail_park_p     n 1  0.5 1 {b:tail_p g:enb rail:a} \
    reference_p     n 5  2   2 {g:nb b:sense_p rail:a} \
    return_n        n 2  1   1 {a:turn_n g:turn_n rail:b} \
    {*}$none \
    excess_p        n 2  1   1 {a:sense_p g:sense_p rail:b} \
    turn_p          n 2  1   2 {b:turn_p g:sense_p rail:a} \
    pull_n          n 5  1   2 {b:ng g:turn_n b:ng rail:a} \
    off_n           n 2  0.5 2 {b:ng g:enb rail:a}]

# Output columns: MP over MN, the OTA mirror pairs at the inner end, the sense devices at the
# outer end, a dummy at each end
set p_main {
    out_dummy_p1    p 12 0.5 2 {dummy}
    ota_n_mirror    p 12 0.5 8 {a:pg g:pd a:pg g:pd a:pg rail:b}
    ota_n_diode     p 12 0.5 8 {a:pd g:pd a:pd g:pd a:pd rail:b}
}
set n_main {
    out_dummy_n1    n 6  0.6 2 {dummy}
    ota_p_mirror    n 6  0.6 8 {b:ng g:nd b:ng g:nd b:ng rail:a}
    ota_p_diode     n 6  0.6 8 {b:nd g:nd b:nd g:nd b:nd rail:a}
}
for {set k 1} {$k <= 10} {incr k} {
    lappend p_main mp$k p 12 0.5 8 {a:out g:pg a:out g:pg a:out rail:b}
    lappend n_main mn$k n 6  0.6 8 {b:out g:ng b:out g:ng b:out rail:a}
}
lappend p_main sense_p p 1.92 0.5 1 {a:sense_p g:pg rail:b} out_dummy_p2 p 12 0.5 2 {dummy}
lappend n_main sense_n n 1.3  0.6 1 {a:sense_n g:ng rail:b} out_dummy_n2 n 6  0.6 2 {dummy}

# Places two lists of devices in columns, the PMOS above the NMOS, from x; returns both rows'
# devices and the end. Output units go at a fixed pitch, so that MP and MN line up.
proc place {p_entries n_entries x p_y n_y pitch} {
    global gap gap_single
    set p_devices {}
    set n_devices {}
    foreach {p_inst p_type p_w p_l p_nf p_wiring} $p_entries {n_inst n_type n_w n_l n_nf n_wiring} $n_entries {
        set right $x
        set single 0
        if {$p_inst ne ""} {
            set dev [mos $p_inst p $p_w $p_l $p_nf $x $p_y bottom]
            dict set dev wiring $p_wiring
            dict set p_devices $p_inst $dev
            set right [expr {max($right, [lindex [dict get $dev box] 2])}]
            if {$p_nf == 1} { set single 1 }
        }
        if {$n_inst ne ""} {
            set dev [mos $n_inst n $n_w $n_l $n_nf $x $n_y top]
            dict set dev wiring $n_wiring
            dict set n_devices $n_inst $dev
            set right [expr {max($right, [lindex [dict get $dev box] 2])}]
            if {$n_nf == 1} { set single 1 }
        }
        if {$p_inst eq "" && $n_inst eq ""} continue
        if {$pitch > 0 && $p_nf == 8} {
            set x [expr {$x + $pitch}]
        } else {
            set x [expr {$right + ($single ? $gap_single : $gap) + 0.4}]
        }
    }
    return [list $p_devices $n_devices $x]
}

# Wires a placed row: drops to the channel, terminals to the rail, dummies tied off
proc wire_row {devices row rail_y} {
    set rail_term [expr {$row eq "p" ? "b" : "a"}]
    set other_term [expr {$row eq "p" ? "a" : "b"}]
    set rail_net [expr {$row eq "p" ? "vdda" : "vss"}]
    dict for {inst dev} $devices {
        set x0 [dict get $dev x0]
        set xn [dict get $dev xn]
        set nf [dict get $dev nf]
        set wiring [dict get $dev wiring]
        set middle [expr {($x0 + $xn) / 2.0}]

        if {$wiring eq "dummy"} {
            to_rail $dev $rail_term $middle $rail_y
            bridge $dev $other_term $rail_term $rail_net [expr {$x0 + 0.35}]
            bridge $dev g $rail_term $rail_net [expr {$xn - 0.35}]
            continue
        }

        set slots {}
        foreach item $wiring {
            lassign [split $item :] term net
            if {$term eq "rail"} {
                if {$nf == 1} {
                    to_rail $dev $net $xn $rail_y
                } else {
                    set count [expr {$nf >= 8 ? 3 : 1}]
                    for {set k 0} {$k < $count} {incr k} {
                        to_rail $dev $net [expr {$x0 + ($k + 0.5) * ($xn - $x0) / $count}] $rail_y
                    }
                }
            } else {
                lappend slots $term $net
            }
        }

        if {$nf == 1} {
            foreach {term net} $slots {
                to_track $dev $term $net [expr {$term eq "g" ? $xn + 0.5 : $x0}]
            }
            continue
        }
        set count [expr {[llength $slots] / 2}]
        set step [expr {$count > 1 ? ($xn - $x0 - 0.7) / ($count - 1) : 0}]
        set x [expr {$count > 1 ? $x0 + 0.35 : $middle}]
        foreach {term net} $slots {
            to_track $dev $term $net $x
            set x [expr {$x + $step}]
        }
    }
}

# ---------------------------------------------------------------------------------------------
# Placement

set base 1.3
set n_ring_y1 0.0
set n_y [expr {$n_ring_y1 + $base}]

# The NMOS row's height is its tallest device's (a 10 um finger and its pads); the channel's is
# fixed by its tracks; the PMOS row goes above it
set channel_nets {en pb tail_feed_p tail_p vm fb pd nd turn_p sense_p pg out ng sense_n turn_n tail_n tail_feed_n nb enb miller_p miller_n}
set n_ring_y2 [expr {$n_y + 11.9}]
set channel_y1 [expr {$n_ring_y2 + 0.8}]
set y [expr {$channel_y1 + 0.4}]
foreach net [lreverse $channel_nets] {
    if {$net eq "out"} {
        set y [expr {$y + 0.75}]
        track out $y 2.0
        set y [expr {$y + 1.65}]
    } else {
        track $net $y
        set y [expr {$y + 0.9}]
    }
}
set p_ring_y1 [expr {$y + 0.5}]
set p_y [expr {$p_ring_y1 + $base}]

lassign [place $p_left $n_left 1.3 $p_y $n_y 0] p_left_devices n_left_devices left_end
set main_x [expr {$left_end + 0.4}]
lassign [place $p_main $n_main $main_x $p_y $n_y 8.0] p_main_devices n_main_devices rows_end

set p_top 0
set n_top 0
foreach {inst dev} [dict merge $p_left_devices $p_main_devices] { set p_top [expr {max($p_top, [lindex [dict get $dev box] 3])}] }
foreach {inst dev} [dict merge $n_left_devices $n_main_devices] { set n_top [expr {max($n_top, [lindex [dict get $dev box] 3])}] }
if {$n_top > $n_ring_y2 - 0.9} { error "NMOS row taller than planned: top at $n_top" }
set p_ring_y2 [expr {$p_top + 0.9}]

# Rings and rails
ring n 0 $n_ring_y1 $rows_end $n_ring_y2
ring p 0 $p_ring_y1 $rows_end $p_ring_y2
rail 0 [expr {$n_ring_y1 - 2.0}] $rows_end [expr {$n_ring_y1 + 0.35}]
rail 0 [expr {$p_ring_y2 - 0.35}] $rows_end [expr {$p_ring_y2 + 2.0}]
set vss_rail_y [expr {$n_ring_y1 + 0.2}]
set vdda_rail_y [expr {$p_ring_y2 - 0.2}]

# Rows wired
wire_row [dict merge $n_left_devices $n_main_devices] n $vss_rail_y
wire_row [dict merge $p_left_devices $p_main_devices] p $vdda_rail_y

# ---------------------------------------------------------------------------------------------
# Resistors, right of the rows, centred on the channel

# Head of a resistor to a channel track: via1 on its pad, metal2 aside by dx, then a drop
proc head_to_track {x y net dx} {
    via via1 $x $y
    rect metal2 [expr {min($x, $x + $dx) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $x + $dx) + 0.25}] [expr {$y + 0.25}]
    link $net [expr {$x + $dx}] $y [track_y $net] v h
    track_use $net [expr {$x + $dx}]
}

# Straight res_high_po with no ring; returns its centre x and the heads' centre y, bottom and top
proc resistor {inst gen w l x y} {
    lassign [device $inst $gen $x $y w $w l $l guard 0] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set head [expr {$l / 2.0 + 1.0}]
    return [list $cx [expr {$cy - $head}] [expr {$cy + $head}]]
}

set channel_middle [expr {($channel_y1 + $p_ring_y1) / 2.0}]
set r_x [expr {$rows_end + 8.0}]

# R_lim: six segments each, joined head to head in metal1, both ends at the bottom
foreach {side from to} {p pg pd n ng nd} {
    set heads {}
    for {set k 1} {$k <= 6} {incr k} {
        lassign [resistor limit_$side$k sky130_fd_pr__res_high_po_0p69 0.69 21.17 $r_x \
                     [expr {$channel_middle - 12.665}]] cx bottom top
        lappend heads [list $cx $bottom $top]
        set r_x [expr {$r_x + 2.0}]
    }
    for {set k 0} {$k < 5} {incr k} {
        lassign [lindex $heads $k] xa bottom top
        set xb [lindex [lindex $heads [expr {$k + 1}]] 0]
        set y [expr {$k % 2 ? $bottom : $top}]
        rect metal1 [expr {$xa - 0.29}] [expr {$y - 0.5}] [expr {$xb + 0.29}] [expr {$y + 0.5}]
    }
    lassign [lindex $heads 0] x bottom
    head_to_track $x $bottom $from 0
    lassign [lindex $heads 5] x bottom
    head_to_track $x $bottom $to 0
    set r_x [expr {$r_x + 1.5}]
}

# Miller zero resistors, and the feedback tap from OUT
foreach {inst from to} {zero_p pg miller_p zero_n ng miller_n} {
    lassign [resistor $inst sky130_fd_pr__res_high_po_1p41 1.41 12 $r_x [expr {$channel_middle - 8.08}]] \
        cx bottom top
    head_to_track $cx $top $from 0
    head_to_track $cx $bottom $to 1.2
    set r_x [expr {$r_x + 4.5}]
}
lassign [resistor tap sky130_fd_pr__res_high_po_2p85 2.85 1 $r_x [expr {[track_y fb] + 1.0}]] cx bottom top
head_to_track $cx $top fb 0
head_to_track $cx $bottom out 1.9

# ---------------------------------------------------------------------------------------------
# Miller capacitors: two arrays of four MIM units under the NMOS row. The generator joins the
# plates of each column (top plates through metal4 strips over their centres, bottom plates
# through via3 columns at their right edges); metal4 bars join the columns, and metal4 leads
# take both plates to the channel past the rows' right end.

proc mim_array {inst unit cx cy bar_y} {
    lassign [device $inst sky130_fd_pr__cap_mim_m3_1 $cx $cy w $unit l $unit nx 2 ny 2] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    select cell $inst
    move e ${dx}um
    move n ${dy}um
    select clear
    lassign [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] x1 y1 x2 y2
    set end [expr {$unit + 1.6}]
    set tops [list [expr {$cx - 2.26 - $unit / 2.0}] [expr {$cx + 0.8 + $unit / 2.0}]]
    set bottoms [list [expr {$cx - 0.86}] [expr {$cx + $unit + 2.2}]]

    # top plates: risers and a bar above the array
    foreach x $tops { rect metal4 [expr {$x - 0.26}] [expr {$cy + $end - 0.1}] [expr {$x + 0.26}] [expr {$cy + $end + 0.9}] }
    rect metal4 [expr {[lindex $tops 0] - 0.26}] [expr {$cy + $end + 0.5}] [expr {[lindex $tops 1] + 0.26}] [expr {$cy + $end + 1.5}]
    # bottom plates: risers and a bar below
    foreach x $bottoms { rect metal4 [expr {$x - 0.26}] $bar_y [expr {$x + 0.26}] [expr {$cy - $end + 0.1}] }
    return [dict create top_x [lindex $tops 0] top_y [expr {$cy + $end + 1.0}] \
                bottom_x1 [expr {[lindex $bottoms 0] - 0.26}] box [list $x1 $y1 $x2 $y2]]
}

# Metal4 lead up to a track's height, across to x_land, down to the track through via3 and via2
proc lead {net x y_from x_land} {
    set y [track_y $net]
    rect metal4 [expr {$x - 0.3}] $y_from [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x_land + 0.3}] [expr {$y + 0.3}]
    via via3 $x_land $y
    link $net [expr {$x_land + 0.7}] $y $y h h
    rect metal3 $x_land [expr {$y - 0.25}] [expr {$x_land + 0.7}] [expr {$y + 0.25}]
    track_use $net [expr {$x_land + 0.7}]
}

set cap_top [expr {$n_ring_y1 - 3.0}]
set cap_y [expr {$cap_top - 25.6}]
set bar_y [expr {$cap_y - 24.1 - 1.5}]
set p_array [mim_array miller_p 22.5 [expr {$rows_end - 79.0}] $cap_y $bar_y]
set n_array [mim_array miller_n 21 [expr {$rows_end - 25.0}] $cap_y $bar_y]

lead miller_p [dict get $p_array top_x] [dict get $p_array top_y] [expr {$rows_end + 1.5}]
lead miller_n [dict get $n_array top_x] [dict get $n_array top_y] [expr {$rows_end + 3.0}]

# Bottom plates of both arrays to OUT: one bar under both, one lead up past the millers' leads
set out_x [expr {$rows_end + 5.5}]
rect metal4 [dict get $p_array bottom_x1] [expr {$bar_y - 1.0}] [expr {$out_x + 0.5}] $bar_y
rect metal4 [expr {$out_x - 0.5}] [expr {$bar_y - 1.0}] [expr {$out_x + 0.5}] [track_y out]
via via3 $out_x [track_y out]
link out [expr {$out_x + 0.7}] [track_y out] [track_y out] h h
rect metal3 $out_x [expr {[track_y out] - 0.25}] [expr {$out_x + 0.7}] [expr {[track_y out] + 0.25}]
track_use out [expr {$out_x + 0.7}]

if {[llength $clashes]} { error "metal3 drops clash: [join $clashes {; }]" }

draw_tracks

# ---------------------------------------------------------------------------------------------
# Ports, in the schematic's order, on metal2

foreach net {vm out en enb nb pb} {
    set xs [lindex [dict get $tracks $net] 2]
    label_port $net metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [track_y $net]
}
label_port vdda metal2 0.5 [expr {$p_ring_y2 + 0.8}]
label_port vss metal2 0.5 [expr {$n_ring_y1 - 0.8}]

select top cell
writeall force
gds write output_stage.gds
puts "output_stage: drawn in [pwd]"
quit -noprompt
