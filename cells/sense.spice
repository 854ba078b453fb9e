* ============================================================================
* sense.spice  StrongARM sense amplifier, SR latch and output buffer
* ============================================================================

.subckt sense bl blb sae rst dout vdd vss

* ---------------------------------------------------------------- strongarm
* tail, kept small for the kickback and the sae load
xtail  tail sae  vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* input pair, 1.2 um2 each: 3.9 mV sigma per device, about 10 fF on the bitline
xinp   ia   bl   tail vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.4  ad=0.87   as=0.87   pd=6.58  ps=6.58
xinn   ib   blb  tail vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.4  ad=0.87   as=0.87   pd=6.58  ps=6.58

* Vt mismatch of the NMOS latch pair reaches the input almost one to one,
* because the input pair is in triode by the time the latch conducts at a
* vdd common mode. It is sized like a second input pair for that reason.
xlna   la   lb   ia   vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.2  ad=1.74   as=1.74   pd=12.58 ps=12.58
xlnb   lb   la   ib   vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.2  ad=1.74   as=1.74   pd=12.58 ps=12.58

* PMOS latch pair, little effect on offset
xlpa   la   lb   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xlpb   lb   la   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* reset, minimum for the sae load
xrla   la   sae  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
xrlb   lb   sae  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
xria   ia   sae  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
xrib   ib   sae  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42

* In reset the latch pair still conducts the current that charges the tail,
* so la and lb keep a few millivolts of the last decision. The equalizer
* removes that memory, which otherwise showed as 11 mV of hysteresis at
* ss_cold.
xeq    la   sae  lb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42

* ---------------------------------------------------------------- sr latch
* q = nand(la, qb), qb = nand(lb, q)
* la and lb drive the bottom of each NMOS stack, so both see the same gate
* load whatever the stored state. Static PMOS are at L = 0.18, because a
* 0.15 um PFET leaks 90 nA/um at ff_hot (devices.csv).
xsqp1  q    la   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsqp2  q    qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsqn1  q    qb   sq   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126  pd=2.26  ps=1.98
xsqn2  sq   la   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063  as=0.1218 pd=1.14  ps=1.42
xsbp1  qb   lb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsbp2  qb   q    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsbn1  qb   q    sqb  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126  pd=2.26  ps=1.98
xsbn2  sqb  lb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063  as=0.1218 pd=1.14  ps=1.42

* ---------------------------------------------------------------- output buffer
* 3 x minimum inverter (gates.csv) into a flip-flop input and 20 fF of routing
xbfp   dout qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xbfn   dout qb   vss  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1

* ---------------------------------------------------------------- isolation
* In sleep vdd is the gated periphery supply, so the buffer cannot hold
* dout. rst is high from the sleep rise until the supply is back on wake.
* The clamp holds dout low, and the reset holds q low, so the latch comes
* up with dout low and keeps it until the first read. Both are off and
* small otherwise.
xiso   dout rst  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrst   q    rst  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends sense
