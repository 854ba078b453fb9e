* ============================================================================
* rowdec.spice  static NAND-NOR row decoder with wordline drivers
* ============================================================================

.subckt rowdec addr_q3 addr_q2 addr_q1 addr_q0 wlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ vddp_off vdd vss

* ---------------------------------------------------------------- address complements
* The wordline may open only once addr_n has settled, and its rise after a
* falling addr_q sets that time. Two fingers of 1.26/0.18 um PMOS settle
* the NAND inputs about 0.2 ns earlier at ss_cold than 0.84/0.15 um, and
* at 0.18 um the one that is off at rest leaks about 12 nA at ff_hot
* instead of 75. The NMOS share the gate columns.
xan3p    addr_n3  addr_q3  vdd      vdd  sky130_fd_pr__pfet_01v8 w=2.52  l=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xan3n    addr_n3  addr_q3  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xan2p    addr_n2  addr_q2  vdd      vdd  sky130_fd_pr__pfet_01v8 w=2.52  l=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xan2n    addr_n2  addr_q2  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xan1p    addr_n1  addr_q1  vdd      vdd  sky130_fd_pr__pfet_01v8 w=2.52  l=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xan1n    addr_n1  addr_q1  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xan0p    addr_n0  addr_q0  vdd      vdd  sky130_fd_pr__pfet_01v8 w=2.52  l=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xan0n    addr_n0  addr_q0  vss      vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ---------------------------------------------------------------- predecode addr_q[3:2]
* active low, each line drives four row gates and the wire along the rows
* (about 16 fF). They settle before wlen rises, so they are kept small.
xph0p1   high_n0  addr_n2  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xph0p2   high_n0  addr_n3  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xph0n1   high_n0  addr_n2  ph0_1    vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.189  pd=3.1   ps=2.82
xph0n2   ph0_1    addr_n3  vss      vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.189  as=0.3654 pd=2.82  ps=3.1
xph1p1   high_n1  addr_q2  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xph1p2   high_n1  addr_n3  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xph1n1   high_n1  addr_q2  ph1_1    vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.189  pd=3.1   ps=2.82
xph1n2   ph1_1    addr_n3  vss      vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.189  as=0.3654 pd=2.82  ps=3.1
xph2p1   high_n2  addr_n2  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xph2p2   high_n2  addr_q3  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xph2n1   high_n2  addr_n2  ph2_1    vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.189  pd=3.1   ps=2.82
xph2n2   ph2_1    addr_q3  vss      vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.189  as=0.3654 pd=2.82  ps=3.1
xph3p1   high_n3  addr_q2  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xph3p2   high_n3  addr_q3  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xph3n1   high_n3  addr_q2  ph3_1    vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.189  pd=3.1   ps=2.82
xph3n2   ph3_1    addr_q3  vss      vss  sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.189  as=0.3654 pd=2.82  ps=3.1

* ---------------------------------------------------------------- predecode addr_q[1:0] and wlen
* wlen arrives last, so it sits next to the output. These gates set the
* wlen rise to the wordline, so the NMOS are 2.52 um for 16 fF of line.
xpl0p1   low_n0   wlen     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl0p2   low_n0   addr_n0  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl0p3   low_n0   addr_n1  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl0n1   low_n0   wlen     pl0_1    vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.7308 as=0.378  pd=5.62  ps=5.34
xpl0n2   pl0_1    addr_n0  pl0_2    vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.378  as=0.378  pd=5.34  ps=5.34
xpl0n3   pl0_2    addr_n1  vss      vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xpl1p1   low_n1   wlen     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl1p2   low_n1   addr_q0  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl1p3   low_n1   addr_n1  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl1n1   low_n1   wlen     pl1_1    vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.7308 as=0.378  pd=5.62  ps=5.34
xpl1n2   pl1_1    addr_q0  pl1_2    vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.378  as=0.378  pd=5.34  ps=5.34
xpl1n3   pl1_2    addr_n1  vss      vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xpl2p1   low_n2   wlen     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl2p2   low_n2   addr_n0  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl2p3   low_n2   addr_q1  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl2n1   low_n2   wlen     pl2_1    vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.7308 as=0.378  pd=5.62  ps=5.34
xpl2n2   pl2_1    addr_n0  pl2_2    vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.378  as=0.378  pd=5.34  ps=5.34
xpl2n3   pl2_2    addr_q1  vss      vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62
xpl3p1   low_n3   wlen     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl3p2   low_n3   addr_q0  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl3p3   low_n3   addr_q1  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpl3n1   low_n3   wlen     pl3_1    vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.7308 as=0.378  pd=5.62  ps=5.34
xpl3n2   pl3_1    addr_q0  pl3_2    vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.378  as=0.378  pd=5.34  ps=5.34
xpl3n3   pl3_2    addr_q1  vss      vss  sky130_fd_pr__nfet_01v8 w=2.52  l=0.15 ad=0.378  as=0.7308 pd=5.34  ps=5.62

