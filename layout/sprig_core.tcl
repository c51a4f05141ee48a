snap internal
drc off
set kit sky130::sky130_fd_pr__
set outdir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $outdir

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# via centres on a 0.01 um grid, so that both edges of a via square round alike
proc ongrid {x} { expr {round($x * 100.0) / 100.0} }

# vias with their metal pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via4 {x y} {
    rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# bounding box of some layers of a generated cell, in um
proc extent {cell layers} {
    load $cell
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# Paint is deferred until each band's height is known: every shape is kept as
# {kind args} with y measured from the row's diffusion edge, and drawn by emit.
proc emit {shapes dy} {
    foreach s $shapes {
        set args [lassign $s kind]
        switch $kind {
            rect {
                lassign $args layer x1 y1 x2 y2
                rect $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
            }
            via1 {
                lassign $args x y
                via1 $x [expr {$y + $dy}]
            }
            cell - flipped {
                lassign $args cell name x y
                set at [list [u $x] [u [expr {$y + $dy}]]]
                box values {*}$at {*}$at
                if {$kind eq "cell"} {
                    getcell $cell child 0 0 parent {*}$at
                } else {
                    getcell $cell h child 0 0 parent {*}$at
                }
                identify $name
            }
        }
    }
}

# One row of devices. A device is {name model w l nf columns gates}: w is per finger,
# columns holds the net of each diffusion column from left to right, and gates the net
# of each finger (or one net for all). The row's diffusion edge facing the channel is
# at y = 0. The result holds the shapes, the stubs {net x y} that reach down (pmos) or
# up (nmos) to the channel, the far edge and the right end.
proc row {side devices x0} {
    global kit
    set shapes {}
    set stubs {}
    set far 0
    set prevwhole $x0
    set prevcolumn $x0
    set dir [expr {$side eq "p" ? 1 : -1}]
    foreach device $devices {
        lassign $device name model w l nf columns gates
        if {[llength $columns] != $nf + 1} { error "$name: [llength $columns] columns for nf=$nf" }
        if {[llength $gates] == 1} { set gates [lrepeat $nf [lindex $gates 0]] }
        if {$nf > 1 && $l < 0.26} { error "$name: interleaved poly contacts are not drawn here" }
        if {$side eq "p"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
        set cell [magic::gencell_makecell $kit$model w $w l $l nf $nf guard 0 {*}$contacts \
            full_metal 1 viasrc 100 viadrn 100 viagate 100]
        set diff [extent $cell "ndiff,pdiff,ndc,pdc"]
        set poly [extent $cell "pc"]
        set whole [extent $cell "*"]

        set nets {}
        foreach g $gates { if {$g ni $nets} { lappend nets $g } }
        set lanes [llength $nets]

        # clear of the previous device's implant and of its last column
        set ox [expr {max($prevwhole + 0.4 - [lindex $whole 0], \
            $prevcolumn + 0.46 + 0.48 * $lanes - [lindex $diff 0] - 0.145)}]
        set oy [expr {$side eq "p" ? -[lindex $diff 1] : -[lindex $diff 3]}]
        lappend shapes [list cell $cell $name $ox $oy]

        set dx1 [expr {$ox + [lindex $diff 0]}]
        set dx2 [expr {$ox + [lindex $diff 2]}]
        set ymid [expr {$oy + ([lindex $diff 1] + [lindex $diff 3]) / 2.0}]
        set ygate [expr {$oy + ([lindex $poly 1] + [lindex $poly 3]) / 2.0}]
        set pitch [expr {($dx2 - $dx1 - 0.29) / $nf}]

        for {set i 0} {$i <= $nf} {incr i} {
            lappend stubs [list [lindex $columns $i] [expr {$dx1 + 0.145 + $i * $pitch}] $ymid]
        }

        # gate lanes left of the device: one net joins its fingers on metal 1, several
        # nets (an interdigitated pair) on metal 2 bars at steps away from the device
        for {set k 0} {$k < $lanes} {incr k} {
            set net [lindex $nets $k]
            set lane [expr {$dx1 + 0.145 - 0.48 * ($k + 1)}]
            set y [expr {$ygate + $dir * 0.5 * $k}]
            set fingers {}
            for {set f 0} {$f < $nf} {incr f} {
                if {[lindex $gates $f] eq $net} {
                    lappend fingers [expr {$dx1 + 0.145 + ($f + 0.5) * $pitch}]
                }
            }
            set last [lindex $fingers end]
            if {$lanes == 1} {
                lappend shapes [list rect m1 [expr {$lane - 0.085}] [expr {$y - 0.115}] \
                    [expr {$last + 0.1}] [expr {$y + 0.115}]]
            } else {
                foreach fx $fingers {
                    lappend shapes [list rect m1 [expr {$fx - 0.115}] $ygate [expr {$fx + 0.115}] $y]
                    lappend shapes [list via1 $fx $y]
                }
                lappend shapes [list rect m2 [expr {$lane - 0.16}] [expr {$y - 0.13}] \
                    [expr {$last + 0.16}] [expr {$y + 0.13}]]
                lappend shapes [list via1 $lane $y]
            }
            lappend stubs [list $net $lane $y]
            set edge [expr {$y + $dir * 0.45}]
            set far [expr {$side eq "p" ? max($far, $edge) : min($far, $edge)}]
        }
        set prevwhole [expr {$ox + [lindex $whole 2]}]
        set prevcolumn [expr {$dx2 - 0.145}]
    }
    return [dict create shapes $shapes stubs $stubs far $far right [expr {max($prevwhole, $prevcolumn + 0.3)}]]
}

# a row result mirrored about x = xc
proc reflect {result xc} {
    set shapes {}
    foreach s [dict get $result shapes] {
        set args [lassign $s kind]
        switch $kind {
            rect {
                lassign $args layer x1 y1 x2 y2
                lappend shapes [list rect $layer [expr {2 * $xc - $x2}] $y1 [expr {2 * $xc - $x1}] $y2]
            }
            via1 {
                lassign $args x y
                lappend shapes [list via1 [expr {2 * $xc - $x}] $y]
            }
            cell - flipped {
                lassign $args cell name x y
                lappend shapes [list [expr {$kind eq "cell" ? "flipped" : "cell"}] $cell $name [expr {2 * $xc - $x}] $y]
            }
        }
    }
    set stubs [lmap s [dict get $result stubs] {
        lassign $s net x y
        list $net [expr {2 * $xc - $x}] $y
    }]
    dict create shapes $shapes stubs $stubs far [dict get $result far]
}

# rows side by side joined into one, keeping the farthest edge
proc join_rows {side args} {
    set shapes {}
    set stubs {}
    set far 0
    foreach r $args {
        lappend shapes {*}[dict get $r shapes]
        lappend stubs {*}[dict get $r stubs]
        set f [dict get $r far]
        set far [expr {$side eq "p" ? max($far, $f) : min($far, $f)}]
    }
    dict create shapes $shapes stubs $stubs far $far
}

# Left-edge packing of the tracks of one sub-channel. The integrator's nets and the plates
# of Cs, Cr and the phase 1 load come first, each with an empty track on both sides along its
# span. A phase track beside the floating top plate of Cs put 2 fF more of P2E than of
# P2EB on it, and the charge of that imbalance, larger than a 10 mV error's, reached SUM.
proc tracks {spans} {
    set order [lsort -real -index 1 [lmap {n s} $spans {list $n {*}$s}]]
    set ends {}
    set assign [dict create]
    foreach net {SUM MID CIB top bottom p1load bleedtop bleedbottom} {
        if {![dict exists $spans $net]} continue
        set b [lindex [dict get $spans $net] 1]
        if {![llength $ends]} { lappend ends $b }
        dict set assign $net [llength $ends]
        lappend ends $b $b
    }
    foreach item $order {
        if {[dict exists $assign [lindex $item 0]]} continue
        lassign $item net a b
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.6 < $a} { set track $t; break }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $b
        } else {
            lset ends $track $b
        }
        dict set assign $net $track
    }
    return [list $assign [llength $ends]]
}

