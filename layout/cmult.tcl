# ----------------------------------------------------------------
# cmult.tcl  one multiplier drawn from the kit's generators
# ----------------------------------------------------------------
# Coordinates are Magic's internal units of 5 nm.

file mkdir build/layout
foreach old [glob -nocomplain -directory build/layout *.mag] { file delete $old }
cd build/layout
load cmult
snap internal

# ================================================================
# Devices
# ================================================================
# nfet and pfet nets are d g s b, res nets are the two ends (body on
# vssa), mim nets are top plate then bottom plate.
set devices {}
proc dev {name kind nets size} {
    global devices
    dict set devices $name [dict create kind $kind nets $nets size $size]
}

# ---- xin, vcii_p ---------------------------------------------------
dev xin_xmb   nfet {ib_in ib_in vssa vssa}          {w 4  l 2}
dev xin_xmt1  nfet {xin.ts ib_in vssa vssa}         {w 8  l 2}
dev xin_xmt2  nfet {xin.g ib_in vssa vssa}          {w 8  l 2}
dev xin_xmt3  nfet {xin.tz ib_in vssa vssa}         {w 4  l 2}
dev xin_xmt4  nfet {z ib_in vssa vssa}              {w 12 l 2}
dev xin_xm1   nfet {xin.a vcm xin.ts xin.ts}        {w 40 l 2}
dev xin_xm2   nfet {xin.dy ys_in xin.ts xin.ts}     {w 40 l 2}
dev xin_xm3   pfet {xin.dy xin.dy vdda vdda}        {w 4  l 2}
dev xin_xm4   pfet {xin.a xin.dy vdda vdda}         {w 4  l 2}
dev xin_xca   mim  {xin.a xin.ca}                   {w 13 l 13}
dev xin_xra   res  {xin.ca vssa}                    {w 1  l 40}
dev xin_xm5   nfet {vdda xin.a xin.g xin.g}         {w 20 l 1}
dev xin_xmpy  pfet {yin xin.g xin.spy vdda}         {w 20 l 2}
dev xin_xmny  nfet {yin xin.g xin.sny vssa}         {w 20 l 2}
dev xin_xmpx  pfet {nn xin.g xin.spx vdda}          {w 20 l 2}
dev xin_xmnx  nfet {nn xin.g xin.snx vssa}          {w 20 l 2}
dev xin_xrpy  res  {vdda xin.spy}                   {w 0.35 l 1200}
dev xin_xrny  res  {xin.sny vssa}                   {w 0.35 l 1200}
dev xin_xrpx  res  {vdda xin.spx}                   {w 0.35 l 1200}
dev xin_xrnx  res  {xin.snx vssa}                   {w 0.35 l 1200}
dev xin_xcpy  mim  {vdda xin.spy}                   {w 22 l 22}
dev xin_xcny  mim  {xin.sny vssa}                   {w 22 l 22}
dev xin_xcpx  mim  {vdda xin.spx}                   {w 22 l 22}
dev xin_xcnx  mim  {xin.snx vssa}                   {w 22 l 22}
dev xin_xm6   nfet {xin.b nn xin.tz xin.tz}         {w 40 l 4}
dev xin_xm7   nfet {xin.dz zs_in xin.tz xin.tz}     {w 40 l 4}
dev xin_xm8   pfet {xin.dz xin.dz vdda vdda}        {w 4  l 2}
dev xin_xm9   pfet {xin.b xin.dz vdda vdda}         {w 4  l 2}
dev xin_xm10  pfet {z xin.b vdda vdda}              {w 24 l 2}
dev xin_xcc   mim  {xin.b xin.cz}                   {w 14 l 14}
dev xin_xrz   res  {xin.cz z}                       {w 1  l 30}

# ---- xout, vcii_m --------------------------------------------------
dev xout_xmb  nfet {ib_out ib_out vssa vssa}        {w 4  l 2}
dev xout_xmt1 nfet {xout.ts ib_out vssa vssa}       {w 4  l 2}
dev xout_xmt2 nfet {xout.g ib_out vssa vssa}        {w 8  l 2}
dev xout_xmt3 nfet {xout.tz ib_out vssa vssa}       {w 2  l 2}
dev xout_xmt4 nfet {zo ib_out vssa vssa}            {w 4  l 2}
dev xout_xm1  nfet {xout.a vcm xout.ts xout.ts}     {w 10 l 4}
dev xout_xm2  nfet {xout.dy ys_out xout.ts xout.ts} {w 10 l 4}
dev xout_xm3  pfet {xout.dy xout.dy vdda vdda}      {w 4  l 8}
dev xout_xm4  pfet {xout.a xout.dy vdda vdda}       {w 4  l 8}
dev xout_xca  mim  {xout.a vssa}                    {w 22 l 22}
dev xout_xm5  nfet {vdda xout.a xout.g xout.g}      {w 20 l 1}
dev xout_xmpy pfet {yout xout.g xout.spy vdda}      {w 20 l 1}
dev xout_xmny nfet {yout xout.g xout.sny vssa}      {w 20 l 1}
dev xout_xrpy res  {vdda xout.spy}                  {w 0.35 l 150}
dev xout_xrny res  {xout.sny vssa}                  {w 0.35 l 150}
dev xout_xcpy mim  {vdda xout.spy}                  {w 22 l 22}
dev xout_xcny mim  {xout.sny vssa}                  {w 22 l 22}
dev xout_xmpi pfet {xout.ni xout.g xout.spi vdda}   {w 20 l 1}
dev xout_xmni nfet {xout.pi xout.g xout.sni vssa}   {w 20 l 1}
dev xout_xrpi res  {vdda xout.spi}                  {w 0.35 l 150}
dev xout_xrni res  {xout.sni vssa}                  {w 0.35 l 150}
dev xout_xcpi mim  {vdda xout.spi}                  {w 22 l 22}
dev xout_xcni mim  {xout.sni vssa}                  {w 22 l 22}
dev xout_xmpd pfet {xout.pi xout.pi xout.spd vdda}  {w 20 l 1}
dev xout_xmpo pfet {nx xout.pi xout.spo vdda}       {w 20 l 1}
dev xout_xmnd nfet {xout.ni xout.ni xout.snd vssa}  {w 20 l 1}
dev xout_xmno nfet {nx xout.ni xout.sno vssa}       {w 20 l 1}
dev xout_xrpd res  {vdda xout.spd}                  {w 0.35 l 150}
dev xout_xrpo res  {vdda xout.spo}                  {w 0.35 l 150}
dev xout_xrnd res  {xout.snd vssa}                  {w 0.35 l 150}
dev xout_xrno res  {xout.sno vssa}                  {w 0.35 l 150}
dev xout_xcpd mim  {vdda xout.spd}                  {w 22 l 22}
dev xout_xcpo mim  {vdda xout.spo}                  {w 22 l 22}
dev xout_xcnd mim  {xout.snd vssa}                  {w 22 l 22}
dev xout_xcno mim  {xout.sno vssa}                  {w 22 l 22}
dev xout_xm6  nfet {xout.b nx xout.tz xout.tz}      {w 10 l 1}
dev xout_xm7  nfet {xout.dz zs_out xout.tz xout.tz} {w 10 l 1}
dev xout_xm8  pfet {xout.dz xout.dz vdda vdda}      {w 2  l 2}
dev xout_xm9  pfet {xout.b xout.dz vdda vdda}       {w 2  l 2}
dev xout_xm10 pfet {zo xout.b vdda vdda}            {w 8  l 2}
dev xout_xcc  mim  {xout.b xout.cz}                 {w 10 l 10}
dev xout_xrz  res  {xout.cz zo}                     {w 1  l 75}

