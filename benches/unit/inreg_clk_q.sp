unit_inreg_clk_q: clock to output of the input flip-flops
* ============================================================================
* inreg_clk_q.sp  clock to output and captured values of the inputs
* ============================================================================

* ---------------------------------------------------------------- timing
* Clock rises at 1, 5, 9 ... 25 ns (50% points), period 4 ns.
* din0 changes 0.3 ns before edges 1, 2, 3, 5 and 6 (setup).
* din1 and every other input change 0.3 ns after edges 0 to 6 (hold),
* as a register-launched test sequencer would drive them.
* din15 rises tsu before edge 1 and falls tsu before edge 2.
.param tedge  = 100p
.param tsu    = 0.3n
.param thd    = 2n
.param mode   = 0
.csparam vhalf  = {vdd/2}

vdd     vdd   0  {vdd}
vss     vss   0  0

* ---------------------------------------------------------------- sources
vclk    clks  0  pulse(0 {vdd} 0.95n {tedge} {tedge} 1.9n 4n)
rclk    clks  clk  1k

* setup pattern 0 1 0 1 1 0 1 captured at edges 0 to 6
vsu     sus   0  pwl(0 0  4.65n 0  4.75n {vdd}  8.65n {vdd}  8.75n 0
+                 12.65n 0  12.75n {vdd}  20.65n {vdd}  20.75n 0
+                 24.65n 0  24.75n {vdd})
* hold pattern 0 1 0 1 0 0 1 captured at edges 0 to 6
vhd     hds   0  pwl(0 0  1.25n 0  1.35n {vdd}  5.25n {vdd}  5.35n 0
+                  9.25n 0  9.35n {vdd}  13.25n {vdd}  13.35n 0
+                 21.25n 0  21.35n {vdd})
vhdb    hdbs  0  pwl(0 {vdd}  1.25n {vdd}  1.35n 0  5.25n 0  5.35n {vdd}
+                  9.25n {vdd}  9.35n 0  13.25n 0  13.35n {vdd}
+                 21.25n {vdd}  21.35n 0)

* din15, mode 0 for a setup-side change and mode 1 for a hold-side one
.param tr1 = {mode ? 5n + thd : 5n - tsu}
.param tf1 = {mode ? 9n + thd : 9n - tsu}
vsearch srs   0  pwl(0 0  {tr1-tedge/2} 0  {tr1+tedge/2} {vdd}
+                  {tf1-tedge/2} {vdd}  {tf1+tedge/2} 0)

rsu     sus   din0   1k
rhd     hds   din1   1k
rwe     hds   we     1k
raddr3  hdbs  addr3  1k
raddr2  hds   addr2  1k
raddr1  hdbs  addr1  1k
raddr0  hds   addr0  1k
rdin2   hds   din2   1k
rdin3   hdbs  din3   1k
rdin4   hds   din4   1k
rdin5   hdbs  din5   1k
rdin6   hds   din6   1k
rdin7   hdbs  din7   1k
rdin8   hds   din8   1k
rdin9   hdbs  din9   1k
rdin10  hds   din10  1k
rdin11  hdbs  din11  1k
rdin12  hds   din12  1k
rdin13  hdbs  din13  1k
rdin14  hds   din14  1k
rdin15  srs   din15  1k

* ---------------------------------------------------------------- device
xdut    clk vdd we addr3 addr2 addr1 addr0
+       din15 din14 din13 din12 din11 din10 din9 din8
+       din7 din6 din5 din4 din3 din2 din1 din0
+       we_q addr_q3 addr_q2 addr_q1 addr_q0
+       din_q15 din_q14 din_q13 din_q12 din_q11 din_q10 din_q9 din_q8
+       din_q7 din_q6 din_q5 din_q4 din_q3 din_q2 din_q1 din_q0
+       vdd vss inreg

* ---------------------------------------------------------------- loads
* we_q: two control gates. addr_q[3:2]: an inverter and two NAND2 inputs.
* addr_q[1:0]: an inverter and two NAND3 inputs. din_q: one write driver at
* the end of a column wire.
cwe     we_q     vss  5f
caddr3  addr_q3  vss  9f
caddr2  addr_q2  vss  9f
caddr1  addr_q1  vss  12f
caddr0  addr_q0  vss  12f
cdin15  din_q15  vss  15f
cdin14  din_q14  vss  15f
cdin13  din_q13  vss  15f
cdin12  din_q12  vss  15f
cdin11  din_q11  vss  15f
cdin10  din_q10  vss  15f
cdin9   din_q9   vss  15f
cdin8   din_q8   vss  15f
cdin7   din_q7   vss  15f
cdin6   din_q6   vss  15f
cdin5   din_q5   vss  15f
cdin4   din_q4   vss  15f
cdin3   din_q3   vss  15f
cdin2   din_q2   vss  15f
cdin1   din_q1   vss  15f
cdin0   din_q0   vss  15f

