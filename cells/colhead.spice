* ============================================================================
* colhead.spice  column header, tap clamp and keeper
* ============================================================================

.subckt colhead vddc wa vtap vdd vss

* header, restores vddc within 0.6 ns after wa falls
xheader  vddc  wa    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* clamp and its switch
* The clamp sits one threshold above vtap. L = 0.25 keeps the threshold
* spread across corners near 0.35 V (0.15 um gives 0.6 V through DIBL),
* and W = 4 sinks about 200 uA at the start of a collapse. Its gate couples
* to vddc, so the tap needs the decoupling in assist_ref.
xclamp   drain vtap  vddc vddc sky130_fd_pr__pfet_01v8 w=4.0  l=0.25 ad=1.16   as=1.16   pd=8.58 ps=8.58
xswitch  drain wa    vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* keeper
* It conducts only while the header is off. The clamp meets it in moderate
* inversion, so the keeper current sets how fast vddc closes its last
* 100 mV. With 2 uA, vddc took over 2 ns to come within 50 mV of its level.
xkeeper  vddc  vss   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends colhead
