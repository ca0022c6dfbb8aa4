* Offset integrator transconductor
.subckt la_int_gm senp senn vintp vintn cmp cmn bw bwb ib_gm vcc vss

* Sense low-pass
xrsense_p senp sense_p vss rppd w=2u l=2.7u b=0 ; 0.35k with the pair gates, pole near 400 MHz
xrsense_n senn sense_n vss rppd w=2u l=2.7u b=0

* Reference diode
xmbias ib_gm ib_gm bias_source vss sg13_hv_nmos w=10u l=1u ng=2 ; 50 uA at 5 uA/um
xrbias bias_source vss vss rppd w=2u l=30.8u b=0 ; 0.2 V, every NMOS mirror drops the same

* Enable from the reference current
* The reference divider opens when ib_gm is pulled to vss, and every other string is a mirror of
* ib_gm, so power-down costs only leakage.
xmenable enable_b ib_gm vss vss sg13_hv_nmos w=1u l=1u ng=1 ; outruns the weak pull-up once ib_gm is up
xmenable_load enable_b vss vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 ; about 2 uA when enabled

* Ramp of the fast bias line
* The fast line charges from its own replica diode and discharges to vss through the same
* resistor, so the fast tail falls on a ramp of 6 to 10 ns (10 to 90 %) and ib_gm does not sag. The
* transmission gate shorts the resistor while bw is high, so only the turn-off is ramped.
xmramp_source ramp_switch pmaster ramp_source_source vcc sg13_hv_pmos w=40u l=1u ng=4 ; 100 uA into the replica, twice the first cut for a faster turn-on
xrramp_source vcc ramp_source_source vss rppd w=2u l=7.7u b=0 ; 0.1 V like the master diode
xmramp_switch ramp_switch bwb ramp_drive vcc sg13_hv_pmos w=20u l=0.5u ng=2 ; no current in payload
xmramp_diode ramp_drive ramp_drive ramp_diode_source vss sg13_hv_nmos w=20u l=1u ng=4 ; replica of the reference diode
xrramp_diode ramp_diode_source vss vss rppd w=4u l=30.8u b=0
xmramp_clamp ramp_drive bwb vss vss sg13_hv_nmos w=2u l=0.5u ng=1
xrramp_1 ramp_drive ramp_1 vss rppd w=0.5u l=23u b=0 ; 36k in three, with xcramp and the feed gate sets the ramp
xrramp_2 ramp_1 ramp_2 vss rppd w=0.5u l=23u b=0
xrramp_3 ramp_2 ramp_gate vss rppd w=0.5u l=23u b=0
xcramp ramp_gate vss cap_cmim w=7u l=7u
xmramp_bypass_n ramp_drive bw ramp_gate vss sg13_hv_nmos w=2u l=0.5u ng=1 ; small, its gate charge kicks the ramp
xmramp_bypass_p ramp_drive bwb ramp_gate vcc sg13_hv_pmos w=4u l=0.5u ng=1 ; cancels the NMOS charge

* Reference divider for the common mode
* Long resistors are series segments, each cut short by the resistance of the contact ends
* that it adds, so the string keeps its value.
xmref_switch ref_top enable_b vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 ; 0.3 kohm, below 1 % of the string
xrref_top_1 ref_top ref_top_1 vss rppd w=1u l=30.295u b=0 ; 30 uA string, 20 kohm source for a 3 ns line
xrref_top_2 ref_top_1 ref_top_2 vss rppd w=1u l=30.295u b=0
xrref_top_3 ref_top_2 ref_top_3 vss rppd w=1u l=30.295u b=0
xrref_top_4 ref_top_3 ref vss rppd w=1u l=30.295u b=0
xrref_mid_1 ref ref_mid_1 vss rppd w=1u l=20.865u b=0 ; start boost threshold 0.3 V below ref
xrref_mid_2 ref_mid_1 ref_low vss rppd w=1u l=20.865u b=0
xrref_bottom_1 ref_low ref_bottom_1 vss rppd w=1u l=29.105u b=0 ; vint common mode at 0.64 vcc
xrref_bottom_2 ref_bottom_1 ref_bottom_2 vss rppd w=1u l=29.105u b=0
xrref_bottom_3 ref_bottom_2 ref_bottom_3 vss rppd w=1u l=29.105u b=0
xrref_bottom_4 ref_bottom_3 ref_bottom_4 vss rppd w=1u l=29.105u b=0
xrref_bottom_5 ref_bottom_4 ref_bottom_5 vss rppd w=1u l=29.105u b=0
xrref_bottom_6 ref_bottom_5 vss vss rppd w=1u l=29.105u b=0

