* ============================================================================
* write_header.spice  write-time devices of colhead for load columns
* ============================================================================

* The other columns of a column bench collapse with the column under test
* and load vtap through their clamp gates. In a write their sleep devices
* are off and leave vtap alone, so only the header, clamp, switch and keeper
* of colhead are placed, at colhead's sizes, which keeps the bench at a
* third of the devices.
.subckt header_write vddc wa vtap vdd vss
xheader  vddc  wa    vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.2  l=0.2  ad=0.928  as=0.928  pd=6.78 ps=6.78
xclamp   drain vtap  vddc vddc sky130_fd_pr__pfet_01v8 w=4.0  l=0.25 ad=1.16   as=1.16   pd=8.58 ps=8.58
xswitch  drain wa    vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xkeeper  vddc  vss   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends header_write
