* ============================================================================
* macro_pins.spice  supply, static pins and loads of sram16x16
* ============================================================================

* ---------------------------------------------------------------- supply
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- static pins
vtrim1 src_trim1 0 {code >= 2 ? vdd : 0}
rtrim1 src_trim1 trim1 1k
vtrim0 src_trim0 0 {(code == 1 || code == 3) ? vdd : 0}
rtrim0 src_trim0 trim0 1k
vadis src_adis 0 {assist_dis * vdd}
radis src_adis assist_dis 1k

* ---------------------------------------------------------------- macro
xsram clk we addr3 addr2 addr1 addr0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ sae trim1 trim0 assist_dis sleep
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vdd 0 sram16x16

* ---------------------------------------------------------------- output loads
xload0  dout0  vdd 0 doutload
xload1  dout1  vdd 0 doutload
xload2  dout2  vdd 0 doutload
xload3  dout3  vdd 0 doutload
xload4  dout4  vdd 0 doutload
xload5  dout5  vdd 0 doutload
xload6  dout6  vdd 0 doutload
xload7  dout7  vdd 0 doutload
xload8  dout8  vdd 0 doutload
xload9  dout9  vdd 0 doutload
xload10 dout10 vdd 0 doutload
xload11 dout11 vdd 0 doutload
xload12 dout12 vdd 0 doutload
xload13 dout13 vdd 0 doutload
xload14 dout14 vdd 0 doutload
xload15 dout15 vdd 0 doutload
