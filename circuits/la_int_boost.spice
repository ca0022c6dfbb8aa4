* Offset loop acquisition boost
.subckt la_int_boost senp senn vintp vintn bw bwb pdb ib_boost vcc vss

* The detector stays biased in payload and only its outputs are clamped off, so that at a restart
* the boost acts as soon as bw rises, as it does at a start from idle.

* Sense low-pass and divider
* The divider takes the output common mode down to 0.85 of its level, which keeps the pair drains
* out of triode at ff_hot and the tail in saturation at ss_cold. Its resistors are wide, because
* their mismatch turns the common mode into a differential error. Its string is switched off in
* power-down, where it drew 88 uA from each output.
xrtop_p senp sense_p vss rppd w=1u l=16.5u b=0 ; 4.3k, 3.65k with the bottom string
xrbottom_p_1 sense_p bottom_p vss rppd w=0.5u l=23u b=0 ; 24k in two, 78 uA from the output
xrbottom_p_2 bottom_p divider_p vss rppd w=0.5u l=23u b=0
xmdivider_p divider_p pdb vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ; opens the divider in power-down, about 0.1k on
xcsense_p sense_p vss cap_cmim w=16u l=16u ; 0.38 pF, with the pair gates a pole near 90 MHz
xrtop_n senn sense_n vss rppd w=1u l=16.5u b=0
xrbottom_n_1 sense_n bottom_n vss rppd w=0.5u l=23u b=0
xrbottom_n_2 bottom_n divider_n vss rppd w=0.5u l=23u b=0
xmdivider_n divider_n pdb vss vss sg13_hv_nmos w=10u l=0.5u ng=2
xcsense_n sense_n vss cap_cmim w=16u l=16u

* Reference diode
xmbias ib_boost ib_boost vss vss sg13_hv_nmos w=20u l=2u ng=4 ; 50 uA, long for matching of the threshold

* Degenerated pair
xmpair_p load_p sense_p source_p vss sg13_hv_nmos w=60u l=0.5u ng=6 ; 1.7 uA/um, 1/gm near 0.8k
xmpair_n load_n sense_n source_n vss sg13_hv_nmos w=60u l=0.5u ng=6
xrpair_p source_p tail vss rppd w=2u l=2.3u b=0 ; 0.3k, more would add the resistor spread to the threshold
xrpair_n source_n tail vss rppd w=2u l=2.3u b=0
xmtail_switch tail pdb tail_drain vss sg13_hv_nmos w=20u l=0.5u ng=2 ; off in power-down only, in the drain so its drop leaves the mirror ratio alone
xmtail tail_drain ib_boost vss vss sg13_hv_nmos w=80u l=2u ng=16 ; 200 uA, four times the reference

* Pair loads
xmload_p load_p load_p vcc vcc sg13_hv_pmos w=40u l=0.5u ng=10 ; wide, holds the pair drains near 1.4 V at ss_cold
xmload_n load_n load_n vcc vcc sg13_hv_pmos w=40u l=0.5u ng=10

* Rectifier
* Each side's drain current is copied three times and compared with three times 1.6 half tails,
* so its excess diode conducts only once the pair has steered about a third of the tail. The sinks
* stay biased in payload, so at the rise of bw the copies start below them and nothing is pushed.
xmcopy_p excess_p load_p vcc vcc sg13_hv_pmos w=120u l=0.5u ng=30 ; three times the drain current for a faster excess node
xmcopy_n excess_n load_n vcc vcc sg13_hv_pmos w=120u l=0.5u ng=30
xmthreshold_p excess_p ib_boost vss vss sg13_hv_nmos w=195u l=2u ng=39 ; 488 uA, from the reference like the tail
xmthreshold_n excess_n ib_boost vss vss sg13_hv_nmos w=195u l=2u ng=39
xmexcess_p excess_p excess_p vss vss sg13_hv_nmos w=16u l=0.5u ng=4 ; about 4.5 uA/um at 250 uA of boost
xmexcess_n excess_n excess_n vss vss sg13_hv_nmos w=16u l=0.5u ng=4

* Pull side
xrpull_n excess_p pull_gate_n vss rppd w=0.5u l=24u b=0 ; 12.5k, delays the pull as much as the push mirror
xrpull_p excess_n pull_gate_p vss rppd w=0.5u l=24u b=0
xmpull_n vintn pull_gate_n vss vss sg13_hv_nmos w=34u l=0.5u ng=8 ; about twice the excess, more overshoots the null at tt
xmpull_p vintp pull_gate_p vss vss sg13_hv_nmos w=34u l=0.5u ng=8
xmpull_clamp_n pull_gate_n bwb vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ; holds the pull off in payload
xmpull_clamp_p pull_gate_p bwb vss vss sg13_hv_nmos w=4u l=0.5u ng=1

* Push side
xmfeed_p feed_p excess_p vss vss sg13_hv_nmos w=16u l=0.5u ng=4 ; copies the excess one to one
xmfeed_n feed_n excess_n vss vss sg13_hv_nmos w=16u l=0.5u ng=4
xmfeed_switch_p push_p bw feed_p vss sg13_hv_nmos w=16u l=0.5u ng=4 ; opens the push mirror in payload
xmfeed_switch_n push_n bw feed_n vss sg13_hv_nmos w=16u l=0.5u ng=4
xmpush_diode_p push_p push_p vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4
xmpush_diode_n push_n push_n vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4
xmpush_p vintp push_p vcc vcc sg13_hv_pmos w=34u l=0.5u ng=8 ; about twice the excess, like the pull side
xmpush_n vintn push_n vcc vcc sg13_hv_pmos w=34u l=0.5u ng=8

* Wire loads
Cw_senp senp vss 5f ; wire load estimate
Cw_senn senn vss 5f ; wire load estimate
Cw_vintp vintp vss 5f ; wire load estimate
Cw_vintn vintn vss 5f ; wire load estimate

.ends la_int_boost