* PMOS master line
xmpmaster_feed pmaster ib_gm pmaster_feed_source vss sg13_hv_nmos w=4u l=1u ng=1 ; 20 uA
xrpmaster_feed_1 pmaster_feed_source pmaster_feed_1 vss rppd w=1u l=19.115u b=0
xrpmaster_feed_2 pmaster_feed_1 vss vss rppd w=1u l=19.115u b=0
xmpmaster pmaster pmaster pmaster_source vcc sg13_hv_pmos w=8u l=1u ng=1 ; 2.5 uA/um
xrpmaster vcc pmaster_source vss rppd w=1u l=19.2u b=0 ; 0.1 V

* NMOS cascode bias
* Two diodes rather than a divider, so the line sees 1/gm and charges its 0.8 pF within a few ns.
xmcasn_source casn pmaster casn_source_source vcc sg13_hv_pmos w=16u l=1u ng=2 ; 40 uA
xrcasn_source vcc casn_source_source vss rppd w=2u l=19.2u b=0
xmcasn_diode casn casn casn_low vss sg13_hv_nmos w=40u l=0.5u ng=4 ; 1 uA/um like the fast cascodes
xmcasn_low casn_low casn_low vss vss sg13_hv_nmos w=40u l=1u ng=4 ; sink drains near 0.65 V

* PMOS cascode bias
xmcasp_top casp_source casp vcc vcc sg13_hv_pmos w=6u l=0.5u ng=1 ; triode, fold nodes 0.3 V below vcc with a low source impedance
xmcasp casp_source casp casp vcc sg13_hv_pmos w=50u l=0.5u ng=4 ; 1 uA/um like the fast cascodes
xmcasp_sink casp ib_gm casp_sink_source vss sg13_hv_nmos w=10u l=1u ng=2 ; 50 uA for a 1 kohm line
xrcasp_sink casp_sink_source vss vss rppd w=2u l=30.8u b=0

* PMOS bias of the slow folds
xmpfeed_slow pbias_slow ib_gm pfeed_slow_source vss sg13_hv_nmos w=4u l=1u ng=1 ; 20 uA
xrpfeed_slow_1 pfeed_slow_source pfeed_slow_1 vss rppd w=1u l=15.865u b=0
xrpfeed_slow_2 pfeed_slow_1 vss vss rppd w=1u l=15.865u b=0
xmpbias_slow pbias_slow pbias_slow pbias_slow_source vcc sg13_hv_pmos w=40u l=2u ng=4 ; 0.5 uA/um like the folds
xrpbias_slow vcc pbias_slow_source vss rppd w=1u l=19.2u b=0 ; 0.1 V

* PMOS bias of the fast folds
xmpfeed_fast pbias_fast ramp_gate pfeed_fast_source vss sg13_hv_nmos w=57.6u l=1u ng=8 ; 288 uA, twice the first cut for a faster turn-on
xrpfeed_fast pfeed_fast_source vss vss rppd w=4u l=10.7u b=0
xmpbias_fast pbias_fast pbias_fast pbias_fast_source vcc sg13_hv_pmos w=144u l=0.5u ng=8 ; 2 uA/um like the folds
xrpbias_fast vcc pbias_fast_source vss rppd w=8u l=10.7u b=0
* Release the fast folds slowly, so they follow the tail down and then stay off in payload
xmpbias_fast_release pbias_fast bw pbias_fast_pull vcc sg13_hv_pmos w=1u l=0.5u ng=1
xrpbias_fast_release_1 vcc pbias_fast_release_1 vss rppd w=0.5u l=30.58u b=0 ; 80k, a weak pull-up
xrpbias_fast_release_2 pbias_fast_release_1 pbias_fast_release_2 vss rppd w=0.5u l=30.58u b=0
xrpbias_fast_release_3 pbias_fast_release_2 pbias_fast_release_3 vss rppd w=0.5u l=30.58u b=0
xrpbias_fast_release_4 pbias_fast_release_3 pbias_fast_release_4 vss rppd w=0.5u l=30.58u b=0
xrpbias_fast_release_5 pbias_fast_release_4 pbias_fast_pull vss rppd w=0.5u l=30.58u b=0

