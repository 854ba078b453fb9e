unit_bitcell_read: read current of one cell holding 0, wordline on, bitlines at vdd
* ============================================================================
* bitcell_read.sp  read current of one cell
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and wordline
* ----------------------------------------------------------------------------
vvdd      vdd      0    {vdd}
vvddc     vddc     0    {vdd}

* wordline driver output, rising at 1 ns
vwl       wl_s     0    pulse(0 {vdd} 1n 50p 50p 10n 20n)
rwl       wl_s     wl   1k

* bitlines held at vdd, standing for the precharge devices
vbl       bl_s     0    {vdd}
vblb      blb_s    0    {vdd}
rbl       bl_s     bl   10
rblb      blb_s    blb  10

* ----------------------------------------------------------------------------
* cell, holding 0 on q
* ----------------------------------------------------------------------------
xcell     bl  blb  wl  vddc  0  bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.tran 10p 4n

.control
run
meas tran bl_current avg i(vbl) from=3n to=4n
meas tran q_held     avg v(xcell.q) from=3n to=4n
let read_current = -bl_current * 1e6
let q_level = q_held * 1000
echo "read_ua = $&read_current"
echo "q_read_mv = $&q_level"
.endc
.end
