retention_snm: hold butterfly of a cell at the retention level of a sleep at code 11
* ============================================================================
* retention_snm.sp  hold margin of a cell at the sleep retention level
* ============================================================================

.param code      = 3
.param trim_code = {code}
.param trim1_v   = {vdd * floor(trim_code / 2)}
.param trim0_v   = {vdd * (trim_code - 2 * floor(trim_code / 2))}

* ----------------------------------------------------------------------------
* supplies and static inputs
* ----------------------------------------------------------------------------
vvdd      vdd      0    {vdd}
vtrim1    trim1_s  0    {trim1_v}
vtrim0    trim0_s  0    {trim0_v}
rtrim1    trim1_s  trim1      1k
rtrim0    trim0_s  trim0      1k

* ----------------------------------------------------------------------------
* sleep entry
* ----------------------------------------------------------------------------
* slp and wa rise at 2 ns, and the ladder turns off after its 10 ns window
* while vtap is pulled to vdd.
vslp      slp      0    pwl(0 0 2n 0 2.1n {vdd})
vwa       wa_s     0    pwl(0 0 2n 0 2.1n {vdd})
rwa       wa_s     wa   1k
cwa       wa       0    20f
vdis      dis_s    0    pwl(0 0 12n 0 12.1n {vdd})
rdis      dis_s    assist_dis 1k
vpull     pull_n   0    pwl(0 {vdd} 12n {vdd} 12.1n 0)
xpull     vtap pull_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bitlines precharged, wordlines off
vbl       bl       0    {vdd}
vblb      blb      0    {vdd}
vwl_off   wl_off   0    0

* ----------------------------------------------------------------------------
* reference, header and column
* ----------------------------------------------------------------------------
xref      trim1 trim0 assist_dis vtap vdd 0 assist_ref
* vtap wire across the columns
cvtap     vtap  0     50f
xhead     vddc  wa    vtap slp vdd 0 colhead
* n-well junction of the column as drawn, as in the array netlist
xwell     0     vddc  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32

xc0       bl   blb  wl_off vddc 0 bitcell
xc1       bl   blb  wl_off vddc 0 bitcell
xc2       bl   blb  wl_off vddc 0 bitcell
xc3       bl   blb  wl_off vddc 0 bitcell
xc4       bl   blb  wl_off vddc 0 bitcell
xc5       bl   blb  wl_off vddc 0 bitcell
xc6       bl   blb  wl_off vddc 0 bitcell
xc7       bl   blb  wl_off vddc 0 bitcell
xc8       bl   blb  wl_off vddc 0 bitcell
xc9       bl   blb  wl_off vddc 0 bitcell
xc10      bl   blb  wl_off vddc 0 bitcell
xc11      bl   blb  wl_off vddc 0 bitcell
xc12      bl   blb  wl_off vddc 0 bitcell
xc13      bl   blb  wl_off vddc 0 bitcell
xc14      bl   blb  wl_off vddc 0 bitcell
xc15      bl   blb  wl_off vddc 0 bitcell

* the other 15 columns, which share vtap, each with 55 fF of cell devices,
* 24 fF of extracted strap and 38 fF of well
xhead1     vddc1   wa   vtap slp vdd 0 colhead
cvddc1    vddc1   0    117f
xhead2     vddc2   wa   vtap slp vdd 0 colhead
cvddc2    vddc2   0    117f
xhead3     vddc3   wa   vtap slp vdd 0 colhead
cvddc3    vddc3   0    117f
xhead4     vddc4   wa   vtap slp vdd 0 colhead
cvddc4    vddc4   0    117f
xhead5     vddc5   wa   vtap slp vdd 0 colhead
cvddc5    vddc5   0    117f
xhead6     vddc6   wa   vtap slp vdd 0 colhead
cvddc6    vddc6   0    117f
xhead7     vddc7   wa   vtap slp vdd 0 colhead
cvddc7    vddc7   0    117f
xhead8     vddc8   wa   vtap slp vdd 0 colhead
cvddc8    vddc8   0    117f
xhead9     vddc9   wa   vtap slp vdd 0 colhead
cvddc9    vddc9   0    117f
xhead10    vddc10  wa   vtap slp vdd 0 colhead
cvddc10   vddc10  0    117f
xhead11    vddc11  wa   vtap slp vdd 0 colhead
cvddc11   vddc11  0    117f
xhead12    vddc12  wa   vtap slp vdd 0 colhead
cvddc12   vddc12  0    117f
xhead13    vddc13  wa   vtap slp vdd 0 colhead
cvddc13   vddc13  0    117f
xhead14    vddc14  wa   vtap slp vdd 0 colhead
cvddc14   vddc14  0    117f
xhead15    vddc15  wa   vtap slp vdd 0 colhead
cvddc15   vddc15  0    117f

