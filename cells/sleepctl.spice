* ============================================================================
* sleepctl.spice  sleep buffer, periphery switch and ladder delay
* ============================================================================

.subckt sleepctl sleep slp slp_n slp_late vddp_off vddp vdd vss

* ---------------------------------------------------------------- sleep buffer
* Always on. Every PMOS that is off in either state is 0.25 um long, which
* leaks about 0.01 nA/um at ff_hot against 90 nA/um at 0.15 um.
* slp_n blocks the clock in ctrl and inreg, so its fall after the sleep
* rise sets how soon a clk rise may follow. The NMOS is 1.68 um for the
* switch buffer and the two clock gates.
xinp     slp_n    sleep    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xinn     slp_n    sleep    vss      vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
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

* ---------------------------------------------------------------- output hold
* vddp_off = nand(slp_n, vddp) is high from the sleep rise until vddp is
* back above about half of vdd on wake. It holds the wordlines, wen, sae_i
* and dout low and sets the output latches to 0 while vddp rises, so the
* latches never power up in a random state. Both PMOS are off in normal
* operation, the one on vddp with the switch's drop alone across it.
xofp1    vddp_off slp_n    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xofp2    vddp_off vddp     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xofn1    vddp_off vddp     of_1     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.126  pd=2.26  ps=1.98
xofn2    of_1     slp_n    vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.126  as=0.2436 pd=1.98  ps=2.26

.ends sleepctl
