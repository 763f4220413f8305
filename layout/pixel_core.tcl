# FLOORPLAN
# Units are um, origin at the lower left.
# Bottom to top:
#   y  0 .. 18   MIMs: C_hold (HOLD over VSS) on the right; Cf and Cinj on the left, above the
#                injection switch, which has its own little NMOS row, channel and PMOS; the soft
#                reset's tail between them.
#   y 19 .. 25   VSS rail, the low control channel (m3) and a VSS tap strip under an m3 shield.
#   y 26 .. 35   NMOS row. Over its left part the soft reset's middle channel, its PMOS row, a VDD
#                tap strip under an m3 shield and its own high control channel; over its right part
#                the main middle channel and the PMOS row of the preamp, inverters and sample switch.
#   y 35 .. 40   VDD tap strip, the high control channel and the VDD rail.
# The soft reset is one cluster between M1 and the inverters. Its NMOS gates face the low channel and
# its PMOS gates the cluster's high one, so RST, PRESET, PRESETB and OUT reach it only from
# beyond the tap strips. Z, MIR and GA stay between the rows: short tracks (Z on m3, GA on m4) and m2
# columns from each NMOS terminal to the PMOS one over it.
# IN has no track: an m4 spine at the left edge joins Cf, Cinj, M1's gate, MB's drain and M8's drain.

# DEVICES: the only place for sizes. name model W L fingers drain gate source (nets as in the schematic;
# the bulk is VSS for nfets and VDD for pfets). A size change is one line here. MT is one unit of the
# 2 x 2 tail.
set devices {
    M1      pfet_01v8_lvt 10   0.5  4  NP      IN      VDD
    M2      pfet_01v8_lvt 4    2    2  OUT     VCASP   NP
    M3      nfet_01v8     2    0.5  1  OUT     VCASN   NN
    M4      nfet_01v8     1    2    1  NN      VBN     VSS
    MT      nfet_01v8     0.5  4    1  T       VBRST   VSS
    MS1     nfet_01v8_lvt 1    0.5  1  Z       VBRST   T
    MA      nfet_01v8     0.42 0.5  1  MIR     GA      Z
    MB      nfet_01v8     0.42 0.5  1  IN      VREF    Z
    M7      pfet_01v8     0.84 2    1  MIR     MIR     VDD
    M8      pfet_01v8     0.84 2    1  IN      MIR     VDD
    MC1     pfet_01v8     0.42 0.5  1  Z       RST     VDD
    MC2     pfet_01v8     0.42 0.5  1  MIR     RST     VDD
    MP1     nfet_01v8     0.42 0.15 1  Z       PRESET  VZ
    MP2     pfet_01v8     0.42 0.15 1  MIR     PRESETB VG
    MP3     nfet_01v8     0.42 0.15 1  MIR     PRESET  VG
    MG1     nfet_01v8     0.42 0.15 1  OUT     PRESETB GA
    MG2     pfet_01v8_lvt 0.42 0.35 1  GA      PRESET  OUT
    MG3     nfet_01v8     0.42 0.15 1  VREF    PRESET  GA
    MG4     pfet_01v8_lvt 0.42 1    1  GA      PRESETB VREF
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
    CF    1.5   1.5   IN    OUT   3.6  15.4
    CINJ  1     1     IN    PLATE 3.6  11.2
    CHOLD 15.65 15.65 HOLD  VSS   30.0  9.4
}

# ROWS: left to right, with the space in um before each device, whether drain and source swap sides
# (flip 0: drain west), and the channels of gate, drain and source. lo, hic and hi are the control
# channels, loc the soft reset's middle channel and main the right-hand one; VSS, VDD and VDDC go to
# the tap strips, "-" is a terminal strapped on m1 to its neighbour's, "end" one wired by hand.
# MA and MB share one diffusion (MAB), and so do M8 and M7 (MM); M1 and M2 are multi-finger. JOGS is
# an empty slot for the columns that join the control channels. PMOS of row c belong to the cluster.
set nrow {
    MAB 5.2 0 - - -
    MP3 0.2 0 lo - lo
    MG3 0.35 0 lo end end
    MG1 0.2 1 lo lo -
    MP1 0.2 1 lo - lo
    MS1 0.2 0 lo end loc
    JOGS 0.3 0 - - -
    MI3 0.3 0 lo lo VSS
    M3  0.3 0 main lo main
    M4  0.3 0 main main VSS
    SM3 0.3 0 main main VSS
    SM1 0.3 1 main lo main
}
set prow {
    M1  p 2.0 0 end hi VDD
    MM  c 0.25 0 end end VDDC
    MP2 c 0.2 1 hic end hic
    MC2 c 0.2 0 hic - VDDC
    MG4 c 0.3 1 hic end hic
    MG2 c 0.2 0 hic - hic
    MC1 c 0.2 0 hic end VDDC
    MI4 p 0.3 0 hi hi VDD
    M2  p 0.3 0 main hi hi
    SM4 p 0.3 0 main main VDD
    SM2 p 0.3 1 main hi main
}
# m1 straps between neighbours' contacts: device terminal device terminal
set straps {MAB mir MP3 d  MG3 s MG1 s  MP1 d MS1 d  MP2 d MC2 d  MG4 d MG2 d}
set jnrow {JM1 2.2  JM2 0.6  JM3 0.6}
set jprow {JM4 6.6}

