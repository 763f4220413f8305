# Issapix pixel core (preamp, soft_reset, sample_hold, inject), drawn in Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pixel_core.tcl
# writes $::env(GDS_OUT) (default build/gds/pixel_core.gds). Units are um, origin at the lower left.
#
# Floorplan, bottom to top:
#   y  0 .. 18   MIMs: C_hold (HOLD over VSS) on the right; Cf, Cinj and C5 on the left, above the
#                injection switch, which has its own little NMOS row, channel and PMOS.
#   y 19 .. 22   NMOS row on a VSS tap rail.
#   y 23 .. 32   routing channel: one m3 track a net, m2 drops from the devices.
#   y 32 .. 36   PMOS row in one n-well, under a VDD tap rail.
# IN has no track: MB's drain falls on m2 to an m4 spine at the left edge, which joins Cf, Cinj, M1's
# gate and M8's drain above the channel's top track, a VSS shield. OUT and HOLD fall on m4 further
# right, the injection nets sit at the bottom left under a VSS plate.

# DEVICES: the only place for sizes. name model W L fingers drain gate source (nets as in the schematic;
# the bulk is VSS for nfets and VDD for pfets). A size change is one line here.
set devices {
    M1      pfet_01v8_lvt 10   0.5  4  NP      IN      VDD
    M2      pfet_01v8_lvt 4    2    2  OUT     VCASP   NP
    M3      nfet_01v8     2    0.5  1  OUT     VCASN   NN
    M4      nfet_01v8     1    2    1  NN      VBN     VSS
    MT      nfet_01v8     0.5  4    1  T       VBRST   VSS
    MS1     nfet_01v8     0.42 0.15 1  Z       RST     T
    MS2     nfet_01v8     0.42 0.15 1  VDD     RSTB    T
    MA      nfet_01v8     1    0.5  2  MIR     GA      Z
    MB      nfet_01v8     1    0.5  2  IN      VREF    Z
    M7      pfet_01v8     0.42 0.5  1  MIR     MIR     VDD
    M8      pfet_01v8     0.42 0.5  1  IN      MIR     VDD
    MC1     pfet_01v8     0.42 0.5  1  Z       RST     VDD
    MC2     pfet_01v8     0.42 0.5  1  MIR     RST     VDD
    MP1     nfet_01v8     0.42 0.15 1  Z       PRESET  VZ
    MP2     pfet_01v8     0.42 0.15 1  MIR     PRESETB VG
    MP3     nfet_01v8     0.42 0.15 1  MIR     PRESET  VG
    MG1     nfet_01v8     0.42 0.15 1  OUT     PRESETB GA
    MG2     pfet_01v8_lvt 0.42 0.35 1  GA      PRESET  OUT
    MG3     nfet_01v8     0.42 0.15 1  VREF    PRESET  GA
    MG4     pfet_01v8_lvt 0.42 1    1  GA      PRESETB VREF
    MI1     nfet_01v8     0.42 0.15 1  RSTB    RST     VSS
    MI2     pfet_01v8     0.84 0.15 1  RSTB    RST     VDD
    MI3     nfet_01v8     0.42 0.15 1  PRESETB PRESET  VSS
    MI4     pfet_01v8     0.84 0.15 1  PRESETB PRESET  VDD
    SM1     nfet_01v8     1    0.15 1  OUT     SAMPLE  HOLD
    SM2     pfet_01v8_lvt 1    0.35 1  OUT     SAMPLEB HOLD
    SM3     nfet_01v8     0.42 0.15 1  SAMPLEB SAMPLE  VSS
    SM4     pfet_01v8     0.84 0.15 1  SAMPLEB SAMPLE  VDD
    JM1     nfet_01v8     0.42 0.15 1  VTP     TP_HI   PLATE
    JM2     nfet_01v8     0.42 0.15 1  PLATE   TP_LO   VSS
    JM3     nfet_01v8     0.42 0.15 1  TP_LO   TP_HI   VSS
    JM4     pfet_01v8     0.84 0.15 1  TP_LO   TP_HI   VDD
}
# MIMs: name W L top-plate bottom-plate centre of the capm
set mims {
    CF    1.4   1.4   IN    OUT   3.6  15.4
    CINJ  1     1     IN    PLATE 3.6  11.2
    C5    3     3     OUT   VSS   13.0 14.6
    CHOLD 15.65 15.65 HOLD  VSS   30.0  9.4
}

