* la_input input stage

.subckt la_input inp inn outp outn vintp vintn ib_in ib_inj vcc vss

* termination
Xterm_p inp center vss rppd w=10u l=1.67u b=0 ; 50 ohm, wide for matching
Xterm_n inn center vss rppd w=10u l=1.67u b=0 ; 50 ohm, wide for matching
Xcenter center vss cap_cmim w=30u l=30u ; 1.35 pF common-mode ground

* input pair
Xq_p outn inp emit_p vss npn13G2 Nx=4 ; 1.5 mA, below the fT peak
Xq_n outp inn emit_n vss npn13G2 Nx=4 ; 1.5 mA, below the fT peak
Xre_p emit_p tail vss rppd w=5u l=0.9u b=0 ; 60 ohm degeneration
Xre_n emit_n tail vss rppd w=5u l=0.9u b=0 ; 60 ohm degeneration
Xpeak emit_p emit_n cap_cmim w=10u l=10u ; 150 fF puts a zero on the load pole

* loads
Xrl_p vcc outp vss rppd w=3u l=2.17u b=0 ; 210 ohm for a gain of 2.3
Xrl_n vcc outn vss rppd w=3u l=2.17u b=0 ; 210 ohm for a gain of 2.3

* injection pair
* A positive vintp - vintn pulls outp down, so the loop corrects the input offset.
Xm_injp outp vintp source_p vss sg13_hv_nmos w=40u l=0.5u ng=8 ; wide for a low VGS at 0.6 mA
Xm_injn outn vintn source_n vss sg13_hv_nmos w=40u l=0.5u ng=8 ; wide for a low VGS at 0.6 mA
Xr_inj source_p source_n vss rppd w=1u l=3.5u b=0 ; 970 ohm sets k = 0.1 V/V

* bias
Xm_ref_in ib_in ib_in vss vss sg13_hv_nmos w=10u l=1u ng=2 ; 50 uA reference
Xm_tail tail ib_in vss vss sg13_hv_nmos w=600u l=1u ng=120 ; 3.0 mA, 60 times the reference
Xm_ref_inj ib_inj ib_inj vss vss sg13_hv_nmos w=20u l=1u ng=4 ; 50 uA reference
Xm_tail_injp source_p ib_inj vss vss sg13_hv_nmos w=240u l=1u ng=48 ; 0.6 mA, 12 times the reference
Xm_tail_injn source_n ib_inj vss vss sg13_hv_nmos w=240u l=1u ng=48 ; 0.6 mA, 12 times the reference

* wire loads
Cw_outp outp vss 10f ; wire load estimate
Cw_outn outn vss 10f ; wire load estimate
Cw_inp inp vss 15f ; wire load estimate
Cw_inn inn vss 15f ; wire load estimate

.ends la_input
