* ============================================================================
* sram16x16.spice  256-bit macro top level
* ============================================================================

.subckt sram16x16 clk we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ sae trim1 trim0 assist_dis sleep
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vdd vss

* ---------------------------------------------------------------- supply straps
* Each part has its own strap from the vdd pin: the core (array, column
* headers, precharge and write drivers), the tap ladder and the periphery.
* Their values are computed from the drawn straps at the end of this file.

* ---------------------------------------------------------------- sleep control
* The periphery behind the switch runs from vddp and loses its state in sleep.
xsleep sleep slp slp_n slp_late vddp_off vddp vdd_per vss sleepctl

* ---------------------------------------------------------------- input register
xinreg clk slp_n we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ we_q addr_q3 addr_q2 addr_q1 addr_q0
+ din_q15 din_q14 din_q13 din_q12 din_q11 din_q10 din_q9 din_q8
+ din_q7 din_q6 din_q5 din_q4 din_q3 din_q2 din_q1 din_q0
+ vddp vss inreg

* ---------------------------------------------------------------- control
xctrl clk slp_n vddp_off we_q sae wl_ok assist_dis wlen pch_n wen wa sae_i vddp vdd_per vss ctrl

* ---------------------------------------------------------------- row decoder
xrowdec addr_q3 addr_q2 addr_q1 addr_q0 wlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ vddp_off vddp vss rowdec

* ---------------------------------------------------------------- assist reference
xassist trim1 trim0 assist_dis slp_late vtap vdd_ref vss assist_ref

* ---------------------------------------------------------------- array
xarray
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7 wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7
+ vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ vss array16x16

* ---------------------------------------------------------------- sense interlock
xwlsense wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15 pch_n wl_ok vddp vss wlsense

* ---------------------------------------------------------------- column headers
xhead0  vddc0  wa vtap slp_late vdd_core vss colhead
xhead1  vddc1  wa vtap slp_late vdd_core vss colhead
xhead2  vddc2  wa vtap slp_late vdd_core vss colhead
xhead3  vddc3  wa vtap slp_late vdd_core vss colhead
xhead4  vddc4  wa vtap slp_late vdd_core vss colhead
xhead5  vddc5  wa vtap slp_late vdd_core vss colhead
xhead6  vddc6  wa vtap slp_late vdd_core vss colhead
xhead7  vddc7  wa vtap slp_late vdd_core vss colhead
xhead8  vddc8  wa vtap slp_late vdd_core vss colhead
xhead9  vddc9  wa vtap slp_late vdd_core vss colhead
xhead10 vddc10 wa vtap slp_late vdd_core vss colhead
xhead11 vddc11 wa vtap slp_late vdd_core vss colhead
xhead12 vddc12 wa vtap slp_late vdd_core vss colhead
xhead13 vddc13 wa vtap slp_late vdd_core vss colhead
xhead14 vddc14 wa vtap slp_late vdd_core vss colhead
xhead15 vddc15 wa vtap slp_late vdd_core vss colhead

* ---------------------------------------------------------------- precharge and write drivers
xio0  bl0  blb0  pch_n wen din_q0  vdd_core vss colio
xio1  bl1  blb1  pch_n wen din_q1  vdd_core vss colio
xio2  bl2  blb2  pch_n wen din_q2  vdd_core vss colio
xio3  bl3  blb3  pch_n wen din_q3  vdd_core vss colio
xio4  bl4  blb4  pch_n wen din_q4  vdd_core vss colio
xio5  bl5  blb5  pch_n wen din_q5  vdd_core vss colio
xio6  bl6  blb6  pch_n wen din_q6  vdd_core vss colio
xio7  bl7  blb7  pch_n wen din_q7  vdd_core vss colio
xio8  bl8  blb8  pch_n wen din_q8  vdd_core vss colio
xio9  bl9  blb9  pch_n wen din_q9  vdd_core vss colio
xio10 bl10 blb10 pch_n wen din_q10 vdd_core vss colio
xio11 bl11 blb11 pch_n wen din_q11 vdd_core vss colio
xio12 bl12 blb12 pch_n wen din_q12 vdd_core vss colio
xio13 bl13 blb13 pch_n wen din_q13 vdd_core vss colio
xio14 bl14 blb14 pch_n wen din_q14 vdd_core vss colio
xio15 bl15 blb15 pch_n wen din_q15 vdd_core vss colio

