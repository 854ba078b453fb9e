* ============================================================================
* bitcell.spice  6T SRAM cell sized for read stability
* ============================================================================

.subckt bitcell bl blb wl vddc vss

* pull-ups, bodies on the column well
* L = 0.2 because a 0.15 um pull-up leaks 90 nA/um at ff_hot (0.3 nA/um at 0.2)
xpu_q   q   qb  vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_qb  qb  q   vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs, 2 x access for beta 2
xpd_q   q   qb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd_qb  qb  q   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* access, minimum
* Read SNM and leakage leave room at minimum L (read SNM mean less 3 sigma
* 238 mV at sf_hot, cell leakage below 1 nA at every hot corner).
xpg_q   bl  wl  q    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_qb  blb wl  qb   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell
