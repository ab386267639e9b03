# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice.tcl
# writes build/gds/slice_magic.gds; layout/extblock.py then adds the rppd marker

# devices: kind, finger width, length, fingers, stripe nets left to right, gate nets
# (one gate net for fingers whose gates are joined), in the schematics' own terms
set devices {
    c_quad  {nmos 1.75 1.0  10 {vss vss xp vss xn vss xn vss xp vss vss} {vss inp refn refp inn inn refp refn inp vss}}
    c_m5    {nmos 3.0  0.13 2  {xp dip xp}          clk}
    c_m6    {nmos 3.0  0.13 2  {xn din xn}          clk}
    c_m7    {pmos 1.0  0.13 2  {vdd dip vdd}        clk}
    c_m8    {pmos 1.0  0.13 2  {vdd din vdd}        clk}
    c_m9    {nmos 1.35 1.0  1  {nd nd}               inp}
    c_m10   {nmos 1.35 1.0  1  {nd nd}               inn}
    c_m11   {nmos 1.35 1.0  1  {nd nd}               refp}
    c_m12   {nmos 1.35 1.0  1  {nd nd}               refn}
    c_r1    {rppd 0.5  1.7  1  {clkb nd}             {}}
    c_m13   {pmos 2.0  0.13 4  {tl vdd tl vdd tl}    clkb}
    c_m14   {pmos 3.0  0.2  1  {outp tl}             outn}
    c_m15   {pmos 3.0  0.2  1  {outn tl}             outp}
    c_m16   {nmos 1.0  0.13 1  {outp vss}            outn}
    c_m17   {nmos 1.0  0.13 1  {outn vss}            outp}
    c_m18   {nmos 2.5  0.3  2  {vss outp vss}       dip}
    c_m19   {nmos 2.5  0.3  2  {vss outn vss}       din}
    c_m20   {pmos 6.0  0.13 2  {fs dip fs}          din}
    c_m21   {pmos 6.0  0.13 2  {fs din fs}          dip}
    c_m22a  {pmos 4.0  0.13 2  {vdd fs vdd}         cut}
    c_m22b  {pmos 4.0  0.13 2  {vdd fs vdd}         cut}
    c_m23   {pmos 0.6  0.13 1  {outp_low vdd}       outp}
    c_m24   {nmos 0.15 0.13 1  {outp_low vss}       outp}
    c_m25   {pmos 0.6  0.13 1  {outn_low vdd}       outn}
    c_m26   {nmos 0.15 0.13 1  {outn_low vss}       outn}
    c_m27   {pmos 0.6  0.13 1  {cut vdd}            outp_low}
    c_m28   {pmos 0.6  0.13 1  {cut vdd}            outn_low}
    c_m29   {nmos 0.6  0.13 1  {cut cut_mid}        outp_low}
    c_m30   {nmos 0.6  0.13 1  {cut_mid vss}        outn_low}

    t_m1    {pmos 0.6  0.13 1  {signb vdd}           sign}
    t_m2    {nmos 0.3  0.13 1  {signb vss}           sign}
    t_m3    {pmos 1.5  0.13 1  {cp0 vdd}             mag0}
    t_m4    {pmos 0.15 0.13 1  {cp0 vdd}             sign}
    t_m5    {nmos 0.6  0.13 1  {cp0 mcp0}            mag0}
    t_m6    {nmos 0.6  0.13 1  {mcp0 vss}            sign}
    t_m7    {pmos 1.5  0.13 1  {cp1 vdd}             mag1}
    t_m8    {pmos 0.15 0.13 1  {cp1 vdd}             sign}
    t_m9    {nmos 0.6  0.13 1  {cp1 mcp1}            mag1}
    t_m10   {nmos 0.6  0.13 1  {mcp1 vss}            sign}
    t_m11   {pmos 1.5  0.13 1  {cp2 vdd}             mag2}
    t_m12   {pmos 0.15 0.13 1  {cp2 vdd}             sign}
    t_m13   {nmos 0.6  0.13 1  {cp2 mcp2}            mag2}
    t_m14   {nmos 0.6  0.13 1  {mcp2 vss}            sign}
    t_m15   {pmos 1.5  0.13 1  {cp3 vdd}             mag3}
    t_m16   {pmos 0.15 0.13 1  {cp3 vdd}             sign}
    t_m17   {nmos 0.6  0.13 1  {cp3 mcp3}            mag3}
    t_m18   {nmos 0.6  0.13 1  {mcp3 vss}            sign}
    t_m19   {pmos 1.5  0.13 1  {cn0 vdd}             mag0}
    t_m20   {pmos 0.15 0.13 1  {cn0 vdd}             signb}
    t_m21   {nmos 0.6  0.13 1  {cn0 mcn0}            mag0}
    t_m22   {nmos 0.6  0.13 1  {mcn0 vss}            signb}
    t_m23   {pmos 1.5  0.13 1  {cn1 vdd}             mag1}
    t_m24   {pmos 0.15 0.13 1  {cn1 vdd}             signb}
    t_m25   {nmos 0.6  0.13 1  {cn1 mcn1}            mag1}
    t_m26   {nmos 0.6  0.13 1  {mcn1 vss}            signb}
    t_m27   {pmos 1.5  0.13 1  {cn2 vdd}             mag2}
    t_m28   {pmos 0.15 0.13 1  {cn2 vdd}             signb}
    t_m29   {nmos 0.6  0.13 1  {cn2 mcn2}            mag2}
    t_m30   {nmos 0.6  0.13 1  {mcn2 vss}            signb}
    t_m31   {pmos 1.5  0.13 1  {cn3 vdd}             mag3}
    t_m32   {pmos 0.15 0.13 1  {cn3 vdd}             signb}
    t_m33   {nmos 0.6  0.13 1  {cn3 mcn3}            mag3}
    t_m34   {nmos 0.6  0.13 1  {mcn3 vss}            signb}
    t_m35   {pmos 1.5  0.13 1  {hp vdd}              trim_en}
    t_m36   {pmos 0.15 0.13 1  {hp vdd}              signb}
    t_m37   {nmos 0.6  0.13 1  {hp mhp}              trim_en}
    t_m38   {nmos 0.6  0.13 1  {mhp vss}             signb}
    t_m39   {pmos 1.5  0.13 1  {hn vdd}              trim_en}
    t_m40   {pmos 0.15 0.13 1  {hn vdd}              sign}
    t_m41   {nmos 0.6  0.13 1  {hn mhn}              trim_en}
    t_m42   {nmos 0.6  0.13 1  {mhn vss}             sign}
    t_m43   {nmos 0.72 0.14 1  {cp0 cp0}             dip}
    t_m44   {nmos 0.72 0.14 2  {cp1 cp1 cp1}         dip}
    t_m45   {nmos 0.72 0.14 4  {cp2 cp2 cp2 cp2 cp2} dip}
    t_m46   {nmos 0.72 0.14 8  {cp3 cp3 cp3 cp3 cp3 cp3 cp3 cp3 cp3} dip}
    t_m47   {nmos 0.72 0.165 1 {hp hp}               dip}
    t_m48   {nmos 0.72 0.13 1  {hp hp}               din}
    t_m49   {nmos 0.72 0.14 1  {cn0 cn0}             din}
    t_m50   {nmos 0.72 0.14 2  {cn1 cn1 cn1}         din}
    t_m51   {nmos 0.72 0.14 4  {cn2 cn2 cn2 cn2 cn2} din}
    t_m52   {nmos 0.72 0.14 8  {cn3 cn3 cn3 cn3 cn3 cn3 cn3 cn3 cn3} din}
    t_m53   {nmos 0.72 0.165 1 {hn hn}               din}
    t_m54   {nmos 0.72 0.13 1  {hn hn}               dip}

    l_m1    {pmos 1.2  0.13 1  {xs vdd}              outp}
    l_m2    {nmos 0.75 0.13 1  {xs vss}              outp}
    l_m3    {pmos 2.0  0.13 2  {vdd d vdd}             xs}
    l_m4    {nmos 1.2  0.13 1  {db vss}              outp}
    l_m5    {pmos 1.2  0.13 1  {xr vdd}              outn}
    l_m6    {nmos 0.75 0.13 1  {xr vss}              outn}
    l_m7    {pmos 2.0  0.13 2  {vdd db vdd}           xr}
    l_m8    {nmos 1.2  0.13 1  {d vss}               outn}
    l_m9    {pmos 0.3  0.13 1  {d vdd}               db}
    l_m10   {nmos 0.3  0.13 1  {d vss}               db}
    l_m11   {pmos 0.3  0.13 1  {db vdd}              d}
    l_m12   {nmos 0.3  0.13 1  {db vss}              d}
}

