drc off
crashbackups stop
snap internal
set out build/layout
file mkdir $out
cellname rename (UNNAMED) cint1
load cint1
units microns

# GRID AND WIRES
set grid 0.005
set stub_w 0.3          ;# metal3 drops from the devices
set track_w 0.3         ;# metal4 channel tracks
set track_pitch 0.6
set trunk_w 0.6         ;# metal5 trunks
set trunk_pitch 1.6
set power_w 1.2         ;# VDD and VSS tracks and trunks
set gap 2.0             ;# between devices in a row
set quiet_space 1.5     ;# extra space each side of a virtual-ground track or trunk
array set wide {VDD 1 VSS 1}

proc snap {v} { return [expr {round($v / $::grid) * $::grid}] }

# physical x of a row coordinate
proc mx {x} { expr {$::mirror ? 2 * $::axis - $x : $x} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# a single cut with pads that run along the wire: vertical on metal1 to metal3 and metal5,
# horizontal on metal4
proc via {level x y} {
    set layers {m1 m2 m3 m4 m5}
    foreach layer [lrange $layers [expr {$level - 1}] $level] {
        if {$layer eq "m4"} {
            rect m4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        } else {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_port {name layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
    port make
}

# PLACEMENT
# A device is generated at the origin and moved so that its bounding box starts at (x, y).
# With mirror set, x is measured leftwards from the mirror axis.
set mirror 0
set axis 0.0
set keepouts {}                 ;# Metal5 and capacitor areas that no trunk may cross

proc place {inst device x y params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $inst {*}$params
    select cell $inst
    set bb [box values]
    set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set height [expr {[lindex $bb 3] - [lindex $bb 1]}]
    if {$::mirror} { set x [expr {2 * $::axis - $x - $width}] }
    move [snap [expr {$x - [lindex $bb 0]}]]um [snap [expr {$y - [lindex $bb 1]}]]um
    select clear
    pushstack [instance list celldef $inst]
    select top cell
    set own [box values]
    popstack
    return [list $width $height [snap [expr {$x - [lindex $own 0]}]] [snap [expr {$y - [lindex $own 1]}]]]
}

# bounding box of one layer inside a generated cell, in the cell's coordinates
proc layer_box {inst layer} {
    set cell [instance list celldef $inst]
    pushstack $cell
    box values -1000um -1000um 1000um 1000um
    select area $layer
    set bb [select bbox]
    select clear
    popstack
    return $bb
}

# PINS
# Each pin is {net x y kind}: kind m1 or m2 is a device terminal that drops on metal3, m5 and m6
# are capacitor plates that drop on metal5.
proc pin {channel net x y kind} {
    lappend ::pins($channel) [list $net [snap $x] [snap $y] $kind]
}

# MOS: even contacts are strapped at the bottom (net a), odd contacts at the top (net b), and
# the gates by the generator's metal1 bar, whose via stack sits left of the first contact.
proc mos {channel inst device w l nf x y a g b} {
    set params [list w $w l $l nf $nf m 1 topc 1 botc 0 viagate 0 guard 0]
    if {$nf == 1} {
        lappend params viasrc 100 viadrn 100
    } else {
        lappend params conn_gates 1 viasrc -40 viadrn +40
    }
    lassign [place $inst $device $x $y $params] width height dx dy
    set diffc [expr {$device eq "sg13_lv_pmos" ? "pdc" : "ndc"}]
    lassign [layer_box $inst $diffc] cx1 cy1 cx2 cy2
    lassign [layer_box $inst pc] px1 py1 px2 py2
    set cy1 [expr {$cy1 + $dy}]
    set cy2 [expr {$cy2 + $dy}]
    set pitch [expr {($cx2 - $cx1 - 0.16) / $nf}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$cx1 + $dx + 0.08 + $k * $pitch}]
    }
    set gy [expr {($py1 + $py2) / 2.0 + $dy}]
    set span [expr {$cy2 - $cy1}]
    if {$nf == 1} {
        set ya [expr {$cy1 + 0.25 * $span}]
        set yb [expr {$cy1 + 0.75 * $span}]
    } else {
        set ya [expr {$cy1 + 0.2 * $span}]
        set yb [expr {$cy2 - 0.2 * $span}]
        set bar [expr {0.15 * $span}]
        set last [expr {$nf % 2 == 0 ? $nf : $nf - 1}]
        rect m2 [expr {[lindex $xs 0] - 0.1}] [expr {$ya - $bar}] \
            [expr {[lindex $xs $last] + 0.1}] [expr {$ya + $bar}]
        set last [expr {$nf % 2 == 1 ? $nf : $nf - 1}]
        rect m2 [expr {[lindex $xs 1] - 0.1}] [expr {$yb - $bar}] \
            [expr {[lindex $xs $last] + 0.1}] [expr {$yb + $bar}]
    }
    set xg [expr {[lindex $xs 0] - 0.8}]
    rect m1 $xg [expr {$gy - 0.08}] [expr {$px1 + $dx + 0.05}] [expr {$gy + 0.08}]
    via 1 $xg $gy
    pin $channel $a [lindex $xs 0] $ya m2
    pin $channel $b [lindex $xs 1] $yb m2
    pin $channel $g $xg $gy m2
    return [list $width $height]
}

# rppd with its ends on metal2 pads (top end t, bottom end b); the body sits on the substrate
proc res {channel inst w l x y t b} {
    lassign [place $inst rppd $x $y [list w $w l $l bar 0 guard 0]] width height dx dy
    lassign [layer_box $inst pc] px1 py1 px2 py2
    set xc [expr {($px1 + $px2) / 2.0 + $dx}]
    set ::res_ends [list $xc [expr {$py2 + $dy - 0.08}] [expr {$py1 + $dy + 0.08}]]
    if {$t ne ""} { pin $channel $t $xc [expr {$py2 + $dy - 0.08}] m2 }
    if {$b ne ""} {
        set yb [expr {$py1 + $dy + 0.08}]
        rect m2 [expr {$xc - 0.15}] [expr {$yb - 0.15}] [expr {$xc + 1.1}] [expr {$yb + 0.15}]
        pin $channel $b [expr {$xc + 1.0}] $yb m2
    }
    return [list $width $height]
}

# a resistor of b bends as b + 1 pieces in series, joined bottom and top in turn on metal2
proc rchain {channel inst w l pieces x y t b} {
    set x0 $x
    set previous {}
    for {set k 0} {$k < $pieces} {incr k} {
        set top [expr {$k == 0 ? $t : ""}]
        set bottom ""
        if {$k == $pieces - 1 && $k % 2 == 0} { set bottom $b }
        lassign [res $channel ${inst}_$k $w $l $x $y $top $bottom] width height
        lassign $::res_ends xc ytop ybottom
        if {$k == $pieces - 1 && $k % 2 == 1} { pin $channel $b $xc $ytop m2 }
        if {$previous ne ""} {
            set xp [lindex $previous 0]
            set ys [expr {$k % 2 == 1 ? $ybottom : $ytop}]
            rect m2 [expr {$xp - 0.15}] [expr {$ys - 0.15}] [expr {$xc + 0.15}] [expr {$ys + 0.15}]
        }
        set previous $::res_ends
        set x [expr {$x + $width + 1.0}]
    }
    return [list [expr {$x - $x0 - 1.0}] $height]
}

# cap_cmim: top plate t (TopMetal1 over the whole plate, so that its edges stay clear of the
# MIM edge), bottom plate b (Metal5)
proc cap {channel inst w x y t b} {
    lassign [place $inst cap_cmim $x $y [list w $w l $w]] width height dx dy
    set x1 [expr {$dx - $width / 2.0}]
    set x2 [expr {$dx + $width / 2.0}]
    set y1 [expr {$dy - $height / 2.0}]
    set y2 [expr {$dy + $height / 2.0}]
    rect m6 $x1 $y1 $x2 $y2
    lappend ::keepouts [list $x1 $y1 $x2 $y2]
    pin $channel $t [expr {$x1 + 1.0}] $y2 m6
    pin $channel $b [expr {$x2 - 0.6}] $y2 m5
    return [list $width $height]
}

# substrate or well tap strip on metal1, with its pin at xpin
proc tap {channel kind x1 x2 y net xpin} {
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y - 0.7}] [expr {$x2 + 0.4}] [expr {$y + 0.7}]
        rect nsd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.09}] [expr {$x2 - 0.1}] [expr {$y + 0.09}]
    } else {
        rect psd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect psc [expr {$x1 + 0.1}] [expr {$y - 0.09}] [expr {$x2 - 0.1}] [expr {$y + 0.09}]
    }
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    via 1 $xpin $y
    pin $channel $net $xpin $y m2
}