# ---- multiplier ------------------------------------------------------
dev xc1a      mim  {n c}                            {w 31.5 l 31.5}
dev xc1b      mim  {n c}                            {w 31.5 l 31.5}
dev xc1c      mim  {n c}                            {w 31.5 l 31.5}
dev xc1d      mim  {n c}                            {w 31.5 l 31.5}
dev xc2       mim  {z yout}                         {w 9  l 9}
dev xcd1      mim  {rd1 vcm}                        {w 31.5 l 31.5}
dev xcn       mim  {nn vcm}                         {w 15 l 15}
dev xsw3      pfet {s3 trim3 s2 s2}                 {w 20 l 0.5}
dev xsw2      pfet {s2 trim2 s1 s1}                 {w 20 l 0.5}
dev xsw1      pfet {s1 trim1 s0 s0}                 {w 20 l 0.5}
dev xsw0      pfet {s0 trim0 vcm vcm}               {w 20 l 0.5}

# ---- resistor array: 10 kOhm units -----------------------------------
# unit NAME A B GROUP; the array places each group in common centroid
set unit_l 20.12
set units {}
proc unit {name a b group} {
    global units
    lappend units [list $name $a $b $group]
}
unit xrs1 c rs1 rs
unit xrs2 rs1 yin rs
unit xrd1 n rd1 rd
foreach {group first last count prefix} {
    r2 z    yout 5  xr2_
    r3 nn   s3   28 xr3_
    t3 s3   s2   16 xt3_
    t2 s2   s1   8  xt2_
    t1 s1   s0   4  xt1_
    t0 s0   vcm  2  xt0_
} {
    set digits [expr {$count > 9 ? 2 : 1}]
    set net_prefix [expr {$group eq "r2" ? "r2_" : $group eq "r3" ? "r3_" : "${group}_"}]
    for {set k 1} {$k <= $count} {incr k} {
        set a [expr {$k == 1 ? $first : [format "%s%0*d" $net_prefix $digits [expr {$k - 1}]]}]
        set b [expr {$k == $count ? $last : [format "%s%0*d" $net_prefix $digits $k]}]
        unit [format "%s%0*d" $prefix $digits $k] $a $b $group
    }
}

# ================================================================
# Rows, bottom up
# ================================================================
# {dnw A B} is an isolated p-well in its own deep n-well. Rows go in
# pairs, the second of each pair facing down onto the first.
set rows {
    {xin_xrpy xin_xrny}
    {xin_xrpx xin_xrnx}
    {xout_xrpy xout_xrny xout_xrpi xout_xrni xout_xrpd xout_xrpo xout_xrnd xout_xrno
     xin_xra xin_xrz xout_xrz xsw3 xsw2 xsw1 xsw0}
    {array}
    {xin_xmb xin_xmt1 xin_xmt2 xin_xmt3 xin_xmt4 xin_xmny xin_xmnx
     xout_xmb xout_xmt1 xout_xmt2 xout_xmt3 xout_xmt4 xout_xmny xout_xmni xout_xmnd xout_xmno}
    {{dnw xin_xm1 xin_xm2} {dnw xin_xm5} {dnw xin_xm6 xin_xm7}}
    {{dnw xout_xm1 xout_xm2} {dnw xout_xm5} {dnw xout_xm6 xout_xm7} xout_xm3 xout_xm4}
    {xin_xm3 xin_xm4 xin_xmpy xin_xmpx xin_xm8 xin_xm9 xin_xm10
     xout_xmpy xout_xmpi xout_xmpd xout_xmpo xout_xm8 xout_xm9 xout_xm10}
}

# MIM plates are laid over the rows in this order, as tall as each row.
set mims {
    xc1a xc1b xc1c xc1d xcd1 xcn xc2
    xin_xcpy xin_xcny xin_xcpx xin_xcnx xin_xca xin_xcc
    xout_xcpy xout_xcny xout_xcpi xout_xcni xout_xcpd xout_xcpo xout_xcnd xout_xcno xout_xca xout_xcc
}