# rows from top to bottom: centre devices, then each side from the axis outward; the
# left side is the mirror image of the right, so dip and din see the same wiring
set rows {
    latch_p  {{}              {l_m1 l_m3 l_m9}                {l_m5 l_m7 l_m11}}
    latch_n  {{}              {l_m2 l_m4 l_m10}               {l_m6 l_m8 l_m12}}
    second_p {c_m13           {c_m14 c_m23 c_m27}             {c_m15 c_m25 c_m28}}
    second_n {{}              {c_m16 c_m18 c_m24 c_m29}       {c_m17 c_m19 c_m26 c_m30}}
    first_p  {{}              {c_m7 c_m20 c_m22a}             {c_m8 c_m21 c_m22b}}
    first_n  {{}              {c_m5}                          {c_m6}}
    caps     {{}              {t_m43 t_m44 t_m45 t_m46 t_m47 t_m54} {t_m49 t_m50 t_m51 t_m52 t_m53 t_m48}}
    quad     {c_quad          {c_m12 c_m9 c_r1}               {c_m11 c_m10}}
    trim_p1  {t_m1            {t_m3 t_m4 t_m7 t_m8 t_m11}     {t_m19 t_m20 t_m23 t_m24 t_m27}}
    trim_p2  {{}              {t_m12 t_m15 t_m16 t_m35 t_m36} {t_m28 t_m31 t_m32 t_m39 t_m40}}
    trim_n   {t_m2            {t_m5 t_m6 t_m9 t_m10 t_m13 t_m14 t_m17 t_m18 t_m37 t_m38}
                              {t_m21 t_m22 t_m25 t_m26 t_m29 t_m30 t_m33 t_m34 t_m41 t_m42}}
}

