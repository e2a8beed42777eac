.subckt vdet vstore vss trim2 trim1 trim0 pwr_off v_ok stop

* reference
* the native device at zero vgs feeds the thick-oxide diode; the size ratio sets the tc.
* each device is two in series, two such pairs in parallel, for four mismatch draws;
* m=2 doubles the current, so that vref settles within a millisecond at the slow corner
xref_ta vstore vref rtm1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  $ zero-vgs source
xref_tb rtm1 vref vref vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xref_tc vstore vref rtm2 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xref_td rtm2 vref vref vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xref_ba vref vref rbm1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2  $ diode
xref_bb rbm1 vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xref_bc vref vref rbm2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xref_bd rbm2 vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* the comparator gates couple the moving tail nodes into vref, which nothing holds but
* the diode's conductance, so the capacitor holds it while the taps move
xref_c vref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* bias
* beta multiplier: the long triode pmos sets the current from mobility and the full
* gate drive of vstore, so it spreads about 1.3 times over the corners, where a
* subthreshold current spreads a hundred times. the comparator tails and their
* hysteresis units share its bottom node bs, so the resistor carries their current too.
xbi_r1 br1 vss vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ resistor
xbi_r2 br2 vss br1 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r3 br3 vss br2 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r4 br4 vss br3 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r5 br5 vss br4 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r6 br6 vss br5 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r7 br7 vss br6 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r8 br8 vss br7 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r9 br9 vss br8 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r10 br10 vss br9 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r11 br11 vss br10 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r12 br12 vss br11 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r13 br13 vss br12 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r14 br14 vss br13 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r15 br15 vss br14 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r16 br16 vss br15 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r17 br17 vss br16 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r18 br18 vss br17 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r19 br19 vss br18 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r20 br20 vss br19 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r21 br21 vss br20 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r22 br22 vss br21 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r23 br23 vss br22 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r24 br24 vss br23 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r25 br25 vss br24 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r26 br26 vss br25 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r27 br27 vss br26 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_r28 bs vss br27 vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi_pa bp bp vstore vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
xbi_pb bn bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xbi_na bp bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xbi_nb bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xbi_c bp vstore sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ holds vsg on a supply edge

