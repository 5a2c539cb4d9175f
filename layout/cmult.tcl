# ----------------------------------------------------------------
# cmult.tcl  one multiplier drawn from the kit's generators
# ----------------------------------------------------------------
# Coordinates are Magic's internal units of 5 nm.

set schematic {cells/cmult.sp cells/vcii_p.sp cells/vcii_m.sp}
set ports {n nx yin ys_in z zs_in yout ys_out zo zs_out vcm trim3 trim2 trim1 trim0 ib_in ib_out vdda vssa}

file mkdir build/layout
foreach old [glob -nocomplain -directory build/layout *.mag] { file delete $old }
set schematic [lmap path $schematic { file normalize $path }]
cd build/layout
load cmult
snap internal

# ================================================================
# Rules, in internal units
# ================================================================
set finger_max  10.0    ;# um of MOS width per finger
set res_finger  25.0    ;# most um of poly per resistor finger
set gap         100     ;# device to device
set gap_nwell   300     ;# n-well to another device
set gap_wells   480     ;# n-wells on different nets
set gap_mim     240     ;# plate to plate
set clear       60      ;# row edge to the nearest track
set channel_min 400     ;# keeps n-wells of facing rows apart
set pitch       90      ;# track pitch
set track_w     52
set stub_w      30
set via_w       52      ;# via1 drawn with its enclosure
set pad_long    64      ;# the long side of a via1 pad
set jog         83      ;# half the pitch of resistor fingers
set trunk_pitch 90
set trunk_gap   200     ;# rows to the first trunk
set tab_w       100     ;# MIM tab on metal3 or metal4
set tap_w       100     ;# tap diffusion across
set well_w      70      ;# n-well tap diffusion to the tap's box
set well_over   40      ;# n-well of a PMOS run beyond its devices' boxes
set reach       2800    ;# latch-up reach less a margin
set far         100000000

# ================================================================
# Schematic
# ================================================================
proc read_cells {paths} {
    set cells {}
    foreach path $paths {
        set file [open $path]
        set current ""
        foreach line [split [read $file] "\n"] {
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} { continue }
            set head [string tolower [lindex $words 0]]
            if {$head eq ".subckt"} {
                set current [lindex $words 1]
                dict set cells $current [dict create ports [lrange $words 2 end] elements {}]
            } elseif {$head eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string index $head 0] eq "x"} {
                dict with cells $current { lappend elements $words }
            }
        }
        close $file
    }
    return $cells
}

# Kit devices under a subcircuit. Devices of a conveyor are named
# xin_xm1, their inner nets xin.g.
set devices {}
proc flatten {cells cell prefix outer} {
    global devices
    foreach words [dict get $cells $cell elements] {
        set name [lindex $words 0]
        set nodes {}
        set values {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            lappend nets [expr {[dict exists $outer $node] ? [dict get $outer $node] : [string trimleft "$prefix.$node" .]}]
        }
        set full [string trimleft "${prefix}_$name" _]
        if {[dict exists $cells $model]} {
            set inner {}
            foreach port [dict get $cells $model ports] net $nets { dict set inner $port $net }
            flatten $cells $model $full $inner
            continue
        }
        switch -glob $model {
            *nfet*    { set kind nfet }
            *pfet*    { set kind pfet }
            *res_high_po* { set kind res }
            *cap_mim* { set kind mim }
            default   { error "no generator for $name ($model)" }
        }
        if {$kind eq "res" && ![dict exists $values w]} { dict set values w 0.35 }
        if {$kind eq "res" && [dict get $values w] != 0.35} { error "$full: only w = 0.35 is drawn" }
        dict set devices $full [dict create kind $kind model $model nets $nets w [dict get $values w] l [dict get $values l]]
    }
}
set cells [read_cells $schematic]
if {[dict get $cells cmult ports] ne $ports} { error "cmult's pins differ from the list drawn" }
flatten $cells cmult "" [concat {*}[lmap port $ports { list $port $port }]]

# Folded fingers share their inner diffusion, which must lie within the
# latch-up reach of the taps at a device's sides. A transistor whose
# middle stripe would lie farther is drawn as one device per finger, in
# parallel, named NAME_1, NAME_2 and so on, with room for a tap between.
# Each transistor gets its finger count nf here.
dict for {name device} $devices {
    if {[dict get $device kind] ni {nfet pfet}} { continue }
    set nf [expr {int(ceil([dict get $device w] / $finger_max - 1e-9))}]
    if {$nf / 2 * ([dict get $device l] + 0.6) < $reach * 0.005} {
        dict set devices $name nf $nf
        continue
    }
    dict unset devices $name
    for {set k 1} {$k <= $nf} {incr k} {
        dict set devices ${name}_$k [dict replace $device w [expr {[dict get $device w] / double($nf)}] nf 1]
    }
}

# ================================================================
# Resistor banks
# ================================================================
# A bank is one generator call of equal fingers, each finger {top bottom}.
# Neighbouring heads of one net are strapped on metal1.
set banks {}
proc bank {name length fingers members} {
    global banks
    dict set banks $name [dict create l $length fingers $fingers members $members]
}

# fingers through the nets given, the first head on top
proc chain {nets} {
    set fingers {}
    for {set k 1} {$k < [llength $nets]} {incr k} {
        set a [lindex $nets [expr {$k - 1}]]
        set b [lindex $nets $k]
        lappend fingers [expr {$k % 2 ? [list $a $b] : [list $b $a]}]
    }
    return $fingers
}

