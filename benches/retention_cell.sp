retention_cell: hold butterfly of a cell at a sleep level
* ============================================================================
* retention_cell.sp  hold butterfly of a cell at a sleep level
* ============================================================================

.param level = 1.0

vvdd      vdd      0        {vdd}
vhold     vddc     0        {level}
vwl_off   wl_off   0        0
xcell     vdd      vdd      wl_off   vddc     0        bitcell

* Each node is forced through a resistor that alter switches between
* 1e-3 and 1e12 ohm, so both sweeps see the same cell.
vforce_q  force_q  0        0
vforce_qb force_qb 0        0
rforce_q  force_q  xcell.q  1e12
rforce_qb force_qb xcell.qb 1e12

.csparam supply = {vdd}

.control
set num_threads=1
set vsupply = $&supply

alter rforce_q  = 1e-3
alter rforce_qb = 1e12
dc vforce_q 0 $vsupply 5m
wrdata retention_snm_a.txt v(xcell.qb)

alter rforce_q  = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $vsupply 5m
wrdata retention_snm_b.txt v(xcell.q)
.endc
.end
