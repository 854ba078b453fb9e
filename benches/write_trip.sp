write_trip: transient write trip search of one assisted column
* ============================================================================
* write_trip.sp  write trip search at one assist code
* ============================================================================

* assist code, 0 to 3 (trim1 trim0)
.param code      = 1
.param trim_code = {code}
.param trim1_v   = {vdd * floor(trim_code / 2)}
.param trim0_v   = {vdd * (trim_code - 2 * floor(trim_code / 2))}

* 1 keeps the header on, as ctrl does with assist_dis high
.param assist_dis = 0

.include benches/write_header.spice

* ----------------------------------------------------------------------------
* supplies and static inputs
* ----------------------------------------------------------------------------
vvdd      vdd      0    {vdd}
vtrim1    trim1_s  0    {trim1_v}
vtrim0    trim0_s  0    {trim0_v}
vdis      dis_s    0    {assist_dis * vdd}
rtrim1    trim1_s  trim1      1k
rtrim0    trim0_s  trim0      1k
rdis      dis_s    assist_dis 1k

* ----------------------------------------------------------------------------
* write timing
* ----------------------------------------------------------------------------
* wa rises at 1.0 ns, the wordline 0.5 ns later for 9 ns, and wa falls
* 0.5 ns after the wordline.

* wa driver, standing for the ctrl buffer
vwa_n     wa_s     0    pulse({vdd} {assist_dis * vdd} 1.0n 100p 100p 10.0n 100n)
rwa       wa_s     wa_in      1k
xwa_p     wa  wa_in vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwa_n     wa  wa_in 0   0   sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
* wa wire across the 16 headers
cwa       wa  0    20f

* wordline
vwl       wl_s     0    pulse(0 {vdd} 1.5n 150p 150p 9.0n 100n)
rwl       wl_s     wl_sel     1k
* the other 15 cells of the row and the wordline wire
cwl       wl_sel   0    25f
vwl_off   wl_off   0    0

* ----------------------------------------------------------------------------
* bitlines
* ----------------------------------------------------------------------------
* bl takes the level of each trial, blb stays at vdd
vbl       bl_s     0    0
vblb      blb_s    0    {vdd}
rbl       bl_s     bl   10
rblb      blb_s    blb  10
* bitline wire
cbl       bl       0    10f
cblb      blb      0    10f

* ----------------------------------------------------------------------------
* reference, header and column
* ----------------------------------------------------------------------------
xref      trim1 trim0 assist_dis 0 vtap vdd 0 assist_ref
xhead     vddc  wa    vtap 0 vdd 0 colhead
* vtap wire across the columns
cvtap     vtap  0     50f
* n-well junction of the column as drawn, which the kit's well diode puts
* at 35 to 40 fF over 0.8 to 1.8 V. A capacitor stands in for the diode,
* whose model sends every DC point of a mismatch sample into gmin stepping.
* The strap is in the extracted cells.
cwell     vddc  0     38f

xc0       bl   blb  wl_sel vddc 0 bitcell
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

* the other 15 columns (benches/write_header.spice), which collapse with
* this one and share vtap, each
* with 55 fF of cell devices, 24 fF of extracted strap and 38 fF of well
xhead1    vddc1  wa   vtap vdd 0 header_write
cvddc1   vddc1  0    117f
xhead2    vddc2  wa   vtap vdd 0 header_write
cvddc2   vddc2  0    117f
xhead3    vddc3  wa   vtap vdd 0 header_write
cvddc3   vddc3  0    117f
xhead4    vddc4  wa   vtap vdd 0 header_write
cvddc4   vddc4  0    117f
xhead5    vddc5  wa   vtap vdd 0 header_write
cvddc5   vddc5  0    117f
xhead6    vddc6  wa   vtap vdd 0 header_write
cvddc6   vddc6  0    117f
xhead7    vddc7  wa   vtap vdd 0 header_write
cvddc7   vddc7  0    117f
xhead8    vddc8  wa   vtap vdd 0 header_write
cvddc8   vddc8  0    117f
xhead9    vddc9  wa   vtap vdd 0 header_write
cvddc9   vddc9  0    117f
xhead10   vddc10 wa   vtap vdd 0 header_write
cvddc10  vddc10 0    117f
xhead11   vddc11 wa   vtap vdd 0 header_write
cvddc11  vddc11 0    117f
xhead12   vddc12 wa   vtap vdd 0 header_write
cvddc12  vddc12 0    117f
xhead13   vddc13 wa   vtap vdd 0 header_write
cvddc13  vddc13 0    117f
xhead14   vddc14 wa   vtap vdd 0 header_write
cvddc14  vddc14 0    117f
xhead15   vddc15 wa   vtap vdd 0 header_write
cvddc15  vddc15 0    117f

* selected cell holds 1, the rest alternate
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

.csparam supply = {vdd}

.control
* state kept in the const plot, created before the first analysis
let best   = -1
let level  = 0
let qend   = 0
let qbend  = 0
let low    = 0
let high   = 0
let middle = 0
let step   = 0.01
let wrote  = 0
let split  = 0.25 * supply
let held   = 0

echo "* level_v held_v q_v qb_v" > write_trip.txt

* Each trial writes 0 into a cell holding 1 with bl held at one level, then
* records both storage nodes 5 ns after the header is back on. A cell that
* has not settled by then counts as not written. held is the smallest
* q - qb before the wordline starts to rise at 1.5 ns, so a cell that lost
* its initial state, or that the collapse alone flipped, is seen.
* Each trial steps at most 50 ps (without the fourth argument ngspice held
* every step to 10 ps). At ss_cold, ff_hot, fs_hot and one ss_cold sample
* every trial came out the same and held moved by at most 59 mV, against a
* threshold of a quarter of the supply; a run took 9 s in place of 22 s
* (design notes, note 60).

* ends of the search, 0 V and vdd; the grid's top step lies at or below vdd
let low  = 0
let high = floor(supply / step)
let level = 0
alter vbl dc = $&level
tran 10p 16n 0 50p
let qend  = v(xc0.q)[length(v(xc0.q)) - 1]
let qbend = v(xc0.qb)[length(v(xc0.qb)) - 1]
let held  = vecmin(v(xc0.q) - v(xc0.qb) + 10 * (time gt 1.45e-9))
echo "$&level $&held $&qend $&qbend" >> write_trip.txt

* A cell that a 0 V bitline does not write has a negative margin, which the
* failure model needs as a figure, so the search goes on between a third of
* the supply below ground and 0 V.
if qbend - qend <= split
  let high = 0
  let low  = -floor(supply / (3 * step))
  let level = low * step
  alter vbl dc = $&level
  tran 10p 16n 0 50p
  let qend  = v(xc0.q)[length(v(xc0.q)) - 1]
  let qbend = v(xc0.qb)[length(v(xc0.qb)) - 1]
  let held  = vecmin(v(xc0.q) - v(xc0.qb) + 10 * (time gt 1.45e-9))
  echo "$&level $&held $&qend $&qbend" >> write_trip.txt
  if qbend - qend <= split
    let high = low + 1
  end
else
  let level = supply
  alter vbl dc = $&level
  tran 10p 16n 0 50p
  let qend  = v(xc0.q)[length(v(xc0.q)) - 1]
  let qbend = v(xc0.qb)[length(v(xc0.qb)) - 1]
  let held  = vecmin(v(xc0.q) - v(xc0.qb) + 10 * (time gt 1.45e-9))
  echo "$&level $&held $&qend $&qbend" >> write_trip.txt
end

* bisection on the 10 mV grid between the highest written and the lowest
* kept level
while high - low > 1
  let middle = floor((low + high) / 2)
  let level = middle * step
  alter vbl dc = $&level
  tran 10p 16n 0 50p
  let qend  = v(xc0.q)[length(v(xc0.q)) - 1]
  let qbend = v(xc0.qb)[length(v(xc0.qb)) - 1]
  let held  = vecmin(v(xc0.q) - v(xc0.qb) + 10 * (time gt 1.45e-9))
  echo "$&level $&held $&qend $&qbend" >> write_trip.txt
  if qbend - qend > split
    let low = middle
  else
    let high = middle
  end
end
.endc
.end
