unit_ctrl: edge order of the control block in write and read cycles
* ============================================================================
* ctrl.sp  edge order of the control in write and read cycles
* ============================================================================

* ---------------------------------------------------------------- timing
* 50 MHz, clock rises at 1, 21, 41 and 61 ns (50% points).
*   cycle 0  read of row 0, sets the registers
*   cycle 1  write of row 15
*   cycle 2  read of row 14
*   cycle 3  write of row 15 with assist_dis high
* Inputs change 0.3 ns after each clock rise, as the test sequencer drives
* them. sae rises tsae after every clock rise and falls with the clock.
.param tedge  = 100p
.param period = 20n
.param thigh  = 10n
.param tlaunch = 0.3n
.param tsae   = 2.5n
.csparam vhalf  = {vdd/2}

vdd     vdd   0  {vdd}
vss     vss   0  0

* ---------------------------------------------------------------- sources
vclk    clks  0  pulse(0 {vdd} {1n-tedge/2} {tedge} {tedge} {thigh-tedge} {period})
rclk    clks  clk  1k
vsae    saes  0  pulse(0 {vdd} {1n+tsae-tedge/2} {tedge} {tedge} {thigh-tsae-tedge} {period})
rsae    saes  sae  1k

.func tl(k) {1n + k*period + tlaunch}
* we: 0 1 0 1 captured at edges 0 to 3
vwe     wes   0  pwl(0 0  {tl(0)-50p} 0  {tl(0)+50p} {vdd}  {tl(1)-50p} {vdd}  {tl(1)+50p} 0
+                  {tl(2)-50p} 0  {tl(2)+50p} {vdd})
* addr: 0 15 14 15, so addr_q[3:1] rise once and addr_q0 toggles
vahi    ahis  0  pwl(0 0  {tl(0)-50p} 0  {tl(0)+50p} {vdd})
valo    alos  0  pwl(0 0  {tl(0)-50p} 0  {tl(0)+50p} {vdd}  {tl(1)-50p} {vdd}  {tl(1)+50p} 0
+                  {tl(2)-50p} 0  {tl(2)+50p} {vdd})
* assist_dis is static and set high in the low phase of cycle 2
vdis    diss  0  pwl(0 0  52n 0  52.1n {vdd})

rwe     wes   we     1k
raddr3  ahis  addr3  1k
raddr2  ahis  addr2  1k
raddr1  ahis  addr1  1k
raddr0  alos  addr0  1k
rdis    diss  assist_dis 1k
rdin15  vss   din15  1k
rdin14  vss   din14  1k
rdin13  vss   din13  1k
rdin12  vss   din12  1k
rdin11  vss   din11  1k
rdin10  vss   din10  1k
rdin9   vss   din9   1k
rdin8   vss   din8   1k
rdin7   vss   din7   1k
rdin6   vss   din6   1k
rdin5   vss   din5   1k
rdin4   vss   din4   1k
rdin3   vss   din3   1k
rdin2   vss   din2   1k
rdin1   vss   din1   1k
rdin0   vss   din0   1k

* ---------------------------------------------------------------- registers and decoder
* we_q and addr_q come from the real flip-flops and the wordlines from the
* real decoder, so the order is checked against their own corner timing.
xreg    clk vdd we addr3 addr2 addr1 addr0
+       din15 din14 din13 din12 din11 din10 din9 din8
+       din7 din6 din5 din4 din3 din2 din1 din0
+       we_q addr_q3 addr_q2 addr_q1 addr_q0
+       din_q15 din_q14 din_q13 din_q12 din_q11 din_q10 din_q9 din_q8
+       din_q7 din_q6 din_q5 din_q4 din_q3 din_q2 din_q1 din_q0
+       vdd vss inreg

xdec    addr_q3 addr_q2 addr_q1 addr_q0 wlen
+       wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+       vss vdd vss rowdec

* ---------------------------------------------------------------- device
xdut    clk vdd vss we_q sae wl_ok assist_dis wlen pch_n wen wa sae_i vdd vdd vss ctrl

* far-end wordline detector on the loaded wordlines
xwls    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 far14 far15
+       pch_n wl_ok vdd vss wlsense
cwlok   wl_ok  vss  8f

* ---------------------------------------------------------------- loads
* pch_n    16 columns of three precharge PMOS and wire
* wen      32 write driver NMOS gates and wire
* wa       16 header PMOS and 16 clamp switch NMOS and wire
* sae_i    16 sense amplifier tails and wire
cpch    pch_n  vss  100f
cwen    wen    vss  80f
cwa     wa     vss  120f
csae    sae_i  vss  100f
cwlen   wlen   vss  5f
cdin    din_q0 vss  15f

