* ============================================================================
* colio.spice  precharge, equalize and write driver of one column
* ============================================================================

.subckt colio bl blb pch_n wen din vdd vss

* ---------------------------------------------------------------- precharge
* 1 um restores a bitline from 0 in about 1 ns at ss_cold (pfet 103 uA/um)
xpbl   bl   pch_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpblb  blb  pch_n vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpeq   bl   pch_n blb  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ---------------------------------------------------------------- write driver
* data complement, PMOS at L = 0.18 for its leakage at ff_hot
xdip   dinb din   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xdin   dinb din   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* 1 um stacks pull a bitline below 0.1 V in about 0.5 ns at fs_hot against a
* cell on full supply. wen is on top, so a bitline carries one drain.
xwbl   bl   wen   sbl  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.15   pd=2.58  ps=2.3
xdbl   sbl  dinb  vss  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.15   as=0.29   pd=2.3   ps=2.58
xwblb  blb  wen   sblb vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.15   pd=2.58  ps=2.3
xdblb  sblb din   vss  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.15   as=0.29   pd=2.3   ps=2.58

.ends colio
