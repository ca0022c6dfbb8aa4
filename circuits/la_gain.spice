* la_gain limiting gain stage

.subckt la_gain inp inn outp outn ib_ef ib_cml vcc vss

* pair
Xq_p coll_n inp emit_p vss npn13G2 Nx=4 ; 2 mA, high dissipation
Xq_n coll_p inn emit_n vss npn13G2 Nx=4 ; 2 mA, high dissipation
Xre_p emit_p tail vss rppd w=80u l=0.5u b=0 ; 2.5 ohm sets a gain of 4.4
Xre_n emit_n tail vss rppd w=80u l=0.5u b=0 ; 2.5 ohm sets a gain of 4.4

* loads
Xrl_p vcc coll_p vss rppd w=5u l=1.86u b=0 ; 110 ohm keeps the next tail in saturation
Xrl_n vcc coll_n vss rppd w=5u l=1.86u b=0 ; 110 ohm keeps the next tail in saturation

* emitter followers
Xq_efp vcc coll_p outp vss npn13G2 Nx=4 ; 1.5 mA, high dissipation
Xq_efn vcc coll_n outn vss npn13G2 Nx=4 ; 1.5 mA, high dissipation

* pair tail
* The reference drain sits one resistor drop below its gate, so the wide
* tail is mirrored at about the VDS that it sees in g2.
Xr_shift ib_cml ref_cml vss rppd w=0.5u l=15.5u b=0 ; 8 kohm level shift
Xm_ref_cml ref_cml ib_cml vss vss sg13_hv_nmos w=15u l=1u ng=3 ; 50 uA reference
Xm_tail tail ib_cml vss vss sg13_hv_nmos w=1200u l=1u ng=240 ; 4 mA, wide for a low VDSsat

* follower tails
Xm_ref_ef ib_ef ib_ef vss vss sg13_hv_nmos w=10u l=1u ng=2 ; 50 uA reference
Xm_tail_efp outp ib_ef vss vss sg13_hv_nmos w=300u l=1u ng=60 ; 1.5 mA, 30 times the reference
Xm_tail_efn outn ib_ef vss vss sg13_hv_nmos w=300u l=1u ng=60 ; 1.5 mA, 30 times the reference

* wire loads
Cw_coll_p coll_p vss 5f ; wire load estimate
Cw_coll_n coll_n vss 5f ; wire load estimate
Cw_outp outp vss 15f ; wire load estimate
Cw_outn outn vss 15f ; wire load estimate

.ends la_gain
