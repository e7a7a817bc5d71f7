Swing regulator start-up

* swing_regulator powers up from a ramp of vdd_drv from 0 V to vdd in ramp
* seconds, with no operating point, its rail loaded by load_ohm. A second
* copy powers up to 1.95 V, holds there and falls to vdd, so that its rail
* gives the running level at vdd under the same load. rail_error_pct is the
* first copy's distance from that level at the end, in percent. The deck
* prints no figure when the second copy's start-up is still on at the end,
* because its rail is then no running level. The time step is 10 ns, or a
* 2000th of a slower ramp. Pass ramp and load_ohm.

* settings
* Give flo a value, because the form's file, which signoff includes in every
* deck, reads it.
.param flo = 0
.param stop = {ramp + 30e-6}
.param step = {max(10e-9, ramp / 2000)}
.csparam stop = {stop}
.csparam step = {step}
.csparam supply = {vdd}

* powered up from the ramp
Vramp vdd_ramp 0 pwl(0 0 {ramp} {vdd})
Xramp vdd_ramp rail rail 0 swing_regulator
Rramp rail 0 {load_ohm}

* running level
Vreference vdd_reference 0 pwl(0 0 1e-6 1.95 10e-6 1.95 11e-6 {vdd})
Xreference vdd_reference rail_reference rail_reference 0 swing_regulator
Rreference rail_reference 0 {load_ohm}

.control
* Start every node at 0 V, as a supply ramp does, because an operating
* point can land in either state of the bias.
tran $&step $&stop 0 $&step uic

* levels over the last microsecond
let from = stop - 1e-6
meas tran rail_v avg v(rail) from=$&from to=$&stop
meas tran running_v avg v(rail_reference) from=$&from to=$&stop
let start_up_v = v(xreference.st)[length(time) - 1]
print rail_v
print running_v
print start_up_v

* distance from the running level
if start_up_v < supply / 2
  let rail_error_pct = 100 * abs(rail_v - running_v) / running_v
  print rail_error_pct
else
  echo "startup: the running copy's start-up is still on, so its rail is no running level"
end
.endc
.end