# HEIGHTS
set YRN 19.05 ; set YLO 19.9           ;# VSS rail, first low track
set YSN 24.8 ; set YN 25.8             ;# VSS strip, bottom of the NMOS diffusions
set YLOC 27.4 ; set YMAIN 28.9         ;# first middle tracks (soft reset, right-hand)
set LOCPITCH 0.8
set YPC 29.8 ; set YSPC 30.8           ;# top of the cluster's PMOS diffusions, its VDD strip
set YHIC 31.5                          ;# first track of the cluster's high channel
set YP 34.4 ; set YSP 35.7             ;# top of the other PMOS diffusions, VDD strip
set YHI 36.4 ; set YRP 40.05           ;# first high track, VDD rail
set PITCH 0.7
set YJN 1.4 ; set YJT 3.3
# Tracks (index from the row or the rail side). Nets on one index must not overlap in x.
set tracks {
    lo   {VG 0  VZ 1  VBRST 2  RST 3  OUT 4  PRESETB 5  PRESET 6}
    loc  {Z 0  T 0  GA 1}
    main {NN 0  HOLD 0  VCASN 1  SAMPLE 1  VBN 2  SAMPLEB 2  VCASP 3}
    hic  {PRESETB 0  PRESET 1  RST 2  OUT 3  VG 4  VREF 5}
    hi   {PRESETB 0  PRESET 1  RST 2  OUT 3  NP 4}
}
set jtracks {TP_HI 0  VTP 1  TP_LO 1  PLATE 2}
# The middle tracks of the cluster alternate m3 and m4, which couple far less than two m3 tracks.
set m4tracks {loc GA}
# Where a short-gate cluster device sends a terminal past its gate pad, the terminal steps aside on
# m1 and the gate via stays on the pad, off the m1 that carries the cluster's own nets.
set jogged {MP3 MG1 MP1 MP2 MG2}
# MC1 and MC2 (L = 0.5) leave their gate via on the pad and pass VDD over it on m2.
set centered {MC1 MC2}
# Switches between an inner net and another get short m1 pads at opposite ends of their contacts
# instead of full stripes; on MG1 and MG2 GA's pad sits a little further from OUT's.
set bare {MG1 MG2 MP1 MP2 MP3}

# PAINT BY COORDINATES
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

# DEVICES THROUGH THE KIT'S GENERATORS
set dev [dict create]
foreach {name model w l nf d gate s} $devices {
    dict set dev $name [dict create model $model w $w l $l nf $nf d $d g $gate s $s]
}
proc p {name key} { return [dict get $::dev $name $key] }
proc pfet {name} { return [string match pfet* [p $name model]] }
proc place {name x y args} {
    set model sky130_fd_pr__[p $name model]
    set extra [expr {$name in $::bare ? {viasrc 0 viadrn 0} : {}}]
    set cell [magic::gencell_makecell sky130::$model w [expr {[p $name w] / double([p $name nf])}] l [p $name l] nf [p $name nf] guard 0 {*}$args {*}$extra]
    # the generator centres the cell's box: with one gate contact the diffusion sits off the origin
    set off [expr {[pfet $name] ? 0.18 : 0.155}]
    set shift [expr {[dict get $args topc] ? ([dict get $args botc] ? 0 : -$off) : $off}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g [expr {$y - $shift}]]um
    identify X$name
}
# contact offset from the centre of a one-finger device, and the gate pad offset beyond the diffusion
proc dx {name} { return [expr {[p $name l]/2. + 0.145}] }
proc gpad {name} { return [expr {[pfet $name] ? 0.32 : 0.275}] }
proc halfwidth {name} { return [expr {[dx $name] + ([p $name l] >= 0.8 ? 0.3 : 0.72)}] }

