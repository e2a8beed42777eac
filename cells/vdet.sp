.subckt vdet vstore vss trim2 trim1 trim0 pwr_off v_ok stop

* reference
* the native device at zero vgs feeds the thick-oxide diode; the size ratio sets the tc.
* each device is two in series, two such pairs in parallel, for four mismatch draws
xref_ta vstore vref rtm1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ zero-vgs source
xref_tb rtm1 vref vref vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_tc vstore vref rtm2 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_td rtm2 vref vref vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_ba vref vref rbm1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode
xref_bb rbm1 vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_bc vref vref rbm2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_bd rbm2 vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a supply step lifts vref a little above its level, then the diode pulls it down
xref_c vstore vref sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xref_cd vref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bias
* a replica of the reference feeds the mirrors, so that no drain edge couples into vref
xbi_ta vstore vbn vbn vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbi_tb vstore vbn vbn vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbi_ba vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi_bb vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi_sa vbp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the reference
xbi_sb vbp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbi_pd vbp vbp vstore vstore sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold vbp low on a fast supply step, so that the mirrors start at full current
* and the diode settles vbp from below
xbi_c vbp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* divider
* 17 dynamic-threshold nmos units, body on gate and drain, each in its own p-well.
* at this bias the lvt nmos spreads ten times less over the corners than the pmos.
* a unit is two elements; a trim or hysteresis unit of k elements moves the trips
* by n*ut*ln(k/2)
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

* hysteresis units, switched by the second stages so that they regenerate
xdv_hva dt3 dt3 dh1 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ v_ok, 1 to 9
xdv_hvfa swh dt3 dh1 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ finger
xdv_hvfb swh dt3 dh1 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_hvfc swh dt3 dh1 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_hvfd swh dt3 dh1 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_hvfe swh dt3 dh1 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_hvff swh dt3 dh1 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_hvfg swh dt3 dh1 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_hvfh swh dt3 dh1 dt3 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_hvs swh okg dt3 dt3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv_hsa dh1 dh1 dh2 dh1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ stop, 1 to 3
xdv_hsfa sws dh1 dh2 dh1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ finger
xdv_hsfb sws dh1 dh2 dh1 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_hss sws stg dh1 dh1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower units, v_ok tap d5, stop tap d4
xdv_10a dh2 dh2 d9 dh2 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdv_10b dh2 dh2 d9 dh2 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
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
cpw_dt3 dt3 vstore 110f
cpw_dh1 dh1 vstore 40f
cpw_dh2 dh2 vstore 25f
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
xbal_dt3 dt3 vss sky130_fd_pr__cap_mim_m3_1 w=4.79 l=4.79
xbal_dh1 dh1 vss sky130_fd_pr__cap_mim_m3_1 w=3.30 l=3.30
xbal_dh2 dh2 vss sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96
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
xdv_c12 dt3 dh1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c11 dh1 dh2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdv_c10 dh2 d9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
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
xok_tail okc vbp vstore vstore sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the bias
xok_in okm d5 okc okc sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xok_rf okp vref okc okc sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xok_md okm okm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_mo okp okm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a supply step turns the mirror on at once, which holds okp low until the diode settles
xok_mc vstore okm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xok_gn okg okp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_gp okg vbp vstore vstore sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the second stage and v_okb start high on a fast supply step
xok_gc vstore okg sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* v_ok logic, held high by pwr_off
* long devices in the logic: at l=1 the nmos is the stronger one near 0.1 V, which holds
* the outputs low at low supply
* every pull-up runs through a limiter at a few times the bias, so that slow edges draw no crowbar current
xok_an oka okg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xok_ap oka okg okal vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_al okal vbp vstore vstore sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ limiter
xok_nn1 v_okb oka vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xok_nn2 v_okb pwr_off vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xok_np1 okx pwr_off okbl vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, pwr_off may sit below vstore
xok_np2 v_okb oka okx vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_bl okbl vbp vstore vstore sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ limiter
xok_bc vstore v_okb sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xok_on v_ok v_okb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xok_op v_ok v_okb okol vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_cn1 v_ok okg okcl vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ clamp at low supply
xok_cn2 okcl v_okb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xok_ol okol vbp vstore vstore sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ limiter, drives the load

* stop comparator
xst_tail stc vbp vstore vstore sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst_in stm d4 stc stc sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst_rf stp vref stc stc sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst_md stm stm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst_mo stp stm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst_mc vstore stm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xst_gn stg stp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst_gp stg vbp vstore vstore sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst_gc vstore stg sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ starts high on a fast step

* stop output
xst_on stop stg vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xst_op stop stg stol vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst_ol stol vbp vstore vstore sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ limiter
.ends
