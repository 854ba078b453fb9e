sense_offset: input offset of one sense amplifier by bisection
* ============================================================================
* sense_offset.sp  input offset of one sense amplifier by bisection
* ============================================================================

* ---------------------------------------------------------------- trial
* One trial fires the amplifier twice, first with 100 mV of the opposite sign
* to leave the worst history in the latch, then with the trial differential.
* One input stays at vdd and the other falls, as after a read. dout is read
* 5.9 ns after the second firing, because near the trip point the latch takes
* several nanoseconds to resolve and an early read returns the last decision.
.param dv     = 0
.param dpre   = {dv >= 0 ? -0.1 : 0.1}
.param tedge  = 100p
.param tpre   = 0.5n
.param tfire1 = 1.0n
.param treset = 2.5n
.param ttrial = 3.0n
.param tfire2 = 4.0n
.param tread  = 9.9n
.param tend   = 10n
.csparam vhalf = {vdd/2}
.csparam tread = {tread}
.csparam tend  = {tend}

vdd     vdd  0  {vdd}
vss     vss  0  0

* ---------------------------------------------------------------- inputs
vbl     bls  0  pwl(0 {vdd}
+ {tpre}    {vdd}                {tpre+tedge}    {vdd-max(0,-dpre)}
+ {treset}  {vdd-max(0,-dpre)}   {treset+tedge}  {vdd}
+ {ttrial}  {vdd}                {ttrial+tedge}  {vdd-max(0,-dv)})
vblb    blbs 0  pwl(0 {vdd}
+ {tpre}    {vdd}                {tpre+tedge}    {vdd-max(0,dpre)}
+ {treset}  {vdd-max(0,dpre)}    {treset+tedge}  {vdd}
+ {ttrial}  {vdd}                {ttrial+tedge}  {vdd-max(0,dv)})
rbl     bls  bl   1k
rblb    blbs blb  1k
cbl     bl   vss  20f
cblb    blb  vss  20f

* ---------------------------------------------------------------- sense enable
vsae    saes 0   pwl(0 0
+ {tfire1} 0  {tfire1+tedge} {vdd}  {treset} {vdd}  {treset+tedge} 0
+ {tfire2} 0  {tfire2+tedge} {vdd})
rsae    saes sae 1k

* ---------------------------------------------------------------- device
xsense  bl blb sae vss dout vdd vss sense

* flip-flop input and routing
xldp    ldo  dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xldn    ldo  dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire   dout vss  20f

.control
save v(dout)
set iterations = 10
set lo = -0.1
set hi = 0.1

* bracket
set decisions = ""
foreach limit $lo $hi
  alterparam dv = $limit
  reset
  tran 5p $&tend
  meas tran vout find v(dout) at=$&tread
  let decision = vout gt vhalf
  set decisions = "$decisions$&decision"
  destroy all
end
if $decisions ne 01
  echo "error: decisions $decisions at the bracket $lo and $hi V, expected 0 then 1"
  quit 1
end

* bisection
set n = 0
while $n < $iterations
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam dv = $mid
  reset
  tran 5p $&tend
  meas tran vout find v(dout) at=$&tread
  let decision = vout gt vhalf
  if $&decision
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  destroy all
  let next = $n + 1
  set n = "$&next"
end

* The final bracket is fired again. A mismatch draw that changed between
* trials would show here as decisions other than 0 then 1.
set decisions = ""
foreach limit $lo $hi
  alterparam dv = $limit
  reset
  tran 5p $&tend
  meas tran vout find v(dout) at=$&tread
  let decision = vout gt vhalf
  set decisions = "$decisions$&decision"
  destroy all
end
if $decisions ne 01
  echo "error: decisions $decisions at the final bracket $lo and $hi V, expected 0 then 1"
  quit 1
end

let offset = ($lo + $hi)/2*1e3
echo "offset_mv = $&offset"
echo "iterations = $n"
.endc
.end