* Wordline: 16 cells of 20 ohm, 0.5 fF of wire and two 0.85 fF access
* gates each. Rows 15 and 14 carry the ladder, the rest a lumped load.
.subckt wlrc wl far vss
r1      wl   n1   20
c1      n1   vss  2.2f
r2      n1   n2   20
c2      n2   vss  2.2f
r3      n2   n3   20
c3      n3   vss  2.2f
r4      n3   n4   20
c4      n4   vss  2.2f
r5      n4   n5   20
c5      n5   vss  2.2f
r6      n5   n6   20
c6      n6   vss  2.2f
r7      n6   n7   20
c7      n7   vss  2.2f
r8      n7   n8   20
c8      n8   vss  2.2f
r9      n8   n9   20
c9      n9   vss  2.2f
r10     n9   n10  20
c10     n10  vss  2.2f
r11     n10  n11  20
c11     n11  vss  2.2f
r12     n11  n12  20
c12     n12  vss  2.2f
r13     n12  n13  20
c13     n13  vss  2.2f
r14     n13  n14  20
c14     n14  vss  2.2f
r15     n14  n15  20
c15     n15  vss  2.2f
r16     n15  far  20
c16     far  vss  2.2f
.ends wlrc
xwl15   wl15  far15  vss  wlrc
xwl14   wl14  far14  vss  wlrc
cwl13   wl13  vss  35f
cwl12   wl12  vss  35f
cwl11   wl11  vss  35f
cwl10   wl10  vss  35f
cwl9    wl9   vss  35f
cwl8    wl8   vss  35f
cwl7    wl7   vss  35f
cwl6    wl6   vss  35f
cwl5    wl5   vss  35f
cwl4    wl4   vss  35f
cwl3    wl3   vss  35f
cwl2    wl2   vss  35f
cwl1    wl1   vss  35f
cwl0    wl0   vss  35f

.tran 20p 76n

.control
save i(vdd) v(clk) v(sae) v(we_q) v(addr_q0) v(wlen) v(pch_n) v(wen) v(wa) v(sae_i)
+ v(far15) v(far14) v(xdut.win_n) v(xdut.wr_n) v(xdut.we_qn)
+ v(xdec.addr_n0) v(xdec.high_n0) v(xdec.high_n3) v(xdut.tap_wl)
run

let vh   = vhalf
let v10  = 0.2*vhalf
let v90  = 1.8*vhalf
let fails = 0

* ---------------------------------------------------------------- write cycle
let c1r = -1
let c1f = -1
meas tran c1r when v(clk)=$&vh rise=1 td=20n
meas tran c1f when v(clk)=$&vh fall=1 td=20n
let tr = c1r - 0.5n
let tf = c1f - 0.5n