* Delay of the fold gates, matching the lag of the NMOS bias below
xrfold_fast_delay pbias_fast pbias_fold_fast vss rppd w=1u l=4.8u b=0 ; 1.3k with the fold gates

* NMOS bias of the fast cell
* The tail and the sinks follow the fold bias through this mirror, so the fold currents and
* the currents that they feed stay in step while the fast cell ramps.
xmnfeed_fast nbias_fast pbias_fast nfeed_fast_source vcc sg13_hv_pmos w=144u l=0.5u ng=8 ; 288 uA
xrnfeed_fast vcc nfeed_fast_source vss rppd w=8u l=10.7u b=0
xmnbias_fast nbias_fast nbias_fast nbias_fast_source vss sg13_hv_nmos w=57.6u l=1u ng=8 ; 5 uA/um like the reference
xrnbias_fast nbias_fast_source vss vss rppd w=4u l=10.7u b=0
xmnbias_fast_release nbias_fast bwb nbias_fast_pull vss sg13_hv_nmos w=1u l=0.5u ng=1
xrnbias_fast_release_1 nbias_fast_pull nbias_fast_release_1 vss rppd w=0.5u l=30.58u b=0 ; 80k, a weak pull-down
xrnbias_fast_release_2 nbias_fast_release_1 nbias_fast_release_2 vss rppd w=0.5u l=30.58u b=0
xrnbias_fast_release_3 nbias_fast_release_2 nbias_fast_release_3 vss rppd w=0.5u l=30.58u b=0
xrnbias_fast_release_4 nbias_fast_release_3 nbias_fast_release_4 vss rppd w=0.5u l=30.58u b=0
xrnbias_fast_release_5 nbias_fast_release_4 vss vss rppd w=0.5u l=30.58u b=0