# ================================================================
# Rules, in internal units
# ================================================================
set finger_max  10.0    ;# um of MOS width per finger
set res_finger  26.0    ;# um of poly per resistor finger, rows near 31 um
set mim_side    30.0    ;# the generator's largest plate
set gap         100     ;# device to device
set gap_well    400     ;# n-wells on different nets
set gap_nwell   300     ;# n-well to other devices
set gap_dnw     1040    ;# deep n-well rings, 6.3 um apart
set gap_mim     240
set dnw_inside  330     ;# device ring to deep n-well edge
set dnw_ring    110     ;# n-well ring outside the deep n-well
set row_gap     400
set row_gap_dnw 1040
set margin      100     ;# row top to first track
set margin_mim  300     ;# MIM to unrelated metal3, 1.34 um
set pitch       136     ;# track pitch
set track_w     76
set trunk_pitch 80
set via1_pad    64      ;# 0.085 um round the via1 cut
set via2_pad    74      ;# 0.085 um round the via2 cut
set stub2       28
set stub4       68

# ================================================================
# Helpers
# ================================================================
proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}


# Generate one device below the drawing, to be moved into its row.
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
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set fresh [lmap cell [cellname list children cmult] { expr {$cell in $before ? [continue] : $cell} }]
    if {[llength $fresh]} { dict set kinds "$kit $params" [lindex $fresh 0] }
    set cell [dict get $kinds "$kit $params"]
    dict set made $inst [dict create cell $cell x1 $x1 y1 $y1 w [expr {$x2 - $x1}] h [expr {$y2 - $y1}] dx 0 dy $y]
    return $inst
}

# Rectangles of a generated cell by layer, from its .mag file.
set shapes {}
proc read_cell {cell} {
    global shapes
    if {[dict exists $shapes $cell]} { return [dict get $shapes $cell] }
    set found {}
    set layer ""
    if {![file exists $cell.mag]} { writeall force }
    set file [open $cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend found $layer [list $a $b $c $d]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+)} $line -> a b]} {
            dict set found fixed [list $a $b]
        }
    }
    close $file
    dict set shapes $cell $found
    return $found
}

proc layer {shapes name} {
    return [expr {[dict exists $shapes $name] ? [dict get $shapes $name] : {}}]
}

proc overlaps {r s} {
    lassign $r a b c d
    lassign $s e f g h
    return [expr {$a < $g && $e < $c && $b < $h && $f < $d}]
}

proc touching {rect rects} {
    foreach other $rects { if {[overlaps $rect $other]} { return 1 } }
    return 0
}

# ================================================================
# Generation
# ================================================================
proc fingers {total most} {
    return [expr {int(ceil($total / $most - 1e-9))}]
}

# MOS of a down row take their gate contacts at the bottom.
set faces {}
set index 0
foreach row $rows {
    foreach entry $row {
        foreach name [expr {[lindex $entry 0] eq "dnw" ? [lrange $entry 1 end] : [list $entry]}] {
            dict set faces $name [expr {$index % 2 == 0}]
        }
    }
    incr index
}

set instances {}   ;# device: list of instances
foreach {name spec} $devices {
    set kind [dict get $spec kind]
    set size [dict get $spec size]
    switch $kind {
        nfet - pfet {
            set nf [fingers [dict get $size w] $finger_max]
            set w [expr {[dict get $size w] / double($nf)}]
            set up [dict get $faces $name]
            generate $name sky130_fd_pr__${kind}_g5v0d10v5 \
                [list w $w l [dict get $size l] nf $nf topc $up botc [expr {!$up}] viagl 100]
            dict set instances $name [list $name]
        }
        res {
            set w [dict get $size w]
            set n [fingers [dict get $size l] $res_finger]
            set l [expr {[dict get $size l] / double($n)}]
            set kit [expr {$w == 0.35 ? "sky130_fd_pr__res_high_po_0p35" : "sky130_fd_pr__res_high_po_0p69"}]
            generate $name $kit [list w $w wmax [expr {max($w, 0.69)}] l $l nx $n viagl 100]
            dict set instances $name [list $name]
        }
        mim {
            dict set instances $name {}
        }
    }
}

# ---- array order: dummies, Rs and Rd outside, groups mirrored ------
set counts {}
foreach entry $units {
    dict incr counts [lindex $entry 3]
}
set pairs {}
set total_pairs 0
foreach group {r2 r3 t3 t2 t1 t0} {
    dict set pairs $group [expr {[dict get $counts $group] / 2}]
    incr total_pairs [dict get $pairs $group]
}
set half {}
set given [dict create r2 0 r3 0 t3 0 t2 0 t1 0 t0 0]
for {set slot 1} {$slot <= $total_pairs} {incr slot} {
    set best ""
    set most -1e9
    foreach group {r2 r3 t3 t2 t1 t0} {
        set want [expr {[dict get $pairs $group] * $slot / double($total_pairs) - [dict get $given $group]}]
        if {$want > $most && [dict get $given $group] < [dict get $pairs $group]} {
            set most $want
            set best $group
        }
    }
    dict incr given $best
    lappend half $best
}
set odd {}
foreach group {r2 r3 t3 t2 t1 t0} {
    if {[dict get $counts $group] % 2} { lappend odd $group }
}
set centroid [concat [lreverse $half] $odd $half]
set order [concat {rs rs dummy} $centroid {dummy rd}]

# each group's units in chain order, left to right
set queue {}
foreach entry $units {
    dict lappend queue [lindex $entry 3] $entry
}
set array_units {}
foreach slot $order {
    if {$slot eq "dummy"} {
        lappend array_units [list dummy vssa vssa dummy]
    } else {
        lappend array_units [lindex [dict get $queue $slot] 0]
        dict set queue $slot [lrange [dict get $queue $slot] 1 end]
    }
}
generate array sky130_fd_pr__res_high_po_0p69 [list l $unit_l nx [llength $array_units] viagl 100]
dict set instances array [list array]
dict set devices array [dict create kind array nets {} size {}]

# ================================================================
# Placement
# ================================================================
proc class_of {inst} {
    global devices
    set name [base_name $inst]
    set kind [dict get $devices $name kind]
    if {$kind eq "pfet"} { return "pfet:[lindex [dict get $devices $name nets] 3]" }
    return $kind
}

proc base_name {inst} {
    global devices
    if {[dict exists $devices $inst]} { return $inst }
    return [regsub {_\d+$} $inst ""]
}

