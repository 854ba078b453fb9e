retention_levels: column supply through a short and a long sleep, and its current
* ============================================================================
* retention_snm.sp  sleep levels of one column and its sleep current
* ============================================================================

.param code      = 3
.param trim_code = {code}
.param trim1_v   = {vdd * floor(trim_code / 2)}
.param trim0_v   = {vdd * (trim_code - 2 * floor(trim_code / 2))}

* slp_late rises 15 to 25 ns after sleep over the corners, and vtap is
* back at vdd 10 ns later.
.param entry     = 2n
.param stop      = 150n
.param settled   = 100n

* ----------------------------------------------------------------------------
* supplies and static inputs
* ----------------------------------------------------------------------------
* Each column has its own header supply, bitline supply and ground, so its
* sleep current is seen from both sides.
vvdd      vdd      0        {vdd}
vhead     vdd_head 0        {vdd}
vbl       bl       0        {vdd}
vcol_vss  col_vss  0        0
vdc_head  dc_head  0        {vdd}
vdc_bl    dc_bl    0        {vdd}
vdc_vss   dc_vss   0        0
vwl_off   wl_off   0        0
vtrim1    trim1_s  0        {trim1_v}
vtrim0    trim0_s  0        {trim0_v}
rtrim1    trim1_s  trim1    1k
rtrim0    trim0_s  trim0    1k
vdis      assist_dis 0      0

* ----------------------------------------------------------------------------
* sleep entry
* ----------------------------------------------------------------------------
* The macro's own sleep control makes slp and slp_late from the sleep pin.
* wa is held high from the always-on supply once vddp falls.
vsleep    sleep_s  0        pwl(0 0 {entry} 0 {entry + 0.1n} {vdd})
rsleep    sleep_s  sleep    1k
xsleep    sleep    slp      slp_n    slp_late vddp_off vddp     vdd      0        sleepctl
cvddp     vddp     0        1p
vwa       wa_s     0        pwl(0 0 {entry} 0 {entry + 0.1n} {vdd})
rwa       wa_s     wa       1k
cwa       wa       0        20f

* ----------------------------------------------------------------------------
* short sleep: reference, the column and the other headers
* ----------------------------------------------------------------------------
xref      trim1    trim0    assist_dis slp_late vtap vdd 0 assist_ref
cvtap     vtap     0        50f
xhead     vddc     wa       vtap     slp_late vdd_head col_vss  colhead
xwell     col_vss  vddc     sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xc0       bl       bl       wl_off   vddc     col_vss  bitcell
xc1       bl       bl       wl_off   vddc     col_vss  bitcell
xc2       bl       bl       wl_off   vddc     col_vss  bitcell
xc3       bl       bl       wl_off   vddc     col_vss  bitcell
xc4       bl       bl       wl_off   vddc     col_vss  bitcell
xc5       bl       bl       wl_off   vddc     col_vss  bitcell
xc6       bl       bl       wl_off   vddc     col_vss  bitcell
xc7       bl       bl       wl_off   vddc     col_vss  bitcell
xc8       bl       bl       wl_off   vddc     col_vss  bitcell
xc9       bl       bl       wl_off   vddc     col_vss  bitcell
xc10      bl       bl       wl_off   vddc     col_vss  bitcell
xc11      bl       bl       wl_off   vddc     col_vss  bitcell
xc12      bl       bl       wl_off   vddc     col_vss  bitcell
xc13      bl       bl       wl_off   vddc     col_vss  bitcell
xc14      bl       bl       wl_off   vddc     col_vss  bitcell
xc15      bl       bl       wl_off   vddc     col_vss  bitcell

* The other 15 columns kick vtap through their clamp gates as their
* supplies fall. Their clamps stand alone here, on a copy of vddc.
eothers   others   0        vddc     0        1
xkick1    0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick2    0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick3    0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick4    0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick5    0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick6    0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick7    0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick8    0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick9    0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick10   0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick11   0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick12   0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick13   0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick14   0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick15   0        vtap     others   others   sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* long sleep: the column at its operating point, ladder off
* ----------------------------------------------------------------------------
xdc_head  dc_vddc  vdd      vdd      vdd      dc_head  dc_vss   colhead
xdc_well  dc_vss   dc_vddc  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xdc0      dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc1      dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc2      dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc3      dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc4      dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc5      dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc6      dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc7      dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc8      dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc9      dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc10     dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc11     dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc12     dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc13     dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc14     dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell
xdc15     dc_bl    dc_bl    wl_off   dc_vddc  dc_vss   bitcell

* alternating data in both columns. Only the low node of each long-sleep
* cell is held, so its high node and dc_vddc settle at the long-sleep level;
* a nodeset let gmin stepping take the cells to their metastable point.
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
+ v(xdc0.qb)=0
+ v(xdc1.q)=0
+ v(xdc2.qb)=0
+ v(xdc3.q)=0
+ v(xdc4.qb)=0
+ v(xdc5.q)=0
+ v(xdc6.qb)=0
+ v(xdc7.q)=0
+ v(xdc8.qb)=0
+ v(xdc9.q)=0
+ v(xdc10.qb)=0
+ v(xdc11.q)=0
+ v(xdc12.qb)=0
+ v(xdc13.q)=0
+ v(xdc14.qb)=0
+ v(xdc15.q)=0

.csparam supply  = {vdd}
.csparam t_stop  = {stop}
.csparam t_from  = {settled}

.control
set num_threads=1

* ---------------------------------------------------------------- gmin
* gmin of 1e-12 S across each of the 50 junctions on vddc outweighs the
* cells at ss_cold and tt and pulls the level down, so the whole run takes
* a lower one.
option gmin=1e-15

* ---------------------------------------------------------------- both sleeps
* The transient starts the long-sleep column at the same operating point, so
* its current over the last 50 ns is that of the settled column. The short
* sleep is taken from the rise of slp_late, when the ladder lets go.
let half = supply / 2
set half   = "$&half"
set stop   = "$&t_stop"
set from   = "$&t_from"
tran 0.1n $stop
let long_level = v(dc_vddc)[0]
set long = "$&long_level"
echo "* q qb of each cell of the long-sleep column" > retention_cells.txt
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = v(xdc{$cell}.q)[0]
  let qb = v(xdc{$cell}.qb)[0]
  echo "$&q $&qb" >> retention_cells.txt
end
meas tran late_at     when v(slp_late)=$half rise=1
set late = "$&late_at"
meas tran short_level min v(vddc)      from=$late to=$stop
meas tran tap_end     find v(vtap)     at=$stop
meas tran long_end    find v(dc_vddc)  at=$stop
meas tran head_avg    avg i(vdc_head)  from=$from to=$stop
meas tran bl_avg      avg i(vdc_bl)    from=$from to=$stop
meas tran vss_avg     avg i(vdc_vss)   from=$from to=$stop
if tap_end < supply - 0.05
  echo "error: vtap is not back at vdd at the end of the run"
  quit 1
end
let drift = abs(long_end - $long)
if drift > 2m
  echo "error: the long-sleep column moved $&drift V from its operating point"
  quit 1
end
let supply_na = -(head_avg + bl_avg) * 1e9
let ground_na = vss_avg * 1e9

* ---------------------------------------------------------------- lower level
let long_level = $long
let level = long_level
if short_level < long_level
  let level = short_level
end
echo "$&short_level $&long_level $&level" > retention_levels.txt
echo "$&supply_na $&ground_na" > retention_current.txt
.endc
.end
