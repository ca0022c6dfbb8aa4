# la_gain layout

set pdk $::env(PDK_ROOT)/ihp-sg13g2
set out build/layout
file mkdir $out/la_gain
cd $out/la_gain
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname rename (UNNAMED) la_gain
load la_gain
puts "la_gain: kit cells read"

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Generated devices
set nmos_tail [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 1 nf 60 botc 0 viagate 0 viadrn 0]
set nmos_ref_cml [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 1 nf 3 botc 0 viagate 0 viadrn 0]
set nmos_ref_ef [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 1 nf 2 botc 0 viagate 0 viadrn 0]
set res_emitter [magic::gencell_makecell sg13g2::rppd w 20 l 0.5 bar 0 guard 0]
set res_load [magic::gencell_makecell sg13g2::rppd w 2.5 l 1.86 bar 0 guard 0]
set res_shift [magic::gencell_makecell sg13g2::rppd w 0.5 l 15.5 bar 0 guard 0]
puts "la_gain: devices generated"

# Floor plan
# The pair row sits at y = 0 on a 7.5 um pitch with the follower row above it,
# so the collector tracks between them stay short. Base tracks and the emitter
# resistors lie below the pair, the follower tails right of the followers, and
# the pair tail in four cells, three beside the resistors and one under them.
set pitch 7.5
set follower_y 13.0
set track_colln 4.3
set track_collp 7.6
set track_outp 18.0
set track_outn 20.4
set rail_vcc 24.5
set track_in_p -4.6
set track_in_n -7.0
set track_vss -9.0
set load_x {-1.9 1.5 66.0 69.4}
set res_y -20.0
set tail_y -35.0
set tail_x 42.0
set rows {-5.0 -14.0 -23.0}
set ref_y 4.0
set efp_y 12.0
set efn_y 21.0
set right_x 116.0
set trunk_tail -1.5
set trunk_vss -3.5
set trunk_ib_cml -5.5
set stub_outp 72.5
set stub_outn 73.5
set link_ib_cml 71.5
set trunk_vss_right 170.0
set trunk_ib_ef 171.5

# Keep signal tracks narrow and apart for low capacitance
proc track {y x1 x2} { rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] }

