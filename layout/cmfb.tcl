# cmfb: kit generators in rows; M1 stubs, M2 tracks, M3 spines

cellname rename (UNNAMED) cmfb
units microns

set track 0.3             ;# M2 track width
set stub 0.26             ;# M1 stub width, as a strip
set pitch 0.98            ;# rppd strip pitch, the generator's

proc um {value} {return [format "%.3fum" $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# horizontal M2 track
proc htrack {y x1 x2} {
    set h [expr {$::track / 2.0}]
    rect m2 [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

# vertical wire on any metal
proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

# one cut between two metals, 0.3 um pads
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via1 {x y} {via via1 m1 m2 $x $y}
proc via2 {x y} {via via2 m2 m3 $x $y}
# M1 to M3; the lone M2 pad grown to its minimum area
proc stack {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# M1 stub from y1 to a track at y2, with its via (none on a tie's M1)
set ties {0.5 11.8 13.3 46.3}
proc stub {x y1 y2} {
    if {$x eq ""} return
    set h [expr {$::stub / 2.0}]
    set end [expr {$y2 > $y1 ? $y2 + 0.15 : $y2 - 0.15}]
    rect m1 [expr {$x - $h}] $y1 [expr {$x + $h}] $end
    if {[lsearch -real $::ties $y2] < 0} {via1 $x $y2}
}

# a spine: M3 from the lowest to the highest track, a via on each
proc spine {x ys} {
    set ys [lsort -real $ys]
    vwire m3 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {via2 $x $y}
}

# tie strip: contact, its diffusion 0.07 around, M1 out to a spine at xs
proc tie {kind y x1 x2 xs} {
    if {$kind eq "ptap"} {set contact psc; set diffusion psd} else {set contact nsc; set diffusion nsd}
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect $contact $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    hwire m1 $y $xs $x1
    stack $xs $y
}

# a generator's cell with its own origin at (x, y)
proc device {name generator x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    pushstack [instance list celldef $name]
    select top cell
    lassign [box values] llx lly
    popstack
    select cell $name
    move to [um [expr {$x + $llx}]] [um [expr {$y + $lly}]]
    select clear
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make
    select clear
}

# MOS strips: finger pitch l + 0.38; strips at 0.095 above the origin (gate contact below)
proc strips {x nf l} {
    set p [expr {$l + 0.38}]
    set out {}
    for {set i 0} {$i <= $nf} {incr i} {lappend out [expr {$x + ($i - $nf / 2.0) * $p}]}
    return $out
}

# gate contacts face one channel, source/drain strips the other
set mos {viasrc 0 viadrn 0 viagate 0 doports 0 guard 0 conn_gates 1}
set below [list topc 0 botc 1 {*}$mos]    ;# gate contact under the device
set above [list topc 1 botc 0 {*}$mos]    ;# gate contact over it

# Row of multi-finger PMOS of one size: gate stub from the contact at yg to its track, strips
# alternately to the drain and the source track from sd
proc pmos_row {o yg sd w l contacts table} {
    foreach {name x nf gate drain source} $table {
        device $name $::pmos $x $o w $w l $l nf $nf {*}$contacts
        stub $x $yg $gate
        set k 0
        foreach s [strips $x $nf $l] {
            stub $s $sd [expr {$k % 2 ? $source : $drain}]
            incr k
        }
    }
}

set nmos sg13g2::sg13_lv_nmos
set pmos sg13g2::sg13_lv_pmos

# left spines
set x_vss 0.6; set x_vdd 1.2; set x_ib 1.8; set x_pb 2.4; set x_dd 3.0; set x_dv 3.6; set x_ctl 4.2
# right spines
set x_sa1 44.6; set x_sa2 45.2; set x_sb1 45.8; set x_sb2 46.4; set x_ta 44.6; set x_tb 45.2
set col_left 5.4; set col_right 43.6

# ---- bias row: xmb xmbp, 4 fingers of 0.5/4 ----
tie ptap 0.5 $col_left $col_right $x_vss
set y_ib_gate 1.4
set o 2.675
foreach {name x drain} {xmb 14.6 3.8 xmbp 33.2 4.4} {
    device $name $nmos $x $o w 0.5 l 4 nf 4 {*}$below
    stub $x [expr {$o - 0.375}] $y_ib_gate
    foreach s [strips $x 4 4] k {0 1 2 3 4} {
        if {$k % 2 == 0} {stub $s [expr {$o + 0.095}] $drain} else {stub $s [expr {$o + 0.095}] 5.0}
    }
}
htrack $y_ib_gate $x_ib 33.2
htrack 3.8 $x_ib 23.36     ;# ib, xmb drains
htrack 4.4 $x_pb 41.96     ;# pb, xmbp drains
htrack 5.0 $x_vss 37.58    ;# vss

# ---- mirror row: dummy xmdv xmm1 xmdd xmm2 dummy, 2/4 ----
set o 8.0
foreach {name x gate drain source} {
    dummy_n1 7.6 5.0 11.8 11.8  xmdv 13.0 5.6 10.5 11.8  xmm1 18.4 6.2 11.1 11.8
    xmdd 23.8 6.2 9.9 11.8  xmm2 29.2 6.2 11.1 11.8  dummy_n2 34.6 5.0 11.8 11.8} {
    device $name $nmos $x $o w 2 l 4 nf 1 {*}$below
    stub $x [expr {$o - 1.125}] $gate
    lassign [strips $x 1 4] xd xs
    stub $xd [expr {$o + 0.095}] $drain
    stub $xs [expr {$o + 0.095}] $source
}
htrack 5.6 $x_dv 13.0      ;# dv gates
htrack 6.2 $x_dd 29.2      ;# dd gates
htrack 9.9 $x_dd 21.61     ;# dd drain
htrack 10.5 $x_dv 10.81    ;# dv drain
htrack 11.1 $x_ctl 27.01   ;# ctl drains
tie ptap 11.8 $col_left $col_right $x_vss

# ---- n-well: pairs B and A, tails, ctl diodes ----
rect nwell 4.9 12.6 44.2 47.1
tie ntap 13.3 $col_left $col_right $x_vdd

# pair B, gate contacts up: dummy B1 B2 B2 B1 dummy, pieces of 2 fingers 4/2
set o 18.6
pmos_row $o [expr {$o + 2.125}] [expr {$o - 0.095}] 4 2 $above {
    dummy_b1 7.0 1 22.1 13.3 13.3  xb1_0 11.6 2 21.5 14.6 15.8  xb2_0 17.4 2 22.7 14.0 15.2
    xb2_1 23.2 2 22.7 14.0 15.2  xb1_1 29.0 2 21.5 14.6 15.8  dummy_b2 33.6 1 22.1 13.3 13.3}
htrack 14.0 $x_dv 25.58    ;# dv
htrack 14.6 $x_dd 31.38    ;# dd
htrack 15.2 17.4 $x_sb2    ;# sb2
htrack 15.8 11.6 $x_sb1    ;# sb1

# shared gate channel
htrack 21.5 5.0 29.0       ;# sensn
htrack 22.1 $x_vdd 33.6    ;# vdd, dummy gates
htrack 22.7 5.0 23.2       ;# vcm
htrack 23.3 5.0 29.0       ;# sensp

# pair A, gate contacts down: dummy A1 A2 A2 A1 dummy
set o 26.3
pmos_row $o [expr {$o - 2.125}] [expr {$o + 0.095}] 4 2 $below {
    dummy_a1 7.0 1 22.1 31.6 31.6  xa1_0 11.6 2 23.3 31.0 29.2  xa2_0 17.4 2 22.7 30.4 29.8
    xa2_1 23.2 2 22.7 30.4 29.8  xa1_1 29.0 2 23.3 31.0 29.2  dummy_a2 33.6 1 22.1 31.6 31.6}
htrack 29.2 11.6 $x_sa1    ;# sa1
htrack 29.8 17.4 $x_sa2    ;# sa2
htrack 30.4 $x_dv 25.58    ;# dv
htrack 31.0 $x_dd 31.38    ;# dd
htrack 31.6 $x_vdd 42.2    ;# vdd

# tails row: dummy xta xmpb xtb dummy, 4 fingers of 2/2
set o 34.4
pmos_row $o [expr {$o - 1.125}] [expr {$o + 0.095}] 2 2 $below {
    dummy_t1 7.0 1 31.6 38.1 38.1  xta 14.0 4 32.4 37.5 38.1  xmpb 24.6 4 32.4 36.3 38.1
    xtb 35.2 4 32.4 36.9 38.1  dummy_t2 42.2 1 31.6 38.1 38.1}
htrack 32.4 $x_pb 35.2     ;# pb gates
htrack 36.3 $x_pb 29.36    ;# pb, xmpb drains
htrack 36.9 30.44 $x_tb    ;# tb
htrack 37.5 9.24 $x_ta     ;# ta
htrack 38.1 $x_vdd 43.39   ;# vdd sources

# ctl diodes: dummy xc1..xc5 dummy, 2/2, drain and gate on ctl
set o 40.6
set sd [expr {$o + 0.095}]
set sources {}
foreach {name x gate drain source} {
    dummy_c1 7.6 38.1 46.3 46.3  xc1 11.0 38.7 42.5 43.1  xc2 14.4 38.7 42.5 43.7
    xc3 17.8 38.7 42.5 44.3  xc4 21.2 38.7 42.5 44.9  xc5 24.6 38.7 42.5 45.5  dummy_c2 28.0 38.1 46.3 46.3} {
    device $name $pmos $x $o w 2 l 2 nf 1 {*}$below
    stub $x [expr {$o - 1.125}] $gate
    lassign [strips $x 1 2] xd xs
    stub $xd $sd $drain
    stub $xs $sd $source
    if {$drain != 46.3} {lappend sources $xs}
}
htrack 38.7 $x_ctl 24.6    ;# ctl gates
htrack 42.5 $x_ctl 23.41   ;# ctl drains
tie ntap 46.3 $col_left $col_right $x_vdd

# ---- rppd: 0.5 wide, 'bar 0' heads, no generator vias ----
set res {w 0.5 m 1 guard 0 bar 0 vias 0 doports 0}
set y_bank 12.5

# degeneration bank: dummy ra1 ra2 rb1 rb2 dummy, 58.1 each
set x0 48.0
device bank_s sg13g2::rppd [expr {$x0 + 2.5 * $pitch}] $y_bank l 58.1 nx 6 {*}$res
set top [expr {$y_bank + 29.29}]
set bottom [expr {$y_bank - 29.29}]
proc strip {x0 i} {return [expr {$x0 + $i * $::pitch}]}
proc jumper {x1 x2 y} {rect m1 [expr {$x1 - 0.23}] [expr {$y - 0.145}] [expr {$x2 + 0.23}] [expr {$y + 0.145}]}
jumper [strip $x0 1] [strip $x0 2] $top    ;# ta
jumper [strip $x0 3] [strip $x0 4] $top    ;# tb
# ta and tb from the tails row
vwire m3 $x_ta 37.5 $top
via2 $x_ta 37.5
hwire m3 $top $x_ta [strip $x0 1]
stack [strip $x0 1] $top
vwire m3 $x_tb 36.9 41.0
via2 $x_tb 36.9
hwire m3 41.0 $x_tb [strip $x0 3]
vwire m3 [strip $x0 3] 41.0 $top
stack [strip $x0 3] $top
# sa and sb down to the bottom heads
foreach {net i xs ytop ybottom} [list sa1 1 $x_sa1 29.2 -17.6 sa2 2 $x_sa2 29.8 -18.2 \
        sb1 3 $x_sb1 15.8 -18.8 sb2 4 $x_sb2 15.2 -19.4] {
    vwire m3 $xs $ybottom $ytop
    via2 $xs $ytop
    via2 $xs $ybottom
    htrack $ybottom $xs [strip $x0 $i]
    stub [strip $x0 $i] $bottom $ybottom
}

# ctl diode sources: 30 strips of 58.34 (half on the 5 nm grid), 1750.2 um, both ends at the top
set x1 54.4
set top_c [expr {$y_bank + 29.41}]
set bottom_c [expr {$y_bank - 29.41}]
set y_vdd_top 47.6
device dummy_r1 sg13g2::rppd $x1 $y_bank l 58.34 nx 1 {*}$res
for {set k 0} {$k < 5} {incr k} {
    set first [expr {$x1 + (1 + 30 * $k) * $pitch}]
    device xrc[expr {$k + 1}] sg13g2::rppd [expr {$first + 14.5 * $pitch}] $y_bank l 58.34 nx 30 {*}$res
    for {set i 0} {$i < 29} {incr i} {
        set y [expr {$i % 2 == 0 ? $bottom_c : $top_c}]
        jumper [strip $first $i] [strip $first [expr {$i + 1}]] $y
    }
    stub $first $top_c $y_vdd_top
    set last [strip $first 29]
    set y_sc [expr {43.1 + 0.6 * $k}]
    stub $last $top_c $y_sc
    htrack $y_sc [lindex $sources $k] $last
    box [um [expr {$last - 1.0}]] [um $y_sc] [um [expr {$last - 1.0}]] [um $y_sc]
    label sc[expr {$k + 1}] c m2
}
set x_end [expr {$x1 + 151 * $pitch}]
device dummy_r2 sg13g2::rppd $x_end $y_bank l 58.34 nx 1 {*}$res
htrack $y_vdd_top $x_vdd [expr {$x1 + 121 * $pitch}]

# resistor dummies: shorted along the strip, bottom head to vss
set y_vss_bottom -20.0
foreach {x ytop ybottom} [list [strip $x0 0] $top $bottom [strip $x0 5] $top $bottom \
        $x1 $top_c $bottom_c $x_end $top_c $bottom_c] {
    vwire m1 $x $ybottom $ytop $stub
    stub $x $ybottom $y_vss_bottom
}
htrack $y_vss_bottom $x_vss $x_end

# ---- spines ----
spine $x_vss [list $y_vss_bottom 0.5 5.0 11.8]
spine $x_vdd [list 13.3 22.1 31.6 38.1 46.3 $y_vdd_top]
spine $x_ib {1.4 3.8}
spine $x_pb {4.4 32.4 36.3}
spine $x_dd {6.2 9.9 14.6 31.0}
spine $x_dv {5.6 10.5 14.0 30.4}
spine $x_ctl {11.1 38.7 42.5}

# ---- ports ----
pin vdd m3 $x_vdd 26.0
pin vss m3 $x_vss -5.0
pin ib m3 $x_ib 2.6
pin ctl m3 $x_ctl 25.0
pin sensp m2 5.0 23.3
pin sensn m2 5.0 21.5
pin vcm m2 5.0 22.7

select top cell
gds write cmfb
quit -noprompt