* Slow pair
* Each side is four quarters, placed ABBA ABBA between dummies.
xmslow_p_a fold_slow_n sense_p slow_source_p vss sg13_hv_nmos w=56.5u l=1.41u ng=4 ; same as the fast pair
xmslow_p_b fold_slow_n sense_p slow_source_p vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmslow_p_c fold_slow_n sense_p slow_source_p vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmslow_p_d fold_slow_n sense_p slow_source_p vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmslow_n_a fold_slow_p sense_n slow_source_n vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmslow_n_b fold_slow_p sense_n slow_source_n vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmslow_n_c fold_slow_p sense_n slow_source_n vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmslow_n_d fold_slow_p sense_n slow_source_n vss sg13_hv_nmos w=56.5u l=1.41u ng=4
* Ten segments a side, interleaved ABBA with the other side
xrslow_p_1 slow_source_p slow_p_1 vss rppd w=1.5u l=28.855u b=0 ; 50k sets 7 uS, wide for matching
xrslow_p_2 slow_p_1 slow_p_2 vss rppd w=1.5u l=28.855u b=0
xrslow_p_3 slow_p_2 slow_p_3 vss rppd w=1.5u l=28.855u b=0
xrslow_p_4 slow_p_3 slow_p_4 vss rppd w=1.5u l=28.855u b=0
xrslow_p_5 slow_p_4 slow_p_5 vss rppd w=1.5u l=28.855u b=0
xrslow_p_6 slow_p_5 slow_p_6 vss rppd w=1.5u l=28.855u b=0
xrslow_p_7 slow_p_6 slow_p_7 vss rppd w=1.5u l=28.855u b=0
xrslow_p_8 slow_p_7 slow_p_8 vss rppd w=1.5u l=28.855u b=0
xrslow_p_9 slow_p_8 slow_p_9 vss rppd w=1.5u l=28.855u b=0
xrslow_p_10 slow_p_9 tail_slow vss rppd w=1.5u l=28.855u b=0
xrslow_n_1 slow_source_n slow_n_1 vss rppd w=1.5u l=28.855u b=0
xrslow_n_2 slow_n_1 slow_n_2 vss rppd w=1.5u l=28.855u b=0
xrslow_n_3 slow_n_2 slow_n_3 vss rppd w=1.5u l=28.855u b=0
xrslow_n_4 slow_n_3 slow_n_4 vss rppd w=1.5u l=28.855u b=0
xrslow_n_5 slow_n_4 slow_n_5 vss rppd w=1.5u l=28.855u b=0
xrslow_n_6 slow_n_5 slow_n_6 vss rppd w=1.5u l=28.855u b=0
xrslow_n_7 slow_n_6 slow_n_7 vss rppd w=1.5u l=28.855u b=0
xrslow_n_8 slow_n_7 slow_n_8 vss rppd w=1.5u l=28.855u b=0
xrslow_n_9 slow_n_8 slow_n_9 vss rppd w=1.5u l=28.855u b=0
xrslow_n_10 slow_n_9 tail_slow vss rppd w=1.5u l=28.855u b=0
xmtail_slow tail_slow ib_gm tail_slow_source vss sg13_hv_nmos w=2u l=1u ng=1 ; 10 uA
xrtail_slow_1 tail_slow_source tail_slow_1 vss rppd w=0.5u l=19.11u b=0
xrtail_slow_2 tail_slow_1 vss vss rppd w=0.5u l=19.11u b=0

* Start-up helpers of the slow pair
* The slow folds alone would take 150 ns to lift the pair sources after power-up. These small
* followers charge them within a few ns and then carry under 1 % of the pair current.
xmslow_start_p vcc sense_p slow_source_p vss sg13_hv_nmos w=1u l=1.41u ng=1
xmslow_start_n vcc sense_n slow_source_n vss sg13_hv_nmos w=1u l=1.41u ng=1

* Fast pair
* Quarters placed like the slow pair
xmfast_p_a fold_fast_n sense_p fast_source_p vss sg13_hv_nmos w=56.5u l=1.41u ng=4 ; 320 um2 for 0.4 mV offset
xmfast_p_b fold_fast_n sense_p fast_source_p vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmfast_p_c fold_fast_n sense_p fast_source_p vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmfast_p_d fold_fast_n sense_p fast_source_p vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmfast_n_a fold_fast_p sense_n fast_source_n vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmfast_n_b fold_fast_p sense_n fast_source_n vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmfast_n_c fold_fast_p sense_n fast_source_n vss sg13_hv_nmos w=56.5u l=1.41u ng=4
xmfast_n_d fold_fast_p sense_n fast_source_n vss sg13_hv_nmos w=56.5u l=1.41u ng=4
* Two halves a side, interleaved ABBA
xrfast_p_a fast_source_p tail_fast vss rppd w=3u l=9u b=0 ; 400 ohm sets 480 uS, wide for matching
xrfast_p_b fast_source_p tail_fast vss rppd w=3u l=9u b=0
xrfast_n_a fast_source_n tail_fast vss rppd w=3u l=9u b=0
xrfast_n_b fast_source_n tail_fast vss rppd w=3u l=9u b=0
xmtail_fast tail_fast nbias_fast tail_fast_source vss sg13_hv_nmos w=72u l=1u ng=6 ; 360 uA keeps the pair linear at 0.3 V
xrtail_fast tail_fast_source vss vss rppd w=4u l=8.55u b=0

* Start-up helpers of the fast pair
* The same helpers hold the fast pair sources up in payload, so the pair cannot drain the fold
* nodes and the fast cell restarts from its operating point.
xmfast_start_p vcc sense_p fast_source_p vss sg13_hv_nmos w=1u l=1.41u ng=1
xmfast_start_n vcc sense_n fast_source_n vss sg13_hv_nmos w=1u l=1.41u ng=1