# gates contacted at the top alone, to keep poly and metal off the nets that they carry;
# the quad keeps both contacts and the two half-unit capacitors need their lower one for
# the poly strip that widens them
set top_contact_only {}
foreach {name spec} $devices {
    if {[lindex $spec 0] ne "rppd" && $name ni {c_quad t_m47 t_m53}} {
        lappend top_contact_only $name
    }
}

# devices placed against the upper edge of their row, to keep the gate drops short
set hanging {c_m13}

# horizontal tracks of each channel, nearest the row first; nets in one entry share a
# track and must not overlap. Nets that swing against each other (outp and outn, d and
# db) are kept off neighbouring tracks, because their coupling counts about twice
set tracks {
    latch_p.gate {d {outp outn} {xs xr} db}
    latch_p.sd   {{xs xr} {d db} vdd}
    latch_n.gate {d {outp outn} db}
    latch_n.sd   {d {xs xr} db vss}
    second_p.gate {{outp_low outn_low} outn clkb outp}
    second_p.sd  {{outp outn} tl {outp_low outn_low} cut vdd}
    second_n.gate {{dip din} outn {outp_low outn_low} outp}
    second_n.sd  {{outp outn} {outp_low outn_low} cut cut_mid vss}
    first_p.gate {cut din dip cut clk}
    first_p.sd   {{dip din} fs vdd}
    first_n.gate {clk}
    first_n.sd   {{dip din} {xp xn} vss}
    quad.gate    {inp refn refp inn vss clkb}
    quad.sd      {vss xp xn vss nd}
    caps.gate    {{dip din}}
    caps.sd      {{cp0 cn0} {cp1 cn1} {cp2 cn2} {cp3 cn3} hp hn vss}
    trim_p1.gate {mag0 mag1 mag2 sign signb}
    trim_p1.sd   {{cp0 cn0} {cp1 cn1} {cp2 cn2} signb vdd}
    trim_p2.gate {mag3 trim_en sign signb}
    trim_p2.sd   {{cp2 cn2} {cp3 cn3} {hp hn} vdd}
    trim_n.gate  {mag0 mag1 mag2 mag3 trim_en sign signb}
    trim_n.sd    {{cp0 cn0} {cp1 cn1} {cp2 cn2} {cp3 cn3} {hp hn} {mcp0 mcp1 mcp2 mcp3 mhp mcn0 mcn1 mcn2 mcn3 mhn} signb vss}
}