# CHANNELS
# Every net of a channel gets one metal4 track; its pins drop to it on metal3 (metal5 from
# capacitor plates). Nets met in more than one channel are joined by metal5 trunks.
proc track_width {net} {
    if {[info exists ::wide($net)]} { return $::power_w }
    return $::track_w
}

# Virtual-ground tracks keep a wider space to their neighbours, because their coupling to the
# other virtual grounds and outputs adds to the integrators' input capacitance.
proc open_channel {channel y} {
    set nets [lsort -unique [lmap p $::pins($channel) {lindex $p 0}]]
    set t [expr {$y + 0.4}]
    foreach net $nets {
        set tw [track_width $net]
        set space [expr {[string match vg* $net] ? $::quiet_space : 0.0}]
        set t [expr {$t + $space}]
        set ::track($channel,$net) [snap [expr {$t + $tw / 2.0}]]
        set t [expr {$t + $tw + $::track_pitch - $::track_w + $space}]
    }
    return $t
}

proc draw_channel {channel} {
    foreach p $::pins($channel) {
        lassign $p net x y kind
        set ty $::track($channel,$net)
        switch $kind {
            m1 { via 1 $x $y; via 2 $x $y }
            m2 { via 2 $x $y }
        }
        if {$kind in {m1 m2}} {
            rect m3 [expr {$x - $::stub_w / 2}] [expr {min($y, $ty) - 0.15}] \
                [expr {$x + $::stub_w / 2}] [expr {max($y, $ty) + 0.15}]
            via 3 $x $ty
        } else {
            if {$kind eq "m6"} {
                rect m6 [expr {$x - 1.0}] [expr {$y - 0.5}] [expr {$x + 1.0}] [expr {$y + 3.0}]
                rect m5 [expr {$x - 0.6}] [expr {$y + 1.2}] [expr {$x + 0.6}] [expr {$y + 2.6}]
                rect via5 [expr {$x - 0.35}] [expr {$y + 1.55}] [expr {$x + 0.35}] [expr {$y + 2.25}]
                set y [expr {$y + 1.4}]
            }
            rect m5 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$ty + 0.3}]
            via 4 $x $ty
        }
        lappend ::track_x($channel,$net) $x
    }
}