* ---------------------------------------------------------------- sleep hold
* The drivers lose their supply in sleep, so each wordline is held low
* from the sleep rise until vddp is back. Minimum, 0.5 fF on the line.
xwh0     wl0     vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh1     wl1     vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh2     wl2     vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh3     wl3     vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh4     wl4     vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh5     wl5     vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh6     wl6     vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh7     wl7     vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh8     wl8     vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh9     wl9     vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh10    wl10    vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh11    wl11    vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh12    wl12    vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh13    wl13    vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh14    wl14    vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwh15    wl15    vddp_off vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---------------------------------------------------------------- row select and drivers
* Two inverters by logical effort for about 35 fF of wordline (32 access
* gates and 8 fF of wire). The last PMOS is 0.18 um long because it is off
* on every unselected row, and at 0.15 um it would leak about 90 nA/um at
* ff_hot.
* row 0
xrs0p1   sel0     low_n0   rs0_1    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs0p2   rs0_1    high_n0  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs0n1   sel0     low_n0   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs0n2   sel0     high_n0  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd0p    wlb0     sel0     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd0n    wlb0     sel0     vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl0p    wl0      wlb0     vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl0n    wl0      wlb0     vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 1
xrs1p1   sel1     low_n1   rs1_1    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs1p2   rs1_1    high_n0  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs1n1   sel1     low_n1   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs1n2   sel1     high_n0  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd1p    wlb1     sel1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd1n    wlb1     sel1     vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl1p    wl1      wlb1     vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl1n    wl1      wlb1     vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 2
xrs2p1   sel2     low_n2   rs2_1    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs2p2   rs2_1    high_n0  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs2n1   sel2     low_n2   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs2n2   sel2     high_n0  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd2p    wlb2     sel2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd2n    wlb2     sel2     vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl2p    wl2      wlb2     vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl2n    wl2      wlb2     vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 3
xrs3p1   sel3     low_n3   rs3_1    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs3p2   rs3_1    high_n0  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs3n1   sel3     low_n3   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs3n2   sel3     high_n0  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd3p    wlb3     sel3     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd3n    wlb3     sel3     vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl3p    wl3      wlb3     vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl3n    wl3      wlb3     vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 4
xrs4p1   sel4     low_n0   rs4_1    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs4p2   rs4_1    high_n1  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs4n1   sel4     low_n0   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs4n2   sel4     high_n1  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd4p    wlb4     sel4     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd4n    wlb4     sel4     vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl4p    wl4      wlb4     vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl4n    wl4      wlb4     vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 5
xrs5p1   sel5     low_n1   rs5_1    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs5p2   rs5_1    high_n1  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs5n1   sel5     low_n1   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs5n2   sel5     high_n1  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd5p    wlb5     sel5     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd5n    wlb5     sel5     vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl5p    wl5      wlb5     vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl5n    wl5      wlb5     vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 6
xrs6p1   sel6     low_n2   rs6_1    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs6p2   rs6_1    high_n1  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs6n1   sel6     low_n2   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs6n2   sel6     high_n1  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd6p    wlb6     sel6     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd6n    wlb6     sel6     vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl6p    wl6      wlb6     vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl6n    wl6      wlb6     vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 7
xrs7p1   sel7     low_n3   rs7_1    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs7p2   rs7_1    high_n1  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs7n1   sel7     low_n3   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs7n2   sel7     high_n1  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd7p    wlb7     sel7     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd7n    wlb7     sel7     vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl7p    wl7      wlb7     vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl7n    wl7      wlb7     vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 8
xrs8p1   sel8     low_n0   rs8_1    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs8p2   rs8_1    high_n2  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs8n1   sel8     low_n0   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs8n2   sel8     high_n2  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd8p    wlb8     sel8     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd8n    wlb8     sel8     vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl8p    wl8      wlb8     vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl8n    wl8      wlb8     vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 9
xrs9p1   sel9     low_n1   rs9_1    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs9p2   rs9_1    high_n2  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs9n1   sel9     low_n1   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs9n2   sel9     high_n2  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd9p    wlb9     sel9     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd9n    wlb9     sel9     vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl9p    wl9      wlb9     vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl9n    wl9      wlb9     vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 10
xrs10p1  sel10    low_n2   rs10_1   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs10p2  rs10_1   high_n2  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs10n1  sel10    low_n2   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs10n2  sel10    high_n2  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd10p   wlb10    sel10    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd10n   wlb10    sel10    vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl10p   wl10     wlb10    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl10n   wl10     wlb10    vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 11
xrs11p1  sel11    low_n3   rs11_1   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs11p2  rs11_1   high_n2  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs11n1  sel11    low_n3   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs11n2  sel11    high_n2  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd11p   wlb11    sel11    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd11n   wlb11    sel11    vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl11p   wl11     wlb11    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl11n   wl11     wlb11    vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 12
xrs12p1  sel12    low_n0   rs12_1   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs12p2  rs12_1   high_n3  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs12n1  sel12    low_n0   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs12n2  sel12    high_n3  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd12p   wlb12    sel12    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd12n   wlb12    sel12    vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl12p   wl12     wlb12    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl12n   wl12     wlb12    vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 13
xrs13p1  sel13    low_n1   rs13_1   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs13p2  rs13_1   high_n3  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs13n1  sel13    low_n1   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs13n2  sel13    high_n3  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd13p   wlb13    sel13    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd13n   wlb13    sel13    vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl13p   wl13     wlb13    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl13n   wl13     wlb13    vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 14
xrs14p1  sel14    low_n2   rs14_1   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs14p2  rs14_1   high_n3  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs14n1  sel14    low_n2   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs14n2  sel14    high_n3  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd14p   wlb14    sel14    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd14n   wlb14    sel14    vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl14p   wl14     wlb14    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl14n   wl14     wlb14    vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
* row 15
xrs15p1  sel15    low_n3   rs15_1   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872 as=0.252  pd=3.94  ps=3.66
xrs15p2  rs15_1   high_n3  vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.252  as=0.4872 pd=3.66  ps=3.94
xrs15n1  sel15    low_n3   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs15n2  sel15    high_n3  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd15p   wlb15    sel15    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrd15n   wlb15    sel15    vss      vss  sky130_fd_pr__nfet_01v8 w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xwl15p   wl15     wlb15    vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xwl15n   wl15     wlb15    vss      vss  sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78

.ends rowdec
