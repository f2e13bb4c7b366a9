# ELTP transconductors: gm_cell (one ELTP with its CMFB) and the plain eltp, drawn from the
# same rows and written to build/layout/gm_cell.gds and build/layout/eltp.gds

# Follower sinks and damping network, as sized in the eltp schematic: W 13.5 L 2 units in each
# of M23 and M24, the length of R1 and R2 (um) and the side of C1 and C2 (um)
set sink_units 6
set damp_length 12
set damp_mim 60

drc off
units internal
snap internal

# Grid and spacing (um)
set devgap 1.0
set pitch 0.7
set trackw 0.3
set colpitch 1.0
set tapnet(n) vss
set tapnet(p) vdd

# The ELTP mirror drains are the loop's high-impedance nodes, so their tracks get a free pitch
# on each side. Their metal3 columns, and those of mid and copy, stand over the mirror rather
# than at the right edge.
set quiet {drain1 drain2}

proc grid {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square metal2 $x $y 0.24
    square metal3 $x $y 0.24
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
}

# Kit device cells, one per size
set cells [dict create]

proc devcell {kind w l} {
    global cells
    set key "$kind $w $l"
    if {![dict exists $cells $key]} {
        switch $kind {
            n  {set device sky130_fd_pr__nfet_01v8}
            nl {set device sky130_fd_pr__nfet_01v8_lvt}
            p  {set device sky130_fd_pr__pfet_01v8}
        }
        dict set cells $key [magic::gencell_makecell sky130::$device \
            w $w l $l nf 1 guard 0 topc 1 botc 0]
    }
    return [dict get $cells $key]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y] $orient
}

# Wiring is collected first, so that a net that spans channels can be
# given a metal3 column once every row is placed.
proc track {net y x} {
    global tracks
    lappend tracks [list $net $y $x]
}

