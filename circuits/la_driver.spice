* la_driver output driver

.subckt la_driver inp inn outp outn ib_drv vcc vss

* pair
Xq_p casc_n inp emit_p vss npn13G2 Nx=12 ; 12 mA when switched, 1 mA an emitter for less heating
Xq_n casc_p inn emit_n vss npn13G2 Nx=12 ; 12 mA when switched, 1 mA an emitter for less heating
Xre_p emit_p tail vss rppd w=40u l=0.5u b=0 ; 5 ohm sets a gain of 2.0
Xre_n emit_n tail vss rppd w=40u l=0.5u b=0 ; 5 ohm sets a gain of 2.0

* cascodes
* They hold the pair near 0.7 V of VCE instead of 1.6 V, so the switched pair's own heating, which
* moves the threshold after identical digits, falls to about a third.
Xq_cp outn vcas casc_n vss npn13G2 Nx=10
Xq_cn outp vcas casc_p vss npn13G2 Nx=10

* cascode base below the output common mode
* The tail current splits between the back-terminations whatever the data, so the tap follows vcc
* 0.3 V below it. A resistor to the tail takes it about 0.1 V lower, and no current flows in
* power-down.
Xr_cas_p outp vcas vss rppd w=1u l=11.5u b=0 ; 3 kohm, 1.7 % of the output swing
Xr_cas_n outn vcas vss rppd w=1u l=11.5u b=0 ; 3 kohm, 1.7 % of the output swing
Xr_cas_tail vcas tail vss rppd w=0.5u l=38.75u b=0 ; 20 kohm, about 0.08 mA
Xc_cas vcas vss cap_cmim w=26u l=26u ; 1 pF holds the base still

* back-termination
Xrt_p vcc outp vss rppd w=20u l=3.6u b=0 ; 50 ohm, wide for 12 mA
Xrt_n vcc outn vss rppd w=20u l=3.6u b=0 ; 50 ohm, wide for 12 mA

* tail
* The reference drain sits one resistor drop below its gate, so the wide
* tail is mirrored at about the VDS that it sees.
Xr_shift ib_drv ref_drv vss rppd w=0.5u l=15.5u b=0 ; 8 kohm level shift
Xm_ref_drv ref_drv ib_drv vss vss sg13_hv_nmos w=7.5u l=0.5u ng=3 ; 50 uA reference
Xm_tail tail ib_drv vss vss sg13_hv_nmos w=1680u l=0.5u ng=672 ; 12 mA, wide for a low VDSsat

* wire loads
Cw_outp outp vss 20f ; wire load estimate
Cw_outn outn vss 20f ; wire load estimate
Cw_casc_p casc_p vss 5f ; wire load estimate
Cw_casc_n casc_n vss 5f ; wire load estimate
Cw_vcas vcas vss 5f ; wire load estimate

.ends la_driver
