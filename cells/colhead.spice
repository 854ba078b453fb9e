* ============================================================================
* colhead.spice  column header, tap clamp, keeper and retention diode
* ============================================================================

.subckt colhead vddc wa vtap slp vdd vss

* header, restores vddc within 0.6 ns after wa falls
* L = 0.2 cuts its off current at ff_hot from about 90 to 0.3 nA/um, below
* the cells' at the retention level. W = 3.2 keeps the 0.15 um drive.
xheader  vddc  wa    vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.2  l=0.2  ad=0.928  as=0.928  pd=6.78 ps=6.78

* clamp and its switch
* The clamp sits one threshold above vtap. L = 0.25 keeps the threshold
* spread across corners near 0.35 V (0.15 um gives 0.6 V through DIBL),
* and W = 4 sinks about 200 uA at the start of a collapse. Its gate couples
* to vddc, so the tap needs the decoupling in assist_ref.
xclamp   drain vtap  vddc vddc sky130_fd_pr__pfet_01v8 w=4.0  l=0.25 ad=1.16   as=1.16   pd=8.58 ps=8.58
xswitch  drain wa    vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* keeper
* The macro drives slp from the ladder's late sleep net, so the keeper stays
* on through the sleep entry window and the clamp stops at its write level,
* as in a write. Without it the clamp kept closing in weak inversion, and
* at fs_hot, code 11, the level fell to 0.54 V and the retention SNM to
* 64 mV at mean minus 3 sigma.
* It conducts only while the header is off and slp is low. The clamp meets
* it in moderate inversion, so the keeper current sets how fast vddc closes
* its last 100 mV. With 2 uA, vddc took over 2 ns to come within 50 mV of
* its level.
xkeeper  vddc  slp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* retention diode and its switch
* In sleep the switch joins vddc to two 0.42/3.95 PMOS in series, which act
* as one diode from vdd, and vddc settles where the diode's current meets
* the cells' leakage, at 0.85 to 1.25 V over the corners. A tenfold change
* of leakage moves the level by 60 mV at ss_cold and 160 to 170 mV at the
* hot corners, where the diode runs near moderate inversion. Its 7.9 um of
* length holds the level 0.75 V below vdd at ff_hot, where the column then
* draws 5.8 nA.
* The switch keeps the diode's 30 fF of gate off vddc in a write, and its
* gate on the late sleep net keeps it off through the entry window.
xdiode1  mid   drop  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=3.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2  drop  drop  mid  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=3.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsleepsw drop  slp   vddc vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends colhead