set drops [dict create]
set ends [dict create]
# every m2 column, kept to check that columns of different nets stay apart
set columns {}
proc m2v {net x y1 y2} {
    vwire m2 $x $y1 $y2 0.2
    lappend ::columns [list $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
}
proc trackvia {chan net x y} {
    via2 $x $y
    if {[dict exists $::m4tracks $chan] && [dict get $::m4tracks $chan] eq $net} {
        via3 $x $y ; rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    }
}
# a drop: m2 from a terminal to the net's track, with a via2 on the track
proc drop {net x y chan} {
    if {![dict exists $::chan_y $chan $net]} { dict lappend ::ends $net [list $x $y] ; return }
    set yt [dict get $::chan_y $chan $net]
    m2v $net $x $y $yt
    # a drop beside another of its net joins that one's via on m2
    set near {}
    if {[dict exists $::drops "$chan $net"]} {
        foreach xo [dict get $::drops "$chan $net"] { if {abs($xo - $x) < 0.5} { set near $xo } }
    }
    if {$near eq ""} { trackvia $chan $net $x $yt } else { rect m2 $near [expr {$yt - 0.19}] $x [expr {$yt + 0.19}] }
    dict lappend ::drops "$chan $net" $x
}

# One-finger device of the injection switch, with its gate pad towards the channel and its sources
# on the rail side. side n: NMOS below its channel (rail below), side p: PMOS above its channel.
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

# Direction of a channel seen from a row: +1 up, -1 down.
proc updir {row chan} {
    switch -- $chan {
        lo - VSS { return -1 }
        hi - hic - VDD - VDDC { return 1 }
        default { return [expr {$row eq "n" ? 1 : -1}] }
    }
}
# Side of the gate via (-1 west, 1 east, 0 on the pad) and the sides whose terminals step aside.
proc gate_side {row flip gchan dchan schan l {name ""}} {
    set gdir [updir $row $gchan]
    set out {}
    foreach chan [expr {$flip ? [list $schan $dchan] : [list $dchan $schan]}] side {-1 1} {
        if {$chan ni {- end} && [updir $row $chan] == $gdir} { lappend out $side }
    }
    if {$out eq {} || $l >= 0.8 || $name in $::centered} { return [list 0 {}] }
    # the cluster's devices move the leaving terminal aside instead of the gate via
    if {$name in $::jogged} { return [list 0 $out] }
    return [list [expr {$out eq {1} ? -1 : 1}] {}]
}
# Extents west and east of a one-finger device's centre, its gate via included.
proc extent {name side row flip gchan dchan schan} {
    set d [dx $name]
    lassign [gate_side $row $flip $gchan $dchan $schan [p $name l] $name] gs jogs
    if {$gs == $side} { return [expr {$d + 0.76}] }
    if {$side in $jogs} { return [expr {$d + 0.78}] }
    return [expr {$d + 0.3}]
}

# One-finger device in the main rows. The gate pad faces its channel. A terminal that leaves on the
# pad's side passes over it on m2, and either the gate's via or the terminal's moves beside the device.
proc dev {name x row flip gchan dchan schan} {
    set w [p $name w] ; set d [dx $name]
    set gdir [updir $row $gchan]
    set y0 [expr {$row eq "n" ? $::YN + $w/2. : ($row eq "c" ? $::YPC : $::YP) - $w/2.}]
    place $name $x $y0 topc [expr {$gdir > 0}] botc [expr {$gdir < 0}]
    set yg [expr {$y0 + $gdir * ($w/2. + [gpad $name])}]
    lassign [gate_side $row $flip $gchan $dchan $schan [p $name l] $name] gs jogs
    set xg [expr {$x + $gs * ($d + 0.58)}]
    if {$gs != 0} { hwire m1 $xg $x $yg 0.23 }
    if {$gchan ne "end"} { via1 $xg $yg h ; drop [p $name g] $xg $yg $gchan }
    dict set ::term $name g [list $xg $yg]
    set terms [expr {$flip ? {s d} : {d s}}]
    foreach term $terms side {-1 1} {
        set xt [expr {$x + $side * $d}]
        set chan [expr {$term eq "d" ? $dchan : $schan}]
        set net [p $name $term]
        set dir [updir $row $chan]
        set yv [expr {$dir == $gdir ? $y0 + $dir * max(0, $w/2. - 0.21) : $y0 + $dir * max(0.06, $w/2. - 0.21)}]
        set ym $y0
        if {$name in $::bare} {
            set away [expr {$name in {MG1 MG2} ? 0.15 : 0.1}]
            set ym [expr {$y0 + ($side in $jogs ? 0.1 * $gdir : -$away * $gdir)}]
            at $xt $ym 0.17 ; paint mcon
            rect m1 [expr {$xt - 0.145}] [expr {$ym - 0.115}] [expr {$xt + 0.145}] [expr {$ym + 0.115}]
            set yv $ym
        }
        dict set ::term $name $term [list $xt $yv]
        if {$chan in {- end}} continue
        if {$side in $jogs} {
            set xj [expr {$xt + $side * 0.55}]
            hwire m1 $xt $xj $ym 0.23
            set xt $xj ; set yv $ym
        }
        if {$chan in {VSS VDD VDDC}} {
            set ys [expr {$chan eq "VSS" ? $::YSN : ($chan eq "VDD" ? $::YSP : $::YSPC)}]
            if {$dir != $gdir && (($row eq "n") == ($chan eq "VSS"))} {
                vwire m1 $xt $y0 $ys 0.23
            } else {
                via1 $xt $yv ; m2v $net $xt $yv $ys ; via1 $xt $ys
            }
            continue
        }
        via1 $xt $yv
        drop $net $xt $yv $chan
    }
}

# START
cellname create pixel_core
load pixel_core
snap internal
set W 40.0

# track heights
set chan_y [dict create]
foreach {chan list} $tracks {
    foreach {net k} $list {
        switch $chan {
            lo { set y [expr {$YLO + $k * $PITCH}] }
            loc { set y [expr {$YLOC + $k * $LOCPITCH}] }
            hic { set y [expr {$YHIC + $k * $PITCH}] }
            main { set y [expr {$YMAIN + $k * $PITCH}] }
            hi { set y [expr {$YHI + $k * $PITCH}] }
        }
        dict set chan_y $chan $net $y
    }
}
foreach {net k} $jtracks { dict set chan_y inj $net [expr {$YJT + $k * $PITCH}] }
set jmaxk 0 ; foreach {net k} $jtracks { set jmaxk [expr {max($jmaxk,$k)}] }
set YJP [expr {$YJT + $jmaxk * $PITCH + 2.2}]
array set ybase [list inj,n $YJN inj,p $YJP]
array set yrail [list inj,n [expr {$YJN - 0.85}] inj,p [expr {$YJP + 0.75}]]

# RAILS, STRIPS AND TAPS
# A tap rail: m1 over a row of tap contacts (psc on VSS in the substrate, nsc on VDD in the n-well).
proc tap_rail {x1 x2 y kind} {
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] [expr {$x1 + 0.1}] [expr {$y - 0.205}] [expr {$x2 - 0.1}] [expr {$y + 0.205}]
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x1 + 0.22}] [expr {$y - 0.085}] [expr {$x2 - 0.22}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.14}] [expr {$y - 0.085}] [expr {$x2 - 0.14}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
}
tap_rail 0.7 [expr {$W - 0.3}] $YRN p
tap_rail 0.7 [expr {$W - 0.3}] $YSN p
tap_rail 0.7 [expr {$W - 0.3}] $YSP n
tap_rail 0.7 [expr {$W - 0.3}] $YRP n
hwire m1 0.15 0.8 $YRP 0.5
rect nwell 0.4 [expr {$YPC - 1.4}] $W [expr {$YRP + 0.45}]
# strips tied to the rails at both ends
foreach x {0.95 39.45} {
    vwire m1 $x $YRN $YSN 0.3
    vwire m1 $x $YSP $YRP 0.3
}

