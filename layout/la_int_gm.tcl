# Offset integrator transconductor layout

set cell la_int_gm
set scratch build/layout/la_int_gm
file mkdir $scratch build/layout
cellname rename (UNNAMED) $cell
load $cell

# Wiring grid
# Rows of devices alternate with channels. Each device pin is a Metal2 stub to a Metal3 track
# in the channel above (gates, resistor tops) or below (drains, sources, resistor bottoms).
# Ports and rails join on Metal2 spines at the left edge, and other nets that reach more than
# one channel on Metal4 risers near their pins.
set pitch 0.5
set track_width 0.26
set stub_width 0.2
set row_clearance 1.5
set band_gap 0.9

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Read a generated cell's bounding box and labels from its saved file
proc read_cell {path} {
    set scale 0.01
    set labels {}
    set fixed {}
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        set words [split [string trim $line]]
        switch -- [lindex $words 0] {
            magscale { set scale [expr {0.01 * [lindex $words 1] / [lindex $words 2]}] }
            rlabel {
                set x [expr {([lindex $words 2] + [lindex $words 4]) * $scale / 2.0}]
                set y [expr {([lindex $words 3] + [lindex $words 5]) * $scale / 2.0}]
                dict set labels [lindex $words 7] [list $x $y]
            }
            string {
                if {[lindex $words 1] eq "FIXED_BBOX"} {
                    foreach value [lrange $words 2 5] { lappend fixed [expr {$value * $scale}] }
                }
            }
        }
    }
    close $file
    return [list $fixed $labels]
}

# Generate each distinct device once and keep its cell for every placement
set generated {}
proc generate {device parameters} {
    global cell scratch generated
    set key "$device $parameters"
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    set before [cellname list allcells]
    box 0 0 0 0
    magic::gencell sg13g2::$device probe {*}$parameters
    select cell probe
    delete
    foreach name [cellname list allcells] {
        if {[lsearch $before $name] < 0} { set made $name }
    }
    load $made
    cellname filepath $made $scratch
    save
    set entry [concat $made [read_cell $scratch/$made.mag]]

    # Strip Metal2 off the bottom gate contacts, so drain and source stubs pass them
    # The contacts themselves stay, because without them the guard ring's implant comes too
    # close to the thick-oxide gates (pSD.i, pSD.j).
    if {[string match "sg13_hv_*" $device]} {
        set labels [lindex $entry 2]
        set l [dict get $parameters l]
        set nf [dict get $parameters nf]
        set first [expr {$nf == 1 ? "G" : "G0"}]
        set last [expr {$nf == 1 ? "G" : "G[expr {$nf - 1}]"}]
        set y [expr {-[lindex [dict get $labels $first] 1]}]
        set x1 [expr {[lindex [dict get $labels $first] 0] - $l / 2.0 + 0.06}]
        set x2 [expr {[lindex [dict get $labels $last] 0] + $l / 2.0 - 0.06}]
        rect via1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        erase via1
        erase metal2
        rect metal1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
    }
    load $cell
    dict set generated $key $entry
    return $entry
}

# Device lists
# A MOS entry is {kind name total_w l nf drain gate source}. A resistor entry is
# {rppd name w l {top bottom} ...} with one pair of nets for each segment of a shared ring,
# where {vss vss} is a dummy segment.
proc mos {kind name w l nf drain gate source} {
    return [list $kind $name $w $l $nf $drain $gate $source]
}

proc dummy {kind w l} {
    set rail [expr {$kind eq "pmos" ? "vcc" : "vss"}]
    return [list $kind dummy $w $l 1 $rail $rail $rail]
}

# Series segments alternate top and bottom, so neighbours join at one end
proc chain {name w l count first last} {
    set base [string range $name 2 end]
    set nets [list $first]
    for {set k 1} {$k < $count} {incr k} { lappend nets ${base}_$k }
    lappend nets $last
    set segments {}
    for {set k 0} {$k < $count} {incr k} {
        set a [lindex $nets $k]
        set b [lindex $nets [expr {$k + 1}]]
        lappend segments [expr {$k % 2 ? [list $b $a] : [list $a $b]}]
    }
    return [list rppd $name $w $l $segments]
}