# ROWS
# A row places devices left to right from x at height y, each given as a command with the
# placement arguments left out. Devices are aligned at the bottom.
proc row {channel x y devices} {
    set height 0
    foreach device $devices {
        set cmd [lindex $device 0]
        set args [lrange $device 1 end]
        switch $cmd {
            mos {
                lassign $args inst type w l nf a g b
                lassign [mos $channel $inst $type $w $l $nf [expr {$x + 0.9}] $y $a $g $b] width h
                set x [expr {$x + 0.9 + $width + $::gap}]
            }
            res {
                lassign $args inst w l t b
                lassign [res $channel $inst $w $l $x $y $t $b] width h
                set x [expr {$x + $width + $::gap}]
            }
            rchain {
                lassign $args inst w l pieces t b
                lassign [rchain $channel $inst $w $l $pieces $x $y $t $b] width h
                set x [expr {$x + $width + $::gap}]
            }
            cap {
                lassign $args inst w t b
                lassign [cap $channel $inst $w $x $y $t $b] width h
                set x [expr {$x + $width + 3.0}]
            }
        }
        set height [expr {max($height, $h)}]
    }
    return [list $x $height]
}

# a row of devices over its tap strip, followed by its channel; returns the channel's top
proc build_row {channel x y tapkind tapnet devices} {
    set ::pins($channel) {}
    set base [expr {$y + 1.4}]
    lassign [row $channel $x $base $devices] xend height
    set x1 [mx [expr {$x - 1.6}]]
    set x2 [mx $xend]
    if {$tapkind ne ""} {
        tap $channel $tapkind [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] [expr {$y + 0.5}] \
            $tapnet [mx [expr {$x - 1.0}]]
        if {$tapkind eq "n"} {
            rect nwell [mx [expr {$x - 2.0}]] [expr {$y - 0.2}] [mx [expr {$xend + 0.4}]] \
                [expr {$base + $height + 0.4}]
        }
    }
    set ::row_span($channel) [lsort -real [list [mx [expr {$x - 2.0}]] [mx $xend]]]
    return [open_channel $channel [expr {$base + $height + 0.8}]]
}

