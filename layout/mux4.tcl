# mux4 layout: one window and merge chain for both outputs, parted into y and yb at the ends

# Every device is a kit generator cell. The NMOS hang from a line above the vss rail and the
# PMOS stand on one below the vdd rail. Between the vss rail and the NMOS a channel of Metal2
# rows holds the clocks, data and park; between the NMOS and the PMOS a short one holds the
# window, merge, NOR and split nets, whose capacitance sets the delay. The window gates and the
# park inverters take their inputs from the bottom channel and pass them on poly across the
# centre one to their PMOS. A gate reaches its row on a Metal1 stub, a source or drain on a
# Metal3 stub over a stacked via. The NOR stack nodes and the outputs run on Metal2 inside the
# PMOS row.
#
# The NOR sits on the axis. Each side has a group of two windows around their pair gate, the
# right group the mirror image of the left, and at its end the split stage and output inverter
# of y (left) or yb (right).

set pitch 0.51
set rail 0.5
set ynmos 10.8
set ypmos 13.5
set yvdd 16.8
set y0 [dict create B 1.0 C 11.25 L [expr {$ypmos + 0.22}] S [expr {$ypmos + 0.95}]]
set rowpitch 0.48
set yjog 12.25

# device sizes, as in circuits/mux4.sp
set w_win_n 2
set w_win_p 0.4
set w_pair_n 3.2
set w_pair_p 1
set n_pair_p 6
set w_nor_n 3.6
set w_nor_p 1.33
set n_nor_p 6
set w_tg_n 0.33
set w_tg_p 0.59
set n_tg 6
set w_nand_n 0.92
set n_nand_n 8
set w_nand_p 0.47
set n_nand_p 8
set w_out_n 1.75
set w_out_p 0.74
set n_out_n 4
set n_out_p 12

# Rows
# A row holds more than one net where their spans do not meet. The clock rows have empty rows
# between them and run the whole width, so the four phases see the same load. Each pair row
# runs between the two window rows it reads and leaves past the inner window on a row one
# further out (~), so that it runs beside neither window's row there. At the NOR (+) the two
# pair rows lie either side of the NOR output, with empty rows outside them. The NOR output
# reaches the split stages at the two ends on the top row (~ and +), beside no other net.
# L is a row at the PMOS inner contacts.
set rows [dict create]
foreach k {0 1 2 3} {dict set rows B,ckq_$k [expr {2 * $k}]}
foreach {net row} {d_0 8 d_1 8 d_2 10 d_3 10 park 12} {dict set rows B,$net $row}
foreach {net row} {win_0 0 win_1 0 pair_0 1 pair_1 1 win_2 2 win_3 2 pair_0~ 0 pair_1~ 0 \
        nor~ 4 nor+ 4 pair_0+ 1 nor 2 pair_1+ 3 park_t 0 park_u 0 t 2 u 2} {
    dict set rows C,$net $row
}
foreach net {y yb} {dict set rows L,$net 0}
for {set i 0} {$i < $n_nor_p / 2} {incr i} {
    dict set rows L,nor_s1_$i 0
    dict set rows L,nor_s2_$i 0
}

set stubs {}
set pins [dict create]

proc um {v} {return [format %.3fum $v]}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc rowy {ch net} {
    global rows y0 rowpitch
    return [expr {[dict get $y0 $ch] + $rowpitch * [dict get $rows $ch,$net]}]
}

proc hasrow {ch net} {
    global rows
    return [dict exists $rows $ch,$net]
}

proc pin {ch net x} {
    global pins
    dict lappend pins $ch,$net $x
}

proc stub {layer x ya yb net} {
    global stubs
    lappend stubs [list $layer $x [expr {min($ya, $yb)}] [expr {max($ya, $yb)}] $net]
}