let e = vector(26)
let e = e - 1
meas tran e0  when v(pch_n)=$&vh   rise=1 td=$&tr
meas tran e1  when v(wa)=$&vh      rise=1 td=$&tr
meas tran e2  when v(wen)=$&vh     rise=1 td=$&tr
meas tran e3  when v(wlen)=$&vh    rise=1 td=$&tr
meas tran e4  when v(far15)=$&vh   rise=1 td=$&tr
meas tran e5  when v(we_q)=$&v90   rise=1 td=$&tr
meas tran e6  when v(wlen)=$&vh    fall=1 td=$&tf
meas tran e7  when v(far15)=$&v10  fall=1 td=$&tf
meas tran e8  when v(wen)=$&vh     fall=1 td=$&tf
meas tran e9  when v(wa)=$&vh      fall=1 td=$&tf
meas tran e10 when v(pch_n)=$&vh   fall=1 td=$&tf
* gating edge against the settled data side
meas tran e11 when v(xdut.win_n)=$&vh  fall=1 td=$&tr
meas tran e12 when v(xdut.wr_n)=$&v10  fall=1 td=$&tr
meas tran e13 when v(xdut.we_qn)=$&v10 fall=1 td=$&tr
meas tran e14 when v(xdec.high_n3)=$&v10 fall=1 td=$&tr
meas tran e15 when v(xdec.high_n0)=$&v90 rise=1 td=$&tr
* edges at the loads
meas tran e16 trig v(wa)    val=$&v10 rise=1 td=$&tr targ v(wa)    val=$&v90 rise=1 td=$&tr
meas tran e17 trig v(wa)    val=$&v90 fall=1 td=$&tf targ v(wa)    val=$&v10 fall=1 td=$&tf
meas tran e18 trig v(wen)   val=$&v10 rise=1 td=$&tr targ v(wen)   val=$&v90 rise=1 td=$&tr
meas tran e19 trig v(wen)   val=$&v90 fall=1 td=$&tf targ v(wen)   val=$&v10 fall=1 td=$&tf
meas tran e20 trig v(pch_n) val=$&v10 rise=1 td=$&tr targ v(pch_n) val=$&v90 rise=1 td=$&tr
meas tran e21 trig v(pch_n) val=$&v90 fall=1 td=$&tf targ v(pch_n) val=$&v10 fall=1 td=$&tf
meas tran e22 trig v(wlen)  val=$&v10 rise=1 td=$&tr targ v(wlen)  val=$&v90 rise=1 td=$&tr
meas tran e23 trig v(wlen)  val=$&v90 fall=1 td=$&tf targ v(wlen)  val=$&v10 fall=1 td=$&tf
let e[0]  = e0
let e[1]  = e1
let e[2]  = e2
let e[3]  = e3
let e[4]  = e4
let e[5]  = e5
let e[6]  = e6
let e[7]  = e7
let e[8]  = e8
let e[9]  = e9
let e[10] = e10
let e[11] = e11
let e[12] = e12
let e[13] = e13
let e[14] = e14
let e[15] = e15
let e[16] = e16
let e[17] = e17
let e[18] = e18
let e[19] = e19
let e[20] = e20
let e[21] = e21
let e[22] = e22
meas tran e24 when v(xdut.tap_wl)=$&vh rise=1 td=$&tr
meas tran e25 when v(xdut.wr_n)=$&v10   fall=1 td=$&tr
let e[23] = e23
let e[24] = e24
let e[25] = e25

let w_end = c1r + 19n
let sw1 = -1
meas tran sw1 max v(sae_i) from=$&c1r to=$&w_end

* supply power of registers, decoder and control with their loads, over
* the write and the read cycle
let p_end = c1r + 2*20n
let iavg = 1
meas tran iavg avg i(vdd) from=$&c1r to=$&p_end

* ---------------------------------------------------------------- read cycle
let c2r = -1
let c2f = -1
meas tran c2r when v(clk)=$&vh rise=1 td=40n
meas tran c2f when v(clk)=$&vh fall=1 td=40n
let tr = c2r - 0.5n
let tf = c2f - 0.5n
let r_end = c2r + 19n

let g = vector(17)
let g = g - 1
meas tran g0  when v(pch_n)=$&vh   rise=1 td=$&tr
meas tran g1  when v(wlen)=$&vh    rise=1 td=$&tr
meas tran g2  when v(far14)=$&vh   rise=1 td=$&tr
meas tran g3  when v(sae_i)=$&vh   rise=1 td=$&tr
meas tran g4  when v(sae)=$&vh     rise=1 td=$&tr
meas tran g5  when v(sae_i)=$&vh   fall=1 td=$&tf
meas tran g6  when v(xdut.win_n)=$&vh  fall=1 td=$&tr
meas tran g7  when v(xdut.wr_n)=$&v90  rise=1 td=$&tr
meas tran g8  when v(xdut.we_qn)=$&v90 rise=1 td=$&tr
meas tran g9  when v(xdec.addr_n0)=$&v90 rise=1 td=$&tr
meas tran g10 trig v(sae_i) val=$&v10 rise=1 td=$&tr targ v(sae_i) val=$&v90 rise=1 td=$&tr
meas tran g11 trig v(sae_i) val=$&v90 fall=1 td=$&tf targ v(sae_i) val=$&v10 fall=1 td=$&tf
meas tran g12 max v(wa)  from=$&c2r to=$&r_end
meas tran g13 max v(wen) from=$&c2r to=$&r_end
let g[0]  = g0
let g[1]  = g1
let g[2]  = g2
let g[3]  = g3
let g[4]  = g4
let g[5]  = g5
let g[6]  = g6
let g[7]  = g7
let g[8]  = g8
let g[9]  = g9
let g[10] = g10
let g[11] = g11
let g[12] = g12
meas tran g14 when v(xdut.tap_wl)=$&vh rise=1 td=$&tr
meas tran g15 when v(xdut.wr_n)=$&v90   rise=1 td=$&tr
let g[13] = g13
let g[14] = g14
meas tran g16 when v(we_q)=$&v10 fall=1 td=$&tr
let g[15] = g15
let g[16] = g16

