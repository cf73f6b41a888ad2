# ============================================================================
# biquad_c_cell.tcl   Layout of biquad C: two opamps, array, routing
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes (um), from the opamp and bqc_array schematics
# ----------------------------------------------------------------------------
# Each MOS is {finger_width length fingers}. The layout may split a device into
# more fingers than the schematic's ng, because LVS adds parallel widths.
# Every position follows from these sizes, so resizing the replica branch,
# MZ, the tail or the second stage is a change here only.

set M1    {7    1.4  10}
set M2    {7    1.4  10}
set M3    {6    1.5  2}
set M4    {6    1.5  2}
set M5    {10   1    4}
set M6    {9    1    4}
set M7    {9.2  2.5  18}
set M8    {4    1    1}
set M9    {5    2    4}
set M10   {9.2  2.5  2}
set MZ    {3.76 2    16}
set CC_W  35.1

set SW_N       {2    0.45 1}
set SW_P       {2    0.4  1}
set SUM_N      {1.5  0.45 1}
set SUM_P      {1.2  0.45 1}
set SUM_DMY_N  {0.75 0.45 1}
set SUM_DMY_P  {0.6  0.45 1}
set RST_N      {1    0.45 1}
set RST_P      {1    0.4  1}

set UNIT      10
set FRAC_CA   8.21
set FRAC_CB   5.1
set FRAC_C2   3.16

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------

set FINGER_GAP  1.6
set TRACK_PITCH 1.0
set TRACK_W     0.4
set VIA_W       0.4
set STRAP_W     0.26
set SPINE_PITCH 1.4
set SPINE_W     0.6
set CHANNEL_GAP 1.2

set PLATE_GROW  0.6
set COL_CHANNEL 9.2
set ROW_GAP     1.0
set TM1_W       2.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Terminals are {row net side x y}: side down runs a strap to the channel
# below, side up to the channel above, starting at y.
set terminals {}

proc terminal {row net side x y} {
    global terminals
    lappend terminals [list $row $net $side $x $y]
}

# ----------------------------------------------------------------------------
# One MOS finger with its gate contact on top
# ----------------------------------------------------------------------------

proc finger {row polarity x y0 w l drain gate source} {
    global STRAP_W
    set hv [expr {$polarity eq "n" ? "hvn" : "hvp"}]
    set xl [expr {$x - $l / 2.0}]
    set xr [expr {$x + $l / 2.0}]
    set y1 [expr {$y0 + $w}]

    rect ${hv}diff [expr {$xl - 0.34}] $y0 $xl $y1
    rect ${hv}diff $xr $y0 [expr {$xr + 0.34}] $y1
    rect ${hv}mos  $xl $y0 $xr $y1
    rect poly      $xl [expr {$y0 - 0.18}] $xr $y0

    # source and drain contacts, strapped to metal2
    foreach {cx net} [list [expr {$xl - 0.19}] $drain [expr {$xr + 0.19}] $source] {
        rect ${hv}diffc [expr {$cx - 0.08}] [expr {$y0 + 0.07}] [expr {$cx + 0.08}] [expr {$y1 - 0.17}]
        rect metal1 [expr {$cx - 0.13}] [expr {$y0 + 0.02}] [expr {$cx + 0.13}] [expr {$y1 - 0.12}]
        rect via1   [expr {$cx - 0.13}] [expr {$y0 + 0.07}] [expr {$cx + 0.13}] [expr {$y1 - 0.3}]
        rect metal2 [expr {$cx - $STRAP_W / 2}] [expr {$y0 + 0.07}] [expr {$cx + $STRAP_W / 2}] [expr {$y1 - 0.17}]
        terminal $row $net down $cx [expr {$y1 - 0.17}]
    }

    # gate contact
    set gy [expr {$y1 + 0.22}]
    rect poly     $xl $y1 $xr [expr {$y1 + 0.37}]
    rect polycont [expr {$x - 0.08}] [expr {$gy - 0.08}] [expr {$x + 0.08}] [expr {$gy + 0.08}]
    rect metal1   [expr {$x - 0.15}] [expr {$y1 + 0.07}] [expr {$x + 0.15}] [expr {$y1 + 0.37}]
    rect via1     [expr {$x - 0.13}] [expr {$gy - 0.13}] [expr {$x + 0.13}] [expr {$gy + 0.13}]
    rect metal2   [expr {$x - $STRAP_W / 2}] [expr {$gy - 0.2}] [expr {$x + $STRAP_W / 2}] [expr {$gy + 0.15}]
    terminal $row $gate up $x [expr {$gy - 0.15}]
}

