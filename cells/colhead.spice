* ============================================================================
* colhead.spice  column header, tap clamp, keeper and sleep leak balance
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

* sleep leaker
* One off copy of the cell pull-up for each of the 16 cells, gate and source
* on vdd. In sleep vddc floats, and the cells' pull-ups leak it down at up to
* 80 mV/us at fs_hot. The copies leak it up by as much at every process and
* temperature, because they share the pull-up's narrow-width threshold.
xleak0   vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak1   vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak2   vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak3   vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak4   vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak5   vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak6   vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak7   vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak8   vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak9   vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak10  vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak11  vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak12  vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak13  vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak14  vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak15  vddc  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sleep floor
* Off NMOS from vdd, gate and source on the floor node, which leak in part
* of what the cells' off pull-downs leak out. Without them a long sleep at
* sf_hot settled at 85 mV and lost the data. Their source sits at vddc, so
* the body effect costs them about a decade against the cells' pull-downs.
* The macro is built of nfet_01v8 and pfet_01v8 alone, so the low-threshold
* devices that would make it up are not used.
* The switch connects them only in sleep. Tied straight to vddc, their 4 fF
* slowed the write collapse of the core at ss_cold from 1.07 to 1.11 ns.
xfloorsw floor slp   vddc vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor0  vdd   floor floor vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor1  vdd   floor floor vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor2  vdd   floor floor vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor3  vdd   floor floor vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor4  vdd   floor floor vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor5  vdd   floor floor vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor6  vdd   floor floor vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends colhead