# Join a vertical stub to a track
proc drop {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Pair row, common-centroid A B B A A B B A between two dummies
# Collector stubs rise at x - 0.75, base stubs fall at x + 0.75, and emitter
# stubs leave the kit cell's own emitter Metal2 to run down the resistor head.
puts "la_gain: pair"
set pair {dummy p n n p p n n p dummy}
for {set i 0} {$i < 10} {incr i} {
    set x [expr {$i * $pitch}]
    set side [lindex $pair $i]
    place npn13G2 $x 0
    place $res_emitter [expr {$x + 0.49}] $res_y 90
    set res_top [expr {$res_y + 9.93}]
    set res_bottom [expr {$res_y - 9.93}]
    rect metal2 [expr {$x - 0.25}] $res_bottom [expr {$x + 0.25}] 0.55
    if {$side eq "dummy"} {
        # Short the dummy's terminals and resistor heads to vss
        rect metal1 [expr {$x - 0.35}] -1.26 [expr {$x + 0.35}] 1.25
        drop $x $track_vss
        rect metal1 [expr {$x - 0.145}] [expr {$res_top - 2.0}] [expr {$x + 1.125}] $res_top
        continue
    }
    if {$side eq "p"} {
        set collector $track_colln
        set base $track_in_p
    } else {
        set collector $track_collp
        set base $track_in_n
    }
    rect metal2 [expr {$x - 0.95}] 1.03 [expr {$x - 0.55}] [expr {$collector + 0.25}]
    rect via1 [expr {$x - 0.85}] 1.03 [expr {$x - 0.65}] 1.23
    drop [expr {$x - 0.75}] $collector
    rect metal2 [expr {$x + 0.55}] [expr {$base - 0.25}] [expr {$x + 0.95}] -1.04
    rect via1 [expr {$x + 0.6}] -1.24 [expr {$x + 0.8}] -1.04
    drop [expr {$x + 0.75}] $base
}

# Emitter followers, P N N P P N N P over the active pair units
# The emitter stub rises from the kit cell's emitter Metal2 to the output tracks,
# and the collector stub rises from a stretched bar, well clear of it.
puts "la_gain: followers"
set followers {p n n p p n n p}
for {set i 0} {$i < 8} {incr i} {
    set x [expr {($i + 1) * $pitch}]
    set y $follower_y
    place npn13G2 $x $y
    if {[lindex $followers $i] eq "p"} {
        set base $track_collp
        set emitter $track_outp
    } else {
        set base $track_colln
        set emitter $track_outn
    }
    rect metal1 [expr {$x - 1.65}] [expr {$y + 1.01}] [expr {$x - 0.9}] [expr {$y + 1.25}]
    rect metal2 [expr {$x - 1.6}] [expr {$y + 1.03}] [expr {$x - 1.2}] [expr {$rail_vcc + 0.5}]
    rect via1 [expr {$x - 1.5}] [expr {$y + 1.03}] [expr {$x - 1.3}] [expr {$y + 1.23}]
    drop [expr {$x - 1.4}] $rail_vcc
    rect metal2 [expr {$x + 0.55}] [expr {$base - 0.25}] [expr {$x + 0.95}] [expr {$y - 1.04}]
    rect via1 [expr {$x + 0.6}] [expr {$y - 1.24}] [expr {$x + 0.8}] [expr {$y - 1.04}]
    drop [expr {$x + 0.75}] $base
    rect metal2 [expr {$x - 0.25}] [expr {$y + 0.55}] [expr {$x + 0.25}] [expr {$emitter + 0.25}]
    drop $x $emitter
}

# Loads at both ends of the follower row, p n and n p about the pair centre
puts "la_gain: loads"
set loads {p n n p}
for {set i 0} {$i < 4} {incr i} {
    set x [lindex $load_x $i]
    set y $follower_y
    place $res_load $x $y
    if {[lindex $loads $i] eq "p"} {
        set collector $track_collp
    } else {
        set collector $track_colln
    }
    rect metal2 [expr {$x - 0.2}] [expr {$y + 1.0}] [expr {$x + 0.2}] [expr {$rail_vcc + 0.5}]
    drop $x $rail_vcc
    rect metal2 [expr {$x - 0.2}] [expr {$collector - 0.25}] [expr {$x + 0.2}] [expr {$y - 1.0}]
    drop $x $collector
}

# Tracks and rails
track $track_colln -2.3 69.8
track $track_collp -2.3 69.8
track $track_outp 7.0 [expr {$stub_outp + 0.25}]
track $track_outn 7.0 [expr {$stub_outn + 0.25}]
track $track_in_p 5.0 69.0
track $track_in_n 5.0 69.0
rect metal3 [expr {$trunk_vss - 0.5}] [expr {$track_vss - 0.5}] 69.0 [expr {$track_vss + 0.5}]
rect metal3 -3.0 [expr {$rail_vcc - 1.0}] 70.0 [expr {$rail_vcc + 1.0}]

# Tail plate over the emitter resistors, tapped on every active resistor
rect metal3 [expr {$trunk_tail - 0.5}] [expr {$res_y - 9.5}] 71.0 [expr {$res_y + 9.5}]
for {set i 1} {$i < 9} {incr i} {
    set x [expr {$i * $pitch + 0.98}]
    rect via2 [expr {$x - 0.15}] [expr {$res_y - 9.0}] [expr {$x + 0.15}] [expr {$res_y + 9.0}]
}

# NMOS rows
# Odd strips are drains on a narrow M3 bus, even strips are sources that run
# down on Metal1 into the substrate tap, and the gate pads join on one M1 strip.
# Sources carry no Metal2, which keeps the follower outputs light.
proc strips {x nf y drain} {
    for {set i 0} {$i <= $nf} {incr i} {
        set strip [expr {$x + ($i - $nf / 2.0) * 1.38}]
        if {$i % 2 == 1} {
            if {$drain} {
                rect via2 [expr {$strip - 0.1}] [expr {$y + 1.7}] [expr {$strip + 0.1}] [expr {$y + 2.1}]
            }
        } else {
            rect metal1 [expr {$strip - 0.15}] [expr {$y - 3.6}] [expr {$strip + 0.15}] [expr {$y - 2.4}]
        }
    }
}

proc gate_strip {y x1 x2} { rect metal1 $x1 [expr {$y + 2.545}] $x2 [expr {$y + 2.905}] }
proc drain_bus {y x1 x2} { rect metal3 $x1 [expr {$y + 1.6}] $x2 [expr {$y + 2.2}] }

# Join a trunk to a bus or strip across its width
proc trunk_via {cut x y1 y2 {half 0.35}} {
    rect $cut [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Substrate tap strip under a row
proc substrate_tap {y x1 x2 metal_left metal_right} {
    rect psd $x1 [expr {$y - 4.05}] $x2 [expr {$y - 3.35}]
    rect metal1 $metal_left [expr {$y - 3.9}] $metal_right [expr {$y - 3.5}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 3.85}] [expr {$x2 - 0.1}] [expr {$y - 3.55}]
}

puts "la_gain: pair tail"
place $nmos_tail $tail_x $tail_y
strips $tail_x 60 $tail_y 1
gate_strip $tail_y [expr {$trunk_ib_cml - 0.5}] [expr {$tail_x + 41.6}]
drain_bus $tail_y [expr {$trunk_tail - 0.5}] [expr {$tail_x + 41.6}]
trunk_via via2 $trunk_tail [expr {$tail_y + 1.7}] [expr {$tail_y + 2.1}]
trunk_via via1 $trunk_ib_cml [expr {$tail_y + 2.625}] [expr {$tail_y + 2.825}]
substrate_tap $tail_y 0.5 [expr {$tail_x + 41.3}] [expr {$trunk_vss - 0.5}] [expr {$trunk_vss_right + 0.5}]
trunk_via via1 $trunk_vss [expr {$tail_y - 3.8}] [expr {$tail_y - 3.6}]
trunk_via via1 $trunk_vss_right [expr {$tail_y - 3.8}] [expr {$tail_y - 3.6}]

# The three right tail cells reach the plate on M3, the top one through a strap
set right_left [expr {$right_x - 41.8}]
foreach y $rows {
    place $nmos_tail $right_x $y
    strips $right_x 60 $y 1
    gate_strip $y [expr {$link_ib_cml - 0.3}] [expr {$right_x + 41.8}]
    drain_bus $y 70.2 [expr {$right_x + 41.5}]
    substrate_tap $y [expr {$right_left + 0.3}] [expr {$right_x + 41.5}] [expr {$right_left + 0.3}] [expr {$trunk_vss_right + 0.5}]
    trunk_via via1 $trunk_vss_right [expr {$y - 3.8}] [expr {$y - 3.6}]
}
rect metal3 70.2 [expr {$res_y + 9.0}] 71.0 [expr {[lindex $rows 0] + 2.2}]

puts "la_gain: follower tails"
foreach {y out} [list $efp_y $stub_outp $efn_y $stub_outn] {
    place $nmos_tail $right_x $y
    strips $right_x 60 $y 1
    gate_strip $y $right_left [expr {$trunk_ib_ef + 0.5}]
    drain_bus $y [expr {$out - 0.25}] [expr {$right_x + 41.5}]
    trunk_via via2 $out [expr {$y + 1.7}] [expr {$y + 2.1}] 0.15
    trunk_via via1 $trunk_ib_ef [expr {$y + 2.625}] [expr {$y + 2.825}]
    substrate_tap $y [expr {$right_left + 0.3}] [expr {$right_x + 41.5}] [expr {$right_left + 0.3}] [expr {$trunk_vss_right + 0.5}]
    trunk_via via1 $trunk_vss_right [expr {$y - 3.8}] [expr {$y - 3.6}]
}
rect metal2 [expr {$stub_outp - 0.25}] [expr {$efp_y + 1.6}] [expr {$stub_outp + 0.25}] [expr {$track_outp + 0.25}]
drop $stub_outp $track_outp
rect metal2 [expr {$stub_outn - 0.25}] [expr {$track_outn - 0.25}] [expr {$stub_outn + 0.25}] [expr {$efn_y + 2.2}]
drop $stub_outn $track_outn

# References, the pair tail's drain through the level shift to ib_cml
puts "la_gain: references"
set ref_x [expr {$right_left + 5.0}]
place $nmos_ref_cml $ref_x $ref_y
strips $ref_x 3 $ref_y 1
set shift_x [expr {$ref_x + 12.0}]
place $res_shift $shift_x $ref_y 90
foreach head {-7.99 7.99} {
    rect metal2 [expr {$shift_x + $head - 0.26}] [expr {$ref_y - 0.25}] [expr {$shift_x + $head + 0.26}] [expr {$ref_y + 0.25}]
}
rect metal3 [expr {$ref_x - 2.2}] [expr {$ref_y - 0.2}] [expr {$shift_x - 7.7}] [expr {$ref_y + 2.2}]
rect via2 [expr {$shift_x - 8.11}] [expr {$ref_y - 0.1}] [expr {$shift_x - 7.91}] [expr {$ref_y + 0.1}]
gate_strip $ref_y [expr {$link_ib_cml - 0.3}] [expr {$shift_x + 8.4}]
rect metal1 [expr {$shift_x + 7.845}] $ref_y [expr {$shift_x + 8.135}] [expr {$ref_y + 2.7}]

set ref_ef_x [expr {$shift_x + 14.0}]
place $nmos_ref_ef $ref_ef_x $ref_y
strips $ref_ef_x 2 $ref_y 0
rect metal1 [expr {$ref_ef_x - 0.15}] [expr {$ref_y + 2.3}] [expr {$ref_ef_x + 0.15}] [expr {$ref_y + 2.6}]
gate_strip $ref_y [expr {$ref_ef_x - 1.6}] [expr {$trunk_ib_ef + 0.5}]
trunk_via via1 $trunk_ib_ef [expr {$ref_y + 2.625}] [expr {$ref_y + 2.825}]
substrate_tap $ref_y [expr {$ref_x - 2.5}] [expr {$ref_ef_x + 2.0}] [expr {$ref_x - 2.5}] [expr {$trunk_vss_right + 0.5}]
trunk_via via1 $trunk_vss_right [expr {$ref_y - 3.8}] [expr {$ref_y - 3.6}]

# Link every ib_cml gate strip, from the lower tail cell up to the reference
rect metal2 [expr {$link_ib_cml - 0.25}] [expr {$tail_y + 2.625}] [expr {$link_ib_cml + 0.25}] [expr {$ref_y + 2.825}]
foreach y [concat $tail_y $rows $ref_y] {
    trunk_via via1 $link_ib_cml [expr {$y + 2.625}] [expr {$y + 2.825}] 0.25
}

# Trunks
rect metal2 [expr {$trunk_tail - 0.5}] [expr {$tail_y + 1.6}] [expr {$trunk_tail + 0.5}] [expr {$res_y + 1.2}]
trunk_via via2 $trunk_tail [expr {$res_y - 1.0}] [expr {$res_y + 1.0}]
rect metal2 [expr {$trunk_vss - 0.5}] [expr {$tail_y - 4.1}] [expr {$trunk_vss + 0.5}] [expr {$track_vss + 0.5}]
trunk_via via2 $trunk_vss [expr {$track_vss - 0.3}] [expr {$track_vss + 0.3}]
rect metal2 [expr {$trunk_ib_cml - 0.5}] [expr {$tail_y + 1.0}] [expr {$trunk_ib_cml + 0.5}] [expr {$tail_y + 3.0}]
rect metal2 [expr {$trunk_vss_right - 0.5}] [expr {$tail_y - 4.0}] [expr {$trunk_vss_right + 0.5}] [expr {$efn_y - 3.4}]
rect metal2 [expr {$trunk_ib_ef - 0.5}] [expr {$ref_y + 2.4}] [expr {$trunk_ib_ef + 0.5}] [expr {$efn_y + 3.0}]

# Ports
pin inp metal3 6.0 $track_in_p
pin inn metal3 6.0 $track_in_n
pin outp metal3 40.0 $track_outp
pin outn metal3 40.0 $track_outn
pin ib_ef metal2 $trunk_ib_ef [expr {$ref_y + 4.0}]
pin ib_cml metal2 $trunk_ib_cml [expr {$tail_y + 1.5}]
pin vcc metal3 0.0 $rail_vcc
pin vss metal2 $trunk_vss [expr {$track_vss - 2.0}]

# Write the GDS
select top cell
gds write ../la_gain.gds
puts "la_gain: wrote build/layout/la_gain.gds"

# Add the EXTBlock that Magic leaves off rppd
exec $::env(PYTHON_EXE) ../../../layout/extblock.py ../la_gain.gds
puts "la_gain: added EXTBlock"
quit -noprompt
