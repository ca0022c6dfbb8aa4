* la_gain limiting gain stage

.subckt la_gain inp inn outp outn ib_ef ib_cml vcc vss

* pair
* Each side is four single-emitter units, common-centroid in one row with a
* dummy at each end, and each unit has its own degeneration resistor.
Xq_p1 coll_n inp emit_p1 vss npn13G2 Nx=1 ; 0.5 mA a unit
Xq_p2 coll_n inp emit_p2 vss npn13G2 Nx=1 ; 0.5 mA a unit
Xq_p3 coll_n inp emit_p3 vss npn13G2 Nx=1 ; 0.5 mA a unit
Xq_p4 coll_n inp emit_p4 vss npn13G2 Nx=1 ; 0.5 mA a unit
Xq_n1 coll_p inn emit_n1 vss npn13G2 Nx=1 ; 0.5 mA a unit
Xq_n2 coll_p inn emit_n2 vss npn13G2 Nx=1 ; 0.5 mA a unit
Xq_n3 coll_p inn emit_n3 vss npn13G2 Nx=1 ; 0.5 mA a unit
Xq_n4 coll_p inn emit_n4 vss npn13G2 Nx=1 ; 0.5 mA a unit
Xre_p1 emit_p1 tail vss rppd w=20u l=0.5u b=0 ; 10 ohm, 2.5 ohm a side for a gain of 4.4
Xre_p2 emit_p2 tail vss rppd w=20u l=0.5u b=0 ; 10 ohm, 2.5 ohm a side for a gain of 4.4
Xre_p3 emit_p3 tail vss rppd w=20u l=0.5u b=0 ; 10 ohm, 2.5 ohm a side for a gain of 4.4
Xre_p4 emit_p4 tail vss rppd w=20u l=0.5u b=0 ; 10 ohm, 2.5 ohm a side for a gain of 4.4
Xre_n1 emit_n1 tail vss rppd w=20u l=0.5u b=0 ; 10 ohm, 2.5 ohm a side for a gain of 4.4
Xre_n2 emit_n2 tail vss rppd w=20u l=0.5u b=0 ; 10 ohm, 2.5 ohm a side for a gain of 4.4
Xre_n3 emit_n3 tail vss rppd w=20u l=0.5u b=0 ; 10 ohm, 2.5 ohm a side for a gain of 4.4
Xre_n4 emit_n4 tail vss rppd w=20u l=0.5u b=0 ; 10 ohm, 2.5 ohm a side for a gain of 4.4

* pair dummies
Xq_dummy1 vss vss vss vss npn13G2 Nx=1 ; row end
Xq_dummy2 vss vss vss vss npn13G2 Nx=1 ; row end
Xre_dummy1 vss vss vss rppd w=20u l=0.5u b=0 ; row end
Xre_dummy2 vss vss vss rppd w=20u l=0.5u b=0 ; row end

* loads
Xrl_p1 vcc coll_p vss rppd w=2.5u l=1.86u b=0 ; two in parallel make 110 ohm for the next tail's headroom
Xrl_p2 vcc coll_p vss rppd w=2.5u l=1.86u b=0 ; two in parallel make 110 ohm for the next tail's headroom
Xrl_n1 vcc coll_n vss rppd w=2.5u l=1.86u b=0 ; two in parallel make 110 ohm for the next tail's headroom
Xrl_n2 vcc coll_n vss rppd w=2.5u l=1.86u b=0 ; two in parallel make 110 ohm for the next tail's headroom

* emitter followers
Xq_efp1 vcc coll_p outp vss npn13G2 Nx=1 ; 0.375 mA a unit
Xq_efp2 vcc coll_p outp vss npn13G2 Nx=1 ; 0.375 mA a unit
Xq_efp3 vcc coll_p outp vss npn13G2 Nx=1 ; 0.375 mA a unit
Xq_efp4 vcc coll_p outp vss npn13G2 Nx=1 ; 0.375 mA a unit
Xq_efn1 vcc coll_n outn vss npn13G2 Nx=1 ; 0.375 mA a unit
Xq_efn2 vcc coll_n outn vss npn13G2 Nx=1 ; 0.375 mA a unit
Xq_efn3 vcc coll_n outn vss npn13G2 Nx=1 ; 0.375 mA a unit
Xq_efn4 vcc coll_n outn vss npn13G2 Nx=1 ; 0.375 mA a unit

* pair tail
* The reference drain sits one resistor drop below its gate, so the wide
* tail is mirrored at about the VDS that it sees in g2.
Xr_shift ib_cml ref_cml vss rppd w=0.5u l=15.5u b=0 ; 8 kohm level shift
Xm_ref_cml ref_cml ib_cml vss vss sg13_hv_nmos w=15u l=1u ng=3 ; 50 uA reference
Xm_tail1 tail ib_cml vss vss sg13_hv_nmos w=300u l=1u ng=60 ; 1 mA, four make a wide tail for a low VDSsat
Xm_tail2 tail ib_cml vss vss sg13_hv_nmos w=300u l=1u ng=60 ; 1 mA, four make a wide tail for a low VDSsat
Xm_tail3 tail ib_cml vss vss sg13_hv_nmos w=300u l=1u ng=60 ; 1 mA, four make a wide tail for a low VDSsat
Xm_tail4 tail ib_cml vss vss sg13_hv_nmos w=300u l=1u ng=60 ; 1 mA, four make a wide tail for a low VDSsat

* follower tails
Xm_ref_ef ib_ef ib_ef vss vss sg13_hv_nmos w=10u l=1u ng=2 ; 50 uA reference
Xm_tail_efp outp ib_ef vss vss sg13_hv_nmos w=300u l=1u ng=60 ; 1.5 mA, 30 times the reference
Xm_tail_efn outn ib_ef vss vss sg13_hv_nmos w=300u l=1u ng=60 ; 1.5 mA, 30 times the reference

.ends la_gain
