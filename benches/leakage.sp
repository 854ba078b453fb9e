leakage  array standby leakage with headers and precharge
* ============================================================================
* leakage.sp  array standby leakage with headers and precharge
* ============================================================================
* The array, its headers and its precharge devices run from vdda; the tap
* ladder and its selector run from vddp and are listed apart.

.include netlist/array16x16.spice
.include tests/cases/leakage.ic.spice

* ---------------------------------------------------------------- supplies
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}

* ---------------------------------------------------------------- standby controls
* Clock stopped low: precharge on, wordlines, drivers and assist off.
vpch src_pch 0 0
rpch src_pch pch_n 1k
vwen src_wen 0 0
rwen src_wen wen 1k
vwa  src_wa  0 0
rwa  src_wa  wa  1k
vdin src_din 0 0
rdin src_din din 1k
vwl  src_wl  0 0
rwl  src_wl  wl  1k
vtr1 src_tr1 0 0
rtr1 src_tr1 trim1 1k
vtr0 src_tr0 0 {vdd}
rtr0 src_tr0 trim0 1k
vdis src_dis 0 0
rdis src_dis assist_dis 1k

* ---------------------------------------------------------------- array
xarray
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7 wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7
+ vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ 0 array16x16

* ---------------------------------------------------------------- assist reference
xassist trim1 trim0 assist_dis 0 vtap vddp 0 assist_ref

* ---------------------------------------------------------------- headers
xhead0  vddc0  wa vtap 0 vdda 0 colhead
xhead1  vddc1  wa vtap 0 vdda 0 colhead
xhead2  vddc2  wa vtap 0 vdda 0 colhead
xhead3  vddc3  wa vtap 0 vdda 0 colhead
xhead4  vddc4  wa vtap 0 vdda 0 colhead
xhead5  vddc5  wa vtap 0 vdda 0 colhead
xhead6  vddc6  wa vtap 0 vdda 0 colhead
xhead7  vddc7  wa vtap 0 vdda 0 colhead
xhead8  vddc8  wa vtap 0 vdda 0 colhead
xhead9  vddc9  wa vtap 0 vdda 0 colhead
xhead10 vddc10 wa vtap 0 vdda 0 colhead
xhead11 vddc11 wa vtap 0 vdda 0 colhead
xhead12 vddc12 wa vtap 0 vdda 0 colhead
xhead13 vddc13 wa vtap 0 vdda 0 colhead
xhead14 vddc14 wa vtap 0 vdda 0 colhead
xhead15 vddc15 wa vtap 0 vdda 0 colhead

* ---------------------------------------------------------------- precharge and drivers
xio0  bl0  blb0  pch_n wen din vdda 0 colio
xio1  bl1  blb1  pch_n wen din vdda 0 colio
xio2  bl2  blb2  pch_n wen din vdda 0 colio
xio3  bl3  blb3  pch_n wen din vdda 0 colio
xio4  bl4  blb4  pch_n wen din vdda 0 colio
xio5  bl5  blb5  pch_n wen din vdda 0 colio
xio6  bl6  blb6  pch_n wen din vdda 0 colio
xio7  bl7  blb7  pch_n wen din vdda 0 colio
xio8  bl8  blb8  pch_n wen din vdda 0 colio
xio9  bl9  blb9  pch_n wen din vdda 0 colio
xio10 bl10 blb10 pch_n wen din vdda 0 colio
xio11 bl11 blb11 pch_n wen din vdda 0 colio
xio12 bl12 blb12 pch_n wen din vdda 0 colio
xio13 bl13 blb13 pch_n wen din vdda 0 colio
xio14 bl14 blb14 pch_n wen din vdda 0 colio
xio15 bl15 blb15 pch_n wen din vdda 0 colio

* The din complement inverter of each colio is periphery logic, but it sits
* on vdda here, so its leakage is counted with the array.
.control
tran 1n 300n
meas tran array avg i(vdda) from=250n to=300n
meas tran ladder avg i(vddp) from=250n to=300n
if (array < 0) & (ladder < 0)
  let per_bit_na = -array / 256 * 1e9
  let ladder_ua = -ladder * 1e6
  echo "per_bit_na = $&per_bit_na"
  echo "ladder_ua = $&ladder_ua"
else
  echo "error: a supply current has the wrong sign"
  quit 1
end
.endc
.end