# stacked via on a diffusion at y, and a Metal3 stub from it to y1
# dir is the way the stub leaves; the pads reach back into the device, or down out of a short
# NMOS (tail), clear of the centre channel.
proc viastack {x xs y dir y1 net {tail 0}} {
    if {$tail == 0} {set tail [expr {-$dir}]}
    set x0 [expr {$x - 0.145}]
    rect m1 $x0 [expr {$y + $dir * 0.15}] [expr {$x + 0.145}] [expr {$y - $dir * 0.19}]
    rect m2 $x0 [expr {$y - $tail * 0.12}] [expr {$xs + 0.145}] [expr {$y + $tail * 0.38}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
    set ya [expr {$y - $dir * 0.15}]
    set yb [expr {$y1 + $dir * 0.1}]
    rect m3 [expr {$xs - 0.145}] $ya [expr {$xs + 0.145}] $yb
    stub m3 $xs $ya $yb $net
}

# Metal3 stub landing on a rail: via2 and via1 down to its Metal1
proc railvia {x y} {
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# kit generator cell, made once for each set of parameters
proc gencell {type params} {
    set p [dict merge [sg13g2::${type}_defaults] $params]
    set name ${type}_[magic::get_gencell_hash $p]
    if {[cellname list exists $name] == 0} {
        cellname create $name
        pushstack $name
        sg13g2::${type}_draw $p
        property library sg13g2
        property gencell $type
        property parameters $p
        popstack
    }
    return $name
}

# One device: kind n or p, finger width, fingers, gates joined, gate contacts facing "in"
# (centre channel), "out" (bottom channel) or "none" (gates on poly alone), first diffusion at
# grid step g outward from the axis on side s, nets of the diffusions and gates ("." internal,
# "-" none), and diffusions whose stub moves by steps.
proc mos {kind w nf joined face s g strips gates {jogs {}}} {
    global pitch ynmos ypmos rail yvdd
    if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
        error "mos at $g: [llength $strips] diffusions and [llength $gates] gates for $nf fingers"
    }
    if {$kind eq "n"} {
        set ybot [expr {$ynmos - $w}]
        set in 1
        set power vss
    } else {
        set ybot $ypmos
        set in -1
        set power vdd
    }
    set ytop [expr {$ybot + $w}]
    set inner [expr {$face eq "in"}]
    set outer [expr {$face eq "out"}]
    set top [expr {$in > 0 ? $inner : $outer}]
    set bot [expr {$in > 0 ? $outer : $inner}]
    set params [list w $w l 0.13 nf $nf conn_gates $joined viasrc 0 viadrn 0 viagate 0 doports 0 \
        topc $top botc $bot]
    set cell [gencell sg13_lv_${kind}mos $params]

    # The generator centres the cell on its diffusion and its rows of gate contacts.
    set yc [expr {$ybot + $w / 2.0 + 0.095 * ($top - $bot)}]
    set xc [expr {$s * ($g + $nf / 2.0) * $pitch}]
    if {$s < 0} {
        getcell $cell h child 0 0 parent [um $xc] [um $yc]
    } else {
        getcell $cell child 0 0 parent [um $xc] [um $yc]
    }

    # vias at the two ends of a diffusion, clear of the gate contacts there
    set yup [expr {$ytop - 0.22}]
    set ydown [expr {$ybot + 0.22}]
    if {!$top} {set yup [expr {max($yup, $ybot + 0.26)}]}
    if {!$bot} {set ydown [expr {min($ydown, $ytop - 0.26)}]}
    set tail [expr {$w > 0.6 || $kind eq "p" ? 0 : -1}]

    # sources and drains
    set i 0
    foreach net $strips {
        set x [expr {$s * ($g + $i) * $pitch}]
        set xs $x
        if {[dict exists $jogs $i]} {
            set xs [expr {$x + $s * [dict get $jogs $i] * $pitch}]
        }
        if {$net eq $power && !$outer} {
            # straight to the rail on the contact's own Metal1
            if {$in > 0} {
                rect m1 [expr {$x - 0.13}] $rail [expr {$x + 0.13}] [expr {$ybot + 0.1}]
                stub m1 $x $rail $ybot $net
            } else {
                rect m1 [expr {$x - 0.13}] [expr {$ytop - 0.1}] [expr {$x + 0.13}] $yvdd
                stub m1 $x $ytop $yvdd $net
            }
        } elseif {$net eq $power} {
            # past the outer gate contacts on Metal3
            set yrail [expr {$rail / 2.0}]
            viastack $x $xs $ydown -1 $yrail $net $tail
            railvia $xs $yrail
        } elseif {[hasrow S $net] || ([hasrow L $net] && $kind eq "p")} {
            # on Metal2 inside the PMOS row
            set ch [expr {[hasrow S $net] ? "S" : "L"}]
            set y [rowy $ch $net]
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            pin $ch $net $x
        } elseif {$net ne "."} {
            # a list of names lands on each of their rows, the farthest last
            set ch [expr {[hasrow C [lindex $net 0]] ? "C" : ([hasrow L $net] ? "L" : "B")}]
            set far {}
            foreach part $net {
                set yr [rowy $ch $part]
                if {$far eq "" || abs($yr - $ybot) > abs($far - $ybot)} {set far $yr}
                rect via2 [expr {$xs - 0.1}] [expr {$yr - 0.1}] [expr {$xs + 0.1}] \
                    [expr {$yr + 0.1}]
                pin $ch $part $xs
            }
            set dir [expr {$far > $ybot ? 1 : -1}]
            set y [expr {$dir > 0 ? $yup : $ydown}]
            viastack $x $xs $y $dir $far [lindex [split [lindex $net 0] "+~"] 0] $tail
        }
        incr i
    }

    # gates
    if {$face eq "none"} return
    if {$face eq "in"} {
        set ch C
        set gdir $in
    } else {
        set ch B
        set gdir -1
    }
    set ygate [expr {$gdir > 0 ? $ytop + 0.22 : $ybot - 0.22}]
    set i 0
    foreach net $gates {
        set x [expr {$s * ($g + $i + 0.5) * $pitch}]
        set pad [expr {$net eq "-" ? "pad$x" : $net}]
        if {$top} {stub m1 $x [expr {$ytop + 0.14}] [expr {$ytop + 0.3}] $pad}
        if {$bot} {stub m1 $x [expr {$ybot - 0.3}] [expr {$ybot - 0.14}] $pad}
        incr i
    }
    set i 0
    foreach net $gates {
        set x [expr {$s * ($g + $i + 0.5) * $pitch}]
        if {$net ne "-"} {
            # long enough for the Metal1 area rule with the contact's pad
            set yr [rowy $ch $net]
            set yg [expr {$ygate - $gdir * 0.08}]
            set y1 [expr {$yr + $gdir * 0.105}]
            if {abs($y1 - $yg) < 0.34} {set y1 [expr {$yg + $gdir * 0.34}]}
            rect m1 [expr {$x - 0.145}] $yg [expr {$x + 0.145}] $y1
            rect via1 [expr {$x - 0.1}] [expr {$yr - 0.1}] [expr {$x + 0.1}] [expr {$yr + 0.1}]
            stub m1 $x $ygate $y1 $net
            pin $ch $net $x
        }
        incr i
    }
}

# Poly from an NMOS gate at grid step un to the PMOS gates at steps ups, the first reached by a
# run along the channel at height yj, the others joined under their diffusion
proc bridge {s un ups yj} {
    global pitch ynmos ypmos
    set xn [expr {$s * $un * $pitch}]
    set xp [expr {$s * [lindex $ups 0] * $pitch}]
    set yn [expr {$ynmos + 0.12}]
    set yp [expr {$ypmos - 0.12}]
    rect poly [expr {$xn - 0.065}] $yn [expr {$xn + 0.065}] [expr {$yj + 0.08}]
    rect poly [expr {$xn - 0.065}] [expr {$yj - 0.08}] [expr {$xp + 0.065}] [expr {$yj + 0.08}]
    rect poly [expr {$xp - 0.065}] [expr {$yj - 0.08}] [expr {$xp + 0.065}] $yp
    foreach u [lrange $ups 1 end] {
        set x [expr {$s * $u * $pitch}]
        rect poly [expr {$x - 0.065}] [expr {$ypmos - 0.38}] [expr {$x + 0.065}] $yp
        rect poly $xp [expr {$ypmos - 0.38}] $x [expr {$ypmos - 0.22}]
    }
}

# Window gate k: a NAND3 of its opening clock, its closing clock and its data
# The NMOS are two stacks in one diffusion around the shared output, the opening clock next to
# it. The PMOS row holds the closing devices in eight fingers, split so that each draws its own
# length error, and two holding fingers each for the opening clock and the data. The PMOS take
# their gates on poly in the NMOS order, so the runs do not cross, and the window is its own
# mirror image.
proc window {s q k} {
    global yjog w_win_n w_win_p
    set open ckq_$k
    set close ckq_[expr {($k + 3) % 4}]
    set data d_$k
    set win win_$k
    set gates [list $data $close $close $close $close $open $open $close $close $close $close $data]
    set strips [list vdd]
    foreach g $gates {lappend strips [expr {[llength $strips] % 2 ? $win : "vdd"}]}
    mos p $w_win_p 12 0 none $s $q $strips $gates
    mos n $w_win_n 6 0 out $s [expr {$q + 3}] [list vss . . $win . . vss] \
        [list $data $close $open $open $close $data]
    foreach {un ups} {3.5 {0.5} 4.5 {4.5 1.5 2.5 3.5} 5.5 {5.5} 6.5 {6.5} 7.5 {7.5 8.5 9.5 10.5} \
            8.5 {11.5}} {
        set steps {}
        foreach u $ups {lappend steps [expr {$q + $u}]}
        bridge $s [expr {$q + $un}] $steps $yjog
    }
}

# Pair merge j: a NAND2 of windows a and b, its PMOS fingers taking the two in turn
# Both NMOS stacks share one diffusion with their inputs swapped, so each window sees both stack
# positions. The pair output leaves towards the NOR from the finger nearest the axis.
proc pair {s p j a b} {
    global w_pair_n w_pair_p n_pair_p
    set q pair_$j
    set wa win_$a
    set wb win_$b
    set strips [list [list $q ${q}~]]
    set gates {}
    for {set i 0} {$i < $n_pair_p} {incr i} {
        lappend strips vdd $q
        lappend gates $wa $wb
    }
    mos p $w_pair_p [expr {2 * $n_pair_p}] 0 in $s $p $strips $gates
    set n0 [expr {$p + $n_pair_p - 2}]
    if {$n_pair_p % 2} {set first $wb; set second $wa} else {set first $wa; set second $wb}
    mos n $w_pair_n 4 0 in $s $n0 [list $q . vss . $q] [list $first $second $first $second]
}

# Two windows around their pair gate
# The pair's first gate, next to its exit, reads the inner window, so the outer window's row
# stops short of the exit row.
proc group {s g j inner outer} {
    global n_pair_p
    window $s $g $inner
    set p [expr {$g + 13}]
    pair $s $p $j $inner $outer
    window $s [expr {$p + 2 * $n_pair_p + 1}] $outer
}

# Output inverter, from t or u
proc output {s g o in} {
    global w_out_n w_out_p n_out_n n_out_p
    set strips [list $o]
    for {set i 0} {$i < $n_out_p} {incr i} {lappend strips [expr {$i % 2 ? $o : "vdd"}]}
    set gates [lrepeat $n_out_p -]
    set mid [expr {$n_out_p / 2}]
    lset gates [expr {$mid - 1}] $in
    lset gates $mid $in
    mos p $w_out_p $n_out_p 1 in $s $g $strips $gates
    set strips [list vss]
    for {set i 0} {$i < $n_out_n} {incr i} {lappend strips [expr {$i % 2 ? "vss" : $o}]}
    mos n $w_out_n $n_out_n 1 in $s [expr {$g + $mid - $n_out_n / 2}] $strips [lrepeat $n_out_n $in]
    return [expr {$g + $n_out_p + 1}]
}

# A jog between two rows of one net on a Metal3 stub
proc jog {s u ch nets} {
    global pitch
    set x [expr {$s * $u * $pitch}]
    set ys {}
    foreach net $nets {
        set y [rowy $ch $net]
        lappend ys $y
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        pin $ch $net $x
    }
    set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.1}]
    set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.1}]
    rect m3 [expr {$x - 0.145}] $ya [expr {$x + 0.145}] $yb
    stub m3 $x $ya $yb [lindex [split [lindex $nets 0] "+~"] 0]
}
# rows, after checking that no two nets meet
proc channel {} {
    global pins stubs
    set spans {}
    dict for {key xs} $pins {
        lassign [split $key ,] ch net
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        set y [rowy $ch $net]
        foreach other $spans {
            lassign $other och onet oy ox0 ox1
            if {$oy == $y && $onet ne $net && $x0 < $ox1 + 0.21 && $ox0 < $x1 + 0.21} {
                error "row clash: $net and $onet at y $y"
            }
        }
        lappend spans [list $ch $net $y $x0 $x1]
        rect m2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    }
    foreach a $stubs {
        foreach b $stubs {
            lassign $a la xa ya0 ya1 na
            lassign $b lb xb yb0 yb1 nb
            if {$la ne $lb || $na eq $nb} continue
            set space [expr {$la eq "m1" ? 0.18 : 0.21}]
            if {abs($xa - $xb) < 0.29 + $space && $ya0 < $yb1 + $space && $yb0 < $ya1 + $space} {
                error "stub clash: $na and $nb on $la at x $xa"
            }
        }
    }
    return $spans
}

