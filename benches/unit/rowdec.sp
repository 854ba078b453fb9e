unit_rowdec: wordline delay, edges and glitches of the row decoder
* ============================================================================
* rowdec.sp  wordline delay, edges and glitches of the row decoder
* ============================================================================

* ---------------------------------------------------------------- timing
* Cycles of 6 ns. The address changes 0.3 ns into a cycle, wlen is high
* from 1.5 ns to 4.5 ns. Rows selected in turn: 15 14 0 5 10 15 1.
.param tedge  = 100p
.param period = 6n
.csparam vhalf  = {vdd/2}
.csparam period = {period}

vdd     vdd   0  {vdd}
vss     vss   0  0

* ---------------------------------------------------------------- sources
vwlen   wlens 0  pulse(0 {vdd} {1.5n-tedge/2} {tedge} {tedge} {3n-tedge} {period})
rwlen   wlens wlen  1k

* address bits, cycle by cycle:    15 14  0  5 10 15  1
*                          addr3:   1  1  0  0  1  1  0
*                          addr2:   1  1  0  1  0  1  0
*                          addr1:   1  1  0  0  1  1  0
*                          addr0:   1  0  0  1  0  1  1
.func ta(k) {k*period + 0.3n}
va3     a3s   0  pwl(0 0  {ta(0)-50p} 0  {ta(0)+50p} {vdd}  {ta(2)-50p} {vdd}  {ta(2)+50p} 0
+                  {ta(4)-50p} 0  {ta(4)+50p} {vdd}  {ta(6)-50p} {vdd}  {ta(6)+50p} 0)
va2     a2s   0  pwl(0 0  {ta(0)-50p} 0  {ta(0)+50p} {vdd}  {ta(2)-50p} {vdd}  {ta(2)+50p} 0
+                  {ta(3)-50p} 0  {ta(3)+50p} {vdd}  {ta(4)-50p} {vdd}  {ta(4)+50p} 0
+                  {ta(5)-50p} 0  {ta(5)+50p} {vdd}  {ta(6)-50p} {vdd}  {ta(6)+50p} 0)
va1     a1s   0  pwl(0 0  {ta(0)-50p} 0  {ta(0)+50p} {vdd}  {ta(2)-50p} {vdd}  {ta(2)+50p} 0
+                  {ta(4)-50p} 0  {ta(4)+50p} {vdd}  {ta(6)-50p} {vdd}  {ta(6)+50p} 0)
va0     a0s   0  pwl(0 0  {ta(0)-50p} 0  {ta(0)+50p} {vdd}  {ta(1)-50p} {vdd}  {ta(1)+50p} 0
+                  {ta(3)-50p} 0  {ta(3)+50p} {vdd}  {ta(4)-50p} {vdd}  {ta(4)+50p} 0
+                  {ta(5)-50p} 0  {ta(5)+50p} {vdd})
ra3     a3s   addr_q3  1k
ra2     a2s   addr_q2  1k
ra1     a1s   addr_q1  1k
ra0     a0s   addr_q0  1k

* ---------------------------------------------------------------- wordline load
* One cell: 20 ohm of wordline wire, 0.5 fF of wire and two access gates.
* The bitlines sit at vdd and one storage node of each cell at 0, so one
* access device turns on as the wordline rises, as in a real row.
.subckt wlcell in out vdd vss
rwire   in   out  20
cwire   out  vss  0.5f
xacc0   vdd  out  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xacc1   vdd  out  vdd  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wlcell

* 16 cells, column 0 next to the driver
.subckt wlrow wl far vdd vss
xc0     wl   n0   vdd vss wlcell
xc1     n0   n1   vdd vss wlcell
xc2     n1   n2   vdd vss wlcell
xc3     n2   n3   vdd vss wlcell
xc4     n3   n4   vdd vss wlcell
xc5     n4   n5   vdd vss wlcell
xc6     n5   n6   vdd vss wlcell
xc7     n6   n7   vdd vss wlcell
xc8     n7   n8   vdd vss wlcell
xc9     n8   n9   vdd vss wlcell
xc10    n9   n10  vdd vss wlcell
xc11    n10  n11  vdd vss wlcell
xc12    n11  n12  vdd vss wlcell
xc13    n12  n13  vdd vss wlcell
xc14    n13  n14  vdd vss wlcell
xc15    n14  far  vdd vss wlcell
.ends wlrow

* ---------------------------------------------------------------- device
xdut    addr_q3 addr_q2 addr_q1 addr_q0 wlen
+       wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+       vss vdd vss rowdec

xrow0   wl0   far0   vdd vss wlrow
xrow1   wl1   far1   vdd vss wlrow
xrow2   wl2   far2   vdd vss wlrow
xrow3   wl3   far3   vdd vss wlrow
xrow4   wl4   far4   vdd vss wlrow
xrow5   wl5   far5   vdd vss wlrow
xrow6   wl6   far6   vdd vss wlrow
xrow7   wl7   far7   vdd vss wlrow
xrow8   wl8   far8   vdd vss wlrow
xrow9   wl9   far9   vdd vss wlrow
xrow10  wl10  far10  vdd vss wlrow
xrow11  wl11  far11  vdd vss wlrow
xrow12  wl12  far12  vdd vss wlrow
xrow13  wl13  far13  vdd vss wlrow
xrow14  wl14  far14  vdd vss wlrow
xrow15  wl15  far15  vdd vss wlrow