* Slow folds
xmfold_slow_p fold_slow_p pbias_slow fold_slow_source_p vcc sg13_hv_pmos w=16u l=2u ng=2 ; 8 uA, L=2u keeps the bias line fast
xmfold_slow_n fold_slow_n pbias_slow fold_slow_source_n vcc sg13_hv_pmos w=16u l=2u ng=2
xrfold_slow_p_1 vcc fold_slow_p_1 vss rppd w=2u l=23.795u b=0
xrfold_slow_p_2 fold_slow_p_1 fold_slow_p_2 vss rppd w=2u l=23.795u b=0
xrfold_slow_p_3 fold_slow_p_2 fold_slow_p_3 vss rppd w=2u l=23.795u b=0
xrfold_slow_p_4 fold_slow_p_3 fold_slow_source_p vss rppd w=2u l=23.795u b=0
xrfold_slow_n_1 vcc fold_slow_n_1 vss rppd w=2u l=23.795u b=0
xrfold_slow_n_2 fold_slow_n_1 fold_slow_n_2 vss rppd w=2u l=23.795u b=0
xrfold_slow_n_3 fold_slow_n_2 fold_slow_n_3 vss rppd w=2u l=23.795u b=0
xrfold_slow_n_4 fold_slow_n_3 fold_slow_source_n vss rppd w=2u l=23.795u b=0
xmtrim_slow_p fold_slow_p cmfb_slow trim_slow_source_p vcc sg13_hv_pmos w=4u l=2u ng=1 ; up to 4 uA of common-mode range
xrtrim_slow_p_1 vcc trim_slow_p_1 vss rppd w=0.5u l=28.58u b=0 ; 0.15 V cuts its offset share
xrtrim_slow_p_2 trim_slow_p_1 trim_slow_p_2 vss rppd w=0.5u l=28.58u b=0
xrtrim_slow_p_3 trim_slow_p_2 trim_slow_p_3 vss rppd w=0.5u l=28.58u b=0
xrtrim_slow_p_4 trim_slow_p_3 trim_slow_p_4 vss rppd w=0.5u l=28.58u b=0
xrtrim_slow_p_5 trim_slow_p_4 trim_slow_source_p vss rppd w=0.5u l=28.58u b=0
xmtrim_slow_n fold_slow_n cmfb_slow trim_slow_source_n vcc sg13_hv_pmos w=4u l=2u ng=1
xrtrim_slow_n_1 vcc trim_slow_n_1 vss rppd w=0.5u l=28.58u b=0
xrtrim_slow_n_2 trim_slow_n_1 trim_slow_n_2 vss rppd w=0.5u l=28.58u b=0
xrtrim_slow_n_3 trim_slow_n_2 trim_slow_n_3 vss rppd w=0.5u l=28.58u b=0
xrtrim_slow_n_4 trim_slow_n_3 trim_slow_n_4 vss rppd w=0.5u l=28.58u b=0
xrtrim_slow_n_5 trim_slow_n_4 trim_slow_source_n vss rppd w=0.5u l=28.58u b=0
xmcasc_slow_p vintp casp fold_slow_p vcc sg13_hv_pmos w=20u l=2u ng=2 ; long, its offset reaches the payload null
xmcasc_slow_n vintn casp fold_slow_n vcc sg13_hv_pmos w=20u l=2u ng=2