# COMMON-MODE FEEDBACK
proc cmfb {side x y} {
    # SIZES
    # Copied from the cmfb schematic: name, type, total w, l, ng, drain, gate, source.
    set devices {
        m3 n 10 1 2 tail  nbias  VSS
        m1 n 20 1 2 cmc   sense  tail
        m2 n 20 1 2 ref   vcm    tail
        m4 p 4  1 1 cmc   cmc    VDD
        m5 p 4  1 1 ref   ref    VDD
    }
    # sense resistors of w, l drawn as pieces of l / pieces in series, and their capacitors
    set resistors {r1 1 300 12 outp sense   r2 1 300 12 outn sense}
    set capacitors {c1 16 outp sense   c2 16 outn sense}

    set map [dict create outp o${side}p outn o${side}n cmc cmfb$side vcm vcm nbias nbias \
        VDD VDD VSS VSS]
    set pre cmfb${side}_
    set rows(n) {}
    set rows(p) {}
    foreach {name type w l ng d g s} $devices {
        set nets [lmap net [list $d $g $s] {
            expr {[dict exists $map $net] ? [dict get $map $net] : "$pre$net"}
        }]
        lappend rows($type) [list mos $pre$name sg13_lv_${type}mos [expr {double($w) / $ng}] $l $ng {*}$nets]
    }
    set pieces {}
    foreach {name w l count a b} $resistors {
        set a [expr {[dict exists $map $a] ? [dict get $map $a] : "$pre$a"}]
        lappend pieces [list rchain $pre$name $w [expr {double($l) / $count}] $count $a $pre$b]
    }
    set caps {}
    foreach {name w t b} $capacitors {
        set t [expr {[dict exists $map $t] ? [dict get $map $t] : "$pre$t"}]
        lappend caps [list cap $pre$name $w $t $pre$b]
    }
    set y [build_row ${pre}nmos $x $y p VSS $rows(n)]
    set y [build_row ${pre}pmos $x $y n VDD $rows(p)]
    set y [build_row ${pre}res $x $y "" "" $pieces]
    set y [build_row ${pre}cap $x $y "" "" $caps]
    return $y
}

# OTA
proc ota {side x y} {
    # SIZES
    # Copied from the OTA schematic: name, type, total w, l, ng, m, drain, gate, source.
    set devices {
        m13 p 4   1    1  4  pbias  pbias  VDD
        m11 n 20  0.75 2  1  pbias  inp    rtail
        m12 n 20  0.75 2  1  pbias  inn    rtail
        m10 n 10  1    2  1  rtail  nbias  VSS
        m4  p 4   1    1  20 firstp pbias  VDD
        m6  p 2.2 0.5  1  1  firstp cmc    VDD
        m8  p 2.0  0.3 1  1  firstp firstn VDD
        m9  p 2.0  0.3 1  1  firstn firstp VDD
        m7  p 2.2 0.5  1  1  firstn cmc    VDD
        m5  p 4   1    1  20 firstn pbias  VDD
        m1  n 200 0.75 20 1  firstp inp    tail
        m2  n 200 0.75 20 1  firstn inn    tail
        m3  n 10  1    2  12 tail   nbias  VSS
        m14 p 300 0.3  30 1  outp   firstp VDD
        m15 p 300 0.3  30 1  outn   firstn VDD
        m16 n 10  1    2  40 outp   nbias  VSS
        m17 n 10  1    2  40 outn   nbias  VSS
    }
    # input pairs drawn as halves in the order A B B A, output sinks as halves in two rows
    set interdigitated {m1 m2}
    set folded {m16 m17}
    # zero resistors and Miller capacitors: name, w, l or name, w
    set resistors {r1 2 5.0 firstp zp   r2 2 5.0 firstn zn}
    set capacitors {c1 29.4 zp outp   c2 29.4 zn outn}

    set map [dict create inp vg${side}n inn vg${side}p outp o${side}p outn o${side}n \
        cmc cmc$side nbias nbias VDD VDD VSS VSS]
    set pre ota${side}_
    foreach {name type w l ng m d g s} $devices {
        set nets {}
        foreach net [list $d $g $s] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$pre$net"}]
        }
        set nf [expr {$ng * $m}]
        set item [list mos $pre$name sg13_lv_${type}mos [expr {double($w) / $ng}] $l $nf \
            {*}$nets]
        if {$name in $interdigitated} {
            set first [expr {$nf / 2}]
            lappend halves(a) [lreplace [lreplace $item 1 1 ${pre}${name}a] 5 5 $first]
            lappend halves(b) [lreplace [lreplace $item 1 1 ${pre}${name}b] 5 5 [expr {$nf - $first}]]
            if {[llength $halves(a)] == 2} {
                lappend nrow1 {*}$halves(a) {*}[lreverse $halves(b)]
            }
            continue
        }
        if {$name in $folded} {
            set first [expr {$nf / 2}]
            lappend nrow2 [lreplace [lreplace $item 1 1 ${pre}${name}a] 5 5 $first]
            lappend nrow3 [lreplace [lreplace $item 1 1 ${pre}${name}b] 5 5 [expr {$nf - $first}]]
            continue
        }
        if {$type eq "p"} {
            lappend prow $item
        } else {
            lappend nrow1 $item
        }
    }
    set rc {}
    foreach {name w l a b} $resistors {
        lappend rc [list res $pre$name $w $l $pre$a $pre$b]
    }
    foreach {name w t b} $capacitors {
        set t [expr {[dict exists $map $t] ? [dict get $map $t] : "$pre$t"}]
        set b [expr {[dict exists $map $b] ? [dict get $map $b] : "$pre$b"}]
        lappend rc [list cap $pre$name $w $t $b]
    }
    set y [build_row ${pre}n3 $x $y p VSS $nrow3]
    set y [build_row ${pre}n2 $x $y p VSS $nrow2]
    set y [build_row ${pre}n1 $x $y p VSS $nrow1]
    set y [build_row ${pre}p $x $y n VDD $prow]
    set y [build_row ${pre}rc $x $y "" "" $rc]
    return $y
}