# two runs on one track closer than 0.6 um
proc meets {a b c d} { expr {$a < $d + 0.6 && $c < $b + 0.6} }

# Tracks in a fixed order from the row side, each entry listing the nets of one track.
# Nets not listed take the lowest track with room.
proc ordered_tracks {spans order} {
    set taken {}
    set assign [dict create]
    foreach group $order {
        set here {}
        foreach net $group {
            if {![dict exists $spans $net]} { error "track order names $net, which has no pins here" }
            lassign [dict get $spans $net] a b
            foreach other $here {
                lassign $other c d
                if {[meets $a $b $c $d]} { error "$net ($a to $b) meets [lindex $other 2] on its track" }
            }
            lappend here [list $a $b $net]
            dict set assign $net [llength $taken]
        }
        lappend taken $here
    }
    foreach item [lsort -real -index 1 [lmap {n s} $spans {list $n {*}$s}]] {
        lassign $item net a b
        if {[dict exists $assign $net]} continue
        set track -1
        for {set t 0} {$t < [llength $taken]} {incr t} {
            set free 1
            foreach other [lindex $taken $t] {
                lassign $other c d
                if {[meets $a $b $c $d]} { set free 0; break }
            }
            if {$free} { set track $t; break }
        }
        if {$track < 0} {
            set track [llength $taken]
            lappend taken {}
        }
        lset taken $track [concat [lindex $taken $track] [list [list $a $b]]]
        dict set assign $net $track
    }
    return [list $assign [llength $taken]]
}

