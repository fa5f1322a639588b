.subckt bias iref vb1 vb2 vcas vcas2 glim goff vb1r vb2r vb1s vb2s pd pdb qc vdd vss

* iref sink and nmos mirror
xmn_ref1 iref iref vss vss sg13_hv_nmos w=2u l=1u $ 10 ua unit, small gate so iref charges the mirror quickly
xmn_ref2 iref iref vss vss sg13_hv_nmos w=2u l=1u
xmn_feed1 pg iref vss vss sg13_hv_nmos w=2u l=1u $ five units feed the 50 ua pmos diode
xmn_feed2 pg iref vss vss sg13_hv_nmos w=2u l=1u
xmn_feed3 pg iref vss vss sg13_hv_nmos w=2u l=1u
xmn_feed4 pg iref vss vss sg13_hv_nmos w=2u l=1u
xmn_feed5 pg iref vss vss sg13_hv_nmos w=2u l=1u
xmn_vr1 t1 iref vss vss sg13_hv_nmos w=10u l=1u ng=5 $ five units, 50 ua through the cascode level shift
xmn_vr2 t2 iref vss vss sg13_hv_nmos w=10u l=1u ng=5

* pmos mirror, 50 ua unit
xmp_diode pg pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_line1a c1 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_line1b c1 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_line1c c1 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_line1d c1 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_line2a c2 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_line2b c2 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_line2c c2 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_line2d c2 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_line2e c2 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2

* wake kicks
* When pd falls, these caps pull pg and iref most of the way to their active levels.
* The mirror would otherwise need about 10 ns at 20 ua before the lines start to charge.
xckpg pg pd cap_cmim w=14u l=14u $ 0.3 pf, lands pg above its final value at every corner
xckir iref pdb cap_cmim w=8u l=8u $ 0.1 pf, lands iref just below its final value

* line 1 reference
xqr1 k1 br1 er1 vss npn13G2 Nx=1 $ one emitter against twenty in the stages
xqk1 c1 vcr k1 vss npn13G2 Nx=1 $ cascode on vcas copies the stage vce
xre1_1 er1 er1_1 vss rsil w=2u l=20u $ ten copies of the stage emitter resistor
xre1_2 er1_1 er1_2 vss rsil w=2u l=20u
xre1_3 er1_2 er1_3 vss rsil w=2u l=20u
xre1_4 er1_3 er1_4 vss rsil w=2u l=20u
xre1_5 er1_4 er1_5 vss rsil w=2u l=20u
xre1_6 er1_5 er1_6 vss rsil w=2u l=20u
xre1_7 er1_6 er1_7 vss rsil w=2u l=20u
xre1_8 er1_7 er1_8 vss rsil w=2u l=20u
xre1_9 er1_8 er1_9 vss rsil w=2u l=20u
xre1_10 er1_9 vss vss rsil w=2u l=20u

* line 1 reference base feed
xfd1_1 vb1s fd1_1 vss rppd w=0.5u l=10u $ ten copies of the stage q1 base feed
xfd1_2 fd1_1 fd1_2 vss rppd w=0.5u l=10u
xfd1_3 fd1_2 fd1_3 vss rppd w=0.5u l=10u
xfd1_4 fd1_3 fd1_4 vss rppd w=0.5u l=10u
xfd1_5 fd1_4 fd1_5 vss rppd w=0.5u l=10u
xfd1_6 fd1_5 fd1_6 vss rppd w=0.5u l=10u
xfd1_7 fd1_6 fd1_7 vss rppd w=0.5u l=10u
xfd1_8 fd1_7 fd1_8 vss rppd w=0.5u l=10u
xfd1_9 fd1_8 fd1_9 vss rppd w=0.5u l=10u
xfd1_10 fd1_9 br1 vss rppd w=0.5u l=10u
xcm1 br1 c1 cap_cmim w=7u l=7u $ half of line 2, the degenerated reference needs the faster loop

* line 1 loop helper
xra1 c1 a1 vss rppd w=0.5u l=39u $ same as xrf1, so both helpers see the same base drop
xca1 a1 vss cap_cmim w=8u l=8u $ 0.1 pf, soaks the switch charge that lands on a1
xqh1a h1 a1 vb1r vss npn13G2 Nx=10 $ low density, vbe near 0.6 v hot
xrbl1a vb1r vss vss rppd w=0.5u l=64u $ 30 ua