proc finger_count {length} {
    global res_finger
    set count [expr {int(ceil($length / $res_finger - 1e-9))}]
    return [expr {$count > 1 ? $count + $count % 2 : 1}]
}

# ---- R2 and R3 array ------------------------------------------------
# Each group sits in two runs mirrored about the centre, R2 in the
# middle, so every group's centroid is the array's. A run goes from
# the outer end inwards on the left and outwards on the right.
set groups {t0 xt0_ t1 xt1_ t2 xt2_ t3 xt3_ r3 xr3_ r2 xr2_}
set units {}
foreach {group prefix} $groups {
    set members [lsort -dictionary [lmap name [dict keys $devices] { expr {[string match $prefix* $name] ? $name : [continue]} }]]
    dict set units $group $members
}
set unit_l [dict get $devices xr2_1 l]
set left {}
set right {}
foreach {group prefix} $groups {
    set members [dict get $units $group]
    set half [expr {[llength $members] / 2}]
    set first [lrange $members 0 [expr {$half - 1}]]
    set second [lrange $members $half end]
    set nets [lmap unit $first { lindex [dict get $devices $unit nets] 0 }]
    lappend nets [lindex [dict get $devices [lindex $first end] nets] 1]
    lappend left {*}[chain $nets]
    set nets [lmap unit $second { lindex [dict get $devices $unit nets] 0 }]
    lappend nets [lindex [dict get $devices [lindex $second end] nets] 1]
    set right [concat [chain $nets] $right]
}
foreach unit [concat {*}[dict values $units]] {
    if {[dict get $devices $unit l] != $unit_l} { error "$unit differs from the array's unit" }
}
bank array $unit_l [concat {{vssa vssa}} $left $right {{vssa vssa}}] [concat {*}[dict values $units]]

# ---- matched banks ---------------------------------------------------
# xin's degeneration resistors set its current gain by their ratio, so
# each polarity's Y and X resistors share one bank of equal fingers,
# each split into parts of an even finger count in the order listed
# (Y X Y Y X Y for the NMOS side, Y X Y for the PMOS side: both
# centroids at the bank's middle), with a dummy at each end.
set matched {
    xin_xrp {xin_xrpy xin_xrpx xin_xrpy}
    xin_xrn {xin_xrny xin_xrnx xin_xrny xin_xrny xin_xrnx xin_xrny}
}

# the nets through a resistor's fingers, its ends outermost
proc series {name count} {
    global devices
    lassign [dict get $devices $name nets] a b
    set nets [list $a]
    for {set k 1} {$k < $count} {incr k} { lappend nets $name.$k }
    return [lappend nets $b]
}

foreach {name order} $matched {
    set lengths {}
    foreach device [lsort -unique $order] {
        set count [finger_count [dict get $devices $device l]]
        set parts [llength [lsearch -all -exact $order $device]]
        if {$count % (2 * $parts)} { error "$device: $count fingers do not make $parts even parts" }
        lappend lengths [expr {double([dict get $devices $device l]) / $count}]
        dict set rest $device [series $device $count]
        dict set step $device [expr {$count / $parts}]
    }
    if {[llength [lsort -unique -real $lengths]] != 1} { error "$name: fingers of unequal length $lengths" }
    set fingers {{vssa vssa}}
    foreach device $order {
        set nets [dict get $rest $device]
        lappend fingers {*}[chain [lrange $nets 0 [dict get $step $device]]]
        dict set rest $device [lrange $nets [dict get $step $device] end]
    }
    bank $name [lindex $lengths 0] [lappend fingers {vssa vssa}] [lsort -unique $order]
}

# ---- other resistors --------------------------------------------
# Rs is one bank of its two units, each other resistor a bank of its own.
bank xrs [dict get $devices xrs1 l] [chain {c rs1 yin}] {xrs1 xrs2}
set banked [concat {*}[lmap spec [dict values $banks] { dict get $spec members }]]
dict for {name device} $devices {
    if {[dict get $device kind] ne "res" || $name in $banked} { continue }
    set count [finger_count [dict get $device l]]
    bank $name [expr {double([dict get $device l]) / $count}] [chain [series $name $count]] [list $name]
}

# ================================================================
# Placement plan
# ================================================================
# Rows bottom up, in pairs about a channel: even rows face up, odd rows
# face down.
set rows {
    {xin_xrp xout_xrpy xout_xrpi xout_xrpd xout_xrpo xin_xrz xrs xrd1}
    {xin_xcpy xin_xmpy xin_xmpx xin_xcpx_1 xin_xcpx_2 xin_xm3 xin_xm4 xin_xm8 xin_xm9 xin_xm10}
    {xin_xrn xout_xrny xout_xrni xout_xrnd xout_xrno xout_xrz xrcn}
    {xin_xm1 xin_xm2 xin_xmny xin_xmnx xin_xcny xin_xcnx_1 xin_xcnx_2}
    {xsw3 xsw2 xsw1 xsw0 array xout_xmb xout_xmt1 xout_xm3 xout_xm4}
    {xout_xmt4 xout_xcpy xout_xmpy xout_xmpi xout_xcpi xout_xcny xout_xcni}
    {xin_xm6 xin_xm7 xin_xmt4 xin_xcg xin_xmb xin_xmt1 xin_xmt3 xout_xm1 xout_xmny xout_xmni xout_xmt3}
    {xout_xm2 xout_xm6 xout_xm7 xout_xcgn xout_xmnd xout_xmno xout_xcgp xout_xmpd xout_xmpo xout_xm8 xout_xm9 xout_xm10}
}

