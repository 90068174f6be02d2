# Unit transconductor: kit device generators in rows, wired by risers, channel tracks and spines
#
# Layers: Metal1 inside devices and ties, Metal2 risers from each terminal up into the channel
# above its row, Metal3 one track a net in each channel, Metal4 one spine a net joining its
# tracks; Metal5 and TopMetal1 only at the MIM capacitors, which lie right of the spine range.

drc off
load transconductor -silent
box values 0 0 0 0

# Geometry
set trackpitch 0.6
set spinepitch 0.8
set devicegap 1.0
set wellgap 2.0
set rowgap 1.0

set pins {}
set ytop 0.0
array set spinex {}
array set tracks {}
array set cells {}

proc um {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via from metal n to metal n+1, with pads on both
proc via {n x y {pad 0.3}} {
    set metals {"" m1 m2 m3 m4 m5}
    set h [expr {$pad / 2.0}]
    rect [lindex $metals $n] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect [lindex $metals [expr {$n + 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A terminal that rises on Metal2 into the channel above its row
proc pin {net x y {width 0.3}} {
    lappend ::pins [list $net $x $y $width]
}

# A kit cell placed with its lower left at (x, y); returns its bounding box
proc place {name generator params x y} {
    set key "$generator $params"
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$generator {*}$params doports 0]
    }
    getcell $::cells($key) child ll parent [um $x]um [um $y]um
    identify $name
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# MOS at the cursor: fingers of width fw, drains and sources alternating from the left,
# gate strip on top led out to the right
proc mos {name type fw l nf nets} {
    lassign $nets drain gate source
    set params [list w $fw l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 viagate 0]
    lassign [place $name sg13_lv_$type $params $::cursor $::ydevice] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set pitch [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        pin [expr {$i % 2 ? $source : $drain}] $x [expr {$y1 - 0.45}] 0.2
        if {$fw < 0.4} {
            # narrow fingers: contact metal under the kit's minimum area
            rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.74}] [expr {$x + 0.15}] [expr {$y1 - 0.415}]
        }
    }
    set xg [expr {$x + 0.55}]
    rect m1 [expr {$x - $pitch / 2.0}] [expr {$y1 - 0.23}] [expr {$xg + 0.15}] [expr {$y1 - 0.07}]
    via 1 $xg [expr {$y1 - 0.15}]
    pin $gate $xg [expr {$y1 - 0.3}]
    set ::cursor [expr {max($x1, $xg + 0.15) + $::devicegap}]
    set ::rowtop [expr {max($::rowtop, $y1)}]
}

# rppd of nseg straight stripes in series (an even number, both ends on top), guard ring on vss
proc res {name l nseg ends} {
    set params [list w 0.5 l $l nx $nseg bar 0 guard 1 vias 0]
    lassign [place $name rppd $params $::cursor $::ydevice] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set top [expr {$y1 - 1.21}]
    set bottom [expr {$y0 + 1.21}]
    for {set i 0} {$i < $nseg - 1} {incr i} {
        set xa [expr {$cx + ($i - ($nseg - 1) / 2.0) * 0.98 - 0.23}]
        set y [expr {$i % 2 ? $top : $bottom}]
        rect m1 $xa [expr {$y - 0.145}] [expr {$xa + 1.44}] [expr {$y + 0.145}]
    }
    foreach i [list 0 [expr {$nseg - 1}]] net $ends {
        set x [expr {$cx + ($i - ($nseg - 1) / 2.0) * 0.98}]
        rect m1 [expr {$x - 0.23}] [expr {$top - 0.15}] [expr {$x + 0.23}] [expr {$top + 0.15}]
        via 1 $x $top
        pin $net $x [expr {$top - 0.15}]
    }
    set xv [expr {$x0 + 0.46}]
    via 1 $xv [expr {$y1 - 0.46}]
    pin vss $xv [expr {$y1 - 0.61}]
    set ::cursor [expr {$x1 + $::devicegap}]
    set ::rowtop [expr {max($::rowtop, $y1)}]
}

# MIM capacitor: top plate led up on TopMetal1, bottom plate on a Metal5 tab, both brought
# down to Metal2 above the capacitor
proc cap {name w nets} {
    lassign $nets top bottom
    lassign [place $name cap_cmim [list w $w l $w] $::cursor $::ydevice] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set y [expr {$y1 + 0.8}]
    set xt [expr {$cx + 1.0}]
    rect m6 [expr {$xt - 0.82}] [expr {$y1 - 1.5}] [expr {$xt + 0.82}] [expr {$y + 0.9}]
    rect m5 [expr {$xt - 0.5}] [expr {$y - 0.5}] [expr {$xt + 1.5}] [expr {$y + 0.5}]
    rect via5 [expr {$xt - 0.31}] [expr {$y - 0.31}] [expr {$xt + 0.31}] [expr {$y + 0.31}]
    set xb [expr {$x0 + 1.0}]
    rect m5 [expr {$xb - 0.3}] [expr {$y1 - 0.3}] [expr {$xb + 0.3}] [expr {$y + 0.3}]
    foreach x [list [expr {$xt + 1.1}] $xb] net [list $top $bottom] {
        via 4 $x $y 0.4
        via 3 $x $y 0.4
        via 2 $x $y 0.4
        pin $net $x [expr {$y - 0.2}]
    }
    set ::cursor [expr {$x1 + $::devicegap}]
    set ::rowtop [expr {max($::rowtop, $y + 0.9)}]
}

# Tie strip: psub ties on vss under NMOS, nsub ties in a PMOS well; riser at the left end
proc tie {kind net x1 x2 y} {
    rect ${kind}c $x1 $y $x2 [expr {$y + 0.3}]
    rect ${kind}d [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.37}]
    via 1 [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    pin $net [expr {$x1 + 0.15}] $y
}

proc row {kind body} {
    set ::kind $kind
    set ::rowbase [expr {$::ytop + $::rowgap}]
    set ::ytie [expr {$::rowbase + 0.5}]
    set ::ydevice [expr {$kind eq "res" ? $::rowbase : $::ytie + 0.87}]
    set ::cursor $::xstart
    set ::rowtop $::ydevice
    set ::pins {}
    uplevel 1 $body
    if {$kind eq "nmos"} {
        tie ps vss [expr {$::xstart - 0.9}] [expr {$::cursor - $::devicegap}] $::ytie
    }
    channel
}

# Devices sharing one bulk: a PMOS group gets its own well and tie strip
proc group {bulk body} {
    if {$::kind ne "pmos"} { uplevel 1 $body; return }
    set start $::cursor
    set ::cursor [expr {$start + 1.2}]
    uplevel 1 $body
    set end [expr {$::cursor - $::devicegap + 0.4}]
    tie ns $bulk [expr {$start + 0.45}] [expr {$end - 0.4}] $::ytie
    rect nwell $start [expr {$::ytie - 0.4}] $end $::rowtop
    set ::cursor [expr {$end + $::wellgap}]
}

# The channel above a row: a Metal3 track for each net, each riser via'd onto its own track
proc channel {} {
    set order {}
    foreach p $::pins { lappend order [lindex $p 0] }
    set nets {}
    foreach n $order { if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
    set y0 [expr {$::rowtop + 0.75}]
    foreach net $nets {
        set ty($net) [expr {$y0 + [lsearch -exact $nets $net] * $::trackpitch}]
        set xlo($net) 1e9
        set xhi($net) -1e9
    }
    foreach p $::pins {
        lassign $p net x y width
        set t $ty($net)
        rect m2 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] [expr {$t + 0.15}]
        via 2 $x $t
        set xlo($net) [expr {min($xlo($net), $x)}]
        set xhi($net) [expr {max($xhi($net), $x)}]
    }
    foreach net $nets {
        set xhi($net) [expr {max($xhi($net), $xlo($net) + 0.3)}]
        rect m3 [expr {$xlo($net) - 0.15}] [expr {$ty($net) - 0.15}] [expr {$xhi($net) + 0.15}] [expr {$ty($net) + 0.15}]
        lappend ::tracks($net) [list $ty($net) $xlo($net) $xhi($net)]
    }
    set ::ytop [expr {$y0 + ([llength $nets] - 1) * $::trackpitch + 0.15}]
}

# A Metal4 spine for each net with tracks in more than one channel, in the free slot nearest
# the middle of its tracks
proc spines {xlo xhi} {
    set taken {}
    foreach net [lsort [array names ::tracks]] {
        set list $::tracks($net)
        if {[llength $list] < 2} { continue }
        set sum 0.0
        foreach t $list { set sum [expr {$sum + ([lindex $t 1] + [lindex $t 2]) / 2.0}] }
        set want [expr {$sum / [llength $list]}]
        set best ""
        for {set x $xlo} {$x <= $xhi} {set x [expr {$x + $::spinepitch}]} {
            set key [um $x]
            if {[lsearch -exact $taken $key] >= 0} { continue }
            if {$best eq "" || abs($x - $want) < abs($best - $want)} { set best $x }
        }
        lappend taken [um $best]
        set ylo 1e9
        set yhi -1e9
        foreach t $list {
            lassign $t y a b
            rect m3 [expr {min($a, $best) - 0.15}] [expr {$y - 0.15}] [expr {max($b, $best) + 0.15}] [expr {$y + 0.15}]
            via 3 $best $y
            set ylo [expr {min($ylo, $y)}]
            set yhi [expr {max($yhi, $y)}]
        }
        rect m4 [expr {$best - 0.15}] [expr {$ylo - 0.15}] [expr {$best + 0.15}] [expr {$yhi + 0.15}]
        set ::spinex($net) [list $best $yhi]
    }
}

# Port label on the net's spine, or on its only track
proc port_label {net} {
    if {[info exists ::spinex($net)]} {
        lassign $::spinex($net) x y
        set layer metal4
    } else {
        lassign [lindex $::tracks($net) 0] y x
        set layer metal3
    }
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $net c $layer
    select area labels
    port make
    select clear
}

set xstart 1.0

# Resistors and capacitors
row res {
    res xrop 87.5 20 {vdd sop}
    res xron 87.5 20 {vdd son}
    res xrc1 81 6 {hn m1}
    res xrc2 81 6 {m1 cc}
    res xrc4 81 6 {cc m2}
    res xrc3 81 6 {m2 hp}
    res xrzp 75 2 {zp vss}
    res xrzn 75 2 {zn vss}
    set capstart $cursor
    cap xczp 8 {gp zp}
    cap xczn 8 {gn zn}
}

# Bias sinks for the replica diodes
row nmos {
    mos xklp nmos 0.5 50 1 {lp ib vss}
    mos xkln nmos 0.5 50 1 {ln ib vss}
}

# Triode pair ABBA between dummies, feeds, sub pair switches, drain-loop mirror
row nmos {
    mos xdt1 nmos 0.3 8.65 1 {vss vss vss}
    mos xtp1 nmos 0.3 8.65 1 {tp vtune tpm}
    mos xtn1 nmos 0.3 8.65 1 {tn vtune tnm}
    mos xtn2 nmos 0.3 8.65 1 {tnm vtune vss}
    mos xtp2 nmos 0.3 8.65 1 {tpm vtune vss}
    mos xdt2 nmos 0.3 8.65 1 {vss vss vss}
    mos xfp nmos 4 1 1 {outn gp tp}
    mos xfn nmos 4 1 1 {outp gn tn}
    mos xw1 nmos 1 0.13 1 {m1 sub_en s1}
    mos xw2 nmos 1 0.13 1 {m2 sub_en s2}
    mos xmcd nmos 1 4 1 {cd cd vss}
    mos xmcu nmos 1 4 1 {cu cd vss}
}

# Bias and error-amplifier mirrors
row nmos {
    mos xmb nmos 0.5 4 4 {ib ib vss}
    mos xmbp nmos 0.5 4 4 {pb ib vss}
    mos xmap nmos 2 4 1 {ap ap vss}
    mos xmgp nmos 2 4 1 {gp ap vss}
    mos xman nmos 2 4 1 {an an vss}
    mos xmgn nmos 2 4 1 {gn an vss}
}

# Tails and the PMOS reference, one mirror family
row pmos {
    group vdd {
        mos xtap pmos 2 2 8 {ep pb vdd}
        mos xtah pmos 2 2 4 {hp pb vdd}
        mos xtar pmos 2 2 4 {hr pb vdd}
        mos xmpb pmos 2 2 4 {pb pb vdd}
        mos xtac pmos 2 2 4 {ec pb vdd}
        mos xtbh pmos 2 2 4 {hn pb vdd}
        mos xtan pmos 2 2 8 {en pb vdd}
    }
}

# Input devices ABBA (xap with xan, xhp with xhn), level shifts
row pmos {
    group ep { mos xda1 pmos 4 1 1 {ep ep ep}; mos xap_1 pmos 4 1 2 {ap inp ep} }
    group en { mos xan_1 pmos 4 1 2 {an inn en}; mos xan_2 pmos 4 1 2 {an inn en} }
    group ep { mos xap_2 pmos 4 1 2 {ap inp ep}; mos xda2 pmos 4 1 1 {ep ep ep} }
    group hp { mos xdh1 pmos 4 1 1 {hp hp hp}; mos xhp_1 pmos 4 1 2 {vss inp hp} }
    group hn { mos xhn_1 pmos 4 1 2 {vss inn hn}; mos xhn_2 pmos 4 1 2 {vss inn hn} }
    group hp { mos xhp_2 pmos 4 1 2 {vss inp hp}; mos xdh2 pmos 4 1 1 {hp hp hp} }
    group up { mos xup pmos 6 0.25 8 {vss tp up} }
    group un { mos xun pmos 6 0.25 8 {vss tn un} }
    group ur { mos xur pmos 6 0.25 8 {vss vdref ur} }
}

# Error-amplifier feedback devices ABBA (xbp with xbn), subthreshold pair ABBA, chain centre
row pmos {
    group ep { mos xdb1 pmos 4 1 1 {ep ep ep}; mos xbp_1 pmos 4 1 2 {gp up ep} }
    group en { mos xbn_1 pmos 4 1 2 {gn un en}; mos xbn_2 pmos 4 1 2 {gn un en} }
    group ep { mos xbp_2 pmos 4 1 2 {gp up ep}; mos xdb2 pmos 4 1 1 {ep ep ep} }
    group s1 { mos xds1 pmos 1 1 1 {s1 s1 s1}; mos xs1a pmos 1 1 1 {outp ln s1m} }
    group s2 { mos xs2a pmos 1 1 1 {outn lp s2m}; mos xs2b pmos 1 1 1 {s2m lp s2} }
    group s1 { mos xs1b pmos 1 1 1 {s1m ln s1}; mos xds2 pmos 1 1 1 {s1 s1 s1} }
    group ec { mos xcc pmos 4 2 2 {cu cc ec}; mos xcr pmos 4 2 2 {cd hr ec} }
    group hp { mos xdp pmos 2 2 2 {hp lp lp} }
    group hn { mos xdn pmos 2 2 2 {hn ln ln} }
}

# Shift sources, output sources, replica shift
row pmos {
    group vdd {
        mos xsup pmos 2 4 1 {up cu vdd}
        mos xsun pmos 2 4 1 {un cu vdd}
        mos xsur pmos 2 4 1 {ur cu vdd}
        mos xop pmos 2 2 1 {outp cmc sop}
        mos xon pmos 2 2 1 {outn cmc son}
    }
    group hr { mos xhr pmos 4 1 4 {vss ur hr} }
}

spines $xstart [expr {$capstart - 2.0}]

foreach net {vdd vss inp inn outp outn vtune cmc sub_en ib vdref} {
    port_label $net
}

select top cell
gds write transconductor.gds
quit -noprompt
