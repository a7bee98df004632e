# mux4 layout: the y and yb halves mirrored about the data inverters

# Every device is a kit generator cell. The NMOS hang from a line above the vss rail and the
# PMOS stand on one below the vdd rail. Between the vss rail and the NMOS a channel of Metal2
# rows holds the clocks, data and park; between the NMOS and the PMOS a short one holds the
# window, merge and NOR nets, whose capacitance sets the delay. The window gates, data
# inverters and park pull-downs take their inputs from the bottom channel and pass them on
# poly across the centre one to their PMOS. A gate reaches its row on a Metal1 stub, a source
# or drain on a Metal3 stub over a stacked via. The NOR stack nodes, the outputs and the park
# switch's supply run on Metal2 inside the PMOS row.

set pitch 0.51
set rail 0.5
set ynmos 10.8
set ypmos 13.5
set yvdd 16.8
set start 7
set halfwidth [expr {($start + 68) * $pitch + 0.5}]
set y0 [dict create B 1.0 C 11.25 L [expr {$ypmos + 0.22}] S [expr {$ypmos + 0.95}]]
set rowpitch 0.48
set yjog 12.25

# Rows
# A row holds more than one net where their spans do not meet. The clock rows have empty rows
# between them, so the four phases see the same load. Each merge row runs between the two
# window rows it reads, and leaves it past the other window on a row one further out (~), so
# that it runs beside neither window's row there; it is back on its own row at the NOR (+).
# The NOR output leaves the same way (~) across the second group to the output inverter.
# L is a row at the PMOS inner contacts, S one across their diffusions.
set rows [dict create]
foreach k {0 1 2 3} {
    dict set rows B,ckq_$k [expr {2 * $k}]
    dict set rows B,d_$k [expr {8 + $k}]
    dict set rows B,db_$k [expr {8 + $k}]
}
dict set rows B,park 12
foreach o {y yb} {
    foreach {net row} [list win_${o}_0 0 pair_${o}_0 1 win_${o}_1 2 win_${o}_3 2 pair_${o}_1 3 \
            win_${o}_2 4 nor_$o 2 pair_${o}_0+ 1 pair_${o}_1+ 3 pair_${o}_0~ 0 pair_${o}_1~ 4 \
            nor_${o}~ 0] {
        dict set rows C,$net $row
    }
    foreach net [list $o nor_${o}_s1 nor_${o}_s2] {dict set rows L,$net 0}
    dict set rows S,supply_$o 0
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

# Window gate k, its NMOS output facing outward ("right") or inward, PMOS from step g
# The opening clock sits next to the output on the NMOS stack. The PMOS take their gates in the
# NMOS order, so the poly runs do not cross.
proc window {s g k o d facing} {
    global yjog
    set open ckq_$k
    set close ckq_[expr {($k + 3) % 4}]
    set data ${d}_$k
    set win win_${o}_$k
    mos p 1.4 1 0 none $s $g [list vdd $win] [list -]
    mos p 0.8 2 0 none $s [expr {$g + 2}] [list vdd $win vdd] [list - -]
    mos p 1.4 1 0 none $s [expr {$g + 5}] [list $win vdd] [list -]
    set close2 [list [expr {$g + 2.5}] [expr {$g + 3.5}]]
    if {$facing eq "right"} {
        mos n 2 3 0 out $s [expr {$g + 1}] [list vss . . $win] [list $data $close $open]
        bridge $s [expr {$g + 1.5}] [expr {$g + 0.5}] $yjog
        bridge $s [expr {$g + 2.5}] $close2 $yjog
        bridge $s [expr {$g + 3.5}] [expr {$g + 5.5}] $yjog
    } else {
        mos n 2 3 0 out $s [expr {$g + 2}] [list $win . . vss] [list $open $close $data]
        bridge $s [expr {$g + 2.5}] [expr {$g + 0.5}] $yjog
        bridge $s [expr {$g + 3.5}] [lreverse $close2] $yjog
        bridge $s [expr {$g + 4.5}] [expr {$g + 5.5}] $yjog
    }
}

# Two windows around their pair gate, the window nearer the NOR on the pair's exit side
# The second group is the mirror image of the first about the NOR, so each pair's inputs and
# output see the same wiring. Each NMOS stack of two is drawn twice with its inputs swapped in
# one diffusion.
proc group {s g j o d} {
    set x [expr {$j ? 3 : 0}]
    set y [expr {$j ? 2 : 1}]
    set wx win_${o}_$x
    set wy win_${o}_$y
    set pair pair_${o}_$j
    set exit [list $pair ${pair}~]
    window $s $g $x $o $d right
    mos n 1.6 4 0 in $s [expr {$g + 8}] [list $pair . vss . $pair] [list $wy $wx $wy $wx]
    mos p 1 6 0 in $s [expr {$g + 7}] \
        [list [expr {$j ? $exit : $pair}] supply_$o $pair supply_$o $pair supply_$o \
            [expr {$j ? $pair : $exit}]] \
        [list $wx $wy $wx $wy $wx $wy]
    window $s [expr {$g + 14}] $y $o $d left
}

# One half: two groups with the NOR and the park switch between them, the output inverter
# beyond them
proc half {s} {
    global start yjog
    set o [expr {$s < 0 ? "y" : "yb"}]
    set d [expr {$s < 0 ? "d" : "db"}]
    set p0 pair_${o}_0+
    set p1 pair_${o}_1+
    set n [expr {$start + 22}]

    group $s $start 0 $o $d

    # park switch in two fingers at the ends of the NOR, each over a pair's park pull-down
    mos p 3 1 0 none $s $n [list supply_$o vdd] [list -]
    mos n 0.3 1 0 out $s $n [list [list $p0 pair_${o}_0~] vss] [list park]
    bridge $s [expr {$n + 0.5}] [expr {$n + 0.5}] $yjog
    mos p 3 1 0 none $s [expr {$n + 12}] [list vdd supply_$o] [list -]
    mos n 0.3 1 0 out $s [expr {$n + 12}] [list vss [list $p1 pair_${o}_1~]] [list park]
    bridge $s [expr {$n + 12.5}] [expr {$n + 12.5}] $yjog

    # pair NOR, mirror symmetric but for its NMOS
    mos p 1.5 4 0 in $s [expr {$n + 2}] [list nor_$o nor_${o}_s1 vdd nor_${o}_s1 nor_$o] \
        [list $p0 $p1 $p1 $p0]
    mos n 3.6 2 0 in $s [expr {$n + 4}] [list vss nor_$o vss] [list $p1 $p0]
    mos p 1.5 4 0 in $s [expr {$n + 7}] \
        [list nor_$o nor_${o}_s2 vdd nor_${o}_s2 [list nor_$o nor_${o}~]] [list $p1 $p0 $p0 $p1]

    group $s [expr {$n + 15}] 1 $o $d

    # output inverter
    mos p 1.16 8 1 in $s [expr {$n + 37}] [list $o vdd $o vdd $o vdd $o vdd $o] \
        [list - - - nor_${o}~ nor_${o}~ - - -]
    mos n 3.5 2 1 in $s [expr {$n + 40}] [list vss $o vss] [list nor_${o}~ nor_${o}~]
    balance $s [expr {$n + 15}] [expr {$n + 41}]
}

# Balancing load on the NOR output: a Metal3 line over the PMOS row between two vdd lines
# The window and merge wiring slows the opening path (a window falling through its stack of
# three) more than the closing one, by 11 ps at ss with the extracted wiring; loading the NOR,
# whose rise is the slow step of the closing path, balances them at every corner.
proc balance {s u0 u1} {
    global pitch ypmos
    set o [expr {$s < 0 ? "y" : "yb"}]
    set y [expr {$ypmos + 1.8}]
    set x0 [expr {$s * $u0 * $pitch}]
    set x1 [expr {$s * $u1 * $pitch}]
    set xj [expr {$s * ($u1 + 1) * $pitch}]
    foreach dy {-0.5 0.5} {
        rect m3 $x0 [expr {$y + $dy - 0.145}] $x1 [expr {$y + $dy + 0.145}]
        foreach u [list [expr {$u1 - 3}] [expr {$u1 - 1}]] {
            set x [expr {$s * $u * $pitch}]
            railvia $x [expr {$y + $dy}]
        }
    }
    rect m3 $x0 [expr {$y - 0.145}] [expr {$xj + 0.145}] [expr {$y + 0.145}]
    set yr [rowy C nor_${o}~]
    rect m3 [expr {$xj - 0.145}] [expr {$yr - 0.1}] [expr {$xj + 0.145}] [expr {$y + 0.145}]
    rect via2 [expr {$xj - 0.1}] [expr {$yr - 0.1}] [expr {$xj + 0.1}] [expr {$yr + 0.1}]
    stub m3 $xj [expr {$yr - 0.1}] [expr {$y + 0.145}] nor_$o
    pin C nor_${o}~ $xj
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

cellname create mux4
load mux4
box values 0 0 0 0

# data inverters for the yb side
foreach k {0 1 2 3} {
    set c [expr {-6 + 3 * $k}]
    mos n 0.5 1 0 out 1 $c [list vss db_$k] [list d_$k] {1 1}
    mos p 1 1 0 none 1 $c [list vdd db_$k] [list -] {1 1}
    bridge 1 [expr {$c + 0.5}] [expr {$c + 0.5}] $yjog
}
half -1
half 1
set spans [channel]

# rails with substrate and well taps
set xl [expr {-$halfwidth}]
set xr $halfwidth
rect m1 $xl 0 $xr $rail
rect ptap [expr {$xl + 0.3}] 0.1 [expr {$xr - 0.3}] 0.4
rect ptapc [expr {$xl + 0.4}] 0.17 [expr {$xr - 0.4}] 0.33
rect nwell $xl [expr {$ypmos - 0.45}] $xr [expr {$yvdd + 0.8}]
rect m1 $xl $yvdd $xr [expr {$yvdd + $rail}]
rect ntap [expr {$xl + 0.3}] [expr {$yvdd + 0.1}] [expr {$xr - 0.3}] [expr {$yvdd + 0.4}]
rect ntapc [expr {$xl + 0.4}] [expr {$yvdd + 0.17}] [expr {$xr - 0.4}] [expr {$yvdd + 0.33}]

# ports, in the schematic's order, on the bottom rows by the axis and the outputs at the ends
proc port_label {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}
proc row_label {ch net u index} {
    global pitch
    set x [expr {$u * $pitch}]
    set y [rowy $ch $net]
    port_label $net m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] \
        $index
}
proc span_of {net} {
    global spans
    foreach sp $spans {if {[lindex $sp 1] eq $net} {return $sp}}
    error "no row for $net"
}
foreach k {0 1 2 3} {row_label B d_$k -6.5 [expr {$k + 1}]}
foreach k {0 1 2 3} {row_label B ckq_$k 0 [expr {$k + 5}]}
row_label B park 0 9
lassign [span_of y] ch net y x0 x1
port_label y m2 $x0 [expr {$y - 0.1}] [expr {$x0 + 0.2}] [expr {$y + 0.1}] 10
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
