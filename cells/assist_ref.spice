* ============================================================================
* assist_ref.spice  trimmed tap ladder for the column clamps
* ============================================================================

.subckt assist_ref trim1 trim0 assist_dis slp vtap vdd vss

* ----------------------------------------------------------------------------
* control inverters
* ----------------------------------------------------------------------------
* The inputs are static, so every PMOS here has L = 0.25. One of them sits
* off under full bias in standby or sleep, and at ff_hot it leaks 0.01 nA/um
* against 90 nA/um at L = 0.15.
xinv_t1p  trim1_b trim1      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_t1n  trim1_b trim1      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_t0p  trim0_b trim0      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_t0n  trim0_b trim0      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable = nor(assist_dis, slp), so the ladder is off in sleep
xen_p1    en_1    assist_dis vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.126  pd=2.26 ps=1.98
xen_p2    enable  slp        en_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.126  as=0.2436 pd=1.98 ps=2.26
xen_n1    enable  assist_dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_n2    enable  slp        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* ladder
* ----------------------------------------------------------------------------
* Eighteen equal units of 0.35 x 45 um (46 kohm at tt) put the taps at 3/18,
* 2/18, 1/18 and 0 of vdd, and the string draws 2.2 uA at tt and 2.6 uA at
* ff_hot. Longer units would save current but slow the tap, whose time
* constant into the decoupling is 258 ns at ss_cold (code 00), and the trim
* sequencer waits five of them between codes. The deepest tap is the footer
* drain, about 1 mV above vss.
xr00      vdd     top1       vss sky130_fd_pr__res_high_po w=0.35 l=45
xr01      top1    top2       vss sky130_fd_pr__res_high_po w=0.35 l=45
xr02      top2    top3       vss sky130_fd_pr__res_high_po w=0.35 l=45
xr03      top3    top4       vss sky130_fd_pr__res_high_po w=0.35 l=45
xr04      top4    top5       vss sky130_fd_pr__res_high_po w=0.35 l=45
xr05      top5    top6       vss sky130_fd_pr__res_high_po w=0.35 l=45
xr06      top6    top7       vss sky130_fd_pr__res_high_po w=0.35 l=45
xr07      top7    top8       vss sky130_fd_pr__res_high_po w=0.35 l=45
xr08      top8    top9       vss sky130_fd_pr__res_high_po w=0.35 l=45
xr09      top9    top10      vss sky130_fd_pr__res_high_po w=0.35 l=45
xr10      top10   top11      vss sky130_fd_pr__res_high_po w=0.35 l=45
xr11      top11   top12      vss sky130_fd_pr__res_high_po w=0.35 l=45
xr12      top12   top13      vss sky130_fd_pr__res_high_po w=0.35 l=45
xr13      top13   top14      vss sky130_fd_pr__res_high_po w=0.35 l=45
xr14      top14   tap00      vss sky130_fd_pr__res_high_po w=0.35 l=45
xr15      tap00   tap01      vss sky130_fd_pr__res_high_po w=0.35 l=45
xr16      tap01   tap10      vss sky130_fd_pr__res_high_po w=0.35 l=45
xr17      tap10   tap11      vss sky130_fd_pr__res_high_po w=0.35 l=45

* footer, off while assist_dis or slp is high
* W = 2 keeps its drop near 1 mV, which is the whole of the deepest tap
xfoot     tap11   enable     vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* 4-to-1 selector
* ----------------------------------------------------------------------------
* minimum transmission gates, since vtap draws no DC current

* first level on trim0
xsa0n     tap00   trim0_b    pair0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa0p     tap00   trim0      pair0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1n     tap01   trim0      pair0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1p     tap01   trim0_b    pair0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb0n     tap10   trim0_b    pair1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb0p     tap10   trim0      pair1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1n     tap11   trim0      pair1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1p     tap11   trim0_b    pair1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second level on trim1
xsc0n     pair0   trim1_b    vtap  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc0p     pair0   trim1      vtap  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc1n     pair1   trim1      vtap  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc1p     pair1   trim1_b    vtap  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* disable pull-up
* ----------------------------------------------------------------------------
* Holds vtap at vdd with the ladder off, so no clamp can conduct. With the
* ladder on it is off under full bias, and at L = 0.15 its 75 nA at ff_hot
* would lift the shallowest tap (105 kohm) by about 8 mV. W = 4.2 lifts the
* 2 pF of decoupling to vdd within about 10 ns at sleep entry, which ends
* the clamps' pull on the column supplies.
xpullup   vtap    enable     vdd vdd sky130_fd_pr__pfet_01v8 w=4.2  l=0.25 ad=1.218  as=1.218  pd=8.98 ps=8.98

* ----------------------------------------------------------------------------
* vtap decoupling
* ----------------------------------------------------------------------------
* The 16 clamp gates couple to their falling vddc when the headers open.
* Without decoupling that pulled the tap down by 0.38 V and vddc with it.
* About 2 pF of inverted PMOS gate holds the kick to 30 to 50 mV, which then
* recovers with the tap's time constant (up to 0.26 us).
xdecap    vdd     vtap       vdd vdd sky130_fd_pr__pfet_01v8 w=5.0  l=1.0  ad=1.45   as=1.45   pd=10.58 ps=10.58 m=48

.ends assist_ref