* wlen wire from the control block
cwlen   wlen  vss  5f

.tran 10p 42n

.control
save v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(far0) v(far1) v(far2) v(far3) v(far4) v(far5) v(far6) v(far7)
+ v(far8) v(far9) v(far10) v(far11) v(far12) v(far13) v(far14) v(far15)
+ v(xdut.sel15) v(xdut.sel14) v(xdut.sel0) v(xdut.sel5) v(xdut.sel10) v(xdut.sel1)
run

let vh     = vhalf
let v10    = 0.2*vhalf
let v90    = 1.8*vhalf
let ncycle = 7
compose sel values 15 14 0 5 10 15 1

let fails    = 0
let far_max  = 0
let near_max = 0
let dec_max  = 0
let drv_max  = 0
let rise_max = 0
let fall_max = 0
let off_max  = 0
let glitch   = 0
let peak_min = 10

* ---------------------------------------------------------------- selected row
let k = 0
while k lt ncycle
  let sk  = sel[k]
  let t0  = k*period
  let tw  = t0 + 1.2n
  let tf  = t0 + 4.2n
  set s = "$&sk"
  let d_far  = -1
  let d_near = -1
  let d_dec  = -1
  let r10    = -1
  let r90    = -1
  let d_fall = -1
  let d_off  = -1
  let peak   = -1
  meas tran d_far  trig v(wlen) val=$&vh rise=1 td=$&tw targ v(far$s)       val=$&vh  rise=1 td=$&tw
  meas tran d_near trig v(wlen) val=$&vh rise=1 td=$&tw targ v(wl$s)        val=$&vh  rise=1 td=$&tw
  meas tran d_dec  trig v(wlen) val=$&vh rise=1 td=$&tw targ v(xdut.sel$s)  val=$&vh  rise=1 td=$&tw
  meas tran r10    when v(far$s)=$&v10 rise=1 td=$&tw
  meas tran r90    when v(far$s)=$&v90 rise=1 td=$&tw
  meas tran d_fall trig v(wlen) val=$&vh fall=1 td=$&tf targ v(far$s)       val=$&vh  fall=1 td=$&tf
  meas tran d_off  trig v(wlen) val=$&vh fall=1 td=$&tf targ v(far$s)       val=$&v10 fall=1 td=$&tf
  meas tran peak   max v(far$s) from=$&tw to=$&tf
  if d_far lt 0 or d_near lt 0 or d_dec lt 0 or r10 lt 0 or r90 lt 0 or d_fall lt 0 or d_off lt 0 or peak lt 0
    let fails = fails + 1
  end
  let far_max  = max(far_max, d_far)
  let near_max = max(near_max, d_near)
  let dec_max  = max(dec_max, d_dec)
  let drv_max  = max(drv_max, d_far - d_dec)
  let rise_max = max(rise_max, r90 - r10)
  let fall_max = max(fall_max, d_fall)
  let off_max  = max(off_max, d_off)
  let peak_min = min(peak_min, peak)
  let k = k + 1
end

* ---------------------------------------------------------------- other rows
* Every row but the selected one, near and far end, over the whole cycle,
* and the selected row too while wlen is still low after the address change.
* The row selected in the cycle before is off 1.5 ns before the cycle starts.
let k = 1
while k lt ncycle
  let sk = sel[k]
  let t0 = k*period
  let r  = 0
  while r lt 16
    let t1 = t0 + period - 0.1n
    if r eq sk
      let t1 = t0 + 1.4n
    end
    set q = "$&r"
    let gn = -1
    let gf = -1
    meas tran gn max v(wl$q)  from=$&t0 to=$&t1
    meas tran gf max v(far$q) from=$&t0 to=$&t1
    if gn lt -0.5 or gf lt -0.5
      let fails = fails + 1
    end
    let glitch = max(glitch, max(gn, gf))
    let r = r + 1
  end
  let k = k + 1
end

if fails eq 0
  let wl_far_ns    = far_max*1e9
  let wl_near_ns   = near_max*1e9
  let decode_ns    = dec_max*1e9
  let driver_ns    = drv_max*1e9
  let wl_rise_ps   = rise_max*1e12
  let wl_fall_ns   = fall_max*1e9
  let wl_off_ns    = off_max*1e9
  let wl_glitch_mv = glitch*1e3
  let wl_peak_v    = peak_min
  let decode_ok    = (peak_min gt v90) and (glitch lt 0.05)
  echo "wl_far_ns = $&wl_far_ns"
  echo "wl_near_ns = $&wl_near_ns"
  echo "decode_ns = $&decode_ns"
  echo "driver_ns = $&driver_ns"
  echo "wl_rise_ps = $&wl_rise_ps"
  echo "wl_fall_ns = $&wl_fall_ns"
  echo "wl_off_ns = $&wl_off_ns"
  echo "wl_glitch_mv = $&wl_glitch_mv"
  echo "wl_peak_v = $&wl_peak_v"
  echo "decode_ok = $&decode_ok"
else
  echo "error: $&fails measures failed"
end
.endc
.end