* Fast folds
* Each side is two halves, placed ABBA between dummies, and each source resistor two
* parallel halves interleaved the same way.
xmfold_fast_p_a fold_fast_p pbias_fold_fast fold_fast_source_p vcc sg13_hv_pmos w=57.6u l=0.5u ng=4 ; 230 uA, short for a light bias line
xmfold_fast_p_b fold_fast_p pbias_fold_fast fold_fast_source_p vcc sg13_hv_pmos w=57.6u l=0.5u ng=4
xmfold_fast_n_a fold_fast_n pbias_fold_fast fold_fast_source_n vcc sg13_hv_pmos w=57.6u l=0.5u ng=4
xmfold_fast_n_b fold_fast_n pbias_fold_fast fold_fast_source_n vcc sg13_hv_pmos w=57.6u l=0.5u ng=4
xrfold_fast_p_a vcc fold_fast_source_p vss rppd w=4u l=13.25u b=0
xrfold_fast_p_b vcc fold_fast_source_p vss rppd w=4u l=13.25u b=0
xrfold_fast_n_a vcc fold_fast_source_n vss rppd w=4u l=13.25u b=0
xrfold_fast_n_b vcc fold_fast_source_n vss rppd w=4u l=13.25u b=0
xmtrim_fast_p_a fold_fast_p cmfb_fast trim_fast_source_p vcc sg13_hv_pmos w=36u l=0.5u ng=4 ; 150 uA, half of its range
xmtrim_fast_p_b fold_fast_p cmfb_fast trim_fast_source_p vcc sg13_hv_pmos w=36u l=0.5u ng=4
xrtrim_fast_p_a vcc trim_fast_source_p vss rppd w=2u l=10.7u b=0
xrtrim_fast_p_b vcc trim_fast_source_p vss rppd w=2u l=10.7u b=0
xmtrim_fast_n_a fold_fast_n cmfb_fast trim_fast_source_n vcc sg13_hv_pmos w=36u l=0.5u ng=4
xmtrim_fast_n_b fold_fast_n cmfb_fast trim_fast_source_n vcc sg13_hv_pmos w=36u l=0.5u ng=4
xrtrim_fast_n_a vcc trim_fast_source_n vss rppd w=2u l=10.7u b=0
xrtrim_fast_n_b vcc trim_fast_source_n vss rppd w=2u l=10.7u b=0
xmcasc_fast_p_a vintp casp fold_fast_p vcc sg13_hv_pmos w=90u l=0.5u ng=6 ; 1 uA/um like the casp diode
xmcasc_fast_p_b vintp casp fold_fast_p vcc sg13_hv_pmos w=90u l=0.5u ng=6
xmcasc_fast_n_a vintn casp fold_fast_n vcc sg13_hv_pmos w=90u l=0.5u ng=6
xmcasc_fast_n_b vintn casp fold_fast_n vcc sg13_hv_pmos w=90u l=0.5u ng=6

* Sinks
xmcasn_slow_p vintp casn sink_slow_p vss sg13_hv_nmos w=20u l=2u ng=2 ; long for the payload offset
xmcasn_slow_n vintn casn sink_slow_n vss sg13_hv_nmos w=20u l=2u ng=2
xmsink_slow_p sink_slow_p ib_gm sink_slow_source_p vss sg13_hv_nmos w=5u l=5u ng=1 ; 5 uA, small gate load on ib_gm
xmsink_slow_n sink_slow_n ib_gm sink_slow_source_n vss sg13_hv_nmos w=5u l=5u ng=1
xrsink_slow_p_1 sink_slow_source_p sink_slow_p_1 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_p_2 sink_slow_p_1 sink_slow_p_2 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_p_3 sink_slow_p_2 sink_slow_p_3 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_p_4 sink_slow_p_3 sink_slow_p_4 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_p_5 sink_slow_p_4 sink_slow_p_5 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_p_6 sink_slow_p_5 sink_slow_p_6 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_p_7 sink_slow_p_6 sink_slow_p_7 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_p_8 sink_slow_p_7 vss vss rppd w=1.5u l=28.635u b=0
xrsink_slow_n_1 sink_slow_source_n sink_slow_n_1 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_n_2 sink_slow_n_1 sink_slow_n_2 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_n_3 sink_slow_n_2 sink_slow_n_3 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_n_4 sink_slow_n_3 sink_slow_n_4 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_n_5 sink_slow_n_4 sink_slow_n_5 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_n_6 sink_slow_n_5 sink_slow_n_6 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_n_7 sink_slow_n_6 sink_slow_n_7 vss rppd w=1.5u l=28.635u b=0
xrsink_slow_n_8 sink_slow_n_7 vss vss rppd w=1.5u l=28.635u b=0
* Fast sinks and cascodes in halves, ABBA like the fast folds
xmcasn_fast_p_a vintp casn sink_fast_p vss sg13_hv_nmos w=90u l=0.5u ng=6 ; 1 uA/um at 180 uA
xmcasn_fast_p_b vintp casn sink_fast_p vss sg13_hv_nmos w=90u l=0.5u ng=6
xmcasn_fast_n_a vintn casn sink_fast_n vss sg13_hv_nmos w=90u l=0.5u ng=6
xmcasn_fast_n_b vintn casn sink_fast_n vss sg13_hv_nmos w=90u l=0.5u ng=6
xmsink_fast_p_a sink_fast_p nbias_fast sink_fast_source_p vss sg13_hv_nmos w=18u l=1u ng=2 ; 180 uA
xmsink_fast_p_b sink_fast_p nbias_fast sink_fast_source_p vss sg13_hv_nmos w=18u l=1u ng=2
xmsink_fast_n_a sink_fast_n nbias_fast sink_fast_source_n vss sg13_hv_nmos w=18u l=1u ng=2
xmsink_fast_n_b sink_fast_n nbias_fast sink_fast_source_n vss sg13_hv_nmos w=18u l=1u ng=2
xrsink_fast_p_a sink_fast_source_p vss vss rppd w=2u l=18u b=0
xrsink_fast_p_b sink_fast_source_p vss vss rppd w=2u l=18u b=0
xrsink_fast_n_a sink_fast_source_n vss vss rppd w=2u l=18u b=0
xrsink_fast_n_b sink_fast_source_n vss vss rppd w=2u l=18u b=0