# vertical columns joining the channels; each left column has its mirror image on the
# right, and a net without a mirror partner has a column on both sides, so that every
# wire near dip has its twin near din. The comparator's own nets run next to the axis,
# to keep their tracks short, and the rest beside them; all run over the rows. A column
# that is empty at that height, or a quiet one, separates dip from outp, outp from xs,
# xs from d and clk from clkb
set columns {
    inner_left  {dip xp outp inp xs clk d clkb refn outp_low cut}
    inner_right {din xn outn inn xr clk db clkb refp outn_low cut}
    outer_left  {cp0 cp1 cp2 cp3 hp signb mag0 mag1 mag2 mag3 trim_en vdd vss}
    outer_right {cn0 cn1 cn2 cn3 hn sign mag0 mag1 mag2 mag3 trim_en vdd vss}
}

# pairs on tracks of their own whose tracks are drawn equally long, because a difference
# in their capacitance is a difference in the first stage's charge sharing
set matched {
    quad.sd {xp xn}
}

set ports {inp inn refp refn clk clkb sign mag0 mag1 mag2 mag3 trim_en d db vdd vss}

# rules of thumb for this kit: wires 0.2 um, via landings 0.3 um, tracks 0.55 um apart
set wire 0.2
set landing 0.3
set pitch 0.55
set device_gap 0.4
set ring_margin 0.46
set channel_margin 0.3

proc fail {message} {
    puts stderr "slice.tcl: $message"
    quit -noprompt
    exit 1
}

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {instance name} {
    box values 0 0 0 0
    findlabel $instance/$name
    set found [box values]
    if {$found eq "0 0 0 0"} {
        return {}
    }
    return [lrange $found 0 1]
}

# cuts are drawn by the kit's via generator in cells of their own, because Magic puts
# cuts on a grid of the cell that holds them and a cut painted in the top cell off that
# grid is lost
proc via_at {cut x y} {
    global via_cell via_half
    set target [list [snap [expr {$x - [lindex $via_half($cut) 0]}]] [snap [expr {$y - [lindex $via_half($cut) 1]}]]]
    box values {*}$target {*}$target
    getcell $via_cell($cut)
    select clear
}

# a landing from a device terminal up to metal3, moved 0.2 um away from the device's
# other terminals (up for gates, down for stripes); returns where the drop starts
proc landing {x y from direction} {
    global landing
    set sign [expr {$direction eq "up" ? 1 : -1}]
    if {$from eq "metal1"} {
        # a gate contact sits close to the guard ring, so its metal grows sideways
        if {$direction eq "up"} {
            rect metal1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
        } else {
            square metal1 $x $y [expr {$landing + 0.02}]
        }
        via_at via1 $x $y
    }
    rect metal2 [expr {$x - $landing / 2}] [expr {$y - $sign * 0.05}] [expr {$x + $landing / 2}] [expr {$y + $sign * 0.45}]
    set y [expr {$y + $sign * 0.2}]
    via_at via2 $x $y
    square metal3 $x $y $landing
    return $y
}

# devices
proc generate {name spec guard} {
    global top_contact_only
    lassign $spec kind width length fingers
    if {$kind eq "rppd"} {
        return [magic::gencell_makecell sg13g2::rppd w $width l $length guard $guard bar 0]
    }
    # the generator centres the gate on its own origin, so a length that is an odd
    # number of grid steps comes out one step long; such a gate is drawn one step
    # short, with its diffusion one step further out, and widened by a strip of poly
    # after placement
    if {round($length / 0.005) % 2} {
        set options [list w $width l [expr {$length - 0.005}] nf $fingers guard $guard diff_poly_space 0.075 gate_to_diffcont 0.195]
        if {$fingers != 1} {
            fail "$name: an odd length needs a single finger"
        }
    } else {
        set options [list w $width l $length nf $fingers guard $guard]
    }
    if {$fingers > 1} {
        lappend options conn_gates [expr {$name ne "c_quad"}]
    }
    # stripes stay on Metal1 except in the quad; the gate contacts of narrow and single
    # fingers sit further out so that the landings clear the stripes
    if {$name ne "c_quad"} {
        lappend options viasrc 0 viadrn 0 viagate 0
    }
    if {$fingers == 1 || $width < 1.0} {
        lappend options gate_to_polycont 0.45
    }
    if {$name in $top_contact_only} {
        lappend options botc 0
    }
    return [magic::gencell_makecell sg13g2::sg13_lv_$kind {*}$options]
}

