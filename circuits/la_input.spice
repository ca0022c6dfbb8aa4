* la_input input stage

.subckt la_input inp inn outp outn vintp vintn ib_in ib_inj vcc vss

* termination
Xterm_p inp center vss rppd w=10u l=1.67u b=0 ; 50 ohm, wide for matching
Xterm_n inn center vss rppd w=10u l=1.67u b=0 ; 50 ohm, wide for matching
Xcenter center vss cap_cmim w=30u l=30u ; 1.35 pF common-mode ground

* input pair
* Each side is four single-emitter units in an ABBA row, so the kit's area
* spread of each unit averages down by two.
Xq_p1 outn inp emit_p vss npn13G2 Nx=1 ; 0.375 mA, below the fT peak
Xq_p2 outn inp emit_p vss npn13G2 Nx=1 ; 0.375 mA, below the fT peak
Xq_p3 outn inp emit_p vss npn13G2 Nx=1 ; 0.375 mA, below the fT peak
Xq_p4 outn inp emit_p vss npn13G2 Nx=1 ; 0.375 mA, below the fT peak
Xq_n1 outp inn emit_n vss npn13G2 Nx=1 ; 0.375 mA, below the fT peak
Xq_n2 outp inn emit_n vss npn13G2 Nx=1 ; 0.375 mA, below the fT peak
Xq_n3 outp inn emit_n vss npn13G2 Nx=1 ; 0.375 mA, below the fT peak
Xq_n4 outp inn emit_n vss npn13G2 Nx=1 ; 0.375 mA, below the fT peak

* degeneration, one resistor under each unit
Xre_p1 emit_p tail vss rppd w=1.25u l=0.9u b=0 ; 240 ohm, four make 60 ohm
Xre_p2 emit_p tail vss rppd w=1.25u l=0.9u b=0 ; 240 ohm, four make 60 ohm
Xre_p3 emit_p tail vss rppd w=1.25u l=0.9u b=0 ; 240 ohm, four make 60 ohm
Xre_p4 emit_p tail vss rppd w=1.25u l=0.9u b=0 ; 240 ohm, four make 60 ohm
Xre_n1 emit_n tail vss rppd w=1.25u l=0.9u b=0 ; 240 ohm, four make 60 ohm
Xre_n2 emit_n tail vss rppd w=1.25u l=0.9u b=0 ; 240 ohm, four make 60 ohm
Xre_n3 emit_n tail vss rppd w=1.25u l=0.9u b=0 ; 240 ohm, four make 60 ohm
Xre_n4 emit_n tail vss rppd w=1.25u l=0.9u b=0 ; 240 ohm, four make 60 ohm
Xpeak emit_p emit_n cap_cmim w=14u l=14u ; 290 fF puts a zero on the load pole with the drawn output wiring

* loads, interdigitated
Xrl_p1 vcc outp vss rppd w=1.5u l=2.17u b=0 ; 420 ohm, two make 210 ohm for a gain of 2.3
Xrl_p2 vcc outp vss rppd w=1.5u l=2.17u b=0 ; 420 ohm, two make 210 ohm for a gain of 2.3
Xrl_n1 vcc outn vss rppd w=1.5u l=2.17u b=0 ; 420 ohm, two make 210 ohm for a gain of 2.3
Xrl_n2 vcc outn vss rppd w=1.5u l=2.17u b=0 ; 420 ohm, two make 210 ohm for a gain of 2.3

* injection pair, halves in an ABBA row
* A positive vintp - vintn pulls outp down, so the loop corrects the input offset.
Xm_injp1 outp vintp source_p vss sg13_hv_nmos w=20u l=0.5u ng=4 ; wide for a low VGS at 0.6 mA
Xm_injp2 outp vintp source_p vss sg13_hv_nmos w=20u l=0.5u ng=4 ; wide for a low VGS at 0.6 mA
Xm_injn1 outn vintn source_n vss sg13_hv_nmos w=20u l=0.5u ng=4 ; wide for a low VGS at 0.6 mA
Xm_injn2 outn vintn source_n vss sg13_hv_nmos w=20u l=0.5u ng=4 ; wide for a low VGS at 0.6 mA
Xr_inj source_p source_n vss rppd w=1u l=3.5u b=0 ; 970 ohm sets k = 0.1 V/V

* bias
Xm_ref_in ib_in ib_in vss vss sg13_hv_nmos w=10u l=1u ng=2 ; 50 uA reference
Xm_tail tail ib_in vss vss sg13_hv_nmos w=600u l=1u ng=120 ; 3.0 mA, 60 times the reference
Xm_ref_inj ib_inj ib_inj vss vss sg13_hv_nmos w=20u l=1u ng=4 ; 50 uA reference
Xm_tail_injp source_p ib_inj vss vss sg13_hv_nmos w=240u l=1u ng=48 ; 0.6 mA, 12 times the reference
Xm_tail_injn source_n ib_inj vss vss sg13_hv_nmos w=240u l=1u ng=48 ; 0.6 mA, 12 times the reference

.ends la_input