* Common-mode start boost
* While bw is high and vint sits more than 0.3 V below ref, this comparator lifts both sides with
* up to 0.8 mA, so the common mode reaches its loop within a few ns of power-up. Near the
* operating point the sense side holds the boost gate at vcc, and in payload the tail is off.
xmboost_sense_p boost_off cm_sense_p boost_tail vss sg13_hv_nmos w=4u l=1u ng=1
xmboost_sense_n boost_off cm_sense_n boost_tail vss sg13_hv_nmos w=4u l=1u ng=1
xmboost_ref boost_gate ref_low boost_tail vss sg13_hv_nmos w=8u l=1u ng=1
xmboost_tail boost_tail ib_gm boost_tail_switch vss sg13_hv_nmos w=4u l=1u ng=1 ; 20 uA
xmboost_tail_switch boost_tail_switch bw boost_tail_source vss sg13_hv_nmos w=4u l=0.5u ng=1
xrboost_tail_1 boost_tail_source boost_tail_1 vss rppd w=1u l=15.865u b=0
xrboost_tail_2 boost_tail_1 vss vss rppd w=1u l=15.865u b=0
xmboost_off_diode boost_off boost_off vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1
xmboost_off boost_gate boost_off vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ; switches the boost off once vint is near ref
xmboost_diode boost_gate boost_gate vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1
xmboost_bleed boost_gate vss vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 ; holds the boost off at rest
xmboost_p vintp boost_gate vcc vcc sg13_hv_pmos w=80u l=0.5u ng=4 ; 0.8 mA, 40 times the diode
xmboost_n vintn boost_gate vcc vcc sg13_hv_pmos w=80u l=0.5u ng=4

* Common-mode compensation
* These add 0.5 pF to the differential hold capacitance, which la_int_hold allows for.
xccm_p vintp vss cap_cmim w=25.8u l=25.8u ; 1 pF sets the dominant common-mode pole
xccm_n vintn vss cap_cmim w=25.8u l=25.8u

* Common-mode sense taps
* cmp and cmn are joined to vint outside the cell, so the common-mode loop can be broken there.
xrtap_p cmp cm_sense_p vss rppd w=1u l=10u b=0
xrtap_n cmn cm_sense_n vss rppd w=1u l=10u b=0

