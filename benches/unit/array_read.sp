unit_array_read: read current of the far corner cell through the extracted array
* ============================================================================
* array_read.sp  far corner read current of the array
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and bitlines
* ----------------------------------------------------------------------------
vvdd      vdd      0    {vdd}

* column 15 held at vdd through the precharge resistance, the others tied
vbl       bl_s     0    {vdd}
vblb      blb_s    0    {vdd}
rbl       bl_s     bl15  10
rblb      blb_s    blb15 10

* ----------------------------------------------------------------------------
* wordlines
* ----------------------------------------------------------------------------
* row 15 rises at 1 ns through its driver resistance, the others stay off
vwl       wl_s     0    pulse(0 {vdd} 1n 50p 50p 10n 20n)
rwl       wl_s     wl15  1k

* ----------------------------------------------------------------------------
* array
* ----------------------------------------------------------------------------
xarr
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd blb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0
+ array16x16

* column 15 state: the far corner holds 0, the rest of the column holds 1
.ic v(xarr.xc0_15.q)={vdd} v(xarr.xc0_15.qb)=0
.ic v(xarr.xc1_15.q)={vdd} v(xarr.xc1_15.qb)=0
.ic v(xarr.xc2_15.q)={vdd} v(xarr.xc2_15.qb)=0
.ic v(xarr.xc3_15.q)={vdd} v(xarr.xc3_15.qb)=0
.ic v(xarr.xc4_15.q)={vdd} v(xarr.xc4_15.qb)=0
.ic v(xarr.xc5_15.q)={vdd} v(xarr.xc5_15.qb)=0
.ic v(xarr.xc6_15.q)={vdd} v(xarr.xc6_15.qb)=0
.ic v(xarr.xc7_15.q)={vdd} v(xarr.xc7_15.qb)=0
.ic v(xarr.xc8_15.q)={vdd} v(xarr.xc8_15.qb)=0
.ic v(xarr.xc9_15.q)={vdd} v(xarr.xc9_15.qb)=0
.ic v(xarr.xc10_15.q)={vdd} v(xarr.xc10_15.qb)=0
.ic v(xarr.xc11_15.q)={vdd} v(xarr.xc11_15.qb)=0
.ic v(xarr.xc12_15.q)={vdd} v(xarr.xc12_15.qb)=0
.ic v(xarr.xc13_15.q)={vdd} v(xarr.xc13_15.qb)=0
.ic v(xarr.xc14_15.q)={vdd} v(xarr.xc14_15.qb)=0
.ic v(xarr.xc15_15.q)=0 v(xarr.xc15_15.qb)={vdd}

.tran 10p 4n

.control
run
meas tran bl_current avg i(vbl) from=3n to=4n
meas tran q_held     avg v(xarr.xc15_15.q) from=3n to=4n
let read_current = -bl_current * 1e6
let q_level = q_held * 1000
echo "read_ua = $&read_current"
echo "q_read_mv = $&q_level"
.endc
.end
