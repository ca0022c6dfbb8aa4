* Bandgap bias with power-down
.subckt la_bias ib_in ib_inj ib_ef1 ib_cml1 ib_ef2 ib_cml2 ib_drv ib_gm ib_boost pd pdb vcc vss

* Brokaw core, 8:1 emitter area
XQ1a vp1 vbg e vss npn13G2 Nx=1 ; 25 uA, two instances to average the area spread
XQ1b vp1 vbg e vss npn13G2 Nx=1
XQ2a c2 vbg e2 vss npn13G2 Nx=2 ; eight times Q1 in eight instances
XQ2b c2 vbg e2 vss npn13G2 Nx=2
XQ2c c2 vbg e2 vss npn13G2 Nx=2
XQ2d c2 vbg e2 vss npn13G2 Nx=2
XQ2e c2 vbg e2 vss npn13G2 Nx=2
XQ2f c2 vbg e2 vss npn13G2 Nx=2
XQ2g c2 vbg e2 vss npn13G2 Nx=2
XQ2h c2 vbg e2 vss npn13G2 Nx=2
XR1 e2 e vss rppd w=2u l=17u b=0 ; delta VBE over R1 sets 25 uA at 27 C

* PTAT copy
XQ3a vp3 vbg e vss npn13G2 Nx=1 ; four times Q1, 100 uA into the PTAT mirror
XQ3b vp3 vbg e vss npn13G2 Nx=1
XQ3c vp3 vbg e vss npn13G2 Nx=1
XQ3d vp3 vbg e vss npn13G2 Nx=1
XQ3e vp3 vbg e vss npn13G2 Nx=1
XQ3f vp3 vbg e vss npn13G2 Nx=1
XQ3g vp3 vbg e vss npn13G2 Nx=1
XQ3h vp3 vbg e vss npn13G2 Nx=1
XR2 e vss vss rppd w=2u l=17.3u b=0 ; trimmed for a flat VBG over Rc from -40 C to 85 C

* Collector loads and gain node
XP1 vp1 vp1 vcc vcc sg13_hv_pmos w=20u l=1u ; wide, so VCB of Q1 stays positive at ss_cold
XP2 c2 vp1 vcc vcc sg13_hv_pmos w=20u l=1u ; matches P1
XCc c2 vcc cap_cmim w=12u l=12u ; dominant pole, about 65 deg margin
XRstrap c2 vc vss rsil w=1u l=1u ; gate strap, the loop bench opens it

* Output stage
* VBG over Rc sets the temperature-constant current.
XMo1 vbg vc so1 vcc sg13_hv_pmos w=40u l=1u ; output unit, two give 100 uA into Rc
XMo2 vbg vc so2 vcc sg13_hv_pmos w=40u l=1u
XRo1 vcc so1 vss rppd w=1u l=10u b=0 ; 0.13 V degeneration, limits the wake-up surge
XRo2 vcc so2 vss rppd w=1u l=10u b=0
XRc vbg vss vss rppd w=1u l=41u b=0 ; about 11 kohm for 100 uA
Cw_vc vc vss 20f ; wire load estimate

* PTAT mirror
XP3a vp3 vp3 vcc vcc sg13_hv_pmos w=40u l=1u ; two output units at 100 uA, for a fast PTAT line
XP3b vp3 vp3 vcc vcc sg13_hv_pmos w=40u l=1u
Cw_vp3 vp3 vss 20f ; wire load estimate

* Reference outputs
XMin ib_in vp3 vcc vcc sg13_hv_pmos w=40u l=1u ; PTAT output unit, half of P3
XMinj ib_inj vp3 vcc vcc sg13_hv_pmos w=40u l=1u
XMef1 ib_ef1 vp3 vcc vcc sg13_hv_pmos w=40u l=1u
XMcml1 ib_cml1 vp3 vcc vcc sg13_hv_pmos w=40u l=1u
XMef2 ib_ef2 vp3 vcc vcc sg13_hv_pmos w=40u l=1u
XMcml2 ib_cml2 vp3 vcc vcc sg13_hv_pmos w=40u l=1u
XMdrv ib_drv vc sdrv vcc sg13_hv_pmos w=40u l=1u ; constant output unit, half of Mo
XMgm ib_gm vc sgm vcc sg13_hv_pmos w=40u l=1u
XRdrv vcc sdrv vss rppd w=1u l=10u b=0 ; same degeneration as Mo
XRgm vcc sgm vss rppd w=1u l=10u b=0
XMboost ib_boost vc sboost vcc sg13_hv_pmos w=40u l=1u ; constant output for the acquisition boost's threshold
XRboost vcc sboost vss rppd w=1u l=10u b=0

