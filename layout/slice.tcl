# DEVICE SIZES
# Total width and length of each device and its finger count; the finger width follows.
set pair_w 40;    set pair_l 0.25;  set pair_nf 12   ;# each of xa1 xa2 xb1 xb2
set casc_w 32;    set casc_l 0.15;  set casc_nf 6
set tail_w 12;    set tail_l 0.3;   set tail_nf 2    ;# each unit tail
set clk_w 40;     set clk_l 0.15;   set clk_nf 6
set l1_w 15;      set l1_l 0.2;     set l1_nf 6      ;# data and cross-coupled devices of L1
set l2d_w 6;      set l2d_l 0.15;   set l2d_nf 4
set l2x_w 10;     set l2x_l 0.15;   set l2x_nf 4
set off_w 3;      set off_l 0.15;   set off_nf 2
set res_l 5.06

# FLOORPLAN
set gap 0.6        ;# ring centre line to ring centre line
set slot 0.42      ;# metal2 track pitch
set yb0 0.25       ;# bottom ring centre line of the lower tier

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
drc off
snap internal
load slice -silent
box values 0 0 0 0

# HELPERS
# Finger widths are rounded to 10 nm, so that every channel centre falls on the 5 nm grid.
proc fw {w nf} { return [expr {round(double($w) / $nf / 0.01) * 0.01}] }

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc bbox_um {} {
    return [lmap v [box values] {magic::i2u $v}]
}

# Places a generated device with its ring's left centre line at x and its channel centre at y.
proc device {name model w l nf x y sd gates args} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 1 {*}$args
    select cell $name
    lassign [bbox_um] x1 y1 x2 y2
    set botc 1
    if {[dict exists $args botc]} { set botc [dict get $args botc] }
    set cy [expr {$y1 + 0.265 + $w / 2.0 + ($botc ? 0.785 : 0.475)}]
    set dx [expr {$x - ($x1 + 0.265)}]
    set dy [expr {$y - $cy}]
    if {$dx >= 0} { move e [format %.3fum $dx] } else { move w [format %.3fum [expr {-$dx}]] }
    if {$dy >= 0} { move n [format %.3fum $dy] } else { move s [format %.3fum [expr {-$dy}]] }
    set p [expr {($x2 - $x1 - 1.67) / $nf}]
    set width [expr {$nf * $p + 1.14}]
    dict set dev $name [dict create cx [expr {$x + $width / 2.0}] cy $y p $p nf $nf w $w l $l \
        left $x right [expr {$x + $width}] \
        top [expr {$y + $w / 2.0 + 0.275}] bottom [expr {$y - $w / 2.0 - 0.275}] \
        alt [expr {$l < 0.26 && $nf > 1}] botc $botc sd $sd gates $gates]
    return [expr {$x + $width}]
}

proc get {name key} { global dev; return [dict get $dev $name $key] }
proc get_all {name} { global dev; return [dict get $dev $name] }
proc sx {name k} { return [expr {[get $name cx] + ($k - [get $name nf] / 2.0) * [get $name p]}] }
proc gx {name i} { return [expr {[get $name cx] + ($i + 0.5 - [get $name nf] / 2.0) * [get $name p]}] }
proc padside {name i side} {
    if {[get $name alt]} { return [expr {($i % 2 == 0) == ($side eq "bottom")}] }
    return [expr {$side eq "top" || [get $name botc]}]
}

# VIAS
# Via1 takes its extra metal1 along dir (x or y); metal2 always runs along x.
proc via1 {x y {dir y}} {
    if {$dir eq "y"} { rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}] } \
    else { rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}] }
    rect m2 [expr {$x-0.16}] [expr {$y-0.14}] [expr {$x+0.16}] [expr {$y+0.14}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.17}] [expr {$y-0.36}] [expr {$x+0.17}] [expr {$y+0.36}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc hspan {xs extra} {
    set all [concat $xs $extra]
    return [list [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}]]
}

# TRACKS AND RISERS
# Track heights: slots above a device's channel centre.
proc at {name slots} { global slot; return [expr {[get $name cy] + $slots * $slot}] }

# Source/drain track of one net on metal2 at height y.
proc sd {name net y {extra {}}} {
    set xs {}
    set k 0
    foreach n [get $name sd] {
        if {$n eq $net} { lappend xs [sx $name $k]; via1 [sx $name $k] $y y }
        incr k
    }
    lassign [hspan $xs $extra] x1 x2
    rect m2 $x1 [expr {$y-0.14}] $x2 [expr {$y+0.14}]
    return $y
}

