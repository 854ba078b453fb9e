read_snm_lifted: read butterfly of one cell, bitlines held above vdd
* ============================================================================
* read_snm_lifted.sp  read butterfly with the bitlines above vdd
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

* Bitlines clamped at vdd + lift, above the largest overshoot of the reads
* in slice_overshoot (105 mV at ff_hot), so the read cell sees its worst bitline
* for the whole sweep.
.param    lift     = 0.12
vbl       bl_s     0    {vdd + lift}
vblb      blb_s    0    {vdd + lift}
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
set vsupply = $&supply

* sweep 1: q forced, qb read
alter rforce_q  = 1e-3
alter rforce_qb = 1e12
dc vforce_q 0 $vsupply 5m
wrdata read_snm_lifted_a.txt v(xcell.qb)

* sweep 2: qb forced, q read
alter rforce_q  = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $vsupply 5m
wrdata read_snm_lifted_b.txt v(xcell.q)

.endc
.end