proc place {name cell x y flip} {
    box values $x $y $x $y
    if {$flip} {
        getcell $cell h
    } else {
        getcell $cell
    }
    identify $name
    return [shift $name $x $y]
}

proc shift {name x y} {
    select cell $name
    move to [snap $x] [snap $y]
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# terminal positions: stripe centres and gate contact tops
proc terminals {name spec} {
    lassign $spec kind width length fingers stripes gates
    set result {}
    if {$kind eq "rppd"} {
        lassign [label_at $name R1] x1 y1
        lassign [label_at $name R2] x2 y2
        lappend result [list [lindex $stripes 0] $x1 $y1 metal2 up]
        lappend result [list [lindex $stripes 1] $x2 $y2 metal2 down]
        return $result
    }
    set layer [expr {$name ne "c_quad" ? "metal1" : "metal2"}]
    if {$fingers == 1} {
        lassign [label_at $name D] x0 y0
        lassign [label_at $name S] x1
        set gate [label_at $name G]
    } else {
        lassign [label_at $name D0] x0 y0
        lassign [label_at $name S1] x1
        set gate [label_at $name [expr {$name eq "c_quad" ? "G0" : "G"}]]
    }
    if {$x0 eq "" || $x1 eq "" || $gate eq ""} {
        fail "$name: terminal labels not found"
    }
    set step [expr {$x1 - $x0}]
    set index 0
    foreach net $stripes {
        lappend result [list $net [expr {$x0 + $index * $step}] $y0 $layer down]
        incr index
    }
    set top [lindex $gate 1]
    set index 0
    foreach net $gates {
        lappend result [list $net [expr {$x0 + ($index + 0.5) * $step}] $top $layer up]
        incr index
    }
    return $result
}

units microns
box values 0 0 0 0
set metals {metal1 metal2 metal3 metal4 metal5}
foreach cut {via1 via2 via3 via4} bottom [lrange $metals 0 3] top [lrange $metals 1 4] {
    set via_cell($cut) [magic::gencell_makecell sg13g2::via metalbot $bottom metaltop $top]
    load $via_cell($cut)
    select top cell
    lassign [box values] x1 y1 x2 y2
    set via_half($cut) [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
}
load slice
units microns
box values 0 0 0 0

# placement, row by row from the top. Devices are drawn without rings of their own, and
# every row gets one ring; each device's own ring, measured from a ringed copy, sets how
# far the row's ring must stay from it
set aside 1000
foreach {name spec} $devices {
    set cell($name) [generate $name $spec 0]
    set ringed [generate $name $spec 1]
    box values $aside 0 $aside 0
    getcell $ringed
    identify probe
    select cell probe
    lassign [box values] x1 y1 x2 y2
    delete
    set ring_half($name) [list [expr {($x2 - $x1) / 2.0 - $ring_margin}] [expr {($y2 - $y1) / 2.0 - $ring_margin}]]
    # the generator's ring leaves a gate end without a contact 0.22 um from the ring's
    # pSD, so such devices keep 0.1 um more from the ring (pSD.j, 0.3 um)
    if {$name in $top_contact_only} {
        lset ring_half($name) 1 [expr {[lindex $ring_half($name) 1] + 0.1}]
    }
}
set y 0
set channel_y {}
foreach {row plan} $rows {
    lassign $plan centre left right
    set members [concat $centre $left $right]
    set height 0
    foreach name $members {
        set size($name) [place $name $cell($name) [expr {$aside + 20 * [llength [array names size]]}] 0 [expr {$name in $left}]]
        set height [expr {max($height, 2 * ([lindex $ring_half($name) 1] + $ring_margin))}]
    }

    set gate_bottom [expr {$y - 2 * $channel_margin - [llength [dict get $tracks $row.gate]] * $pitch}]
    set row_bottom [expr {$gate_bottom - $height}]
    set ring_bottom [expr {$row_bottom + $ring_margin}]
    dict set channel_y $row.gate [expr {$gate_bottom + $channel_margin}]
    dict set channel_y $row.sd [expr {$row_bottom - $channel_margin}]
    set y [expr {$row_bottom - 2 * $channel_margin - [llength [dict get $tracks $row.sd]] * $pitch}]

    # devices stand on the ring's lower edge, or hang from its upper edge where their
    # gates matter more than their stripes, each at its own ring's distance
    foreach name $members {
        lassign $size($name) x1 y1 x2 y2
        set half_y [lindex $ring_half($name) 1]
        set centre_y [expr {$ring_bottom + $half_y}]
        if {$name in $hanging} {
            set centre_y [expr {$ring_bottom + $height - 2 * $ring_margin - $half_y}]
        }
        set device_bottom($name) [expr {$centre_y - ($y2 - $y1) / 2.0}]
    }
    set half [expr {$device_gap / 2.0}]
    if {$centre ne ""} {
        set half [expr {([lindex $size($centre) 2] - [lindex $size($centre) 0]) / 2.0}]
        shift $centre [expr {-$half}] $device_bottom($centre)
        set half [expr {$half + $device_gap}]
    }
    set edge [expr {-$half}]
    foreach name $left {
        set edge [expr {$edge - ([lindex $size($name) 2] - [lindex $size($name) 0])}]
        shift $name $edge $device_bottom($name)
        set edge [expr {$edge - $device_gap}]
    }
    set edge $half
    foreach name $right {
        shift $name $edge $device_bottom($name)
        set edge [expr {$edge + [lindex $size($name) 2] - [lindex $size($name) 0] + $device_gap}]
    }
    dict set row_members $row $members
    dict set row_ring $row $ring_bottom
}

# terminals and their landings, then the row's ring, taken down at its lower left corner
set stubs {}
set row_left 1e9
set row_right -1e9
foreach {row plan} $rows {
    set ring_left 1e9
    set ring_right -1e9
    set ring_bottom [dict get $row_ring $row]
    set ring_top -1e9
    foreach name [dict get $row_members $row] {
        set spec [dict get $devices $name]
        set kind [lindex $spec 0]
        select cell $name
        set size($name) [box values]
        select clear
        lassign $size($name) x1 y1 x2 y2
        lassign $ring_half($name) half_x half_y
        set ring_left [expr {min($ring_left, ($x1 + $x2) / 2.0 - $half_x)}]
        set ring_right [expr {max($ring_right, ($x1 + $x2) / 2.0 + $half_x)}]
        set ring_top [expr {max($ring_top, ($y1 + $y2) / 2.0 + $half_y)}]
        foreach terminal [terminals $name $spec] {
            lassign $terminal net x y layer direction
            set y [landing $x $y $layer $direction]
            set channel [expr {$direction eq "up" ? "$row.gate" : "$row.sd"}]
            dict lappend stubs $channel [list $net $x $y]
        }
        # the unused lower gate contact of a single finger needs more metal
        if {$kind ne "rppd" && [lindex $spec 3] == 1 && $name ni $top_contact_only} {
            lassign [label_at $name D] x0 y0
            lassign [label_at $name S] x1
            lassign [label_at $name G] xg yg
            set bottom [expr {2 * $y0 - $yg}]
            rect metal1 [expr {$xg - 0.23}] [expr {$bottom - 0.105}] [expr {$xg + 0.23}] [expr {$bottom + 0.105}]
            set length [lindex $spec 2]
            if {round($length / 0.005) % 2} {
                set centre [expr {($x0 + $x1) / 2.0}]
                set edge [snap [expr {$centre + ($length - 0.005) / 2}]]
                rect poly $edge $bottom [expr {$edge + 0.005}] $yg
            }
        }
    }
    set rail [expr {[lindex [dict get $devices [lindex [dict get $row_members $row] 0]] 0] eq "pmos" ? "vdd" : "vss"}]
    set ring_left [snap $ring_left]
    set ring_right [snap $ring_right]
    box values $ring_left [snap $ring_bottom] $ring_right [snap $ring_top]
    if {$rail eq "vdd"} {
        sg13g2::nwell_draw
    } else {
        sg13g2::subconn_guard_draw
    }
    dict lappend stubs $row.sd [list $rail $ring_left [landing $ring_left $ring_bottom metal1 down]]
    set row_left [expr {min($row_left, $ring_left - $ring_margin)}]
    set row_right [expr {max($row_right, $ring_right + $ring_margin)}]
}

# columns, placed alike on both sides of the axis
set inner_start [expr {$device_gap + $pitch}]
set outer_start [expr {$inner_start + [llength [dict get $columns inner_left]] * $pitch}]
set column_x {}
foreach {group start} [list inner $inner_start outer $outer_start] {
    foreach {side sign} {left -1 right 1} {
        set index 0
        foreach net [dict get $columns ${group}_$side] {
            dict lappend column_x $net [expr {$sign * ($start + $index * $pitch)}]
            incr index
        }
    }
}

# channel tracks: a metal3 drop from every terminal, a metal4 track, and on to the
# net's column where it has one
set column_ends {}
set channels_of {}
foreach {channel entries} $tracks {
    if {![dict exists $stubs $channel]} {
        fail "channel $channel has no terminals"
    }
    set sign [expr {[string match *.gate $channel] ? 1 : -1}]
    set reach {}
    if {[dict exists $matched $channel]} {
        set xs {}
        foreach stub [dict get $stubs $channel] {
            if {[lindex $stub 0] in [dict get $matched $channel]} {
                lappend xs [lindex $stub 1]
            }
        }
        foreach net [dict get $matched $channel] {
            lappend xs {*}[dict get $column_x $net]
        }
        set reach [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set placed {}
    set index 0
    foreach entry $entries {
        set track_y [expr {[dict get $channel_y $channel] + $sign * ($index + 0.5) * $pitch}]
        set spans {}
        foreach net $entry {
            set xs {}
            foreach stub [dict get $stubs $channel] {
                lassign $stub stub_net x y
                if {$stub_net ne $net} {
                    continue
                }
                lappend xs $x
                rect metal3 [expr {$x - $wire / 2}] $y [expr {$x + $wire / 2}] $track_y
                square metal3 $x $track_y $landing
                via_at via3 $x $track_y
                square metal4 $x $track_y $landing
            }
            if {$xs eq ""} {
                fail "net $net has a track in $channel but no terminal there"
            }
            if {[dict exists $column_x $net]} {
                foreach x [dict get $column_x $net] {
                    lappend xs $x
                    square metal4 $x $track_y $landing
                    via_at via4 $x $track_y
                    square metal5 $x $track_y $landing
                }
                dict lappend column_ends $net $track_y
            }
            if {[dict exists $matched $channel] && $net in [dict get $matched $channel]} {
                lappend xs {*}$reach
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - $landing / 2}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + $landing / 2}]
            if {$high - $low < 2 * $landing} {
                set middle [expr {($low + $high) / 2}]
                set low [expr {$middle - $landing}]
                set high [expr {$middle + $landing}]
            }
            foreach span $spans {
                if {$low < [lindex $span 1] + 0.3 && $high > [lindex $span 0] - 0.3} {
                    fail "nets on one track of $channel overlap: $entry"
                }
            }
            lappend spans [list $low $high]
            rect metal4 $low [expr {$track_y - $landing / 2}] $high [expr {$track_y + $landing / 2}]
            lappend placed $net
            dict lappend channels_of $net $channel
        }
        incr index
    }
    foreach stub [dict get $stubs $channel] {
        if {[lindex $stub 0] ni $placed} {
            fail "net [lindex $stub 0] has a terminal in $channel but no track"
        }
    }
}

foreach {net ends} $column_ends {
    if {[llength $ends] < 2 && $net ni $ports} {
        fail "column of $net joins nothing"
    }
    foreach x [dict get $column_x $net] {
        rect metal5 [expr {$x - $wire / 2}] [expr {[tcl::mathfunc::min {*}$ends] - $landing}] \
            [expr {$x + $wire / 2}] [expr {[tcl::mathfunc::max {*}$ends] + $landing}]
    }
}
foreach {net used} $channels_of {
    if {[llength [lsort -unique $used]] > 1 && ![dict exists $column_x $net]} {
        fail "net $net is in [lsort -unique $used] but has no column"
    }
}

# ports on their columns, in the schematic's order
set index 1
foreach net $ports {
    if {![dict exists $column_ends $net]} {
        fail "port $net has no column"
    }
    set ends [dict get $column_ends $net]
    set x [lindex [dict get $column_x $net] 0]
    set y [expr {([tcl::mathfunc::min {*}$ends] + [tcl::mathfunc::max {*}$ends]) / 2.0}]
    square metal5 $x $y $landing
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $net c metal5
    port make $index
    incr index
}

select top cell
puts "slice: [box values]"
file mkdir build/gds
gds write build/gds/slice_magic.gds
quit -noprompt