# PLACEMENT
# Every row device gets its x before anything is drawn. A cluster PMOS that shares a net with an NMOS
# partner sits over it so that one column joins them; where it needs more room, the partner's gap grows
# and both rows are placed again. Row c (the cluster) and row p keep their own x.
proc pair_pitch {} { return [expr {[p MA l] + 0.29}] }
proc mirror_pitch {} { return [expr {[p M8 l] + 0.29}] }
proc nhalf {name side flip gchan dchan schan} {
    switch $name {
        MAB { return [expr {[pair_pitch] + 0.55}] }
        JOGS { return 2.8 }
        default { return [extent $name $side n $flip $gchan $dchan $schan] }
    }
}
proc phalf {name side flip gchan dchan schan} {
    switch $name {
        MM { return [expr {[mirror_pitch] + 0.55}] }
        M1 - M2 { return [expr {[p $name nf] * ([p $name l] + 0.29) / 2. + 0.3}] }
        default { return [extent $name $side p $flip $gchan $dchan $schan] }
    }
}
set partner {MM MAB MG4 MG3 MC1 MP1 MI4 MI3}
set start {c 1.9 p 0.0}
set extra [dict create]
for {set pass 0} {$pass < 20} {incr pass} {
    set x 0.0
    foreach {name gap flip gchan dchan schan} $nrow {
        if {[dict exists $extra $name]} { set gap [expr {$gap + [dict get $extra $name]}] }
        set x [expr {$x + $gap + [nhalf $name -1 $flip $gchan $dchan $schan]}]
        set xdev($name) $x
        set x [expr {$x + [nhalf $name 1 $flip $gchan $dchan $schan]}]
    }
    set nend $x
    set align [dict create \
        MM [expr {$xdev(MAB) + [pair_pitch] - [mirror_pitch]}] \
        MG4 $xdev(MG3) \
        MC1 [expr {$xdev(MP1) + [dx MP1] + [dx MC1]}] \
        MI4 $xdev(MI3)]
    array set xrow $start
    set short 0
    foreach {name row gap flip gchan dchan schan} $prow {
        set x [expr {$xrow($row) + $gap + [phalf $name -1 $flip $gchan $dchan $schan]}]
        if {[dict exists $align $name]} {
            set xa [dict get $align $name]
            if {$xa < $x - 0.001} {
                set room [expr {$x - $xa}]
                set other [dict get $partner $name]
                dict set extra $other [expr {([dict exists $extra $other] ? [dict get $extra $other] : 0) + $room}]
                set short 1
            }
            set x [expr {max($x, $xa)}]
        }
        set xdev($name) $x
        set xrow($row) [expr {$x + [phalf $name 1 $flip $gchan $dchan $schan]}]
    }
    if {!$short} break
}
if {$short} { error "the rows found no placement in $pass passes" }
puts "NMOS row ends at $nend, cluster row at $xrow(c), PMOS row at $xrow(p), gaps grown: $extra"
if {$nend > $W - 0.3 || $xrow(c) > $W - 0.3 || $xrow(p) > $W - 0.3} { error "a row runs past the cell edge" }