# CROSS-COUPLING BANK
# Bit by bit the four strings alternate between the two directions. Each string runs from a
# resistor of the other path's output to its switch pair at the virtual ground.
proc bank {x y} {
    set lengths {6 5.62 0  5 11.52 0  4 23.32 0  3 46.91 0  2 46.69 1  1 46.57 3  0 46.52 7}
    set strings {ip qp vgip  qp in vgqp  in qn vgin  qn ip vgqn}
    set resistors {}
    set pmos {}
    set nmos {}
    foreach {bit l bends} $lengths {
        set fingers [expr {1 << $bit}]
        foreach {string from vg} $strings {
            set tap bank_tap_${string}$bit
            lappend resistors [list rchain bank_r${string}$bit 0.5 $l [expr {$bends + 1}] o$from $tap]
            lappend pmos [list mos bank_p${string}$bit sg13_lv_pmos 3.8 0.18 $fingers $vg c${bit}b $tap]
            lappend nmos [list mos bank_n${string}$bit sg13_lv_nmos 1.8 0.4 $fingers $vg c$bit $tap]
        }
        lappend pmos [list mos bank_pinv$bit sg13_lv_pmos 2 0.13 1 c${bit}b c$bit VDD]
        lappend nmos [list mos bank_ninv$bit sg13_lv_nmos 1 0.13 1 c${bit}b c$bit VSS]
    }
    # the two largest bits fill a row of their own
    set split 10
    set y [build_row bank_n2 $x $y p VSS [lrange $nmos 0 $split-1]]
    set y [build_row bank_n1 $x $y p VSS [lrange $nmos $split end]]
    set y [build_row bank_p2 $x $y n VDD [lrange $pmos 0 $split-1]]
    set y [build_row bank_p1 $x $y n VDD [lrange $pmos $split end]]
    set y [build_row bank_r $x $y "" "" $resistors]
    return $y
}

# INTEGRATING CAPACITORS
# 8 x 8 units in rows ABDC / CDBA and a ring of dummies. Top plates (virtual grounds) rise on
# TopMetal2 strips to TopMetal1 bars above the array, bottom plates drop on Metal4 strips to
# Metal3 bars below it. Each dummy's plates are shorted by a tab on its outer side, and the tabs
# meet on a Metal5 ring tied to VSS.
set unit 26.3
set unit_pitch 31.0
set sides {vgip pip  vgin pin  vgqp pqp  vgqn pqn}