# ROWS: left to right, with the gap in um before each device. MA and MB are one ABBA array (MAB).
set nrow {MAB 2.0  M3 0.6  M4 0.5  MS1 0.5  MT 0.4  MS2 0.5  MI1 0.3  MI3 0.3  MP1 0.3  MP3 0.3  MG1 0.3  MG3 0.3  SM3 0.3  SM1 0.3}
set prow {M1 2.0  M8 0.5  M7 0.4  MC2 0.4  MC1 0.3  M2 0.5  MI2 0.5  MI4 0.3  MP2 0.6  MG2 0.9  MG4 0.3  SM4 0.3  SM2 0.3}
set jnrow {JM1 2.2  JM2 0.6  JM3 0.6}
set jprow {JM4 6.6}

# Heights: bottom of the NMOS diffusions, top of the PMOS diffusions, and the tracks' first centre and pitch.
set YN 19.9 ; set YT 22.9 ; set PITCH 0.7
set YJN 1.4 ; set YJT 3.3
# Tracks of the main channel (index from the bottom); nets far apart share one. The top one is a VSS
# shield under IN's wire to M1 and M8.
set tracks {
    VCASN 0  NN 0  VBN 0  T 0  VG 0  VCASP 1  VBRST 1  VDD 1  VZ 1  GA 2  RSTB 3  SAMPLE 3  RST 4  Z 5
    PRESET 6  OUT 7  VREF 8  PRESETB 9  SAMPLEB 9  MIR 10  HOLD 10  NP 11  VSS 12
}
set jtracks {TP_HI 0  VTP 1  TP_LO 1  PLATE 2}

# ---------------------------------------------------------------- helpers: paint by coordinates
proc g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.}] $x2 [expr {$y + $w/2.}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.}] $y1 [expr {$x + $w/2.}] $y2 }
proc at {x y s} { set h [expr {$s / 2.}] ; box [g [expr {$x-$h}]]um [g [expr {$y-$h}]]um [g [expr {$x+$h}]]um [g [expr {$y+$h}]]um }
# via1: the kit's via1 with m1 and m2 both stretched along y (fits a source/drain stripe)
proc via1 {x y {m1dir v}} {
    at $x $y 0.26 ; paint via1
    if {$m1dir eq "v"} { rect m1 [expr {$x-.13}] [expr {$y-.18}] [expr {$x+.13}] [expr {$y+.18}] } \
    else { rect m1 [expr {$x-.18}] [expr {$y-.13}] [expr {$x+.18}] [expr {$y+.13}] }
    rect m2 [expr {$x-.13}] [expr {$y-.18}] [expr {$x+.13}] [expr {$y+.18}]
}
proc via2 {x y} { at $x $y 0.28 ; sky130::via2_draw }
proc via3 {x y} { at $x $y 0.32 ; sky130::via3_draw }
proc stack12 {x y} { via1 $x $y h ; via2 $x $y }
proc port_label {net layer x y} { box [g $x]um [g $y]um [g $x]um [g $y]um ; label $net FreeSans 0.2 0 0 0 c $layer ; port make }