proc spacing {left right} {
    global gap gap_well gap_nwell gap_dnw gap_mim
    if {$left eq "" } { return 0 }
    if {$left eq "dnw" || $right eq "dnw"} { return $gap_dnw }
    set lp [string match pfet:* $left]
    set rp [string match pfet:* $right]
    if {$lp && $rp} { return [expr {$left eq $right ? 0 : $gap_well}] }
    if {$lp || $rp} { return $gap_nwell }
    if {$left eq "mim" && $right eq "mim"} { return $gap_mim }
    return $gap
}

# Items of a row: {instances class width height}, a deep n-well group
# holding its own devices side by side.
proc items_of {row} {
    global instances made gap dnw_inside dnw_ring
    set items {}
    foreach entry $row {
        if {[lindex $entry 0] eq "dnw"} {
            set members [lrange $entry 1 end]
            set w 0
            set h 0
            foreach name $members {
                set m [dict get $made $name]
                set w [expr {$w + [dict get $m w] + $gap}]
                set h [expr {max($h, [dict get $m h])}]
            }
            set w [expr {$w - $gap + 2 * ($dnw_inside + $dnw_ring)}]
            set h [expr {$h + 2 * ($dnw_inside + $dnw_ring)}]
            lappend items [list $members dnw $w $h]
        } else {
            foreach inst [dict get $instances $entry] {
                set m [dict get $made $inst]
                lappend items [list [list $inst] [class_of $inst] [dict get $m w] [dict get $m h]]
            }
        }
    }
    return $items
}

proc place {inst x y} {
    global made
    set m [dict get $made $inst]
    set dx [expr {$x - [dict get $m x1]}]
    set dy [expr {$y - [dict get $m y1]}]
    select cell $inst
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    dict set made $inst dx [expr {[dict get $m dx] + $dx}]
    dict set made $inst dy [expr {[dict get $m dy] + $dy}]
    dict set made $inst x1 $x
    dict set made $inst y1 $y
}

# ================================================================
# Pins
# ================================================================
# A pin is {net x y how lo hi jog}. how is via (metal1 pad from lo to
# hi about y, then metal2), jog (metal2 steps right by jog before it
# turns to the channel), dnw (n-well ring tap on li) or m4 (MIM plate,
# on metal4). Pins of an up row face the channel above it, pins of a
# down row the channel below it.
proc to_parent {inst x y} {
    global made
    set m [dict get $made $inst]
    set fixed [dict get [read_cell [dict get $m cell]] fixed]
    return [list [expr {$x - [lindex $fixed 0] + [dict get $m dx]}] [expr {$y - [lindex $fixed 1] + [dict get $m dy]}]]
}

proc by_x {rects} {
    return [lsort -integer -index 0 $rects]
}

proc centre {a b} {
    return [expr {round(($a + $b) / 2.0)}]
}

# the end of a stripe that faces the channel, 50 units in
proc stripe_end {rect up} {
    lassign $rect x1 y1 x2 y2
    return [expr {$up ? $y2 - 50 : $y1 + 50}]
}

# the left guard-ring leg, at its end towards the channel
proc leg {legs up} {
    set left [lindex [by_x $legs] 0 0]
    set found {}
    foreach v $legs { if {[lindex $v 0] == $left} { lappend found $v } }
    set found [lsort -integer -index [expr {$up ? 3 : 1}] $found]
    return [lindex $found [expr {$up ? "end" : 0}]]
}

proc pins_of {inst up} {
    global devices made array_units
    set name [base_name $inst]
    set kind [dict get $devices $name kind]
    set nets [dict get $devices $name nets]
    set r [read_cell [dict get $made $inst cell]]
    set pins {}
    set along [expr {$up ? {-60 50} : {-50 60}}]
    if {$kind in {nfet pfet}} {
        lassign $nets d g s b
        set diffc [concat [layer $r mvndiffc] [layer $r mvpdiffc]]
        set taps [concat [layer $r mvpsubdiffcont] [layer $r mvnsubdiffcont]]
        set stripes {}
        set gates {}
        set legs {}
        foreach v [dict get $r viali] {
            if {[touching $v [layer $r polycont]]} { lappend gates $v
            } elseif {[touching $v $diffc]} { lappend stripes $v
            } elseif {[touching $v $taps]} { lappend legs $v }
        }
        set k 0
        foreach v [by_x $stripes] {
            lassign $v x1 y1 x2 y2
            lappend pins [list [expr {$k % 2 ? $s : $d}] {*}[to_parent $inst [centre $x1 $x2] [stripe_end $v $up]] via {*}$along]
            incr k
        }
        foreach v $gates {
            lassign $v x1 y1 x2 y2
            lappend pins [list $g {*}[to_parent $inst [centre $x1 $x2] [centre $y1 $y2]] via {*}[expr {$up ? {-32 80} : {-80 32}}]]
        }
        set v [leg $legs $up]
        lappend pins [list $b {*}[to_parent $inst [centre [lindex $v 0] [lindex $v 2]] [stripe_end $v $up]] via {*}$along]
    } elseif {$kind in {res array}} {
        set heads {}
        set legs {}
        foreach v [dict get $r viali] {
            if {[touching $v [layer $r xpolycontact]]} { lappend heads $v
            } elseif {[touching $v [layer $r psubdiffcont]]} { lappend legs $v }
        }
        set tops {}
        set bottoms {}
        foreach v [by_x $heads] {
            if {[lindex $v 1] > 0} { lappend tops $v } else { lappend bottoms $v }
        }
        set n [llength $tops]
        set jog [expr {$n > 1 ? ([lindex $tops 1 0] - [lindex $tops 0 0]) / 2 : 90}]
        for {set k 0} {$k < $n} {incr k} {
            if {$kind eq "array"} {
                lassign [lindex $array_units $k] unit bottom top
            } else {
                lassign $nets a b
                set lo [expr {$k == 0 ? $a : "$name.$k"}]
                set hi [expr {$k == $n - 1 ? $b : "$name.[expr {$k + 1}]"}]
                if {$k % 2} { set top $lo; set bottom $hi } else { set top $hi; set bottom $lo }
            }
            set near [expr {$up ? "top" : "bottom"}]
            set far [expr {$up ? "bottom" : "top"}]
            lassign [lindex [set ${near}s] $k] x1 y1 x2 y2
            lappend pins [list [set $near] {*}[to_parent $inst [centre $x1 $x2] [centre $y1 $y2]] via -60 60]
            lassign [lindex [set ${far}s] $k] x1 y1 x2 y2
            lappend pins [list [set $far] {*}[to_parent $inst [centre $x1 $x2] [centre $y1 $y2]] jog -60 60 $jog]
        }
        set v [leg $legs $up]
        lappend pins [list vssa {*}[to_parent $inst [centre [lindex $v 0] [lindex $v 2]] [stripe_end $v $up]] via {*}$along]
    } else {
        lassign $nets top bottom
        set plate [lindex [dict get $r mimcapcontact] 0]
        foreach v [dict get $r mimcapcontact] {
            lset plate 0 [expr {min([lindex $plate 0], [lindex $v 0])}]
            lset plate 1 [expr {min([lindex $plate 1], [lindex $v 1])}]
            lset plate 2 [expr {max([lindex $plate 2], [lindex $v 2])}]
            lset plate 3 [expr {max([lindex $plate 3], [lindex $v 3])}]
        }
        foreach net [list $top $bottom] v [list $plate [lindex [dict get $r via3] 0]] {
            lassign $v x1 y1 x2 y2
            lappend pins [list $net {*}[to_parent $inst [centre $x1 $x2] [expr {$up ? $y2 - 100 : $y1 + 100}]] m4]
        }
    }
    return $pins
}