* ---------------------------------------------------------------- write with assist disabled
let c3r = -1
meas tran c3r when v(clk)=$&vh rise=1 td=60n
let tr = c3r - 0.5n
let d_end = c3r + 14n
let d0 = -1
let d1 = -1
let d2 = -1
let d3 = -1
meas tran d3 when v(far15)=$&vh rise=1 td=$&tr
meas tran d0 max v(wa)    from=$&c3r to=$&d_end
meas tran d1 max v(sae_i) from=$&c3r to=$&d_end
meas tran d2 max v(wen)   from=$&c3r to=$&d_end

* ---------------------------------------------------------------- figures
if c1r lt 0 or c1f lt 0 or c2r lt 0 or c2f lt 0 or c3r lt 0 or sw1 lt -0.5 or d0 lt -0.5 or d1 lt -0.5 or d2 lt -0.5 or d3 lt 0
  let fails = fails + 1
end
if vecmin(e) lt 0 or g[0] lt 0 or g[1] lt 0 or g[2] lt 0 or g[3] lt 0 or g[4] lt 0 or g[5] lt 0 or g[6] lt 0 or g[7] lt 0 or g[8] lt 0 or g[9] lt 0 or g[10] lt 0 or g[11] lt 0 or g[12] lt -0.5 or g[13] lt -0.5 or g[14] lt 0 or g[15] lt 0 or g[16] lt 0 or iavg gt 0
  let fails = fails + 1
end

