* Offset integrator hold capacitor
.subckt la_int_hold vintp vintn clr clrb vcc vss

* Integration capacitor
* Half of the plates face each way, so the bottom-plate load is equal on both nets.
xchold_a vintp vintn cap_cmim w=39.8u l=39.8u ; 2.4 pF each, 10 pF with the common-mode capacitors
xchold_b vintn vintp cap_cmim w=39.8u l=39.8u
xchold_c vintp vintn cap_cmim w=39.8u l=39.8u
xchold_d vintn vintp cap_cmim w=39.8u l=39.8u

* Clear switch
xmclear_n vintp clr vintn vss sg13_hv_nmos w=80u l=0.5u ng=8 ; a third of the PMOS, to cancel its charge at release
xmclear_p vintp clrb vintn vcc sg13_hv_pmos w=240u l=0.5u ng=24 ; four times the first cut, so one cycle of clear empties C_I at a restart

* Wire loads
cwire_p vintp vss 20f ; wire load estimate
cwire_n vintn vss 20f ; wire load estimate

.ends la_int_hold
