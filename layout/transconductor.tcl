# Unit transconductor layout: the kit's generators in rows, wired by Magic paint

drc off
load transconductor -silent
box values 0 0 0 0

# Metal2 risers, Metal3 channel tracks, Metal4 spines; MIMs right of the spines
set trackpitch 0.6
set spinepitch 0.8
set devicegap 1.0
set wellgap 2.0
set rowgap 1.0

# p and n twins
set twins {inp inn outp outn tp tn tpm tnm up un gp gn ap an ep en hp hn lp ln s1 s2 s1m s2m
    m1 m2 zp zn sop son}
# The drain loops' nets: free track and spine slots each side
set loopnets {gp gn up un}
set trackmargin 1
set spinemargin 2
set pins {}
set ytop 0.0
# single-device wells on their source: no more well than the generator draws
set smallwells {up un ur}
# devices on the loop nets: finger metal cut short, gate led out wide
set loopdevices {xup xun xur xbp_1 xbp_2 xbn_1 xbn_2 xfp xfn xmgp xmgn xsup xsun xsur}
set viacover 25
set diffcover 50
set loopgatelead 1.0
array set spinex {}
array set tracks {}
array set cells {}

proc um {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

# -1 p half, 1 n half, 0 shared
proc side {net} {
    set i [lsearch -exact $::twins $net]
    expr {$i < 0 ? 0 : ($i % 2 ? 1 : -1)}
}

proc twin {net} {
    set i [lsearch -exact $::twins $net]
    expr {$i < 0 ? "" : [lindex $::twins [expr {$i ^ 1}]]}
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via, metal n to n+1
proc via {n x y {pad 0.3}} {
    set metals {"" m1 m2 m3 m4 m5}
    set h [expr {$pad / 2.0}]
    rect [lindex $metals $n] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect [lindex $metals [expr {$n + 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Terminal rising to its row's channel
proc pin {net x y {width 0.3}} {
    lappend ::pins [list $net $x $y $width]
}

# Kit cell at lower left; its box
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

# MOS: fw is one finger's width; drain leftmost, gate led out right
proc mos {name type fw l nf nets} {
    lassign $nets drain gate source
    set params [list w $fw l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 viagate 0]
    set rise 0.45
    set lead 0.55
    set loop [expr {[lsearch -exact $::loopdevices $name] >= 0}]
    if {$loop} {
        # Metal2 only at the top of each finger, where it rises
        lappend params viasrc -$::viacover viadrn -$::viacover diffcov $::diffcover
        set rise 0.6
        set lead $::loopgatelead
    }
    lassign [place $name sg13_lv_$type $params $::cursor $::ydevice] x0 y0 x1 y1
    set ::lastbox [list $x0 $y0 $x1 $y1]
    set cx [expr {($x0 + $x1) / 2.0}]
    # generator's contact pitch
    set pitch [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        pin [expr {$i % 2 ? $source : $drain}] $x [expr {$y1 - $rise}] 0.2
        if {$fw < 0.4 || ($loop && $fw < 0.6)} {
            # narrow finger, or a loop device's cut metal: Metal1 area
            rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.74}] [expr {$x + 0.15}] [expr {$y1 - 0.415}]
        }
    }
    set xg [expr {$x + $lead}]
    rect m1 [expr {$x - $pitch / 2.0}] [expr {$y1 - 0.23}] [expr {$xg + 0.15}] [expr {$y1 - 0.07}]
    via 1 $xg [expr {$y1 - 0.15}]
    pin $gate $xg [expr {$y1 - 0.3}]
    set ::cursor [expr {max($x1, $xg + 0.15) + $::devicegap}]
    set ::rowtop [expr {max($::rowtop, $y1)}]
}

# rppd: even stripe count, both ends on top
proc res {name l nseg ends} {
    set params [list w 0.5 l $l nx $nseg bar 0 guard 1 vias 0]
    lassign [place $name rppd $params $::cursor $::ydevice] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    # heads 1.21 um inside the guard ring's box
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

# MIM, lifted; both plates down to Metal2 above it
proc cap {name w lift nets} {
    lassign $nets top bottom
    lassign [place $name cap_cmim [list w $w l $w] $::cursor [expr {$::ydevice + $lift}]] x0 y0 x1 y1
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

# Tie strip, riser at left
proc tie {kind net x1 x2 y} {
    rect ${kind}c $x1 $y $x2 [expr {$y + 0.3}]
    rect ${kind}d [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.37}]
    via 1 [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    pin $net [expr {$x1 + 0.15}] $y
}

# Row: ties, devices, channel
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

# One bulk; PMOS: own well and ties, equal margins
proc group {bulk body} {
    if {$::kind ne "pmos"} { uplevel 1 $body; return }
    set start $::cursor
    set ::cursor [expr {$start + 1.2}]
    uplevel 1 $body
    set end [expr {$::cursor - $::devicegap + 0.96}]
    if {[lsearch -exact $::smallwells $bulk] >= 0} {
        # the generator's own well, a tab for one tie
        lassign $::lastbox x0 y0
        tie ns $bulk [expr {$x0 - 0.45}] [expr {$x0 - 0.15}] $::ytie
        rect nwell [expr {$x0 - 0.76}] [expr {$::ytie - 0.31}] [expr {$x0 + 0.62}] [expr {$y0 + 0.62}]
    } else {
        tie ns $bulk [expr {$start + 0.45}] [expr {$end - 0.45}] $::ytie
        rect nwell $start [expr {$::ytie - 0.4}] $end $::rowtop
    }
    set ::cursor [expr {$end + $::wellgap}]
}

# Channel: one track a net, twins apart
proc channel {} {
    set order {}
    foreach p $::pins { lappend order [lindex $p 0] }
    set nets {}
    foreach side {0 -1 1} {
        foreach n $order {
            if {[side $n] == $side && [lsearch -exact $nets $n] < 0} { lappend nets $n }
        }
    }
    # free slots each side of a loop net
    set slots {}
    foreach net $nets {
        if {[lsearch -exact $::loopnets $net] >= 0} {
            set free 0
            for {set i [expr {[llength $slots] - 1}]} {$i >= 0 && [lindex $slots $i] eq "-"} {incr i -1} { incr free }
            for {} {$free < $::trackmargin} {incr free} { lappend slots - }
            lappend slots $net
            for {set i 0} {$i < $::trackmargin} {incr i} { lappend slots - }
        } else {
            lappend slots $net
        }
    }
    set y0 [expr {$::rowtop + 0.75}]
    foreach net $nets {
        set ty($net) [expr {$y0 + [lsearch -exact $slots $net] * $::trackpitch}]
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
    set ::ytop [expr {$y0 + ([llength $slots] - 1) * $::trackpitch + 0.15}]
}

# Spines: nearest free slot, three from the twin; loop nets first, free slots each side
proc spines {xlo xhi} {
    set taken {}
    set kept {}
    array set slot {}
    set first {}
    set rest {}
    foreach net [lsort [array names ::tracks]] {
        if {[lsearch -exact $::loopnets $net] >= 0} { lappend first $net } else { lappend rest $net }
    }
    foreach net [concat $first $rest] {
        set list $::tracks($net)
        if {[llength $list] < 2} { continue }
        set sum 0.0
        foreach t $list { set sum [expr {$sum + ([lindex $t 1] + [lindex $t 2]) / 2.0}] }
        set want [expr {$sum / [llength $list]}]
        set loop [expr {[lsearch -exact $::loopnets $net] >= 0}]
        set best ""
        for {set x $xlo} {$x <= $xhi} {set x [expr {$x + $::spinepitch}]} {
            set key [um $x]
            if {[lsearch -exact $taken $key] >= 0 || [lsearch -exact $kept $key] >= 0} { continue }
            set other [twin $net]
            if {[info exists slot($other)] && abs($x - $slot($other)) < 2.5 * $::spinepitch} { continue }
            if {$loop && [near $x $taken]} { continue }
            if {$best eq "" || abs($x - $want) < abs($best - $want)} { set best $x }
        }
        lappend taken [um $best]
        if {$loop} {
            for {set k 1} {$k <= $::spinemargin} {incr k} {
                lappend kept [um [expr {$best - $k * $::spinepitch}]] [um [expr {$best + $k * $::spinepitch}]]
            }
        }
        set slot($net) $best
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

# A spine within the loop nets' margin of x
proc near {x taken} {
    for {set k 1} {$k <= $::spinemargin} {incr k} {
        foreach sign {-1 1} {
            if {[lsearch -exact $taken [um [expr {$x + $sign * $k * $::spinepitch}]]] >= 0} { return 1 }
        }
    }
    return 0
}

# Port on spine or track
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

# Resistors, capacitors
row res {
    res xrop 87.5 20 {vdd sop}
    res xron 87.5 20 {vdd son}
    res xrc1 81 6 {hn m1}
    res xrc2 81 6 {m1 cc}
    res xrc4 81 6 {cc m2}
    res xrc3 81 6 {m2 hp}
    res xrzp 62.5 2 {zp vss}
    res xrzn 62.5 2 {zn vss}
    set capstart $cursor
    cap xczp 8.7 78 {gp zp}
    cap xczn 8.7 78 {gn zn}
}

# Replica diode sinks
row nmos {
    mos xklp nmos 0.5 50 1 {lp ib vss}
    mos xkln nmos 0.5 50 1 {ln ib vss}
}

# Triode halves ABBA, feeds, switches, CM mirror
row nmos {
    mos xdt1 nmos 0.3 8.65 1 {vss vss vss}
    mos xtp1 nmos 0.3 8.65 1 {tp vtune tpm}
    mos xtn1 nmos 0.3 8.65 1 {tn vtune tnm}
    mos xtn2 nmos 0.3 8.65 1 {tnm vtune vss}
    mos xtp2 nmos 0.3 8.65 1 {tpm vtune vss}
    mos xdt2 nmos 0.3 8.65 1 {vss vss vss}
    mos xfp nmos 0.5 1 1 {outn gp tp}
    mos xfn nmos 0.5 1 1 {outp gn tn}
    mos xw1 nmos 1 0.13 1 {m1 sub_en s1}
    mos xw2 nmos 1 0.13 1 {m2 sub_en s2}
    mos xmcd nmos 2 8 1 {cd cd vss}
    mos xmcu nmos 2 8 1 {cu cd vss}
}

# Bias and error-amplifier mirrors
row nmos {
    mos xmb nmos 0.5 4 4 {ib ib vss}
    mos xmbp nmos 0.5 4 4 {pb ib vss}
    mos xmap nmos 4 4 2 {ap ap vss}
    mos xmgp nmos 4 4 2 {gp ap vss}
    mos xman nmos 4 4 2 {an an vss}
    mos xmgn nmos 4 4 2 {gn an vss}
}

# pb mirror family in two rows, each tail as two halves crossed between them
row pmos {
    group vdd {
        mos xtap_1 pmos 2 2 12 {ep pb vdd}
        mos xtah pmos 2 2 4 {hp pb vdd}
        mos xmpb pmos 2 2 4 {pb pb vdd}
        mos xtbh pmos 2 2 4 {hn pb vdd}
        mos xtan_1 pmos 2 2 12 {en pb vdd}
    }
}

row pmos {
    group vdd {
        mos xtan_2 pmos 2 2 12 {en pb vdd}
        mos xtar pmos 2 2 4 {hr pb vdd}
        mos xtac pmos 2 2 4 {ec pb vdd}
        mos xtap_2 pmos 2 2 12 {ep pb vdd}
    }
}

# Shifts; xap with xan, xhp with xhn ABBA; pair pieces with the tail outside
row pmos {
    group up { mos xup pmos 6 0.25 8 {vss tp up} }
    group un { mos xun pmos 6 0.25 8 {vss tn un} }
    group ep { mos xda1 pmos 4 1 1 {ep ep ep}; mos xap_1 pmos 4 1 2 {ep inp ap} }
    group en { mos xan_1 pmos 4 1 2 {en inn an}; mos xan_2 pmos 4 1 2 {en inn an} }
    group ep { mos xap_2 pmos 4 1 2 {ep inp ap}; mos xda2 pmos 4 1 1 {ep ep ep} }
    group hp { mos xdh1 pmos 4 1 1 {hp hp hp}; mos xhp_1 pmos 4 1 2 {vss inp hp} }
    group hn { mos xhn_1 pmos 4 1 2 {vss inn hn}; mos xhn_2 pmos 4 1 2 {vss inn hn} }
    group hp { mos xhp_2 pmos 4 1 2 {vss inp hp}; mos xdh2 pmos 4 1 1 {hp hp hp} }
    group ur { mos xur pmos 6 0.25 8 {vss vdref ur} }
}

# xbp with xbn ABBA, tail outside; subthreshold halves ABBA, chain centre
row pmos {
    group ep { mos xdb1 pmos 4 1 1 {ep ep ep}; mos xbp_1 pmos 4 1 2 {ep up gp} }
    group en { mos xbn_1 pmos 4 1 2 {en un gn}; mos xbn_2 pmos 4 1 2 {en un gn} }
    group ep { mos xbp_2 pmos 4 1 2 {ep up gp}; mos xdb2 pmos 4 1 1 {ep ep ep} }
    group s1 { mos xds1 pmos 1 1 1 {s1 s1 s1}; mos xs1a pmos 1 1 1 {outp ln s1m} }
    group s2 { mos xs2a pmos 1 1 1 {outn lp s2m}; mos xs2b pmos 1 1 1 {s2m lp s2} }
    group s1 { mos xs1b pmos 1 1 1 {s1m ln s1}; mos xds2 pmos 1 1 1 {s1 s1 s1} }
    group ec { mos xcc pmos 4 2 2 {cu cc ec}; mos xcr pmos 4 2 2 {cd hr ec} }
    group hp { mos xdp pmos 2 2 2 {hp lp lp} }
    group hn { mos xdn pmos 2 2 2 {hn ln ln} }
}

# Shift and output sources, replica shift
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
