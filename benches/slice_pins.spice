* ============================================================================
* slice_pins.spice  supply, clock, static pins and load of the slice
* ============================================================================

* ---------------------------------------------------------------- supply
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- clock and sense enable
* As for the macro: 1 kohm sources with 100 ps edges, sae falls with clk.
vclk src_clk 0 pulse(0 {vdd} {first_rise - 50e-12} 100p 100p {period/2 - 100e-12} {period})
rclk src_clk clk 1k
vsae src_sae 0 pulse(0 {vdd} {first_rise + sae_delay - 50e-12} 100p 100p {period/2 - sae_delay - 100e-12} {period})
rsae src_sae sae 1k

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
