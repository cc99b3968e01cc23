# Segcal latch layout

set outdir build/layout
if {[info exists env(LAYOUT_DIR)]} {set outdir $env(LAYOUT_DIR)}
file mkdir $outdir
cd $outdir

set top segcal_latch
cellname create $top
load $top
snap internal

# Geometry helpers, in um

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# One cut between metal n and n+1. Its pads of 0.3 x 0.5 meet the area rules and
# lie along the layer's wiring direction (Metal3 and Metal5 horizontal), so that
# they keep their space to the neighbouring tracks.
proc pad {layer x y} {
    if {$layer eq "m3" || $layer eq "m5"} {
        centred $layer $x $y 0.5 0.3
    } else {
        centred $layer $x $y 0.3 0.5
    }
}

proc via {n x y} {
    pad m$n $x $y
    pad m[expr {$n + 1}] $x $y
    centred via$n $x $y 0.2 0.2
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
}

proc vline {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc hline {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc pin {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

# Kit generators, one cell for each size
set generated [dict create]

proc devcell {model args} {
    global generated top
    set key [concat $model $args]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sg13g2::$model {*}$args]
        load $top
    }
    return [dict get $generated $key]
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# MOS device with its gate contact towards the row's channel.
# e is the diffusion edge on the rail side, d points from there into
# the channel, and s mirrors the finger order about the latch axis.
proc mos {name type w nf xc e d s {l 0.13}} {
    global D
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set cell [devcell $model w $w l $l nf $nf topc [expr {$d > 0}] botc [expr {$d < 0}] \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    set pitch [expr {$l + 0.38}]
    if {$w < 0.3} {
        set origin [expr {$e + $d * 0.215}]
        set D($name,gy) [expr {$origin + $d * 0.235}]
        set D($name,sy) [expr {$origin - $d * 0.135}]
        set D($name,span) 0.16
        set strip 0.285
    } else {
        set h [expr {$w + 0.55}]
        set origin [expr {$e + $d * ($h / 2.0 - 0.18)}]
        set D($name,gy) [expr {$e + $d * ($w + 0.22)}]
        set D($name,sy) [expr {$e + $d * $w / 2.0}]
        set D($name,span) $w
        set strip [expr {$pitch / 2.0}]
    }
    place $cell $name $xc $origin
    set D($name,xc) $xc
    set D($name,s) $s
    set D($name,nf) $nf
    set D($name,pitch) [expr {$w < 0.3 ? 0.57 : $pitch}]
    set D($name,e) $e
    set D($name,d) $d
    set D($name,gxs) {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend D($name,gxs) [expr {$xc + $s * ($i - $nf / 2.0 + 0.5) * $D($name,pitch)}]
    }
}

proc stripx {name i} {
    global D
    return [expr {$D($name,xc) + $D($name,s) * ($i - $D($name,nf) / 2.0) * $D($name,pitch)}]
}

# Source strip to its rail in Metal1
proc rail {name i y} {
    global D
    vline m1 [stripx $name $i] $D($name,sy) $y
}

# Via on a strip, at its channel end (or its rail end), returning the cut's y
proc stripvia {name i {far 0}} {
    global D
    set e $D($name,e)
    set d $D($name,d)
    if {$far} {
        set y [expr {$e + $d * 0.24}]
    } else {
        set y [expr {$e + $d * ($D($name,span) - 0.24)}]
    }
    set x [stripx $name $i]
    centred m1 $x $y 0.26 0.36
    centred m2 $x $y 0.26 0.36
    centred via1 $x $y 0.2 0.2
    return $y
}

# Gate bar across the fingers to a via at strip (or outside) position g
proc gatevia {name g} {
    global D
    set gy $D($name,gy)
    set d $D($name,d)
    set xg [stripx $name $g]
    set xs [concat $D($name,gxs) $xg]
    set lo [expr {min([tcl::mathfunc::min {*}$xs] - 0.13, $xg - 0.15)}]
    set hi [expr {max([tcl::mathfunc::max {*}$xs] + 0.13, $xg + 0.15)}]
    hline m1 $gy $lo $hi 0.16
    set y [expr {$gy + $d * 0.1}]
    centred m1 $xg $y 0.3 0.36
    centred m2 $xg $y 0.26 0.36
    centred via1 $xg $y 0.2 0.2
    return [list $xg $y]
}

# Channel tracks in Metal3, one a net in each row
proc track {row net y} {
    global T
    set T($row,$net,y) $y
    set T($row,$net,xs) {}
}

proc reach {row net x y} {
    global T
    set ty $T($row,$net,y)
    set over [expr {$ty > $y ? 0.18 : -0.18}]
    vline m2 $x $y [expr {$ty + $over}]
    centred m2 $x $ty 0.26 0.5
    centred m3 $x $ty 0.5 0.3
    centred via2 $x $ty 0.2 0.2
    lappend T($row,$net,xs) $x
}

proc term {row net name i} {
    reach $row $net [stripx $name $i] [stripvia $name $i]
}

proc gate {row net name g} {
    lassign [gatevia $name $g] x y
    reach $row $net $x $y
}

# Metal4 drop onto a track
proc drop {row net x} {
    global T
    set ty $T($row,$net,y)
    via 3 $x $ty
    lappend T($row,$net,xs) $x
    return $ty
}

proc tracks {row} {
    global T
    foreach key [array names T $row,*,y] {
        set net [lindex [split $key ,] 1]
        set xs $T($row,$net,xs)
        if {[llength $xs] == 0} {continue}
        hline m3 $T($row,$net,y) [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    }
}

# Rows and rails

set edge 50.0
set ycore 0.0
set yvdd 12.9
set yslice [expr {$yvdd + 9.1}]
set ysw [expr {$yslice + 5.8}]
set yquad [expr {$ycore - 20.6}]

proc railband {y kind} {
    global edge
    hline m1 $y [expr {-$edge}] $edge 0.6
    hline $kind $y [expr {-$edge + 0.5}] [expr {$edge - 0.5}] 0.3
}

railband $yquad psc
railband $ycore psc
railband $yvdd nsc
railband $yslice psc
railband $ysw nsc

# vss rails are joined at both ends of the cell
foreach side {-1 1} {
    set x [expr {$side * ($edge - 0.3)}]
    vline m2 $x [expr {$yquad - 0.25}] [expr {$yslice + 0.25}] 0.4
    foreach y [list $yquad $ycore $yslice] {via 1 $x $y}
}

# vdd rails are joined likewise, just inside
foreach side {-1 1} {
    set x [expr {$side * ($edge - 1.0)}]
    vline m2 $x [expr {$yvdd - 0.25}] [expr {$ysw + 0.25}] 0.4
    foreach y [list $yvdd $ysw] {via 1 $x $y}
}

# Input pair as a cross-quad with dummies, and the tail

set top1 [expr {$ycore - 3.9}]
set top2 [expr {$ycore - 9.7}]
# The nets that cross the axis lie on both sides of the pair that does not, so
# that each input meets the far internal node exactly as its mirror does.
track quad inp_top [expr {$ycore - 1.0}]
track quad p_top [expr {$ycore - 1.6}]
track quad n_top [expr {$ycore - 1.6}]
track quad inn_top [expr {$ycore - 2.2}]
track quad n_bot [expr {$ycore - 15.8}]
track quad inp_bot [expr {$ycore - 16.4}]
track quad inn_bot [expr {$ycore - 16.4}]
track quad p_bot [expr {$ycore - 17.0}]

# rows A B / B A; the drain is the outer strip, the tail the inner one
foreach {row e d} [list 1 [expr {$top1 - 5.0}] 1 2 $top2 -1] {
    foreach {x dev} {-0.75 l 0.75 r} {
        set s [expr {$x < 0 ? 1 : -1}]
        mos q$row$dev n 5 1 $x $e $d $s
    }
    foreach x {-2.25 2.25} end {a b} {
        set name qd$row$end
        mos $name n 5 1 $x $e $d 1
        set far [expr {$e + $d * 5.0}]
        rect m1 [expr {$x - 0.385}] [expr {$far - $d * 0.4}] [expr {$x + 0.385}] [expr {$D($name,gy) + $d * 0.08}]
        set rail [expr {$row == 1 ? $ycore : $yquad}]
        vline m1 $x $D($name,gy) $rail 0.3
    }
    # tail bar between the inner strips
    hline m1 $D(q${row}l,sy) -0.62 0.62 0.26
}
# q1l and q2r are XM1 (inp, p); q1r and q2l are XM2 (inn, n)
gate quad inp_top q1l 1
gate quad inn_top q1r 1
gate quad inn_bot q2l 1
gate quad inp_bot q2r 1
term quad p_top q1l 0
term quad n_top q1r 0
term quad n_bot q2l 0
term quad p_bot q2r 0

foreach {net x} {inp 3.6 inn -3.6 p -5.0 n 5.0} {
    set lo $T(quad,${net}_bot,y)
    set hi $T(quad,${net}_top,y)
    vline m2 $x [expr {$lo - 0.25}] [expr {$hi + 0.25}]
    reach quad ${net}_bot $x $lo
    reach quad ${net}_top $x $hi
}

# The inp riser crosses n at both ends, so the inn riser runs on past p at both
# ends. Two stubs do the same for the inn gate and the n drain of the quad, which
# reach nearer tracks than their mirrors and would otherwise run shorter beside them.
vline m2 -3.6 [expr {$T(quad,p_bot,y) - 0.25}] [expr {$T(quad,inp_top,y) + 0.25}]
vline m2 [stripx q1r 1] $T(quad,inn_top,y) [expr {$T(quad,inp_top,y) + 0.18}]
vline m2 [stripx q2l 0] $T(quad,n_bot,y) [expr {$T(quad,p_bot,y) - 0.18}]
pin inp m2 3.6 [expr {$ycore - 9.3}]
pin inn m2 -3.6 [expr {$ycore - 9.3}]

# tail device, two fingers of 1 um at 0.5 um length, drain in the middle
set etail [expr {$ycore - 19.9}]
mos tail n 1 2 0 $etail 1 1 0.5
set ytail [expr {$ycore - 18.1}]
vline m1 0 $D(q1l,sy) $ytail 0.26
via 1 0 $ytail
vline m2 0 [stripvia tail 1] $ytail
rail tail 0 $yquad
rail tail 2 $yquad

# Gate contacts at both ends, joined in Metal3 below the device and so away from
# p_bot, the track that lies nearer the tail than its mirror n_bot.
set yg [expr {$yquad + 1.0}]
foreach g {0 2} {
    lassign [gatevia tail $g] xg ygate
    vline m2 $xg $yg $ygate
    via 2 $xg $yg
}
hline m3 $yg [expr {-$xg - 0.25}] [expr {$xg + 0.25}]
via 3 0 $yg

# Core row: StrongARM, output buffers and SR latch, clock buffer in two halves at the ends

set en [expr {$ycore + 0.8}]
set ep [expr {$yvdd - 0.8}]
set k 0
foreach nets {clk clkb clkd {p n} {outp outn} {outnr outpr} {bufap bufan} {setp setn} {hit hitb} {hitbr hitr}} {
    foreach net $nets {track core $net [expr {$en + 3.0 + 0.6 * $k}]}
    incr k
}

proc inverter {row tag xc s wn wp nf in out} {
    global en ep ycore yvdd
    mos ${tag}n n $wn $nf $xc $en 1 $s
    mos ${tag}p p $wp $nf $xc $ep -1 $s
    foreach dev [list ${tag}n ${tag}p] rail [list $ycore $yvdd] {
        for {set i 0} {$i <= $nf} {incr i 2} {rail $dev $i $rail}
        for {set i 1} {$i <= $nf} {incr i 2} {term $row $out $dev $i}
        gate $row $in $dev 0
    }
}

# Swap two mirror nets between a low and a high track at the axis. Net a runs
# low on the left and high on the right, net b the reverse. No mirror route can
# cross itself, so the Metal5 bridge of net a, 1.8 um long, is the one place in
# the row where the sides differ. It is kept away from every clock line.
proc crossover {row a ar b br} {
    global T
    set lo $T($row,$a,y)
    set hi $T($row,$ar,y)
    foreach net [list $a $b] x {-0.4 0.4} {
        via 3 $x $lo
        lappend T($row,$net,xs) $x
        vline m4 $x [expr {$lo - 0.25}] [expr {$hi + 0.25}] 0.3
    }
    via 4 -0.4 $hi
    hline m5 $hi -0.4 1.4
    stack 3 5 1.4 $hi
    lappend T($row,$ar,xs) 1.4
    via 3 0.4 $hi
    lappend T($row,$br,xs) 0.4
}

set xclkb 13.6
foreach {s own other hitnet hitother} {-1 p n hit hitbr 1 n p hitb hitr} {
    set bufnet bufa$own
    set setnet set$own

    # cross-coupled pair and its pull-ups
    set xc [expr {$s * 2.8}]
    mos x3$own n 2 2 $xc $en 1 $s
    mos x5$own p 1 2 $xc $ep -1 $s
    term core $own x3$own 0
    term core $own x3$own 2
    term core out$own x3$own 1
    rail x5$own 0 $yvdd
    rail x5$own 2 $yvdd
    term core out$own x5$own 1
    gate core out${other}r x3$own -1
    gate core out${other}r x5$own -1

    # precharge of the output and of the internal node
    foreach {xa net w nf} [list 4.3 out$own 1 1 5.9 $own 2 2] {
        set name pc$net$own
        mos $name p $w $nf [expr {$s * $xa}] $ep -1 $s
        for {set i 0} {$i <= $nf} {incr i 2} {rail $name $i $yvdd}
        for {set i 1} {$i <= $nf} {incr i 2} {term core $net $name $i}
        gate core clkd $name 0
    }

    # output buffers
    inverter core b1$own [expr {$s * 7.3}] $s 0.3 0.6 1 out$own $bufnet
    inverter core b2$own [expr {$s * 8.7}] $s 0.3 0.6 1 $bufnet $setnet

    # NAND half of the SR latch
    set x6 [expr {$s * 10.1}]
    set x7 [expr {$s * 11.5}]
    mos na1$own n 0.6 1 $x6 $en 1 $s
    mos pa1$own p 0.6 1 $x6 $ep -1 $s
    mos na2$own n 0.6 1 $x7 $en 1 $s
    mos pa2$own p 0.6 1 $x7 $ep -1 $s
    term core $hitnet na1$own 0
    term core $hitnet pa1$own 0
    rail pa1$own 1 $yvdd
    gate core $setnet na1$own 1
    gate core $setnet pa1$own 1
    rail na2$own 1 $ycore
    rail pa2$own 0 $yvdd
    term core $hitnet pa2$own 1
    gate core $hitother na2$own 0
    gate core $hitother pa2$own 0
    hline m1 $D(na1$own,sy) [stripx na1$own 1] [stripx na2$own 0] 0.16

    # half of each clock inverter
    inverter core mc1$own [expr {$s * 12.9}] $s 0.5 1 1 clk clkb
    inverter core mc2$own [expr {$s * 14.3}] $s 1 2 1 clkb clkd
    drop core clkb [expr {$s * $xclkb}]
}
crossover core outp outpr outn outnr
crossover core hit hitr hitb hitbr
pin clk m3 -6.5 $T(core,clk,y)

# nets that leave the row in Metal4
drop core p -5.0
drop core n 5.0
foreach x {-5.0 5.0} net {p n} {
    stack 2 4 $x $T(quad,${net}_top,y)
}
drop core clkd 0
vline m4 0 [expr {$yg - 0.25}] [expr {$T(core,clkd,y) + 0.25}] 0.3

# Bank drivers: one slice a bit on each side, mirrored about the axis

set eps [expr {$yvdd + 0.8}]
set ens [expr {$yslice - 0.8}]
set k 0
foreach net {pre clkb trim trimb on} {
    track slice $net [expr {$eps + 2.25 + 0.6 * $k}]
    incr k
}
foreach s {-1 1} {
    set x [expr {$s * $xclkb}]
    vline m4 $x [expr {$T(core,clkb,y) - 0.25}] [expr {$T(slice,clkb,y) + 0.25}] 0.3
    drop slice clkb $x
}

# Array slots
set pitch 3.3
set inner 5.0
proc slotx {s c} {
    global pitch inner
    return [expr {$s * ($inner + $pitch * $c)}]
}

# bit of each unit slot: columns 0 to 3 carry bit 4 over bits 0 to 2, and columns 4 to 7
# bit 5 around a block of bit 3 in rows 0 to 3 of columns 5 and 6. Every bit is one
# connected group, and every group but that of bit 4 reaches row 0. The dummies of the
# ring load a plate as a fixed net does, and a floating neighbour of a higher bit adds
# to its weight, so the block of bit 3 keeps both short. The banks are redundant (1, 2,
# 4, 7, 14 and 28 units), so the top slots of bits 3, 4 and 5 stay empty.
proc bitof {c r} {
    if {$c < 0 || $c > 7 || $r < 0 || $r > 9} {return {}}
    if {($c >= 4 && $r == 9) || ($c == 6 && $r == 3) || ($c < 2 && $r == 5)} {return none}
    if {($c == 5 || $c == 6) && $r < 4} {return 3}
    if {$c >= 4} {return 5}
    if {$r >= 6} {return c0}
    if {$r >= 2} {return 4}
    if {$c >= 2} {return 2}
    if {$c == 1} {return 1}
    if {$r == 0} {return 0}
    return tap
}

# The bottom plates of a bit are joined in Metal5, and one Metal4 line leaves the
# group at the unit below (column, row, offset from the slot centre) and drops to
# the bit's switches, which sit under the array. A floating plate keeps all of its
# load to fixed nets, so the line is short and lies under no plate of another bit.
# Bit 4 leaves in the gap between columns 3 and 4.
set entry [dict create 0 {0 0 -0.5} 1 {1 0 -0.5} 2 {2 0 -0.8} 3 {5 0 -0.1} 4 {3 2 1.5} 5 {7 0 -0.9}]
proc entryx {s bit} {
    global entry
    lassign [dict get $entry $bit] c r dx
    return [expr {[slotx $s $c] + $s * $dx}]
}
set tapriser [expr {$inner - 1.2}]

foreach s {-1 1} side {p n} {
    set x0 1.4
    # Slices in the order of the switches above them
    foreach bit {0 1 2 4 3 5} {
        set tag $side$bit
        set xa [expr {$s * $x0}]
        set xb [expr {$s * ($x0 + 1.4)}]
        set xcc [expr {$s * ($x0 + 2.8)}]
        set xd [expr {$s * ($x0 + 4.2)}]

        # trim input and its complement
        mos ia$tag n 0.3 1 $xa $ens -1 $s
        mos ip$tag p 0.6 1 $xa $eps 1 $s
        mos oa$tag n 0.3 1 $xb $ens -1 $s
        mos op$tag p 0.6 1 $xb $eps 1 $s
        track slice trim$tag $T(slice,trim,y)
        track slice trimb$tag $T(slice,trimb,y)
        track slice on$tag $T(slice,on,y)
        track slice pre$tag $T(slice,pre,y)
        foreach dev [list ia$tag ip$tag] rail [list $yslice $yvdd] {
            rail $dev 0 $rail
            term slice trimb$tag $dev 1
            gate slice trim$tag $dev 0
        }
        foreach dev [list oa$tag op$tag] rail [list $yslice $yvdd] {
            rail $dev 0 $rail
            term slice on$tag $dev 1
            gate slice trimb$tag $dev 0
        }

        # NAND of the complement and clkb
        mos an1$tag n 0.3 1 $xcc $ens -1 $s
        mos ap1$tag p 0.3 1 $xcc $eps 1 $s
        mos an2$tag n 0.3 1 $xd $ens -1 $s
        mos ap2$tag p 0.3 1 $xd $eps 1 $s
        term slice pre$tag an1$tag 0
        term slice pre$tag ap1$tag 0
        rail ap1$tag 1 $yvdd
        gate slice trimb$tag an1$tag 1
        gate slice trimb$tag ap1$tag 1
        rail an2$tag 1 $yslice
        rail ap2$tag 0 $yvdd
        term slice pre$tag ap2$tag 1
        gate slice clkb an2$tag 0
        gate slice clkb ap2$tag 0
        hline m1 $D(an1$tag,sy) [stripx an1$tag 1] [stripx an2$tag 0] 0.16

        set x0 [expr {$x0 + 5.6}]
    }
}

# Switch row: the bottom-plate switches of each bit right under the line of the bit.
# Each pair has its drain and line on the axis side and its gate lines on the far
# side, where they rise in Metal4 from the tracks of the slice below. The PMOS sits
# as near its NMOS as the gate bars allow, which keeps the drain line short.

set esn [expr {$yslice + 0.8}]
foreach s {-1 1} side {p n} {
    foreach bit {0 1 2 3 4 5} {
        # Bits 2 and 3 take two fingers, whose junctions and gates load their plates
        set ws [lindex {0.15 0.3 0.8 0.8 1.2 1.2} $bit]
        set nfs [lindex {1 1 2 2 2 4} $bit]
        set pitchs [expr {$ws < 0.3 ? 0.57 : 0.51}]
        set tag $side$bit
        set xv [entryx $s $bit]
        set xc [expr {$xv + $s * (1 - $nfs / 2.0) * $pitchs}]
        set esp [expr {$esn + 2 * $ws + 1.3}]
        mos sn$tag n $ws $nfs $xc $esn 1 [expr {-$s}]
        mos sp$tag p $ws $nfs $xc $esp -1 [expr {-$s}]
        for {set i 0} {$i <= $nfs} {incr i 2} {
            rail sn$tag $i $yslice
            rail sp$tag $i $ysw
        }

        # drains joined in Metal2, and to the line at mid-height
        set yf [expr {$esn + $ws + 0.65}]
        track sw f$tag $yf
        for {set i 1} {$i <= $nfs} {incr i 2} {
            set x [stripx sn$tag $i]
            set yn [stripvia sn$tag $i]
            set yp [stripvia sp$tag $i]
            vline m2 $x $yn $yp
            stack 2 3 $x $yf
            lappend T(sw,f$tag,xs) $x
        }
        drop sw f$tag $xv
        set yline($tag) $yf

        # own well
        set xlo [expr {$xc - $s * (($nfs / 2.0 + 0.5) * $pitchs + 0.7)}]
        set xhi [expr {$xc + $s * (($nfs / 2.0 + 4) * $pitchs + 0.7)}]
        set ylo [expr {$esp - $ws - 0.4}]
        rect nwell $xlo $ylo $xhi $ysw
        lappend wells($s) [list [expr {min($xlo, $xhi)}] [expr {max($xlo, $xhi)}] $ylo]

        # gate lines
        foreach net {on pre} dev [list sn$tag sp$tag] g {-1 -3} {
            lassign [gatevia $dev $g] xg yg
            stack 2 4 $xg $yg
            drop slice $net$tag $xg
            vline m4 $xg [expr {$T(slice,$net,y) - 0.25}] [expr {$yg + 0.25}] 0.3
        }
    }
}
# Wells closer than their spacing are filled between
foreach s {-1 1} {
    set sorted [lsort -real -index 0 $wells($s)]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted [expr {$i - 1}]] lo1 hi1 y1
        lassign [lindex $sorted $i] lo2 hi2 y2
        if {$lo2 > $hi1 && $lo2 - $hi1 < 0.62} {rect nwell $hi1 [expr {max($y1, $y2)}] $lo2 $ysw}
    }
}

tracks slice
tracks sw
tracks core
tracks quad

# Port labels on plain metal
pin hit m3 -8.2 $T(core,hit,y)
foreach s {-1 1} side {p n} {
    for {set bit 0} {$bit < 6} {incr bit} {
        set xs $T(slice,trim$side$bit,xs)
        set x [expr {$s < 0 ? [tcl::mathfunc::max {*}$xs] + 0.2 : [tcl::mathfunc::min {*}$xs] - 0.2}]
        pin trim$side$bit m3 $x $T(slice,trim,y)
    }
}

# Capacitor arrays: C0 and the bank of each side inside a ring of dummy units

set ycap [expr {$ysw - 0.5}]
proc sloty {r} {
    global ycap pitch
    return [expr {$ycap + $pitch * $r}]
}

set unit [devcell cap_cmim w 1.15 l 1.15 cap_surround 0 doports 0]
set c0side 9.7
set c0half [expr {$c0side / 2.0}]
set big [devcell cap_cmim w $c0side l $c0side doports 0]

foreach s {-1 1} side {p n} node {p n} {
    # ring
    for {set c -1} {$c <= 8} {incr c} {
        for {set r -1} {$r <= 10} {incr r} {
            if {$c >= 0 && $c <= 7 && $r >= 0 && $r <= 9} {continue}
            place $unit d$side${c}_$r [slotx $s $c] [sloty $r]
        }
    }
    set xl [slotx $s -1]
    set xr [slotx $s 8]
    set yb [sloty -1]
    set yt [sloty 10]
    foreach y [list $yb $yt] {
        hline m5 $y [expr {$xl - $s * 1.175}] [expr {$xr + $s * 1.175}] 2.35
        hline m6 $y [expr {$xl - $s * 0.82}] [expr {$xr + $s * 0.82}] 1.64
    }
    foreach x [list $xl $xr] {
        vline m5 $x [expr {$yb - 1.175}] [expr {$yt + 1.175}] 2.35
        vline m6 $x [expr {$yb - 0.82}] [expr {$yt + 0.82}] 1.64
    }
    # top plates of the ring tied to its bottom plates between units
    foreach r {0 4 8} {
        foreach x [list $xl $xr] {
            centred via5 $x [expr {[sloty $r] + $pitch / 2.0}] 0.62 0.62
        }
    }

    # fixed capacitance C0, bottom plate onto the ring
    set xc0 [expr {($inner + $pitch * 1.5) * $s}]
    set yc0 [expr {[sloty 7.5]}]
    place $big c0$side $xc0 $yc0
    rect m5 $xl [expr {$yc0 - 2.0}] [expr {$xc0 - $s * ($c0half + 0.5)}] [expr {$yc0 + 2.0}]
    rect m5 [expr {$xc0 - 2.0}] [expr {$yc0 + $c0half + 0.5}] [expr {$xc0 + 2.0}] $yt

    # units, with the bottom plates of a bit joined in Metal5 up each column and
    # across at the lowest row two columns share
    for {set c 0} {$c < 8} {incr c} {
        for {set r 0} {$r < 10} {incr r} {
            set bit [bitof $c $r]
            set x [slotx $s $c]
            set y [sloty $r]
            if {$bit eq "c0" || $bit eq "none"} {continue}
            if {$bit eq "tap"} {
                set xt [expr {$s * $tapriser}]
                set xw [expr {$x - $s * 0.15}]
                via 4 $xt $y
                hline m5 $y $xt $xw
                centred via5 $xw $y 0.62 0.62
                continue
            }
            place $unit u$side${c}_$r $x $y
            if {[bitof $c [expr {$r + 1}]] eq $bit} {
                rect m5 [expr {$x - 0.3}] [expr {$y + 1.1}] [expr {$x + 0.3}] [expr {$y + $pitch - 1.1}]
            }
            set c1 [expr {$c + 1}]
            set r0 [expr {$r - 1}]
            if {[bitof $c1 $r] eq $bit && !([bitof $c $r0] eq $bit && [bitof $c1 $r0] eq $bit)} {
                rect m5 [expr {$x + $s * 1.1}] [expr {$y - 0.3}] [expr {$x + $s * ($pitch - 1.1)}] [expr {$y + 0.3}]
            }
        }
    }

    # Top plates: a TopMetal1 strap on each row, joined by a bar over column 4 and
    # through C0. C0's plate sits a quarter pitch off the rows, so only the
    # straps of rows 7 and 8 enter it. A strap that overlapped its edge by less
    # than a row would leave a sliver under TM1.a.
    set xa [expr {[slotx $s 0] - $s * 0.82}]
    set xb [expr {[slotx $s 7] + $s * 0.82}]
    for {set r 0} {$r < 9} {incr r} {
        if {$r == 5} {set xa [expr {[slotx $s 2] - $s * 0.82}]}
        if {$r == 6} {set xa [expr {[slotx $s 4] - $s * 0.82}]}
        if {$r == 7 || $r == 8} {set xa [expr {$xc0 + $s * ($c0half - 0.9)}]}
        hline m6 [sloty $r] $xa $xb 1.64
    }
    vline m6 [slotx $s 4] [expr {[sloty 0] - 0.82}] [expr {[sloty 8] + 0.82}] 1.64

    # line of each bit, down to the f track of its switches
    foreach bit {0 1 2 3 4 5} {
        lassign [dict get $entry $bit] c r dx
        set xv [entryx $s $bit]
        set y [sloty $r]
        via 4 $xv $y
        if {$dx > 1.175} {
            rect m5 [expr {[slotx $s $c] + $s * 1.1}] [expr {$y - 0.3}] [expr {$xv + $s * 0.25}] [expr {$y + 0.3}]
        }
        vline m4 $xv [expr {$yline($side$bit) - 0.25}] [expr {$y + 0.25}] 0.2
    }

    # internal node up to its tap slot, stepping inwards over the slices' vss rail
    set xt [expr {$s * $tapriser}]
    set yjog $yslice
    vline m4 [expr {$s * $inner}] [expr {$T(quad,${node}_top,y) - 0.25}] [expr {$yjog + 0.15}] 0.3
    hline m4 $yjog [expr {$s * ($inner + 0.15)}] [expr {$xt - $s * 0.15}] 0.3
    vline m4 $xt [expr {$yjog - 0.15}] [expr {[sloty 1] + 0.25}] 0.3

    # ring to vss
    set xv [expr {$s * 1.7}]
    stack 1 4 $xv $yslice
    via 4 $xv $yb
    vline m4 $xv [expr {$yslice - 0.25}] [expr {$yb + 0.25}] 0.3
}

# Wells
set nwlo [expr {$ep - 2.0 - 0.6}]
set nwhi [expr {$eps + 1.2 + 0.6}]
rect nwell [expr {-$edge}] $nwlo $edge $nwhi
rect nwell [expr {-$edge}] [expr {$ysw - 0.9}] $edge [expr {$ysw + 0.9}]

pin vdd m1 [expr {-$edge + 0.2}] $yvdd
pin vss m1 [expr {-$edge + 0.2}] $ycore

# Write
select top cell
puts "segcal_latch: [box values]"
writeall force
gds write $top.gds
puts "wrote [pwd]/$top.gds"
quit -noprompt