# MIM plates stand in two columns over the rows, each with its tabs
# out to the trunks on its own side.
set mim_columns {
    left  {xc1a xc1b xc1c xc1d}
    right {xcd1 xcn xin_xcc xout_xcc xout_xcpd xout_xcpo xout_xcnd xout_xcno}
}

# ================================================================
# Helpers
# ================================================================
proc um {units} { return [format %.2f [expr {$units * 0.005}]] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Cuts go in last, since paint laid over a contact replaces it.
set cuts {}
proc cut {layer x y} {
    set h [expr {[dict get {mcon 34 via1 52 via2 56 via3 64} $layer] / 2}]
    cut_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc cut_box {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc centre {a b} { return [expr {($a + $b) / 2}] }

# Rectangles of a generated cell by layer, from its .mag file.
set shapes {}
proc read_cell {cell} {
    global shapes
    if {[dict exists $shapes $cell]} { return [dict get $shapes $cell] }
    writeall force $cell
    set found {}
    set layer ""
    set file [open $cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend found $layer [list $a $b $c $d]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+)} $line -> a b]} {
            dict set found fixed [list $a $b]
        }
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+)} $line -> a b]} {
            set low [lookup $found low [list $a $b]]
            dict set found low [list [expr {min($a, [lindex $low 0])}] [expr {min($b, [lindex $low 1])}]]
        }
    }
    close $file
    dict set shapes $cell $found
    return $found
}

# a dictionary's entry, or a default where it has none
proc lookup {values key {default {}}} {
    return [expr {[dict exists $values $key] ? [dict get $values $key] : $default}]
}

proc touching {rect rects} {
    lassign $rect a b c d
    foreach other $rects {
        lassign $other e f g h
        if {$a < $g && $e < $c && $b < $h && $f < $d} { return 1 }
    }
    return 0
}

# ================================================================
# Generation
# ================================================================
# Each instance is made below the drawing and moved into place later.
# made: cell, translation tx ty, flips fx fy, and bounding box in the cell.
set made {}
set kinds {}
proc generate {inst kit params} {
    global made kinds
    set p [sky130::${kit}_defaults]
    foreach {key value} $params { dict set p $key $value }
    set before [cellname list children cmult]
    # Magic will not place a copy of a cell exactly over another one.
    set y [expr {-400000 - 20000 * [dict size $made]}]
    box values 0 $y 0 $y
    magic::gencell sky130::$kit $inst {*}$p
    set fresh [lmap cell [cellname list children cmult] { expr {$cell in $before ? [continue] : $cell} }]
    if {[llength $fresh]} { dict set kinds "$kit $params" [lindex $fresh 0] }
    set cell [dict get $kinds "$kit $params"]
    # A cell without a fixed box is placed by its lower left corner.
    set r [read_cell $cell]
    lassign [dict get $r [expr {[dict exists $r fixed] ? "fixed" : "low"}]] fx fy
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set tx [expr {-$fx}]
    set ty [expr {$y - $fy}]
    dict set made $inst [dict create cell $cell tx $tx ty $ty fx 0 fy 0 \
        x1 [expr {$x1 - $tx}] y1 [expr {$y1 - $ty}] x2 [expr {$x2 - $tx}] y2 [expr {$y2 - $ty}]]
}

proc width_of {inst} {
    global made taps tap_w well_w
    if {[dict exists $taps $inst]} {
        return [expr {[dict get $taps $inst well] eq "n" ? $tap_w + 2 * $well_w : $tap_w}]
    }
    return [expr {[dict get $made $inst x2] - [dict get $made $inst x1]}]
}

proc height_of {inst} {
    global made taps
    if {[dict exists $taps $inst]} { return 0 }
    return [expr {[dict get $made $inst y2] - [dict get $made $inst y1]}]
}

# Move an instance so that its bounding box starts at x y.
proc place {inst x y} {
    global made
    set m [dict get $made $inst]
    set tx [expr {[dict get $m fx] ? $x + [dict get $m x2] : $x - [dict get $m x1]}]
    set ty [expr {[dict get $m fy] ? $y + [dict get $m y2] : $y - [dict get $m y1]}]
    set dx [expr {$tx - [dict get $m tx]}]
    set dy [expr {$ty - [dict get $m ty]}]
    select cell $inst
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    dict set made $inst tx $tx
    dict set made $inst ty $ty
}

# Mirror an instance within its own box, left to right (x) or upside
# down (y).
proc flip {inst axis} {
    global made
    set m [dict get $made $inst]
    if {[dict get $m f$axis]} { return }
    select cell $inst
    if {$axis eq "x"} { sideways } else { upsidedown }
    dict set made $inst t$axis [expr {[dict get $m ${axis}1] + [dict get $m ${axis}2] + [dict get $m t$axis]}]
    dict set made $inst f$axis 1
}