# ---------------------------------------------------------------- devices through the kit's generators
set dev [dict create]
foreach {name model w l nf d gate s} $devices {
    dict set dev $name [dict create model $model w $w l $l nf $nf d $d g $gate s $s]
}
proc p {name key} { return [dict get $::dev $name $key] }
proc place {name x y args} {
    set model sky130_fd_pr__[p $name model]
    set cell [magic::gencell_makecell sky130::$model w [expr {[p $name w] / double([p $name nf])}] l [p $name l] nf [p $name nf] guard 0 {*}$args]
    # the generator centres the cell's box: with one gate contact the diffusion sits off the origin
    set shift [expr {[dict get $args topc] ? ([dict get $args botc] ? 0 : -0.155) : 0.18}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g [expr {$y - $shift}]]um
    identify X$name
}
proc pfet {name} { return [string match pfet* [p $name model]] }
# contact offset from the centre of a one-finger device, and the gate pad offset beyond the diffusion
proc dx {name} { return [expr {[p $name l]/2. + 0.145}] }
proc gpad {name} { return [expr {[pfet $name] ? 0.32 : 0.275}] }
proc halfwidth {name} { return [expr {[dx $name] + ([p $name l] >= 0.8 ? 0.3 : 0.72)}] }

set drops [dict create]
set ends [dict create]
# a drop: m2 from a terminal to the net's track, with a via2 on the track
proc drop {net x y chan} {
    if {![dict exists $::chan_y $chan $net]} { dict lappend ::ends $net [list $x $y] ; return }
    set yt [dict get $::chan_y $chan $net]
    vwire m2 $x $y $yt 0.2
    # a drop beside another of its net joins that one's via on m2
    set near {}
    if {[dict exists $::drops "$chan $net"]} {
        foreach xo [dict get $::drops "$chan $net"] { if {abs($xo - $x) < 0.5} { set near $xo } }
    }
    if {$near eq ""} { via2 $x $yt } else { rect m2 $near [expr {$yt - 0.19}] $x [expr {$yt + 0.19}] }
    dict lappend ::drops "$chan $net" $x
}

# One-finger device with its gate pad towards the channel and its sources on the rail side.
# side n: NMOS below its channel (rail below), side p: PMOS above its channel (rail above).
proc simple {name x side rail chan {gateside w}} {
    set w [p $name w] ; set d [dx $name]
    if {$side eq "n"} {
        set y0 [expr {$::ybase($chan,n) + $w/2.}] ; set sg 1
        place $name $x $y0 topc 1 botc 0
        set yr $::yrail($chan,n)
    } else {
        set y0 [expr {$::ybase($chan,p) - $w/2.}] ; set sg -1
        place $name $x $y0 topc 0 botc 1
        set yr $::yrail($chan,p)
    }
    set yg [expr {$y0 + $sg * ($w/2. + [gpad $name])}]
    # gate: pad widened to the left of the drain for short gates, a via in the pad for long ones
    if {[p $name l] >= 0.8} { set xg $x } else {
        set xg [expr {$gateside eq "w" ? $x - $d - 0.58 : $x + $d + 0.58}]
        hwire m1 $xg $x $yg 0.23
    }
    via1 $xg $yg h
    drop [p $name g] $xg $yg $chan
    foreach term {d s} xt [list [expr {$x - $d}] [expr {$x + $d}]] {
        set net [p $name $term]
        if {$net eq $rail} {
            vwire m1 $xt $y0 $yr 0.23
        } else {
            set yv [expr {$y0 + $sg * max(0, $w/2. - 0.21)}]
            via1 $xt $yv
            drop $net $xt $yv $chan
        }
    }
}

# ---------------------------------------------------------------- start
cellname create pixel_core
load pixel_core
snap internal
set W 40.0

