# ==============================================================================
# madtdc_layout.tcl              drawn delay-line and ring pairs
# ==============================================================================

# ==============================================================================
# delay_lines
# ==============================================================================

# ------------------------------------------------------------------ drawing helpers
proc dl_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc dl_paint {layer x1 y1 x2 y2} {
    box values [dl_um $x1] [dl_um $y1] [dl_um $x2] [dl_um $y2]
    paint $layer
}

# Via1 with a metal 2 pad along x; the metal 1 under it is the caller's.
proc dl_via1 {x y} {
    dl_paint metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    dl_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc dl_port {name layer x y index} {
    box values [dl_um [expr {$x - 0.05}]] [dl_um [expr {$y - 0.05}]] \
        [dl_um [expr {$x + 0.05}]] [dl_um [expr {$y + 0.05}]]
    label $name center $layer
    port make $index
}

# One kit cell for each parameter set, placed with its centre at (x, y).
proc dl_device {type w l x y {orient 0} {options {}}} {
    global dl_cells
    set key "$type $w $l $options"
    if {![info exists dl_cells($key)]} {
        set dl_cells($key) [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $w l $l nf 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
            doports 0 {*}$options]
    }
    box values 0 0 0 0
    getcell $dl_cells($key) $orient child 0 0 parent [dl_um $x] [dl_um $y]
}

# ------------------------------------------------------------------ floor plan
# Columns alternate line 1 and line 2, so line 2 is line 1 moved by one
# column. Every channel wire runs between grounded shields: with bare
# neighbours the twin tracks coupled the rings by up to 2 fF a net, which
# pulled them towards lock and left an offset near 3 mV.
set dl_pitch   1.7
set dl_wide    1.6
set dl_left    3.2

# nmos drain, gate, source, pmos drain, nmos w and l, pmos w (0: no pmos)
set dl_stages {
    idle    {idle act  vss  idle 0.3  0.13 0.6}
    clamp   {tail idle vss  -    0.3  0.13 0}
    start_b {n0   n4   mid  n0   1    0.13 2}
    start_a {mid  act  tail n0   1    0.13 2}
    ring1   {n1   n0   tail n1   1    0.13 2}
    ring2   {n2   n1   tail n2   1    0.13 2}
    ring3   {n3   n2   tail n3   1    0.13 2}
    ring4   {n4   n3   tail n4   1    0.13 2}
    tap     {tapb n3   vss  tapb 0.15 2    1}
    driver  {out  tapb vss  out  1    0.13 2}
}

# Channel levels on metal 2 from y = 0.8 up, every other one a shield:
# group g of line k on level 4g + 2k - 1. Nets of one group share its
# levels end to end: idle and act end before n4 and n1 begin.
set dl_track_group {idle 0 n4 0 tapb 0 n0 1 n2 1 act 2 n1 2 n3 2}
set dl_track_step  0.42
set dl_channel_y   0.8
set dl_channel_top 12

# levels under the nmos row, shields between
set dl_under_y     -0.98
set dl_under       {vss mid_1 vss mid_2 vss tail_1 vss tail_2 vss}

set dl_pmos_bottom 6.2
set dl_vdd_rail    {8.7 9.3}
set dl_limiter_y   -8.1
set dl_vss_rail    {-12.3 -11.7}

proc dl_net {name line} {
    if {$name in {vss vdd}} { return $name }
    if {$name in {act out}} { return $name$line }
    return ${name}_$line
}

proc dl_channel {level} {
    global dl_channel_y dl_track_step
    return [expr {$dl_channel_y + $level * $dl_track_step}]
}

proc dl_under {net} {
    global dl_under_y dl_under dl_track_step
    return [expr {$dl_under_y - [lsearch $dl_under $net] * $dl_track_step}]
}

proc dl_under_shields {} {
    global dl_under_y dl_under dl_track_step
    set levels {}
    foreach index [lsearch -all $dl_under vss] {
        lappend levels [expr {$dl_under_y - $index * $dl_track_step}]
    }
    return $levels
}

proc dl_track_y {name line} {
    global dl_track_group
    return [dl_channel [expr {4 * [dict get $dl_track_group $name] + 2 * $line - 1}]]
}

# Both lines' gate strips end at the upper track of the pair, so they have
# one length and each crosses its twin's track.
proc dl_gate_top {name} {
    global dl_track_group
    set group [expr {[dict exists $dl_track_group $name] ? [dict get $dl_track_group $name] : 0}]
    return [expr {[dl_channel [expr {4 * $group + 3}]] + 0.15}]
}

proc dl_attach {net x} {
    global dl_span
    if {![info exists dl_span($net)]} {
        set dl_span($net) [list $x $x]
    } else {
        lassign $dl_span($net) low high
        set dl_span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

proc dl_shield {x bottom} {
    global dl_channel_top
    dl_paint metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {[dl_channel $dl_channel_top] + 0.15}]
    for {set level 0} {$level <= $dl_channel_top} {incr level 2} {
        dl_via1 $x [dl_channel $level]
    }
}

# ------------------------------------------------------------------ one column
proc dl_column {stage line x} {
    global dl_stages dl_pmos_bottom dl_vdd_rail dl_track_group
    lassign [dict get $dl_stages $stage] drain gate source pdrain width length pwidth

    # devices
    if {$length > 1} {
        set ny -0.15
        set reach [expr {$length / 2.0 + 0.22}]
    } else {
        set ny [expr {-$width / 2.0}]
        set reach 0.255
    }
    set py [expr {$dl_pmos_bottom + $pwidth / 2.0}]
    dl_device nmos $width $length $x $ny
    set polytop 0.45
    if {$pwidth > 0} {
        dl_device pmos $pwidth 0.13 $x $py
        set polytop [expr {$dl_pmos_bottom - 0.05}]
    }

    # gate poly and contact
    dl_paint poly [expr {$x - 0.065}] 0.05 [expr {$x + 0.065}] $polytop

    # MN5's wide gate ends 0.05 um under the contact pad: fill the notch.
    set padbottom [expr {$length > 1 ? 0.05 : 0.15}]
    dl_paint poly [expr {$x - 0.065}] $padbottom [expr {$x + 0.6}] 0.45
    set gx [expr {$x + 0.45}]
    set gnet [dl_net $gate $line]
    dl_paint metal1 [expr {$gx - 0.13}] 0.17 [expr {$gx + 0.13}] [dl_gate_top $gate]
    dl_paint polycont [expr {$gx - 0.08}] 0.22 [expr {$gx + 0.08}] 0.38
    dl_via1 $gx [dl_track_y $gate $line]
    dl_attach $gnet $gx

    # drains
    set dx [expr {$x - 0.255}]
    set dnet [dl_net $drain $line]
    set ptop [expr {$dl_pmos_bottom + 0.2}]
    if {$pwidth == 0} {
        # both lines' strips reach down to line 2's under track
        set bottom [expr {[dl_under [dl_net $drain 2]] - 0.15}]
        dl_paint metal1 [expr {$dx - 0.13}] $bottom [expr {$dx + 0.13}] $ny
        dl_via1 $dx [dl_under $dnet]
        dl_attach $dnet $dx
    } elseif {$drain eq $pdrain} {
        if {$reach > 0.3} {
            set nx [expr {$x - $reach}]
            dl_paint metal1 [expr {$nx - 0.13}] $ny [expr {$nx + 0.13}] 0.43
            dl_paint metal1 [expr {$nx - 0.13}] 0.17 [expr {$dx + 0.13}] 0.43
            dl_paint metal1 [expr {$dx - 0.13}] 0.17 [expr {$dx + 0.13}] $ptop
        } else {
            dl_paint metal1 [expr {$dx - 0.13}] -0.2 [expr {$dx + 0.13}] $ptop
        }
        if {[dict exists $dl_track_group $drain]} {
            dl_via1 $dx [dl_track_y $drain $line]
            dl_attach $dnet $dx
        } else {
            dl_port $dnet metal1 $dx 3.0 [expr {$line == 1 ? 3 : 6}]
        }
    } else {
        # both lines' strips reach down to line 1's track, as gate strips do
        set track [dl_track_y $pdrain $line]
        dl_paint metal1 [expr {$dx - 0.13}] [expr {[dl_track_y $pdrain 1] - 0.15}] [expr {$dx + 0.13}] $ptop
        dl_via1 $dx $track
        dl_attach [dl_net $pdrain $line] $dx
        dl_paint metal1 [expr {$dx - 0.13}] [expr {[dl_under mid_2] - 0.15}] [expr {$dx + 0.13}] -0.5
        dl_via1 $dx [dl_under $dnet]
        dl_attach $dnet $dx
    }

    # sources; every strip of one kind has one length
    set sx [expr {$x + $reach}]
    set snet [dl_net $source $line]
    if {$source eq "mid"} {
        set bottom [expr {[dl_under mid_2] - 0.15}]
    } else {
        set bottom [expr {[lindex [dl_under_shields] end] - 0.15}]
    }
    dl_paint metal1 [expr {$sx - 0.13}] $bottom [expr {$sx + 0.13}] $ny
    if {$snet eq "vss"} {
        foreach y [dl_under_shields] {
            dl_via1 $sx $y
        }
    } else {
        dl_via1 $sx [dl_under $snet]
    }
    dl_attach $snet $sx
    if {$pwidth > 0} {
        set sx [expr {$x + 0.255}]
        dl_paint metal1 [expr {$sx - 0.13}] $py [expr {$sx + 0.13}] [expr {[lindex $dl_vdd_rail 0] + 0.1}]
    }

    # shields left of the drain strip and right of the gate strip
    dl_shield [expr {$x - 0.75}] 0.62
    dl_shield [expr {$x + 0.95}] 0.62
}

# Metal of a column's right half, tied to the supplies, left of the first
# column. Without it the first drain sees bare substrate where every other
# drain sees a neighbour; with start_b first, the pair read 13 ps of offset
# at tt.
proc dl_neighbour {x} {
    global dl_pmos_bottom dl_vdd_rail
    set gx [expr {$x + 0.45}]
    dl_paint metal1 [expr {$gx - 0.13}] 0.17 [expr {$gx + 0.13}] [dl_gate_top n4]
    dl_via1 $gx [dl_channel 0]
    dl_via1 $gx [dl_channel 2]
    set sx [expr {$x + 0.255}]
    set bottom [expr {[lindex [dl_under_shields] end] - 0.15}]
    dl_paint metal1 [expr {$sx - 0.13}] $bottom [expr {$sx + 0.13}] -0.07
    foreach y [dl_under_shields] {
        dl_via1 $sx $y
    }
    dl_paint metal1 [expr {$sx - 0.13}] [expr {$dl_pmos_bottom + 0.07}] [expr {$sx + 0.13}] [expr {[lindex $dl_vdd_rail 0] + 0.1}]
}

# ------------------------------------------------------------------ limiters
# Turned so that the drain is on top and the gate contact on the left; the
# drain strip rises between two source strips of the stage row.
proc dl_limiter {x net line} {
    global dl_limiter_y dl_vss_rail
    set y $dl_limiter_y
    dl_device nmos 1 6 $x $y 90 {botc 1 polycov 60}
    set cx [expr {$x + 0.095}]
    dl_paint metal1 [expr {$cx - 0.13}] [expr {[lindex $dl_vss_rail 1] - 0.1}] [expr {$cx + 0.13}] [expr {$y - 3.1}]

    # dummy: drain, source and gate on vss
    if {$net eq "vss"} {
        set bus [lindex [dl_under_shields] end]
        dl_paint metal1 [expr {$cx - 0.13}] [expr {$y + 3.1}] [expr {$cx + 0.13}] [expr {$bus + 0.15}]
        dl_via1 $cx $bus
        dl_paint metal1 [expr {$x + 0.525}] [expr {$y - 3.32}] [expr {$x + 0.785}] [expr {$y + 3.32}]
        dl_paint metal1 [expr {$x - 0.705}] [expr {$y - 3.32}] [expr {$x - 0.335}] [expr {$y - 1.81}]
        return
    }

    set tail [dl_net tail $line]
    dl_paint metal1 [expr {$cx - 0.13}] [expr {$y + 3.1}] [expr {$cx + 0.13}] [expr {[dl_under tail_1] + 0.15}]
    dl_via1 $cx [dl_under $tail]
    dl_attach $tail $cx
    set gy [expr {$y + ($line == 1 ? 0.5 : -0.5)}]
    set gx [expr {$x - 0.675}]
    dl_paint metal1 [expr {$gx - 0.13}] [expr {$gy - 0.15}] [expr {$gx + 0.13}] [expr {$gy + 0.15}]
    dl_via1 $gx $gy
    dl_attach $net $gx
}

# ------------------------------------------------------------------ cell
proc dl_draw {} {
    global dl_pitch dl_wide dl_left dl_span dl_limiter_y dl_vss_rail
    global dl_vdd_rail dl_pmos_bottom dl_under dl_channel_top
    array unset dl_span

    # Magic would load a stale delay_lines.mag under the new paint.
    file delete -force delay_lines.mag
    load delay_lines -silent
    box values 0 0 0 0

    # column centres
    set order {idle clamp start_b start_a ring1 ring2 ring3 ring4 tap driver}
    set x $dl_left
    set previous {}
    foreach stage $order {
        foreach line {1 2} {
            set half [expr {$stage eq "tap" ? $dl_wide : $dl_pitch / 2.0}]
            if {$previous ne {}} {
                set x [expr {$x + $previous + $half}]
            }
            set centre($stage,$line) $x
            set previous $half
        }
    }
    set right [expr {$x + 0.95 + 1.0 + 0.45}]

    foreach stage $order {
        foreach line {1 2} {
            dl_column $stage $line $centre($stage,$line)
        }
    }
    dl_neighbour [expr {$centre(idle,1) - $dl_pitch}]

    # limiters A B B A between dummies, under the regular columns
    set role {vss top1 top2 top2 top1 vss}
    foreach stage {start_b start_a ring1 ring2 ring3 ring4} net $role line {0 1 2 2 1 0} {
        dl_limiter [expr {$centre($stage,2) + 1.01}] $net $line
    }

    # twin nets get one track length; a stub that would pass the last
    # column grows to the left instead
    set last [expr {$centre(driver,2) + 0.95}]
    foreach name {idle act n0 n1 n2 n3 n4 tapb mid tail} {
        set longer 0
        foreach line {1 2} {
            lassign $dl_span([dl_net $name $line]) low high
            set longer [expr {max($longer, $high - $low)}]
        }
        foreach line {1 2} {
            set net [dl_net $name $line]
            lassign $dl_span($net) low high
            if {$low + $longer < $last - 0.5} {
                set dl_span($net) [list $low [expr {$low + $longer}]]
            } else {
                set dl_span($net) [list [expr {$high - $longer}] $high]
            }
        }
    }

    # metal 2 tracks
    foreach net [array names dl_span] {
        if {$net eq "vss"} { continue }
        lassign $dl_span($net) low high
        if {[regexp {^(n[0-4]|tapb|idle|act)_?([12])$} $net -> name line]} {
            set y [dl_track_y $name $line]
        } elseif {$net in {top1 top2}} {
            set y [expr {$dl_limiter_y + ($net eq "top1" ? 0.5 : -0.5)}]
        } else {
            set y [dl_under $net]
        }
        dl_paint metal2 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
        if {$net in {top1 top2 act1 act2}} {
            dl_port $net metal2 $low $y [dict get {top1 1 act1 2 top2 4 act2 5} $net]
        }
    }

    # Shields on vss, fed at both ends from the vss rail. The feeds stand off
    # the end columns, which would otherwise see more vss than the others.
    set first [expr {$centre(idle,1) - 2.75}]
    set last  [expr {$last + 1.0}]
    foreach x [list $first $last] {
        dl_shield $x [lindex $dl_vss_rail 0]
        foreach y [dl_under_shields] {
            dl_via1 $x $y
        }
    }
    for {set level 0} {$level <= $dl_channel_top} {incr level 2} {
        set y [dl_channel $level]
        dl_paint metal2 [expr {$first - 0.15}] [expr {$y - 0.1}] [expr {$last + 0.15}] [expr {$y + 0.1}]
    }
    foreach y [dl_under_shields] {
        dl_paint metal2 [expr {$first - 0.15}] [expr {$y - 0.1}] [expr {$last + 0.15}] [expr {$y + 0.1}]
    }

    # supply rails and well ties
    lassign $dl_vdd_rail low high
    dl_paint nwell 0 [expr {$dl_pmos_bottom - 0.31}] $right [expr {$high + 0.3}]
    dl_paint metal1 0 $low $right $high
    dl_paint nsd 0.3 [expr {$low + 0.15}] [expr {$right - 0.3}] [expr {$high - 0.15}]
    dl_paint nsc 0.37 [expr {$low + 0.22}] [expr {$right - 0.37}] [expr {$high - 0.22}]
    dl_port vdd metal1 0.5 [expr {($low + $high) / 2.0}] 7

    lassign $dl_vss_rail low high
    dl_paint metal1 0 $low $right $high
    dl_paint psd 0.2 [expr {$low + 0.15}] [expr {$right - 0.2}] [expr {$high - 0.15}]
    dl_paint psc 0.27 [expr {$low + 0.22}] [expr {$right - 0.27}] [expr {$high - 0.22}]
    dl_port vss metal1 0.5 [expr {($low + $high) / 2.0}] 8

    select top cell
}


# ==============================================================================
# vernier_rings
# ==============================================================================

# ------------------------------------------------------------------ geometry
# Lengths in um. Every column is one NMOS under one PMOS on a shared gate;
# contacts sit 0.42 um from the gate centre at any L, so the 0.13 um devices
# get longer source and drain and every column has the same lines.
set vr_pitch     1.8
set vr_margin    0.4
set vr_nmos_y    1.0
set vr_track_y   3.2
set vr_track_dy  0.42
set vr_pmos_y    13.9
set vr_vdd_y     17.6
set vr_contact   0.42
set vr_diff      0.65

# ------------------------------------------------------------------ columns
# The slow ring takes the even columns and the fast ring the odd ones, so
# stage k of one ring sits beside stage k of the other, and each fast wire
# is its slow twin moved one pitch along and one track pair up. Two lengths
# are nmos, then pmos.
#   name     gate        nsource    ndrain     psource  pdrain     wn   wp   l
set vr_columns {
    rs_slow  slow_rst    vss        slow_en    vdd      slow_en    0.3  0.6  0.13
    dummy    rails       vss        vss        vdd      vdd        1.6  3.2  0.62
    ne_slow  slow_en     vss        slow_m2    vdd      slow_n0    1.6  2.0  0.62
    ne_fast  fast_en     vss        fast_m2    vdd      fast_n0    1.6  2.0  0.615
    ns_slow  slow_start  slow_m2    slow_m1    vdd      slow_n0    1.6  2.0  0.62
    ns_fast  fast_start  fast_m2    fast_m1    vdd      fast_n0    1.6  2.0  0.615
    nf_slow  slow_n4     slow_m1    slow_n0    vdd      slow_n0    1.6  3.2  0.62
    nf_fast  fast_n4     fast_m1    fast_n0    vdd      fast_n0    1.6  3.2  0.615
    i1_slow  slow_n0     vss        slow_n1    vdd      slow_n1    1.6  3.2  0.62
    i1_fast  fast_n0     vss        fast_n1    vdd      fast_n1    1.6  3.2  0.615
    i2_slow  slow_n1     vss        slow_n2    vdd      slow_n2    1.6  3.2  0.62
    i2_fast  fast_n1     vss        fast_n2    vdd      fast_n2    1.6  3.2  {0.615 0.61}
    i3_slow  slow_n2     vss        slow_n3    vdd      slow_n3    1.6  3.2  0.62
    i3_fast  fast_n2     vss        fast_n3    vdd      fast_n3    1.6  3.2  0.615
    i4_slow  slow_n3     vss        slow_n4    vdd      slow_n4    1.6  3.2  0.62
    i4_fast  fast_n3     vss        fast_n4    vdd      fast_n4    1.6  3.2  0.615
    dummy    rails       vss        vss        vdd      vdd        1.6  3.2  0.62
    t_slow   slow_n1     vss        slow_tapb  vdd      slow_tapb  0.3  0.6  0.13
    t_fast   fast_n1     vss        fast_tapb  vdd      fast_tapb  0.3  0.6  0.13
    o_slow   slow_tapb   vss        slow_out   vdd      slow_out   0.6  1.2  0.13
    o_fast   fast_tapb   vss        fast_out   vdd      fast_out   0.6  1.2  0.13
}

# ------------------------------------------------------------------ tracks
# Metal2 tracks between the rows, slow and fast alternating. The stack nodes
# m1 and m2 must lie below n0, whose pull-up drains share their lines.
# A grounded shield runs between every two tracks: side by side, the two
# rings' nodes coupled by up to 3 fF, pulled each other's laps together and
# left T2 - T1 at 5 ps instead of 40.
set vr_tracks {
    slow_m2 0   slow_n2 0   slow_tapb 0
    fast_m2 1   fast_n2 1   fast_tapb 1
    slow_m1 2   slow_n3 2   slow_out 2
    fast_m1 3   fast_n3 3   fast_out 3
    slow_n0 4
    fast_n0 5
    slow_en 6   slow_n4 6
    fast_en 7   fast_n4 7
    slow_rst 8  slow_n1 8
    fast_n1 9
    slow_start 10
    fast_start 11
}
set vr_left_ports  {slow_start slow_rst fast_start fast_en}
set vr_right_ports {slow_out fast_out}

# ------------------------------------------------------------------ drawing
proc vr_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc vr_track_y {net} {
    global vr_tracks vr_track_y vr_track_dy
    return [expr {$vr_track_y + $vr_track_dy * (2 * [dict get $vr_tracks $net] + 1)}]
}

proc vr_via {x y} {
    vr_box m1   [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    vr_box via1 [expr {$x - 0.1}]   [expr {$y - 0.1}]   [expr {$x + 0.1}]   [expr {$y + 0.1}]
}

# Record where a net meets its track, for the metal2 run drawn later.
proc vr_pin {net x} {
    global vr_reach
    dict lappend vr_reach $net $x
    vr_via $x [vr_track_y $net]
}

proc vr_line {x y1 y2} {
    vr_box m1 [expr {$x - 0.08}] [expr {min($y1, $y2)}] [expr {$x + 0.08}] [expr {max($y1, $y2)}]
}

# A signal line to its track, drawn once every track's reach is known.
proc vr_wire {net x y1 y2} {
    global vr_wires
    lappend vr_wires $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
    vr_pin $net $x
}

# A track runs from its first pin to its last, or on to the cell's side.
proc vr_span {net} {
    global vr_reach vr_width vr_left_ports vr_right_ports
    set reach [dict get $vr_reach $net]
    set x1 [expr {[tcl::mathfunc::min {*}$reach] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach] + 0.15}]
    if {$net in $vr_left_ports} {set x1 0}
    if {$net in $vr_right_ports} {set x2 $vr_width}
    return [list $x1 $x2]
}

# Under a track of the other ring a line drops to poly, between contacts
# under the neighbouring shields: metal1 under metal2 coupled the two rings
# by 0.011 fF a crossing, poly by less than half of that.
proc vr_jumper {x ya yb} {
    vr_box poly [expr {$x - 0.08}] [expr {$ya - 0.57}] [expr {$x + 0.08}] [expr {$yb + 0.57}]
    foreach y [list [expr {$ya - 0.42}] [expr {$yb + 0.42}]] {
        vr_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        vr_box pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    }
    box values [format %.3fum [expr {$x - 0.08}]] [format %.3fum [expr {$ya - 0.29}]] \
        [format %.3fum [expr {$x + 0.08}]] [format %.3fum [expr {$yb + 0.29}]]
    erase m1
}

# Crossings one level apart share a jumper.
proc vr_wires_draw {} {
    global vr_wires vr_reach vr_track_dy
    foreach {net x y1 y2} $vr_wires {
        vr_line $x $y1 $y2
        set ring [lindex [split $net _] 0]
        set crossed {}
        foreach track [dict keys $vr_reach] {
            set y [vr_track_y $track]
            lassign [vr_span $track] x1 x2
            if {![string match $ring* $track] && $y > $y1 && $y < $y2 && $x > $x1 && $x < $x2} {
                lappend crossed $y
            }
        }
        set run {}
        foreach y [lsort -real $crossed] {
            if {[llength $run] && $y - [lindex $run end] > 2.1 * $vr_track_dy} {
                vr_jumper $x [lindex $run 0] [lindex $run end]
                set run {}
            }
            lappend run $y
        }
        if {[llength $run]} {vr_jumper $x [lindex $run 0] [lindex $run end]}
    }
}

proc vr_column {x gate nsource ndrain psource pdrain wn wp lengths} {
    global vr_nmos_y vr_pmos_y vr_vdd_y vr_contact vr_diff
    set ny $vr_nmos_y
    set py $vr_pmos_y
    set nlength [lindex $lengths 0]
    set plength [lindex $lengths end]

    # devices
    vr_box ndiff [expr {$x - $vr_diff}] $ny [expr {$x + $vr_diff}] [expr {$ny + $wn}]
    vr_box pdiff [expr {$x - $vr_diff}] $py [expr {$x + $vr_diff}] [expr {$py + $wp}]
    set left [expr {$x - round(100 * $nlength) / 200.0}]
    vr_box poly $left [expr {$ny - 0.18}] [expr {$left + $nlength}] [expr {$ny + $wn + 0.18}]
    set left [expr {$x - round(100 * $plength) / 200.0}]
    vr_box poly $left [expr {$py - 0.18}] [expr {$left + $plength}] [expr {$py + $wp + 0.18}]

    # A narrow poly strap joins the two gates across the channel.
    if {$gate ne "rails"} {
        vr_box poly [expr {$x - 0.1}] [expr {$ny + $wn + 0.1}] [expr {$x + 0.1}] [expr {$py - 0.1}]
    }
    foreach side {-1 1} {
        set inner [expr {$x + $side * $vr_contact}]
        set outer [expr {$x + $side * ($vr_contact + 0.16)}]
        vr_box ndc $inner [expr {$ny + 0.07}] $outer [expr {$ny + $wn - 0.07}]
        vr_box pdc $inner [expr {$py + 0.07}] $outer [expr {$py + $wp - 0.07}]
        # metal1 0.05 um past the contacts' ends, for M1.c1 on single cuts
        vr_box m1  $inner [expr {$ny + 0.02}] $outer [expr {$ny + $wn - 0.02}]
        vr_box m1  $inner [expr {$py + 0.02}] $outer [expr {$py + $wp - 0.02}]
    }

    # sources and drains
    set xs [expr {$x - $vr_contact - 0.08}]
    set xd [expr {$x + $vr_contact + 0.08}]
    set ntop [expr {$ny + $wn - 0.07}]
    set pbottom [expr {$py + 0.07}]
    foreach {xline net} [list $xs $nsource $xd $ndrain] {
        if {$net eq "vss"} {
            vr_line $xline 0.3 $ntop
        } else {
            vr_wire $net $xline $ntop [expr {[vr_track_y $net] + 0.145}]
        }
    }
    foreach {xline net} [list $xs $psource $xd $pdrain] {
        if {$net eq "vdd"} {
            vr_line $xline [expr {$py + $wp - 0.07}] [expr {$vr_vdd_y + 0.2}]
        } else {
            vr_wire $net $xline $pbottom [expr {[vr_track_y $net] - 0.145}]
        }
    }

    # gate contacts, on the track or on the rails
    # A dummy's gates are split and tied to their own rails, so that netgen
    # sees each dummy as shorted and drops it.
    if {$gate eq "rails"} {
        set top [expr {$py + $wp}]
        vr_box poly [expr {$x - 0.15}] 0.6 [expr {$x + 0.15}] $ny
        vr_box pc   [expr {$x - 0.08}] 0.67 [expr {$x + 0.08}] 0.83
        vr_box m1   [expr {$x - 0.105}] 0.3 [expr {$x + 0.105}] 0.88
        vr_box poly [expr {$x - 0.15}] $top [expr {$x + 0.15}] [expr {$top + 0.4}]
        vr_box pc   [expr {$x - 0.08}] [expr {$top + 0.17}] [expr {$x + 0.08}] [expr {$top + 0.33}]
        vr_box m1   [expr {$x - 0.105}] [expr {$top + 0.12}] [expr {$x + 0.105}] [expr {$vr_vdd_y + 0.2}]
    } else {
        set y [vr_track_y $gate]
        vr_box poly [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] [expr {$y - 0.15}]
        vr_box pc   [expr {$x - 0.08}] [expr {$y - 0.38}] [expr {$x + 0.08}] [expr {$y - 0.22}]
        vr_box m1   [expr {$x - 0.105}] [expr {$y - 0.43}] [expr {$x + 0.105}] [expr {$y + 0.145}]
        vr_pin $gate $x
    }
}

proc vr_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------ cell
proc vr_draw {} {
    global vr_columns vr_pitch vr_margin vr_vdd_y vr_pmos_y vr_reach
    global vr_tracks vr_track_y vr_track_dy vr_wires
    global vr_left_ports vr_right_ports vr_width
    set vr_reach [dict create]
    set vr_wires {}
    load vernier_rings -silent
    set width [expr {2 * $vr_margin + $vr_pitch * [llength $vr_columns] / 9}]
    set vr_width $width

    # columns
    set x [expr {$vr_margin + $vr_pitch / 2}]
    foreach {name gate nsource ndrain psource pdrain wn wp l} $vr_columns {
        vr_column $x $gate $nsource $ndrain $psource $pdrain $wn $wp $l
        set x [expr {$x + $vr_pitch}]
    }

    # Column shields on vss, from the vss rail to below the vdd rail. Without
    # them the drain strips of stage k of both rings face each other, couple
    # by up to 0.8 fF, and pull the two laps together near a coincidence,
    # which bends the count against the phase by up to 11 counts at slow.
    # The metal1 shield does not part the gate straps: each two neighbours,
    # one of each ring, coupled by 0.1 fF until a poly shield ran under it.
    set top [expr {$vr_vdd_y - 0.3}]
    for {set column 1} {$column < [llength $vr_columns] / 9} {incr column} {
        set xs [expr {$vr_margin + $column * $vr_pitch}]
        vr_box m1   [expr {$xs - 0.08}] 0 [expr {$xs + 0.08}] $top
        vr_box poly [expr {$xs - 0.065}] 0.6 [expr {$xs + 0.065}] [expr {$top - 0.2}]
        vr_box poly [expr {$xs - 0.15}] 0.6 [expr {$xs + 0.15}] 0.9
        vr_box pc   [expr {$xs - 0.08}] 0.67 [expr {$xs + 0.08}] 0.83
    }
    vr_wires_draw

    # tracks
    dict for {net reach} $vr_reach {
        set y [vr_track_y $net]
        lassign [vr_span $net] x1 x2
        if {$net in $vr_left_ports} {
            vr_label $net m2 0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}]
        }
        if {$net in $vr_right_ports} {
            vr_label $net m2 [expr {$width - 0.4}] [expr {$y - 0.1}] $width [expr {$y + 0.1}]
        }
        vr_box m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }

    # shields
    set top [expr {$vr_track_y + 2 * $vr_track_dy * [llength [lsort -unique [dict values $vr_tracks]]]}]
    foreach x [list 0.2 [expr {$width - 0.2}]] {
        vr_line $x 0.3 [expr {$top + 0.145}]
    }
    for {set y $vr_track_y} {$y < $top + 0.01} {set y [expr {$y + 2 * $vr_track_dy}]} {
        vr_box m2 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
        vr_via 0.2 $y
        vr_via [expr {$width - 0.2}] $y
    }

    # rails and ties
    vr_box psd 0.4 0.1 [expr {$width - 0.4}] 0.5
    vr_box psc 0.47 0.17 [expr {$width - 0.47}] 0.43
    vr_box m1  0 0 $width 0.6
    vr_box nwell 0 [expr {$vr_pmos_y - 0.5}] $width [expr {$vr_vdd_y + 0.8}]
    vr_box nsd 0.4 $vr_vdd_y [expr {$width - 0.4}] [expr {$vr_vdd_y + 0.4}]
    vr_box nsc 0.47 [expr {$vr_vdd_y + 0.07}] [expr {$width - 0.47}] [expr {$vr_vdd_y + 0.33}]
    vr_box m1  0 [expr {$vr_vdd_y - 0.1}] $width [expr {$vr_vdd_y + 0.5}]
    vr_label vss m1 0 0 0.4 0.6
    vr_label vdd m1 0 [expr {$vr_vdd_y - 0.1}] 0.4 [expr {$vr_vdd_y + 0.5}]
}


# ------------------------------------------------------------------ batch run
# Runs in the output folder. A view left by the last run goes first, since
# load would reopen it and draw over it.
dl_draw
gds write delay_lines.gds

file delete -force vernier_rings.mag
vr_draw
save vernier_rings
gds write vernier_rings
quit -noprompt