# ================================================================
# Rows
# ================================================================
# Rows are paired: an up row and the down row above it share the channel
# between them. Each row is first placed at a height of its own, since
# its pins fix the tracks and the tracks fix where the rows go. Magic
# drops a cell moved exactly onto a copy of itself.
set placed {}
set width 0
foreach row $rows {
    set up [expr {[llength $placed] % 2 == 0}]
    set base [expr {400000 + 300000 * [llength $placed]}]
    set x 0
    set last ""
    set height 0
    set pins {}
    set wells {}
    set line [items_of $row]
    foreach item $line {
        lassign $item members class w h
        set x [expr {$x + [spacing $last $class]}]
        if {$class eq "dnw"} {
            set inner [expr {$dnw_inside + $dnw_ring}]
            set cx [expr {$x + $inner}]
            foreach name $members {
                place $name $cx [expr {$base + $inner}]
                set cx [expr {$cx + [dict get $made $name w] + $gap}]
                lappend pins {*}[pins_of $name $up]
            }
            set well [list [expr {$x + $dnw_ring}] [expr {$base + $dnw_ring}] [expr {$x + $w - $dnw_ring}] [expr {$base + $h - $dnw_ring}]]
            lappend wells $well
            lappend pins [list vdda [expr {[lindex $well 0] + 150}] [expr {$up ? [lindex $well 3] + 6 : [lindex $well 1] - 6}] dnw -60 60]
        } else {
            place [lindex $members 0] $x $base
            lappend pins {*}[pins_of [lindex $members 0] $up]
        }
        set x [expr {$x + $w}]
        set last $class
        set height [expr {max($height, $h)}]
    }
    set width [expr {max($width, $x)}]
    lappend placed [dict create up $up pins $pins height $height line $line wells $wells temp $base]
}

# ---- MIM plates over the rows ----------------------------------------
# Each plate is as tall as its row allows and its width takes the rest
# of the area; only the area is compared, so a capacitor may be cut into
# plates in several rows. The generator's box is 0.4 um taller and
# 1.86 um wider than its plate. Plates keep to the side of the channel.
proc um {units} { return [expr {$units * 0.005}] }
set queue {}
foreach name $mims {
    set size [dict get $devices $name size]
    lappend queue [list $name [expr {[dict get $size w] * [dict get $size l]}]]
}
# What is left over goes in rows of its own on top.
set plate_count 0
for {set index 0} {$index < [llength $placed] || [llength $queue]} {incr index} {
    if {$index == [llength $placed]} {
        lappend placed [dict create up [expr {$index % 2 == 0}] pins {} height [expr {int(($mim_side + 0.9) * 200)}] \
            line {} wells {} temp [expr {400000 + 300000 * $index}]]
    }
    set row [lindex $placed $index]
    set rise [expr {min($mim_side, [um [dict get $row height]] - 0.5)}]
    set x 0
    while {[llength $queue] && $rise >= 8.0} {
        lassign [lindex $queue 0] name area
        set room [expr {min($mim_side, [um [expr {$width - $x}]] - 1.9)}]
        if {$room < 3.0} { break }
        set wide [expr {$area / $rise}]
        if {$wide > $room} {
            set wide [expr {min($room, $wide - 3.0)}]
        }
        set wide [expr {round($wide * 100) / 100.0}]
        set area [expr {$area - $wide * $rise}]
        if {$area < 0.5} {
            set queue [lrange $queue 1 end]
        } else {
            lset queue 0 1 $area
        }
        set inst ${name}_[incr plate_count]
        generate $inst sky130_fd_pr__cap_mim_m3_1 [list w $wide l $rise wmax $mim_side lmax $mim_side]
        set m [dict get $made $inst]
        set y [dict get $row temp]
        if {[dict get $row up]} { set y [expr {$y + [dict get $row height] - [dict get $m h]}] }
        place $inst $x $y
        dict set row pins [concat [dict get $row pins] [pins_of $inst [dict get $row up]]]
        dict lappend row line [list [list $inst] mim [dict get $m w] [dict get $m h]]
        set x [expr {$x + [dict get $m w] + $gap_mim}]
    }
    lset placed $index $row
}

# ================================================================
# Channels
# ================================================================
proc has_class {line pattern} {
    foreach item $line { if {[string match $pattern [lindex $item 1]]} { return 1 } }
    return 0
}

