unit_ctrl_write: write drivers off before the precharge turns on
* ============================================================================
* ctrl_write.sp  write drivers off before the precharge turns on
* ============================================================================

* ---------------------------------------------------------------- timing
* The stimulus of the unit_ctrl bench, run to the end of its first write.
* 50 MHz, clock rises at 1 and 21 ns (50% points).
*   cycle 0  read of row 0, sets the registers
*   cycle 1  write of row 15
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

* pch_n falls about 2 ns after the clock fall at 31 ns.
.tran 20p 35n

.control
save v(clk) v(wen) v(pch_n) v(wa) v(wlen) v(far15)
run

let vh  = vhalf
let c1r = -1
let c1f = -1
let w0  = -1
let w1  = -1
let w2  = -1
let w3  = -1
meas tran c1r when v(clk)=$&vh rise=1 td=20n
meas tran c1f when v(clk)=$&vh fall=1 td=20n
let tf = c1f - 0.5n
meas tran w0 when v(far15)=$&vh fall=1 td=$&tf
meas tran w1 when v(wen)=$&vh   fall=1 td=$&tf
meas tran w2 when v(wa)=$&vh    fall=1 td=$&tf
meas tran w3 when v(pch_n)=$&vh fall=1 td=$&tf
if c1r lt 0 or c1f lt 0 or w0 lt 0 or w1 lt 0 or w2 lt 0 or w3 lt 0
  echo "error: a measure failed"
else
  let t_wen_fall_ns  = (w1 - c1f)*1e9
  let t_wa_fall_ns   = (w2 - c1f)*1e9
  let t_pch_fall_ns  = (w3 - c1f)*1e9
  let gap_wen_pch_ns = (w3 - w1)*1e9
  let gap_wl_wen_ns  = (w1 - w0)*1e9
  echo "t_wen_fall_ns = $&t_wen_fall_ns"
  echo "t_wa_fall_ns = $&t_wa_fall_ns"
  echo "t_pch_fall_ns = $&t_pch_fall_ns"
  echo "gap_wen_pch_ns = $&gap_wen_pch_ns"
  echo "gap_wl_wen_ns = $&gap_wl_wen_ns"
end
.endc
.end