# NOR half at the centre, reading its own pair on the NMOS and both pairs on the PMOS stacks
# Each NMOS stands under a PMOS gate of its own input, so their gate stubs meet. The left
# stacks have pair_0 next to the output and the right ones pair_1, so the halves mirror.
proc nor_half {s own other node} {
    global n_nor_p w_nor_n w_nor_p
    mos n $w_nor_n 1 0 in $s 1 [list vss nor] [list $own]
    mos n $w_nor_n 1 0 in $s 4 [list nor vss] [list $own]
    set strips [list nor]
    set gates {}
    for {set i 0} {$i < $n_nor_p / 2} {incr i} {
        lappend strips ${node}_$i vdd ${node}_$i nor
        lappend gates $own $other $other $own
    }
    mos p $w_nor_p [expr {2 * $n_nor_p}] 0 in $s 1 $strips $gates
    return [expr {2 + 2 * $n_nor_p}]
}

# Park inverter at step b, its PMOS gates and those listed after it joined on poly
proc park_inverter {s b out ups} {
    global yjog
    mos n 0.5 1 0 out $s $b [list vss $out] [list park]
    mos p 1 1 0 none $s $b [list vdd $out] [list -]
    bridge $s [expr {$b + 0.5}] [linsert $ups 0 [expr {$b + 0.5}]] $yjog
}

