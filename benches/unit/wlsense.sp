unit_wlsense: far wordline end to wl_ok for the lower and the upper half
* ============================================================================
* wlsense.sp  far wordline end to wl_ok, both halves
* ============================================================================

* ---------------------------------------------------------------- timing
* Two cycles of 4 ns. pch_n rises 0.5 ns before the wordline, as in the
* macro. Cycle 0 raises wlf0 (lower half), cycle 1 wlf15 (upper half). The
* far end of a wordline is taken as a 150 ps ramp.
.param period = 4n
.param tpch   = 0.5n
.param twl    = 1.0n
.param twidth = 2.0n
.param tedge  = 100p
.param tramp  = 150p
.func  tc(k)  {k*period}

.csparam vhalf = {vdd/2}
.csparam from0 = {tc(0) + twl - 0.1n}
.csparam from1 = {tc(1) + twl - 0.1n}
.csparam idle_to = {tc(0) + twl}

vdd     vdd   0  {vdd}
vss     vss   0  0

* ---------------------------------------------------------------- controls
vpch    pchs  0  pwl(0 0
+ {tc(0)+tpch} 0  {tc(0)+tpch+tedge} {vdd}  {tc(0)+twl+twidth+0.2n} {vdd}  {tc(0)+twl+twidth+0.2n+tedge} 0
+ {tc(1)+tpch} 0  {tc(1)+tpch+tedge} {vdd}  {tc(1)+twl+twidth+0.2n} {vdd}  {tc(1)+twl+twidth+0.2n+tedge} 0)
rpch    pchs  pch_n  1k
vwl0    wlf0  0  pwl(0 0  {tc(0)+twl} 0  {tc(0)+twl+tramp} {vdd}  {tc(0)+twl+twidth} {vdd}  {tc(0)+twl+twidth+tramp} 0)
vwl15   wlf15 0  pwl(0 0  {tc(1)+twl} 0  {tc(1)+twl+tramp} {vdd}  {tc(1)+twl+twidth} {vdd}  {tc(1)+twl+twidth+tramp} 0)

* ---------------------------------------------------------------- device
* the other far ends held off
xdut    wlf0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss wlf15
+       pch_n wl_ok vdd vss wlsense

* 50 um of wire back to ctrl and one NAND4 input
cwire   wl_ok vss 20f

.tran 2p {tc(2)}

.control
save v(wlf0) v(wlf15) v(wl_ok) v(pch_n)
run

meas tran lower trig v(wlf0)  val=$&vhalf rise=1 td=$&from0 targ v(wl_ok) val=$&vhalf rise=1 td=$&from0
meas tran upper trig v(wlf15) val=$&vhalf rise=1 td=$&from1 targ v(wl_ok) val=$&vhalf rise=1 td=$&from1

* wl_ok must stay low through the precharge and the early high phase
meas tran idle max v(wl_ok) from=0.3n to=$&idle_to

if lower gt 0 and upper gt 0 and idle gt -1
  let delay  = max(lower, upper)*1e9
  let low_ns = lower*1e9
  let up_ns  = upper*1e9
  let quiet  = idle lt 0.1*vhalf
  echo "wl_ok_ns = $&delay"
  echo "wl_ok_lower_ns = $&low_ns"
  echo "wl_ok_upper_ns = $&up_ns"
  echo "quiet = $&quiet"
else
  echo "error: a measure failed"
end
.endc
.end