proc to_parent {inst x y} {
    global made
    set m [dict get $made $inst]
    set x [expr {[dict get $m fx] ? -$x : $x}]
    set y [expr {[dict get $m fy] ? -$y : $y}]
    return [list [expr {$x + [dict get $m tx]}] [expr {$y + [dict get $m ty]}]]
}

# transistors and MIM plates, then the resistor banks
dict for {name device} $devices {
    dict with device {
        switch $kind {
            nfet - pfet { generate $name sky130_fd_pr__${kind}_g5v0d10v5 [list w [expr {$w / double($nf)}] l $l nf $nf topc 1 botc 0 guard 0] }
            mim { generate $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l wmax [expr {max($w, 30.0)}] lmax [expr {max($l, 30.0)}]] }
        }
    }
}
dict for {name spec} $banks {
    generate $name sky130_fd_pr__res_high_po_0p35 [list l [format %.4f [dict get $spec l]] nx [llength [dict get $spec fingers]]]
}

set in_rows [concat {*}$rows]
foreach inst [dict keys $made] {
    set kind [dict get [lookup $devices $inst {kind res}] kind]
    if {$kind ne "mim" && [llength [lsearch -all -exact $in_rows $inst]] != 1} { error "$inst must stand in exactly one row" }
}
set placed_devices [concat [dict keys $made] {*}[lmap spec [dict values $banks] { dict get $spec members }]]
dict for {name device} $devices {
    if {$name ni $placed_devices} { error "$name is not drawn" }
}

# ================================================================
# Pins
# ================================================================
# A pin is {net x y how}: a via1 pad at x y on the device's metal1,
# from which a metal2 stub rises. how is stripe, gate, ring, head or
# jog (a bottom head, whose stub rises half a finger pitch to the side).
proc ring_corner {r} {
    set taps [concat [lookup $r mvpsubdiffcont] [lookup $r mvnsubdiffcont] [lookup $r psubdiffcont]]
    set x [lindex [lsort -integer -index 0 $taps] 0]
    set y [lindex [lsort -integer -index 3 $taps] end]
    return [list [centre [lindex $x 0] [lindex $x 2]] [centre [lindex $y 1] [lindex $y 3]]]
}

proc pins_of {inst draw} {
    global devices banks made
    set r [read_cell [dict get $made $inst cell]]
    set pins {}
    if {[dict exists $devices $inst] && [dict get $devices $inst kind] in {nfet pfet}} {
        lassign [dict get $devices $inst nets] d g s b
        set diffc [concat [lookup $r mvndiffc] [lookup $r mvpdiffc]]
        set stripes {}
        set gates {}
        foreach v [lookup $r viali] {
            if {[touching $v [lookup $r polycont]]} { lappend gates $v } elseif {[touching $v $diffc]} { lappend stripes $v }
        }
        set k 0
        foreach v [lsort -integer -index 0 $stripes] {
            lassign $v x1 y1 x2 y2
            lappend pins [list [expr {$k % 2 ? $s : $d}] {*}[to_parent $inst [centre $x1 $x2] [expr {$y2 + 12 - 68}]] stripe]
            incr k
        }
        # every gate pad joined by one metal1 bar
        set gates [lsort -integer -index 0 $gates]
        lassign [lindex $gates 0] x1 y1 x2 y2
        lassign [to_parent $inst [expr {[lindex $gates 0 0] - 12}] [expr {$y1 - 6}]] ax ay
        lassign [to_parent $inst [expr {[lindex $gates end 2] + 12}] [expr {$y2 + 6}]] bx by
        if {$draw} { paint_box m1 $ax $ay $bx $by }
        lappend pins [list $g {*}[to_parent $inst [centre $x1 $x2] [centre $y1 $y2]] gate]
    } elseif {[dict exists $banks $inst]} {
        set fingers [dict get $banks $inst fingers]
        set heads {}
        foreach v [lookup $r viali] {
            if {[touching $v [lookup $r xpolycontact]]} { lappend heads $v }
        }
        set tops [lsort -integer -index 0 [lmap v $heads { expr {[lindex $v 1] > 0 ? $v : [continue]} }]]
        set bottoms [lsort -integer -index 0 [lmap v $heads { expr {[lindex $v 1] < 0 ? $v : [continue]} }]]
        if {[llength $tops] != [llength $fingers]} { error "$inst: [llength $tops] heads for [llength $fingers] fingers" }
        # a dummy finger has one net on both heads: a metal1 bar along it
        foreach finger $fingers top $tops bottom $bottoms {
            if {$draw && [lindex $finger 0] eq [lindex $finger 1]} {
                set x [centre [lindex $top 0] [lindex $top 2]]
                lassign [to_parent $inst [expr {$x - 25}] [lindex $bottom 1]] ax ay
                lassign [to_parent $inst [expr {$x + 25}] [lindex $top 3]] bx by
                paint_box m1 $ax $ay $bx $by
            }
        }
        # strap groups: runs of neighbouring heads on one side with one net
        set groups {}
        foreach side {0 1} rects [list $tops $bottoms] {
            set last ""
            foreach finger $fingers rect $rects {
                set net [lindex $finger $side]
                if {$net eq $last} { lset groups end [linsert [lindex $groups end] end $rect] } else { lappend groups [list $net $side $rect] }
                set last $net
            }
        }
        foreach group $groups {
            lassign $group net side
            set rects [lrange $group 2 end]
            if {[llength $rects] > 1} {
                lassign [lindex $rects 0] x1 y1 x2 y2
                set mid [centre $y1 $y2]
                lassign [to_parent $inst [expr {$x1 - 6}] [expr {$mid - 25}]] ax ay
                lassign [to_parent $inst [expr {[lindex $rects end 2] + 6}] [expr {$mid + 25}]] bx by
                if {$draw} { paint_box m1 $ax $ay $bx $by }
            }
            lassign [lindex $rects 0] x1 y1 x2 y2
            if {$side == 0} {
                lappend pins [list $net {*}[to_parent $inst [centre $x1 $x2] [expr {$y2 - 26}]] head]
            } elseif {[lindex $fingers [lsearch -exact $bottoms [lindex $rects 0]] 0] ne $net} {
                lappend pins [list $net {*}[to_parent $inst [centre $x1 $x2] [expr {$y1 + 26}]] jog]
            }
        }
        lappend pins [list vssa {*}[to_parent $inst {*}[ring_corner $r]] ring]
    }
    return $pins
}

