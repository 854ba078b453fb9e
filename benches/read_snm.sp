read_snm: read butterfly of one cell, wordline on, bitlines at vdd
* ============================================================================
* read_snm.sp  read butterfly of one cell with its header
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and static inputs
* ----------------------------------------------------------------------------
vvdd      vdd      0    {vdd}

* wordline on, header on, code 01, assist enabled
vwl       wl_s     0    {vdd}
vwa       wa_s     0    0
vlow      low_s    0    0
rwl       wl_s     wl         1k
rwa       wa_s     wa         1k
rtrim1    low_s    trim1      1k
rtrim0    vdd      trim0      1k
rdis      low_s    assist_dis 1k

* bitlines clamped at vdd, standing for the precharge devices
vbl       bl_s     0    {vdd}
vblb      blb_s    0    {vdd}
rbl       bl_s     bl   10
rblb      blb_s    blb  10

* ----------------------------------------------------------------------------
* cell, header and reference
* ----------------------------------------------------------------------------
xref      trim1 trim0 assist_dis 0 vtap vdd 0 assist_ref
xhead     vddc  wa    vtap 0 vdd 0 colhead
xcell     bl    blb   wl   vddc 0 bitcell
* vtap wire across the columns
cvtap     vtap  0   50f
* n-well and supply wire of the column
cvddc     vddc  0   15f

* ----------------------------------------------------------------------------
* storage node forcing
* ----------------------------------------------------------------------------
* Each node is forced through a resistor that alter switches between
* 1e-3 ohm and 1e12 ohm, so both sweeps see the same mismatch draw.
vforce_q  force_q  0    0
vforce_qb force_qb 0    0
rforce_q  force_q  xcell.q   1e12
rforce_qb force_qb xcell.qb  1e12

.csparam supply = {vdd}

.control
* curves kept in the const plot, declared before the first analysis
let ax = 0
let ay = 0
let bx = 0
let by = 0
set vsupply = $&supply

* sweep 1: q forced, qb read
alter rforce_q  = 1e-3
alter rforce_qb = 1e12
dc vforce_q 0 $vsupply 5m
wrdata read_snm_a.txt v(xcell.qb)
let ax = v(xcell.q)
let ay = v(xcell.qb)

* sweep 2: qb forced, q read
alter rforce_q  = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $vsupply 5m
wrdata read_snm_b.txt v(xcell.q)
let bx = v(xcell.q)
let by = v(xcell.qb)

setplot const

* rough SNM
* Side of the largest square in each lobe, taken along diagonals of slope 1
* (x - y constant), with curve b interpolated onto each point of curve a.
let npts  = length(ax)
let side  = ax * 0
let valid = ax * 0
let j     = length(bx) - 2
let i     = 0
while i < npts
  let c = ax[i] - ay[i]
  let moving = 1
  while moving > 0
    let moving = 0
    if j > 0
      if bx[j] - by[j] < c
        let j = j - 1
        let moving = 1
      end
    end
  end
  let c0 = bx[j] - by[j]
  let c1 = bx[j + 1] - by[j + 1]
  if c0 >= c
    if c >= c1
      if c0 > c1
        let xb = bx[j] + (bx[j + 1] - bx[j]) * (c - c0) / (c1 - c0)
        let side[i] = ax[i] - xb
        let valid[i] = 1
      end
    end
  end
  let i = i + 1
end

* smaller of the two lobes
let upper = 0
let lower = 0
let i = 0
while i < npts
  if valid[i] > 0
    let upper = max(upper, side[i])
    let lower = max(lower, -side[i])
  end
  let i = i + 1
end
let rough_snm = min(upper, lower) * 1000
echo "rough_snm_mv = $&rough_snm"
.endc
.end