# NMOS ROW
set term [dict create]
foreach {name gap flip gchan dchan schan} $nrow {
    set x $xdev($name)
    if {$name eq "JOGS"} continue
    if {$name eq "MAB"} {
        # MB and MA as two fingers on one diffusion, contacts IN, Z and MIR from west to east. No dummies,
        # so MIR carries MA's drain alone.
        set w [p MA w] ; set l [p MA l] ; set pf [pair_pitch]
        set y0 [expr {$YN + $w/2.}] ; set yg [expr {$y0 + $w/2. + 0.275}]
        set c [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 2 guard 0 topc 1 botc 0]
        box 0 0 0 0 ; getcell $c child 0 0 parent [g $x]um [g [expr {$y0 + 0.155}]]um ; identify XMAB
        set xb [expr {$x - $pf / 2.}] ; set xa [expr {$x + $pf / 2.}]
        via1 $xb $yg h ; drop [p MB g] $xb $yg hic
        via1 $xa $yg h ; drop [p MA g] $xa $yg loc
        via1 $x $y0 ; drop [p MA s] $x $y0 loc
        # IN leaves below the diffusion, away from the gates
        set xmb [expr {$x - $pf}] ; set ymb [expr {$YN - 0.25}]
        vwire m1 $xmb $ymb $y0 0.23
        via1 $xmb $ymb
        dict set term MAB mir [list [expr {$x + $pf}] $y0]
        continue
    }
    dev $name $x n $flip $gchan $dchan $schan
}

# PMOS ROWS
foreach {name row gap flip gchan dchan schan} $prow {
    set x $xdev($name)
    if {$name eq "MM"} {
        # M8 and M7 as two fingers on one diffusion, contacts IN, VDD and MIR from west to east; both
        # gate pads face the MIR bar below
        set w [p M8 w] ; set l [p M8 l] ; set pf [mirror_pitch]
        set y0 [expr {$YPC - $w/2.}] ; set yg [expr {$y0 - $w/2. - 0.32}]
        set c [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $w l $l nf 2 guard 0 topc 0 botc 1]
        box 0 0 0 0 ; getcell $c child 0 0 parent [g $x]um [g [expr {$y0 - 0.18}]]um ; identify XMM
        vwire m1 $x $y0 $YSPC 0.23
        dict set term M8 d [list [expr {$x - $pf}] $y0]
        dict set term M8 g [list [expr {$x - $pf / 2.}] $yg]
        dict set term M7 d [list [expr {$x + $pf}] $y0]
        continue
    }
    if {$name eq "M1" || $name eq "M2"} {
        # multi-finger: fingers of W/nf, gate pads joined on m1 below, one via
        set nf [p $name nf] ; set w [expr {double([p $name w]) / $nf}] ; set l [p $name l] ; set pf [expr {$l + 0.29}]
        set y0 [expr {$YP - $w/2.}] ; set yg [expr {$y0 - $w/2. - 0.32}]
        place $name $x $y0 topc 0 botc 1
        for {set i 0} {$i <= $nf} {incr i} { set xc($i) [expr {$x + ($i - $nf/2.) * $pf}] }
        set xg0 [expr {$x - ($nf - 1) / 2. * $pf}] ; set xg1 [expr {$x + ($nf - 1) / 2. * $pf}]
        hwire m1 $xg0 $xg1 $yg 0.23
        if {$gchan eq "end"} {
            dict lappend ends [p $name g] [list $xg0 $yg]
        } else {
            via1 $xg0 $yg h ; drop [p $name g] $xg0 $yg $gchan
        }
        # contacts alternate: odd ones on the drain, even ones on the source
        for {set i 0} {$i <= $nf} {incr i} {
            set chan [expr {$i % 2 ? $dchan : $schan}]
            set net [expr {$i % 2 ? [p $name d] : [p $name s]}]
            set yv [expr {$YP - 0.21}]
            dict set term $name $i [list $xc($i) $yv]
            if {$chan eq "VDD"} {
                vwire m1 $xc($i) $y0 $YSP 0.23
            } else {
                via1 $xc($i) $yv ; drop $net $xc($i) $yv $chan
            }
        }
        continue
    }
    dev $name $x $row $flip $gchan $dchan $schan
}

# STRAPS AND COLUMNS
foreach {da ta db tb} $straps {
    lassign [dict get $term $da $ta] xa ya
    lassign [dict get $term $db $tb] xb yb
    set y [expr {$da eq "MAB" || ![pfet $da] ? $YN + 0.21 : $YPC - 0.21}]
    if {$db in $bare} { set y $yb }
    if {$da in $bare} { set y $ya }
    hwire m1 $xa $xb $y 0.23
}
# a column: m2 from an NMOS terminal up to a PMOS one, with vias at both ends and on the tracks it
# meets. Its NMOS via sits high on the contact, clear of a gate via under the row.
set YCOL [expr {$YN + 0.3}]
proc column {net x y1 y2 args} {
    via1 $x $y1 ; via1 $x $y2 h
    m2v $net $x $y1 $y2
    foreach chan $args {
        trackvia $chan $net $x [dict get $::chan_y $chan $net]
        dict lappend ::drops "$chan $net" $x
    }
}