proc spans {stubs} {
    set spans [dict create]
    foreach s $stubs {
        lassign $s net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

# tap strip with its metal 1 rail
proc tap {diffusion contact x1 y x2} {
    rect $diffusion $x1 $y $x2 [expr {$y + 0.5}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y + 0.165}] [expr {$x2 - 0.1}] [expr {$y + 0.335}]
    rect li [expr {$x1 + 0.05}] [expr {$y + 0.08}] [expr {$x2 - 0.05}] [expr {$y + 0.42}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    rect m1 $x1 [expr {$y + 0.1}] $x2 [expr {$y + 0.4}]
}

# logic gates of the scint and the comparators, as pmos and nmos lists
proc inv {prefix y a {wn 0.42} {wp 0.84}} {
    list [list [list ${prefix}p pfet_01v8 $wp 0.15 1 [list VDD $y] $a]] \
        [list [list ${prefix}n nfet_01v8 $wn 0.15 1 [list VSS $y] $a]]
}
# Stack nodes are held wherever they would float: in every nor, in the strobe nand and
# in the charge balance's nand (hold 1), whose holder is as wide as its stack.
proc nand2 {prefix y a b {w 0.64} {hold 0}} {
    set prow [list [list ${prefix}p1 pfet_01v8 $w 0.15 1 [list VDD $y] $a] \
        [list ${prefix}p2 pfet_01v8 $w 0.15 1 [list $y VDD] $b]]
    if {$hold} { set prow [linsert $prow 0 [list ${prefix}p3 pfet_01v8 $w 0.15 1 [list VDD $prefix/n1] $b]] }
    list $prow \
         [list [list ${prefix}n1 nfet_01v8 $w 0.15 1 [list $y $prefix/n1] $a] \
               [list ${prefix}n2 nfet_01v8 $w 0.15 1 [list $prefix/n1 VSS] $b]]
}
proc nor2 {prefix y a b {wn 0.42} {wp 1} {wh 0.42}} {
    list [list [list ${prefix}p1 pfet_01v8 $wp 0.15 1 [list $y $prefix/p1] $a] \
               [list ${prefix}p2 pfet_01v8 $wp 0.15 1 [list $prefix/p1 VDD] $b]] \
         [list [list ${prefix}n1 nfet_01v8 $wn 0.15 1 [list VSS $y] $a] \
               [list ${prefix}n3 nfet_01v8 $wh 0.15 1 [list $prefix/p1 VSS] $b] \
               [list ${prefix}n2 nfet_01v8 $wn 0.15 1 [list VSS $y] $b]]
}
proc nand3 {prefix y a b c} {
    list [list [list ${prefix}p4 pfet_01v8 0.42 0.15 1 [list VDD $prefix/n1] $b] \
               [list ${prefix}p5 pfet_01v8 1 0.15 1 [list $prefix/n1 VDD] $c] \
               [list ${prefix}p6 pfet_01v8 1 0.15 1 [list VDD $prefix/n2] $c] \
               [list ${prefix}p1 pfet_01v8 0.64 0.15 1 [list VDD $y] $a] \
               [list ${prefix}p2 pfet_01v8 0.64 0.15 1 [list $y VDD] $b] \
               [list ${prefix}p3 pfet_01v8 2 0.15 1 [list VDD $y] $c]] \
         [list [list ${prefix}n1 nfet_01v8 0.84 0.15 1 [list $y $prefix/n1] $a] \
               [list ${prefix}n2 nfet_01v8 0.84 0.15 1 [list $prefix/n1 $prefix/n2] $b] \
               [list ${prefix}n3 nfet_01v8 0.84 0.15 1 [list $prefix/n2 VSS] $c]]
}

# transmission gate: nmos and pmos between a and b
proc gate {prefix a b g gb wn ln wp lp} {
    list [list [list ${prefix}p pfet_01v8_lvt $wp $lp 1 [list $a $b] $gb]] \
        [list [list ${prefix}n nfet_01v8_lvt $wn $ln 1 [list $a $b] $g]]
}

proc collect {parts} {
    set prow {}
    set nrow {}
    foreach part $parts {
        lappend prow {*}[lindex $part 0]
        lappend nrow {*}[lindex $part 1]
    }
    list $prow $nrow
}

# folded-cascode ota: INP = VCM, INN = SUM, OUT = VINT, IBIAS = IBOTA
proc ota {} {
    # folding sources: ten two-finger groups A B B A A B B A A B on one shared diffusion
    set fold {}
    foreach group {A B B A A B B A A B} {
        lappend fold VDD [expr {$group eq "A" ? "ota/fold1" : "ota/fold2"}]
    }
    set prow [list \
        [list xota.xpb pfet_01v8_lvt 2 1 4 {VDD IBOTA VDD IBOTA VDD} IBOTA] \
        [list xota.xpb2 pfet_01v8_lvt 2 1 1 {VDD ota/vbn} IBOTA] \
        [list xota.xpb3 pfet_01v8_lvt 2 1 1 {VDD ota/vbnc} IBOTA] \
        [list xota.xpcb pfet_01v8 0.42 3 1 {VDD ota/vbpc} ota/vbpc] \
        [list xota.xp12 pfet_01v8_lvt 2 1 20 [concat $fold VDD] IBOTA] \
        [list xota.xpc1 pfet_01v8 3 0.3 1 {ota/fold1 ota/mirror} ota/vbpc] \
        [list xota.xpc2 pfet_01v8 3 0.3 1 {ota/fold2 VINT} ota/vbpc]]
    # input pair: fingers A A B B B B A A between two dummies, so both halves share one
    # centroid; the dummies are shorted to the tail
    set pair {ota/tail ota/tail ota/fold1 ota/tail ota/fold2 ota/tail ota/fold2 ota/tail \
        ota/fold1 ota/tail ota/tail}
    set pairgates {ota/tail VCM VCM SUM SUM SUM SUM VCM VCM ota/tail}
    set nrow [list \
        [list xota.xnb nfet_01v8 2 1 1 {VSS ota/vbn} ota/vbn] \
        [list xota.xncb nfet_01v8 0.42 5 1 {VSS ota/vbnc} ota/vbnc] \
        [list xota.xnb2 nfet_01v8 2 1 1 {VSS ota/vbpc} ota/vbn] \
        [list xota.xnt nfet_01v8 2 1 9 [lrepeat 5 VSS ota/tail] ota/vbn] \
        [list xota.xnm12 nfet_01v8 4 1 2 {ota/sink1 VSS ota/sink2} ota/mirror] \
        [list xota.xnc1 nfet_01v8 2 0.3 1 {ota/sink1 ota/mirror} ota/vbnc] \
        [list xota.xnc2 nfet_01v8 2 0.3 1 {ota/sink2 VINT} ota/vbnc] \
        [list xota.xpair nfet_01v8_lvt 4 0.5 10 $pair $pairgates]]
    list $prow $nrow
}

# switches and hold logic of the charge balance; the switches on SUM, MID and CIB sit at
# the right end, next to the spine, so that no phase track runs along them
proc scint {} {
    collect [list \
        [inv xscint.xg1 scint/runb RUN 0.84 1.68] \
        [nor2 xscint.xg2 scint/notrip LIMH LIML 0.84 3] \
        [inv xscint.xg3 scint/hold scint/notrip 0.84 1.68] \
        [nor2 xscint.xg4 scint/bleed scint/notrip P1B] \
        [inv xscint.xg5 scint/bleedb scint/bleed 1.26 2.52] \
        [inv xscint.xg6 scint/holdb scint/hold] \
        [inv xscint.xg7 scint/holdlate scint/holdb] \
        [inv xscint.xg8 scint/holdlateb scint/holdlate] \
        [nor2 xscint.xg9 scint/aon scint/hold scint/holdlate 0.84 3] \
        [inv xscint.xg10 scint/aoff scint/aon 0.84 1.68] \
        [nor2 xscint.xg11 scint/bon scint/holdb scint/holdlateb 0.84 3] \
        [inv xscint.xg12 scint/boff scint/bon 0.84 1.68] \
        [nand2 xscint.xg13 scint/czreset P1B RUN 1 1] \
        [inv xscint.xg14 scint/czresetb scint/czreset 0.84 1.68] \
        [gate xscint.xsfb VFB bottom P2 P2B 4 0.15 2 0.35] \
        [gate xscint.xsin VIN bottom P1 P1B 4 0.15 2 0.35] \
        [gate xscint.xsl VINT p1load P1 P1B 4 0.15 2 0.35] \
        [gate xscint.xscm VCM top P1E P1EB 5 0.15 3 0.35] \
        [gate xscint.xsr3 VCM bleedtop P2 P2B 5 0.15 3 0.35] \
        [gate xscint.xsr4 VCM bleedbottom P2 P2B 5 0.15 3 0.35] \
        [gate xscint.xsr1 SUM bleedtop scint/bleed scint/bleedb 5 0.15 3 0.35] \
        [gate xscint.xsr2 CIB bleedbottom scint/bleed scint/bleedb 5 0.15 3 0.35] \
        [gate xscint.xssum SUM top P2E P2EB 5 0.15 3 0.35] \
        [gate xscint.xsci SUM CIB scint/runb RUN 5 0.15 3 0.35] \
        [gate xscint.xsb SUM MID scint/bon scint/boff 5 0.15 3 0.35] \
        [gate xscint.xsa CIB MID scint/aon scint/aoff 5 0.15 3 0.35] \
        [gate xscint.xscz MID VINT scint/czreset scint/czresetb 1.5 0.15 1.5 0.35]]
}

# StrongARM comparator with held input copies and its output latch. Everything from
# the latch inputs to the tail is drawn as two halves mirrored about the tail, each with
# its held capacitor, latch input, set or reset buffer, sampler and half of the StrongARM,
# so that both sides of every regenerating node see the same wiring. The clock logic sits
# on the left, partly under the left capacitor, and the output inverter under the right
# one. The tail (nf = 2 at l = 0.15) is one finger in each half.
proc comp_half {name in held mine other disc set q qb tie devices} {
    lassign $devices latch buffer sampler prechargedisc prechargeout equalizer load cross pair tail
    set p $name/
    set core [list \
        [list [list x$name.$prechargedisc pfet_01v8 0.42 0.15 1 [list VDD $p$disc] ${p}strobe] \
              [list x$name.$prechargeout pfet_01v8 0.42 0.15 1 [list VDD $p$mine] ${p}strobe] \
              [list x$name.$equalizer pfet_01v8 0.42 0.15 1 [list $p$mine $p$other] ${p}strobe] \
              [list x$name.$load pfet_01v8_lvt 1 0.35 1 [list VDD $p$mine] $p$other]] \
        [list [list x$name.$cross nfet_01v8 1 0.2 1 [list $p$disc $p$mine] $p$other] \
              [list x$name.$pair nfet_01v8_lvt 2 0.5 2 [list ${p}tail $p$disc ${p}tail] $p$held] \
              [list x$name.$tail nfet_01v8 2 0.15 1 [list VSS ${p}tail] ${p}strobe]]]
    collect [list \
        [nor2 x$name.$latch $p$qb $p$set $p$q 0.84 2 0.84] \
        [nand2 x$name.$buffer $p$set $p$mine $tie 0.42] \
        [gate x$name.$sampler $in $p$held ${p}track ${p}trackb 0.42 0.15 0.42 0.35] \
        $core]
}

proc comp {name inp inn out} {
    set p $name/
    set logic [collect [list \
        [nand3 x$name.xsg1 ${p}strobeb ${p}trackb CLKI RUN] \
        [nor2 x$name.xtg ${p}track CLKI ${p}strobe 0.84 1 0.84]]]
    set drivers [collect [list \
        [inv x$name.xsg2 ${p}strobe ${p}strobeb 1 1.2] \
        [inv x$name.xtgb ${p}trackb ${p}track]]]
    set left [comp_half $name $inp heldp outn outp discp set q qb VDD \
        {xl4 xl1 xsp xm9 xm7 xm11 xm5 xm3 xm1 xm0a}]
    set right [comp_half $name $inn heldn outp outn discn reset qb q RUN \
        {xl3 xl2 xsn xm10 xm8 xm12 xm6 xm4 xm2 xm0b}]
    set output [inv x$name.xl5 $out ${p}qb 1.26 2.52]

    # Nets pair up across the middle, the left one first, and VDD on the set buffer pairs
    # with RUN on the reset buffer. Tracks are listed from the row side, and the nets of
    # one track mirror each other. A pair that crosses the middle takes two neighbouring
    # tracks between another such pair (q and qb, then RUN and VDD), so outp and outn each
    # see their own mirror. The inputs keep clear of CLKI and of RUN, whose rise at
    # release pulled VINT and CIB. A VSS shield runs between CLKI and RUN, which lay
    # side by side with 20.6 fF between them, so that the clock edges do not kick RUN.
    # Shields also separate q from outp and qb from outn, because the slow latch edge held
    # the precharged output above VDD for 1.2 ns at ff_hot.
    set pairs [list ${p}set ${p}reset ${p}outn ${p}outp ${p}discp ${p}discn ${p}heldp ${p}heldn \
        ${p}q ${p}qb $inp $inn VDD RUN x$name.xl4/p1 x$name.xl3/p1 x$name.xl1/n1 x$name.xl2/n1]
    set order [list \
        n [list VSS [list ${p}tail ${p}set ${p}reset] \
            [list ${p}discp ${p}discn x$name.xl1/n1 x$name.xl2/n1 x$name.xl4/p1 x$name.xl3/p1] \
            [list ${p}heldp ${p}heldn] \
            ${p}track ${p}strobe CLKI shield:VSS RUN ${p}q shield:VSS:q ${p}outp ${p}outn shield:VSS:qb ${p}qb VDD $inp $inn] \
        p [list VDD [list ${p}discp ${p}discn $inp $inn x$name.xl4/p1 x$name.xl3/p1] \
            [list ${p}set ${p}reset] [list ${p}heldp ${p}heldn] \
            ${p}trackb ${p}strobe RUN ${p}q shield:VDD:q ${p}outp ${p}outn shield:VDD:qb ${p}qb shield:VDD]]
    # nets of both rows that reach their trunk on one sub-channel only
    set trunkside [list VDD p CLKI n $inp n $inn n]

    set parts [list $logic $drivers $left $right $output]
    list [lmap part $parts {lindex $part 0}] [lmap part $parts {lindex $part 1}] \
        [dict create held [list x$name.xcp ${p}heldp x$name.xcn ${p}heldn] \
            pairs $pairs order $order trunkside $trunkside]
}

# held-copy capacitor of a comparator, top plate on its net and bottom plate on VSS
set heldcell [magic::gencell_makecell ${kit}cap_mim_m3_1 w 4.47 l 4.47]
set heldplate [extent $heldcell "m3"]
set heldtop [extent $heldcell "mimcc"]

# A band is a pmos row over its sub-channel, then the nmos sub-channel over the nmos
# row. Each net of a row owns one metal 2 track of its sub-channel; a net of both rows
# is joined by a metal 3 jumper, and a net of the spine runs on to its trunk.
proc plan {name parts caps} {
    global plans
    lassign $parts prow nrow
    if {[llength $caps]} {
        plan_comp $name $prow $nrow $caps
        return
    }
    set n [row n $nrow 0.8]
    set p [row p $prow 0.8]
    dict set plans $name [dict create n $n p $p caps {} \
        right [expr {max([dict get $n right], [dict get $p right])}]]
}

# A comparator band from the left: clock logic, the held capacitor of the left half with
# the strobe and track drivers under it and its riser, the two mirrored halves about
# x = xc, and the other capacitor with the output inverter under it. The left capacitor
# is flipped, so that both bottom plate contacts face out. Metal 3 must stay 1.2 um off
# a plate, so the jumpers of the logic end 1.4 um before the left one and each riser
# stands 1.4 um beyond its plate.
proc plan_comp {name prows nrows caps} {
    global plans heldplate
    lassign $heldplate platel - plater -
    foreach side {n p} devices [list $nrows $prows] {
        lassign $devices logic($side) drivers($side) left($side) right($side) output($side)
        set logic($side) [row $side $logic($side) 0.8]
    }
    set plate [ongrid [expr {max([dict get $logic(n) right], [dict get $logic(p) right]) + 1.4}]]
    set cx [expr {$plate + $plater}]
    set rx [ongrid [expr {$cx - $platel + 1.4}]]
    set x0 [expr {$rx + 0.4}]
    foreach side {n p} {
        set drivers($side) [row $side $drivers($side) $plate]
        if {[dict get $drivers($side) right] > $rx - 0.7} { error "$name: the drivers do not fit under the capacitor" }
        set left($side) [row $side $left($side) $x0]
    }
    set xc [expr {round(200 * (max([dict get $left(n) right], [dict get $left(p) right]) + 0.2)) / 200.0}]
    set zone [list [expr {$rx - 0.5}] [expr {2 * $xc - $rx + 0.5}]]
    foreach side {n p} {
        set right($side) [reflect [row $side $right($side) $x0] $xc]
        set output($side) [row $side $output($side) [expr {[lindex $zone 1] + 0.2}]]
        set band($side) [join_rows $side $logic($side) $drivers($side) $left($side) $right($side) $output($side)]
    }
    lassign [dict get $caps held] leftcap leftnet rightcap rightnet
    dict set plans $name [dict create n $band(n) p $band(p) \
        caps [list [list $leftcap $leftnet $cx flipped $rx] \
            [list $rightcap $rightnet [expr {2 * $xc - $cx}] cell [expr {2 * $xc - $rx}]]] \
        order [dict get $caps order] trunkside [dict get $caps trunkside] joins [expr {$plate - 1.4}] \
        mirror [list $xc [dict get $caps pairs] $zone] \
        right [expr {max([dict get $output(n) right], [dict get $output(p) right], 2 * $xc - $plate + 0.4)}]]
}

proc nets_of {name side} {
    global plans
    lsort -unique [lmap s [dict get $plans $name $side stubs] {lindex $s 0}]
}

proc build {name ybase} {
    global plans trunkx spine heldcell heldplate heldtop
    set plan [dict get $plans $name]
    set n [dict get $plan n]
    set p [dict get $plan p]
    set right [dict get $plan right]
    set caps [dict get $plan caps]
    set rail 0.3
    set nspans [spans [dict get $n stubs]]
    set pspans [spans [dict get $p stubs]]

    set partner [dict create]
    set leftnets {}
    if {[dict exists $plan mirror]} {
        lassign [dict get $plan mirror] xc pairs zone
        foreach {a b} $pairs {
            dict set partner $a $b
            dict set partner $b $a
            lappend leftnets $a
        }
    }
    set risers [dict create]
    foreach cap $caps { dict set risers [lindex $cap 1] [lindex $cap 4] }
    set trunkside [expr {[dict exists $plan trunkside] ? [dict get $plan trunkside] : {}}]

    # Jumpers for nets on both rows, each at the middle of its pins, kept 0.7 um apart.
    # Where the pins of the two rows do not overlap, the jumper stands between them.
    # A held net needs none, because its capacitor's riser joins both tracks. In a
    # mirrored band the left net of a pair places both jumpers, and every other net is
    # joined in the logic.
    set wanted {}
    dict for {net span} $nspans {
        if {![dict exists $pspans $net] || [dict exists $risers $net]} continue
        if {[dict exists $trunkx $net] && ![dict exists $trunkside $net]} continue
        if {[dict exists $partner $net] && $net ni $leftnets} continue
        lassign $span a b
        lassign [dict get $pspans $net] c d
        if {[dict exists $trunkside $net]} {
            set [expr {[dict get $trunkside $net] eq "n" ? "b" : "d"}] [dict get $trunkx $net]
        }
        set lo [expr {max($a, $c)}]
        set hi [expr {min($b, $d)}]
        if {[dict exists $partner $net]} {
            set hi [expr {min($hi, $xc - 0.35)}]
        } elseif {[dict size $partner]} {
            set hi [expr {min($hi, [dict get $plan joins])}]
        }
        lappend wanted [list $net [expr {($lo + $hi) / 2.0}]]
    }
    set jumpers [dict create]
    set last -1e9
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x
        set x [ongrid [expr {max($x, $last + 0.7, 1.0)}]]
        dict set jumpers $net $x
        set last $x
    }
    if {[dict size $partner]} {
        dict for {net x} $jumpers {
            if {![dict exists $partner $net]} {
                if {$x > [dict get $plan joins]} { error "$name: the jumper of $net reaches the capacitor" }
                continue
            }
            if {$x > $xc - 0.35} { error "$name: the jumper of $net reaches the middle" }
            if {abs($x - [lindex $zone 0] - 0.5) < 0.7} { error "$name: the jumper of $net meets the riser" }
            dict set jumpers [dict get $partner $net] [expr {2 * $xc - $x}]
        }
    }

    # spans stretched to the rails, jumpers, risers and trunks
    dict set nspans VSS [list $rail [lindex [expr {[dict exists $nspans VSS] ? [dict get $nspans VSS] : [list $rail $rail]}] 1]]
    dict set pspans VDD [list $rail [lindex [expr {[dict exists $pspans VDD] ? [dict get $pspans VDD] : [list $rail $rail]}] 1]]
    set totrunk [dict create nspans {} pspans {}]
    foreach side {nspans pspans} {
        dict for {net span} [set $side] {
            lassign $span a b
            if {[dict exists $trunkx $net] && (![dict exists $trunkside $net] || \
                    "[dict get $trunkside $net]spans" eq $side)} {
                set b [dict get $trunkx $net]
                dict lappend totrunk $side $net
            }
            foreach ends {jumpers risers} {
                if {[dict exists [set $ends] $net]} {
                    set j [dict get [set $ends] $net]
                    set a [expr {min($a, $j)}]
                    set b [expr {max($b, $j)}]
                }
            }
            dict set $side $net [list $a $b]
        }
    }

    # Every track of the mirrored part is made symmetric. A net runs on over the mirror
    # image of its partner's run, with an open end where it has no pins.
    if {[dict size $partner]} {
        lassign $zone zl zr
        foreach side {nspans pspans} {
            set grown [dict create]
            dict for {net span} [set $side] {
                set other [expr {[dict exists $partner $net] ? [dict get $partner $net] : $net}]
                if {![dict exists [set $side] $other]} { error "$name: $net has no partner on its side" }
                lassign [dict get [set $side] $other] a b
                set a [expr {max($a, $zl)}]
                set b [expr {min($b, $zr)}]
                if {$a > $b} continue
                lassign $span c d
                dict set grown $net [list [expr {min($c, 2 * $xc - $b)}] [expr {max($d, 2 * $xc - $a)}]]
            }
            set $side [dict merge [set $side] $grown]
        }

        # a shield is an extra track of a supply from the rail to the end of the longest
        # run on its side, joined to the supply's trunk on the way
        foreach {side key} {nspans n pspans p} {
            set end [tcl::mathfunc::max {*}[lmap span [dict values [set $side]] {lindex $span 1}]]
            foreach group [dict get $plan order $key] {
                foreach net $group {
                    if {![regexp {^shield:([^:]*)} $net - supply]} continue
                    dict set $side $net [list $rail [expr {max($end, [dict get $trunkx $supply])}]]
                    dict lappend totrunk $side $net
                }
            }
        }
    }
    if {[dict exists $plan order]} {
        lassign [ordered_tracks $nspans [dict get $plan order n]] nassign ncount
        lassign [ordered_tracks $pspans [dict get $plan order p]] passign pcount
    } else {
        lassign [tracks $nspans] nassign ncount
        lassign [tracks $pspans] passign pcount
    }

    # heights
    set ntop [expr {$ybase + 0.85 - [dict get $n far]}]
    set nchan [expr {$ntop + 0.55}]
    set pchan [expr {$nchan + $ncount * 0.44 + 0.3}]
    set pbottom [expr {$pchan + ($pcount - 1) * 0.44 + 0.55}]
    set ntap [expr {$pbottom + [dict get $p far] + 0.3}]
    set top [expr {$ntap + 0.8}]

    emit [dict get $n shapes] $ntop
    emit [dict get $p shapes] $pbottom

    foreach {row assign base shift} [list $n $nassign $nchan $ntop $p $passign $pchan $pbottom] {
        foreach s [dict get $row stubs] {
            lassign $s net x y
            set y [expr {$y + $shift}]
            set ty [expr {$base + [dict get $assign $net] * 0.44}]
            rect m1 [expr {$x - 0.085}] $y [expr {$x + 0.085}] $ty
            via1 $x $ty
        }
    }
    foreach {side base} [list nspans $nchan pspans $pchan] {
        set assign [expr {$side eq "nspans" ? $nassign : $passign}]
        dict for {net span} [set $side] {
            lassign $span a b
            set ty [expr {$base + [dict get $assign $net] * 0.44}]
            rect m2 [expr {$a - 0.16}] [expr {$ty - 0.13}] [expr {$b + 0.16}] [expr {$ty + 0.13}]
            if {$net in [dict get $totrunk $side]} {
                set trunk [regsub {^shield:([^:]*).*$} $net {\1}]
                via2 [expr {$trunk eq $net ? $b : [dict get $trunkx $trunk]}] $ty
                dict lappend spine $trunk $ty
            }
            if {[dict exists $jumpers $net]} { dict lappend jumpers $net $ty }
        }
    }
    dict for {net info} $jumpers {
        lassign $info x y1 y2
        rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
        via2 $x $y1
        via2 $x $y2
    }

    # Held capacitors over the middle of the channel, which only runs under them on
    # metal 2. The top plate reaches its riser on metal 4, and the riser joins both tracks
    # of the net. The bottom plate drops on metal 4 at the outer edge to the substrate tap.
    set cy [ongrid [expr {($nchan + $pchan + ($pcount - 1) * 0.44) / 2.0}]]
    foreach cap $caps {
        lassign $cap cname net cx kind rx
        set side [expr {$kind eq "flipped" ? -1 : 1}]
        emit [list [list $kind $heldcell $cname $cx $cy]] 0
        rect m4 $rx [expr {$cy - 0.3}] [expr {$cx + $side * ([lindex $heldtop 0] + 0.4)}] [expr {$cy + 0.3}]
        via3 $rx $cy
        set ny [expr {$nchan + [dict get $nassign $net] * 0.44}]
        set py [expr {$pchan + [dict get $passign $net] * 0.44}]
        rect m3 [expr {$rx - 0.17}] [expr {min($ny, $cy) - 0.17}] [expr {$rx + 0.17}] [expr {max($py, $cy) + 0.17}]
        via2 $rx $ny
        via2 $rx $py
        set sx [ongrid [expr {$cx + $side * ([lindex $heldplate 2] - 0.26)}]]
        rect m4 [expr {$sx - 0.24}] [expr {$ybase + 0.1}] [expr {$sx + 0.24}] $cy
        rect m3 [expr {$sx - 0.25}] $ybase [expr {$sx + 0.25}] [expr {$ybase + 0.5}]
        via3 $sx [expr {$ybase + 0.25}]
        via2 $sx [expr {$ybase + 0.25}]
        via1 $sx [expr {$ybase + 0.25}]
    }

    # taps, rails and the well
    tap psd psc 0 $ybase $right
    set ty [expr {$nchan + [dict get $nassign VSS] * 0.44}]
    rect m1 [expr {$rail - 0.085}] [expr {$ybase + 0.25}] [expr {$rail + 0.085}] $ty
    via1 $rail $ty
    tap nsd nsc 0 $ntap $right
    set ty [expr {$pchan + [dict get $passign VDD] * 0.44}]
    rect m1 [expr {$rail - 0.085}] $ty [expr {$rail + 0.085}] [expr {$ntap + 0.25}]
    via1 $rail $ty
    rect nwell -0.2 [expr {$pbottom - 0.6}] [expr {$right + 0.2}] [expr {$ntap + 0.8}]
    return $top
}

# The MIM array, units listed from the top row down. Letters: i Ci (SUM over CIB),
# s Cs (top over bottom), z Cz (MID over VINT), l the phase 1 load (p1load over VSS),
# r Cr (bleedtop over bleedbottom) and d a dummy on VSS. Cs holds the centre column with
# its centroid on the array's, Ci surrounds it, and no column carries more than two top
# plate nets, because each column has room for two metal 5 drops.
set grid {
    {i i r i i}
    {l i s i l}
    {i z s r i}
    {i i s d i}
    {i i r i i}
}
set plates {i {SUM CIB} s {top bottom} z {MID VINT} l {p1load VSS} r {bleedtop bleedbottom} d {VSS VSS}}
set unitcell [magic::gencell_makecell ${kit}cap_mim_m3_1 w 5.64 l 5.64]
set unitplate [extent $unitcell "m3"]
set unittop [extent $unitcell "mimcc"]
set unitcapm [extent $unitcell "mimcap"]
set gap 3.4
set pitchx [expr {[lindex $unitplate 2] - [lindex $unitplate 0] + 1.2}]
set pitchy [expr {[lindex $unitplate 3] - [lindex $unitplate 1] + $gap}]
set topnets {SUM MID top p1load bleedtop}

proc array_build {y0} {
    global grid plates unitcell unitplate unittop pitchx pitchy gap topnets trunkx spine
    set rows [llength $grid]
    set lines [dict create]
    foreach net $topnets {
        dict set lines $net [expr {$y0 + 0.6 + [dict size $lines] * 1.6}]
    }
    set ya [expr {$y0 + 0.6 + ([llength $topnets] - 1) * 1.6 + 1.1 + $gap}]
    set drops [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set units [lindex $grid [expr {$rows - 1 - $r}]]
        set bottom [expr {$ya + $r * $pitchy}]
        set cy [expr {$bottom - [lindex $unitplate 1]}]
        set below {}
        foreach kind $units { set b [lindex [dict get $plates $kind] 1]; if {$b ni $below} { lappend below $b } }
        set tabs [dict create]
        for {set c 0} {$c < [llength $units]} {incr c} {
            set kind [lindex $units $c]
            lassign [dict get $plates $kind] topnet bottomnet
            set cx [expr {$c * $pitchx - [lindex $unitplate 0]}]
            box values [u $cx] [u $cy] [u $cx] [u $cy]
            getcell $unitcell child 0 0 parent [u $cx] [u $cy]
            identify xc_${r}_$c

            # bottom plate down to its line in the gap below the row
            set tx [expr {$cx + [lindex $unitplate 2] - 0.95}]
            set ly [expr {$bottom - 0.45 - 0.5 * [lsearch $below $bottomnet]}]
            rect m3 [expr {$tx - 0.17}] [expr {$bottom + 0.1}] [expr {$tx + 0.17}] $ly
            via2 $tx $ly
            dict lappend tabs $bottomnet $tx

            # top plate: a dummy is shorted to its own bottom plate, every other unit
            # drops on metal 5 to the line of its net below the array
            if {$kind eq "d"} {
                rect m4 [expr {$cx + [lindex $unittop 2] - 0.1}] [expr {$cy - 0.5}] \
                    [expr {$cx + [lindex $unitplate 2] - 0.3}] [expr {$cy + 0.5}]
                continue
            }
            set column [dict create]
            foreach row $grid {
                set t [lindex [dict get $plates [lindex $row $c]] 0]
                if {$t ne "VSS" && ![dict exists $column $t]} { dict set column $t [dict size $column] }
            }
            if {[dict get $column $topnet] == 0} {
                set dx [expr {$cx + [lindex $unittop 0] + 0.8}]
            } else {
                set dx [expr {$cx + [lindex $unittop 2] - 0.8}]
            }
            # the via sits above the plate, because metal 5 vias may not land on the
            # top plate's own contacts
            set vy [expr {$cy + [lindex $unitplate 3] + 1.0}]
            rect m4 [expr {$dx - 0.59}] [expr {$cy + [lindex $unittop 3] - 0.2}] [expr {$dx + 0.59}] $vy
            via4 $dx $vy
            set ly [dict get $lines $topnet]
            rect m5 [expr {$dx - 0.8}] $ly [expr {$dx + 0.8}] $vy
            if {![dict exists $drops $topnet] || $dx ni [dict get $drops $topnet]} {
                via4 $dx $ly
                dict lappend drops $topnet $dx
            }
        }
        dict for {net xs} $tabs {
            set ly [expr {$bottom - 0.45 - 0.5 * [lsearch $below $net]}]
            set tx [dict get $trunkx $net]
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.185}] [expr {$ly - 0.13}] $tx [expr {$ly + 0.13}]
            via2 $tx $ly
            dict lappend spine $net $ly
        }
    }
    dict for {net xs} $drops {
        set ly [dict get $lines $net]
        set tx [dict get $trunkx $net]
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}] [expr {$ly - 0.6}] $tx [expr {$ly + 0.6}]
        via3 $tx $ly
        dict lappend spine $net $ly
    }
}

