* la_driver output driver

.subckt la_driver inp inn outp outn ib_drv vcc vss

* pair
Xq_p outn inp emit_p vss npn13G2 Nx=10 ; 12 mA when switched
Xq_n outp inn emit_n vss npn13G2 Nx=10 ; 12 mA when switched
Xre_p emit_p tail vss rppd w=40u l=0.5u b=0 ; 5 ohm sets a gain of 2.0
Xre_n emit_n tail vss rppd w=40u l=0.5u b=0 ; 5 ohm sets a gain of 2.0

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

.ends la_driver