* Start-up
* The kick pulls the gate line to a replica level near the final current, not to vss, so the wake-up surge stays small.
XMdet sense vp3 vcc vcc sg13_hv_pmos w=8u l=1u ; about 20 uA once the PTAT line runs
XMweak sense vcc vss vss sg13_hv_nmos w=0.5u l=40u ; a few uA, holds sense low at zero current
XMinvp kick sense vcc vcc sg13_hv_pmos w=1u l=0.5u ; drives two gates only
XMinvn kick sense vss vss sg13_hv_nmos w=1u l=0.5u
XMkick c2 sense replica vcc sg13_hv_pmos w=8u l=0.5u ; PMOS, so that it still conducts near the replica level
XMreplica replica replica sreplica vcc sg13_hv_pmos w=160u l=1u ; four output units, for a fast pull
XRreplica vcc sreplica vss rppd w=4u l=10u b=0 ; same degeneration as Mo
XMsink replica kick ssink vss sg13_hv_nmos w=8u l=1u ; on only while kicking
XMkon ssink pdb rsink vss sg13_hv_nmos w=8u l=1u ; cuts the sink in power-down
XRsink rsink vss vss rppd w=2u l=24u b=0 ; about 280 uA while kicking

* Wake precharge
* The lines of the gain chain and the boost drive a few pF of tail gates each, which their 50 uA
* would take 60 to 100 ns to charge at ss_cold after the core has started. ib_gm comes up first
* and is left out. While pd is low and a line is below its threshold, a follower from vcc charges
* it in about 10 ns. The detector is a copy of the receiving
* reference, so it passes 50 uA at the line's final level against the 20 uA pull-up. The
* follower turns off about 0.1 V below that level, and the reference current does the rest.
* In power-down the detector node is held low, so the followers are off.
XMpre_in vcc det_in ib_in vss sg13_hv_nmos w=4u l=0.5u ; la_input's input tail reference, 3 pF of tail gate
XMdet_in det_in ib_in vss vss sg13_hv_nmos w=10u l=1u ng=2 ; copy of the reference
XMpu_in det_in pd vcc vcc sg13_hv_pmos w=1u l=2u ; about 20 uA while pd is low
XMrst_in det_in pd vss vss sg13_hv_nmos w=1u l=0.5u ; holds the follower off in power-down
XMpre_inj vcc det_inj ib_inj vss sg13_hv_nmos w=4u l=0.5u ; la_input's injection reference, 2.4 pF
XMdet_inj det_inj ib_inj vss vss sg13_hv_nmos w=20u l=1u ng=4 ; copy of the reference
XMpu_inj det_inj pd vcc vcc sg13_hv_pmos w=1u l=2u ; about 20 uA while pd is low
XMrst_inj det_inj pd vss vss sg13_hv_nmos w=1u l=0.5u ; holds the follower off in power-down
XMpre_ef1 vcc det_ef1 ib_ef1 vss sg13_hv_nmos w=4u l=0.5u ; g1's follower reference, 3 pF
XMdet_ef1 det_ef1 ib_ef1 vss vss sg13_hv_nmos w=10u l=1u ng=2 ; copy of the reference
XMpu_ef1 det_ef1 pd vcc vcc sg13_hv_pmos w=1u l=2u ; about 20 uA while pd is low
XMrst_ef1 det_ef1 pd vss vss sg13_hv_nmos w=1u l=0.5u ; holds the follower off in power-down
XMpre_cml1 vcc det_cml1 ib_cml1 vss sg13_hv_nmos w=8u l=0.5u ; g1's pair tail reference, 6 pF
XMdet_cml1 det_cml1 ib_cml1 vss vss sg13_hv_nmos w=15u l=1u ng=3 ; copy of the reference
XMpu_cml1 det_cml1 pd vcc vcc sg13_hv_pmos w=1u l=2u ; about 20 uA while pd is low
XMrst_cml1 det_cml1 pd vss vss sg13_hv_nmos w=1u l=0.5u ; holds the follower off in power-down
XMpre_ef2 vcc det_ef2 ib_ef2 vss sg13_hv_nmos w=4u l=0.5u ; g2's follower reference, 3 pF
XMdet_ef2 det_ef2 ib_ef2 vss vss sg13_hv_nmos w=10u l=1u ng=2 ; copy of the reference
XMpu_ef2 det_ef2 pd vcc vcc sg13_hv_pmos w=1u l=2u ; about 20 uA while pd is low
XMrst_ef2 det_ef2 pd vss vss sg13_hv_nmos w=1u l=0.5u ; holds the follower off in power-down
XMpre_cml2 vcc det_cml2 ib_cml2 vss sg13_hv_nmos w=8u l=0.5u ; g2's pair tail reference, 6 pF
XMdet_cml2 det_cml2 ib_cml2 vss vss sg13_hv_nmos w=15u l=1u ng=3 ; copy of the reference
XMpu_cml2 det_cml2 pd vcc vcc sg13_hv_pmos w=1u l=2u ; about 20 uA while pd is low
XMrst_cml2 det_cml2 pd vss vss sg13_hv_nmos w=1u l=0.5u ; holds the follower off in power-down
XMpre_drv vcc det_drv ib_drv vss sg13_hv_nmos w=6u l=0.5u ; the driver's tail reference, 4.2 pF
XMdet_drv det_drv ib_drv vss vss sg13_hv_nmos w=7.5u l=0.5u ng=3 ; copy of the reference
XMpu_drv det_drv pd vcc vcc sg13_hv_pmos w=1u l=2u ; about 20 uA while pd is low
XMrst_drv det_drv pd vss vss sg13_hv_nmos w=1u l=0.5u ; holds the follower off in power-down
XMpre_boost vcc det_boost ib_boost vss sg13_hv_nmos w=6u l=0.5u ; the boost's reference, 4.7 pF
XMdet_boost det_boost ib_boost vss vss sg13_hv_nmos w=20u l=2u ng=4 ; copy of the reference
XMpu_boost det_boost pd vcc vcc sg13_hv_pmos w=1u l=2u ; about 20 uA while pd is low
XMrst_boost det_boost pd vss vss sg13_hv_nmos w=1u l=0.5u ; holds the follower off in power-down

