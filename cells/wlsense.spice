* ============================================================================
* wlsense.spice  far-end wordline detector for the sense interlock
* ============================================================================

.subckt wlsense wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15 pch_n wl_ok vdd vss

* ---------------------------------------------------------------- dynamic NOR8 pair
* Precharged with the bitlines while pch_n is low. One far wordline end
* discharges its half, so wl_ok rises only once a real wordline has reached
* the array's far edge. Two halves of eight halve the drain load on each
* node. 1.26 um inputs add about 2 fF to a wordline.
xn0   dyn_lo  wlf0   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn1   dyn_lo  wlf1   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn2   dyn_lo  wlf2   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn3   dyn_lo  wlf3   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn4   dyn_lo  wlf4   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn5   dyn_lo  wlf5   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn6   dyn_lo  wlf6   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn7   dyn_lo  wlf7   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn8   dyn_hi  wlf8   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn9   dyn_hi  wlf9   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn10  dyn_hi  wlf10  vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn11  dyn_hi  wlf11  vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn12  dyn_hi  wlf12  vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn13  dyn_hi  wlf13  vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn14  dyn_hi  wlf14  vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xn15  dyn_hi  wlf15  vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

* precharge and keepers
* The keepers hold both halves against their off inputs at ff_hot until a
* wordline arrives. After that the idle half floats for the rest of the
* high phase, which costs it tens of millivolts at ff_hot.
xprelo  dyn_lo  pch_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprehi  dyn_hi  pch_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeeplo dyn_lo  wl_ok  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeephi dyn_hi  wl_ok  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- output NAND2
* Skewed high, so wl_ok rises while its half is still falling. The drawn
* macro loads wl_ok with about 50 fF (21 fF of top-level wire, the track
* through ctrl and two fingers of each NAND4 input), which took 0.24 ns at
* ss_cold through 2.52/0.15 um. Each PMOS is 5.04/0.18 um: it is off at
* rest, and at 0.18 um it leaks about 4.8 nA/um at ff_hot against 90. The
* NMOS share the gate columns, so they are 0.18 um long too.
xop1    wl_ok   dyn_lo vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xop2    wl_ok   dyn_hi vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon1    wl_ok   dyn_lo mid  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.126  pd=2.26 ps=1.98
xon2    mid     dyn_hi vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.126  as=0.2436 pd=1.98 ps=2.26

.ends wlsense