.tran 20p 27n

.control
save v(clk) v(din0) v(din1) v(din15) v(din_q0) v(din_q1) v(din_q15) v(we_q) v(addr_q0)
run
let vh   = vhalf
let vlo  = 0.2*vhalf
let vhi  = 1.8*vhalf
let v10  = 0.1*vhalf*2
let v90  = 0.9*vhalf*2

* ---------------------------------------------------------------- clock to output
* Edge 1 (5 ns) moves every hold-pattern output up, edge 2 (9 ns) down.
let cq_r  = -1
let cq_f  = -1
let cqa_r = -1
let cqa_f = -1
let cqw_r = -1
let cqw_f = -1
let st_w  = -1
let st_a  = -1
meas tran cq_r  trig v(clk) val=$&vh rise=1 td=4.5n targ v(din_q1)  val=$&vh  rise=1 td=4.5n
meas tran cq_f  trig v(clk) val=$&vh rise=1 td=8.5n targ v(din_q1)  val=$&vh  fall=1 td=8.5n
meas tran cqa_r trig v(clk) val=$&vh rise=1 td=4.5n targ v(addr_q0) val=$&vh  rise=1 td=4.5n
meas tran cqa_f trig v(clk) val=$&vh rise=1 td=8.5n targ v(addr_q0) val=$&vh  fall=1 td=8.5n
meas tran cqw_r trig v(clk) val=$&vh rise=1 td=4.5n targ v(we_q)    val=$&vh  rise=1 td=4.5n
meas tran cqw_f trig v(clk) val=$&vh rise=1 td=8.5n targ v(we_q)    val=$&vh  fall=1 td=8.5n
* settled: within 10% of the rail, worst of rise and fall
meas tran st_w  trig v(clk) val=$&vh rise=1 td=8.5n targ v(we_q)    val=$&v10 fall=1 td=8.5n
meas tran st_a  trig v(clk) val=$&vh rise=1 td=4.5n targ v(addr_q0) val=$&v90 rise=1 td=4.5n

* ---------------------------------------------------------------- captured values
* sampled 1.9 ns after each edge, just before the next change of clk
let s1 = -1
let s2 = -1
let s3 = -1
let s4 = -1
let s5 = -1
let s6 = -1
let h1 = -1
let h2 = -1
let h3 = -1
let h4 = -1
let h5 = -1
let h6 = -1
meas tran s1 find v(din_q0) at=6.9n
meas tran s2 find v(din_q0) at=10.9n
meas tran s3 find v(din_q0) at=14.9n
meas tran s4 find v(din_q0) at=18.9n
meas tran s5 find v(din_q0) at=22.9n
meas tran s6 find v(din_q0) at=26.9n
meas tran h1 find v(din_q1) at=6.9n
meas tran h2 find v(din_q1) at=10.9n
meas tran h3 find v(din_q1) at=14.9n
meas tran h4 find v(din_q1) at=18.9n
meas tran h5 find v(din_q1) at=22.9n
meas tran h6 find v(din_q1) at=26.9n

if cq_r gt 0 and cq_f gt 0 and cqa_r gt 0 and cqa_f gt 0 and cqw_r gt 0 and cqw_f gt 0 and st_w gt 0 and st_a gt 0 and s1 gt -1 and s2 gt -1 and s3 gt -1 and s4 gt -1 and s5 gt -1 and s6 gt -1 and h1 gt -1 and h2 gt -1 and h3 gt -1 and h4 gt -1 and h5 gt -1 and h6 gt -1
  let setup_ok = (s1 gt vhi) and (s2 lt vlo) and (s3 gt vhi) and (s4 gt vhi) and (s5 lt vlo) and (s6 gt vhi)
  let hold_ok  = (h1 gt vhi) and (h2 lt vlo) and (h3 gt vhi) and (h4 lt vlo) and (h5 lt vlo) and (h6 gt vhi)
  let clk_q_ns      = max(cq_r, cq_f)*1e9
  let clk_q_rise_ns = cq_r*1e9
  let clk_q_fall_ns = cq_f*1e9
  let clk_q_addr_ns = max(cqa_r, cqa_f)*1e9
  let clk_q_we_ns   = max(cqw_r, cqw_f)*1e9
  let settle_ns     = max(st_w, st_a)*1e9
  echo "setup_ok = $&setup_ok"
  echo "hold_ok = $&hold_ok"
  echo "clk_q_ns = $&clk_q_ns"
  echo "clk_q_rise_ns = $&clk_q_rise_ns"
  echo "clk_q_fall_ns = $&clk_q_fall_ns"
  echo "clk_q_addr_ns = $&clk_q_addr_ns"
  echo "clk_q_we_ns = $&clk_q_we_ns"
  echo "settle_ns = $&settle_ns"
else
  echo "error: a measure of the clock to output or the captured values failed"
  quit 1
end

.endc
.end