# Left end: the pass gate from the NOR to t, its park inverter and pull-up, the y output
# The pass gate stands in for an inverter so that y, like yb, is two stages from the NOR. Park
# turns it off and pulls t high.
proc end_left {e} {
    global n_tg w_tg_n w_tg_p
    set s -1
    set strips [list t]
    set ups {}
    for {set i 0} {$i < $n_tg} {incr i} {
        lappend strips [expr {$i % 2 ? "t" : "nor~"}]
        lappend ups [expr {$e + $i + 0.5}]
    }
    mos n $w_tg_n $n_tg 0 in $s $e $strips [lrepeat $n_tg park_t]
    mos p $w_tg_p $n_tg 0 none $s $e $strips [lrepeat $n_tg -]
    set b [expr {$e + $n_tg + 1}]
    park_inverter $s $b park_t $ups
    mos p 1 1 0 in $s [expr {$b + 2}] [list vdd t] [list park_t]
    return [output $s [expr {$b + 4}] y t]
}

# Right end: the NAND from the NOR and park to u, its park inverter, the yb output
proc end_right {e} {
    global n_nand_n w_nand_n n_nand_p w_nand_p
    set s 1
    for {set i 0} {$i < $n_nand_n / 2} {incr i} {
        mos n $w_nand_n 4 0 in $s [expr {$e + 5 * $i}] [list u . vss . u] \
            [list nor+ park_u park_u nor+]
    }
    set strips [list u]
    for {set i 0} {$i < $n_nand_p} {incr i} {lappend strips [expr {$i % 2 ? "u" : "vdd"}]}
    mos p $w_nand_p $n_nand_p 0 in $s $e $strips [lrepeat $n_nand_p nor+]
    set b [expr {$e + max(5 * ($n_nand_n / 2), $n_nand_p + 1)}]
    park_inverter $s $b park_u {}
    mos p 1 1 0 in $s [expr {$b + 2}] [list vdd u] [list park_u]
    return [output $s [expr {$b + 4}] yb u]
}