proc stub {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc tap_stripe {kind y x1 x2} {
    if {$kind eq "p"} {
        rect nsd $x1 $y $x2 [expr {$y + 0.6}]
        rect nsc [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    } else {
        rect psd $x1 $y $x2 [expr {$y + 0.6}]
        rect psc [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    }
    rect locali [expr {$x1 + 0.12}] [expr {$y + 0.135}] [expr {$x2 - 0.12}] [expr {$y + 0.465}]
}

proc tap {kind y x1 x2} {
    global tapnet
    tap_stripe $kind $y $x1 $x2
    rect viali [expr {$x1 + 0.3}] [expr {$y + 0.215}] [expr {$x2 - 0.3}] [expr {$y + 0.385}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y + 0.14}] [expr {$x2 - 0.1}] [expr {$y + 0.46}]
    set ymid [expr {$y + 0.3}]
    via1 [expr {$x2 - 0.4}] $ymid
    track $tapnet($kind) $ymid [expr {$x2 - 0.4}]
}

proc row_width {devices} {
    global devgap
    set width 0.0
    foreach device $devices {
        set width [expr {$width + [lindex $device 2] + 0.58 + $devgap}]
    }
    return [expr {$width - $devgap + 0.6}]
}

# Track heights in a channel, in order, with a free pitch around each quiet net.
# A shield takes a track of the row's tap net.
proc channel {y nets} {
    global pitch quiet
    set heights {}
    set last ""
    foreach net $nets {
        if {$net in $quiet && $last ne "gap"} {set y [expr {$y + $pitch}]}
        lappend heights $net $y
        set y [expr {$y + $pitch}]
        set last $net
        if {$net in $quiet} {
            set y [expr {$y + $pitch}]
            set last gap
        }
    }
    return [list $heights $y]
}

# One row of MOS devices {kind w l drain gate source}, diffusions bottom-aligned.
# The channel below the row holds its source and drain tracks over a tap stripe,
# the channel above holds its gate tracks. A device whose three nets are equal
# is a dummy tied to the row's tap. Options: gates, the leading gate tracks in
# order; twins, a net and the net whose track follows it over the same span.
proc mos_row {x0 y devices {options {}}} {
    global devgap pitch tapnet
    set kind [string index [lindex $devices 0 0] 0]
    set rowtap $tapnet($kind)
    set twins {}
    if {[dict exists $options twins]} {set twins [dict get $options twins]}

    set x1 [expr {$x0 + [row_width $devices]}]
    tap $kind $y $x0 $x1

    set sdnets {}
    foreach device $devices {
        lassign $device k w l drain gate source
        foreach net [list $source $drain] {
            if {$net ne $rowtap && $net ni $sdnets} {
                lappend sdnets $net
                if {[dict exists $twins $net]} {lappend sdnets [dict get $twins $net]}
            }
        }
    }
    lassign [channel [expr {$y + 1.1}] $sdnets] heights ytrack
    set ysd [dict create {*}$heights]
    set ydiff [expr {$ytrack + 1.2}]

    # A second stripe just under the diffusion keeps every device within the
    # latch-up distance of a tap. It stays on local interconnect, so the
    # stubs cross it, and it is strapped where a stub of the tap's net passes.
    set yinner [expr {$ydiff - 1.1}]
    tap_stripe $kind $yinner $x0 $x1

    set gnets {}
    if {[dict exists $options gates]} {set gnets [dict get $options gates]}
    set top 0.0
    foreach device $devices {
        lassign $device k w l drain gate source
        if {!($drain eq $gate && $gate eq $source) && $gate ni $gnets} {lappend gnets $gate}
        set top [expr {max($top, $w)}]
    }
    lassign [channel [expr {$ydiff + $top + 1.1}] $gnets] heights ytrack
    set ygate [dict create {*}$heights]
    dict for {net ys} $ygate {
        if {[string match shield* $net]} {
            track $rowtap $ys [expr {$x0 + 0.3}]
            track $rowtap $ys [expr {$x1 - 0.4}]
        }
    }

    set x [expr {$x0 + 0.3}]
    foreach device $devices {
        lassign $device k w l drain gate source
        if {$k eq "p"} {
            set ycenter [expr {$ydiff + ($w + 0.355) / 2.0}]
            set ygm [expr {$ydiff + $w + 0.32}]
        } else {
            set ycenter [expr {$ydiff + ($w + 0.31) / 2.0}]
            set ygm [expr {$ydiff + $w + 0.275}]
        }
        set xc [expr {$x + $l / 2.0 + 0.29}]
        place [devcell $k $w $l] $xc $ycenter
        set xs [expr {$xc - $l / 2.0 - 0.145}]
        set xd [expr {$xc + $l / 2.0 + 0.145}]
        set ytop [expr {$ydiff + $w}]

        if {$drain eq $gate && $gate eq $source} {
            rect metal1 [expr {$xs - 0.115}] [expr {$ytop - 0.3}] [expr {$xc - $l / 2.0 + 0.1}] [expr {$ygm + 0.115}]
            rect metal1 [expr {$xc + $l / 2.0 - 0.1}] [expr {$ytop - 0.3}] [expr {$xd + 0.115}] [expr {$ygm + 0.115}]
            stub metal1 $xs [expr {$ydiff + 0.05}] [expr {$y + 0.3}]
            square viali $xs [expr {$yinner + 0.3}] 0.085
        } else {
            foreach {xt net} [list $xs $source $xd $drain] {
                if {$net eq $rowtap} {
                    stub metal1 $xt [expr {$ydiff + 0.05}] [expr {$y + 0.3}]
                    square viali $xt [expr {$yinner + 0.3}] 0.085
                } else {
                    set yt [dict get $ysd $net]
                    stub metal1 $xt [expr {$ydiff + 0.05}] [expr {$yt - 0.23}]
                    via1 $xt $yt
                    track $net $yt $xt
                    if {[dict exists $twins $net]} {
                        set twin [dict get $twins $net]
                        track $twin [dict get $ysd $twin] $xt
                    }
                }
            }
            set yt [dict get $ygate $gate]
            stub metal1 $xc $ygm [expr {$yt + 0.23}]
            via1 $xc $yt
            track $gate $yt $xc
        }
        set x [expr {$x + $l + 0.58 + $devgap}]
    }
    return [expr {$ytrack + 0.6}]
}

# One MIM {side top bottom} with its left edge at x, both plates brought down on metal4
# to their tracks in the channel below
proc mim {x ybottom ymim size top bottom} {
    set half [expr {$size / 2.0}]
    set xc [expr {$x + $half + 0.93}]
    set yc [expr {$ybottom + $half + 0.2}]
    place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size] $xc $yc
    foreach {xt net} [list [expr {$xc - 0.73}] $top [expr {$xc + $half + 0.67}] $bottom] {
        set yt [dict get $ymim $net]
        stub metal4 $xt [expr {$yc - $half + 0.5}] [expr {$yt - 0.25}] 0.48
        via3 $xt $yt
        via2 $xt $yt
        track $net $yt $xt
    }
}

proc mim_width {size} { return [expr {$size + 1.86}] }

# Slice groups in the order of their columns, symmetric about the middle
set groups {f t2 f t1 f t2 f t0 f t2 f t1 f t2 f}
set line [dict create f vbn t0 vbt0 t1 vbt1 t2 vbt2]

# Input devices by type: drain, gate, tail
set input(0) {drain1 inp 1}
set input(1) {drain2 mid 1}
set input(2) {mid mid 2}
set input(3) {outp inn 2}

proc draw {name with_cmfb} {
    global tracks groups line input pitch trackw colpitch sink_units damp_length damp_mim

    set tracks {}
    cellname create $name
    load $name

    # ELTP mirror in common centroid: every device split in two halves mirrored about the
    # middle, so each has its centroid there, with dummies at both ends. From the ends
    # inwards: M14, M16, M18, M15, M13, M17.
    set mirror_half {
        {p 6 5 mid mirror1 vdd} {p 6 5 copy mirror1 vdd} {p 6 5 outn mirror2 vdd}
        {p 6 5 outp mirror1 vdd} {p 6 5 drain1 mirror1 vdd} {p 6 5 drain2 mirror2 vdd}
    }
    set pmos_dummy {p 6 5 vdd vdd vdd}
    set mirror_row [concat [list $pmos_dummy] $mirror_half [lreverse $mirror_half] [list $pmos_dummy]]
    set xpmos 1.5
    set xmid [expr {$xpmos + [row_width $mirror_row] / 2.0}]
    set local [dict create drain1 [expr {$xmid - 0.5}] drain2 [expr {$xmid + 0.5}] \
        mid [expr {$xmid + 1.5}] copy [expr {$xmid + 2.5}]]

    # Tail row: tail units interdigitated pair by pair, the ELTP's and then the CMFB's
    set y 0.6
    set tail_n {n 13.5 2 vss vss vss}
    set row [list $tail_n]
    set pairs {{tail1@ tail2@}}
    if {$with_cmfb} {lappend pairs {c_tailp c_tailn}}
    foreach pair $pairs {
        set position 0
        foreach group $groups {
            set gate [dict get $line $group]
            lassign [string map [list @ $group] $pair] one two
            set one [list n 13.5 2 $one $gate vss]
            set two [list n 13.5 2 $two $gate vss]
            if {$position % 2} {lappend row $two $one} else {lappend row $one $two}
            incr position
        }
    }
    lappend row $tail_n
    set y [mos_row 0.0 $y $row]

    # CMFB pairs in common centroid, followers, sinks and copy mirrors. The reference and
    # output gates take mirrored tracks, with a shield between them.
    if {$with_cmfb} {
        set sense_dummy {nl 6 2 vss vss vss}
        set sense_a {nl 6 2 c_xsum outp c_tailp}
        set sense_b {nl 6 2 c_refsum refp c_tailp}
        set sense_c {nl 6 2 c_xsum outn c_tailn}
        set sense_d {nl 6 2 c_refsum refn c_tailn}
        set row [list $sense_dummy $sense_a $sense_b $sense_c $sense_d \
            $sense_d $sense_c $sense_b $sense_a $sense_dummy \
            {nl 2 4 vdd c_refsum c_refgate} {nl 2 4 vdd c_xsum c_xgate} \
            {n 6.75 2 c_refgate vbn vss} {n 6.75 2 c_xgate vbn vss} \
            {n 2 4 outp c_sink vss} {n 2 4 c_sink c_sink vss} {n 2 4 outn c_sink vss}]
        set y [mos_row 0.0 $y $row {gates {refn shield1 outp outn shield2 refp}}]
    }

    # Followers of the mirror drains with their sinks, centred under the mirror's columns,
    # and the output copy mirror
    set row {}
    for {set i 0} {$i < $sink_units} {incr i} {lappend row {n 13.5 2 mirror1 vbn vss}}
    lappend row {nl 2 1 vdd drain1 mirror1}
    set x [expr {$xmid - [row_width $row] + 0.3}]
    lappend row {nl 2 1 vdd drain2 mirror2}
    for {set i 0} {$i < $sink_units} {incr i} {lappend row {n 13.5 2 mirror2 vbn vss}}
    lappend row {n 2.5 8 copy copy vss} {n 2.5 8 outn copy vss}
    set y [mos_row $x $y $row]

    # Input rows: every column is one slice, the four devices turned one row per column
    # and point-symmetric about the array centre, so each device type has its centroid there.
    # outn follows outp's track in these channels, so both outputs carry the same wiring.
    set input_dummy {nl 0.9 12 vss vss vss}
    for {set r 0} {$r < 4} {incr r} {
        set row [list $input_dummy]
        for {set c 0} {$c < 15} {incr c} {
            set group [lindex $groups $c]
            if {$c < 7} {
                set type [expr {($r + $c) % 4}]
            } elseif {$c == 7} {
                set type $r
            } else {
                set type [expr {(3 - $r + 14 - $c) % 4}]
            }
            lassign $input($type) drain gate side
            set length 12
            lappend row [list nl 0.9 $length $drain $gate tail$side$group]
        }
        lappend row $input_dummy
        set y [mos_row 0.0 $y $row {twins {outp outn}}]
    }

    # PMOS row in one n-well: the ELTP mirror, then the CMFB mirrors alternating
    set y [expr {$y + 1.5}]
    set ywell $y
    set row $mirror_row
    if {$with_cmfb} {
        set small_dummy {p 4 4 vdd vdd vdd}
        set ref_unit {p 4 4 c_refsum c_refgate vdd}
        set sum_unit {p 4 4 c_xsum c_xgate vdd}
        lappend row $small_dummy
        for {set i 0} {$i < 4} {incr i} {lappend row $ref_unit $sum_unit}
        lappend row {p 4 4 outp c_refgate vdd} {p 4 4 c_sink c_xgate vdd} {p 4 4 outn c_refgate vdd}
        for {set i 0} {$i < 4} {incr i} {lappend row $sum_unit $ref_unit}
        lappend row $small_dummy
    }
    set y [mos_row $xpmos [expr {$y + 1.0}] $row]
    rect nwell 0.0 $ywell [expr {$xpmos + [row_width $row] + 1.5}] [expr {$y - 1.0}]
    set y [expr {$y + 1.0}]

    # MIMs over their own channel: the damping MIMs either side of the mirror's columns
    set mims [list [list $damp_mim drain1 damp1] [list $damp_mim drain2 damp2]]
    if {$with_cmfb} {lappend mims {16 c_refsum c_refgate} {15 c_xsum c_xgate}}
    set mimnets {}
    foreach entry $mims {lappend mimnets [lindex $entry 1] [lindex $entry 2]}
    lassign [channel [expr {$y + 0.6}] $mimnets] heights ytrack
    set ymim [dict create {*}$heights]
    set ybottom [expr {$ytrack + 1.0}]
    set x [expr {$xmid - 1.5 - [mim_width $damp_mim]}]
    set tallest 0.0
    foreach entry $mims {
        lassign $entry size top bottom
        mim $x $ybottom $ymim $size $top $bottom
        set x [expr {$x + [mim_width $size] + ($top eq "drain1" ? 3.0 : 2.0)}]
        set tallest [expr {max($tallest, $size)}]
    }
    set y [expr {$ybottom + $tallest + 1.4}]

    # Damping resistors, parallel and turned the same way, R2 wired down and R1 up, with
    # their damping ends next to the MIMs
    set ends [expr {$damp_length / 2.0 + 1.0}]
    set xres [expr {$xmid + $ends}]
    set ytrack $y
    set yres2 [expr {$ytrack + 2 * $pitch + 0.6}]
    set yres1 [expr {$yres2 + 2.0}]
    set rescell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $damp_length nx 1 guard 0]
    place $rescell $xres $yres2 90
    place $rescell $xres $yres1 90
    foreach {side net} {-1 damp2 1 mirror2} {
        set xt [expr {$xres + $side * $ends}]
        stub metal1 $xt $yres2 [expr {$ytrack - 0.23}]
        via1 $xt $ytrack
        track $net $ytrack $xt
        set ytrack [expr {$ytrack + $pitch}]
    }
    set ytrack [expr {$yres1 + 1.0}]
    foreach {side net} {1 mirror1 -1 damp1} {
        set xt [expr {$xres + $side * $ends}]
        stub metal1 $xt $yres1 [expr {$ytrack + 0.23}]
        via1 $xt $ytrack
        track $net $ytrack $xt
        set ytrack [expr {$ytrack + $pitch}]
    }
    set ytop [expr {$ytrack + 0.6}]

    # Tracks, and a metal3 column for every net that leaves its channel or is a port
    set ports {inp inn outp outn}
    if {$with_cmfb} {lappend ports refp refn}
    lappend ports vbn vbt0 vbt1 vbt2 vdd vss
    set xright 0.0
    set spans [dict create]
    foreach entry $tracks {
        lassign $entry net yt xt
        set xright [expr {max($xright, $xt)}]
        dict lappend spans $net $yt
    }
    # Port columns go last, inputs apart from outputs, and the supplies between the outputs
    # and the CMFB references so that refp and refn see outp and outn alike.
    set order {inp inn vbt0 vbt1 vbt2 vbn refn vss outp outn vdd refp}
    set columns [dict create]
    set xcol [expr {$xright + 2.0}]
    set inner {}
    foreach net [dict keys $spans] {
        set ys [lsort -unique -real [dict get $spans $net]]
        if {[dict exists $local $net]} {
            dict set columns $net [dict get $local $net]
        } elseif {[llength $ys] > 1 && $net ni $ports} {
            lappend inner $net
        }
    }
    foreach net $order {
        if {$net in $ports} {lappend inner $net}
    }
    foreach net $inner {
        dict set columns $net $xcol
        set xcol [expr {$xcol + $colpitch}]
    }
    set rows [dict create]
    foreach entry $tracks {
        lassign $entry net yt xt
        set key "$net $yt"
        if {[dict exists $rows $key]} {
            lassign [dict get $rows $key] xmin xmax
            dict set rows $key [list [expr {min($xmin, $xt)}] [expr {max($xmax, $xt)}]]
        } else {
            dict set rows $key [list $xt $xt]
        }
    }
    dict for {key span} $rows {
        lassign $key net yt
        lassign $span xmin xmax
        set half [expr {$trackw / 2.0}]
        if {[dict exists $columns $net]} {
            set xc [dict get $columns $net]
            via2 $xc $yt
            set xmin [expr {min($xmin, $xc)}]
            set xmax [expr {max($xmax, $xc)}]
        }
        rect metal2 [expr {$xmin - 0.23}] [expr {$yt - $half}] [expr {$xmax + 0.23}] [expr {$yt + $half}]
    }
    dict for {net xc} $columns {
        set ys [lsort -real [dict get $spans $net]]
        set y1 [expr {[lindex $ys 0] - 0.24}]
        set y2 [expr {[lindex $ys end] + 0.24}]
        if {$net in $ports} {set y2 [expr {max($y2, $ytop)}]}
        rect metal3 [expr {$xc - 0.2}] $y1 [expr {$xc + 0.2}] $y2
    }

    # Port labels on the columns, at the top edge
    set index 1
    foreach net $ports {
        set xc [dict get $columns $net]
        box values [grid [expr {$xc - 0.2}]] [grid [expr {$ytop - 1.0}]] [grid [expr {$xc + 0.2}]] [grid $ytop]
        label $net center metal3
        port make $index
        incr index
    }

    select top cell
    puts "$name bbox [box values]"
    file mkdir build/layout
    gds write build/layout/$name.gds
}

draw gm_cell 1
draw eltp 0
quit -noprompt
