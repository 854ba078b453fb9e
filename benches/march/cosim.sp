cosim  March C- sequencer in Icarus on the far-column slice
* ============================================================================
* cosim.sp  sequencer and far-column slice in one ngspice run
* ============================================================================

* The header and the cells come from a nominal signoff run of slice_far.
.include build/march/cosim/header.spice

.param period     = 20n
.param first_rise = 5n
.param sae_delay  = 2.6n

.include netlist/array_slice.spice
.include netlist/slice15.spice
.include benches/doutload.spice

* ---------------------------------------------------------------- supply, clock and sense enable
vdd  vdd 0 {vdd}
vclk src_clk 0 pulse(0 {vdd} {first_rise - 50e-12} 100p 100p {period/2 - 100e-12} {period})
rclk src_clk clk 1k
vsae src_sae 0 pulse(0 {vdd} {first_rise + sae_delay - 50e-12} 100p 100p {period/2 - sae_delay - 100e-12} {period})
rsae src_sae sae 1k
vadis src_adis 0 0
radis src_adis assist_dis 1k

* ---------------------------------------------------------------- sequencer
* The clock receiver has a single threshold, because a band would pass
* each edge through x and give the sequencer two rises. dout15 has a band,
* so a read that stops between the rails reaches the sequencer as x.
aclock [clk] [clk_d] clock_receiver
.model clock_receiver adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
adata [dout15] [dout15_d] data_receiver
.model data_receiver adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p)

asequencer [clk_d dout15_d]
+ [we_d addr3_d addr2_d addr1_d addr0_d din15_d trim1_d trim0_d] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["build/march/cosim/march_cosim.vvp"] delay=0.5n

adrive [we_d addr3_d addr2_d addr1_d addr0_d din15_d trim1_d trim0_d]
+ [src_we src_addr3 src_addr2 src_addr1 src_addr0 src_din15 src_trim1 src_trim0] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

rwe    src_we    we    1k
raddr3 src_addr3 addr3 1k
raddr2 src_addr2 addr2 1k
raddr1 src_addr1 addr1 1k
raddr0 src_addr0 addr0 1k
rdin15 src_din15 din15 1k
rtrim1 src_trim1 trim1 1k
rtrim0 src_trim0 trim0 1k

* ---------------------------------------------------------------- slice and output load
vsleep sleep 0 0
xsram clk we addr3 addr2 addr1 addr0 din15 sae trim1 trim0 assist_dis sleep dout15 vdd 0 slice15
xload15 dout15 vdd 0 doutload

* ---------------------------------------------------------------- initial cells
* Column 15 starts at the inverse of the checkerboard, so the background
* element must flip every cell.
.ic v(xsram.xarray.xc0_15.q)=0     v(xsram.xarray.xc0_15.qb)={vdd}
.ic v(xsram.xarray.xc1_15.q)={vdd} v(xsram.xarray.xc1_15.qb)=0
.ic v(xsram.xarray.xc2_15.q)=0     v(xsram.xarray.xc2_15.qb)={vdd}
.ic v(xsram.xarray.xc3_15.q)={vdd} v(xsram.xarray.xc3_15.qb)=0
.ic v(xsram.xarray.xc4_15.q)=0     v(xsram.xarray.xc4_15.qb)={vdd}
.ic v(xsram.xarray.xc5_15.q)={vdd} v(xsram.xarray.xc5_15.qb)=0
.ic v(xsram.xarray.xc6_15.q)=0     v(xsram.xarray.xc6_15.qb)={vdd}
.ic v(xsram.xarray.xc7_15.q)={vdd} v(xsram.xarray.xc7_15.qb)=0
.ic v(xsram.xarray.xc8_15.q)=0     v(xsram.xarray.xc8_15.qb)={vdd}
.ic v(xsram.xarray.xc9_15.q)={vdd} v(xsram.xarray.xc9_15.qb)=0
.ic v(xsram.xarray.xc10_15.q)=0     v(xsram.xarray.xc10_15.qb)={vdd}
.ic v(xsram.xarray.xc11_15.q)={vdd} v(xsram.xarray.xc11_15.qb)=0
.ic v(xsram.xarray.xc12_15.q)=0     v(xsram.xarray.xc12_15.qb)={vdd}
.ic v(xsram.xarray.xc13_15.q)={vdd} v(xsram.xarray.xc13_15.qb)=0
.ic v(xsram.xarray.xc14_15.q)=0     v(xsram.xarray.xc14_15.qb)={vdd}
.ic v(xsram.xarray.xc15_15.q)={vdd} v(xsram.xarray.xc15_15.qb)=0

.save v(clk) v(we) v(addr0) v(din15) v(trim0) v(dout15) v(xsram.bl15) v(xsram.blb15)

* ---------------------------------------------------------------- run
* 57 rises: reset, start, the background and ⇑(r0,w1) elements, and the
* sequencer's compare latency. The sequencer prints its verdict at the last.
.control
set num_threads=1
tran 20p 1130n 0 250p
set wr_singlescale
set wr_vecnames
linearize v(clk) v(we) v(addr0) v(din15) v(trim0) v(dout15) v(xsram.bl15) v(xsram.blb15)
wrdata build/march/cosim/cosim_waves.txt v(clk) v(we) v(addr0) v(din15) v(trim0) v(dout15) v(xsram.bl15) v(xsram.blb15)
.endc

.end