proc array_c1 {x y} {
    set pattern {{0 1 3 2 0 1 3 2} {2 3 1 0 2 3 1 0}}
    set plate [expr {$::unit + 1.2}]
    set pitch $::unit_pitch
    set bars_bottom $y
    set y0 [expr {$y + 6.5}]
    for {set r 0} {$r < 10} {incr r} {
        for {set c 0} {$c < 10} {incr c} {
            set ux [expr {$x + $c * $pitch}]
            set uy [expr {$y0 + $r * $pitch}]
            place c1_${r}_$c cap_cmim $ux $uy [list w $::unit l $::unit]
            rect m6 $ux $uy [expr {$ux + $plate}] [expr {$uy + $plate}]
            set cx [expr {$ux + $plate / 2.0}]
            set cy [expr {$uy + $plate / 2.0}]
            if {$r == 0 || $r == 9 || $c == 0 || $c == 9} {
                dummy_tab $r $c $ux $uy $plate
                continue
            }
            set side [lindex $pattern [expr {($r - 1) % 2}] [expr {$c - 1}]]
            set offset [expr {-9.0 + 6.0 * $side}]
            set sx [expr {$cx + $offset}]
            rect via6 [expr {$sx - 0.95}] [expr {$cy - 0.95}] [expr {$sx + 0.95}] [expr {$cy + 0.95}]
            rect m4 [expr {$sx - 0.3}] [expr {$cy - 0.3}] [expr {$sx + 0.3}] [expr {$cy + 0.3}]
            rect via4 [expr {$sx - 0.1}] [expr {$cy - 0.1}] [expr {$sx + 0.1}] [expr {$cy + 0.1}]
            lappend used($c) $side
        }
    }
    set top [expr {$y0 + 10 * $pitch}]
    foreach k {0 1 2 3} {
        set ::bar_top($k) [expr {$top + 4.0 + 4.0 * $k}]
        set ::bar_bottom($k) [expr {$bars_bottom + 0.6 + 1.2 * $k}]
    }
    set x2 [expr {$x + 10 * $pitch}]
    foreach c [array names used] {
        set cx [expr {$x + $c * $pitch + $plate / 2.0}]
        foreach side [lsort -unique $used($c)] {
            set sx [expr {$cx - 9.0 + 6.0 * $side}]
            rect m7 [expr {$sx - 1.0}] [expr {$y0 + $pitch}] [expr {$sx + 1.0}] [expr {$::bar_top($side) + 1.0}]
            rect via6 [expr {$sx - 0.95}] [expr {$::bar_top($side) - 0.95}] \
                [expr {$sx + 0.95}] [expr {$::bar_top($side) + 0.95}]
            rect m4 [expr {$sx - 0.3}] [expr {$::bar_bottom($side) - 0.3}] [expr {$sx + 0.3}] [expr {$y0 + 9 * $pitch}]
            via 3 $sx $::bar_bottom($side)
        }
    }
    # dummy ring
    set ring1 [expr {$x - 3.5}]
    set ring2 [expr {$x + 9 * $pitch + $plate + 3.5}]
    set ringb [expr {$y0 - 3.5}]
    set ringt [expr {$y0 + 9 * $pitch + $plate + 3.5}]
    rect m5 $ring1 $ringb [expr {$ring1 + 1.5}] $ringt
    rect m5 [expr {$ring2 - 1.5}] $ringb $ring2 $ringt
    rect m5 $ring1 $ringb $ring2 [expr {$ringb + 1.5}]
    rect m5 $ring1 [expr {$ringt - 1.5}] $ring2 $ringt
    set ::ring [list [expr {$ring1 + 0.75}] [expr {($ringb + $ringt) / 2.0}]]
    set ::array_span [list $x $x2]
    foreach k {0 1 2 3} {
        rect m3 [expr {$x + $pitch - 1.0}] [expr {$::bar_bottom($k) - 0.3}] \
            [expr {$x2 - $pitch + 1.0}] [expr {$::bar_bottom($k) + 0.3}]
    }
    return [expr {$::bar_top(3) + 1.0}]
}

proc dummy_tab {r c ux uy plate} {
    set cx [expr {$ux + $plate / 2.0}]
    set cy [expr {$uy + $plate / 2.0}]
    if {$r == 0} {
        set tx $cx; set ty [expr {$uy - 1.6}]
    } elseif {$r == 9} {
        set tx $cx; set ty [expr {$uy + $plate + 1.6}]
    } elseif {$c == 0} {
        set tx [expr {$ux - 1.6}]; set ty $cy
    } else {
        set tx [expr {$ux + $plate + 1.6}]; set ty $cy
    }
    if {$r == 0 || $r == 9} {
        rect m6 [expr {$tx - 1.0}] [expr {min($ty - 1.0, $uy)}] [expr {$tx + 1.0}] [expr {max($ty + 1.0, $uy + $plate)}]
        rect m5 [expr {$tx - 1.0}] [expr {min($ty - 1.0, $uy)}] [expr {$tx + 1.0}] [expr {max($ty + 1.0, $uy + $plate)}]
    } else {
        rect m6 [expr {min($tx - 1.0, $ux)}] [expr {$ty - 1.0}] [expr {max($tx + 1.0, $ux + $plate)}] [expr {$ty + 1.0}]
        rect m5 [expr {min($tx - 1.0, $ux)}] [expr {$ty - 1.0}] [expr {max($tx + 1.0, $ux + $plate)}] [expr {$ty + 1.0}]
    }
    rect via5 [expr {$tx - 0.35}] [expr {$ty - 0.35}] [expr {$tx + 0.35}] [expr {$ty + 0.35}]
}