# track heights
set chan_y [dict create]
foreach {net k} $tracks { dict set chan_y main $net [expr {$YT + $k * $PITCH}] }
foreach {net k} $jtracks { dict set chan_y inj $net [expr {$YJT + $k * $PITCH}] }
set maxk 0 ; foreach {net k} $tracks { set maxk [expr {max($maxk,$k)}] }
set YP [expr {$YT + $maxk * $PITCH + 3.4}]
set jmaxk 0 ; foreach {net k} $jtracks { set jmaxk [expr {max($jmaxk,$k)}] }
set YJP [expr {$YJT + $jmaxk * $PITCH + 2.2}]
array set ybase [list main,n $YN main,p $YP inj,n $YJN inj,p $YJP]
array set yrail [list main,n [expr {$YN - 0.85}] main,p [expr {$YP + 0.75}] inj,n [expr {$YJN - 0.85}] inj,p [expr {$YJP + 0.75}]]

# ---------------------------------------------------------------- rails and taps
# A tap rail: m1 over a row of tap contacts (psc on VSS in the substrate, nsc on VDD in the n-well).
proc tap_rail {x1 x2 y kind} {
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] [expr {$x1 + 0.1}] [expr {$y - 0.205}] [expr {$x2 - 0.1}] [expr {$y + 0.205}]
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x1 + 0.22}] [expr {$y - 0.085}] [expr {$x2 - 0.22}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.14}] [expr {$y - 0.085}] [expr {$x2 - 0.14}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
}
tap_rail 0.7 [expr {$W - 0.3}] $yrail(main,n) p
tap_rail 0.7 [expr {$W - 0.3}] $yrail(main,p) n
hwire m1 0.15 0.8 $yrail(main,p) 0.5
rect nwell 0.4 [expr {$YP - 3.3}] [expr {$W}] [expr {$yrail(main,p) + 0.45}]

# ---------------------------------------------------------------- main NMOS row
set x 0.0
foreach {name gap} $nrow {
    if {$name eq "MAB"} {
        # ABBA: dummy A B B A dummy, fingers of W/2; contacts MIR MIR Z IN Z MIR MIR; dummies all on MIR
        set x [expr {$x + $gap + 2.7}] ; set xab $x
        set w [expr {[p MA w] / 2.}] ; set l [p MA l] ; set pf [expr {$l + 0.29}]
        set y0 [expr {$YN + $w/2.}] ; set yg [expr {$y0 + $w/2. + 0.275}]
        # Contacts 1, 3 and 5 (MIR IN MIR) come without m1. IN's takes its mcon below the diffusion,
        # because m1 on it would face Z's contacts on both sides.
        set c [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 6 guard 0 topc 1 botc 0 viasrc 0]
        box 0 0 0 0 ; getcell $c child 0 0 parent [g $x]um [g [expr {$y0 + 0.155}]]um ; identify XMAB
        for {set i 0} {$i <= 6} {incr i} { set xc($i) [expr {$x + ($i - 3) * $pf}] }
        for {set i 0} {$i < 6} {incr i} { set xf($i) [expr {$x + ($i - 2.5) * $pf}] }
        set ylo [expr {$YN - 0.25}]
        rect li [expr {$xc(3) - 0.085}] [expr {$ylo - 0.15}] [expr {$xc(3) + 0.085}] [expr {$YN + 0.1}]
        at $xc(3) $ylo 0.17 ; paint mcon
        foreach i {1 5} { at $xc($i) $y0 0.17 ; paint mcon }
        # Every MIR and Z contact drops to its track: nothing of MIR runs under the row beside IN's via.
        foreach {cc ff} {0 0 6 5} {
            vwire m1 $xc($cc) $y0 $yg 0.23
            hwire m1 $xc($cc) $xf($ff) $yg 0.23
        }
        # B gates (fingers 2 and 3) joined on m1
        hwire m1 $xf(2) $xf(3) $yg 0.23
        via1 $xf(2) $yg h ; drop [p MB g] $xf(2) $yg main
        foreach i {1 4} { via1 $xf($i) $yg h ; drop [p MA g] $xf($i) $yg main }
        via1 $xc(3) $ylo ; drop [p MB d] $xc(3) $ylo main
        via1 $xc(2) $y0 ; drop [p MA s] $xc(2) $y0 main
        via1 $xc(4) $y0 ; drop [p MA s] $xc(4) $y0 main
        foreach i {0 1 5 6} { via1 $xc($i) $y0 ; drop [p MA d] $xc($i) $y0 main }
        set x [expr {$x + 2.7}]
        continue
    }
    set hw [halfwidth $name]
    set x [expr {$x + $gap + $hw}]
    simple $name $x n VSS main
    set xdev($name) $x
    set x [expr {$x + [dx $name] + 0.4}]
}
puts "NMOS row ends at $x"

