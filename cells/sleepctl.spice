* ============================================================================
* sleepctl.spice  sleep buffer, periphery switch and ladder delay
* ============================================================================

.subckt sleepctl sleep slp slp_n slp_late vddp vdd vss

* ---------------------------------------------------------------- sleep buffer
* Always on. Every PMOS that is off in either state is 0.25 um long, which
* leaks about 0.01 nA/um at ff_hot against 90 nA/um at 0.15 um.
xinp     slp_n    sleep    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xinn     slp_n    sleep    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* drives the switch gate, about 1 pF
xbfp     slp      slp_n    vdd      vdd  sky130_fd_pr__pfet_01v8 w=4.0   l=0.25 ad=1.16   as=1.16   pd=8.58  ps=8.58
xbfn     slp      slp_n    vss      vss  sky130_fd_pr__nfet_01v8 w=2.0   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ---------------------------------------------------------------- periphery switch
* The periphery runs from vddp. L = 0.25 keeps the switch's off current near
* 4 nA at ff_hot, and 400 um holds the drop under a cycle's current to tens
* of millivolts at ss_cold.
xsw      vddp     slp      vdd      vdd  sky130_fd_pr__pfet_01v8 w=400   l=0.25 ad=58     as=58     pd=420   ps=420
* The gated logic is pulled to ground in sleep, so no wordline, enable or
* output of it floats at a middle level.
xdis     vddp     slp      vss      vss  sky130_fd_pr__nfet_01v8 w=2.0   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ---------------------------------------------------------------- late sleep
* slp_late turns the ladder off after the clamps have taken vddc to its
* level. A long NMOS discharges a MOS capacitor, so it rises 15 to 25 ns
* after slp, and it falls one stage after slp on wake. The clamps keep
* closing in weak inversion while the ladder is on, so a longer delay
* gives a lower retention level.
xdlp     late_n   slp      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xdln     late_n   slp      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=8.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdlc     vss      late_n   vss      vss  sky130_fd_pr__nfet_01v8 w=4.0   l=2.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xlap     slp_late late_n   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlan     slp_late late_n   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends sleepctl