# ================================================================
# Rows
# ================================================================
# Transistors carry no rings of their own. Each run of NMOS starts with
# a substrate tap on vssa, and each run of PMOS of one body net starts
# with an n-well tap, in a well that joins the devices' wells.
set taps {}
proc class_of {inst} {
    global devices taps
    if {[dict exists $taps $inst]} {
        return [expr {[dict get $taps $inst well] eq "n" ? "pfet:[dict get $taps $inst net]" : "nfet"}]
    }
    switch [dict get [lookup $devices $inst {kind other}] kind] {
        pfet    { return "pfet:[lindex [dict get $devices $inst nets] 3]" }
        nfet    { return nfet }
        default { return other }
    }
}

proc spacing {left right} {
    global gap gap_nwell gap_wells
    if {$left eq ""} { return 0 }
    set a [class_of $left]
    set b [class_of $right]
    set pa [string match pfet:* $a]
    set pb [string match pfet:* $b]
    if {$pa && $pb} { return [expr {$a eq $b ? 0 : $gap_wells}] }
    if {$pa || $pb} { return $gap_nwell }
    return $gap
}

# x of every instance; rows start at x = 0. A tap opens every run of
# transistors, and more follow so that no diffusion lies farther than
# the latch-up reach from one. put_tap adds one after the item
# "before", at the running x of the row.
proc put_tap {class before} {
    global taps
    upvar x x reached reached items items row_x row_x
    set tap tap[dict size $taps]
    dict set taps $tap [expr {$class eq "nfet" ? {net vssa well p} : [list net [string range $class 5 end] well n]}]
    set x [expr {$x + [spacing $before $tap]}]
    dict set row_x $tap $x
    set reached [expr {$x + [width_of $tap] / 2}]
    set x [expr {$x + [width_of $tap]}]
    lappend items $tap
    return $tap
}

set row_width 0
set row_heights {}
set index 0
foreach row $rows {
    set items {}
    set x 0
    set height 0
    set reached -$far
    foreach inst $row {
        set class [class_of $inst]
        set last [lindex $items end]
        set ahead [expr {$x + [spacing $last $inst] + [width_of $inst]}]
        if {$class ne "other" && ($last eq "" || [class_of $last] ne $class || $ahead - $reached > $reach)} {
            set last [put_tap $class $last]
        }
        set x [expr {$x + [spacing $last $inst]}]
        dict set row_x $inst $x
        set x [expr {$x + [width_of $inst]}]
        set height [expr {max($height, [height_of $inst])}]
        lappend items $inst
        if {$class ne "other" && $x - $reached > $reach} {
            put_tap $class $inst
        }
    }
    lset rows $index $items
    set row_width [expr {max($row_width, $x)}]
    lappend row_heights $height
    puts "row: [um $x] x [um $height] um, $items"
    incr index
}

# A tap column as tall as its row, its pin at the channel end.
proc draw_tap {tap x base height up draw} {
    global taps tap_w well_w
    set yb [expr {$base + 60}]
    set yt [expr {$base + $height - 60}]
    if {[dict get $taps $tap well] eq "n"} {
        set x [expr {$x + $well_w}]
        set type mvnsubdiff
    } else {
        set type mvpsubdiff
    }
    set mid [expr {$x + $tap_w / 2}]
    if {$draw} {
        paint_box $type $x $yb [expr {$x + $tap_w}] $yt
        paint_box locali [expr {$mid - 17}] [expr {$yb + 8}] [expr {$mid + 17}] [expr {$yt - 8}]
        cut_box ${type}cont [expr {$mid - 17}] [expr {$yb + 24}] [expr {$mid + 17}] [expr {$yt - 24}]
    }
    return [list [dict get $taps $tap net] $mid [expr {$up ? $yt - 40 : $yb + 40}] ring]
}