cellname create mux4
load mux4
box values 0 0 0 0

set left [nor_half -1 pair_0+ pair_1+ nor_s1]
set right [nor_half 1 pair_1+ pair_0+ nor_s2]
set g0 [expr {max($left, $right) + 2}]
foreach s {-1 1} j {0 1} tail {~ +} {
    jog $s [expr {$g0 - 1.5}] C [list nor nor$tail]
    jog $s [expr {$g0 - 0.5}] C [list pair_${j}~ pair_${j}+]
}
group -1 $g0 0 2 0
group 1 $g0 1 3 1
set wend [expr {$g0 + 26 + 2 * $n_pair_p}]
set lend [end_left [expr {$wend + 2}]]
set rend [end_right [expr {$wend + 2}]]
foreach k {0 1 2 3} {
    foreach s {-1 1} {pin B ckq_$k [expr {$s * $wend * $pitch}]}
}
set spans [channel]

# rails with substrate and well taps
set halfwidth [expr {max($lend, $rend) * $pitch + 0.5}]
set xl [expr {-$halfwidth}]
set xr $halfwidth
rect m1 $xl 0 $xr $rail
rect ptap [expr {$xl + 0.3}] 0.1 [expr {$xr - 0.3}] 0.4
rect ptapc [expr {$xl + 0.4}] 0.17 [expr {$xr - 0.4}] 0.33
rect nwell $xl [expr {$ypmos - 0.45}] $xr [expr {$yvdd + 0.8}]
rect m1 $xl $yvdd $xr [expr {$yvdd + $rail}]
rect ntap [expr {$xl + 0.3}] [expr {$yvdd + 0.1}] [expr {$xr - 0.3}] [expr {$yvdd + 0.4}]
rect ntapc [expr {$xl + 0.4}] [expr {$yvdd + 0.17}] [expr {$xr - 0.4}] [expr {$yvdd + 0.33}]

