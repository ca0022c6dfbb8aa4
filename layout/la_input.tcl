# la_input layout

set root [pwd]
file mkdir $root/build/layout/la_input
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname rename (UNNAMED) la_input
load la_input
units microns
snap internal

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a via stack centred on a point
proc via {layers x y {w 0.4} {h 0.4}} {
    foreach layer $layers {
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
}

# Draw a horizontal bus and a vertical track
proc hbus {layer y x1 x2 {h 0.6}} {
    rect $layer $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}
proc vbus {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Label a port on metal
proc port_label {name layer x y} {
    box $x $y $x $y
    label $name c $layer
}

# Place a generated device with its centre, or its top edge, at a point
proc place {name device x y params {top ""}} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set lower [expr {$top eq "" ? $y - ($y2 - $y1) / 2.0 : $y + $top - ($y2 - $y1)}]
    move to [expr {$x - ($x2 - $x1) / 2.0}] $lower
    select clear
}

# Place one fixed npn13G2 cell by its origin
proc npn {x y} {
    box [expr {$x - 3.28}] [expr {$y - 3.26}] [expr {$x - 3.28}] [expr {$y - 3.26}]
    getcell npn13G2
    select clear
}

# Place a thick-oxide nMOS of 5 um fingers, gates contacted on top only
proc mos {name x y l nf} {
    place $name sg13_hv_nmos $x $y [list w 5 l $l nf $nf guard 0 conn_gates 1 viagate 0 botc 0] 2.87
}

# Source and drain stripe positions of a device
proc stripes {x l nf parity} {
    set pitch [expr {$l + 0.38}]
    set list {}
    for {set j $parity} {$j <= $nf} {incr j 2} {
        lappend list [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    return $list
}

# Run drain or source stripes on Metal2 to a Metal3 bus above or below
proc stripes_to_bus {x y l nf parity bus} {
    foreach sx [stripes $x $l $nf $parity] {
        if {$bus > $y} {
            rect metal2 [expr {$sx - 0.1}] [expr {$y + 2.4}] [expr {$sx + 0.1}] [expr {$bus + 0.3}]
        } else {
            rect metal2 [expr {$sx - 0.1}] [expr {$bus - 0.3}] [expr {$sx + 0.1}] [expr {$y - 2.4}]
        }
        via via2 $sx $bus 0.2 0.4
    }
}

# Tie source stripes to a substrate rail below the device
proc sources_to_rail {x y l nf} {
    foreach sx [stripes $x $l $nf 0] {
        rect metal1 [expr {$sx - 0.15}] [expr {$y - 3.0}] [expr {$sx + 0.15}] [expr {$y - 2.4}]
    }
}

# Tie drain stripes to the gate strip of a diode
proc drains_to_gate {x y l nf} {
    foreach sx [stripes $x $l $nf 1] {
        rect metal1 [expr {$sx - 0.15}] [expr {$y + 2.4}] [expr {$sx + 0.15}] [expr {$y + 2.7}]
    }
}

# Substrate rail with taps under a mirror row
proc rail {x1 x2 y} {
    rect metal1 -2.0 [expr {$y - 3.9}] $x2 [expr {$y - 2.9}]
    box $x1 [expr {$y - 3.5}] $x2 [expr {$y - 3.3}]
    sg13g2::subconn_draw
}

# Gate line of a mirror row, out to the right-hand column
proc gate_line {x1 y} {
    rect metal1 $x1 [expr {$y + 2.615}] 78.5 [expr {$y + 2.825}]
}

# Rows of the floorplan
set row_y {0 8 16 24 32}
set pair_y 42.4
set re_y 51.9
set q_y 63.4
set load_y 73.4

# Columns on the right for vertical runs
set track_tail 80.0
set track_source_p 81.5
set track_source_n 83.0
set track_outp 84.5
set track_outn 86.0

puts "la_input: tail mirror"
set tail_x {13.95 43.85}
foreach y [lrange $row_y 0 2] row {1 2 3} {
    foreach x $tail_x half {a b} {
        mos m_tail_$row$half $x $y 1 20 ; # 20 fingers of the 120
        stripes_to_bus $x $y 1 20 1 [expr {$y + 3.6}]
        sources_to_rail $x $y 1 20
    }
    hbus metal3 [expr {$y + 3.6}] 0 $track_tail
    via via2 $track_tail [expr {$y + 3.6}]
    rail 0 62.9 $y
    gate_line 0 $y
}
mos m_ref_in 61.33 0 1 2
drains_to_gate 61.33 0 1 2
sources_to_rail 61.33 0 1 2

puts "la_input: injection tails"
set inj_x {16.71 52.13}
foreach y [lrange $row_y 3 4] order {{p n} {n p}} {
    foreach x $inj_x side $order {
        mos m_tail_inj${side}_$y $x $y 1 24 ; # half of the 48 fingers, rows cross-coupled
        set bus [expr {$side eq "p" ? $y + 3.6 : $y + 4.6}]
        stripes_to_bus $x $y 1 24 1 $bus
        sources_to_rail $x $y 1 24
    }
    hbus metal3 [expr {$y + 3.6}] 0 $track_source_p
    hbus metal3 [expr {$y + 4.6}] 0 $track_source_n
    via via2 $track_source_p [expr {$y + 3.6}]
    via via2 $track_source_n [expr {$y + 4.6}]
    rail 0 76.7 $y
    gate_line 0 $y
}
mos m_ref_inj 73.75 24 1 4
drains_to_gate 73.75 24 1 4
sources_to_rail 73.75 24 1 4

puts "la_input: bias gates and substrate"
vbus metal1 78.25 [expr {[lindex $row_y 0] + 2.6}] [expr {[lindex $row_y 2] + 2.84}] 0.5
vbus metal1 78.25 [expr {[lindex $row_y 3] + 2.6}] [expr {[lindex $row_y 4] + 2.84}] 0.5
port_label ib_in metal1 78.25 [expr {[lindex $row_y 1] + 2.72}]
port_label ib_inj metal1 78.25 [expr {[lindex $row_y 3] + 2.72}]
vbus metal1 -1.5 -3.9 [expr {[lindex $row_y 4] - 2.9}] 1.0
port_label vss metal1 -1.5 [expr {[lindex $row_y 2] - 3.4}]

puts "la_input: injection pair"
set y $pair_y
set pair {{dummy_a 10.0 2} {injp1 15.94 4} {injn1 22.76 4} {injn2 29.58 4} {injp2 36.40 4} {dummy_b 42.34 2}}
foreach device $pair {
    lassign $device name x nf
    mos m_$name $x $y 0.5 $nf
    switch -glob $name {
        injp* {
            stripes_to_bus $x $y 0.5 4 1 [expr {$y + 3.6}]
            stripes_to_bus $x $y 0.5 4 0 [expr {$y - 3.6}]
        }
        injn* {
            stripes_to_bus $x $y 0.5 4 1 [expr {$y + 4.6}]
            stripes_to_bus $x $y 0.5 4 0 [expr {$y - 4.6}]
        }
        dummy* {
            # Tie every terminal of a dummy to a tap below it
            foreach sx [stripes $x 0.5 2 0] {
                rect metal1 [expr {$sx - 0.15}] [expr {$y + 2.4}] [expr {$sx + 0.15}] [expr {$y + 2.7}]
            }
            drains_to_gate $x $y 0.5 2
            foreach sx [stripes $x 0.5 2 0] {
                rect metal1 [expr {$sx - 0.15}] [expr {$y - 3.6}] [expr {$sx + 0.15}] [expr {$y - 2.4}]
            }
            box [expr {$x - 1.0}] [expr {$y - 3.7}] [expr {$x + 1.0}] [expr {$y - 3.5}]
            sg13g2::subconn_draw
        }
    }
}

# Join the inner gates, lift the outer ones to a bus
rect metal1 22.76 [expr {$y + 2.615}] 29.58 [expr {$y + 2.825}]
port_label vintn metal1 26.17 [expr {$y + 2.72}]
foreach x {15.94 36.40} direction {-1 1} {
    set end [expr {$x + $direction * 2.4}]
    rect metal1 [expr {min($x, $end)}] [expr {$y + 2.615}] [expr {max($x, $end)}] [expr {$y + 2.825}]
    via {via1 via2} $end [expr {$y + 2.72}]
    vbus metal2 $end [expr {$y + 2.5}] [expr {$y + 5.9}]
    via via2 $end [expr {$y + 5.6}]
}
hbus metal3 [expr {$y + 5.6}] 13.0 39.4
port_label vintp metal3 26.17 [expr {$y + 5.6}]

# Pair buses out to the right-hand columns
hbus metal3 [expr {$y + 3.6}] 14.0 $track_outp
hbus metal3 [expr {$y + 4.6}] 14.0 $track_outn
hbus metal3 [expr {$y - 3.6}] 14.0 $track_source_p
hbus metal3 [expr {$y - 4.6}] 14.0 $track_source_n
via via2 $track_outp [expr {$y + 3.6}]
via via2 $track_outn [expr {$y + 4.6}]
via via2 $track_source_p [expr {$y - 3.6}]
via via2 $track_source_n [expr {$y - 4.6}]

puts "la_input: injection resistor"
place r_inj rppd 55.0 $y {w 1 l 3.5 bar 0}
set pad [expr {1.75 + 0.24}]
via via2 55.0 [expr {$y + $pad}] 0.5 0.2
via via2 55.0 [expr {$y - $pad}] 0.5 0.2
hbus metal3 [expr {$y + $pad}] 54.6 $track_source_p 0.4
hbus metal3 [expr {$y - $pad}] 54.6 $track_source_n 0.4
via via2 $track_source_p [expr {$y + $pad}]
via via2 $track_source_n [expr {$y - $pad}]

puts "la_input: vertical runs"
vbus metal2 $track_tail [expr {[lindex $row_y 0] + 3.3}] [expr {$re_y - 2.5}]
vbus metal2 $track_source_p [expr {[lindex $row_y 3] + 3.3}] [expr {$pair_y + $pad + 0.3}]
vbus metal2 $track_source_n [expr {[lindex $row_y 3] + 4.3}] [expr {$pair_y - $pad + 0.3}]
vbus metal2 $track_outp [expr {$pair_y + 3.3}] [expr {$q_y + 6.5}]
vbus metal2 $track_outn [expr {$pair_y + 4.3}] [expr {$q_y + 5.1}]

puts "la_input: input pair and degeneration"
# Columns D A B B A A B B A D, A on the p side
set order {d p n n p p n n p d}
for {set k 0} {$k < 10} {incr k} {
    set x [expr {6.0 + 7.4 * $k}]
    set side [lindex $order $k]
    npn $x $q_y
    if {$side eq "d"} {
        # Short the dummy and tie it to a tap
        rect metal1 [expr {$x - 0.35}] $re_y [expr {$x + 0.35}] [expr {$q_y + 1.25}]
        box [expr {$x - 1.0}] [expr {$re_y - 0.1}] [expr {$x + 1.0}] [expr {$re_y + 0.1}]
        sg13g2::subconn_draw
        continue
    }
    set base_bus [expr {$side eq "p" ? $q_y - 4.6 : $q_y - 6.0}]
    set collector_bus [expr {$side eq "p" ? $q_y + 4.8 : $q_y + 6.2}]
    set emitter_bus [expr {$side eq "p" ? $q_y - 7.4 : $q_y - 8.8}]

    # Collector up to its bus
    rect metal1 [expr {$x - 0.3}] [expr {$q_y + 1.01}] [expr {$x + 0.3}] [expr {$collector_bus + 0.2}]
    via {via1 via2} $x $collector_bus

    # Base down to its bus
    rect metal1 [expr {$x - 0.975}] [expr {$base_bus - 0.2}] [expr {$x - 0.475}] [expr {$q_y - 1.02}]
    via {via1 via2} [expr {$x - 0.725}] $base_bus

    # Emitter down through its bus to the resistor
    place r_e$k rppd $x $re_y {w 1.25 l 0.9 bar 0}
    rect metal2 [expr {$x - 0.3}] [expr {$re_y + 0.6}] [expr {$x + 0.3}] [expr {$q_y - 0.5}]
    via via2 $x $emitter_bus
    rect metal2 [expr {$x - 0.3}] [expr {$re_y - 2.9}] [expr {$x + 0.3}] [expr {$re_y - 0.6}]
    via via2 $x [expr {$re_y - 2.6}]
}
set x_first 6.0
set x_last [expr {6.0 + 7.4 * 9}]
hbus metal3 [expr {$q_y + 4.8}] $x_first $track_outn
hbus metal3 [expr {$q_y + 6.2}] $x_first $track_outp
via via2 $track_outn [expr {$q_y + 4.8}]
via via2 $track_outp [expr {$q_y + 6.2}]
port_label outn metal3 [expr {$x_first + 3.0}] [expr {$q_y + 4.8}]
port_label outp metal3 [expr {$x_first + 3.0}] [expr {$q_y + 6.2}]
hbus metal3 [expr {$re_y - 2.6}] 12.0 $track_tail
via via2 $track_tail [expr {$re_y - 2.6}]

puts "la_input: loads"
# Loads sit between the collector runs, p n n p
foreach k {2 3 4 5} side {p n n p} {
    set x [expr {6.0 + 7.4 * $k + 3.7}]
    place r_l$k rppd $x $load_y {w 1.5 l 2.17 bar 0}
    set pad [expr {1.085 + 0.24}]
    set collector_bus [expr {$side eq "p" ? $q_y + 6.2 : $q_y + 4.8}]
    rect metal2 [expr {$x - 0.3}] [expr {$collector_bus - 0.3}] [expr {$x + 0.3}] [expr {$load_y - $pad}]
    via via2 $x $collector_bus
    rect metal2 [expr {$x - 0.3}] [expr {$load_y + $pad}] [expr {$x + 0.3}] [expr {$load_y + 3.1}]
    via via2 $x [expr {$load_y + 2.8}]
}
hbus metal3 [expr {$load_y + 2.8}] 20.0 58.0
port_label vcc metal3 39.0 [expr {$load_y + 2.8}]

puts "la_input: termination"
set bus_inp [expr {$q_y - 4.6}]
set bus_inn [expr {$q_y - 6.0}]
hbus metal3 $bus_inp -10.5 [expr {$x_last - 7.0}]
hbus metal3 $bus_inn -10.5 [expr {$x_last - 7.0}]
port_label inp metal3 -8.0 $bus_inp
port_label inn metal3 -8.0 $bus_inn
place r_term_p rppd -10.0 [expr {$q_y - 1.5}] {w 10 l 1.67 bar 0}
place r_term_n rppd -10.0 [expr {$q_y - 9.5}] {w 10 l 1.67 bar 0}
set pad [expr {0.835 + 0.24}]

# Each termination joins its input bus at one pad and the centre tap at the other
rect metal2 -10.4 [expr {$bus_inp - 0.3}] -9.6 [expr {$q_y - 1.5 - $pad}]
via via2 -10.0 $bus_inp
rect metal2 -10.4 [expr {$q_y - 9.5 + $pad}] -9.6 [expr {$bus_inn + 0.3}]
via via2 -10.0 $bus_inn
set center_top [expr {$q_y + 1.0}]
set center_bottom [expr {$q_y - 12.0}]
rect metal2 -10.4 [expr {$q_y - 1.5 + $pad}] -9.6 [expr {$center_top + 0.3}]
via via2 -10.0 $center_top
rect metal2 -10.4 [expr {$center_bottom - 0.3}] -9.6 [expr {$q_y - 9.5 - $pad}]
via via2 -10.0 $center_bottom
hbus metal3 $center_top -18.0 -9.6
hbus metal3 $center_bottom -18.0 -9.6
via via2 -17.5 $center_top
via via2 -17.5 $center_bottom
vbus metal2 -17.5 [expr {$center_bottom - 0.3}] [expr {$center_top + 0.3}]

puts "la_input: capacitors"
# Centre tap cap, top plate on the centre node
set cap_x -36.0
set cap_y [expr {$q_y - 5.5}]
place c_center cap_cmim $cap_x $cap_y {w 30 l 30}
via {via2 via3 via4} -17.5 $cap_y 0.6 0.6
rect metal5 -18.3 [expr {$cap_y - 0.8}] -16.7 [expr {$cap_y + 0.8}]
via via5 -17.5 $cap_y 0.9 0.9
rect metal6 -22.0 [expr {$cap_y - 1.2}] -16.3 [expr {$cap_y + 1.2}]

# Bottom plate to a tap beside the cap
set plate_edge [expr {$cap_x - 15.6}]
rect metal5 [expr {$plate_edge - 2.0}] [expr {$cap_y - 1.0}] [expr {$plate_edge + 0.3}] [expr {$cap_y + 1.0}]
via {via1 via2 via3 via4} [expr {$plate_edge - 1.0}] $cap_y 0.6 0.6
rect metal1 [expr {$plate_edge - 2.6}] [expr {$cap_y - 0.3}] [expr {$plate_edge - 0.7}] [expr {$cap_y + 0.3}]
box [expr {$plate_edge - 2.5}] [expr {$cap_y - 0.8}] [expr {$plate_edge - 2.3}] [expr {$cap_y + 0.8}]
sg13g2::subconn_draw

# Peaking cap across the emitters, top plate on emit_p
set peak_x 96.0
set peak_y [expr {$q_y - 8.0}]
place c_peak cap_cmim $peak_x $peak_y {w 14 l 14}
hbus metal3 [expr {$q_y - 7.4}] $x_first 106.0
hbus metal3 [expr {$q_y - 8.8}] $x_first 87.5
via {via3 via4} 87.0 [expr {$q_y - 8.8}] 0.6 0.6
rect metal5 86.6 [expr {$q_y - 9.3}] [expr {$peak_x - 7.0}] [expr {$q_y - 8.3}]
via {via3 via4} 105.6 [expr {$q_y - 7.4}] 0.6 0.6
rect metal5 104.9 [expr {$q_y - 8.2}] 106.3 [expr {$q_y - 6.6}]
via via5 105.6 [expr {$q_y - 7.4}] 0.9 0.9
rect metal6 [expr {$peak_x + 5.0}] [expr {$q_y - 8.6}] 106.7 [expr {$q_y - 6.2}]

puts "la_input: writing GDS"
select top cell
gds write $root/build/layout/la_input.gds

# Add the EXTBlock that Magic leaves off rppd
exec $::env(PYTHON_EXE) $root/layout/extblock.py $root/build/layout/la_input.gds
puts "la_input: done"
quit -noprompt
