* ============================================================================
* doutload.spice  next-stage load on each data output
* ============================================================================

* A flip-flop input and 20 fF of routing
.subckt doutload in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire in vss 20f
.ends doutload