* alternating data
.ic v(xc0.q)={vdd} v(xc0.qb)={0}
+ v(xc1.q)={0} v(xc1.qb)={vdd}
+ v(xc2.q)={vdd} v(xc2.qb)={0}
+ v(xc3.q)={0} v(xc3.qb)={vdd}
+ v(xc4.q)={vdd} v(xc4.qb)={0}
+ v(xc5.q)={0} v(xc5.qb)={vdd}
+ v(xc6.q)={vdd} v(xc6.qb)={0}
+ v(xc7.q)={0} v(xc7.qb)={vdd}
+ v(xc8.q)={vdd} v(xc8.qb)={0}
+ v(xc9.q)={0} v(xc9.qb)={vdd}
+ v(xc10.q)={vdd} v(xc10.qb)={0}
+ v(xc11.q)={0} v(xc11.qb)={vdd}
+ v(xc12.q)={vdd} v(xc12.qb)={0}
+ v(xc13.q)={0} v(xc13.qb)={vdd}
+ v(xc14.q)={vdd} v(xc14.qb)={0}
+ v(xc15.q)={0} v(xc15.qb)={vdd}
* the same data for the operating points of the sweeps
.nodeset v(xc0.q)={vdd} v(xc0.qb)={0}
+ v(xc1.q)={0} v(xc1.qb)={vdd}
+ v(xc2.q)={vdd} v(xc2.qb)={0}
+ v(xc3.q)={0} v(xc3.qb)={vdd}
+ v(xc4.q)={vdd} v(xc4.qb)={0}
+ v(xc5.q)={0} v(xc5.qb)={vdd}
+ v(xc6.q)={vdd} v(xc6.qb)={0}
+ v(xc7.q)={0} v(xc7.qb)={vdd}
+ v(xc8.q)={vdd} v(xc8.qb)={0}
+ v(xc9.q)={0} v(xc9.qb)={vdd}
+ v(xc10.q)={vdd} v(xc10.qb)={0}
+ v(xc11.q)={0} v(xc11.qb)={vdd}
+ v(xc12.q)={vdd} v(xc12.qb)={0}
+ v(xc13.q)={0} v(xc13.qb)={vdd}
+ v(xc14.q)={vdd} v(xc14.qb)={0}
+ v(xc15.q)={0} v(xc15.qb)={vdd}

* ----------------------------------------------------------------------------
* cell at the retention level
* ----------------------------------------------------------------------------
* Its supply is set to the level of the sleep before the sweeps.
vhold     vddc_hold 0   {vdd}
xcell     bl    blb   wl_off vddc_hold 0 bitcell

* Each node is forced through a resistor that alter switches between
* 1e-3 ohm and 1e12 ohm, so both sweeps see the same cell.
vforce_q  force_q  0    0
vforce_qb force_qb 0    0
rforce_q  force_q  xcell.q   1e12
rforce_qb force_qb xcell.qb  1e12

.csparam supply = {vdd}

.control
let level = 0

* retention level 20 ns after the window, when vtap is back at vdd
tran 0.1n 32n
meas tran vddc_sleep find v(vddc) at=32n
if vddc_sleep < 0.1
  echo "error: no retention level"
  quit 1
end
let level = vddc_sleep
let retention_mv = level * 1000
echo "retention_mv = $&retention_mv"

* butterfly at the level
alter vhold dc = $&level
set vsupply = $&supply

alter rforce_q  = 1e-3
alter rforce_qb = 1e12
dc vforce_q 0 $vsupply 5m
wrdata retention_snm_a.txt v(xcell.qb)

alter rforce_q  = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $vsupply 5m
wrdata retention_snm_b.txt v(xcell.q)
.endc
.end