# MIR: one m1 bar under the mirror joins both gate pads, M7's drain and MP2's drain; one column drops
# from it to the pair's MIR contact, which is strapped to MP3.
lassign [dict get $term M8 g] xg8 ybar
lassign [dict get $term M7 d] xd7 yd7
lassign [dict get $term MP2 d] xd2 yd2
lassign [dict get $term MAB mir] xcm ycm
hwire m1 $xg8 [expr {max($xd7, $xd2)}] $ybar 0.26
foreach xd [list $xd7 $xd2] { vwire m1 $xd [expr {$YPC - 0.21}] $ybar 0.23 }
column MIR $xcm $ycm $ybar
# GA: the straps of MG3 and MG1 and of MG4 and MG2 joined where they overlap
set x1 [expr {max([lindex [dict get $term MG3 s] 0], [lindex [dict get $term MG4 d] 0])}]
set x2 [expr {min([lindex [dict get $term MG1 s] 0], [lindex [dict get $term MG2 d] 0])}]
set xga [expr {($x1 + $x2) / 2.}]
if {$xga < $x1 || $xga > $x2} { error "GA column at $xga is off the straps ($x1 .. $x2)" }
column GA $xga [lindex [dict get $term MG1 s] 1] [lindex [dict get $term MG2 d] 1] loc
# Z: MC1's drain over the strap of MP1 and MS1
lassign [dict get $term MC1 d] xz yz
column Z $xz $YCOL $yz loc
# VREF: MG3's drain moves on m1 under MG4's source, which rises to the high track
lassign [dict get $term MG4 s] xv yv
lassign [dict get $term MG3 d] xv3 yv3
hwire m1 $xv $xv3 $yv3 0.23
column VREF $xv $yv3 $yv