* Power-down
XMoff_vc vc pdb vcc vcc sg13_hv_pmos w=1u l=0.5u ; small, only holds gate lines at vcc
XMoff_vp1 vp1 pdb vcc vcc sg13_hv_pmos w=1u l=0.5u
XMoff_vp3 vp3 pdb vcc vcc sg13_hv_pmos w=1u l=0.5u
XMoff_vbg vbg pd vss vss sg13_hv_nmos w=1u l=0.5u ; small, Rc already discharges VBG
XMoff_in ib_in pd vss vss sg13_hv_nmos w=1u l=0.5u ; pin clamps, only hold the receiving diodes off
XMoff_inj ib_inj pd vss vss sg13_hv_nmos w=1u l=0.5u
XMoff_ef1 ib_ef1 pd vss vss sg13_hv_nmos w=1u l=0.5u
XMoff_cml1 ib_cml1 pd vss vss sg13_hv_nmos w=1u l=0.5u
XMoff_ef2 ib_ef2 pd vss vss sg13_hv_nmos w=1u l=0.5u
XMoff_cml2 ib_cml2 pd vss vss sg13_hv_nmos w=1u l=0.5u
XMoff_drv ib_drv pd vss vss sg13_hv_nmos w=1u l=0.5u
XMoff_gm ib_gm pd vss vss sg13_hv_nmos w=1u l=0.5u
XMoff_boost ib_boost pd vss vss sg13_hv_nmos w=1u l=0.5u
.ends