if fails eq 0
  * write cycle, from the clock rise and fall
  let t_pch_rise_ns  = (e[0] - c1r)*1e9
  let t_wa_rise_ns   = (e[1] - c1r)*1e9
  let t_wen_rise_ns  = (e[2] - c1r)*1e9
  let t_wlen_rise_ns = (e[3] - c1r)*1e9
  let t_wl_rise_ns   = (e[4] - c1r)*1e9
  let t_we_q_ns      = (e[5] - c1r)*1e9
  let t_wlen_fall_ns = (e[6] - c1f)*1e9
  let t_wl_off_ns    = (e[7] - c1f)*1e9
  let t_wen_fall_ns  = (e[8] - c1f)*1e9
  let t_wa_fall_ns   = (e[9] - c1f)*1e9
  let t_pch_fall_ns  = (e[10] - c1f)*1e9
  * read cycle
  let t_we_q_fall_ns      = (g[16] - c2r)*1e9
  let t_wlen_rise_read_ns = (g[1] - c2r)*1e9
  let t_wl_rise_read_ns   = (g[2] - c2r)*1e9
  let t_sae_i_rise_ns     = (g[3] - c2r)*1e9
  let sae_i_delay_ns      = (g[3] - g[4])*1e9
  let t_sae_i_fall_ns     = (g[5] - c2f)*1e9
  * order
  let gap_pch_wen_ns        = (e[2] - e[0])*1e9
  let gap_pch_wlen_ns       = (e[3] - e[0])*1e9
  let gap_wa_wlen_ns        = (e[3] - e[1])*1e9
  let gap_wa_wl_ns          = (e[4] - e[1])*1e9
  let gap_wlfall_wenfall_ns = (e[8] - e[7])*1e9
  let gap_wlfall_wafall_ns  = (e[9] - e[7])*1e9
  let gap_wlfall_pch_ns     = (e[10] - e[7])*1e9
  let gap_wen_pch_ns        = (e[10] - e[8])*1e9
  let gate_margin_ns = min(e[11] - max(e[12], e[13]), g[6] - max(g[7], g[8]))*1e9
  let addr_margin_ns = min(e[3] - max(e[14], e[15]), g[1] - g[9])*1e9
  let wok_margin_ns  = min(e[24] - e[25], g[14] - g[15])*1e9
  let t_wl_rise_dis_ns = (d3 - c3r)*1e9
  * edges at the loads, 10% to 90%
  let wa_rise_ps    = e[16]*1e12
  let wa_fall_ps    = e[17]*1e12
  let wen_rise_ps   = e[18]*1e12
  let wen_fall_ps   = e[19]*1e12
  let pch_rise_ps   = e[20]*1e12
  let pch_fall_ps   = e[21]*1e12
  let wlen_rise_ps  = e[22]*1e12
  let wlen_fall_ps  = e[23]*1e12
  let sae_i_rise_ps = g[10]*1e12
  let sae_i_fall_ps = g[11]*1e12
  * enables that must stay low
  let sae_i_write_mv = max(sw1, d1)*1e3
  let wa_read_mv     = g[12]*1e3
  let wen_read_mv    = g[13]*1e3
  let wa_dis_mv      = d0*1e3
  let wen_dis_ok     = d2 gt v90
  let supply_uw      = -iavg*2*vhalf*1e6
  let order_ok = (gap_pch_wen_ns gt 0) and (gap_wa_wlen_ns gt 0) and (gap_wlfall_wenfall_ns gt 0) and (gap_wlfall_wafall_ns gt 0) and (gap_wen_pch_ns gt 0) and (gate_margin_ns gt 0) and (addr_margin_ns gt 0) and (wok_margin_ns gt 0) and (t_wlen_fall_ns lt t_wen_fall_ns) and (t_wlen_fall_ns lt t_wa_fall_ns)
  let quiet_ok = (sae_i_write_mv lt 50) and (wa_read_mv lt 50) and (wen_read_mv lt 50) and (wa_dis_mv lt 50) and wen_dis_ok
  echo "t_pch_rise_ns = $&t_pch_rise_ns"
  echo "t_we_q_ns = $&t_we_q_ns"
  echo "t_wa_rise_ns = $&t_wa_rise_ns"
  echo "t_wen_rise_ns = $&t_wen_rise_ns"
  echo "t_wlen_rise_ns = $&t_wlen_rise_ns"
  echo "t_wl_rise_ns = $&t_wl_rise_ns"
  echo "t_wlen_fall_ns = $&t_wlen_fall_ns"
  echo "t_wl_off_ns = $&t_wl_off_ns"
  echo "t_wen_fall_ns = $&t_wen_fall_ns"
  echo "t_wa_fall_ns = $&t_wa_fall_ns"
  echo "t_pch_fall_ns = $&t_pch_fall_ns"
  echo "t_we_q_fall_ns = $&t_we_q_fall_ns"
  echo "t_wlen_rise_read_ns = $&t_wlen_rise_read_ns"
  echo "t_wl_rise_read_ns = $&t_wl_rise_read_ns"
  echo "t_sae_i_rise_ns = $&t_sae_i_rise_ns"
  echo "sae_i_delay_ns = $&sae_i_delay_ns"
  echo "t_sae_i_fall_ns = $&t_sae_i_fall_ns"
  echo "gap_pch_wen_ns = $&gap_pch_wen_ns"
  echo "gap_pch_wlen_ns = $&gap_pch_wlen_ns"
  echo "gap_wa_wlen_ns = $&gap_wa_wlen_ns"
  echo "gap_wa_wl_ns = $&gap_wa_wl_ns"
  echo "gap_wlfall_wenfall_ns = $&gap_wlfall_wenfall_ns"
  echo "gap_wlfall_wafall_ns = $&gap_wlfall_wafall_ns"
  echo "gap_wlfall_pch_ns = $&gap_wlfall_pch_ns"
  echo "gap_wen_pch_ns = $&gap_wen_pch_ns"
  echo "gate_margin_ns = $&gate_margin_ns"
  echo "addr_margin_ns = $&addr_margin_ns"
  echo "wok_margin_ns = $&wok_margin_ns"
  echo "t_wl_rise_dis_ns = $&t_wl_rise_dis_ns"
  echo "wa_rise_ps = $&wa_rise_ps"
  echo "wa_fall_ps = $&wa_fall_ps"
  echo "wen_rise_ps = $&wen_rise_ps"
  echo "wen_fall_ps = $&wen_fall_ps"
  echo "pch_rise_ps = $&pch_rise_ps"
  echo "pch_fall_ps = $&pch_fall_ps"
  echo "wlen_rise_ps = $&wlen_rise_ps"
  echo "wlen_fall_ps = $&wlen_fall_ps"
  echo "sae_i_rise_ps = $&sae_i_rise_ps"
  echo "sae_i_fall_ps = $&sae_i_fall_ps"
  echo "sae_i_write_mv = $&sae_i_write_mv"
  echo "wa_read_mv = $&wa_read_mv"
  echo "wen_read_mv = $&wen_read_mv"
  echo "wa_dis_mv = $&wa_dis_mv"
  echo "wen_dis_ok = $&wen_dis_ok"
  echo "supply_uw = $&supply_uw"
  echo "order_ok = $&order_ok"
  echo "quiet_ok = $&quiet_ok"
else
  echo "error: a measure failed"
end
.endc
.end