# Rows go in pairs about one channel: the lower row faces up, the upper
# row is turned upside down to face it. Pins need the final x only, so
# the first pass places each row at a height of its own.
proc place_row {index base draw} {
    global rows row_heights made banks taps row_x well_over
    set pins {}
    # one n-well over each run of PMOS on one body net, the generators'
    # own wells being too tight for thick-oxide devices
    set run ""
    foreach inst [concat [lindex $rows $index] {{}}] {
        set class [expr {$inst eq "" ? "" : [class_of $inst]}]
        if {$run ne "" && $class ne [lindex $run 0]} {
            lassign $run class_run x1 x2
            set top [expr {$base + [lindex $row_heights $index]}]
            if {$draw} { paint_box nwell [expr {$x1 - $well_over}] [expr {$base - $well_over}] [expr {$x2 + $well_over}] [expr {$top + $well_over}] }
            set run ""
        }
        if {[string match pfet:* $class]} {
            set x1 [dict get $row_x $inst]
            set x2 [expr {$x1 + [width_of $inst]}]
            set run [expr {$run eq "" ? [list $class $x1 $x2] : [lreplace $run 2 2 $x2]}]
        }
    }
    foreach inst [lindex $rows $index] {
        if {[dict exists $taps $inst]} {
            lappend pins [draw_tap $inst [dict get $row_x $inst] $base [lindex $row_heights $index] [expr {$index % 2 == 0}] $draw]
            continue
        }
        place $inst [dict get $row_x $inst] $base
        if {$index % 2} { flip $inst y }
        lappend pins {*}[pins_of $inst $draw]
    }
    return $pins
}

set row_pins {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    lappend row_pins [place_row $index [expr {400000 + 40000 * $index}] 0]
}

# ================================================================
# Nets that leave their channel
# ================================================================
# MIM terminals: top plate then bottom plate
set plates {}
foreach {side names} $mim_columns {
    foreach name $names {
        dict set plates $name $side
        foreach net [dict get $devices $name nets] { dict lappend mim_nets $net $side }
    }
}
dict for {name device} $devices {
    if {[dict get $device kind] eq "mim" && ![dict exists $plates $name]} { error "$name has no column" }
}

# Pins seen only once in the whole drawing (inner straps) need no track.
set count {}
foreach pins $row_pins { foreach pin $pins { dict incr count [lindex $pin 0] } }
set channel_nets {}
set index 0
foreach pins $row_pins {
    foreach pin $pins {
        if {[dict get $count [lindex $pin 0]] > 1 || [lindex $pin 0] in $ports || [dict exists $mim_nets [lindex $pin 0]]} {
            dict lappend channel_nets [lindex $pin 0] [expr {$index / 2}]
        }
    }
    incr index
}

# A net gets a trunk when it has pins in two channels or a MIM plate.
set trunk_side {}
dict for {net channels} $channel_nets {
    set channels [lsort -unique $channels]
    dict set channel_nets $net $channels
    if {[dict exists $mim_nets $net]} {
        set sides [lsort -unique [dict get $mim_nets $net]]
        if {[llength $sides] > 1} { error "$net has plates in both columns" }
        dict set trunk_side $net [lindex $sides 0]
    } elseif {[llength $channels] > 1} {
        set xs {}
        foreach pins $row_pins { foreach pin $pins { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } } }
        set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        dict set trunk_side $net [expr {$mean < $row_width / 2 ? "left" : "right"}]
    }
}
dict for {net sides} $mim_nets {
    if {![dict exists $channel_nets $net]} { error "$net reaches only MIM plates" }
}

# ================================================================
# Tracks
# ================================================================
# Nets of the lower row alone take the lower band, of the upper row
# alone the upper band, and nets of both rows the middle band. There a
# rising stub must end below a falling stub beside it, which orders
# the middle tracks. A net with a trunk runs out to its side.
proc stub_x {pin} {
    global jog
    return [expr {[lindex $pin 3] eq "jog" ? [lindex $pin 1] + $jog : [lindex $pin 1]}]
}

# first line at or above lowest where the span is free
proc fit {linesVar lo hi lowest} {
    upvar $linesVar lines
    for {set line $lowest} {1} {incr line} {
        set clash [lmap span [lookup $lines $line] { expr {$lo < [lindex $span 1] + 100 && [lindex $span 0] < $hi + 100 ? 1 : [continue]} }]
        if {![llength $clash]} {
            dict lappend lines $line [list $lo $hi]
            return $line
        }
    }
}