# JOGS BETWEEN THE CHANNELS
# VG, OUT, RST, PRESET and PRESETB run in more than one control channel; each joins its tracks on an
# m2 column in the row's empty slot. VG keeps to the east end, away from PRESET and RST, and T passes
# down to the tail at the west end. PRESETB also leaves its inverter on the drain's column.
foreach {net dx chans} {OUT -1.4 {lo hic hi} RST -0.7 {lo hic hi} PRESET 0.0 {lo hic hi} PRESETB 0.7 {hic hi} VG 2.1 {lo hic}} {
    set xj [expr {$xdev(JOGS) + $dx}]
    set ys {}
    foreach chan $chans {
        set y [dict get $chan_y $chan $net]
        lappend ys $y
        via2 $xj $y
        dict lappend drops "$chan $net" $xj
    }
    m2v $net $xj [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
foreach {lower upper} {MI3 MI4} {
    lassign [dict get $term $lower d] xl yl
    lassign [dict get $term $upper d] xu yu
    m2v [p $lower d] $xl $yl $yu
}

# TAIL
# The soft reset's tail, 2 x 2 units of MT, lies below the rows between the small MIMs and C_hold: two
# in parallel from T to TMID (upper) over two in parallel from TMID to VSS (lower), gate pads facing each
# other across one VBRST bar. T comes down from its middle track at the west end of the slot, and VBRST
# from its low track just west of it.
set tw [p MT w] ; set tl [p MT l] ; set tpf [expr {$tl + 0.29}]
set xtd [expr {$xdev(JOGS) - 2.1}] ; set xvb [expr {$xtd - 0.7}]
set xtail [expr {$xvb - $tpf - 0.5}]
if {$xtail - $tpf - 0.5 < 6.5} { error "the tail at $xtail runs into the plates of Cf and Cinj" }
set ytap 9.0 ; set ylow_t [expr {$ytap + 0.95}] ; set yup_t [expr {$ylow_t + 1.6}]
tap_rail [expr {$xtail - $tpf - 0.45}] [expr {$xtail + $tpf + 0.45}] $ytap p
foreach {yd topc botc name} [list $ylow_t 1 0 XMTB $yup_t 0 1 XMTA] {
    set c [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $tw l $tl nf 2 guard 0 topc $topc botc $botc]
    box 0 0 0 0 ; getcell $c child 0 0 parent [g $xtail]um [g [expr {$yd + ($topc ? 0.155 : -0.155)}]]um ; identify $name
}
set ypb [expr {$ylow_t + $tw/2. + 0.275}] ; set ypa [expr {$yup_t - $tw/2. - 0.275}]
set ytb [expr {$yup_t + 0.6}] ; set yvb [expr {($ypa + $ypb) / 2.}]
foreach side {-1 1} {
    set xo [expr {$xtail + $side * $tpf}] ; set xf [expr {$xtail + $side * $tpf / 2.}]
    vwire m1 $xo $ylow_t $ytap 0.23
    vwire m1 $xo $yup_t $ytb 0.23
    via1 $xo $ytap h
}
# one m1 plate over both rows of gate pads
rect m1 [expr {$xtail - $tpf / 2. - 1.2}] [expr {$ypb - 0.13}] [expr {$xvb + 0.13}] [expr {$ypa + 0.13}]
# TMID joins the middle contacts on m2, over the VBRST bar
via1 $xtail $ylow_t ; via1 $xtail $yup_t ; vwire m2 $xtail $ylow_t $yup_t 0.2
hwire m1 [expr {$xtail - $tpf}] $xtd $ytb 0.23
set yvt [dict get $chan_y lo VBRST]
via1 $xvb $yvb h ; m2v VBRST $xvb $yvb $yvt ; trackvia lo VBRST $xvb $yvt ; dict lappend drops "lo VBRST" $xvb
set ytt [dict get $chan_y loc T]
via1 $xtd $ytb h ; m2v T $xtd $ytb $ytt ; trackvia loc T $xtd $ytt ; dict lappend drops "loc T" $xtd

# INJECTION SWITCH (BOTTOM LEFT)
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
simple JM4 7.0 p VDD inj

# TRACKS
# HOLD's track reaches over C_hold's plate for its drop
dict lappend drops "main HOLD" 36.5
set spans [dict create]
foreach key [dict keys $drops] {
    lassign $key chan net
    set xs [dict get $drops $key]
    set yt [dict get $chan_y $chan $net]
    set x1 [tcl::mathfunc::min {*}$xs] ; set x2 [tcl::mathfunc::max {*}$xs]
    # at least 0.72 um of m3 (its minimum area), 0.8 um of m4
    set grow [expr {max(0.19, (0.8 - ($x2 - $x1)) / 2.)}]
    if {[dict exists $m4tracks $chan] && [dict get $m4tracks $chan] eq $net} {
        hwire m4 [expr {$x1 - $grow}] [expr {$x2 + $grow}] $yt 0.3
        continue
    }
    hwire m3 [expr {$x1 - $grow}] [expr {$x2 + $grow}] $yt 0.34
    dict lappend spans "$chan $yt" [list [expr {$x1 - $grow}] [expr {$x2 + $grow}] $net]
}
# columns of different nets must leave room between them, more where a via's pad ends one
proc within {y lo hi} { return [expr {$y > $lo - 0.33 && $y < $hi + 0.33}] }
foreach a $columns {
    foreach b $columns {
        lassign $a na xa a1 a2 ; lassign $b nb xb b1 b2
        if {$na eq $nb || $xa > $xb} continue
        set gap [expr {$xb - $xa}]
        set overlap [expr {$a1 < $b2 + 0.14 && $b1 < $a2 + 0.14}]
        set pads [expr {[within $a1 $b1 $b2] || [within $a2 $b1 $b2] || [within $b1 $a1 $a2] || [within $b2 $a1 $a2]}]
        if {($overlap && $gap < 0.34) || ($pads && $gap < 0.38)} {
            error "m2 columns of $na and $nb too close at x $xa $xb"
        }
    }
}
# nets sharing an index must leave room between them
dict for {key list} $spans {
    set list [lsort -real -index 0 $list]
    for {set i 1} {$i < [llength $list]} {incr i} {
        lassign [lindex $list [expr {$i - 1}]] a1 a2 an
        lassign [lindex $list $i] b1 b2 bn
        if {$b1 - $a2 < 0.3} { error "tracks $an and $bn overlap at $key" }
    }
}

# SHIELDS
# VSS over the NMOS strip and VDD over the cluster's PMOS strip, both on m3, keep the control tracks'
# field off the cluster's rows; a VSS wall at the west end keeps it off IN's via stacks.
set xshield 1.6
stack12 $xshield $YRN
foreach layer {m1 m3} { vwire $layer $xshield $YRN 31.0 0.3 }
vwire m2 $xshield $YSN 31.0 0.3 ; stack12 $xshield $YSN
set xse [expr {$xdev(JOGS) - 2.6}]
hwire m3 [expr {$xshield - 0.15}] $xse $YSN 0.34
set xpw [expr {$xdev(MM) - [mirror_pitch] - 0.5}]
lassign [dict get $term MC1 s] xs
set xpe [expr {$xs + 0.9}]
tap_rail [expr {$xpw - 0.2}] [expr {$xpe + 0.3}] $YSPC n
hwire m3 [expr {$xpw - 0.2}] [expr {$xpe + 0.2}] $YSPC 0.34
stack12 $xpw $YSPC ; via2 $xpe $YSPC
# the strip's east tie sits just past MC1's source
hwire m2 $xs [expr {$xpe + 0.2}] $YSPC 0.36
# The west tie clears M1, which sits over the mirror.
set xtie [expr {max($xpw, $xdev(M1) + [phalf M1 1 0 - - -] + 0.3)}]
foreach x [list $xtie $xpe] { vwire m1 $x $YSPC $YSP 0.3 }

# MIMS THROUGH THE KIT'S GENERATOR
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

# WIRES TO THE MIMS, SUPPLIES, PORTS
# IN: an m4 spine at the left edge, from Cinj up to M1's gate. MB's drain falls on m2 through the VSS
# strip and runs west under it to the spine. M1's gate bar runs west on m1 to it, M8's drain on m4
# under M1.
set xin 0.55 ; set xstack 0.85
lassign [lindex [dict get $ends IN] 0] xm1 ym1
lassign [dict get $term M8 d] xm8 ym8
set ylow [expr {$YSN - 0.8}]
vwire m4 $xin [expr {[lindex $mim(CINJ) 3] - 0.3}] [expr {max($ym8, $ym1) + 0.16}] 0.3
foreach c {CF CINJ} {
    set yc [lindex $mim($c) 3]
    hwire m4 [expr {$xin - 0.15}] [expr {[top_edge $c w] + 0.1}] $yc 0.3
}
vwire m2 $xmb $ylow $ymb 0.2
hwire m2 $xstack $xmb $ylow 0.2
# a VSS column under the strip keeps MP3's PRESET drop off MB's drain
set xguard [expr {($xmb + [lindex [dict get $term MP3 g] 0]) / 2.}]
m2v VSS $xguard [expr {$ylow - 0.8}] $YSN ; via1 $xguard $YSN
via2 $xstack $ylow ; via3 $xstack $ylow ; rect m3 [expr {$xstack - 0.21}] [expr {$ylow - 0.3}] [expr {$xstack + 0.21}] [expr {$ylow + 0.3}]
via1 $xstack $ym1 h ; via2 $xstack $ym1 ; via3 $xstack $ym1 ; rect m3 [expr {$xstack - 0.21}] [expr {$ym1 - 0.3}] [expr {$xstack + 0.21}] [expr {$ym1 + 0.3}]
hwire m1 $xstack $xm1 $ym1 0.23
via1 $xm8 $ym8 ; via2 $xm8 $ym8 ; via3 $xm8 $ym8 ; rect m3 [expr {$xm8 - 0.21}] [expr {$ym8 - 0.3}] [expr {$xm8 + 0.21}] [expr {$ym8 + 0.3}]
hwire m4 [expr {$xin - 0.15}] [expr {$xm8 + 0.16}] $ym8 0.32

# OUT: from its low track down on m4 and west to Cf's bottom plate.
set yout [dict get $chan_y lo OUT]
set xout 17.0
set ycf [lindex $mim(CF) 3]
via3 $xout $yout
vwire m4 $xout [expr {$ycf - 0.15}] [expr {$yout + 0.16}] 0.3
hwire m4 [expr {[bot_x CF] - 0.2}] [expr {$xout + 0.15}] $ycf 0.3
# HOLD: from its track down on m4 to the hold capacitor's top plate.
set yhold [dict get $chan_y main HOLD]
set xhold 36.5
via3 $xhold $yhold
vwire m4 $xhold [expr {[top_edge CHOLD n] - 0.1}] [expr {$yhold + 0.16}] 0.3
# PLATE: from its track up on m3 into Cinj's bottom plate.
set yplate [dict get $chan_y inj PLATE]
set xpl [expr {[lindex $mim(CINJ) 2] + 0.2}]
hwire m3 [expr {$xpl - 0.2}] [expr {$xpl + 0.2}] $yplate 0.3
vwire m3 $xpl $yplate [expr {[lindex $mim(CINJ) 3] - 0.5}] 0.4

# VSS: C_hold's bottom plate rises on m3 to the row's tap rail; the switch's rail joins it on m3.
foreach x {23.0 27.0 31.0 35.0 38.5} { vwire m3 $x 16.5 [expr {$YRN + 0.2}] 0.4 ; stack12 $x $YRN }
hwire m1 18.4 21.0 $yrail(inj,n) 0.5
stack12 20.6 $yrail(inj,n)
rect m3 20.4 [expr {$yrail(inj,n) - 0.2}] 23.0 2.0
# A VSS shield on m2 between the switch (TP_HI, TP_LO, PLATE's drivers) and IN's plates above it,
# tied on m3 into C_hold's bottom plate.
hwire m2 0.7 20.6 9.0 0.4
via2 20.4 9.0
rect m3 20.2 8.8 22.2 9.2
# VDD: the switch's PMOS rail takes VDD on m2 along the left edge from the top rail.
vwire m2 0.35 [expr {$yrail(inj,p) - 0.2}] [expr {$YRP + 0.2}] 0.3
via1 0.35 $yrail(inj,p) h
via1 0.35 $YRP h

# ports, on metal in this cell
foreach {chan net} {lo VBRST lo RST lo PRESET lo OUT lo VZ lo VG main VBN main VCASN main VCASP main SAMPLE main HOLD hic VREF inj VTP inj TP_HI} {
    set xs [dict get $drops "$chan $net"]
    port_label $net m3 [tcl::mathfunc::min {*}$xs] [dict get $chan_y $chan $net]
}
port_label IN m4 $xin 25.0
port_label VDD m1 2.0 $YRP
port_label VSS m1 2.0 $YRN

# WRITE
set out [expr {[info exists ::env(GDS_OUT)] ? $::env(GDS_OUT) : "build/gds/pixel_core.gds"}]
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
