* SemBurstLimiter macro

* Channel with the offset loop open at vint
* vgm is the integrator side, vinj the injection side; semburst closes them.
.subckt semburst_open inp inn outp outn clear bw_switch pd vcc vddl vss vgmp vgmn vinjp vinjn

* control level shifters
Xls_pd pd pd_h pd_hb vddl vcc vss la_ls
Xls_clear clear clr clrb vddl vcc vss la_ls
Xls_bw bw_switch bw bwb vddl vcc vss la_ls

* references
Xbias ib_in ib_inj ib_ef1 ib_cml1 ib_ef2 ib_cml2 ib_drv ib_gm ib_boost pd_h pd_hb vcc vss la_bias

* signal chain
Xinput inp inn s1p s1n vinjp vinjn ib_in ib_inj vcc vss la_input
Xgain1 s1p s1n s2p s2n ib_ef1 ib_cml1 vcc vss la_gain
Xgain2 s2p s2n s3p s3n ib_ef2 ib_cml2 vcc vss la_gain
Xdriver s3p s3n outp outn ib_drv vcc vss la_driver

* offset integrator
Xgm outp outn vgmp vgmn vgmp vgmn bw bwb ib_gm vcc vss la_int_gm
Xhold vgmp vgmn clr clrb vcc vss la_int_hold
Xboost outp outn vgmp vgmn bw bwb pd_hb ib_boost vcc vss la_int_boost

* wire load estimates
Cw_s1p s1p vss 8f
Cw_s1n s1n vss 8f
Cw_s2p s2p vss 8f
Cw_s2n s2n vss 8f
Cw_s3p s3p vss 10f
Cw_s3n s3n vss 10f
Cw_outp outp vss 25f
Cw_outn outn vss 25f
Cw_vgmp vgmp vss 15f
Cw_vgmn vgmn vss 15f
Cw_clr clr vss 10f
Cw_clrb clrb vss 10f
Cw_bw bw vss 10f
Cw_bwb bwb vss 10f
Cw_pd pd_h vss 30f
Cw_pdb pd_hb vss 30f
Cw_ib_in ib_in vss 20f
Cw_ib_inj ib_inj vss 20f
Cw_ib_ef1 ib_ef1 vss 20f
Cw_ib_cml1 ib_cml1 vss 20f
Cw_ib_ef2 ib_ef2 vss 20f
Cw_ib_cml2 ib_cml2 vss 20f
Cw_ib_drv ib_drv vss 20f
Cw_ib_gm ib_gm vss 20f
Cw_ib_boost ib_boost vss 20f
.ends semburst_open

.subckt semburst inp inn outp outn clear bw_switch pd vcc vddl vss
Xcore inp inn outp outn clear bw_switch pd vcc vddl vss vintp vintn vintp vintn semburst_open
.ends semburst