# Two series chains interleaved ABBA in one ring, between dummy segments
proc interleave {name w l count p_first p_last n_first n_last} {
    set sides [list [lindex [chain ${name}_p $w $l $count $p_first $p_last] 4] \
        [lindex [chain ${name}_n $w $l $count $n_first $n_last] 4]]
    set next {0 0}
    set segments {{vss vss}}
    for {set k 0} {$k < 2 * $count} {incr k} {
        set side [expr {($k % 4 == 0 || $k % 4 == 3) ? 0 : 1}]
        set index [lindex $next $side]
        lappend segments [lindex $sides $side $index]
        lset next $side [expr {$index + 1}]
    }
    lappend segments {vss vss}
    return [list rppd $name $w $l $segments]
}

# Pair sides as quarters, ABBA ABBA between dummies
proc pair_array {name d_p d_n s_p s_n} {
    set a [mos nmos ${name}_p 56.5 1.41 4 $d_p sense_p $s_p]
    set b [mos nmos ${name}_n 56.5 1.41 4 $d_n sense_n $s_n]
    set end [list nmos dummy 28.25 1.41 2 vss vss vss]
    return [list $end $a $b $b $a $a $b $b $a $end]
}

# Matched sides next to each other between dummies
proc side_by_side {kind name w l nf drain_p drain_n gate source_p source_n} {
    set finger [expr {double($w) / $nf}]
    return [list [dummy $kind $finger $l] \
        [mos $kind ${name}_p $w $l $nf $drain_p $gate $source_p] \
        [mos $kind ${name}_n $w $l $nf $drain_n $gate $source_n] \
        [dummy $kind $finger $l]]
}

# Large matched sides as halves, ABBA between dummies
proc abba {kind name w l nf drain_p drain_n gate source_p source_n} {
    set half [expr {$nf / 2}]
    set a [mos $kind ${name}_p [expr {$w / 2.0}] $l $half $drain_p $gate $source_p]
    set b [mos $kind ${name}_n [expr {$w / 2.0}] $l $half $drain_n $gate $source_n]
    set end [dummy $kind [expr {double($w) / $nf}] $l]
    return [list $end $a $b $b $a $end]
}

# Rows, bottom first
set rows {}

# Bias resistors
lappend rows [list vss 1.0 [list \
    [chain xrsense_p 2 2.7 1 senp sense_p] \
    [chain xrsense_n 2 2.7 1 senn sense_n] \
    [chain xrbias 2 30.8 1 bias_source vss] \
    [chain xrramp_source 2 7.7 1 vcc ramp_source_source] \
    [chain xrramp_diode 4 30.8 1 ramp_diode_source vss] \
    [chain xrramp 0.5 23 3 ramp_drive ramp_gate] \
    [chain xrref_top 1 30.295 4 ref_top ref] \
    [chain xrref_mid 1 20.865 2 ref ref_low] \
    [chain xrref_bottom 1 29.105 6 ref_low vss] \
    [chain xrpmaster_feed 1 19.115 2 pmaster_feed_source vss] \
    [chain xrpmaster 1 19.2 1 vcc pmaster_source] \
    [chain xrcasn_source 2 19.2 1 vcc casn_source_source] \
    [chain xrcasp_sink 2 30.8 1 casp_sink_source vss] \
    [chain xrpfeed_slow 1 15.865 2 pfeed_slow_source vss] \
    [chain xrpbias_slow 1 19.2 1 vcc pbias_slow_source] \
    [chain xrpfeed_fast 4 10.7 1 pfeed_fast_source vss] \
    [chain xrpbias_fast 8 10.7 1 vcc pbias_fast_source] \
    [chain xrpbias_fast_release 0.5 30.58 5 vcc pbias_fast_pull] \
    [chain xrfold_fast_delay 1 4.8 1 pbias_fast pbias_fold_fast] \
    [chain xrnfeed_fast 8 10.7 1 vcc nfeed_fast_source] \
    [chain xrnbias_fast 4 10.7 1 nbias_fast_source vss] \
    [chain xrnbias_fast_release 0.5 30.58 5 nbias_fast_pull vss] \
    [chain xrtail_slow 0.5 19.11 2 tail_slow_source vss] \
    [chain xrtail_fast 4 8.55 1 tail_fast_source vss] \
    [chain xrboost_tail 1 15.865 2 boost_tail_source vss] \
    [chain xrtap_p 1 10 1 cmp cm_sense_p] \
    [chain xrtap_n 1 10 1 cmn cm_sense_n] \
    [chain xrcm_slow_tail 0.5 23.795 4 cm_slow_tail_source vss] \
    [chain xrcmfb_slow 0.5 28.58 5 vcc cmfb_slow_source] \
    [chain xrcm_fast_tail 2 10.7 1 cm_fast_tail_source vss] \
    [chain xrcmfb_fast_release 0.5 29.36 13 vcc cmfb_fast_pull] \
    [chain xrcmfb_fast 2 10.7 1 vcc cmfb_fast_source] \
]]