* line 1 driver
xrf1 c1 f1 vss rppd w=0.5u l=39u $ 20 k with 1.7 pf gives 34 ns
xcf1 f1 vss cap_cmim w=33.7u l=33.7u
xqh1b h1 f1 vb1 vss npn13G2 Nx=10
xrbl1b vb1 vss vss rppd w=0.5u l=64u $ 30 ua, q1 is degenerated so its line tolerates the larger vbe offset
xcl1 vb1 vss cap_cmim w=18u l=18u $ 0.5 pf rf bypass

* line 1 helper collectors
xmp_h1 hs1 pd vdd vdd sg13_hv_pmos w=10u l=0.45u
xrc1 hs1 h1 vss rppd w=0.5u l=4u $ shared collector keeps both helper vce equal

* line 1 quick charge
* The pulse shorts xra1 as well as xrf1. Both base drops then vanish together, so f1 already
* sits at its final value when the switches open and the loop alone restores c1.
xmq1 c1 qcb f1 vdd sg13_hv_pmos w=8u l=0.45u $ about 2 k, damps the loop with xcf1 on c1
xmqa1 c1 qcb a1 vdd sg13_hv_pmos w=8u l=0.45u
xmqd1 f1 qc f1 vdd sg13_hv_pmos w=5.2u l=0.45u $ dummy, takes back the channel charge
xmqad1 a1 qc a1 vdd sg13_hv_pmos w=5.6u l=0.45u $ dummy

* line 2 reference
xqr2 k2 br2 vss vss npn13G2 Nx=1
xqk2 c2 vcr k2 vss npn13G2 Nx=1

* line 2 reference base feed
xfd2_1 vb2s fd2_1 vss rppd w=0.5u l=4u $ ten copies of the stage q2 base feed
xfd2_2 fd2_1 fd2_2 vss rppd w=0.5u l=4u
xfd2_3 fd2_2 fd2_3 vss rppd w=0.5u l=4u
xfd2_4 fd2_3 fd2_4 vss rppd w=0.5u l=4u
xfd2_5 fd2_4 fd2_5 vss rppd w=0.5u l=4u
xfd2_6 fd2_5 fd2_6 vss rppd w=0.5u l=4u
xfd2_7 fd2_6 fd2_7 vss rppd w=0.5u l=4u
xfd2_8 fd2_7 fd2_8 vss rppd w=0.5u l=4u
xfd2_9 fd2_8 fd2_9 vss rppd w=0.5u l=4u
xfd2_10 fd2_9 br2 vss rppd w=0.5u l=4u
xcm2 br2 c2 cap_cmim w=10u l=10u

* line 2 loop helper
xra2 c2 a2 vss rppd w=0.5u l=34u
xqh2a h2 a2 vb2r vss npn13G2 Nx=10
xrbl2a vb2r vss vss rppd w=1u l=34u $ 95 ua

* line 2 driver
xrf2 c2 f2 vss rppd w=0.5u l=34u $ 17.4 k with 2 pf gives 35 ns
xcf2 f2 vss cap_cmim w=36.5u l=36.5u
xqh2b h2 f2 vb2 vss npn13G2 Nx=10
xrbl2b vb2 vss vss rppd w=1u l=34u $ 95 ua keeps the vbe offset from the stage base currents within 8 percent of ic(q2)
xcl2 vb2 vss cap_cmim w=18u l=18u

* line 2 helper collectors
xmp_h2 hs2 pd vdd vdd sg13_hv_pmos w=20u l=0.45u
xrc2 hs2 h2 vss rppd w=1u l=5u $ vce of both helpers 1.44 v at ff_hot

* line 2 quick charge
xmq2 c2 qcb f2 vdd sg13_hv_pmos w=8u l=0.45u
xmqa2 c2 qcb a2 vdd sg13_hv_pmos w=8u l=0.45u
xmqd2 f2 qc f2 vdd sg13_hv_pmos w=5.2u l=0.45u
xmqad2 a2 qc a2 vdd sg13_hv_pmos w=5.6u l=0.45u

* quick-charge gate
* The switch wells sit on vdd. A well on c1 or c2 couples the gate swing straight into the loop.
* The dummies take qc directly, because qcb lags it by one gate and the charge has to cancel within a fraction of a nanosecond.
xmn_qcb qcb qc vss vss sg13_hv_nmos w=2u l=0.45u
xmp_qcb qcb qc vdd vdd sg13_hv_pmos w=8u l=0.45u $ fast rise, the main switches open on this edge