* Slow common-mode feedback
xmcm_slow_p vcc cm_sense_p cm_slow_tail vss sg13_hv_nmos w=2u l=1u ng=1
xmcm_slow_n vcc cm_sense_n cm_slow_tail vss sg13_hv_nmos w=2u l=1u ng=1
xmcm_slow_ref cmfb_slow ref cm_slow_tail vss sg13_hv_nmos w=4u l=1u ng=1
xmcm_slow_tail cm_slow_tail ib_gm cm_slow_tail_source vss sg13_hv_nmos w=0.8u l=1u ng=1 ; 4 uA, half of it sets the slow trims
xrcm_slow_tail_1 cm_slow_tail_source cm_slow_tail_1 vss rppd w=0.5u l=23.795u b=0
xrcm_slow_tail_2 cm_slow_tail_1 cm_slow_tail_2 vss rppd w=0.5u l=23.795u b=0
xrcm_slow_tail_3 cm_slow_tail_2 cm_slow_tail_3 vss rppd w=0.5u l=23.795u b=0
xrcm_slow_tail_4 cm_slow_tail_3 vss vss rppd w=0.5u l=23.795u b=0
xmcmfb_slow cmfb_slow cmfb_slow cmfb_slow_source vcc sg13_hv_pmos w=4u l=2u ng=1 ; small for a mirror pole well above the loop
xrcmfb_slow_1 vcc cmfb_slow_1 vss rppd w=0.5u l=28.58u b=0
xrcmfb_slow_2 cmfb_slow_1 cmfb_slow_2 vss rppd w=0.5u l=28.58u b=0
xrcmfb_slow_3 cmfb_slow_2 cmfb_slow_3 vss rppd w=0.5u l=28.58u b=0
xrcmfb_slow_4 cmfb_slow_3 cmfb_slow_4 vss rppd w=0.5u l=28.58u b=0
xrcmfb_slow_5 cmfb_slow_4 cmfb_slow_source vss rppd w=0.5u l=28.58u b=0

* Fast common-mode feedback
xmcm_fast_p vcc cm_sense_p cm_fast_tail vss sg13_hv_nmos w=4u l=1u ng=1 ; narrow for a lower loop gain
xmcm_fast_n vcc cm_sense_n cm_fast_tail vss sg13_hv_nmos w=4u l=1u ng=1
xmcm_fast_ref cmfb_fast ref cm_fast_tail vss sg13_hv_nmos w=8u l=1u ng=1
xmcm_fast_tail cm_fast_tail nbias_fast cm_fast_tail_source vss sg13_hv_nmos w=28.8u l=1u ng=4 ; 144 uA, trims reach 288 uA for a fast start
xrcm_fast_tail cm_fast_tail_source vss vss rppd w=2u l=10.7u b=0
xmcmfb_fast cmfb_fast cmfb_fast cmfb_fast_source vcc sg13_hv_pmos w=36u l=0.5u ng=4 ; short for a fast mirror pole
xmcmfb_fast_release cmfb_fast bw cmfb_fast_pull vcc sg13_hv_pmos w=1u l=0.5u ng=1
xrcmfb_fast_release_1 vcc cmfb_fast_release_1 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_2 cmfb_fast_release_1 cmfb_fast_release_2 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_3 cmfb_fast_release_2 cmfb_fast_release_3 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_4 cmfb_fast_release_3 cmfb_fast_release_4 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_5 cmfb_fast_release_4 cmfb_fast_release_5 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_6 cmfb_fast_release_5 cmfb_fast_release_6 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_7 cmfb_fast_release_6 cmfb_fast_release_7 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_8 cmfb_fast_release_7 cmfb_fast_release_8 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_9 cmfb_fast_release_8 cmfb_fast_release_9 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_10 cmfb_fast_release_9 cmfb_fast_release_10 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_11 cmfb_fast_release_10 cmfb_fast_release_11 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_12 cmfb_fast_release_11 cmfb_fast_release_12 vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast_release_13 cmfb_fast_release_12 cmfb_fast_pull vss rppd w=0.5u l=29.36u b=0
xrcmfb_fast vcc cmfb_fast_source vss rppd w=2u l=10.7u b=0

.ends la_int_gm