# ---------------------------------------------------------------- main PMOS row
set x 0.0
foreach {name gap} $prow {
    if {$name eq "M1" || $name eq "M2"} {
        # multi-finger: fingers of W/nf, gate pads joined on m1 below, one via
        set nf [p $name nf] ; set w [expr {double([p $name w]) / $nf}] ; set l [p $name l] ; set pf [expr {$l + 0.29}]
        set half [expr {$nf * $pf / 2. + 0.3}]
        set x [expr {$x + $gap + $half}]
        set y0 [expr {$YP - $w/2.}] ; set yg [expr {$y0 - $w/2. - 0.32}]
        place $name $x $y0 topc 0 botc 1
        for {set i 0} {$i <= $nf} {incr i} { set xc($i) [expr {$x + ($i - $nf/2.) * $pf}] }
        set xg0 [expr {$x - ($nf - 1) / 2. * $pf}] ; set xg1 [expr {$x + ($nf - 1) / 2. * $pf}]
        hwire m1 $xg0 $xg1 $yg 0.23
        if {[dict exists $chan_y main [p $name g]]} {
            via1 $xg0 $yg h ; drop [p $name g] $xg0 $yg main
        } else {
            dict lappend ends [p $name g] [list $xg0 $yg]
        }
        # contacts alternate: even ones on one net, odd on the other
        for {set i 0} {$i <= $nf} {incr i} {
            set net [expr {$i % 2 ? [p $name d] : [p $name s]}]
            if {$name eq "M2"} { set net [expr {$i % 2 ? [p $name d] : [p $name s]}] }
            if {$net eq "VDD"} {
                vwire m1 $xc($i) $y0 $yrail(main,p) 0.23
            } else {
                set yv [expr {$y0 - $w/2. + 0.21}]
                via1 $xc($i) $yv ; drop $net $xc($i) $yv main
            }
        }
        set xdev($name) $x
        set x [expr {$x + $half}]
        continue
    }
    set hw [halfwidth $name]
    if {$name eq "M8"} {
        # gate pad to the east, so that MIR stays on the far side of IN's drain
        set x [expr {$x + $gap + [dx $name] + 0.4}]
        simple $name $x p VDD main e
        set xdev($name) $x
        set x [expr {$x + $hw}]
        continue
    }
    set x [expr {$x + $gap + $hw}]
    simple $name $x p VDD main
    set xdev($name) $x
    set x [expr {$x + [dx $name] + 0.4}]
}
puts "PMOS row ends at $x"

# MS2's drain is VDD: one more drop, from MI2's source above it, makes the VDD track a wire to the rail.
via1 [expr {$xdev(MI2) + [dx MI2]}] [expr {$YP - [p MI2 w] + 0.21}]
drop VDD [expr {$xdev(MI2) + [dx MI2]}] [expr {$YP - [p MI2 w] + 0.21}] main

# ---------------------------------------------------------------- injection switch (bottom left)
tap_rail 0.7 18.6 $yrail(inj,n) p
tap_rail 5.0 9.0 $yrail(inj,p) n
hwire m1 0.15 5.1 $yrail(inj,p) 0.5
rect nwell 4.7 [expr {$YJP - 1.6}] 9.3 [expr {$yrail(inj,p) + 0.45}]
set x 0.0
foreach {name gap} $jnrow {
    set x [expr {$x + $gap + [halfwidth $name]}]
    simple $name $x n VSS inj
    set x [expr {$x + [dx $name] + 0.4}]
}
simple JM4 [expr {$xdev(MC1) * 0 + 7.0}] p VDD inj