set channels {}
for {set index 0} {$index < [llength $rows]} {incr index 2} {
    set rising [lindex $row_pins $index]
    set falling [expr {$index + 1 < [llength $rows] ? [lindex $row_pins [expr {$index + 1}]] : {}}]
    set here [expr {$index / 2}]
    set spans {}
    set sides {}
    foreach pins [list $rising $falling] side {1 2} {
        foreach pin $pins {
            set net [lindex $pin 0]
            if {![dict exists $channel_nets $net] || $here ni [dict get $channel_nets $net]} { continue }
            set x [stub_x $pin]
            lassign [lookup $spans $net [list $x $x]] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            dict set sides $net [expr {[lookup $sides $net 0] | $side}]
        }
    }
    dict for {net span} $spans {
        lassign $span lo hi
        if {[dict exists $trunk_side $net]} {
            if {[dict get $trunk_side $net] eq "left"} { set lo -$far } else { set hi $far }
        }
        dict set spans $net [list [expr {$lo - 60}] [expr {$hi + 60}]]
    }
    set band {}
    dict for {net side} $sides { dict lappend band [lindex {- lower upper middle} $side] $net }

    # middle order: net a below net b
    set below {}
    foreach net [lookup $band middle] { dict set below $net {} }
    foreach a $rising {
        foreach b $falling {
            set na [lindex $a 0]
            set nb [lindex $b 0]
            if {$na ne $nb && [dict exists $below $na] && [dict exists $below $nb] && abs([stub_x $a] - [stub_x $b]) < 80} {
                dict lappend below $nb $na
            }
        }
    }
    set slots {}
    set offset 0
    foreach name {lower middle upper} {
        set lines {}
        set nets [lsort -command {apply {{a b} { upvar spans s; expr {[lindex [dict get $s $a] 0] - [lindex [dict get $s $b] 0]}}}} [lookup $band $name]]
        set placed {}
        while {[llength $nets]} {
            set ready [lmap net $nets {
                set waiting [lmap other [lookup $below $net] { expr {$other in $placed ? [continue] : $other} }]
                expr {[llength $waiting] ? [continue] : $net}
            }]
            if {![llength $ready]} { error "channel [expr {$index / 2}]: stubs of $nets cross in a cycle" }
            foreach net $ready {
                set lowest 0
                foreach other [lookup $below $net] { set lowest [expr {max($lowest, [dict get $slots $other] - $offset + 1)}] }
                lassign [dict get $spans $net] lo hi
                dict set slots $net [expr {$offset + [fit lines $lo $hi $lowest]}]
                lappend placed $net
            }
            set nets [lmap net $nets { expr {$net in $ready ? [continue] : $net} }]
        }
        incr offset [dict size $lines]
    }
    lappend channels [dict create spans $spans slots $slots count $offset]
    puts "channel: $offset tracks, [dict size $spans] nets"
}

# ================================================================
# Heights
# ================================================================
# Rows back to back keep n-wells apart.
set wells [lmap row $rows { expr {[lsearch -glob [lmap inst $row { class_of $inst }] pfet:*] >= 0} }]
set y 0
set bases {}
set index 0
foreach channel $channels {
    lappend bases $y
    set top [expr {$y + [lindex $row_heights [expr {2 * $index}]]}]
    dict set channel first [expr {$top + $clear + $track_w / 2}]
    set y [expr {$top + max($channel_min, 2 * $clear + ([dict get $channel count] - 1) * $pitch + $track_w)}]
    if {2 * $index + 1 < [llength $rows]} {
        lappend bases $y
        set y [expr {$y + [lindex $row_heights [expr {2 * $index + 1}]]}]
        set pair [lrange $wells [expr {2 * $index + 1}] [expr {2 * $index + 2}]]
        set y [expr {$y + [lindex [list $gap $gap_nwell $gap_wells] [tcl::mathop::+ {*}$pair]]}]
    }
    lset channels $index $channel
    incr index
}
set rows_top $y

proc track_y {channel net} {
    global pitch
    return [expr {[dict get $channel first] + [dict get $channel slots $net] * $pitch}]
}

# ---- final places --------------------------------------------------------
set row_pins {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    lappend row_pins [place_row $index [lindex $bases $index] 1]
}

# ---- MIM columns ---------------------------------------------------------
# Bottom tab on metal3 at a quarter of the plate's height, top tab on
# metal4 at three quarters, both out to the trunks.
set tabs {}
foreach {side names} $mim_columns {
    set y 0
    foreach name $names {
        set x [expr {$side eq "left" ? 0 : $row_width - [width_of $name]}]
        place $name $x $y
        if {$side eq "right"} { flip $name x }
        set h [height_of $name]
        lassign [dict get $devices $name nets] upper lower
        lappend tabs [list $name $upper m4 [expr {$y + 3 * $h / 4}]] [list $name $lower m3 [expr {$y + $h / 4}]]
        set y [expr {$y + $h + $gap_mim}]
    }
}

# ================================================================
# Trunks
# ================================================================
# Trunks of one side share a column where their spans leave room.
set trunk_spans {}
foreach channel $channels {
    dict for {net slot} [dict get $channel slots] {
        if {![dict exists $trunk_side $net]} { continue }
        dict lappend trunk_spans $net [track_y $channel $net]
    }
}
foreach tab $tabs {
    lassign $tab name net layer y
    dict lappend trunk_spans $net $y [expr {$y - 100}]
}
set trunk_x {}
foreach side {left right} {
    set columns {}
    set order [lmap net [dict keys $trunk_spans] { expr {[dict get $trunk_side $net] eq $side ? $net : [continue]} }]
    foreach net [lsort -command {apply {{a b} { upvar trunk_spans s; expr {[tcl::mathfunc::min {*}[dict get $s $a]] - [tcl::mathfunc::min {*}[dict get $s $b]]}}}} $order] {
        set lo [expr {[tcl::mathfunc::min {*}[dict get $trunk_spans $net]] - 100}]
        set hi [expr {[tcl::mathfunc::max {*}[dict get $trunk_spans $net]] + 100}]
        set column 0
        while {$column < [llength $columns] && [lindex $columns $column] + 100 > $lo} { incr column }
        if {$column == [llength $columns]} { lappend columns $hi } else { lset columns $column $hi }
        set offset [expr {$trunk_gap + $column * $trunk_pitch}]
        dict set trunk_x $net [expr {$side eq "left" ? -$offset : $row_width + $offset}]
    }
}

