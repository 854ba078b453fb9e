* ============================================================================
* slice15.spice  far-column slice of sram16x16
* ============================================================================

.subckt slice15 clk we addr3 addr2 addr1 addr0 din15 sae trim1 trim0 assist_dis sleep dout15
+ vdd vss

* ---------------------------------------------------------------- supply straps and sleep control
xsleep sleep slp slp_n slp_late vddp_off vddp vdd_per vss sleepctl

* ---------------------------------------------------------------- input register
* The whole register, with the data of columns 0 to 14 held low, so the
* clock sees all 21 flip-flops.
xinreg clk slp_n we addr3 addr2 addr1 addr0
+ din15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ we_q addr_q3 addr_q2 addr_q1 addr_q0
+ din_q15 din_q14 din_q13 din_q12 din_q11 din_q10 din_q9 din_q8
+ din_q7 din_q6 din_q5 din_q4 din_q3 din_q2 din_q1 din_q0
+ vddp vss inreg

* ---------------------------------------------------------------- control, decoder, assist reference
xctrl clk slp_n vddp_off we_q sae wl_ok assist_dis wlen pch_n wen wa sae_i vddp vdd_per vss ctrl
xrowdec addr_q3 addr_q2 addr_q1 addr_q0 wlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ vddp_off vddp vss rowdec
xassist trim1 trim0 assist_dis slp_late vtap vdd_ref vss assist_ref

* ---------------------------------------------------------------- far column
xarray bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7 wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15
+ vddc15 vss array_slice
xwlsense wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15 pch_n wl_ok vddp vss wlsense
xhead15 vddc15 wa vtap slp_late vdd_core vss colhead
xio15   bl15 blb15 pch_n wen din_q15 vdd_core vss colio
xsa15   bl15 blb15 sae_i vddp_off dout15 vddp vss sense

* ---------------------------------------------------------------- other columns
* Real headers on each column's supply, because their clamp gates kick vtap
* as the supplies fall. Each supply carries 55 fF of cell devices (AC run),
* 24 fF of extracted strap and the column's drawn n-well junction. Real
* precharge and write drivers on 20 fF bitlines load pch_n and wen.
xhead0  vddc0  wa vtap slp_late vdd_core vss colhead
cvddc0  vddc0  vss 79f
xwell0  vss vddc0  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead1  vddc1  wa vtap slp_late vdd_core vss colhead
cvddc1  vddc1  vss 79f
xwell1  vss vddc1  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead2  vddc2  wa vtap slp_late vdd_core vss colhead
cvddc2  vddc2  vss 79f
xwell2  vss vddc2  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead3  vddc3  wa vtap slp_late vdd_core vss colhead
cvddc3  vddc3  vss 79f
xwell3  vss vddc3  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead4  vddc4  wa vtap slp_late vdd_core vss colhead
cvddc4  vddc4  vss 79f
xwell4  vss vddc4  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead5  vddc5  wa vtap slp_late vdd_core vss colhead
cvddc5  vddc5  vss 79f
xwell5  vss vddc5  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead6  vddc6  wa vtap slp_late vdd_core vss colhead
cvddc6  vddc6  vss 79f
xwell6  vss vddc6  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead7  vddc7  wa vtap slp_late vdd_core vss colhead
cvddc7  vddc7  vss 79f
xwell7  vss vddc7  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead8  vddc8  wa vtap slp_late vdd_core vss colhead
cvddc8  vddc8  vss 79f
xwell8  vss vddc8  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead9  vddc9  wa vtap slp_late vdd_core vss colhead
cvddc9  vddc9  vss 79f
xwell9  vss vddc9  sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead10 vddc10 wa vtap slp_late vdd_core vss colhead
cvddc10 vddc10 vss 79f
xwell10 vss vddc10 sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead11 vddc11 wa vtap slp_late vdd_core vss colhead
cvddc11 vddc11 vss 79f
xwell11 vss vddc11 sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead12 vddc12 wa vtap slp_late vdd_core vss colhead
cvddc12 vddc12 vss 79f
xwell12 vss vddc12 sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead13 vddc13 wa vtap slp_late vdd_core vss colhead
cvddc13 vddc13 vss 79f
xwell13 vss vddc13 sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xhead14 vddc14 wa vtap slp_late vdd_core vss colhead
cvddc14 vddc14 vss 79f
xwell14 vss vddc14 sky130_fd_pr__model__parasitic__diode_pd2nw area=68.448 perim=77.32
xio0  bl0  blb0  pch_n wen din_q0  vdd_core vss colio
cbl0  bl0  vss 20f
cblb0  blb0  vss 20f
xio1  bl1  blb1  pch_n wen din_q1  vdd_core vss colio
cbl1  bl1  vss 20f
cblb1  blb1  vss 20f
xio2  bl2  blb2  pch_n wen din_q2  vdd_core vss colio
cbl2  bl2  vss 20f
cblb2  blb2  vss 20f
xio3  bl3  blb3  pch_n wen din_q3  vdd_core vss colio
cbl3  bl3  vss 20f
cblb3  blb3  vss 20f
xio4  bl4  blb4  pch_n wen din_q4  vdd_core vss colio
cbl4  bl4  vss 20f
cblb4  blb4  vss 20f
xio5  bl5  blb5  pch_n wen din_q5  vdd_core vss colio
cbl5  bl5  vss 20f
cblb5  blb5  vss 20f
xio6  bl6  blb6  pch_n wen din_q6  vdd_core vss colio
cbl6  bl6  vss 20f
cblb6  blb6  vss 20f
xio7  bl7  blb7  pch_n wen din_q7  vdd_core vss colio
cbl7  bl7  vss 20f
cblb7  blb7  vss 20f
xio8  bl8  blb8  pch_n wen din_q8  vdd_core vss colio
cbl8  bl8  vss 20f
cblb8  blb8  vss 20f
xio9  bl9  blb9  pch_n wen din_q9  vdd_core vss colio
cbl9  bl9  vss 20f
cblb9  blb9  vss 20f
xio10 bl10 blb10 pch_n wen din_q10 vdd_core vss colio
cbl10 bl10 vss 20f
cblb10 blb10 vss 20f
xio11 bl11 blb11 pch_n wen din_q11 vdd_core vss colio
cbl11 bl11 vss 20f
cblb11 blb11 vss 20f
xio12 bl12 blb12 pch_n wen din_q12 vdd_core vss colio
cbl12 bl12 vss 20f
cblb12 blb12 vss 20f
xio13 bl13 blb13 pch_n wen din_q13 vdd_core vss colio
cbl13 bl13 vss 20f
cblb13 blb13 vss 20f
xio14 bl14 blb14 pch_n wen din_q14 vdd_core vss colio
cbl14 bl14 vss 20f
cblb14 blb14 vss 20f
* 15 sense amplifier tails and reset gates, about 6 fF each
csae_others sae_i vss 90f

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
cw_dout15     dout15     vss 11.17f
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

.ends slice15