# ---------------------------------------------------------------- tracks
foreach key [dict keys $drops] {
    lassign $key chan net
    set xs [dict get $drops $key]
    set yt [dict get $chan_y $chan $net]
    set x1 [tcl::mathfunc::min {*}$xs] ; set x2 [tcl::mathfunc::max {*}$xs]
    # at least 0.72 um of m3 (its minimum area)
    set grow [expr {max(0.19, (0.72 - ($x2 - $x1)) / 2.)}]
    hwire m3 [expr {$x1 - $grow}] [expr {$x2 + $grow}] $yt 0.34
}

# ---------------------------------------------------------------- MIMs through the kit's generator
foreach {name w l top bot cx cy} $mims {
    set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l wmin 1 lmin 1]
    box 0 0 0 0 ; getcell $c child 0 0 parent [g [expr {$cx + 0.73}]]um [g $cy]um ; identify X$name
    set mim($name) [list $w $l $cx $cy]
}
# the bottom plate's contact strip (m4 over via3) sits at x = cx + w/2 + 1.16 .. + 1.64
proc bot_x {name} { lassign $::mim($name) w l cx cy ; return [expr {$cx + $w/2. + 1.4}] }
proc top_edge {name side} {
    lassign $::mim($name) w l cx cy
    switch $side { n { return [expr {$cy + $l/2. - 0.2}] } s { return [expr {$cy - $l/2. + 0.2}] } w { return [expr {$cx - $w/2. + 0.2}] } e { return [expr {$cx + $w/2. - 0.2}] } }
}


# ---------------------------------------------------------------- wires to the MIMs, supplies, ports
# IN: an m4 spine at the left edge, from Cinj up to M8's drain. MB's drain falls on m2 past the VSS rail
# and joins it west of Cf. M1's gate bar runs west on m1 to it, M8's drain on m2 along the top of
# the PMOS row. Its via stacks sit east of the spine, clear of the VDD m2 at x = 0.35.
set xin 0.55 ; set xstack 0.85
# ends of IN in placement order: MB's drain, M1's gate, M8's drain
lassign [lindex [dict get $ends IN] 0] xmb ymb
lassign [lindex [dict get $ends IN] 1] xm1 ym1
lassign [lindex [dict get $ends IN] 2] xm8 ym8
set ylow 18.4
vwire m4 $xin [expr {[lindex $mim(CINJ) 3] - 0.3}] [expr {$ym8 + 0.16}] 0.3
foreach c {CF CINJ} {
    set yc [lindex $mim($c) 3]
    hwire m4 [expr {$xin - 0.15}] [expr {[top_edge $c w] + 0.1}] $yc 0.3
}
vwire m2 $xmb $ylow $ymb 0.2
hwire m2 $xstack $xmb $ylow 0.2
via2 $xstack $ylow ; via3 $xstack $ylow ; rect m3 [expr {$xstack - 0.21}] [expr {$ylow - 0.3}] [expr {$xstack + 0.21}] [expr {$ylow + 0.3}]
via1 $xstack $ym1 h ; via2 $xstack $ym1 ; via3 $xstack $ym1 ; rect m3 [expr {$xstack - 0.21}] [expr {$ym1 - 0.3}] [expr {$xstack + 0.21}] [expr {$ym1 + 0.3}]
hwire m1 $xstack $xm1 $ym1 0.23
via2 $xstack $ym8 ; via3 $xstack $ym8 ; rect m3 [expr {$xstack - 0.21}] [expr {$ym8 - 0.3}] [expr {$xstack + 0.21}] [expr {$ym8 + 0.3}]
hwire m2 $xstack $xm8 $ym8 0.2

