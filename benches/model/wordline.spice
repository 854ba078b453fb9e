* ============================================================================
* wordline.spice  far wordline rise and sense enable of a row 15 read
* ============================================================================

.param period     = 20n
.param first_rise = 5n
.param sae_delay  = 2.0n

* ---------------------------------------------------------------- supply and pins
vvdd      vdd      0    {vdd}
vclk      src_clk  0    pulse(0 {vdd} {first_rise - 50e-12} 100p 100p {period/2 - 100e-12} {period})
rclk      src_clk  clk  1k
vsae      src_sae  0    pulse(0 {vdd} {first_rise + sae_delay - 50e-12} 100p 100p {period/2 - sae_delay - 100e-12} {period})
rsae      src_sae  sae  1k
* reads of row 15 with data and assist inputs low
vhigh     src_high 0    {vdd}
rwe       0        we    1k
raddr3    src_high addr3 1k
raddr2    src_high addr2 1k
raddr1    src_high addr1 1k
raddr0    src_high addr0 1k
rdin      0        din15 1k
radis     0        assist_dis 1k

* ---------------------------------------------------------------- register, control, decoder, detector
xinreg clk vdd we addr3 addr2 addr1 addr0
+ din15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ we_q addr_q3 addr_q2 addr_q1 addr_q0
+ din_q15 din_q14 din_q13 din_q12 din_q11 din_q10 din_q9 din_q8
+ din_q7 din_q6 din_q5 din_q4 din_q3 din_q2 din_q1 din_q0
+ vdd 0 inreg
xctrl clk vdd 0 we_q sae wl_ok assist_dis wlen pch_n wen wa sae_i vdd vdd 0 ctrl
xrowdec addr_q3 addr_q2 addr_q1 addr_q0 wlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ 0 vdd 0 rowdec
xwlsense wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15 pch_n wl_ok vdd 0 wlsense

* ---------------------------------------------------------------- wordline loads
* The far column's cells and wordline wires, with both bitlines held at vdd
* so that no cell is read
xarray vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7 wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15
+ vdd 0 array_slice

* ---------------------------------------------------------------- control loads
* 16 columns of precharge and write driver gates, 16 sense amplifier tails
* and the long lines, estimated from the device areas
cpch      pch_n    0    80f
cwen      wen      0    70f
cwa       wa       0    40f
csae      sae_i    0    100f
cwlen     wlen     0    4f
cwlok     wl_ok    0    8f

.csparam supply = {vdd}

.control
save v(clk) v(pch_n) v(sae_i) v(wlf15)
tran 10p 45n
set wr_singlescale
set wr_vecnames
linearize v(clk) v(pch_n) v(sae_i) v(wlf15)
wrdata wordline.txt v(clk) v(pch_n) v(sae_i) v(wlf15)
.endc