# Bias and common-mode NMOS
lappend rows [list vss 1.0 [list \
    [mos nmos xmbias 10 1 2 ib_gm ib_gm bias_source] \
    [mos nmos xmenable 1 1 1 enable_b ib_gm vss] \
    [mos nmos xmramp_diode 20 1 4 ramp_drive ramp_drive ramp_diode_source] \
    [mos nmos xmramp_clamp 2 0.5 1 ramp_drive bwb vss] \
    [mos nmos xmramp_bypass_n 2 0.5 1 ramp_drive bw ramp_gate] \
    [mos nmos xmpmaster_feed 4 1 1 pmaster ib_gm pmaster_feed_source] \
    [mos nmos xmcasn_diode 40 0.5 4 casn casn casn_low] \
    [mos nmos xmcasn_low 40 1 4 casn_low casn_low vss] \
    [mos nmos xmcasp_sink 10 1 2 casp ib_gm casp_sink_source] \
    [mos nmos xmpfeed_slow 4 1 1 pbias_slow ib_gm pfeed_slow_source] \
    [mos nmos xmpfeed_fast 57.6 1 8 pbias_fast ramp_gate pfeed_fast_source] \
    [mos nmos xmnbias_fast 57.6 1 8 nbias_fast nbias_fast nbias_fast_source] \
    [mos nmos xmnbias_fast_release 1 0.5 1 nbias_fast bwb nbias_fast_pull] \
    [mos nmos xmtail_slow 2 1 1 tail_slow ib_gm tail_slow_source] \
    [mos nmos xmtail_fast 72 1 6 tail_fast nbias_fast tail_fast_source] \
    [mos nmos xmboost_sense_p 4 1 1 boost_off cm_sense_p boost_tail] \
    [mos nmos xmboost_sense_n 4 1 1 boost_off cm_sense_n boost_tail] \
    [mos nmos xmboost_ref 8 1 1 boost_gate ref_low boost_tail] \
    [mos nmos xmboost_tail 4 1 1 boost_tail ib_gm boost_tail_switch] \
    [mos nmos xmboost_tail_switch 4 0.5 1 boost_tail_switch bw boost_tail_source] \
    [mos nmos xmcm_slow_p 2 1 1 vcc cm_sense_p cm_slow_tail] \
    [mos nmos xmcm_slow_n 2 1 1 vcc cm_sense_n cm_slow_tail] \
    [mos nmos xmcm_slow_ref 4 1 1 cmfb_slow ref cm_slow_tail] \
    [mos nmos xmcm_slow_tail 0.8 1 1 cm_slow_tail ib_gm cm_slow_tail_source] \
    [mos nmos xmcm_fast_p 4 1 1 vcc cm_sense_p cm_fast_tail] \
    [mos nmos xmcm_fast_n 4 1 1 vcc cm_sense_n cm_fast_tail] \
    [mos nmos xmcm_fast_ref 8 1 1 cmfb_fast ref cm_fast_tail] \
    [mos nmos xmcm_fast_tail 28.8 1 4 cm_fast_tail nbias_fast cm_fast_tail_source] \
]]