# A row is a list of {polarity size drain gate source}, drawn left to right
# from x with every finger's diffusion starting at y0. Returns the right end.
proc draw_row {row x y0 devices} {
    global FINGER_GAP
    foreach device $devices {
        lassign $device polarity size drain gate source
        lassign $size w l n
        for {set i 0} {$i < $n} {incr i} {
            set x [expr {$x + $l / 2.0 + 0.34}]
            finger $row $polarity $x $y0 $w $l $drain $gate $source
            set x [expr {$x + $l / 2.0 + 0.34 + $FINGER_GAP}]
        }
    }
    return $x
}

proc row_width {devices} {
    global FINGER_GAP
    set x 0
    foreach device $devices {
        lassign [lindex $device 1] w l n
        set x [expr {$x + $n * ($l + 0.68 + $FINGER_GAP)}]
    }
    return $x
}

proc row_height {devices} {
    set h 0
    foreach device $devices {
        set w [lindex $device 1 0]
        if {$w > $h} {set h $w}
    }
    return [expr {$h + 0.37}]
}

# Interleave two devices' fingers in the order given by pattern (A and B).
proc interleave {pattern a b} {
    set out {}
    foreach c [split $pattern ""] {
        set d [expr {$c eq "A" ? $a : $b}]
        lassign $d polarity size drain gate source
        lappend out [list $polarity [lreplace $size 2 2 1] $drain $gate $source]
    }
    return $out
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Amplifier nets are prefixed a1. and a2.; the two copies sit side by side.

# The pair repeats ABBA, so both devices share one centroid.
proc amp_nmos {p inn out} {
    global M1 M2 M5 M7 M10
    set dummy [list n [lreplace $M1 2 2 1] vss vss vss]
    set pair [interleave [string repeat ABBA [expr {[lindex $M1 2] / 2}]] \
        [list n $M1 ${p}x vcm ${p}tail] [list n $M2 ${p}d $inn ${p}tail]]
    return [concat [list $dummy] $pair [list $dummy $dummy] \
        [list [list n $M5 ${p}tail vbn vss] [list n $M7 $out vbn vss] \
              [list n $M10 ${p}rb vbn vss] $dummy]]
}

proc amp_pmos {p out} {
    global M3 M4 M6 M8 M9 MZ
    set dummy [list p [lreplace $M3 2 2 1] vdd vdd vdd]
    set mirror [interleave ABBA [list p $M3 ${p}d ${p}d vdd] [list p $M4 ${p}x ${p}d vdd]]
    return [concat [list $dummy] $mirror [list $dummy] \
        [list [list p $M6 $out ${p}x vdd] [list p $M8 ${p}ra ${p}ra vdd] \
              [list p $M9 ${p}rb ${p}rb ${p}ra] [list p $MZ ${p}x ${p}rb ${p}c] $dummy]]
}

set switch_nmos [list \
    [list n $SW_N in p2 c1_left]            [list n $SW_N vcm p1 c1_left] \
    [list n $SW_N out2 p2 c3_left]          [list n $SW_N vcm p1 c3_left] \
    [list n $SW_N out1 p2 c2_left]          [list n $SW_N vcm p1 c2_left] \
    [list n $SW_N out2 p1 c4_left]          [list n $SW_N vcm p2 c4_left] \
    [list n $SUM_N sum1 p2e right1]         [list n $SUM_DMY_N right1 p2e_b right1] \
    [list n $SUM_N vcm p1e right1]          [list n $SUM_DMY_N right1 p1e_b right1] \
    [list n $SUM_N sum2 p1e right2]         [list n $SUM_DMY_N right2 p1e_b right2] \
    [list n $SUM_N vcm p2e right2]          [list n $SUM_DMY_N right2 p2e_b right2] \
    [list n $RST_N sum1 rst out1]           [list n $RST_N sum2 rst out2]]

set switch_pmos [list \
    [list p $SW_P c1_left p2_b in]          [list p $SW_P c1_left p1_b vcm] \
    [list p $SW_P c3_left p2_b out2]        [list p $SW_P c3_left p1_b vcm] \
    [list p $SW_P c2_left p2_b out1]        [list p $SW_P c2_left p1_b vcm] \
    [list p $SW_P c4_left p1_b out2]        [list p $SW_P c4_left p2_b vcm] \
    [list p $SUM_P right1 p2e_b sum1]       [list p $SUM_DMY_P right1 p2e right1] \
    [list p $SUM_P right1 p1e_b vcm]        [list p $SUM_DMY_P right1 p1e right1] \
    [list p $SUM_P right2 p1e_b sum2]       [list p $SUM_DMY_P right2 p1e right2] \
    [list p $SUM_P right2 p2e_b vcm]        [list p $SUM_DMY_P right2 p2e right2] \
    [list p $RST_P out1 rst_b sum1]         [list p $RST_P out2 rst_b sum2]]

# ----------------------------------------------------------------------------
# Channels, bottom to top
# ----------------------------------------------------------------------------
# Each channel lists its tracks bottom to top: first those reached from the
# row below (gates), then those reached from the row above (sources and
# drains). A supply track that heads the second list has its tap under it.

set amp_sd_n   {vss tail rb d x out}
set amp_gate_n {vbn vss sum2 vcm sum1}
set amp_sd_p   {vdd c ra rb out d x}
set amp_gate_p {d x ra rb vdd c out}

proc amp_tracks {list} {
    set out {}
    foreach net $list {
        switch $net {
            vss - vdd - vcm - vbn - sum1 - sum2 {lappend out $net}
            out {lappend out out1_amp out2_amp}
            default {lappend out a1.$net a2.$net}
        }
    }
    set unique {}
    foreach net $out {if {[lsearch $unique $net] < 0} {lappend unique $net}}
    return $unique
}

# Each summing node runs between two vcm shields, and a name such as vcm#2
# is a further track of the same net. The right plates keep the top tracks,
# next to the switch rows and the array. One track lower, their coupling to
# p1e and p2e no longer balanced, which put about 0.08 fC a clock more into
# the second integrator of biquad C.
set quiet_nets  {vcm sum1 vcm#2 sum2 vcm#3 right1 right2}
set driven_nets {c1_left c3_left c2_left c4_left out1 out2}
set array_nets  [concat in $driven_nets $quiet_nets]
set clocks_n   {p1 p2 p1e p2e rst p1e_b p2e_b}
set clocks_p   {p1_b p2_b p1e_b p2e_b rst_b p1e p2e}

set channels [list \
    ch0 {}                                 [amp_tracks $amp_sd_n] \
    ch1 [amp_tracks $amp_gate_n]           [amp_tracks $amp_sd_p] \
    ch2 [amp_tracks $amp_gate_p]           [concat vss $array_nets] \
    ch3 $clocks_n                          [concat vdd $array_nets] \
    ch4 $clocks_p                          [concat vss $driven_nets $quiet_nets]]

# shield tracks run the whole width of their channel
set shields {}
foreach chan {ch2 ch3 ch4} {
    foreach slot {vcm vcm#2 vcm#3} {lappend shields $chan,upper,$slot}
}

# rows: name, channel below, channel above
set rows {an ch0 ch1 ap ch1 ch2 sn ch2 ch3 sp ch3 ch4}

# ----------------------------------------------------------------------------
# Placement of rows and channels
# ----------------------------------------------------------------------------

load biquad_c_cell

set x_left 0.0
set row_devices(an) [concat [amp_nmos a1. sum1 out1_amp] [amp_nmos a2. sum2 out2_amp]]
set row_devices(ap) [concat [amp_pmos a1. out1_amp] [amp_pmos a2. out2_amp]]
set row_devices(sn) $switch_nmos
set row_devices(sp) $switch_pmos

# the second amplifier starts after the first one's spine zone
set amp_spines {x d rb ra c tail}
set amp_zone [expr {[llength $amp_spines] * $SPINE_PITCH + 2.0}]

set y 0.0
foreach {name lower upper} $channels {
    set i 0
    foreach net $lower {
        set track($name,lower,$net) [expr {$y + $i * $TRACK_PITCH}]
        incr i
    }
    if {[llength $lower] > 0} {set y [expr {$y + ([llength $lower] - 1) * $TRACK_PITCH + $CHANNEL_GAP + 1.0}]}
    set upper_y($name) $y
    set i 0
    foreach net $upper {
        set track($name,upper,$net) [expr {$y + $i * $TRACK_PITCH}]
        incr i
    }
    set y [expr {$y + ([llength $upper] - 1) * $TRACK_PITCH + $CHANNEL_GAP}]
    set chan_top($name) $y
    # the row above this channel
    foreach {row below above} $rows {
        if {$below eq $name} {
            set row_y($row) [expr {$y + 0.3}]
            set y [expr {$row_y($row) + [row_height $row_devices($row)] + $CHANNEL_GAP}]
        }
    }
}
set bus_top $chan_top(ch4)

# amplifier rows: first amplifier's fingers, its spine zone, the second's
proc split_amp {devices} {
    set half [expr {[llength $devices] / 2}]
    return [list [lrange $devices 0 [expr {$half - 1}]] [lrange $devices $half end]]
}

foreach row {an ap} {
    lassign [split_amp $row_devices($row)] first second
    set end1($row) [draw_row $row $x_left $row_y($row) $first]
}
set amp1_zone [expr {max($end1(an), $end1(ap)) + 1.0}]
set x_amp2 [expr {$amp1_zone + $amp_zone}]
foreach row {an ap} {
    lassign [split_amp $row_devices($row)] first second
    set end2($row) [draw_row $row $x_amp2 $row_y($row) $second]
}
set amp2_zone [expr {max($end2(an), $end2(ap)) + 1.0}]
set rows_right [expr {$amp2_zone + $amp_zone}]

# The switch rows end at the spines, which keeps the array nets' tracks short.
# The array's extent is known before it is drawn.
set cell_p    [expr {$UNIT / 2.0 + $PLATE_GROW}]
set col_pitch [expr {2 * $cell_p + $COL_CHANNEL}]
set array_right [expr {$x_left + $cell_p + 12 * $col_pitch + $cell_p + 4.5}]
set global_x [expr {max($rows_right, $array_right) + 2.0}]
set x_switch [expr {$global_x - 3.0 - max([row_width $switch_nmos], [row_width $switch_pmos])}]
foreach row {sn sp} {
    set end_row($row) [draw_row $row $x_switch $row_y($row) $row_devices($row)]
}

foreach s $amp_spines {
    set i [lsearch $amp_spines $s]
    set spine_x(a1.$s) [expr {$amp1_zone + 1.0 + $i * $SPINE_PITCH}]
    set spine_x(a2.$s) [expr {$amp2_zone + 1.0 + $i * $SPINE_PITCH}]
}

# ----------------------------------------------------------------------------
# Wells and taps
# ----------------------------------------------------------------------------

proc nwell_over {row chan x0 x1} {
    global row_y row_devices track
    set yt $track($chan,upper,vdd)
    rect nwell [expr {$x0 - 3.0}] [expr {$yt - 1.5}] [expr {$x1 + 3.0}] \
        [expr {$row_y($row) + [row_height $row_devices($row)] + 1.6}]
}

# A tap strip lies under its supply track, reaching past the row at both
# ends, where its vias go up to the track clear of the fingers' straps.
proc tap_strip {kind chan net x0 x1} {
    global track extra
    set x0 [expr {$x0 - 1.8}]
    set x1 [expr {$x1 + 1.8}]
    lappend extra [list $chan upper $net $x0] [list $chan upper $net $x1]
    set yt $track($chan,upper,$net)
    tap_box $kind $x0 [expr {$yt - 0.3}] $x1 [expr {$yt + 0.3}]
    foreach x [list $x0 $x1] {
        square via1 $x $yt 0.3
        square via2 $x $yt 0.4
    }
}

proc tap_box {kind x0 y0 x1 y1} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff  [expr {$x0 - 0.3}] $y0 [expr {$x1 + 0.3}] $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set ym [expr {($y0 + $y1) / 2.0}]
        rect $cont  $x0 [expr {$ym - 0.08}] $x1 [expr {$ym + 0.08}]
        rect metal1 $x0 [expr {$ym - 0.2}] $x1 [expr {$ym + 0.2}]
    } else {
        set xm [expr {($x0 + $x1) / 2.0}]
        rect $cont  [expr {$xm - 0.08}] [expr {$y0 + 0.3}] [expr {$xm + 0.08}] [expr {$y1 - 0.3}]
        rect metal1 [expr {$xm - 0.2}] [expr {$y0 + 0.3}] [expr {$xm + 0.2}] [expr {$y1 - 0.3}]
    }
}

# A row with a tap ring also has a tap above the gates and at both sides, so
# every part of every finger lies within the 20 um latch-up distance of a tie,
# not only its lower end. The opamps' NMOS row needs it: the tops of its
# 10 um fingers lie 21.2 um above the tap under its supply track.
proc tap_ring {kind row chan net x0 x1} {
    global track row_y row_devices
    set x0 [expr {$x0 - 1.8}]
    set x1 [expr {$x1 + 1.8}]
    set yb $track($chan,upper,$net)
    set yt [expr {$row_y($row) + [row_height $row_devices($row)] + 0.7}]
    tap_box $kind [expr {$x0 - 0.3}] [expr {$yt - 0.3}] [expr {$x1 + 0.3}] [expr {$yt + 0.3}]
    tap_box $kind [expr {$x0 - 0.3}] [expr {$yb - 0.3}] [expr {$x0 + 0.3}] [expr {$yt + 0.3}]
    tap_box $kind [expr {$x1 - 0.3}] [expr {$yb - 0.3}] [expr {$x1 + 0.3}] [expr {$yt + 0.3}]
}

set extra {}
nwell_over ap ch1 $x_left [expr {$amp2_zone - 1.0}]
nwell_over sp ch3 $x_switch $end_row(sp)
tap_strip p ch0 vss $x_left [expr {$amp2_zone - 1.0}]
tap_ring  p an ch0 vss $x_left [expr {$amp2_zone - 1.0}]
tap_strip n ch1 vdd $x_left [expr {$amp2_zone - 1.0}]
tap_ring  n ap ch1 vdd $x_left [expr {$amp2_zone - 1.0}]
tap_strip p ch2 vss $x_switch $end_row(sn)
tap_strip n ch3 vdd $x_switch $end_row(sp)
tap_ring  n sp ch3 vdd $x_switch $end_row(sp)

# ----------------------------------------------------------------------------
# Miller capacitors, above their amplifiers
# ----------------------------------------------------------------------------
# Each plate drops to its amplifier's track in ch2 through a via stack under
# the capacitor: the bottom plate on metal5, the top plate on TopMetal1.

proc stack_to_m3 {x y top} {
    square via3 $x $y $::VIA_W
    square metal4 $x $y 0.6
    square via4 $x $y $::VIA_W
    square metal5 $x $y 0.8
    if {$top eq "tm1"} {
        square via5 $x $y 0.8
        square metal6 $x $y 2.0
    }
}

proc mim {x y w} {
    # x y is the centre; returns the plate's half width
    set h [expr {$w / 2.0}]
    set p [expr {$h + $::PLATE_GROW}]
    rect metal5 [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect mimcap [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect mimcc  [expr {$x - $h + 0.2}] [expr {$y - $h + 0.2}] [expr {$x + $h - 0.2}] [expr {$y + $h - 0.2}]
    return $p
}

set cc_p [expr {$CC_W / 2.0 + $PLATE_GROW}]
set cc_y [expr {$track(ch2,lower,out2_amp) + 3.0 + $cc_p}]
set cc_x(a1.) [expr {($x_left + $amp1_zone) / 2.0}]
set cc_x(a2.) [expr {($x_amp2 + $amp2_zone) / 2.0}]
foreach {p out} {a1. out1_amp a2. out2_amp} {
    set x $cc_x($p)
    mim $x $cc_y $CC_W
    set bottom [expr {$cc_y - $cc_p}]
    set xs [expr {$x - 6.0}]
    set yt $track(ch2,lower,$out)
    stack_to_m3 $xs $yt m5
    rect metal5 [expr {$xs - 0.4}] $yt [expr {$xs + 0.4}] [expr {$bottom + 1.0}]
    lappend extra [list ch2 lower $out $xs]
    set xs [expr {$x + 6.0}]
    set yt $track(ch2,lower,${p}c)
    stack_to_m3 $xs $yt tm1
    rect metal6 [expr {$xs - 1.0}] $yt [expr {$xs + 1.0}] [expr {$bottom + 2.0}]
    lappend extra [list ch2 lower ${p}c $xs]
}

# ----------------------------------------------------------------------------
# Capacitor array above the bus channel
# ----------------------------------------------------------------------------
# 11 columns by 5 rows inside a ring of dummy units. A column holds units of
# one integrator only, so at most two top-plate nets run in each channel.
# Integrator 2 takes columns 1 3 4 6 8 9 11 and integrator 1 columns 2 5 7 10;
# both sets are symmetric about column 6. C4 sits at the centre, C2 above and
# below it, C1 and C3 either side, and the fractional units on row 3. CA's
# fraction is split into two equal units at columns 2 and 10, which keeps
# its centroid on column 6.

set int2_cols {1 3 4 6 8 9 11}
set groups(C1)  {right1 c1_left}
set groups(C3)  {right1 c3_left}
set groups(C2)  {right2 c2_left}
set groups(C4)  {right2 c4_left}
set groups(CA)  {sum1 out1}
set groups(CB)  {sum2 out2}

proc unit_at {col row} {
    global int2_cols UNIT FRAC_CA FRAC_CB FRAC_C2
    if {[lsearch $int2_cols $col] >= 0} {
        switch -- "$col,$row" {
            6,3 {return [list C4 $UNIT]}
            6,2 - 6,4 {return [list C2 $UNIT]}
            3,3 {return [list C2 $FRAC_C2]}
            9,3 {return [list CB $FRAC_CB]}
        }
        return [list CB $UNIT]
    }
    switch -- "$col,$row" {
        5,3 {return [list C1 $UNIT]}
        7,3 {return [list C3 $UNIT]}
        2,3 - 10,3 {return [list CA $FRAC_CA]}
    }
    return [list CA $UNIT]
}

set row_pitch [expr {2 * $cell_p + $ROW_GAP}]
set array_x0  [expr {$x_left + $cell_p}]
set array_y0  [expr {$bus_top + 8.0 + $cell_p}]

proc unit_xy {col row} {
    global array_x0 array_y0 col_pitch row_pitch
    return [list [expr {$array_x0 + $col * $col_pitch}] [expr {$array_y0 + $row * $row_pitch}]]
}

# Channel positions relative to a column's centre: top-plate tracks near
# each column, bottom-plate tracks in the middle.
proc side_x {col side kind index} {
    global cell_p COL_CHANNEL
    lassign [unit_xy $col 0] xc
    if {$side eq "right"} {
        set edge [expr {$xc + $cell_p}]
        if {$kind eq "top"} {return [expr {$edge + 1.84}]}
        return [expr {$edge + 3.3 + 1.2 * $index}]
    }
    set edge [expr {$xc - $cell_p}]
    if {$kind eq "top"} {return [expr {$edge - 1.84}]}
    return [expr {$edge - 3.3}]
}

# vertical tracks: key net,x -> top y
array set vtrack {}

for {set col 1} {$col <= 11} {incr col} {
    set bottom_index 0
    set right_bottoms {}
    for {set row 1} {$row <= 5} {incr row} {
        lassign [unit_at $col $row] group w
        lassign [unit_xy $col $row] xc yc
        lassign $groups($group) top bottom
        set p [mim $xc $yc $w]
        set side [expr {$group in {CA CB} ? "left" : "right"}]
        set dir  [expr {$side eq "left" ? -1 : 1}]
        set xt [side_x $col $side top 0]
        if {$side eq "right"} {
            if {[lsearch $right_bottoms $bottom] < 0} {lappend right_bottoms $bottom}
            set xb [side_x $col right bottom [lsearch $right_bottoms $bottom]]
        } else {
            set xb [side_x $col left bottom 0]
        }
        # top plate tab and bottom plate tab
        set ht [expr {$w / 2.0 - 0.2}]
        set tab_h [expr {min(1.0, $ht)}]
        rect metal6 $xc [expr {$yc + 0.6 - $tab_h}] [expr {$xt + $dir * 1.0}] [expr {$yc + 0.4 + $tab_h}]
        set yb [expr {$yc - $p + 0.6}]
        rect metal5 $xc [expr {$yb - 0.3}] [expr {$xb + $dir * 0.4}] [expr {$yb + 0.3}]
        square via4 $xb $yb $VIA_W
        square metal4 $xb $yb 0.6
        foreach {net x y} [list $top $xt [expr {$yc + 0.4 + $tab_h}] $bottom $xb [expr {$yb + 0.3}]] {
            set key $net,$x
            if {![info exists vtrack($key)] || $vtrack($key) < $y} {set vtrack($key) $y}
        }
    }
}

# vertical tracks down to the bus channel
foreach key [array names vtrack] {
    lassign [split $key ,] net x
    set ytop $vtrack($key)
    set yt $track(ch4,upper,$net)
    if {$net in {sum1 sum2 right1 right2}} {
        rect metal6 [expr {$x - $TM1_W / 2}] [expr {$yt - 1.0}] [expr {$x + $TM1_W / 2}] $ytop
        stack_to_m3 $x $yt tm1
    } else {
        rect metal4 [expr {$x - 0.3}] [expr {$yt - 0.3}] [expr {$x + 0.3}] $ytop
        square via3 $x $yt $VIA_W
    }
    lappend extra [list ch4 upper $net $x]
}

# dummy ring: each dummy's plates are tied together on an outer metal5 ring
# that goes to vss. The ring keeps 1.0 um from the plates: a corner plate
# (11.2 um) runs beside two sides of the ring, and Metal5 beside a line wider
# than 10 um over a run of more than 10 um needs 0.6 um, within one shape too.
lassign [unit_xy 0 0] rx0 ry0
lassign [unit_xy 12 6] rx1 ry1
set ring_in  [expr {$cell_p + 1.0}]
set ring_out [expr {$cell_p + 4.5}]
foreach {x0 y0 x1 y1} [list \
    [expr {$rx0 - $ring_out}] [expr {$ry0 - $ring_out}] [expr {$rx1 + $ring_out}] [expr {$ry0 - $ring_in}] \
    [expr {$rx0 - $ring_out}] [expr {$ry1 + $ring_in}] [expr {$rx1 + $ring_out}] [expr {$ry1 + $ring_out}] \
    [expr {$rx0 - $ring_out}] [expr {$ry0 - $ring_out}] [expr {$rx0 - $ring_in}] [expr {$ry1 + $ring_out}] \
    [expr {$rx1 + $ring_in}] [expr {$ry0 - $ring_out}] [expr {$rx1 + $ring_out}] [expr {$ry1 + $ring_out}]] {
    rect metal5 $x0 $y0 $x1 $y1
}
for {set col 0} {$col <= 12} {incr col} {
    for {set row 0} {$row <= 6} {incr row} {
        if {$col > 0 && $col < 12 && $row > 0 && $row < 6} continue
        lassign [unit_xy $col $row] xc yc
        mim $xc $yc $UNIT
        # outward direction
        if {$row == 0} {set dx 0; set dy -1} elseif {$row == 6} {set dx 0; set dy 1} \
        elseif {$col == 0} {set dx -1; set dy 0} else {set dx 1; set dy 0}
        set xo [expr {$xc + $dx * ($cell_p + 2.5)}]
        set yo [expr {$yc + $dy * ($cell_p + 2.5)}]
        rect metal5 [expr {$xc - 2.0 * abs($dy)}] [expr {$yc - 2.0 * abs($dx)}] \
                    [expr {$xo + 2.0 * abs($dy)}] [expr {$yo + 2.0 * abs($dx)}]
        rect metal6 [expr {$xc - 1.0}] [expr {$yc - 1.0}] [expr {$xo + 1.0}] [expr {$yo + 1.0}]
        rect metal6 [expr {$xo - 1.0}] [expr {$yo - 1.0}] [expr {$xo + 1.0}] [expr {$yo + 1.0}]
        square via5 $xo $yo 0.8
    }
}
# ring to the bus channel's vss track
set xv [expr {$rx0}]
set yt $track(ch4,upper,vss)
rect metal4 [expr {$xv - 0.3}] [expr {$yt - 0.3}] [expr {$xv + 0.3}] [expr {$ry0 - $ring_out + 0.5}]
square via4 $xv [expr {$ry0 - $ring_out + 0.5}] $VIA_W
square via3 $xv $yt $VIA_W
lappend extra [list ch4 upper vss $xv]
set array_top   [expr {$ry1 + $ring_out}]

# ----------------------------------------------------------------------------
# Straps from terminals to tracks
# ----------------------------------------------------------------------------

foreach {row below above} $rows {
    set rowchan($row,down) [list $below upper]
    set rowchan($row,up)   [list $above lower]
}

array set span {}
proc widen {key x} {
    global span
    if {![info exists span($key)]} {set span($key) [list $x $x]; return}
    lassign $span($key) a b
    set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

foreach t $terminals {
    lassign $t row net side x y
    lassign $rowchan($row,$side) chan part
    if {![info exists track($chan,$part,$net)]} {
        error "no track for $net in $chan $part (row $row)"
    }
    set yt $track($chan,$part,$net)
    set h [expr {$STRAP_W / 2}]
    if {$side eq "down"} {
        rect metal2 [expr {$x - $h}] [expr {$yt - 0.2}] [expr {$x + $h}] $y
    } else {
        rect metal2 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$yt + 0.2}]
    }
    square via2 $x $yt $VIA_W
    widen $chan,$part,$net $x
}
foreach e $extra {
    lassign $e chan part net x
    widen $chan,$part,$net $x
}

# ----------------------------------------------------------------------------
# Spines and ports
# ----------------------------------------------------------------------------
# Every net on more than one track, and every port, gets a metal4 spine that
# joins its tracks. Amplifier nets have spines beside their own amplifier;
# the rest sit right of everything.

set ports {vdd vss in vcm vbn sum1 sum2 out1 out1_amp out2 out2_amp
           p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b}

# shields cover every other track of their channel
foreach shield $shields {
    lassign [split $shield ,] chan part
    foreach key [array names span $chan,$part,*] {
        widen $shield [lindex $span($key) 0]
    }
}

array set net_tracks {}
foreach key [array names span] {
    lassign [split $key ,] chan part slot
    lappend net_tracks([lindex [split $slot #] 0]) $key
}

# Spines in a fixed order: clocks, then driven nets, then virtual grounds,
# each group fenced by a quiet net. Each opamp output sits beside the array
# node that it drives, and each summing node beside its own right plate.
set spine_order {p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b vdd
                 in c1_left c3_left c2_left c4_left out1 out1_amp out2 out2_amp
                 vss vbn vcm sum1 right1 right2 sum2}
set i 0
foreach net $spine_order {
    if {![info exists net_tracks($net)]} {error "no tracks for spine $net"}
    set spine_x($net) [expr {$global_x + $i * $SPINE_PITCH}]
    incr i
}
foreach net [array names net_tracks] {
    if {![info exists spine_x($net)] && [llength $net_tracks($net)] > 1} {
        error "net $net has no spine"
    }
}

foreach net [array names net_tracks] {
    set ys {}
    foreach key $net_tracks($net) {
        lassign [split $key ,] chan part
        set yt $track($key)
        if {[info exists spine_x($net)]} {
            widen $key $spine_x($net)
            lappend ys $yt
        }
        lassign $span($key) a b
        rect metal3 [expr {$a - 0.2}] [expr {$yt - $TRACK_W / 2}] [expr {$b + 0.2}] [expr {$yt + $TRACK_W / 2}]
    }
    if {[info exists spine_x($net)]} {
        set xs $spine_x($net)
        set ys [lsort -real $ys]
        set y0 [lindex $ys 0]
        set y1 [lindex $ys end]
        if {$y1 - $y0 < 2.0} {set y1 [expr {$y0 + 2.0}]}
        rect metal4 [expr {$xs - $SPINE_W / 2}] [expr {$y0 - 0.3}] [expr {$xs + $SPINE_W / 2}] [expr {$y1 + 0.3}]
        foreach y $ys {square via3 $xs $y $VIA_W}
        if {[lsearch $ports $net] >= 0} {
            box values ${xs}um [expr {$y0 + 0.5}]um ${xs}um [expr {$y0 + 0.5}]um
            label $net c metal4
            port make
        }
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

file mkdir build/layout
cd build/layout
save biquad_c_cell
gds write biquad_c_cell.gds
cd ../..
puts "cell extent: [box values]"
quit -noprompt