# FLOOR PLAN
set top [bank 0 0]
set bank_x2 0
foreach channel [array names row_span] { set bank_x2 [expr {max($bank_x2, [lindex $row_span($channel) 1])}] }
set array_x [snap [expr {($bank_x2 - 10 * $unit_pitch) / 2.0}]]
set top [array_c1 $array_x [expr {$top + 2.0}]]
set ota_y [expr {$top + 6.0}]
set axis [snap [expr {$bank_x2 / 2.0}]]
set mirror 1
cmfb i [expr {$axis + 4.0}] [ota i [expr {$axis + 4.0}] $ota_y]
set mirror 0
cmfb q [expr {$axis + 4.0}] [ota q [expr {$axis + 4.0}] $ota_y]

# TRUNKS
# Metal5 trunks stand in two zones beside the block: the Q path's nets on the right, the rest
# on the left, and the supplies and shared inputs in both, joined above the block.
set xmin 1e9
set xmax -1e9
set ymax -1e9
foreach channel [array names pins] {
    lassign $row_span($channel) x1 x2
    set xmin [expr {min($xmin, $x1)}]
    set xmax [expr {max($xmax, $x2)}]
    foreach p $pins($channel) {
        lappend net_channels([lindex $p 0]) $channel
    }
    foreach p $pins($channel) { set ymax [expr {max($ymax, $track($channel,[lindex $p 0]))}] }
}
set xmin [expr {min($xmin, $array_x - 4.0)}]
set shared {VDD VSS nbias vcm}
set ports {vgip vgin vgqp vgqn oip oin oqp oqn cmfbi cmfbq cmci cmcq c6 c5 c4 c3 c2 c1 c0 nbias vcm VDD VSS}
set left [expr {$xmin - 4.0}]
set right [expr {$xmax + 4.0}]
# Nets that stay inside one block get their trunk over that block, at the free place nearest
# the middle of their pins, clear of other trunks and of capacitors and their drops.
foreach channel [array names pins] {
    foreach p $pins($channel) {
        lassign $p net x y kind
        if {$kind in {m5 m6}} {
            lappend keepouts [list [expr {$x - 1.2}] $y [expr {$x + 1.2}] [expr {$track($channel,$net) + 1.0}]]
        }
    }
}

proc block_of {channel} { lindex [split $channel _] 0 }

proc trunk_free {x y1 y2} {
    foreach box $::keepouts {
        lassign $box kx1 ky1 kx2 ky2
        if {$x + 1.0 > $kx1 && $x - 1.0 < $kx2 && $y2 + 1.0 > $ky1 && $y1 - 1.0 < $ky2} { return 0 }
    }
    foreach other $::local_trunks {
        lassign $other ox oy1 oy2
        if {abs($x - $ox) < $::trunk_pitch && $y2 + 1.0 > $oy1 && $y1 - 1.0 < $oy2} { return 0 }
    }
    return 1
}

set local_trunks {}
foreach net [lsort [array names net_channels]] {
    set channels [lsort -unique $net_channels($net)]
    set blocks [lsort -unique [lmap channel $channels {block_of $channel}]]
    if {[llength $channels] < 2 || [llength $blocks] > 1 || $net in $ports || [info exists wide($net)]} {
        continue
    }
    set xs {}
    set ys {}
    set span_x1 1e9
    set span_x2 -1e9
    foreach channel $channels {
        foreach p $pins($channel) {
            if {[lindex $p 0] eq $net} { lappend xs [lindex $p 1] }
        }
        lappend ys $track($channel,$net)
        lassign $row_span($channel) x1 x2
        set span_x1 [expr {min($span_x1, $x1)}]
        set span_x2 [expr {max($span_x2, $x2)}]
    }
    set xs [lsort -real $xs]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    for {set k 0} {$k < 400} {incr k} {
        set x [snap [expr {$middle + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $trunk_pitch + 0.8}]]
        if {$x > $span_x1 + 1.0 && $x < $span_x2 - 1.0 && [trunk_free $x $y1 $y2]} { break }
    }
    if {$k == 400} { error "no room for the trunk of $net" }
    set trunk_x($net) $x
    lappend local_trunks [list $x $y1 $y2]
}