# Gm pairs with their degeneration
lappend rows [list vss 1.0 [concat \
    [list [mos nmos xmslow_start_p 1 1.41 1 vcc sense_p slow_source_p]] \
    [pair_array xmslow fold_slow_n fold_slow_p slow_source_p slow_source_n] \
    [list [mos nmos xmslow_start_n 1 1.41 1 vcc sense_n slow_source_n]] \
    [list [interleave xrslow 1.5 28.855 10 slow_source_p tail_slow slow_source_n tail_slow]] \
    [list [list rppd xrfast 3 9 {{vss vss} {fast_source_p tail_fast} {fast_source_n tail_fast} {fast_source_n tail_fast} {fast_source_p tail_fast} {vss vss}}]] \
    [list [mos nmos xmfast_start_p 1 1.41 1 vcc sense_p fast_source_p]] \
    [pair_array xmfast fold_fast_n fold_fast_p fast_source_p fast_source_n] \
    [list [mos nmos xmfast_start_n 1 1.41 1 vcc sense_n fast_source_n]] \
]]

# Sinks, NMOS cascodes and fold source resistors
lappend rows [list vss 1.0 [concat \
    [abba nmos xmcasn_fast 180 0.5 12 vintp vintn casn sink_fast_p sink_fast_n] \
    [abba nmos xmsink_fast 36 1 4 sink_fast_p sink_fast_n nbias_fast sink_fast_source_p sink_fast_source_n] \
    [list [list rppd xrsink_fast 2 18 {{vss vss} {sink_fast_source_p vss} {sink_fast_source_n vss} {sink_fast_source_n vss} {sink_fast_source_p vss} {vss vss}}]] \
    [side_by_side nmos xmcasn_slow 20 2 2 vintp vintn casn sink_slow_p sink_slow_n] \
    [side_by_side nmos xmsink_slow 5 5 1 sink_slow_p sink_slow_n ib_gm sink_slow_source_p sink_slow_source_n] \
    [list [interleave xrsink_slow 1.5 28.635 8 sink_slow_source_p vss sink_slow_source_n vss]] \
    [list [list rppd xrfold_fast 4 13.25 {{vss vss} {vcc fold_fast_source_p} {vcc fold_fast_source_n} {vcc fold_fast_source_n} {vcc fold_fast_source_p} {vss vss}}]] \
    [list [list rppd xrtrim_fast 2 10.7 {{vss vss} {vcc trim_fast_source_p} {vcc trim_fast_source_n} {vcc trim_fast_source_n} {vcc trim_fast_source_p} {vss vss}}]] \
    [list [interleave xrfold_slow 2 23.795 4 vcc fold_slow_source_p vcc fold_slow_source_n]] \
    [list [interleave xrtrim_slow 0.5 28.58 5 vcc trim_slow_source_p vcc trim_slow_source_n]] \
]]

# Folds, trims and PMOS cascodes
lappend rows [list vcc 2.6 [concat \
    [abba pmos xmfold_fast 115.2 0.5 8 fold_fast_p fold_fast_n pbias_fold_fast fold_fast_source_p fold_fast_source_n] \
    [abba pmos xmtrim_fast 72 0.5 8 fold_fast_p fold_fast_n cmfb_fast trim_fast_source_p trim_fast_source_n] \
    [abba pmos xmcasc_fast 180 0.5 12 vintp vintn casp fold_fast_p fold_fast_n] \
    [side_by_side pmos xmfold_slow 16 2 2 fold_slow_p fold_slow_n pbias_slow fold_slow_source_p fold_slow_source_n] \
    [side_by_side pmos xmtrim_slow 4 2 1 fold_slow_p fold_slow_n cmfb_slow trim_slow_source_p trim_slow_source_n] \
    [side_by_side pmos xmcasc_slow 20 2 2 vintp vintn casp fold_slow_p fold_slow_n] \
]]