# ports, in the schematic's order, at the left end of their rows
proc port_label {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}
proc span_of {net} {
    global spans
    foreach sp $spans {if {[lindex $sp 1] eq $net} {return $sp}}
    error "no row for $net"
}
proc span_label {net index} {
    lassign [span_of $net] ch net y x0 x1
    port_label $net m2 $x0 [expr {$y - 0.1}] [expr {$x0 + 0.2}] [expr {$y + 0.1}] $index
}
set index 1
foreach net {d_0 d_1 d_2 d_3 ckq_0 ckq_1 ckq_2 ckq_3 park y} {
    span_label $net $index
    incr index
}
lassign [span_of yb] ch net y x0 x1
port_label yb m2 [expr {$x1 - 0.2}] [expr {$y - 0.1}] $x1 [expr {$y + 0.1}] 11
port_label vdd m1 -0.1 [expr {$yvdd + 0.1}] 0.1 [expr {$yvdd + 0.4}] 12
port_label vss m1 -0.1 0.1 0.1 0.4 13

# inner nets named as in the schematic
foreach sp $spans {
    lassign $sp ch net y x0 x1
    if {$ch ne "B" && $net ni {y yb} && ![string match {*[+~]} $net]} {
        box values [um $x0] [um [expr {$y - 0.1}]] [um [expr {$x0 + 0.2}]] [um [expr {$y + 0.1}]]
        label $net c m2
    }
}

select top cell
puts "mux4: [box values]"
gds write mux4.gds
quit -noprompt