* bias start-up
* the multiplier also rests at zero current. a native device at zero vgs feeds bn a small
* current, so that state never holds; after a supply step start pulls bp down
xbi_s vstore bn bn vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference start-up and hold
* su is pulled up by a quarter of the reference current and pulled down by a copy of the
* diode, so it falls once vref is within about n*ut*ln2 of its level; the series nmos on
* a divider tap lets go of it again when vstore falls below about half a volt. while su is high,
* start pulls vref up from vstore, so that vref settles from above, and kicks the bias.
xsu_na vstore su sun vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_nb sun su su vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_ra su vref sur1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2  $ copy of the diode
xsu_rb sur1 vref sur vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xsu_rc su vref sur2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xsu_rd sur2 vref sur vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xsu_s sur d11 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_c vstore su sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ a supply step raises su at once
xsu_an sub su vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_ap sub su vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_fn start sub vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_fp start sub vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_v vstore start vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls vref up
xsu_k bp start vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ kicks the bias
* hold rises with su and falls through a bias-limited nmos some tens of
* microseconds later, so that the bias and the comparators settle before the outputs go
xho_n hold sub hn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xho_l hn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ limiter
xho_p hold sub vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, its leakage must lose to the limiter at 70 c
xho_c vstore hold sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ a supply edge lifts hold at once
xho_bn holdb hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold falls slowly, so holdb's pull-up draws from a limiter; without it the inverter
* crowbarred each time the detector came up (doc/failures.rst)
xho_bl hbl bp vstore vstore sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ limiter, 8 units' w/l
xho_bp holdb hold hbl vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xho_bc holdb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* divider
* dynamic-threshold nmos units, body on gate and drain, each in its own p-well.
* a unit is two elements; a trim unit of k elements moves the trips by n*ut*ln(k/2)
xdv_ua vstore vstore dtop vstore sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit
xdv_ub vstore vstore dtop vstore sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* trim units
xdv_t0a dtop dtop dt0 dtop sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ bit 0, 4 to 10 elements
xdv_t0b dtop dtop dt0 dtop sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t0c dtop dtop dt0 dtop sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t0d dtop dtop dt0 dtop sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t0fa sw0 dtop dt0 dtop sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ finger
xdv_t0fb sw0 dtop dt0 dtop sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t0fc sw0 dtop dt0 dtop sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t0fd sw0 dtop dt0 dtop sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t0fe sw0 dtop dt0 dtop sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t0ff sw0 dtop dt0 dtop sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t0s sw0 trim0 dtop dtop sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv_t1a dt0 dt0 dt1 dt0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ bit 1, 1 to 6
xdv_t1fa sw1 dt0 dt1 dt0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ finger
xdv_t1fb sw1 dt0 dt1 dt0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t1fc sw1 dt0 dt1 dt0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t1fd sw1 dt0 dt1 dt0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t1fe sw1 dt0 dt1 dt0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t1s sw1 trim1 dt0 dt0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv_t2a dt1 dt1 dt2 dt1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ bit 2, two units of 1 to 6
xdv_t2fa sw2 dt1 dt2 dt1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ finger
xdv_t2fb sw2 dt1 dt2 dt1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t2fc sw2 dt1 dt2 dt1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t2fd sw2 dt1 dt2 dt1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t2fe sw2 dt1 dt2 dt1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t2s sw2 trim2 dt1 dt1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv_t3a dt2 dt2 dt3 dt2 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t3fa sw3 dt2 dt3 dt2 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ finger
xdv_t3fb sw3 dt2 dt3 dt2 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t3fc sw3 dt2 dt3 dt2 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t3fd sw3 dt2 dt3 dt2 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t3fe sw3 dt2 dt3 dt2 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_t3s sw3 trim2 dt2 dt2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower units, v_ok tap d5, stop tap d4
xdv_12a dt3 dt3 d11 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_12b dt3 dt3 d11 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_11a d11 d11 d10 d11 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_11b d11 d11 d10 d11 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_10a d10 d10 d9 d10 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_10b d10 d10 d9 d10 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_9a d9 d9 d8 d9 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_9b d9 d9 d8 d9 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_8a d8 d8 d7 d8 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_8b d8 d8 d7 d8 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_7a d7 d7 d6 d7 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_7b d7 d7 d6 d7 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_6a d6 d6 d5 d6 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_6b d6 d6 d5 d6 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_5a d5 d5 d4 d5 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_5b d5 d5 d4 d5 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_4a d4 d4 d3 d4 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_4b d4 d4 d3 d4 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_3a d3 d3 d2 d3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_3b d3 d3 d2 d3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_2a d2 d2 d1 d2 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_2b d2 d2 d1 d2 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_1a d1 d1 vss d1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_1b d1 d1 vss d1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* well junctions, estimated. the upper units share a deep n-well on vstore (p-well
* junction to vstore), the lower units each sit in a deep n-well tied to their own
* p-well (junction to vss). each is balanced by a mim to the other rail in the ratio
* of the node's place in the divider, so that a supply step lands every node on its share
cpw_dtop dtop vstore 120f
cpw_dt0 dt0 vstore 75f
cpw_dt1 dt1 vstore 75f
cpw_dt2 dt2 vstore 75f
cpw_dt3 dt3 vstore 25f
cpw_d11 d11 vstore 25f
cpw_d10 d10 vstore 25f
cpw_d9 d9 vstore 25f
cnw_d8 d8 vss 40f
cnw_d7 d7 vss 40f
cnw_d6 d6 vss 40f
cnw_d5 d5 vss 40f
cnw_d4 d4 vss 40f
cnw_d3 d3 vss 40f
cnw_d2 d2 vss 40f
cnw_d1 d1 vss 40f
xbal_dtop dtop vss sky130_fd_pr__cap_mim_m3_1 w=1.94 l=1.94
xbal_dt0 dt0 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xbal_dt1 dt1 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xbal_dt2 dt2 vss sky130_fd_pr__cap_mim_m3_1 w=3.40 l=3.40
xbal_dt3 dt3 vss sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28
xbal_d11 d11 vss sky130_fd_pr__cap_mim_m3_1 w=2.61 l=2.61
xbal_d10 d10 vss sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96
xbal_d9 d9 vss sky130_fd_pr__cap_mim_m3_1 w=3.33 l=3.33
xbal_d8 vstore d8 sky130_fd_pr__cap_mim_m3_1 w=4.22 l=4.22
xbal_d7 vstore d7 sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74
xbal_d6 vstore d6 sky130_fd_pr__cap_mim_m3_1 w=3.30 l=3.30
xbal_d5 vstore d5 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
xbal_d4 vstore d4 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
xbal_d3 vstore d3 sky130_fd_pr__cap_mim_m3_1 w=2.07 l=2.07
xbal_d2 vstore d2 sky130_fd_pr__cap_mim_m3_1 w=1.63 l=1.63
xbal_d1 vstore d1 sky130_fd_pr__cap_mim_m3_1 w=1.12 l=1.12