* ---------------------------------------------------------------- sense amplifiers
xsa0  bl0  blb0  sae_i vddp_off dout0  vddp vss sense
xsa1  bl1  blb1  sae_i vddp_off dout1  vddp vss sense
xsa2  bl2  blb2  sae_i vddp_off dout2  vddp vss sense
xsa3  bl3  blb3  sae_i vddp_off dout3  vddp vss sense
xsa4  bl4  blb4  sae_i vddp_off dout4  vddp vss sense
xsa5  bl5  blb5  sae_i vddp_off dout5  vddp vss sense
xsa6  bl6  blb6  sae_i vddp_off dout6  vddp vss sense
xsa7  bl7  blb7  sae_i vddp_off dout7  vddp vss sense
xsa8  bl8  blb8  sae_i vddp_off dout8  vddp vss sense
xsa9  bl9  blb9  sae_i vddp_off dout9  vddp vss sense
xsa10 bl10 blb10 sae_i vddp_off dout10 vddp vss sense
xsa11 bl11 blb11 sae_i vddp_off dout11 vddp vss sense
xsa12 bl12 blb12 sae_i vddp_off dout12 vddp vss sense
xsa13 bl13 blb13 sae_i vddp_off dout13 vddp vss sense
xsa14 bl14 blb14 sae_i vddp_off dout14 vddp vss sense
xsa15 bl15 blb15 sae_i vddp_off dout15 vddp vss sense

* ---------------------------------------------------------------- long-line wire loads
* Generated by layout/macro.py from the drawn macro; do not edit.
* Wire loads are each net's capacitance in Magic's extraction of the
* whole macro less the part that the leaves' own extractions hold.
* The straps are the met3 and met4 squares of the main path from the vdd
* pin to each part.
rstrap_core vdd vdd_core {103.2*sw_sky130_fd_pr__res_generic_m3_rs}
rstrap_ref  vdd vdd_ref {171.2*sw_sky130_fd_pr__res_generic_m3_rs}
rstrap_per  vdd vdd_per {33.8*sw_sky130_fd_pr__res_generic_m3_rs}