* cascode lines
* Each line is a shunt of two stage-density junctions under a level shift, so that vcas follows
* vbe(q1) + vbe(q3) + ve1. The rsil part carries a reference-ratioed current as er1 does and follows
* ve1; the rppd part sets the headroom of q1 (x - b1) near 0.22 v at every corner.
xmp_feed1a vcas pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2 $ nine units, 200 ua in the stack at ss, -40 c, where the feed has 0.15 v
xmp_feed1b vcas pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_feed1c vcas pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_feed1d vcas pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_feed1e vcas pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_feed1f vcas pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_feed1g vcas pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_feed1h vcas pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_feed1i vcas pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xrs1 vcas s1 vss rsil w=0.5u l=200u $ 2.8 k, ve1 at 50 ua
xrp1 s1 t1 vss rppd w=0.5u l=8u $ 4.1 k
xqa1 vcas t1 m1 vss npn13G2 Nx=1 $ one emitter at about the current density of q1
xqb1 m1 m1 foot1 vss npn13G2 Nx=1
xmn_foot1 foot1 pdb vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ opens the stack in power-down, 15 to 35 mv on
xmp_feed2a vcas2 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2 $ four units, stage 2 draws only its cascode base current
xmp_feed2b vcas2 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_feed2c vcas2 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmp_feed2d vcas2 pg vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xrs2 vcas2 s2 vss rsil w=0.5u l=200u
xrp2 s2 t2 vss rppd w=0.5u l=10.5u $ 5.4 k, less feed current than line 1, 0.2 v of headroom at ff, 85 c
xqa2 vcas2 t2 m2 vss npn13G2 Nx=1
xqb2 m2 m2 foot2 vss npn13G2 Nx=1
xmn_foot2 foot2 pdb vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xmn_link vcas2 pd vcas vss sg13_hv_nmos w=1u l=0.45u $ the divider holds both lines in power-down

* steering switch limit
* A pmos diode from vcas carries one mirror unit; the enable's limiter, two and a half of these on
* the same source, lets gs draw about 30 ua from vcas while it ramps the steering bypass. Both sit
* near weak inversion, so that the limiter, in triode once gs has arrived, drops little of the
* steering pair's base current.
xmp_glim glim glim vcas vdd sg13_hv_pmos w=40u l=0.5u ng=4 $ source on vcas, as the limiter's
xmn_glim glim iref vss vss sg13_hv_nmos w=2u l=1u $ 10 ua unit, about 12 ua at its vds

* off level of both steering pairs
* One junction above vss while active, so the pairs sit 0.2 to 0.6 v reverse biased; in power-down
* the diode opens and the tap at the middle of the divider's lower leg holds the level at 0.3 vdd.
xmp_goff goff pg vdd vdd sg13_hv_pmos w=1.2u l=1u $ a tenth of a 50 ua unit
xqoff goff goff foff vss npn13G2 Nx=1 $ sinks the charge of a gstep fall
xmn_foff foff pdb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ opens the diode in power-down

* reference cascode base
* vcr hangs from vdd, not from vcas, and sits about 0.3 v below vcas, so the reference cascodes
* keep 0.3 v of vce at ff, 85 c. Hung from vcas it followed the stages' cascode base current
* down and let the bias latch with both lines high.
xmp_vcr vcs pd vdd vdd sg13_hv_pmos w=2u l=0.45u
xrvcr vcs vcr vss rppd w=0.5u l=122u $ 64 k
xmn_vcr vcr iref vss vss sg13_hv_nmos w=2u l=1u $ 10 ua unit, about 13 ua at its vds
xmn_vcroff vcr pd vss vss sg13_hv_nmos w=1u l=0.45u

* power-down clamps
xmp_pgoff pg pdb vdd vdd sg13_hv_pmos w=1u l=0.45u
xmn_irefoff iref pd vss vss sg13_hv_nmos w=1u l=0.45u
xmn_c1off c1 pd vss vss sg13_hv_nmos w=1u l=0.45u
xmn_c2off c2 pd vss vss sg13_hv_nmos w=1u l=0.45u
xmn_h1off h1 pd vss vss sg13_hv_nmos w=1u l=0.45u
xmn_h2off h2 pd vss vss sg13_hv_nmos w=1u l=0.45u

* power-down cascode divider
xrdt vdd vcas vss rhigh w=0.5u l=800u $ 2.6 m
xrdb1 vcas goff vss rhigh w=0.5u l=600u $ 1.95 m; with xrdb2, holds vcas at 0.6 vdd
xrdb2 goff db vss rhigh w=0.5u l=600u $ 1.95 m, the off level at 0.3 vdd; while active the leg is open and xrdb1 feeds the diode 0.7 ua
xmn_div db pd vss vss sg13_hv_nmos w=1u l=0.45u
.ends bias