# floor plan, bottom up: the two limit comparators, the decision comparator, the ota,
# the switches and logic of the charge balance, and the MIM array on top
set ports {VDD VSS VIN VFB VCM VLIMH VLIML IBOTA CLKI P1 P1B P1E P1EB P2 P2B P2E P2EB RUN PEN}
set plans [dict create]
set order {}
foreach {name inp inn result} {low VLIML CIB LIML high CIB VLIMH LIMH decide VINT VCM PEN} {
    lassign [comp $name $inp $inn $result] prow nrow caps
    plan x$name [list $prow $nrow] $caps
    lappend order x$name
}
plan xota [ota] {}
plan xscint [scint] {}
lappend order xota xscint

# the spine: one metal 3 trunk on the right for every port and every net of two regions
set regions [dict create]
foreach name $order {
    foreach side {n p} {
        foreach net [nets_of $name $side] { dict set regions $net $name 1 }
    }
    foreach cap [dict get $plans $name caps] { dict set regions [lindex $cap 1] $name 1 }
}
foreach net {SUM MID CIB VINT top bottom p1load bleedtop bleedbottom VSS} { dict set regions $net array 1 }
# The integrator's nets come first, then a VSS shield, the references, a VDD shield, the
# slow logic and the clocks last, so that no phase trunk runs beside SUM, MID or a bias.
# RUN runs between the two limits, which lay side by side with 10.5 fF between them, so
# that each limit's edge no longer pushes the other past a rail.
set trunks {SUM MID CIB VINT top bottom p1load bleedtop bleedbottom VSS VCM VLIMH VLIML IBOTA VIN VFB VDD LIML RUN LIMH PEN}
set clocks {CLKI P1 P1B P1E P1EB P2 P2B P2E P2EB}
foreach net [dict keys $regions] {
    if {$net in $trunks || $net in $clocks} continue
    if {$net in $ports || [dict size [dict get $regions $net]] > 1} { lappend trunks $net }
}
lappend trunks {*}$clocks
set widest [expr {[llength [lindex $grid 0]] * $pitchx - 1.2 + 1.5}]
dict for {name plan} $plans { set widest [expr {max($widest, [dict get $plan right])}] }
set trunkx [dict create]
set spine [dict create]
foreach net $trunks { dict set trunkx $net [expr {$widest + 1.0 + 0.7 * [dict size $trunkx]}] }

load sprig_core
set y 0
foreach name $order {
    set y [expr {[build $name $y] + 1.0}]
}
array_build [expr {$y + 0.5}]

# trunks, and the ports at their lower ends in the order of the schematic
dict for {net ys} $spine {
    set x [dict get $trunkx $net]
    rect m3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
}
set index 0
foreach net $ports {
    if {![dict exists $spine $net]} { error "port $net is not wired" }
    set x [dict get $trunkx $net]
    set y [expr {[tcl::mathfunc::min {*}[dict get $spine $net]] - 0.5}]
    box values [u [expr {$x - 0.17}]] [u $y] [u [expr {$x + 0.17}]] [u [expr {$y + 0.3}]]
    label $net c m3
    port make [incr index]
}

select top cell
puts "sprig_core [box values]"
gds write $outdir/sprig_core.gds
quit -noprompt