# Bias, boost and common-mode PMOS
lappend rows [list vcc 2.6 [list \
    [mos pmos xmenable_load 0.5 10 1 enable_b vss vcc] \
    [mos pmos xmramp_source 40 1 4 ramp_switch pmaster ramp_source_source] \
    [mos pmos xmramp_switch 20 0.5 2 ramp_switch bwb ramp_drive] \
    [mos pmos xmramp_bypass_p 4 0.5 1 ramp_drive bwb ramp_gate] \
    [mos pmos xmref_switch 10 0.5 1 ref_top enable_b vcc] \
    [mos pmos xmpmaster 8 1 1 pmaster pmaster pmaster_source] \
    [mos pmos xmcasn_source 16 1 2 casn pmaster casn_source_source] \
    [mos pmos xmcasp_top 6 0.5 1 casp_source casp vcc] \
    [mos pmos xmcasp 50 0.5 4 casp_source casp casp] \
    [mos pmos xmpbias_slow 40 2 4 pbias_slow pbias_slow pbias_slow_source] \
    [mos pmos xmpbias_fast 144 0.5 8 pbias_fast pbias_fast pbias_fast_source] \
    [mos pmos xmpbias_fast_release 1 0.5 1 pbias_fast bw pbias_fast_pull] \
    [mos pmos xmnfeed_fast 144 0.5 8 nbias_fast pbias_fast nfeed_fast_source] \
    [mos pmos xmboost_off_diode 2 0.5 1 boost_off boost_off vcc] \
    [mos pmos xmboost_off 2 0.5 1 boost_gate boost_off vcc] \
    [mos pmos xmboost_diode 2 0.5 1 boost_gate boost_gate vcc] \
    [mos pmos xmboost_bleed 0.5 10 1 boost_gate vss vcc] \
    [mos pmos xmboost_p 80 0.5 4 vintp boost_gate vcc] \
    [mos pmos xmboost_n 80 0.5 4 vintn boost_gate vcc] \
    [mos pmos xmcmfb_slow 4 2 1 cmfb_slow cmfb_slow cmfb_slow_source] \
    [mos pmos xmcmfb_fast 36 0.5 4 cmfb_fast cmfb_fast cmfb_fast_source] \
    [mos pmos xmcmfb_fast_release 1 0.5 1 cmfb_fast bw cmfb_fast_pull] \
]]

set ports {senp senn vintp vintn cmp cmn bw bwb ib_gm vcc vss}

# Generate the devices and collect their pins
# A pin is {row x y direction net} with y from the row's baseline, which is the bottom edge
# of every guard ring in the row.
puts "la_int_gm: generating devices"
set placed {}
set pins {}
set jumpers {}
set gate_bars {}
set row_width {}
set row_height {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign [lindex $rows $r] bulk gap devices
    set x 0.0
    set height 0.0
    foreach device $devices {
        set kind [lindex $device 0]
        if {$kind eq "rppd"} {
            lassign $device kind name w l segments
            set count [llength $segments]
            lassign [generate rppd [list w $w l $l nx $count bar 0]] made fixed labels
        } else {
            lassign $device kind name w l nf drain gate source
            set finger [snap [expr {double($w) / $nf}]]
            lassign [generate sg13_hv_$kind [list w $finger l $l nf $nf guard 1]] made fixed labels
        }
        lassign $fixed fx1 fy1 fx2 fy2
        set origin_x [snap [expr {$x - $fx1}]]
        set origin_y [snap [expr {-$fy1}]]
        lappend placed [list $r $made $origin_x $origin_y]
        set height [expr {max($height, $fy2 - $fy1)}]
        if {$kind eq "rppd"} {
            foreach {side top_or_bottom} {R1 0 R2 1} {
                set previous {}
                for {set k 0} {$k < $count} {incr k} {
                    set label [expr {$count == 1 ? $side : "${side}_$k"}]
                    lassign [dict get $labels $label] lx ly
                    set px [expr {$origin_x + $lx}]
                    set py [expr {$origin_y + $ly}]
                    set net [lindex $segments $k $top_or_bottom]
                    if {$previous ne "" && [lindex $previous 2] eq $net} {
                        lappend jumpers [list $r [lindex $previous 0] $px $py]
                    } else {
                        lappend pins [list $r $px $py [expr {$side eq "R1" ? "up" : "down"}] $net]
                    }
                    set previous [list $px $py $net]
                }
            }
        } else {
            if {$nf == 1} {
                foreach {single first} {D D0 S S1 G G0} { dict set labels $first [dict get $labels $single] }
            }
            lassign [dict get $labels D0] x0 y0
            set stripe_pitch [expr {[lindex [dict get $labels S1] 0] - $x0}]
            # Put the sources on the outer stripes, as the device model assumes for even nf
            for {set k 0} {$k <= $nf} {incr k} {
                set px [expr {$origin_x + $x0 + $k * $stripe_pitch}]
                lappend pins [list $r $px [expr {$origin_y + $y0}] down [expr {$k % 2 ? $drain : $source}]]
            }
            lassign [dict get $labels G0] gx gy
            set gx [expr {$origin_x + $gx}]
            set gy [expr {$origin_y + $gy}]
            lappend pins [list $r $gx $gy up $gate]
            if {$nf > 1} {
                lappend gate_bars [list $r $gx [expr {$gx + ($nf - 1) * $stripe_pitch}] $gy]
            }
        }
        set x [expr {$x + $fx2 - $fx1 + $gap}]
    }
    lappend row_width [expr {$x - $gap}]
    lappend row_height $height
    puts "la_int_gm: row $r, [llength $devices] devices, [format %.1f [expr {$x - $gap}]] um wide"
}