# Gate track of one net on one side; level 1 sits 0.45 further out, reached by metal1 stubs.
proc gate {name net side level {extra {}}} {
    set y0 [get $name $side]
    set out [expr {$side eq "top" ? 1 : -1}]
    set y [expr {$y0 + $out * 0.45 * $level}]
    set xs {}
    set i 0
    foreach n [get $name gates] {
        if {$n eq $net && [padside $name $i $side]} {
            set x [gx $name $i]
            lappend xs $x
            if {$level == 0} { via1 $x $y x } else {
                rect m1 [expr {$x-0.13}] [expr {min($y0,$y)}] [expr {$x+0.13}] [expr {max($y0,$y)}]
                via1 $x $y y
            }
        }
        incr i
    }
    lassign [hspan $xs $extra] x1 x2
    rect m2 $x1 [expr {$y-0.14}] $x2 [expr {$y+0.14}]
    return $y
}

# Metal1 bar over every pad of one side, for devices with a single gate net.
proc bar {name side {x1 {}} {x2 {}}} {
    set y [get $name $side]
    if {$x1 eq {}} { set x1 [expr {[gx $name 0] - 0.145}] }
    if {$x2 eq {}} { set x2 [expr {[gx $name [expr {[get $name nf] - 1}]] + 0.145}] }
    rect m1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}]
    return $y
}

# Joins the top and bottom bars beside the last source/drain stripe.
proc loop {name} {
    set x [expr {[sx $name [get $name nf]] + 0.4}]
    rect m1 [expr {$x-0.115}] [expr {[get $name bottom]-0.115}] [expr {$x+0.115}] [expr {[get $name top]+0.115}]
    bar $name top {} [expr {$x+0.115}]
    bar $name bottom {} [expr {$x+0.115}]
}

proc riser {x ys} {
    foreach y $ys { via2 $x $y }
    rect m3 [expr {$x-0.17}] [expr {[tcl::mathfunc::min {*}$ys]-0.17}] \
        [expr {$x+0.17}] [expr {[tcl::mathfunc::max {*}$ys]+0.17}]
}

# Drop from a metal4 column to a metal2 track, or to a metal1 bar with bar = 1.
proc drop {x y {bar 0}} {
    if {$bar} { via1 $x $y x }
    via2 $x $y
    via3 $x $y
}

proc tag {net layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
}

# STRIPE AND GATE NETS
# Pair drains run A1 A2 A2 A1 along the row, two fingers a drain, with a shorted dummy at each end.
proc pair_nets {tail d1 d2 g1 g2 nf} {
    set sd [list $tail]
    set gates [list -]
    for {set k 1} {$k <= 2 * $nf + 1} {incr k} {
        if {$k % 2} { lappend sd $tail } else { lappend sd [lindex [list $d1 $d2 $d2 $d1] [expr {($k / 2 - 1) % 4}]] }
    }
    lappend sd $tail
    for {set f 1} {$f <= 2 * $nf} {incr f} {
        lappend gates [lindex [list $g1 $g2 $g2 $g1] [expr {(($f + 1) / 2 - 1) % 4}]]
    }
    lappend gates -
    return [list $sd $gates]
}

# Sources on even stripes, drains on odd ones; unit u owns fingers u*nf to u*nf+nf-1.
proc common_source {source drains nf gate} {
    set sd {}
    set gates {}
    foreach d $drains {
        for {set f 0} {$f < $nf} {incr f} {
            lappend sd [expr {$f % 2 ? $d : $source}]
            lappend gates $gate
        }
    }
    lappend sd $source
    return [list $sd $gates]
}

proc repeat {pattern n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [lindex $pattern [expr {$i % [llength $pattern]}]] }
    return $out
}

# LOWER TIER: CASCODES, TAILS, CLOCK DEVICES
set wc [fw $casc_w $casc_nf]
set wt [fw $tail_w $tail_nf]
set wk [fw $clk_w $clk_nf]
set ylow [expr {$yb0 + $wk / 2.0 + 0.785}]
set ytail [expr {$yb0 + $wt / 2.0 + 0.475}]
set nvt sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt

set x 0.4
set x [expr {$gap + [device casc_a $lvt $wc $casc_l $casc_nf $x $ylow {*}[common_source cas_a tail_a $casc_nf VCAS] viagb 100]}]
set x [expr {$gap + [device casc_b $lvt $wc $casc_l $casc_nf $x $ylow {*}[common_source cas_b tail_b $casc_nf VCAS] viagb 100]}]
set units {cas_a cas_a cas_b cas_b l1_tail l1_tail l1_tail l2_tail l2_tail l2_tail}
set x [expr {$gap + [device tails $nvt $wt $tail_l [expr {10 * $tail_nf}] $x $ytail \
    {*}[common_source VSS $units $tail_nf VBN] botc 0 viagb 100]}]
foreach {name tail drain gate} {clk1t l1_tail l1_track CKP clk1h l1_tail l1_hold CKN clk2t l2_tail l2_track CKN clk2h l2_tail l2_hold CKP} {
    set x [expr {$gap + [device $name $lvt $wk $clk_l $clk_nf $x $ylow {*}[common_source $tail $drain $clk_nf $gate] viagb 100]}]
}
set lower_right [expr {$x - $gap}]
set lower_top [expr {max([get tails top] + 0.51, $ylow + $wk / 2.0 + 0.785)}]

# UPPER TIER: PAIRS AND LATCHES, LOADS
set wp [fw $pair_w $pair_nf]
set w1 [fw $l1_w $l1_nf]
set w2d [fw $l2d_w $l2d_nf]
set w2x [fw $l2x_w $l2x_nf]
set wo [fw $off_w $off_nf]
set yt0 [expr {$lower_top + $gap}]
set yb [expr {$yt0 + $wp / 2.0 + 0.785}]
set ya [expr {$yb + $wp + 1.57 + $gap}]

set pn [expr {2 * $pair_nf + 2}]
set x 0.4
device pair_a $lvt $wp $pair_l $pn $x $ya {*}[pair_nets tail_a amp_n amp_p VINP VRP $pair_nf]
set x [expr {$gap + [device pair_b $lvt $wp $pair_l $pn $x $yb {*}[pair_nets tail_b amp_p amp_n VINN VRN $pair_nf]]}]

# Loads of the preamplifier and L1 share one ring, each side's bars alternating.
proc resistor {name bars x y} {
    global dev res_l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $res_l nx [llength $bars] guard 1
    select cell $name
    lassign [bbox_um] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + 0.265)}]
    set dy [expr {$y - ($y1 + 0.265)}]
    if {$dx >= 0} { move e [format %.3fum $dx] } else { move w [format %.3fum [expr {-$dx}]] }
    if {$dy >= 0} { move n [format %.3fum $dy] } else { move s [format %.3fum [expr {-$dy}]] }
    set width [expr {$x2 - $x1 - 0.53}]
    set height [expr {$y2 - $y1 - 0.53}]
    set pitch [expr {([llength $bars] > 1) ? ($width - 1.48) / ([llength $bars] - 1) : 0}]
    dict set dev $name [dict create left $x right [expr {$x + $width}] bottom $y top [expr {$y + $height}] \
        pitch $pitch bars $bars]
    return [expr {$x + $width}]
}
proc bar_x {name i} { return [expr {[get $name left] + 0.74 + $i * [get $name pitch]}] }

# Via1 onto every bottom head of one net; the head is only 0.25 um wide, so it gets a wider pad.
proc heads {name net y} {
    set xs {}
    set i 0
    foreach b [get $name bars] {
        if {$b eq $net} { lappend xs [bar_x $name $i]; via1 [bar_x $name $i] $y y }
        incr i
    }
    return $xs
}

set rload_left $x
set x [expr {$gap + [resistor rload {amp_p amp_n amp_p amp_n l1_p l1_n l1_p l1_n l1_p l1_n} $x $yt0]}]
set latch_left $x
device l1 $lvt $w1 $l1_l [expr {4 * $l1_nf}] $x $ya \
    [repeat {l1_track l1_n l1_hold l1_p} [expr {4 * $l1_nf + 1}]] [repeat {amp_p l1_p l1_n amp_n} [expr {4 * $l1_nf}]]
set x [expr {$gap + [device off_p $nvt $wo $off_l $off_nf $x $yb [repeat TP [expr {$off_nf + 1}]] [repeat l1_p $off_nf]]}]
set x [expr {$gap + [device off_n $nvt $wo $off_l $off_nf $x $yb [repeat TN [expr {$off_nf + 1}]] [repeat l1_n $off_nf]]}]
set x [expr {$gap + [device l2d $lvt $w2d $l2d_l [expr {2 * $l2d_nf}] $x $yb \
    [repeat {l2_track TN l2_track TP} [expr {2 * $l2d_nf + 1}]] [repeat {l1_p l1_p l1_n l1_n} [expr {2 * $l2d_nf}]]]}]
