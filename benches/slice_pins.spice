* ============================================================================
* slice_pins.spice  supply, static pins and load of the slice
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

* ---------------------------------------------------------------- slice and output load
xsram clk we addr3 addr2 addr1 addr0 din15 sae trim1 trim0 assist_dis sleep dout15 vdd 0 slice15
xload15 dout15 vdd 0 doutload
