* lombal startup: bias start-up of the whole circuit from 10 ns and 10 us supply ramps and from the dead state
.include ../cells/lombal.spice
.include pad.spice
.include source.spice

* SUPPLY AND SURROUNDINGS
* The range pin and the held LO gates follow the supply, as they would from on-chip logic.
vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
rhi vdd hi_gain 1k
rip vdd lo_ip 50
rin 0 lo_in 50
rqp vdd lo_qp 50
rqn 0 lo_qn 50
vsrc src 0 dc 0
xsource src rfin 0 lombal_source cblock=50p
xpad rfin rf_in 0 lombal_pad
xlna vdd 0 rf_in hi_gain lo_ip lo_in lo_qp lo_qn out_p out_n bb_ip bb_in bb_qp bb_qn lombal

* DEAD STATE
* Without uic, .ic holds nb at 0 V only through a transient's initial operating point and lets go at t = 0.
* The ramps start from 0 V, where nb sits at 0 V anyway, so only the dead-state run is changed.
.ic v(xlna.xref.nb)=0

* INTENDED OPERATING POINT
.nodeset v(xlna.xref.pg)={vdd-0.4} v(xlna.xref.nb)=0.4 v(xlna.xref.sx)={vdd}
.options method=gear

.control
* Iref is read as the voltage across Rref, which ends at vss.
op
let reference_op = v(xlna.xref.nr)
if reference_op < 0.03
  echo "startup: reference is off at the operating point, V(nr) = $&reference_op"
  quit 1
end
set reference_text = "$&reference_op"
let supply = @vdd[dc]
set supply_text = "$&supply"

* 10 NS RAMP, 1 US TO SETTLE
tran 0.5n 1.01u
let end_time = time[length(time)-1]
let reference_10ns = -1
meas tran reference_10ns find v(xlna.xref.nr) at=1.01u
if end_time < 1.0099u
  echo "startup: 10 ns ramp stopped at $&end_time s"
  set startup_failed
else
  if reference_10ns <= 0
    echo "startup: no reference reading after the 10 ns ramp"
    set startup_failed
  else
    let ratio_10ns = reference_10ns / $reference_text
    echo "bias_ratio_10ns = $&ratio_10ns"
  end
end

* 10 US RAMP, 1 US TO SETTLE
alter @vdd[pwl] = [ 0 0 10u $supply_text ]
tran 20n 11u
let end_time = time[length(time)-1]
let reference_10us = -1
meas tran reference_10us find v(xlna.xref.nr) at=11u
if end_time < 10.999u
  echo "startup: 10 us ramp stopped at $&end_time s"
  set startup_failed
else
  if reference_10us <= 0
    echo "startup: no reference reading after the 10 us ramp"
    set startup_failed
  else
    let ratio_10us = reference_10us / $reference_text
    echo "bias_ratio_10us = $&ratio_10us"
  end
end

* DEAD STATE, SUPPLY UP, 150 NS TO SETTLE
* The reference settles within 1% in about 70 ns at ss_cold, the slowest corner. The run is kept short
* because the injector fault reruns it at every corner.
alter @vdd[pwl] = [ 0 $supply_text 1 $supply_text ]
tran 0.5n 150n
let end_time = time[length(time)-1]
let reference_release = v(xlna.xref.nr)[0]
echo "reference_release = $&reference_release"
let reference_dead = -1
meas tran reference_dead find v(xlna.xref.nr) at=150n
if end_time < 149.9n
  echo "startup: dead-state run stopped at $&end_time s"
  set startup_failed
else
  if reference_release > 0.05 * $reference_text
    echo "startup: the reference was not dead at release, V(nr) = $&reference_release"
    set startup_failed
  else
    if reference_dead < 0
      echo "startup: no reference reading after release from the dead state"
      set startup_failed
    else
      let ratio_dead = reference_dead / $reference_text
      echo "bias_ratio_dead = $&ratio_dead"
    end
  end
end

if $?startup_failed
  quit 1
end
.endc
.end
