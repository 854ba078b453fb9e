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
* The values are metal estimates.
rstrap_core vdd vdd_core 0.2
rstrap_ref  vdd vdd_ref  1.0
rstrap_per  vdd vdd_per  0.2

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
* Lines that run the width of the 16 columns (about 50 um of metal 1 or 2)
cpch   pch_n vss 8f
cwen   wen   vss 8f
cwa    wa    vss 8f
csae   sae_i vss 8f
cvtap  vtap  vss 50f
cwlen  wlen  vss 4f
cwlok  wl_ok vss 8f

* Data from the input register to each column (up to 50 um)
cdin0  din_q0  vss 4f
cdin1  din_q1  vss 4f
cdin2  din_q2  vss 4f
cdin3  din_q3  vss 5f
cdin4  din_q4  vss 5f
cdin5  din_q5  vss 5f
cdin6  din_q6  vss 6f
cdin7  din_q7  vss 6f
cdin8  din_q8  vss 6f
cdin9  din_q9  vss 6f
cdin10 din_q10 vss 7f
cdin11 din_q11 vss 7f
cdin12 din_q12 vss 7f
cdin13 din_q13 vss 8f
cdin14 din_q14 vss 8f
cdin15 din_q15 vss 8f

* Address from the register to the decoder
caq0   addr_q0 vss 3f
caq1   addr_q1 vss 3f
caq2   addr_q2 vss 3f
caq3   addr_q3 vss 3f

.ends sram16x16