# ================================================================
# Wiring
# ================================================================
# Stubs on metal2, tracks on metal1, trunks on metal2, plate tabs on
# metal3 and metal4.
proc via1_pad {x y m1_along m2_along} {
    global via_w pad_long
    foreach layer {m1 m2} along [list $m1_along $m2_along] {
        set w [expr {($along eq "x" ? $pad_long : $via_w) / 2}]
        set h [expr {($along eq "x" ? $via_w : $pad_long) / 2}]
        paint_box $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    }
    cut via1 $x $y
}

set landings {}
set index 0
foreach channel $channels {
    # ---- tracks ----
    dict for {net span} [dict get $channel spans] {
        lassign $span lo hi
        if {[dict exists $trunk_x $net]} {
            if {[dict get $trunk_side $net] eq "left"} {
                set lo [expr {[dict get $trunk_x $net] - 60}]
            } else {
                set hi [expr {[dict get $trunk_x $net] + 60}]
            }
        }
        set ty [track_y $channel $net]
        paint_box m1 $lo [expr {$ty - $track_w / 2}] $hi [expr {$ty + $track_w / 2}]
        if {[dict exists $trunk_x $net]} { via1_pad [dict get $trunk_x $net] $ty x y }
        dict lappend track_at $net [list $lo $ty]
    }
    # ---- stubs ----
    foreach pin [concat [lindex $row_pins [expr {2 * $index}]] [lindex $row_pins [expr {2 * $index + 1}]]] {
        lassign $pin net x y how
        if {![dict exists $channel spans $net]} { continue }
        set ty [track_y $channel $net]
        set h [expr {$stub_w / 2}]
        switch $how {
            stripe { via1_pad $x $y y y }
            gate   { via1_pad $x $y x y }
            head   { via1_pad $x $y y y }
            ring {
                paint_box m1 [expr {$x - 23}] [expr {$y - 23}] [expr {$x + 23}] [expr {$y + 23}]
                cut mcon $x $y
                via1_pad $x $y y y
            }
            jog {
                via1_pad $x $y y y
                paint_box m2 $x [expr {$y - $pad_long / 2}] [expr {$x + $jog + $h}] [expr {$y + $pad_long / 2}]
                set x [expr {$x + $jog}]
            }
        }
        paint_box m2 [expr {$x - $h}] $y [expr {$x + $h}] $ty
        dict lappend landings "$ty $net" $x
    }
    incr index
}

# ---- landings ----
# Stubs of one net that land close together share a bridged pad, and
# one cut where their cuts would crowd.
dict for {key xs} $landings {
    set ty [lindex $key 0]
    set last ""
    foreach x [lsort -integer -unique $xs] {
        if {$last ne "" && $x - $last < 100} {
            paint_box m2 $last [expr {$ty - $via_w / 2}] $x [expr {$ty + $via_w / 2}]
            if {$x - $last < 70} { continue }
        }
        via1_pad $x $ty x x
        set last $x
    }
}

# ---- trunks ----
# Trunks are as wide as the widest via pad on them, so that two pads
# of one net close together leave no notch.
dict for {net x} $trunk_x {
    set ys [dict get $trunk_spans $net]
    set h 28
    paint_box m2 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - 40}] [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]
}

# ---- MIM tabs ----
foreach tab $tabs {
    lassign $tab name net layer y
    set tx [dict get $trunk_x $net]
    set left [expr {[dict get $plates $name] eq "left"}]
    set r [read_cell [dict get $made $name cell]]
    set edge [lindex [to_parent $name [tcl::mathfunc::min {*}[lmap v [lookup $r metal3] { lindex $v 0 }]] 0] 0]
    set inside [lindex [to_parent $name [expr {[tcl::mathfunc::min {*}[lmap v [lookup $r mimcapcontact] { lindex $v 0 }]] + 100}] 0] 0]
    set out [expr {$left ? -50 : 50}]
    set h [expr {$tab_w / 2}]
    if {$layer eq "m3"} {
        paint_box m3 [expr {$tx + $out}] [expr {$y - $h}] $edge [expr {$y + $h}]
        paint_box m2 [expr {$tx - 28}] [expr {$y - 37}] [expr {$tx + 28}] [expr {$y + 37}]
        cut via2 $tx $y
    } else {
        paint_box m4 [expr {$tx + $out}] [expr {$y - $h}] $inside [expr {$y + $h}]
        paint_box m3 [expr {$tx - 50}] [expr {$y - 150}] [expr {$tx + 50}] [expr {$y + 50}]
        paint_box m2 [expr {$tx - 28}] [expr {$y - 137}] [expr {$tx + 28}] [expr {$y - 63}]
        cut via3 $tx $y
        cut via2 $tx [expr {$y - 100}]
    }
}

# ---- cuts ----
foreach entry $cuts {
    paint_box {*}$entry
}

# ================================================================
# Ports
# ================================================================
# Each port is labelled on metal1 near the left end of its first track.
set number 0
foreach port $ports {
    incr number
    lassign [lindex [dict get $track_at $port] 0] x y
    box values [expr {$x + 40}] $y [expr {$x + 40}] $y
    label $port c m1
    port make $number
}

# ================================================================
# Output
# ================================================================
select top cell
lassign [box values] x1 y1 x2 y2
puts "cmult: [um [expr {$x2 - $x1}]] x [um [expr {$y2 - $y1}]] um, [um [expr {$row_width}]] um rows to [um $rows_top] um, [dict size $made] generated cells, [dict size $trunk_x] trunks"
save cmult
writeall force
gds write cmult.gds
quit -noprompt