# Capacitors right of the top row, plates wired down on Metal4 to the channel below it
set caps {{xccm_p 25.8 vintp vss} {xccm_n 25.8 vintn vss} {xcramp 7 ramp_gate vss}}
set top_row [expr {[llength $rows] - 1}]
set cap_x [expr {[lindex $row_width $top_row] + 4.0}]
set cap_list {}
foreach cap $caps {
    lassign $cap name size top_net bottom_net
    lassign [generate cap_cmim [list w $size l $size]] made fixed labels
    set half [expr {[lindex $fixed 2]}]
    set center_x [snap [expr {$cap_x + $half}]]
    lappend cap_list [list $made $center_x $half $top_net $bottom_net]
    lappend pins [list cap [expr {$center_x - $half + 1.0}] 0 cap $bottom_net]
    lappend pins [list cap [expr {$center_x + 2.0}] 0 cap $top_net]
    set cap_x [expr {$cap_x + 2 * $half + 6.0}]
}

# Sort the pins into channel bands
proc band_of {pin} {
    global top_row
    lassign $pin r x y direction net
    if {$r eq "cap"} { return "d$top_row" }
    return [expr {$direction eq "up" ? "u$r" : "d$r"}]
}
set net_bands {}
set net_pins {}
foreach pin $pins {
    set net [lindex $pin 4]
    dict lappend net_pins $net $pin
    set band [band_of $pin]
    if {![dict exists $net_bands $net] || [lsearch [dict get $net_bands $net] $band] < 0} {
        dict lappend net_bands $net $band
    }
}

# Ports and rails on Metal2 spines at the left edge
set spines $ports
set spine_x {}
for {set k 0} {$k < [llength $spines]} {incr k} {
    dict set spine_x [lindex $spines $k] [expr {-2.0 - $k * $pitch}]
}

# Other nets that span channels rise on Metal4 near their pins
# Bands stack as d0 u0 d1 u1 and so on, and two risers share a column only where their bands
# do not overlap. The capacitor drops hold their columns beside the top row.
proc band_order {band} {
    set r [string range $band 1 end]
    return [expr {2 * $r + ([string index $band 0] eq "u" ? 1 : 0)}]
}
set columns {}
foreach pin $pins {
    if {[lindex $pin 0] eq "cap"} {
        set low [band_order d$top_row]
        lappend columns [list [lindex $pin 1] $low [expr {$low + 2}]]
    }
}
set riser_x {}
foreach net [dict keys $net_bands] {
    if {[dict exists $spine_x $net] || [llength [dict get $net_bands $net]] < 2} { continue }
    set orders [lmap band [dict get $net_bands $net] {band_order $band}]
    set low [tcl::mathfunc::min {*}$orders]
    set high [tcl::mathfunc::max {*}$orders]
    set xs [lsort -real [lmap pin [dict get $net_pins $net] {lindex $pin 1}]]
    set middle [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $pitch) * $pitch}]
    for {set step 0} {1} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $pitch}]
        set free 1
        foreach column $columns {
            lassign $column cx clow chigh
            if {abs($cx - $x) < $pitch - 0.01 && $clow <= $high && $low <= $chigh} { set free 0; break }
        }
        if {$free} { break }
    }
    lappend columns [list $x $low $high]
    dict set riser_x $net $x
}
puts "la_int_gm: [llength $spines] spines, [dict size $riser_x] risers, [llength $pins] pins"