cw_pch_n      pch_n      vss 17.88f
cw_wen        wen        vss 12.11f
cw_wa         wa         vss 14.90f
cw_sae_i      sae_i      vss 19.74f
cw_vtap       vtap       vss 15.09f
cw_wlen       wlen       vss 6.91f
cw_wl_ok      wl_ok      vss 31.97f
cw_vddp_off   vddp_off   vss 26.68f
cw_slp_late   slp_late   vss 32.05f
cw_slp_n      slp_n      vss 19.19f
cw_we_q       we_q       vss 20.32f
cw_clk        clk        vss 10.34f
cw_sae        sae        vss 3.16f
cw_we         we         vss 17.10f
cw_assist_dis assist_dis vss 37.71f
cw_trim1      trim1      vss 46.63f
cw_trim0      trim0      vss 41.81f
cw_sleep      sleep      vss 7.89f
cw_addr0      addr0      vss 27.67f
cw_addr1      addr1      vss 26.74f
cw_addr2      addr2      vss 23.59f
cw_addr3      addr3      vss 20.02f
cw_addr_q0    addr_q0    vss 23.67f
cw_addr_q1    addr_q1    vss 26.14f
cw_addr_q2    addr_q2    vss 21.58f
cw_addr_q3    addr_q3    vss 16.55f
cw_din0       din0       vss 26.38f
cw_din1       din1       vss 23.77f
cw_din2       din2       vss 19.72f
cw_din3       din3       vss 15.92f
cw_din4       din4       vss 12.22f
cw_din5       din5       vss 8.40f
cw_din6       din6       vss 6.09f
cw_din7       din7       vss 17.89f
cw_din8       din8       vss 17.19f
cw_din9       din9       vss 12.82f
cw_din10      din10      vss 9.40f
cw_din11      din11      vss 7.96f
cw_din12      din12      vss 11.52f
cw_din13      din13      vss 12.61f
cw_din14      din14      vss 13.50f
cw_din15      din15      vss 11.64f
cw_din_q0     din_q0     vss 28.46f
cw_din_q1     din_q1     vss 23.58f
cw_din_q2     din_q2     vss 19.28f
cw_din_q3     din_q3     vss 16.52f
cw_din_q4     din_q4     vss 14.24f
cw_din_q5     din_q5     vss 10.41f
cw_din_q6     din_q6     vss 7.19f
cw_din_q7     din_q7     vss 22.13f
cw_din_q8     din_q8     vss 17.64f
cw_din_q9     din_q9     vss 13.68f
cw_din_q10    din_q10    vss 13.27f
cw_din_q11    din_q11    vss 8.78f
cw_din_q12    din_q12    vss 8.55f
cw_din_q13    din_q13    vss 13.89f
cw_din_q14    din_q14    vss 12.47f
cw_din_q15    din_q15    vss 10.20f
cw_dout0      dout0      vss 9.66f
cw_dout1      dout1      vss 9.21f
cw_dout2      dout2      vss 9.95f
cw_dout3      dout3      vss 10.19f
cw_dout4      dout4      vss 10.83f
cw_dout5      dout5      vss 10.15f
cw_dout6      dout6      vss 9.17f
cw_dout7      dout7      vss 10.52f
cw_dout8      dout8      vss 10.23f
cw_dout9      dout9      vss 10.64f
cw_dout10     dout10     vss 10.30f
cw_dout11     dout11     vss 10.66f
cw_dout12     dout12     vss 10.67f
cw_dout13     dout13     vss 10.83f
cw_dout14     dout14     vss 10.70f
cw_dout15     dout15     vss 11.17f
cw_bl0        bl0        vss 0.55f
cw_blb0       blb0       vss 0.35f
cw_bl1        bl1        vss 0.29f
cw_blb1       blb1       vss 0.34f
cw_bl2        bl2        vss 0.29f
cw_blb2       blb2       vss 0.33f
cw_bl3        bl3        vss 0.29f
cw_blb3       blb3       vss 0.33f
cw_bl4        bl4        vss 0.29f
cw_blb4       blb4       vss 0.33f
cw_bl5        bl5        vss 0.29f
cw_blb5       blb5       vss 0.33f
cw_bl6        bl6        vss 0.29f
cw_blb6       blb6       vss 0.33f
cw_bl7        bl7        vss 0.29f
cw_blb7       blb7       vss 0.33f
cw_bl8        bl8        vss 0.29f
cw_blb8       blb8       vss 0.33f
cw_bl9        bl9        vss 0.29f
cw_blb9       blb9       vss 0.33f
cw_bl10       bl10       vss 0.29f
cw_blb10      blb10      vss 0.33f
cw_bl11       bl11       vss 0.29f
cw_blb11      blb11      vss 0.33f
cw_bl12       bl12       vss 0.29f
cw_blb12      blb12      vss 0.33f
cw_bl13       bl13       vss 0.29f
cw_blb13      blb13      vss 0.33f
cw_bl14       bl14       vss 0.29f
cw_blb14      blb14      vss 0.34f
cw_bl15       bl15       vss 0.46f
cw_blb15      blb15      vss 0.35f
cw_wlf0       wlf0       vss 1.22f
cw_wl0        wl0        vss 1.22f
cw_wlf1       wlf1       vss 1.20f
cw_wl1        wl1        vss 1.20f
cw_wlf2       wlf2       vss 1.27f
cw_wl2        wl2        vss 1.27f
cw_wlf3       wlf3       vss 1.70f
cw_wl3        wl3        vss 1.70f
cw_wlf4       wlf4       vss 1.86f
cw_wl4        wl4        vss 1.86f
cw_wlf5       wlf5       vss 1.82f
cw_wl5        wl5        vss 1.82f
cw_wlf6       wlf6       vss 1.87f
cw_wl6        wl6        vss 1.87f
cw_wlf7       wlf7       vss 1.03f
cw_wl7        wl7        vss 1.03f
cw_wlf8       wlf8       vss 0.79f
cw_wl8        wl8        vss 0.79f
cw_wlf9       wlf9       vss 0.75f
cw_wl9        wl9        vss 0.75f
cw_wlf10      wlf10      vss 0.72f
cw_wl10       wl10       vss 0.72f
cw_wlf11      wlf11      vss 0.72f
cw_wl11       wl11       vss 0.72f
cw_wlf12      wlf12      vss 0.72f
cw_wl12       wl12       vss 0.72f
cw_wlf13      wlf13      vss 0.72f
cw_wl13       wl13       vss 0.72f
cw_wlf14      wlf14      vss 0.72f
cw_wl14       wl14       vss 0.72f
cw_wlf15      wlf15      vss 0.73f
cw_wl15       wl15       vss 0.73f

.ends sram16x16
