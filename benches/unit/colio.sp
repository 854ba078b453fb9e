unit_colio: precharge and write times of one column
* ============================================================================
* colio.sp  precharge and write times of one column
* ============================================================================

* ---------------------------------------------------------------- timing
* Three write cycles of 10 ns: 1 (sets the cell), then 0 and 1, each against
* the value the cell holds. Each cycle raises pch_n, then wl, then wen, and
* drops them in the order wl, wen, pch_n. din changes during the precharge
* phase, which lasts 5.6 ns, less than the 10 ns of the macro.
.param period = 10n
.param tstart = 2n
.param tedge  = 100p
.param twl    = 0.2n
.param twen   = 0.4n
.param toff   = 4n
.param tgap   = 0.2n
.param tdin   = 5n
.func  tc(k)  {tstart + k*period}
.param tend   = {tc(3)}

.csparam vhalf = {vdd/2}
.csparam vlow  = {0.1}
.csparam vtop  = {vdd - 0.01}
.csparam tw1   = {tc(1) + twen - 0.2n}
.csparam tw2   = {tc(2) + twen - 0.2n}
.csparam tp1   = {tc(1) + toff + 2*tgap - 0.2n}
.csparam tp2   = {tc(2) + toff + 2*tgap - 0.2n}
.csparam tq1   = {tc(1) + toff + 2*tgap}
.csparam tq2   = {tc(2) + toff + 2*tgap}
.csparam tr1   = {tc(2) - 0.05n}
.csparam tr2   = {tend - 0.05n}

vdd     vdd  0  {vdd}
vss     vss  0  0

* ---------------------------------------------------------------- controls
vpch    pchs 0  pwl(0 0
+ {tc(0)} 0  {tc(0)+tedge} {vdd}  {tc(0)+toff+2*tgap} {vdd}  {tc(0)+toff+2*tgap+tedge} 0
+ {tc(1)} 0  {tc(1)+tedge} {vdd}  {tc(1)+toff+2*tgap} {vdd}  {tc(1)+toff+2*tgap+tedge} 0
+ {tc(2)} 0  {tc(2)+tedge} {vdd}  {tc(2)+toff+2*tgap} {vdd}  {tc(2)+toff+2*tgap+tedge} 0)
vwl     wls  0  pwl(0 0
+ {tc(0)+twl} 0  {tc(0)+twl+tedge} {vdd}  {tc(0)+toff} {vdd}  {tc(0)+toff+tedge} 0
+ {tc(1)+twl} 0  {tc(1)+twl+tedge} {vdd}  {tc(1)+toff} {vdd}  {tc(1)+toff+tedge} 0
+ {tc(2)+twl} 0  {tc(2)+twl+tedge} {vdd}  {tc(2)+toff} {vdd}  {tc(2)+toff+tedge} 0)
vwen    wens 0  pwl(0 0
+ {tc(0)+twen} 0  {tc(0)+twen+tedge} {vdd}  {tc(0)+toff+tgap} {vdd}  {tc(0)+toff+tgap+tedge} 0
+ {tc(1)+twen} 0  {tc(1)+twen+tedge} {vdd}  {tc(1)+toff+tgap} {vdd}  {tc(1)+toff+tgap+tedge} 0
+ {tc(2)+twen} 0  {tc(2)+twen+tedge} {vdd}  {tc(2)+toff+tgap} {vdd}  {tc(2)+toff+tgap+tedge} 0)
vdin    dins 0  pwl(0 {vdd}
+ {tc(0)+tdin} {vdd}  {tc(0)+tdin+tedge} 0
+ {tc(1)+tdin} 0      {tc(1)+tdin+tedge} {vdd})
rpch    pchs pch_n 1k
rwl     wls  wl    1k
rwen    wens wen   1k
rdin    dins din   1k

* ---------------------------------------------------------------- device
xcolio  bl blb pch_n wen din vdd vss colio

* ---------------------------------------------------------------- bitline load
* the cell being written, on a full supply so that it fights hardest
xcell   bl blb wl vdd vss bitcell

* drains of the other 15 access devices, cells storing 0 on bl and 1 on blb
xa01 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa02 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa03 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa04 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa05 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa06 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa07 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa08 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa09 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa12 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa13 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa14 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa15 bl  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb01 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb02 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb03 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb04 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb05 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb06 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb07 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb08 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb09 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb12 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb13 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb14 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb15 blb vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense amplifier inputs, held in reset as during a write
xsense  bl blb vss vss dout vdd vss sense

* bitline wire
cwbl    bl   vss  20f
cwblb   blb  vss  20f

.tran 2p {tend}

.control
save v(bl) v(blb) v(wen) v(pch_n) v(xcell.q)
run

* wen to the bitline below 0.1 V
meas tran write1 trig v(wen) val=$&vhalf rise=1 td=$&tw1 targ v(bl)  val=$&vlow fall=1 td=$&tw1
meas tran write2 trig v(wen) val=$&vhalf rise=1 td=$&tw2 targ v(blb) val=$&vlow fall=1 td=$&tw2

* pch_n to the bitline within 10 mV of vdd
meas tran pre1 trig v(pch_n) val=$&vhalf fall=1 td=$&tp1 targ v(bl)  val=$&vtop rise=1 td=$&tp1
meas tran pre2 trig v(pch_n) val=$&vhalf fall=1 td=$&tp2 targ v(blb) val=$&vtop rise=1 td=$&tp2

* bitline left at the end of each precharge phase
meas tran rest1 find v(bl)  at=$&tr1
meas tran rest2 find v(blb) at=$&tr2

* cell state after each write
meas tran q1 find v(xcell.q) at=$&tq1
meas tran q2 find v(xcell.q) at=$&tq2

if write1 gt 0 and write2 gt 0 and pre1 gt 0 and pre2 gt 0 and q1 gt -1 and q2 gt -1 and rest1 gt -1 and rest2 gt -1
  let write     = max(write1, write2)*1e9
  let precharge = max(pre1, pre2)*1e9
  let residual  = (2*vhalf - min(rest1, rest2))*1e3
  let written   = (q1 lt 0.2*vhalf) and (q2 gt 1.8*vhalf)
  echo "write_ns = $&write"
  echo "precharge_ns = $&precharge"
  echo "residual_mv = $&residual"
  echo "written = $&written"
else
  echo "error: a measure failed"
end
.endc
.end
