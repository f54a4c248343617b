# PRIMITIVES
units microns
drc off
set devcache [dict create]

proc g {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

proc via1 {x y} {square m1 $x $y 0.18; square m2 $x $y 0.18; square via1 $x $y 0.13}
proc via2 {x y} {square m2 $x $y 0.19; square m3 $x $y 0.19; square via2 $x $y 0.14}
proc via3 {x y} {square m3 $x $y 0.21; square m4 $x $y 0.21; square via3 $x $y 0.16}
proc via12 {x y} {via1 $x $y; via2 $x $y}

# The gate contact is on one side only: top for N and bottom for P, or the reverse when the
# gates leave through the outer channels.
proc devcell {type w l top} {
    global devcache
    set key "$type $w $l $top"
    if {![dict exists $devcache $key]} {
        units internal
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 guard 0 \
            topc $top botc [expr {1 - $top}] full_metal 1]
        units microns
        dict set devcache $key $name
    }
    return [dict get $devcache $key]
}

# Place a device by the centre of its diffusion; return the gate pad centre. The generator
# draws the diffusion off its origin, away from the gate contact, by 0.155 um (N) or 0.18 um (P).
proc device {type w l x y {outer 0}} {
    set n [string match n* $type]
    set top [expr {$n != $outer}]
    set cell [devcell $type $w $l $top]
    set shift [expr {$n ? 0.155 : 0.18}]
    set reach [expr {$n ? 0.275 : 0.32}]
    if {$top} {
        set oy [expr {$y + $shift}]
        set gy [expr {$y + $w / 2.0 + $reach}]
    } else {
        set oy [expr {$y - $shift}]
        set gy [expr {$y - $w / 2.0 - $reach}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x] [g $oy]
    return $gy
}

proc ptap {x1 x2 y} {
    rect psc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect psd [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc ntap {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect nsd [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# ROW OF DEVICE COLUMNS
# A column is {N P}, each {type W L gate source drain} or {}, and an empty column may give the
# gate length whose pitch it keeps. Nets run on horizontal met2 tracks in three channels: below
# the N devices (bot), between them and the P devices (mid), above the P devices (top). Gates
# use the mid channel and sources and drains the outer ones, or the reverse with outer set.
# Tracks in span run the whole width, so that rows placed side by side share them. A riser is
# {net x ends}: a met3 column through the net's tracks, carried to the row's bottom or top edge,
# or tied to VSS or the rail.
proc row {name rail frame width cols tracks span risers {outer 0}} {
    load $name
    lassign $frame nb nm nt hn hp
    set pitch 0.56
    set ybot 0.9
    if {$outer} {
        set ynb [expr {$ybot + $pitch * ($nb - 1) + 0.75}]
        set ynt [expr {$ynb + $hn}]
        set ymid [expr {$ynt + 0.5}]
        set ypb [expr {$ymid + $pitch * ($nm - 1) + 0.5}]
        set ypt [expr {$ypb + $hp}]
        set ytop [expr {$ypt + 0.8}]
        set yr [expr {$ytop + $pitch * ($nt - 1) + 0.45}]
        set ywell [expr {$ynt + 0.45}]
    } else {
        set ynb [expr {$ybot + $pitch * $nb}]
        set ynt [expr {$ynb + $hn}]
        set ymid [expr {$ynt + 0.75}]
        set ypb [expr {$ymid + $pitch * $nm + 0.3}]
        set ypt [expr {$ypb + $hp}]
        set ytop [expr {$ypt + 0.5}]
        set yr [expr {$ytop + $pitch * $nt + 0.25}]
        set ywell [expr {$ypb - 0.8}]
    }
    set height [expr {$yr + 0.48}]
    set base [dict create bot $ybot mid $ymid top $ytop]
    set ytrack [dict create]
    foreach {channel net index} $tracks {
        dict set ytrack $channel $net [expr {[dict get $base $channel] + $pitch * $index}]
    }

    set x 0.3
    set drops [dict create]
    foreach col $cols {
        lassign $col n p l
        if {$l eq ""} {set l 0}
        if {$n ne ""} {set l [expr {max($l, [lindex $n 2])}]}
        if {$p ne ""} {set l [expr {max($l, [lindex $p 2])}]}
        set xc [expr {$x + ($l + 1.0) / 2.0}]
        set x [expr {$x + $l + 1.0}]
        foreach dev [list $n $p] side {n p} {
            if {$dev eq ""} continue
            lassign $dev type w l gate s d
            set off [expr {$l / 2.0 + 0.145}]
            # edge faces the source and drain channel, back faces the rail
            if {$side eq "n"} {
                set supply VSS; set ysupply 0.24
                if {$outer} {
                    set yc [expr {$ynt - $w / 2.0}]; set edge $ynt; set back [expr {$ynt - $w}]
                    set channel mid; set gchannel bot
                } else {
                    set yc [expr {$ynb + $w / 2.0}]; set edge $ynb; set back $ynb
                    set channel bot; set gchannel mid
                }
            } else {
                set supply $rail; set ysupply [expr {$yr + 0.24}]
                if {$outer} {
                    set yc [expr {$ypb + $w / 2.0}]; set edge $ypb; set back [expr {$ypb + $w}]
                    set channel mid; set gchannel top
                } else {
                    set yc [expr {$ypt - $w / 2.0}]; set edge $ypt; set back $ypt
                    set channel top; set gchannel mid
                }
            }
            set gy [device $type $w $l $xc $yc $outer]
            foreach net [list $s $d] sx [list [expr {$xc - $off}] [expr {$xc + $off}]] {
                if {$net eq $supply} {
                    rect m1 [expr {$sx - 0.115}] $back [expr {$sx + 0.115}] $ysupply
                } else {
                    set ty [dict get $ytrack $channel $net]
                    rect m1 [expr {$sx - 0.115}] $edge [expr {$sx + 0.115}] $ty
                    via1 $sx $ty
                    dict lappend drops "$channel $net" $sx
                }
            }
            set ty [dict get $ytrack $gchannel $gate]
            rect m1 [expr {$xc - 0.115}] $gy [expr {$xc + 0.115}] $ty
            via1 $xc $ty
            dict lappend drops "$gchannel $gate" $xc
        }
    }
    set width [expr {max($width, $x + 0.3)}]

    # risers
    foreach riser $risers {
        lassign $riser net rx ends
        set ys {}
        foreach channel {bot mid top} {
            if {[dict exists $ytrack $channel $net]} {
                set ty [dict get $ytrack $channel $net]
                via2 $rx $ty
                lappend ys $ty
                dict lappend drops "$channel $net" $rx
            }
        }
        foreach end $ends {
            switch $end {
                bottom {lappend ys 0}
                top {lappend ys $height}
                vss {via12 $rx 0.24; lappend ys 0.24}
                rail {via12 $rx [expr {$yr + 0.24}]; lappend ys [expr {$yr + 0.24}]}
            }
        }
        set ylo [tcl::mathfunc::min {*}$ys]; set yhi [tcl::mathfunc::max {*}$ys]
        set reach [expr {$ylo == $yhi ? 0.4 : 0.19}]
        if {$ylo > 0} {set ylo [expr {$ylo - $reach}]}
        if {$yhi < $height} {set yhi [expr {$yhi + $reach}]}
        rect m3 [expr {$rx - 0.15}] $ylo [expr {$rx + 0.15}] $yhi
    }

    # tracks
    foreach {channel net index} $tracks {
        set ty [dict get $ytrack $channel $net]
        if {"$channel $net" in $span} {
            set x1 0; set x2 $width
        } else {
            set xs [dict get $drops "$channel $net"]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        }
        rect m2 $x1 [expr {$ty - 0.115}] $x2 [expr {$ty + 0.115}]
    }

    # rails, ties and well
    rect m1 0 0 $width 0.48
    rect m1 0 $yr $width $height
    ptap 0.3 [expr {$width - 0.3}] 0.24
    ntap 0.3 [expr {$width - 0.3}] [expr {$yr + 0.24}]
    rect nwell -0.2 $ywell [expr {$width + 0.2}] [expr {$height + 0.25}]
    return [list $width $height $ytrack $risers]
}

# LEAF ROWS
set slice 28.0
set node_x 27.4
set tap_x 15.285
set drive_frame {4 10 4 1.7 6}
set band_units {1 {1 1.47} 2 {2 0.79} 3 {2 0.87} 4 {2 0.93} 5 {2 1.0} 6 {2 1.09} 7 {2 1.17} 8 {2 1.25}
    9 {2 1.35} 10 {2 1.45} 11 {3 1.04} 12 {3 1.13} 13 {3 1.22} 14 {3 1.32} 15 {3 1.41}}
set band_rows {band_a {1 2 3 4 5 6 7} band_b {8 9 10 11 12} band_c {13 14 15}}

proc inv {n p gate out {nrail VSS} {prail VLOC}} {
    list [list nfet_01v8 {*}$n $gate $nrail $out] [list pfet_01v8 {*}$p $gate $prail $out]
}

# The band's gates leave through the outer channels, so one track in the middle collects the node.
proc band_row {name units} {
    global band_units slice node_x
    set cols {}
    set tracks {mid NODE 0}
    set span {}
    foreach j $units index [lsearch -all $units *] {
        lassign [dict get $band_units $j] nf l
        for {set f 0} {$f < $nf} {incr f} {
            lappend cols [list [list nfet_01v8 0.42 $l G$j NODE NODE] [list pfet_01v8 0.42 $l GB$j NODE NODE]]
        }
        lappend tracks bot G$j $index top GB$j $index
        lappend span "bot G$j" "top GB$j"
    }
    set count [llength $units]
    row $name VLOC [list $count 1 $count 0.42 0.42] $slice $cols $tracks $span [list [list NODE $node_x {}]] 1
}

# Columns of a mux with the wide devices split into fingers of at most 6 um (P) and 1.7 um (N).
proc mux_columns {} {
    set n0s {nfet_01v8 1.7 0.18 E0 VSS n0}
    set n0d {nfet_01v8 1.275 0.18 D0 n0 OUT}
    set n1s {nfet_01v8 1.7 0.18 E1 VSS n1}
    set n1d {nfet_01v8 1.275 0.18 D1 n1 OUT}
    set p0s {pfet_01v8 5.2 0.18 E0B VLOC p0}
    set p0d {pfet_01v8 5.85 0.18 D0 p0 OUT}
    set p1s {pfet_01v8 5.2 0.18 E1B VLOC p1}
    set p1d {pfet_01v8 5.85 0.18 D1 p1 OUT}
    list [list $n0s $p0s] [list $n0s $p0s] [list $n0d $p0s] [list $n0d $p0d] \
        [list {nfet_01v8 1.0 0.15 HD VSS OUT} $p0d] [list {} {pfet_01v8 1.5 0.15 HUB VLOC OUT}] \
        [list $n1d $p1d] [list $n1d $p1d] [list $n1s $p1s] [list $n1s $p1s] [list {} $p1s]
}

# Driver row of a slice: the node's driver, the coupling inverter into it and the tap's first stage.
# Every kind ends with the tap in the thirteenth column, so the tap's riser is at the same place.
proc drive_row {name kind {tied 0}} {
    global drive_frame slice node_x tap_x
    set stage {{1.7 0.18} {6 0.18}}
    set couple {{0.42 0.18} {1.5 0.18}}
    set x 16.0
    set risers {}
    switch $kind {
        mux {
            set cols [mux_columns]
            lappend cols [inv {*}$couple CIN OUT] [inv {*}$stage OUT TM]
            set tracks {mid E0 0 mid HD 1 mid D0 2 mid E0B 3 mid D1 4 mid E1 5 mid E1B 6 mid HUB 7
                mid CIN 8 mid OUT 9 bot n0 0 bot n1 1 bot OUT 2 bot TM 3 top p0 0 top p1 1 top OUT 2 top TM 3}
            set inputs {D0 D1 E0 E0B E1 E1B HUB HD CIN}
        }
        stage {
            set cols [list [inv {*}$stage IN OUT] [inv {*}$couple CIN OUT] [inv {*}$stage OUT TM]]
            set tracks {mid IN 0 mid CIN 1 mid OUT 2 bot OUT 2 bot TM 3 top OUT 2 top TM 3}
            set inputs {IN CIN}
        }
        rs {
            set cols [list [inv {*}$stage ra1 OUT] [inv {*}$couple REF OUT] [inv {*}$couple OUT rsd] \
                [inv {*}$stage OUT TM]]
            set tracks {mid ra1 0 mid REF 1 mid OUT 2 bot rsd 1 bot OUT 2 bot TM 3 top rsd 1 top OUT 2 top TM 3}
            set inputs {ra1 REF}
            lappend risers [list rsd 6.2 {}]
        }
        ra {
            set cols [list [inv {*}$stage REF ra0] [inv {*}$stage ra0 OUT] [inv {*}$couple OUT rk1] \
                [inv {*}$stage OUT TM]]
            set tracks {mid REF 0 mid ra0 1 mid OUT 2 bot ra0 0 bot rk1 1 bot OUT 2 bot TM 3
                top ra0 0 top rk1 1 top OUT 2 top TM 3}
            set inputs {REF}
            lappend risers [list ra0 5.0 {}] [list rk1 6.2 {}]
        }
    }
    set cols [concat [lrepeat [expr {13 - [llength $cols]}] {{} {} 0.18}] $cols]
    foreach net $inputs {
        set ends top
        if {$tied && $net eq "D1"} {set ends rail}
        if {$tied && $net eq "E1"} {set ends vss}
        lappend risers [list $net $x $ends]
        set x [expr {$x + 0.75}]
    }
    lappend risers [list TM $tap_x bottom] [list OUT $node_x {bottom top}]
    row $name VLOC $drive_frame $slice $cols $tracks {} $risers
}

# Second stage of the taps on VDD; slice A2 also carries the dummy gate load on PA2, and slice B2's
# CK tap has five fingers, with an empty column left for the output riser.
proc tap_row {name load {fingers 1}} {
    global slice tap_x
    set finger [inv {1 0.15} {2 0.15} TM OUT VSS VDD]
    set cols [list $finger]
    if {$fingers > 1} {
        set cols [concat [list $finger $finger {{} {} 0.15}] [lrepeat [expr {$fingers - 2}] $finger]]
    }
    set tracks {mid TM 0 bot OUT 0 top OUT 0}
    if {$load} {
        lappend cols [list {nfet_01v8 1 0.3 OUT VSS VSS} {}]
        lappend tracks mid OUT 1
    }
    row $name VDD {1 2 1 1 2} $slice $cols $tracks {} \
        [list [list OUT 3.0 top] [list TM $tap_x bottom]]
}

# LOGIC ROWS
# Gates are {kind inputs output}; every gate is followed by an empty column for its output riser,
# so gates that share an output must be listed next to each other. Gate inputs run on the mid
# tracks named in mids. Outputs in exits leave through the row's top edge, and the entries get
# risers through its bottom edge.
proc colx {cols} {
    set x 0.3
    foreach col $cols {set x [expr {$x + ($col eq {{} {}} ? 1.0 : 1.15)}]}
    return $x
}

proc logic_row {name rail gates mids exits entries} {
    set out top
    set in bottom
    set cols {}; set risers {}
    set tracks [dict create]
    foreach net $mids index [lsearch -all $mids *] {dict set tracks "mid $net" $index}
    set count 0
    foreach gate $gates {
        lassign $gate kind inputs y
        lassign $inputs a b c
        set i [incr count]
        switch $kind {
            inv {lappend cols [list [list nfet_01v8 0.5 0.15 $a VSS $y] [list pfet_01v8 1 0.15 $a $rail $y]]}
            drv {lappend cols [list [list nfet_01v8 1 0.15 $a VSS $y] [list pfet_01v8 2 0.15 $a $rail $y]]}
            nand2 {
                lappend cols [list [list nfet_01v8 1 0.15 $a n$i $y] [list pfet_01v8 1 0.15 $a $rail $y]] \
                    [list [list nfet_01v8 1 0.15 $b VSS n$i] [list pfet_01v8 1 0.15 $b $rail $y]]
                dict set tracks "bot n$i" 1
            }
            nor2 {
                lappend cols [list [list nfet_01v8 0.5 0.15 $a VSS $y] [list pfet_01v8 2 0.15 $a $rail p$i]] \
                    [list [list nfet_01v8 0.5 0.15 $b VSS $y] [list pfet_01v8 2 0.15 $b p$i $y]]
                dict set tracks "top p$i" 1
            }
            aoi21 {
                lappend cols [list [list nfet_01v8 1 0.15 $a n$i $y] [list pfet_01v8 2 0.15 $a $rail p$i]] \
                    [list [list nfet_01v8 1 0.15 $b VSS n$i] [list pfet_01v8 2 0.15 $b $rail p$i]] \
                    [list [list nfet_01v8 0.5 0.15 $c VSS $y] [list pfet_01v8 2 0.15 $c p$i $y]]
                dict set tracks "bot n$i" 1
                dict set tracks "top p$i" 1
            }
        }
        set x [colx $cols]
        lappend cols {{} {}}
        lappend risers [list $y [expr {$x + 0.5}] [expr {$y in $exits ? $out : ""}]]
        dict set tracks "bot $y" 0
        dict set tracks "top $y" 0
    }
    foreach net $entries {
        set x [colx $cols]
        lappend cols {{} {}}
        lappend risers [list $net [expr {$x + 0.5}] $in]
    }
    set flat {}
    dict for {key index} $tracks {lappend flat {*}$key $index}
    row $name $rail [list 2 [llength $mids] 2 1 2] 0 $cols $flat {} $risers
}

proc decoder_logic {} {
    set gates {
        {nor2 {BAND3 BAND2} x1b} {inv x1b x1} {nand2 {BAND3 BAND2} x3b} {inv x3b x3}
        {nor2 {BAND1 BAND0} y1b} {inv y1b y1} {nand2 {BAND1 BAND0} y3b} {inv y3b y3}
        {nor2 {x1 y1} T1} {nor2 {x1 BAND1} T2} {nor2 {x1 y3} T3} {inv x1 T4}
        {aoi21 {x1 y1 BAND3} T5} {aoi21 {x1 BAND1 BAND3} T6} {aoi21 {x1 y3 BAND3} T7} {inv BAND3 T8}
        {aoi21 {BAND3 y1 x3} T9} {aoi21 {BAND3 BAND1 x3} T10} {aoi21 {BAND3 y3 x3} T11} {inv x3 T12}
        {nand2 {x3 y1} T13} {nand2 {x3 BAND1} T14} {nand2 {x3 y3} T15}
    }
    set outputs {}
    for {set j 1} {$j <= 15} {incr j} {lappend outputs T$j}
    logic_row decoder_logic VDD $gates {BAND3 BAND2 BAND1 BAND0 x1b x3b y1b y3b x1 x3 y1 y3} $outputs \
        {BAND3 BAND2 BAND1 BAND0}
}

proc decoder_drive {} {
    set gates {}
    for {set j 1} {$j <= 15} {incr j} {lappend gates [list drv T$j G$j] [list drv G$j GB$j]}
    set outputs {}
    set mids {}
    for {set j 1} {$j <= 15} {incr j} {lappend outputs G$j GB$j; lappend mids T$j G$j}
    set inputs {}
    for {set j 1} {$j <= 15} {incr j} {lappend inputs T$j}
    logic_row decoder_drive VLOC $gates $mids $outputs $inputs
}

proc control {} {
    set gates {
        {inv SEL selb} {inv SEL selb} {inv OSC_EN ENB} {inv PAT patb}
        {nand2 {SEL OSC_EN} E1B} {nand2 {SEL OSC_EN} E1B} {nand2 {SEL OSC_EN} E1B} {nand2 {SEL OSC_EN} E1B}
        {inv E1B E1} {inv E1B E1}
        {nand2 {selb OSC_EN} E0B} {nand2 {selb OSC_EN} E0B} {nand2 {selb OSC_EN} E0B} {nand2 {selb OSC_EN} E0B}
        {inv E0B E0} {inv E0B E0} {inv ENB EN}
        {nand2 {ENB patb} HUB1} {nor2 {OSC_EN patb} HD1} {nand2 {ENB PAT} HUB2} {nor2 {OSC_EN PAT} HD2}
    }
    logic_row control VDD $gates {SEL OSC_EN PAT selb ENB patb E1B E0B} {E0 E0B E1 E1B EN ENB HUB1 HD1 HUB2 HD2} \
        {SEL OSC_EN PAT}
}

proc header {} {
    set cols [lrepeat 40 {{} {pfet_01v8_lvt 2 0.35 VCTRL VDD VLOC}}]
    set x [expr {0.3 + 40 * 1.35}]
    row header VDD {0 1 1 0 2} 0 $cols {mid VCTRL 0 top VLOC 0} {} \
        [list [list VLOC [expr {$x + 0.5}] bottom] [list VLOC [expr {$x + 1.5}] bottom] \
            [list VCTRL [expr {$x + 2.5}] bottom]]
}

proc decap {} {
    row decap VLOC {0 1 0 5 0} 0 [lrepeat 4 {{nfet_01v8 5 5 VLOC VSS VSS} {}}] {mid VLOC 0} {} \
        [list [list VLOC 6.3 rail]]
}

# TOP CELL
proc place {cell x y {orient 0}} {
    load ccro
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [g $x] [g $y]
}

proc vline {layer x y1 y2} {
    set half [expr {$layer eq "m3" ? 0.15 : 0.2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2} {rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}

proc pin {layer x y name {port 1}} {
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} {port make}
}

foreach {name units} $band_rows {set size($name) [band_row $name $units]}
set size(drive_mux) [drive_row drive_mux mux]
set size(drive_mux_tied) [drive_row drive_mux_tied mux 1]
set size(drive_stage) [drive_row drive_stage stage]
set size(drive_rs) [drive_row drive_rs rs]
set size(drive_ra) [drive_row drive_ra ra]
set size(tap) [tap_row tap 0]
set size(tap_load) [tap_row tap_load 1]
set size(tap_ck) [tap_row tap_ck 0 5]
set size(decoder_logic) [decoder_logic]
set size(decoder_drive) [decoder_drive]
set size(control) [control]
set size(header) [header]
set size(decap) [decap]
load ccro

# Rows stack outwards from the bus channel: drivers next to it, then the band, then the taps.
# The slices fold around the channel in coupling order, ra1 to A1 below from left to right,
# B1 to C2 above from right to left, and the REF stage's slices are mirrored so its stages sit
# next to A0's mux.
set lower {ra1 drive_ra {REF REF} tap rp1 1
    RS drive_rs {ra1 ra1 REF REF} tap PREF 1
    A0 drive_mux {D0 A2 D1 RS E0 E0 E0B E0B E1 E1 E1B E1B HUB HUB1 HD HD1 CIN C2} tap PA0 0
    B0 drive_mux_tied {D0 B2 D1 - E0 EN E0B ENB E1 - E1B VDD HUB HUB2 HD HD2 CIN A0} tap PB0 0
    C0 drive_mux_tied {D0 C2 D1 - E0 EN E0B ENB E1 - E1B VDD HUB HUB1 HD HD1 CIN B0} tap PC0 0
    A1 drive_stage {IN A0 CIN C0} tap PA1 0}
set upper {C2 drive_stage {IN C1 CIN B2} tap PC2 0
    B2 drive_stage {IN B1 CIN A2} tap_ck PB2 0
    A2 drive_stage {IN A1 CIN C1} tap_load PA2 0
    C1 drive_stage {IN C0 CIN B1} tap PC1 0
    B1 drive_stage {IN B0 CIN A1} tap PB1 0}
set right [expr {[llength $lower] / 6 * $slice}]
set gap 1.2

# vertical plan
set y 0
foreach rail {VSS VLOC VDD} {set yrail(low,$rail) [expr {$y + 1.5}]; set y [expr {$y + 3.5}]}
set y [expr {$y + 0.5}]
foreach row {tap band_c band_b band_a drive} {
    set ybase(low,$row) $y
    set y [expr {$y + [lindex $size([expr {$row eq "drive" ? "drive_mux" : $row}]) 1] + $gap}]
}
# Node buses sit 2 um apart and 3 um from their static neighbours (controls below, RS above).
set controls {REF ra1 E0 E0B E1 E1B EN ENB HUB1 HD1 HUB2 HD2}
set nodes {A0 B0 C0 A1 B1 C1 A2 B2 C2 RS}
set ybus_low [expr {$y - $gap + 1.0}]
set y [expr {$ybus_low + 0.5}]
foreach bus $controls {set ybus($bus) $y; set y [expr {$y + 1.0}]}
set y [expr {$y + 2.0}]
foreach bus $nodes {
    set ybus($bus) $y
    set y [expr {$y + ($bus eq "C2" ? 3.0 : 2.0)}]
}
set ybus_high [expr {$y - 1.0}]
set y [expr {$ybus_high + 1.0}]
foreach row {drive band_a band_b band_c tap} {
    set ybase(high,$row) $y
    set y [expr {$y + [lindex $size([expr {$row eq "drive" ? "drive_mux" : $row}]) 1] + $gap}]
}
foreach rail {VSS VLOC VDD} {set yrail(high,$rail) [expr {$y + 1.5}]; set y [expr {$y + 3.5}]}
set ybase(header) [expr {$y + 0.5}]
set left -88.0

# Local to global coordinates of the current slice. x is mirrored for the REF stage. y is flipped
# for the tap rows below the channel and for every other row above it, so that the driver rows
# face the channel and the tap rows face their wide rails.
proc gx {rx} {
    upvar #0 xs xs mirror mirror slice slice
    expr {$mirror ? $xs + $slice - $rx : $xs + $rx}
}

proc gy {row cell ry} {
    upvar #0 side side ybase ybase size size
    set h [lindex $size($cell) 1]
    set flip [expr {($side eq "low") == ($row eq "tap")}]
    expr {$flip ? $ybase($side,$row) + $h - $ry : $ybase($side,$row) + $ry}
}

proc place_row {row cell} {
    global side ybase size xs mirror slice
    set h [lindex $size($cell) 1]
    set flip [expr {($side eq "low") == ($row eq "tap")}]
    set orient [lindex {0 h v 180} [expr {$mirror + 2 * $flip}]]
    set x [expr {$mirror ? $xs + $slice : $xs}]
    set y [expr {$flip ? $ybase($side,$row) + $h : $ybase($side,$row)}]
    place $cell $x $y $orient
}

# The upper slices are shifted, so none of their risers meets one from below in the channel.
set shift(low) 0
set shift(high) 8.0
foreach side {low high} slices [list $lower $upper] {
    set xs $shift($side)
    set toward [expr {$side eq "low" ? $ybus_high : $ybus_low}]
    foreach {node drive inputs tap out mirror} $slices {
        foreach row {band_c band_b band_a} {place_row $row $row}
        place_row drive $drive
        place_row tap $tap
        set dedge [gy drive $drive [lindex $size($drive) 1]]

        # Every riser onto a node bus crosses the whole channel, so the nine node wires stay equal.
        set xn [gx $node_x]
        set yfar [gy band_c band_c [expr {[dict get [lindex $size(band_c) 2] mid NODE] + ($side eq "low" ? -0.19 : 0.19)}]]
        vline m3 $xn [expr {min($yfar, $toward)}] [expr {max($yfar, $toward)}]
        via3 $xn $ybus($node)

        foreach riser [lindex $size($drive) 3] {
            lassign $riser net rx ends
            set x [gx $rx]
            if {$net eq "TM"} {
                set ytap [gy tap $tap [lindex $size($tap) 1]]
                vline m3 $x [expr {min([gy drive $drive 0], $ytap)}] [expr {max([gy drive $drive 0], $ytap)}]
            } elseif {[dict exists $inputs $net]} {
                set bus [dict get $inputs $net]
                if {$bus eq "VDD"} {
                    set ytap [gy tap $tap [expr {[lindex $size($tap) 1] - 0.24}]]
                    vline m3 $x [expr {min($dedge, $ytap)}] [expr {max($dedge, $ytap)}]
                    via12 $x $ytap
                } elseif {$bus ne "-"} {
                    set y [expr {$bus in $nodes ? $toward : $ybus($bus) + ($side eq "low" ? 0.21 : -0.21)}]
                    vline m3 $x [expr {min($dedge, $y)}] [expr {max($dedge, $y)}]
                    via3 $x $ybus($bus)
                }
            }
        }
        if {$out ne "rp1"} {pin m3 [gx 3.0] [gy tap $tap [expr {[lindex $size($tap) 1] - 0.2}]] $out}

        # supply straps through the slice, to the wide rails on its own side
        foreach net {VSS VLOC VDD} rx {0.6 1.3 2.0} {
            set x [gx $rx]
            set y0 [expr {$side eq "low" ? $yrail(low,$net) - 0.21 : $yrail(high,$net) + 0.21}]
            set y1 [expr {$net eq "VDD" ? [gy tap $tap 0] : $dedge}]
            vline m3 $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]
            via3 $x $yrail($side,$net)
        }
        foreach row {band_c band_b band_a drive} cell [list band_c band_b band_a $drive] {
            via12 [gx 0.6] [gy $row $cell 0.24]
            via12 [gx 1.3] [gy $row $cell [expr {[lindex $size($cell) 1] - 0.24}]]
        }
        via12 [gx 0.6] [gy tap $tap 0.24]
        via12 [gx 2.0] [gy tap $tap [expr {[lindex $size($tap) 1] - 0.24}]]
        set xs [expr {$xs + $slice}]
    }
}
set mirror 0

# node buses run the full width, so the nine node wires are equally long
foreach bus [concat $nodes {ra1 REF}] {hline m4 $ybus($bus) 0 $right}
foreach bus {RS A0 A2} {pin m4 [expr {$right - 1.0}] $ybus($bus) $bus 0}
pin m4 0.5 $ybus(REF) REF

# wide rails on both sides, joined past the last slice
set xjoin [expr {$right + 0.8}]
foreach rail {VSS VLOC VDD} index {0 1 2} {
    set x [expr {$xjoin + 0.7 * $index}]
    foreach side {low high} {
        rect m4 [expr {$left - 3.0}] [expr {$yrail($side,$rail) - 1.5}] [expr {$right + 3.0}] [expr {$yrail($side,$rail) + 1.5}]
        via3 $x $yrail($side,$rail)
    }
    vline m3 $x [expr {$yrail(low,$rail) - 0.21}] [expr {$yrail(high,$rail) + 0.21}]
    pin m4 [expr {$right - 1.0}] $yrail(high,$rail) $rail
}

# control right of the slices, its rails tied to the joining straps
set ybase(control) $ybase(low,drive)
set xcontrol [expr {$right + 4.0}]
place control $xcontrol $ybase(control)
set ctop [expr {$ybase(control) + [lindex $size(control) 1]}]
foreach y [list [expr {$ybase(control) + 0.24}] [expr {$ctop - 0.24}]] net {VSS VDD} {
    rect m1 [expr {$xjoin - 0.3}] [expr {$y - 0.24}] $xcontrol [expr {$y + 0.24}]
    via12 [expr {$xjoin + ($net eq "VSS" ? 0 : 1.4)}] $y
}
foreach riser [lindex $size(control) 3] {
    lassign $riser net rx ends
    set x [expr {$xcontrol + $rx}]
    if {$ends eq "top"} {
        vline m3 $x $ctop [expr {$ybus($net) + 0.21}]
        via3 $x $ybus($net)
    } elseif {$ends eq "bottom"} {
        pin m3 $x [expr {$ybase(control) + 0.2}] $net
    }
}
foreach bus {E0 E0B E1 E1B EN ENB HUB1 HD1 HUB2 HD2} {
    hline m4 $ybus($bus) [expr {2 * $slice}] [expr {$xcontrol + [lindex $size(control) 0]}]
}

# decoder below the band rows on the left, its rails strapped to the lower wide rails
proc strap_rows {rows} {
    global left ybase size xbase
    foreach {cell rail} $rows {
        set y0 $ybase($cell)
        set y1 [expr {$y0 + [lindex $size($cell) 1]}]
        rect m1 [expr {$left - 2.3}] $y0 $xbase($cell) [expr {$y0 + 0.48}]
        rect m1 [expr {$left - 2.3}] [expr {$y1 - 0.48}] $xbase($cell) $y1
        via12 [expr {$left - 2.0}] [expr {$y0 + 0.24}]
        via12 [expr {$left - ($rail eq "VLOC" ? 1.3 : 0.6)}] [expr {$y1 - 0.24}]
    }
}

set ybase(decoder_drive) [expr {-[lindex $size(decoder_drive) 1] - 3.0}]
set ybase(decoder_logic) [expr {$ybase(decoder_drive) - 14.0 - [lindex $size(decoder_logic) 1]}]

# The drivers' inputs sit right of every decoder output, so the met4 jogs between them never cross.
set first 1e9
foreach riser [lindex $size(decoder_drive) 3] {
    if {[lindex $riser 2] eq "bottom"} {set first [expr {min($first, [lindex $riser 1])}]}
}
array set xbase [list decoder_logic $left decoder_drive [expr {-$first}]]
foreach cell {decoder_drive decoder_logic} {place $cell $xbase($cell) $ybase($cell)}
strap_rows {decoder_drive VLOC decoder_logic VDD}
foreach rail {VSS VLOC VDD} x {2.0 1.3 0.6} {
    vline m3 [expr {$left - $x}] $ybase(decoder_logic) [expr {$yrail(low,$rail) + 0.21}]
    via3 [expr {$left - $x}] $yrail(low,$rail)
}

# band lines: decoder drivers up to the band tracks on both sides, carried out to their risers
set dtop [expr {$ybase(decoder_drive) + [lindex $size(decoder_drive) 1]}]
set ytracks [dict create]
foreach side {low high} {
    foreach {row units} $band_rows {
        foreach channel {bot top} {
            dict for {net y} [dict get [lindex $size($row) 2] $channel] {
                dict lappend ytracks $net [list [gy $row $row $y] [expr {$shift($side) + 0.5}]]
            }
        }
    }
}
set drive_x [dict create]
foreach riser [lindex $size(decoder_drive) 3] {
    lassign $riser net rx ends
    set x [expr {$xbase(decoder_drive) + $rx}]
    if {$ends eq "top"} {
        set ytop $dtop
        foreach track [dict get $ytracks $net] {
            lassign $track y xend
            via2 $x $y
            rect m2 [expr {$x - 0.19}] [expr {$y - 0.115}] $xend [expr {$y + 0.115}]
            set ytop [expr {max($ytop, $y + 0.19)}]
        }
        vline m3 $x $dtop $ytop
    } elseif {$ends eq "bottom"} {
        dict set drive_x $net $x
    }
}

# thermometer lines from the decoder logic, each on its own met4 jog
set ltop [expr {$ybase(decoder_logic) + [lindex $size(decoder_logic) 1]}]
set jog 0
foreach riser [lindex $size(decoder_logic) 3] {
    lassign $riser net rx ends
    set x [expr {$left + $rx}]
    if {$ends eq "top"} {
        set y [expr {$ltop + 1.5 + 0.8 * $jog}]
        incr jog
        set xd [dict get $drive_x $net]
        vline m3 $x $ltop [expr {$y + 0.21}]
        via3 $x $y
        hline m4 $y [expr {min($x, $xd) - 0.21}] [expr {max($x, $xd) + 0.21}]
        via3 $xd $y
        vline m3 $xd [expr {$y - 0.21}] $ybase(decoder_drive)
    } elseif {$ends eq "bottom"} {
        pin m3 $x [expr {$ybase(decoder_logic) + 0.2}] $net
    }
}

# decoupling under the upper rails, left of the slices
set xdecap -60.0
set ydecap [expr {$yrail(high,VSS) - 1.5}]
place decap $xdecap $ydecap
set ytop [expr {$ydecap + [lindex $size(decap) 1] - 0.24}]
foreach {net y} [list VSS [expr {$ydecap + 0.24}] VLOC $ytop] x {1.0 2.0} {
    set x [expr {$xdecap + $x}]
    via12 $x $y
    vline m3 $x [expr {min($y, $yrail(high,$net)) - 0.21}] [expr {max($y, $yrail(high,$net)) + 0.21}]
    via3 $x $yrail(high,$net)
}

# header over the upper rails
place header 0 $ybase(header)
set htop [expr {$ybase(header) + [lindex $size(header) 1]}]
vline m3 0.6 [expr {$yrail(high,VSS) - 0.21}] [expr {$ybase(header) + 0.5}]
via3 0.6 $yrail(high,VSS)
via12 0.6 [expr {$ybase(header) + 0.24}]
vline m3 2.0 [expr {$yrail(high,VDD) - 0.21}] [expr {$htop - 0.05}]
via3 2.0 $yrail(high,VDD)
via12 2.0 [expr {$htop - 0.24}]
foreach riser [lindex $size(header) 3] {
    lassign $riser net rx ends
    if {$net eq "VLOC"} {
        vline m3 $rx [expr {$yrail(high,VLOC) - 0.21}] $ybase(header)
        via3 $rx $yrail(high,VLOC)
    } else {
        pin m3 $rx [expr {$ybase(header) + 0.2}] $net
    }
}

# ports in the order of the schematic
set order {VDD VSS VCTRL VLOC REF SEL OSC_EN PAT BAND3 BAND2 BAND1 BAND0 PA0 PA1 PA2 PB0 PB1 PB2 PC0 PC1 PC2 PREF}
foreach name $order index [lsearch -all $order *] {port $name index [expr {$index + 1}]}

select top cell
puts "ccro [box values]"
drc on
drc check
drc catchup
puts "drc [drc list count total]"
foreach {why places} [drc listall why] {puts "  $why: [llength $places] [lrange $places 0 3]"}
gds write ccro.gds
quit -noprompt
