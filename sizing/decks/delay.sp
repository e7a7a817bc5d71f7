Delay cell

* Two chains of four delay cells from one input pulse, one chain at
* vctrl = vdd and one at vctrl_low, the bottom of the control range. Pass
* vctrl_low on every run. Measure the third cell of each chain, so that it
* sees the edge of a cell before it and the load of a cell after it.
* Half-supply crossings give delay_min_ps and delay_max_ps, the mean of the
* rising and falling delays, and duty_ps, the larger in size of the two
* chains' duty distortions, high time out minus high time in.
.include @ROOT@/netlist/delay_cell.spice
.csparam supply=vdd

* supplies
Vsupply vdd 0 {vdd}
Vtop top 0 {vdd}
Vlow low 0 {vctrl_low}

* input
* Hold each level for 50 ns, so that a cell of up to about 10 ns settles
* before the next edge.
Vin in 0 pulse(0 {vdd} 1n 100p 100p 50n 200n)

* chains
Xtop1 in top1 top vdd 0 delay_cell
Xtop2 top1 top2 top vdd 0 delay_cell
Xtop3 top2 top3 top vdd 0 delay_cell
Xtop4 top3 top4 top vdd 0 delay_cell
Xlow1 in low1 low vdd 0 delay_cell
Xlow2 low1 low2 low vdd 0 delay_cell
Xlow3 low2 low3 low vdd 0 delay_cell
Xlow4 low3 low4 low vdd 0 delay_cell

.control
tran 10p 100n

* edges of the third cells
let half = 0.5 * supply
meas tran top_in_rise when v(top2)=$&half rise=1
meas tran top_in_fall when v(top2)=$&half fall=1
meas tran top_out_rise when v(top3)=$&half rise=1
meas tran top_out_fall when v(top3)=$&half fall=1
meas tran low_in_rise when v(low2)=$&half rise=1
meas tran low_in_fall when v(low2)=$&half fall=1
meas tran low_out_rise when v(low3)=$&half rise=1
meas tran low_out_fall when v(low3)=$&half fall=1

* figures
let delay_min_ps = (top_out_rise - top_in_rise + top_out_fall - top_in_fall) / 2 * 1e12
let delay_max_ps = (low_out_rise - low_in_rise + low_out_fall - low_in_fall) / 2 * 1e12
let top_duty_ps = ((top_out_fall - top_out_rise) - (top_in_fall - top_in_rise)) * 1e12
let low_duty_ps = ((low_out_fall - low_out_rise) - (low_in_fall - low_in_rise)) * 1e12
let duty_ps = top_duty_ps
if abs(low_duty_ps) > abs(top_duty_ps)
  let duty_ps = low_duty_ps
end
print delay_min_ps
print delay_max_ps
print duty_ps
.endc
.end