foreach net [lsort [array names net_channels]] {
    set channels [lsort -unique $net_channels($net)]
    if {[info exists trunk_x($net)]} { continue }
    if {[llength $channels] < 2 && $net ni $ports} { continue }
    set qside [expr {[llength [lsearch -all -regexp $channels {^(otaq|cmfbq)}]] > 0}]
    set pitch [expr {[info exists wide($net)] ? $power_w + 1.0 : $trunk_pitch}]
    if {[string match vg* $net]} { set pitch [expr {$pitch + 2 * $quiet_space}] }
    if {$net in $shared} {
        set trunk_x($net) [snap [expr {$left - $pitch / 2.0}]]
        set left [expr {$left - $pitch}]
        set trunk_x($net,q) [snap [expr {$right + $pitch / 2.0}]]
        set right [expr {$right + $pitch}]
    } elseif {$qside || [string match *q* $net]} {
        set trunk_x($net) [snap [expr {$right + $pitch / 2.0}]]
        set right [expr {$right + $pitch}]
    } else {
        set trunk_x($net) [snap [expr {$left - $pitch / 2.0}]]
        set left [expr {$left - $pitch}]
    }
}

# Q-side channels reach the right-hand copy of a shared trunk
proc trunk_for {channel net} {
    if {[info exists ::trunk_x($net,q)] && [regexp {^(otaq|cmfbq)} $channel]} { return "$net,q" }
    return $net
}

# WIRING
foreach channel [array names pins] { draw_channel $channel }
foreach key [array names track] {
    lassign [split $key ,] channel net
    set xs $track_x($key)
    set trunk [trunk_for $channel $net]
    if {[info exists trunk_x($trunk)]} { lappend xs $trunk_x($trunk) }
    set ty $track($key)
    set tw [track_width $net]
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $tw / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $tw / 2.0}]
    if {[info exists trunk_x($trunk)]} {
        via 4 $trunk_x($trunk) $ty
        lappend trunk_y($trunk) $ty
    }
}

# virtual-ground bars above the array reach their trunks on TopMetal1
foreach {vg plate} $sides k {0 1 2 3} {
    set x $trunk_x($vg)
    set ty $bar_top($k)
    set x1 [expr {min($x - 1.0, [lindex $array_span 0])}]
    set x2 [expr {max($x + 1.0, [lindex $array_span 1])}]
    rect m6 $x1 [expr {$ty - 1.0}] $x2 [expr {$ty + 1.0}]
    rect m5 [expr {$x - 0.6}] [expr {$ty - 0.6}] [expr {$x + 0.6}] [expr {$ty + 0.6}]
    rect via5 [expr {$x - 0.35}] [expr {$ty - 0.35}] [expr {$x + 0.35}] [expr {$ty + 0.35}]
    lappend trunk_y($vg) $ty
}

# dummy ring to the VSS trunk
lassign $ring ring_x ring_y
rect m4 [expr {$trunk_x(VSS) - 0.3}] [expr {$ring_y - 0.6}] [expr {$ring_x + 0.3}] [expr {$ring_y + 0.6}]
via 4 $ring_x $ring_y
via 4 $trunk_x(VSS) $ring_y
lappend trunk_y(VSS) $ring_y

# shared trunks are joined above the block
set join_y [expr {$ymax + 3.0}]
foreach net $shared {
    lappend trunk_y($net) $join_y
    lappend trunk_y($net,q) $join_y
    set tw [track_width $net]
    rect m4 [expr {$trunk_x($net) - 0.3}] [expr {$join_y - $tw / 2.0}] \
        [expr {$trunk_x($net,q) + 0.3}] [expr {$join_y + $tw / 2.0}]
    via 4 $trunk_x($net) $join_y
    via 4 $trunk_x($net,q) $join_y
    set join_y [expr {$join_y + $tw + 0.6}]
}

foreach trunk [array names trunk_x] {
    if {![info exists trunk_y($trunk)]} { continue }
    set net [lindex [split $trunk ,] 0]
    set w [expr {[info exists wide($net)] ? $power_w : $trunk_w}]
    set x $trunk_x($trunk)
    set ys $trunk_y($trunk)
    rect m5 [expr {$x - $w / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] \
        [expr {$x + $w / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
}

# PORTS
# in the order of the schematic's subcircuit
set order {vgip vgin vgqp vgqn oip oin oqp oqn pip pin pqp pqn cmfbi cmfbq cmci cmcq
    c6 c5 c4 c3 c2 c1 c0 nbias vcm VDD VSS}
foreach net $order {
    if {[set k [lsearch {pip pin pqp pqn} $net]] >= 0} {
        label_port $net m3 [expr {[lindex $array_span 0] + $unit_pitch}] $bar_bottom($k)
    } else {
        label_port $net m5 $trunk_x($net) [lindex $trunk_y($net) 0]
    }
}

select top cell
puts "cint1 bounding box: [box values]"
gds write $out/cint1.gds
quit -noprompt
