* ============================================================================
* bitline_charge.spice  charge of the far bitline pair against voltage
* ============================================================================

* ---------------------------------------------------------------- supply and controls
vvdd      vdd      0    {vdd}
vpch      pch_s    0    pulse(0 {vdd} 0.5n 100p 100p 100n 200n)
rpch      pch_s    pch_n 1k
vwen      wen      0    0
vdin      din      0    0
vsae      sae      0    0
vwloff    wloff    0    0

* ---------------------------------------------------------------- far column
* Wordlines held off at their near ends, cells on full supply
xarray bl15 blb15
+ wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7 wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15
+ vdd 0 array_slice
xio       bl15 blb15 pch_n wen din vdd 0 colio
xsa       bl15 blb15 sae 0 dout vdd 0 sense

* ---------------------------------------------------------------- drain
* A constant current drains one bitline after the precharge is off, bl for
* side 0 and blb for side 1. The other floats at its precharged level, as in
* a read.
.param side  = 0
.param drain = 20u
ibl       bl15     0    pwl(0 0 1.0n 0 1.01n {drain * (1 - side)})
iblb      blb15    0    pwl(0 0 1.0n 0 1.01n {drain * side})

* checkerboard of the far column
.ic v(xarray.xc0_15.q)=0  v(xarray.xc0_15.qb)={vdd}
+ v(xarray.xc1_15.q)={vdd}  v(xarray.xc1_15.qb)=0
+ v(xarray.xc2_15.q)=0  v(xarray.xc2_15.qb)={vdd}
+ v(xarray.xc3_15.q)={vdd}  v(xarray.xc3_15.qb)=0
+ v(xarray.xc4_15.q)=0  v(xarray.xc4_15.qb)={vdd}
+ v(xarray.xc5_15.q)={vdd}  v(xarray.xc5_15.qb)=0
+ v(xarray.xc6_15.q)=0  v(xarray.xc6_15.qb)={vdd}
+ v(xarray.xc7_15.q)={vdd}  v(xarray.xc7_15.qb)=0
+ v(xarray.xc8_15.q)=0  v(xarray.xc8_15.qb)={vdd}
+ v(xarray.xc9_15.q)={vdd}  v(xarray.xc9_15.qb)=0
+ v(xarray.xc10_15.q)=0 v(xarray.xc10_15.qb)={vdd}
+ v(xarray.xc11_15.q)={vdd} v(xarray.xc11_15.qb)=0
+ v(xarray.xc12_15.q)=0 v(xarray.xc12_15.qb)={vdd}
+ v(xarray.xc13_15.q)={vdd} v(xarray.xc13_15.qb)=0
+ v(xarray.xc14_15.q)=0 v(xarray.xc14_15.qb)={vdd}
+ v(xarray.xc15_15.q)={vdd} v(xarray.xc15_15.qb)=0

.csparam supply = {vdd}

.control
save v(bl15) v(blb15)
tran 5p 12n
set wr_singlescale
set wr_vecnames
linearize v(bl15) v(blb15)
wrdata bitline_charge.txt v(bl15) v(blb15)
.endc