proc pin_x {pin} {
    if {[lindex $pin 3] eq "jog"} { return [expr {[lindex $pin 1] + [lindex $pin 6]}] }
    return [lindex $pin 1]
}

# ---- bands --------------------------------------------------------------
# Nets of the lower row alone take the lower band, of the upper row
# alone the upper band. A net of both rows takes the middle band, where
# a rising stub must stay below a falling stub of another net beside
# it. A net caught in a cycle of such orders is split into a lower and
# an upper part, joined by its trunk.
set conflict {m2 90 m4 130}
set channels {}
for {set index 0} {$index < [llength $placed]} {incr index 2} {
    set below [lindex $placed $index]
    set above [expr {$index + 1 < [llength $placed] ? [lindex $placed [expr {$index + 1}]] : {}}]
    set rising [dict get $below pins]
    set falling [expr {[llength $above] ? [dict get $above pins] : {}}]
    set low [lsort -unique [lmap pin $rising {lindex $pin 0}]]
    set high [lsort -unique [lmap pin $falling {lindex $pin 0}]]
    set middle [lmap net $low { expr {$net in $high ? $net : [continue]} }]

    # orders: a -> b puts a's track below b's
    set after {}
    foreach net $middle { dict set after $net {} }
    foreach a $rising {
        set na [lindex $a 0]
        if {$na ni $middle} { continue }
        foreach b $falling {
            set nb [lindex $b 0]
            if {$nb eq $na || $nb ni $middle} { continue }
            set metal [expr {[lindex $a 3] eq "m4" ? "m4" : "m2"}]
            if {$metal ne [expr {[lindex $b 3] eq "m4" ? "m4" : "m2"}]} { continue }
            if {abs([pin_x $a] - [pin_x $b]) < [dict get $conflict $metal] && $nb ni [dict get $after $na]} {
                dict lappend after $na $nb
            }
        }
    }
    set split {}
    set levels {}
    set left $middle
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set blocked 0
            foreach other $left {
                if {$net in [dict get $after $other]} { set blocked 1; break }
            }
            if {!$blocked} { lappend ready $net }
        }
        if {![llength $ready]} {
            set worst ""
            set most -1
            foreach net $left {
                set degree [llength [lmap other [dict get $after $net] { expr {$other in $left ? 1 : [continue]} }]]
                foreach other $left { if {$net in [dict get $after $other]} { incr degree } }
                if {$degree > $most} { set most $degree; set worst $net }
            }
            lappend split $worst
            set left [lsearch -all -inline -not -exact $left $worst]
            continue
        }
        lappend levels $ready
        set left [lmap net $left { expr {$net in $ready ? [continue] : $net} }]
    }
    set middle [lmap net $middle { expr {$net in $split ? [continue] : $net} }]
    lappend channels [dict create below $index above [expr {[llength $above] ? $index + 1 : -1}] \
        rising $rising falling $falling middle $middle split $split levels $levels after $after]
}

# A part is one net's track in one band of one channel.
proc band_of {channel net rising} {
    if {$net in [dict get $channel middle]} { return middle }
    return [expr {$rising ? "lower" : "upper"}]
}

# ---- trunks ---------------------------------------------------------------
# A net with more than one part meets on a trunk left or right of the
# rows, on the side nearer the middle of its pins.
set parts {}
set centres {}
foreach channel $channels {
    foreach {pins rising} [list [dict get $channel rising] 1 [dict get $channel falling] 0] {
        foreach pin $pins {
            set net [lindex $pin 0]
            set part [list [dict get $channel below] [band_of $channel $net $rising]]
            if {![dict exists $parts $net] || $part ni [dict get $parts $net]} { dict lappend parts $net $part }
            dict lappend centres $net [lindex $pin 1]
        }
    }
}
set trunks {}
set sides {left 0 right 0}
foreach net [lsort [dict keys $parts]] {
    if {[llength [dict get $parts $net]] < 2} { continue }
    set xs [dict get $centres $net]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    if {$mean < $width / 2} {
        dict set trunks $net [expr {-200 - [dict get $sides left] * $trunk_pitch}]
        dict incr sides left
    } else {
        dict set trunks $net [expr {$width + 200 + [dict get $sides right] * $trunk_pitch}]
        dict incr sides right
    }
}

# ---- tracks -----------------------------------------------------------------
# Each track row holds a metal1 and a metal3 lane. A net with a MIM pin
# in the channel lands from metal4 and keeps to metal3. First fit along
# each lane, never below a net's lowest allowed row.
# Landings of two nets in one row keep their pads apart.
proc fit {taken lo hi lowest lanes xs} {
    set row $lowest
    while 1 {
        set clear 1
        foreach x $xs {
            foreach other [expr {[dict exists $taken "$row pads"] ? [dict get $taken "$row pads"] : {}}] {
                if {abs($x - $other) < 110} { set clear 0; break }
            }
        }
        foreach lane [expr {$clear ? $lanes : {}}] {
            set free 1
            foreach span [expr {[dict exists $taken "$row $lane"] ? [dict get $taken "$row $lane"] : {}}] {
                if {$lo < [lindex $span 1] + 80 && [lindex $span 0] < $hi + 80} { set free 0; break }
            }
            if {$free} { return [list $row $lane] }
        }
        incr row
    }
}

proc take {takenVar row lane lo hi xs} {
    upvar $takenVar taken
    dict lappend taken "$row $lane" [list $lo $hi]
    foreach x $xs { dict lappend taken "$row pads" $x }
}

proc landings_of {pins} {
    global trunks
    set found {}
    foreach pin $pins { dict lappend found [lindex $pin 0] [pin_x $pin] }
    foreach net [dict keys $found] {
        if {[dict exists $trunks $net]} { dict lappend found $net [dict get $trunks $net] }
    }
    return $found
}