set x [expr {$gap + [device l2x $lvt $w2x $l2x_l [expr {2 * $l2x_nf}] $x $yb \
    [repeat {l2_hold TP l2_hold TN} [expr {2 * $l2x_nf + 1}]] [repeat {TN TN TP TP} [expr {2 * $l2x_nf}]]]}]
set x [expr {max($x, [get l1 right] + $gap)}]
set x [resistor rout {TP TN TP TN TP TN} $x $yt0]

set width [expr {$x + 0.4}]
set height [expr {[get pair_a top] + 1.2}]
set vdd_y [expr {$height - 0.4}]

# SUPPLY RAILS
rect m1 0 0 $width 0.4
rect m1 0 $vdd_y $width $height
foreach name {rload rout} {
    set i 0
    foreach b [get $name bars] {
        set x [bar_x $name $i]
        rect m1 [expr {$x-0.125}] [expr {[get $name top]-1.0}] [expr {$x+0.125}] $vdd_y
        incr i
    }
}

# Tail sources run straight down to the ring's metal1, which lies on the ground rail.
for {set k 0} {$k <= [get tails nf]} {incr k 2} {
    set x [sx tails $k]
    rect m1 [expr {$x-0.115}] $yb0 [expr {$x+0.115}] [expr {[get tails cy] - $wt / 2.0 + 0.1}]
}