* unit capacitors
* equal capacitors across the units make the divider ratio hold on fast edges and
* ripple too, because the units themselves settle slowly at the slow corner
xdv_c17 vstore dtop sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c16 dtop dt0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c15 dt0 dt1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c14 dt1 dt2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c13 dt2 dt3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c12 dt3 d11 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c11 d11 d10 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c10 d10 d9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c9 d9 d8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c8 d8 d7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c7 d7 d6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c6 d6 d5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c5 d5 d4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c4 d4 d3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c3 d3 d2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c2 d2 d1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_k5 d5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ balances the comparator gate on a fast step
xdv_k4 d4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* v_ok comparator
xok_t1 okc bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail
xok_t2 okc bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_t3 okc bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_t4 okc bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_t5 okc bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_t6 okc bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_t7 okc bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_t8 okc bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_t9 okc bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_in okp d5 okc okc sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_rf okm vref okc okc sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_md okm okm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_mo okp okm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hysteresis: while below, units of the tail current push okp up
xok_h1 okh bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_h2 okh bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_hs okp okg okh vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ plain vt: off, it must not leak the step at 70 c
* second stage
xok_gn okg okp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_gl okg bp vstore vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4  $ load
xok_gc okg hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ held at below
cw_okp okp vss 2f
cw_okm okm vss 2f
cw_okg okg vss 2f

* stop comparator
xst_t stc bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32  $ tail
xst_in stp d4 stc stc sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst_rf stm vref stc stc sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst_md stm stm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst_mo stp stm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hysteresis: while below, units of the tail current push stp up
xst_h sth bp bs vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xst_hs stp stg sth vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ plain vt: off, it must not leak the step at 70 c
* second stage
xst_gn stg stp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst_gl stg bp vstore vstore sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8  $ load, sets how soon stop follows a rising store
xst_gc stg hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ held at below
cw_stp stp vss 2f
cw_stm stm vss 2f
cw_stg stg vss 2f

* v_ok, held high by pwr_off
* okg and stg move slowly through their bias-limited loads, so each drives a gate whose
* opposite device is limited: the nmos pulls down at once from a low threshold, and the
* pull-up, on a fall of the store only, draws from a limiter of 32 units
xok_nn1 v_okb okg okn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xok_nn3 okn holdb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xok_nn2 v_okb pwr_off vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xok_bl oky bp vstore vstore sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ limiter, short: its gate area loads the bias line
xok_np1 okx pwr_off oky vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, pwr_off may sit below vstore
xok_np2 v_okb okg okx vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt, so that v_okb follows a falling store while the bias fades
xok_np3 v_okb holdb vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ past the limiter: while held, vstore is low and the bias gone
xok_bk vstore v_okb sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ holds v_ok low through a supply edge
* as stop: v_okb falls at once and the plain pmos lifts v_ok. the plain pmos is off
* before v_okb reaches much past the lvt nmos's threshold, so the two overlap only
* over some tenths of a volt of v_okb's limited rise
xok_op v_ok v_okb vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_on v_ok v_okb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_oh v_ok hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds v_ok low where the bias has gone

* stop output
* stop rises when stg passes the threshold of a small nmos, so its rise does not wait for
* a bias-limited slew; the pull-up of stb, used when the store falls, draws from a
* limiter, so that inverter passes no more than the limiter while stg sits between the
* rails. stb carries no capacitor, so it crosses the final inverter's overlap, plain pmos
* against lvt nmos, in well under a microsecond, and stop falls as fast as it rises
xst_bn stb stg stn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, stg's load is slow
xst_bh stn holdb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst_bl stl bp vstore vstore sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ limiter, short, as for v_ok
xst_bp stb stg stl vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ plain vt: off while stg sits a little under vstore
xst_bq stb holdb vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst_op stop stb vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives the route at once
xst_on stop stb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst_oh stop hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds stop low on a supply step, before the bias has come up
cw_stop stop vss 30f  $ route to ring7
.ends