proc spans {pins trunks} {
    set found {}
    foreach pin $pins {
        set net [lindex $pin 0]
        set x [pin_x $pin]
        if {[dict exists $found $net]} {
            lassign [dict get $found $net] lo hi
            dict set found $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set found $net [list $x $x]
        }
    }
    foreach {net span} $found {
        lassign $span lo hi
        if {[dict exists $trunks $net]} {
            set lo [expr {min($lo, [dict get $trunks $net])}]
            set hi [expr {max($hi, [dict get $trunks $net])}]
        }
        dict set found $net [list [expr {$lo - 60}] [expr {max($hi + 60, $lo + 140)}]]
    }
    return $found
}

set index 0
foreach channel $channels {
    set rising [dict get $channel rising]
    set falling [dict get $channel falling]
    set middle [dict get $channel middle]
    set lower_spans [spans [lmap pin $rising { expr {[lindex $pin 0] in $middle ? [continue] : $pin} }] $trunks]
    set upper_spans [spans [lmap pin $falling { expr {[lindex $pin 0] in $middle ? [continue] : $pin} }] $trunks]
    set middle_spans [spans [lmap pin [concat $rising $falling] { expr {[lindex $pin 0] in $middle ? $pin : [continue]} }] $trunks]

    set plates [lsort -unique [lmap pin [concat $rising $falling] { expr {[lindex $pin 3] eq "m4" ? [lindex $pin 0] : [continue]} }]]
    set lower_xs [landings_of [lmap pin $rising { expr {[lindex $pin 0] in $middle ? [continue] : $pin} }]]
    set upper_xs [landings_of [lmap pin $falling { expr {[lindex $pin 0] in $middle ? [continue] : $pin} }]]
    set middle_xs [landings_of [lmap pin [concat $rising $falling] { expr {[lindex $pin 0] in $middle ? $pin : [continue]} }]]
    set slots {lower {} middle {} upper {}}
    set counts {}
    foreach band {lower upper} found [list $lower_spans $upper_spans] xs_of [list $lower_xs $upper_xs] {
        set taken {}
        set top 0
        foreach {net span} [lsort -integer -index {1 0} -stride 2 $found] {
            lassign $span lo hi
            set xs [dict get $xs_of $net]
            lassign [fit $taken $lo $hi 0 [expr {$net in $plates ? "m3" : "m1 m3"}] $xs] row lane
            take taken $row $lane $lo $hi $xs
            dict set slots $band $net [list $row $lane]
            set top [expr {max($top, $row + 1)}]
        }
        dict set counts $band $top
    }
    set taken {}
    set top 0
    set rows_of {}
    foreach level [dict get $channel levels] {
        foreach net [lsort -command {apply {{a b} {upvar middle_spans s; expr {[lindex [dict get $s $a] 0] - [lindex [dict get $s $b] 0]}}}} \
                          [lmap net $level { expr {$net in $middle ? $net : [continue]} }]] {
            set lowest 0
            foreach {other nexts} [dict get $channel after] {
                if {$net in $nexts && [dict exists $rows_of $other]} {
                    set lowest [expr {max($lowest, [lindex [dict get $rows_of $other] 0] + 1)}]
                }
            }
            lassign [dict get $middle_spans $net] lo hi
            set xs [dict get $middle_xs $net]
            lassign [fit $taken $lo $hi $lowest [expr {$net in $plates ? "m3" : "m1 m3"}] $xs] row lane
            take taken $row $lane $lo $hi $xs
            dict set rows_of $net [list $row $lane]
            set top [expr {max($top, $row + 1)}]
        }
    }
    dict set slots middle $rows_of
    dict set counts middle $top
    dict set channel slots $slots
    dict set channel spans [dict create lower $lower_spans middle $middle_spans upper $upper_spans]
    dict set channel count [expr {[dict get $counts lower] + [dict get $counts middle] + [dict get $counts upper]}]
    dict set channel offsets [dict create lower 0 middle [dict get $counts lower] upper [expr {[dict get $counts lower] + [dict get $counts middle]}]]
    lset channels $index $channel
    incr index
}

# ================================================================
# Heights
# ================================================================
proc need {lower upper} {
    global row_gap row_gap_dnw gap margin_mim
    if {[has_class $lower dnw] || [has_class $upper dnw]} { return $row_gap_dnw }
    if {[has_class $lower pfet:*] || [has_class $upper pfet:*]} { return $row_gap }
    if {[has_class $lower mim] || [has_class $upper mim]} { return $margin_mim }
    return $gap
}

proc clear {line} {
    global margin margin_mim
    return [expr {[has_class $line mim] ? $margin_mim : $margin}]
}

# Move a placed row to its base, and draw its deep n-wells there.
proc settle {index base} {
    global placed made
    set row [lindex $placed $index]
    set shift [expr {$base - [dict get $row temp]}]
    foreach item [dict get $row line] {
        foreach name [lindex $item 0] {
            select cell $name
            if {$shift < 0} { move s [expr {-$shift}]i } elseif {$shift > 0} { move n ${shift}i }
            dict set made $name dy [expr {[dict get $made $name dy] + $shift}]
        }
    }
    foreach well [dict get $row wells] {
        lassign $well x1 y1 x2 y2
        box values $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]
        sky130::mvdeep_nwell_draw
    }
    return $shift
}

proc shifted {pins shift} {
    return [lmap pin $pins { lset pin 2 [expr {[lindex $pin 2] + $shift}]; set pin }]
}

set y 0
set previous {}
set index 0
foreach channel $channels {
    set below [lindex $placed [dict get $channel below]]
    if {[llength $previous]} {
        set y [expr {$y + [need [dict get $previous line] [dict get $below line]]}]
    }
    set shift [settle [dict get $channel below] $y]
    dict set channel rising [shifted [dict get $channel rising] $shift]
    set top [expr {$y + [dict get $below height]}]
    dict set channel base [expr {$top + [clear [dict get $below line]]}]
    set y [expr {[dict get $channel base] + ([dict get $channel count] - 1) * $pitch + $track_w}]
    set previous $below
    if {[dict get $channel above] >= 0} {
        set above [lindex $placed [dict get $channel above]]
        set y [expr {max($y + [clear [dict get $above line]], $top + [need [dict get $below line] [dict get $above line]])}]
        set shift [settle [dict get $channel above] $y]
        dict set channel falling [shifted [dict get $channel falling] $shift]
        set y [expr {$y + [dict get $above height]}]
        set previous $above
    }
    lset channels $index $channel
    incr index
}
set height $y