# Substrate ties between rings, in local interconnect.
proc ring {name side} {
    if {![dict exists [get_all $name] cy]} { return [get $name $side] }
    set half [expr {[get $name w] / 2.0}]
    if {$side eq "top"} { return [expr {[get $name cy] + $half + 0.785}] }
    return [expr {[get $name cy] - $half - ([get $name botc] ? 0.785 : 0.475)}]
}
proc centre {name} { return [expr {([get $name left] + [get $name right]) / 2.0}] }
foreach {lower upper x} [list casc_a pair_b [centre casc_a]  tails pair_b [expr {[get tails left] + 0.6}] \
    pair_b pair_a 4.0  tails rload [expr {[get rload left] + 1.9}]  clk1t off_p [centre off_p] \
    off_p l1 [centre off_p]  clk1h off_n [centre off_n]  clk2t l2d [centre l2d]  clk2h l2x [centre l2x]] {
    rect li [expr {$x-0.15}] [ring $lower top] [expr {$x+0.15}] [ring $upper bottom]
}
foreach {x1 x2 y} [list [get pair_b right] $rload_left $yb [get pair_a right] $rload_left $ya \
    [get rload right] $latch_left $ya [get l2x right] [get rout left] $yb] {
    rect li $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

# COLUMN LINES
set columns [dict create VINP [expr {[get pair_a right] - 4.0}] VINN [expr {[get pair_a right] - 3.0}] \
    VBN [expr {[get pair_a right] - 1.5}] VCAS [expr {([get casc_a right] + [get casc_b left]) / 2.0}] \
    CKP [expr {([get clk1h right] + [get clk2t left]) / 2.0}] CKN [expr {([get clk1t right] + [get clk1h left]) / 2.0}]]
dict for {net x} $columns {
    rect m4 [expr {$x-0.2}] 0 [expr {$x+0.2}] $height
}

# CASCODES AND TAILS
loop casc_a
loop casc_b
set y [get casc_a top]
rect m1 [expr {[get casc_a right] - 0.2}] [expr {$y-0.115}] [gx casc_b 0] [expr {$y+0.115}]
drop [dict get $columns VCAS] $y 1

set y [bar tails top]
via1 [dict get $columns VBN] $y x
drop [dict get $columns VBN] $y

set y_tail_a [sd casc_a tail_a [at casc_a 0]]
set y_tail_b [sd casc_b tail_b [at casc_b 0]]
set y_cas_a [at casc_a -5]
set y_cas_b [at casc_a -4]
set y_l1_tail [at casc_a -3]
set y_l2_tail [at casc_a -2]
sd casc_a cas_a $y_cas_a
sd tails cas_a $y_cas_a [list [sx casc_a 0]]
sd casc_b cas_b $y_cas_b
sd tails cas_b $y_cas_b [list [sx casc_b 0]]
sd tails l1_tail $y_l1_tail [list [sx clk1h [get clk1h nf]]]
foreach name {clk1t clk1h} { sd $name l1_tail $y_l1_tail }
sd tails l2_tail $y_l2_tail [list [sx clk2h [get clk2h nf]]]
foreach name {clk2t clk2h} { sd $name l2_tail $y_l2_tail }

# CLOCK DEVICES
foreach name {clk1t clk1h clk2t clk2h} { loop $name }
foreach {net side first second} {CKP top clk1t clk2h CKN bottom clk1h clk2t} {
    set y [get $first $side]
    set x [dict get $columns $net]
    rect m2 [expr {min([get $first cx], $x) - 0.2}] [expr {$y-0.14}] [expr {max([get $second cx], $x) + 0.2}] [expr {$y+0.14}]
    via1 [get $first cx] $y x
    via1 [get $second cx] $y x
    drop [dict get $columns $net] $y
}

set x_l1_track [expr {[get rload right] - 0.6}]
set x_l1_hold [expr {[get clk1h left] + 1.0}]
set x_l2_track [expr {([get clk2t left] + [get l2d right]) / 2.0}]
set x_l2_hold [expr {([get clk2h right] + [get l2x left]) / 2.0}]
set y_l1_track [sd clk1t l1_track [at clk1t 1]]
set y_l1_hold [sd clk1h l1_hold [at clk1h 1]]
set y_l2_track [sd clk2t l2_track [at clk2t 1] [list $x_l2_track]]
set y_l2_hold [sd clk2h l2_hold [at clk2h 1] [list $x_l2_hold]]

# PREAMPLIFIER
set x_tail_a 2.6
set x_tail_b [expr {([get casc_b left] + [get casc_b right]) / 2.0}]
set x_pair_p 8.5
set x_pair_n 9.5
set x_load_p [expr {([bar_x rload 0] + [bar_x rload 1]) / 2.0}]
set x_load_n [expr {([bar_x rload 1] + [bar_x rload 2]) / 2.0}]

foreach {name in ref x_ref} {pair_a VINP VRP 1.6 pair_b VINN VRN 0.8} {
    set ys {}
    foreach side {bottom top} {
        drop [dict get $columns $in] [gate $name $in $side 0 [list [dict get $columns $in]]]
        lappend ys [gate $name $ref $side 1 [list 0.2 $x_ref]]
    }
    riser $x_ref $ys
    set y_pin($ref) [lindex $ys 1]

    # Dummy gates tie to their outer stripe, which is the pair's tail.
    foreach {k i side} [list 0 0 bottom [get $name nf] [expr {[get $name nf] - 1}] top] {
        set xs [sx $name $k]
        set xg [gx $name $i]
        set yp [get $name $side]
        set ye [expr {[get $name cy] + ($k ? 1 : -1) * ([get $name w] / 2.0 - 0.05)}]
        rect m1 [expr {$xs-0.115}] [expr {min($yp,$ye)-0.115}] [expr {$xs+0.115}] [expr {max($yp,$ye)+0.115}]
        rect m1 [expr {min($xs,$xg)-0.115}] [expr {$yp-0.115}] [expr {max($xs,$xg)+0.115}] [expr {$yp+0.115}]
    }
}
riser $x_tail_a [list $y_tail_a [sd pair_a tail_a [at pair_a 0] [list $x_tail_a]]]
riser $x_tail_b [list $y_tail_b [sd pair_b tail_b [at pair_b 2] [list $x_tail_b]]]

set y_amp_p [at pair_b -2]
set y_amp_n [at pair_b -1]
sd pair_b amp_p $y_amp_p [concat [heads rload amp_p $y_amp_p] $x_load_p]
sd pair_b amp_n $y_amp_n [concat [heads rload amp_n $y_amp_n] $x_load_n]
riser $x_pair_p [list $y_amp_p [sd pair_a amp_p [at pair_a -2] [list $x_pair_p]]]
riser $x_pair_n [list $y_amp_n [sd pair_a amp_n [at pair_a 2] [list $x_pair_n]]]

# LATCH L1
set x_l1_p [expr {[bar_x rload 7] - 0.415}]
set x_l1_n [expr {[bar_x rload 8] + 0.185}]
riser $x_load_p [list $y_amp_p [gate l1 amp_p bottom 1 [list $x_load_p]]]
riser $x_load_n [list $y_amp_n [gate l1 amp_n top 1 [list $x_load_n]]]
riser $x_l1_track [list $y_l1_track [sd l1 l1_track [at l1 -2] [list $x_l1_track]]]
riser $x_l1_hold [list $y_l1_hold [sd l1 l1_hold [at l1 -1] [list $x_l1_hold]]]

# LATCH L2
# The off devices and L2's data pair share gate tracks, which also pick up L1's load bars.
set y_p {}
set y_n {}
foreach side {bottom top} {
    set reach_p [expr {$side eq "bottom" ? [bar_x rload 4] : $x_l1_p}]
    set reach_n [expr {$side eq "bottom" ? [bar_x rload 5] : $x_l1_n}]
    foreach name {off_p l2d} { set yp [gate $name l1_p $side 0 [list $x_l1_p $reach_p]] }
    foreach name {off_n l2d} { set yn [gate $name l1_n $side 1 [list $x_l1_n $reach_n]] }
    lappend y_p $yp
    lappend y_n $yn
}
heads rload l1_p [lindex $y_p 0]
heads rload l1_n [lindex $y_n 0]
riser $x_l1_p [concat $y_p [sd l1 l1_p [at l1 1] [list $x_l1_p]] [gate l1 l1_p top 0 [list $x_l1_p]]]
riser $x_l1_n [concat $y_n [sd l1 l1_n [at l1 2] [list $x_l1_n]] [gate l1 l1_n bottom 0 [list $x_l1_n]]]

riser $x_l2_track [list $y_l2_track [sd l2d l2_track [at l2d 1] [list $x_l2_track]]]
riser $x_l2_hold [list $y_l2_hold [sd l2x l2_hold [at l2x 1] [list $x_l2_hold]]]

set edge [expr {$width - 0.2}]
set y_tp [at l2x 0]
set y_tn [at l2x -1]
foreach name {off_p l2d l2x} { sd $name TP $y_tp [list [sx off_p 0] $edge] }
foreach name {off_n l2d l2x} { sd $name TN $y_tn [list [sx off_p 0] $edge] }
heads rout TP $y_tp
heads rout TN $y_tn
set x_tn [expr {[get rout left] + 0.33}]
set x_tp [expr {[bar_x rout 0] + 0.415}]
riser $x_tn [list [gate l2x TN bottom 0 [list $x_tn]] $y_tn [gate l2x TN top 0 [list $x_tn]]]
riser $x_tp [list [gate l2x TP bottom 1 [list $x_tp]] $y_tp [gate l2x TP top 1 [list $x_tp]]]

# LABELS
# Ports take the schematic's order; inner nets that testbenches probe are labelled on plain metal.
set mid [expr {$height / 2.0}]
set index 0
foreach {net layer x y} [list \
    VINP m4 [dict get $columns VINP] $mid  VINN m4 [dict get $columns VINN] $mid \
    VRP m2 0.1 $y_pin(VRP)  VRN m2 0.1 $y_pin(VRN) \
    CKP m4 [dict get $columns CKP] $mid  CKN m4 [dict get $columns CKN] $mid \
    VBN m4 [dict get $columns VBN] $mid  VCAS m4 [dict get $columns VCAS] $mid \
    TP m2 [expr {$width - 0.1}] $y_tp  TN m2 [expr {$width - 0.1}] $y_tn \
    VDD m1 0.2 [expr {$height - 0.2}]  VSS m1 0.2 0.2] {
    tag $net $layer $x $y
    port make [incr index]
}
foreach {net x y1 y2} [list amp_p $x_load_p $y_amp_p [expr {[get l1 bottom] - 0.45}]  amp_n $x_load_n $y_amp_n [expr {[get l1 top] + 0.45}] \
    l1_p $x_l1_p [lindex $y_p 0] [at l1 1]  l1_n $x_l1_n [lindex $y_n 0] [at l1 2] \
    tail_a $x_tail_a $y_tail_a [at pair_a 0]  tail_b $x_tail_b $y_tail_b [at pair_b 2] \
    l1_track $x_l1_track $y_l1_track [at l1 -2]  l1_hold $x_l1_hold $y_l1_hold [at l1 -1] \
    l2_track $x_l2_track $y_l2_track [at l2d 1]  l2_hold $x_l2_hold $y_l2_hold [at l2x 1]] {
    tag $net m3 $x [expr {($y1 + $y2) / 2.0}]
}
foreach {net finger y} [list cas_a 0 $y_cas_a  cas_b 0 $y_cas_b  l1_tail 9 $y_l1_tail  l2_tail 15 $y_l2_tail] {
    tag $net m2 [gx tails $finger] $y
}

# OUTPUT
select top cell
property FIXED_BBOX "0 0 [expr {round($width / 0.005)}] [expr {round($height / 0.005)}]"
save slice
writeall force
gds write slice.gds
puts [format "slice: %.2f um wide, %.2f um high" $width $height]
quit -noprompt