# Pack the tracks of each band, left edge first
set band_tracks {}
set track_of {}
foreach net [dict keys $net_bands] {
    foreach band [dict get $net_bands $net] {
        set xs {}
        foreach pin [dict get $net_pins $net] {
            if {[band_of $pin] eq $band} { lappend xs [lindex $pin 1] }
        }
        if {[dict exists $spine_x $net]} {
            lappend xs [dict get $spine_x $net]
        } elseif {[dict exists $riser_x $net]} {
            lappend xs [dict get $riser_x $net]
        } elseif {[llength $xs] < 2} {
            continue
        }
        set left [tcl::mathfunc::min {*}$xs]
        set right [expr {max([tcl::mathfunc::max {*}$xs], $left + 0.5)}]
        dict lappend band_tracks $band [list $left $right $net]
    }
}
set band_count {}
foreach band [dict keys $band_tracks] {
    set ends {}
    foreach span [lsort -real -index 0 [dict get $band_tracks $band]] {
        lassign $span left right net
        set slot -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.9 < $left} { set slot $k; break }
        }
        if {$slot < 0} { set slot [llength $ends]; lappend ends $right } else { lset ends $slot $right }
        dict set track_of $band $net [list $slot $left $right]
    }
    dict set band_count $band [llength $ends]
}
proc count_of {band} {
    global band_count
    return [expr {[dict exists $band_count $band] ? [dict get $band_count $band] : 0}]
}

# Stack rows and bands from the bottom
set band_base {}
set row_base {}
set y 0.0
for {set r 0} {$r < [llength $rows]} {incr r} {
    dict set band_base d$r $y
    set y [expr {$y + [count_of d$r] * $pitch + $row_clearance}]
    lappend row_base [snap $y]
    set y [expr {$y + [lindex $row_height $r] + $row_clearance}]
    dict set band_base u$r $y
    set y [expr {$y + [count_of u$r] * $pitch + $band_gap}]
}
set cap_base [expr {[lindex $row_base $top_row] + 3.0}]

proc track_y {band net} {
    global band_base track_of pitch
    set slot [lindex [dict get $track_of $band $net] 0]
    return [snap [expr {[dict get $band_base $band] + ($slot + 0.5) * $pitch}]]
}

# Place the devices
puts "la_int_gm: placing [llength $placed] devices"
foreach entry $placed {
    lassign $entry r made origin_x origin_y
    box 0 0 0 0
    getcell $made child 0 0 parent [snap $origin_x]um [snap [expr {$origin_y + [lindex $row_base $r]}]]um
}
foreach entry $cap_list {
    lassign $entry made center_x half
    box 0 0 0 0
    getcell $made child 0 0 parent ${center_x}um [snap [expr {$cap_base + $half}]]um
}