# The VSS shield: a wall of m1 to m3 from the NMOS rail up the channel's west end, then m3 along the
# top track past M1.
set xshield 1.6
set yshield [dict get $chan_y main VSS]
stack12 $xshield $yrail(main,n)
foreach layer {m1 m2 m3} { vwire $layer $xshield $yrail(main,n) [expr {$yshield + 0.17}] 0.3 }
hwire m3 [expr {$xshield - 0.15}] [expr {$xm8 + 0.8}] $yshield 0.34

# OUT: from its track down on m4 to C5's top plate; Cf's bottom plate joins it on m4.
set yout [dict get $chan_y main OUT]
via3 13.0 $yout
vwire m4 13.0 [expr {[top_edge C5 n] - 0.1}] [expr {$yout + 0.16}] 0.3
hwire m4 [expr {[bot_x CF] - 0.2}] [expr {[top_edge C5 w] + 0.1}] [lindex $mim(CF) 3] 0.3
# HOLD: from its track down on m4 to the hold capacitor's top plate.
set yhold [dict get $chan_y main HOLD]
via3 35.0 $yhold
vwire m4 35.0 [expr {[top_edge CHOLD n] - 0.1}] [expr {$yhold + 0.16}] 0.3
# PLATE: from its track up on m3 into Cinj's bottom plate.
set yplate [dict get $chan_y inj PLATE]
set xpl [expr {[lindex $mim(CINJ) 2] + 0.2}]
hwire m3 [expr {$xpl - 0.2}] [expr {$xpl + 0.2}] $yplate 0.3
vwire m3 $xpl $yplate [expr {[lindex $mim(CINJ) 3] - 0.5}] 0.4

# VSS: the bottom plates of C5 and C_hold rise on m3 to the row's tap rail; the switch's rail
# joins C_hold's bottom plate on m3.
set yvss $yrail(main,n)
foreach x {12.0 15.0} { vwire m3 $x [expr {[lindex $mim(C5) 3] + 1.2}] [expr {$yvss + 0.2}] 0.4 ; stack12 $x $yvss }
foreach x {23.0 27.0 31.0 35.0 38.5} { vwire m3 $x 16.5 [expr {$yvss + 0.2}] 0.4 ; stack12 $x $yvss }
hwire m1 18.4 21.0 $yrail(inj,n) 0.5
stack12 20.6 $yrail(inj,n)
rect m3 20.4 [expr {$yrail(inj,n) - 0.2}] 23.0 2.0
# A VSS shield on m2 between the switch (TP_HI, TP_LO, PLATE's drivers) and IN's plates above it,
# tied on m3 into C_hold's bottom plate.
hwire m2 0.7 20.6 9.0 0.4
via2 20.4 9.0
rect m3 20.2 8.8 22.2 9.2
# VDD: the switch's PMOS rail takes VDD on m2 along the left edge from the row's rail.
vwire m2 0.35 [expr {$yrail(inj,p) - 0.2}] [expr {$yrail(main,p) + 0.2}] 0.3
via1 0.35 $yrail(inj,p) h
via1 0.35 $yrail(main,p) h

# ports, on metal in this cell
foreach net {VBN VCASN VCASP VBRST VREF VZ VG RST PRESET SAMPLE OUT HOLD} {
    set xs [dict get $drops "main $net"]
    port_label $net m3 [tcl::mathfunc::min {*}$xs] [dict get $chan_y main $net]
}
foreach net {VTP TP_HI} {
    set xs [dict get $drops "inj $net"]
    port_label $net m3 [tcl::mathfunc::min {*}$xs] [dict get $chan_y inj $net]
}
port_label IN m4 $xin 25.0
port_label VDD m1 2.0 $yrail(main,p)
port_label VSS m1 2.0 $yrail(main,n)

# ---------------------------------------------------------------- write
set out [expr {[info exists ::env(GDS_OUT)] ? $::env(GDS_OUT) : "build/gds/pixel_core.gds"}]
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
