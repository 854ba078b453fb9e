unit_sense: resolution time and hold of one sense amplifier
* ============================================================================
* sense.sp  resolution and hold of one sense amplifier
* ============================================================================

* ---------------------------------------------------------------- timing
* Cycles of 5 ns. Cycle 0 sets dout to 0, cycles 1 to 4 apply +90, -90, +20
* and -20 mV, so dout toggles on every firing. The differential is applied
* 1.5 ns before sae rises and removed when sae falls.
.param period = 5n
.param tstart = 1n
.param tlead  = 1.5n
.param twidth = 2n
.param tedge  = 100p
.param dlarge = 0.09
.param dsmall = 0.02
.func  tc(k)  {tstart + k*period}
.param tsae1  = {tc(1) + tlead}
.param tsae2  = {tc(2) + tlead}
.param tsae3  = {tc(3) + tlead}
.param tsae4  = {tc(4) + tlead}
.param tend   = {tc(5) + tlead}

.csparam vhalf  = {vdd/2}
.csparam tsae1  = {tsae1}
.csparam tsae2  = {tsae2}
.csparam tsae3  = {tsae3}
.csparam tsae4  = {tsae4}
.csparam tend   = {tend}
.csparam period = {period}
.csparam twidth = {twidth}
.csparam dlarge = {dlarge}

vdd     vdd  0  {vdd}
vss     vss  0  0

* ---------------------------------------------------------------- bitlines
* Each input is a 20 fF bitline fed through 10 kohm, so kickback shows for a
* few hundred picoseconds as it would on a floating bitline.
vbl     bls  0  pwl(0 {vdd}
+ {tc(0)}               {vdd}        {tc(0)+tedge}               {vdd-dlarge}
+ {tc(0)+tlead+twidth}  {vdd-dlarge} {tc(0)+tlead+twidth+tedge}  {vdd}
+ {tc(2)}               {vdd}        {tc(2)+tedge}               {vdd-dlarge}
+ {tc(2)+tlead+twidth}  {vdd-dlarge} {tc(2)+tlead+twidth+tedge}  {vdd}
+ {tc(4)}               {vdd}        {tc(4)+tedge}               {vdd-dsmall}
+ {tc(4)+tlead+twidth}  {vdd-dsmall} {tc(4)+tlead+twidth+tedge}  {vdd})
vblb    blbs 0  pwl(0 {vdd}
+ {tc(1)}               {vdd}        {tc(1)+tedge}               {vdd-dlarge}
+ {tc(1)+tlead+twidth}  {vdd-dlarge} {tc(1)+tlead+twidth+tedge}  {vdd}
+ {tc(3)}               {vdd}        {tc(3)+tedge}               {vdd-dsmall}
+ {tc(3)+tlead+twidth}  {vdd-dsmall} {tc(3)+tlead+twidth+tedge}  {vdd})
rbl     bls  bl   10k
rblb    blbs blb  10k
cbl     bl   vss  20f
cblb    blb  vss  20f

* ---------------------------------------------------------------- sense enable
vsae    saes 0    pulse(0 {vdd} {tstart+tlead} {tedge} {tedge} {twidth} {period})
rsae    saes sae  1k

* ---------------------------------------------------------------- device
xsense  bl blb sae vss dout vdd vss sense

* flip-flop input and routing
xldp    ldo  dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xldn    ldo  dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire   dout vss  20f

.tran 2p {tend}

.control
save v(bl) v(blb) v(sae) v(dout) v(xsense.la) v(xsense.lb)
run

* sae to dout
let window = 0.2n
let from1  = tsae1 - window
let from2  = tsae2 - window
let from3  = tsae3 - window
let from4  = tsae4 - window
meas tran out1 trig v(sae) val=$&vhalf rise=1 td=$&from1 targ v(dout) val=$&vhalf rise=1 td=$&from1
meas tran out2 trig v(sae) val=$&vhalf rise=1 td=$&from2 targ v(dout) val=$&vhalf fall=1 td=$&from2
meas tran out3 trig v(sae) val=$&vhalf rise=1 td=$&from3 targ v(dout) val=$&vhalf rise=1 td=$&from3
meas tran out4 trig v(sae) val=$&vhalf rise=1 td=$&from4 targ v(dout) val=$&vhalf fall=1 td=$&from4

* sae to the falling latch output
meas tran lat1 trig v(sae) val=$&vhalf rise=1 td=$&from1 targ v(xsense.la) val=$&vhalf fall=1 td=$&from1
meas tran lat2 trig v(sae) val=$&vhalf rise=1 td=$&from2 targ v(xsense.lb) val=$&vhalf fall=1 td=$&from2

* hold through each following reset
let hold_from = tsae1 + twidth + 0.3n
let hold_to   = tsae1 + period - 0.1n
meas tran hold1 min v(dout) from=$&hold_from to=$&hold_to
let hold_from = hold_from + period
let hold_to   = hold_to + period
meas tran hold2 max v(dout) from=$&hold_from to=$&hold_to
let hold_from = hold_from + period
let hold_to   = hold_to + period
meas tran hold3 min v(dout) from=$&hold_from to=$&hold_to
let hold_from = hold_from + period
let hold_to   = tend
meas tran hold4 max v(dout) from=$&hold_from to=$&hold_to

* kickback in the first +90 mV firing
let kick_from  = tsae1 - window
let kick_to    = tsae1 + 1n
let difference = v(bl) - v(blb)
meas tran dmin min difference from=$&kick_from to=$&kick_to
meas tran dmax max difference from=$&kick_from to=$&kick_to
meas tran bmin min v(bl) from=$&kick_from to=$&kick_to

if out1 gt 0 and out2 gt 0 and out3 gt 0 and out4 gt 0 and lat1 gt 0 and lat2 gt 0 and hold1 gt -1 and hold2 gt -1 and hold3 gt -1 and hold4 gt -1 and dmin gt -1 and dmax gt -1 and bmin gt -1
  let high     = 1.8*vhalf
  let low      = 0.2*vhalf
  let held     = (hold1 gt high) and (hold2 lt low) and (hold3 gt high) and (hold4 lt low)
  let resolve  = max(out1, out2)*1e9
  let small    = max(out3, out4)*1e9
  let latch    = max(lat1, lat2)*1e9
  let output   = max(out1 - lat1, out2 - lat2)*1e9
  let kick     = max(abs(dmin - dlarge), abs(dmax - dlarge))*1e3
  let kick_cm  = (2*vhalf - bmin)*1e3
  echo "resolve_ns = $&resolve"
  echo "resolve_20mv_ns = $&small"
  echo "latch_ns = $&latch"
  echo "output_ns = $&output"
  echo "held = $&held"
  echo "kickback_mv = $&kick"
  echo "kickback_cm_mv = $&kick_cm"
else
  echo "error: a measure failed"
end
.endc
.end