# ================================================================
# Wiring
# ================================================================
# Every pin reaches its channel on a straight metal2 stub (metal4 from
# a MIM plate), tracks run on metal1 and metal3, and trunks on metal2. Metal goes
# first and the cuts last, since paint laid over a cut in Magic
# replaces it.
set cuts {}
proc cut {layer x y} {
    global cuts
    lappend cuts [list $layer $x $y]
}

# metal1 pad from lo to hi, a via1 and its metal2 pad
proc via1_at {x y lo hi} {
    global via1_pad
    set h [expr {$via1_pad / 2}]
    paint_box m1 [expr {$x - $h}] [expr {$y + min($lo, -$h)}] [expr {$x + $h}] [expr {$y + max($hi, $h)}]
    square m2 $x $y $via1_pad
    cut via1 $x $y
}

# Landings on a track are kept to the end: two of one net close
# together share one cut and a bridged pad.
set landings {}
proc land {lane x y} {
    global landings
    dict lappend landings "$y $lane" $x
}

proc track_y {channel band net} {
    global pitch track_w
    set row [expr {[dict get $channel offsets $band] + [lindex [dict get $channel slots $band $net] 0]}]
    return [expr {[dict get $channel base] + $row * $pitch + $track_w / 2}]
}

proc lane_of {channel band net} {
    return [lindex [dict get $channel slots $band $net] 1]
}

set track_ys {}
foreach channel $channels {
    # ---- tracks ----
    foreach band {lower middle upper} {
        foreach {net span} [dict get $channel spans $band] {
            lassign $span lo hi
            set ty [track_y $channel $band $net]
            set lane [lane_of $channel $band $net]
            set half [expr {$lane eq "m3" ? $track_w / 2 : $via1_pad / 2}]
            paint_box $lane $lo [expr {$ty - $half}] $hi [expr {$ty + $half}]
            dict lappend track_ys $net $ty
            if {[dict exists $trunks $net]} {
                land $lane [dict get $trunks $net] $ty
            }
        }
    }
    # ---- pins to their tracks ----
    foreach {pins rising} [list [dict get $channel rising] 1 [dict get $channel falling] 0] {
        foreach pin $pins {
            lassign $pin net x y how lo hi extra
            set band [band_of $channel $net $rising]
            set ty [track_y $channel $band $net]
            set lane [lane_of $channel $band $net]
            switch $how {
                via {
                    via1_at $x $y $lo $hi
                    paint_box m2 [expr {$x - $stub2 / 2}] $y [expr {$x + $stub2 / 2}] $ty
                    land $lane $x $ty
                }
                jog {
                    set xj [expr {$x + $extra}]
                    via1_at $x $y $lo $hi
                    paint_box m2 $x [expr {$y - $via1_pad / 2}] [expr {$xj + $stub2 / 2}] [expr {$y + $via1_pad / 2}]
                    paint_box m2 [expr {$xj - $stub2 / 2}] $y [expr {$xj + $stub2 / 2}] $ty
                    land $lane $xj $ty
                }
                dnw {
                    cut mcon $x $y
                    via1_at $x $y $lo $hi
                    paint_box m2 [expr {$x - $stub2 / 2}] $y [expr {$x + $stub2 / 2}] $ty
                    land $lane $x $ty
                }
                m4 {
                    set end [expr {$rising ? $ty + 36 : $ty - 36}]
                    paint_box m4 [expr {$x - $stub4 / 2}] $y [expr {$x + $stub4 / 2}] $end
                    cut via3 $x $ty
                }
            }
        }
    }
}

# ---- trunks ----------------------------------------------------------
foreach {net x} $trunks {
    set ys [lsort -integer [dict get $track_ys $net]]
    paint_box m2 [expr {$x - $stub2 / 2}] [lindex $ys 0] [expr {$x + $stub2 / 2}] [lindex $ys end]
}

# ---- landings ----------------------------------------------------------
foreach {key xs} $landings {
    lassign $key y lane
    lassign [dict get {m3 {via2 74 110 80} m1 {via1 64 100 70}} $lane] via pad bridge apart
    set last ""
    foreach x [lsort -integer -unique $xs] {
        square m2 $x $y $pad
        if {$last ne "" && $x - $last < $bridge} {
            paint_box m2 $last [expr {$y - $pad / 2}] $x [expr {$y + $pad / 2}]
            if {$x - $last < $apart} { continue }
        }
        cut $via $x $y
        set last $x
    }
}

# ---- cuts --------------------------------------------------------------
foreach entry $cuts {
    lassign $entry layer x y
    square $layer $x $y [dict get {mcon 34 via1 52 via2 56 via3 64} $layer]
}

# ================================================================
# Ports
# ================================================================
# Each port is labelled at the left end of its first track.
set number 0
foreach port {n nx yin ys_in z zs_in yout ys_out zo zs_out vcm trim3 trim2 trim1 trim0 ib_in ib_out vdda vssa} {
    incr number
    set ty [lindex [dict get $track_ys $port] 0]
    set lo ""
    foreach channel $channels {
        foreach band {lower middle upper} {
            if {[dict exists [dict get $channel spans $band] $port] && [track_y $channel $band $port] == $ty} {
                set lo [lindex [dict get $channel spans $band $port] 0]
                set lane [lane_of $channel $band $port]
            }
        }
    }
    set x [expr {$lo + 100}]
    box values $x $ty $x $ty
    label $port c $lane
    port make $number
}

# ================================================================
# Output
# ================================================================
select top cell
set across [expr {$width + 400 + [dict size $trunks] * $trunk_pitch}]
puts "cmult: [um $across] x [um $height] um, [dict size $made] generated cells, [dict size $trunks] trunks, [llength $channels] channels"
save cmult
writeall force
gds write cmult.gds
quit -noprompt