# Join gate fingers and series resistor ends
foreach bar $gate_bars {
    lassign $bar r x1 x2 y
    set y [expr {$y + [lindex $row_base $r]}]
    rect metal1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
    rect metal2 $x1 [expr {$y - 0.03}] $x2 [expr {$y + 0.17}]
}
foreach jumper $jumpers {
    lassign $jumper r x1 x2 y
    set y [expr {$y + [lindex $row_base $r]}]
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Stubs from every pin to its track
puts "la_int_gm: wiring"
set half_stub [expr {$stub_width / 2.0}]
set half_track [expr {$track_width / 2.0}]
foreach pin $pins {
    lassign $pin r x y direction net
    set band [band_of $pin]
    if {$r eq "cap" || ![dict exists $track_of $band $net]} { continue }
    set ty [track_y $band $net]
    set y [expr {$y + [lindex $row_base $r]}]
    set low [expr {min($y, $ty) - ($ty < $y ? 0.15 : 0.0)}]
    set high [expr {max($y, $ty) + ($ty > $y ? 0.15 : 0.0)}]
    rect metal2 [expr {$x - $half_stub}] $low [expr {$x + $half_stub}] $high
    square via2 $x $ty 0.2
}

# Capacitor plates down to their tracks
foreach entry $cap_list {
    lassign $entry made center_x half top_net bottom_net
    set bottom $cap_base
    set center_y [expr {$cap_base + $half}]
    set band d$top_row
    set tab_x [expr {$center_x - $half + 1.0}]
    rect metal5 [expr {$tab_x - 0.5}] [expr {$bottom - 2.0}] [expr {$tab_x + 0.5}] [expr {$bottom + 0.5}]
    square via4 $tab_x [expr {$bottom - 1.2}] 0.3
    set ty [track_y $band $bottom_net]
    rect metal4 [expr {$tab_x - 0.15}] [expr {$ty - 0.25}] [expr {$tab_x + 0.15}] [expr {$bottom - 1.0}]
    square via3 $tab_x $ty 0.2
    set top_x [expr {$center_x + 2.0}]
    set drop_y [expr {$bottom - 3.0}]
    rect metal6 [expr {$top_x - 1.0}] [expr {$drop_y - 1.0}] [expr {$top_x + 1.0}] $center_y
    square via5 $top_x $drop_y 0.9
    square metal5 $top_x $drop_y 1.6
    square via4 $top_x $drop_y 0.3
    set ty [track_y $band $top_net]
    rect metal4 [expr {$top_x - 0.15}] [expr {$ty - 0.25}] [expr {$top_x + 0.15}] [expr {$drop_y + 0.3}]
    square via3 $top_x $ty 0.2
}

# Tracks
foreach band [dict keys $track_of] {
    foreach net [dict keys [dict get $track_of $band]] {
        lassign [dict get $track_of $band $net] slot left right
        set ty [track_y $band $net]
        rect metal3 [expr {$left - 0.15}] [expr {$ty - $half_track}] [expr {$right + 0.15}] [expr {$ty + $half_track}]
        if {[dict exists $spine_x $net]} {
            square via2 [dict get $spine_x $net] $ty 0.2
            dict lappend spine_ys $net $ty
        }
        if {[dict exists $riser_x $net]} {
            square via3 [dict get $riser_x $net] $ty 0.2
            dict lappend riser_ys $net $ty
        }
    }
}

# Risers
foreach net [dict keys $riser_x] {
    set x [dict get $riser_x $net]
    set ys [dict get $riser_ys $net]
    rect metal4 [expr {$x - $half_track}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + $half_track}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Guard ring rails along each row
for {set r 0} {$r < [llength $rows]} {incr r} {
    set bulk [lindex $rows $r 0]
    set y [lindex $row_base $r]
    set sx [dict get $spine_x $bulk]
    rect metal1 [expr {$sx - 0.2}] [expr {$y - 0.08}] [lindex $row_width $r] [expr {$y + 0.08}]
    square metal1 $sx $y 0.4
    square via1 $sx $y 0.2
    dict lappend spine_ys $bulk $y
}

# Spines and port labels
foreach net $spines {
    set sx [dict get $spine_x $net]
    set ys [dict get $spine_ys $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$high - $low < 2.0} { set high [expr {$low + 2.0}] }
    rect metal2 [expr {$sx - $half_track}] $low [expr {$sx + $half_track}] $high
}
set index 1
foreach net $ports {
    set sx [dict get $spine_x $net]
    set low [tcl::mathfunc::min {*}[dict get $spine_ys $net]]
    box [snap [expr {$sx - 0.1}]]um [snap $low]um [snap [expr {$sx + 0.1}]]um [snap [expr {$low + 0.2}]]um
    label $net c metal2
    port make $index
    incr index
}

# Write the layout
select top cell
puts "la_int_gm: bounding box [box values]"
puts "la_int_gm: writing build/layout/la_int_gm.gds"
gds write build/layout/la_int_gm.gds

# Add the EXTBlock that Magic leaves off rppd
exec $::env(PYTHON_EXE) layout/extblock.py build/layout/la_int_gm.gds
puts "la_int_gm: done"
quit -noprompt
