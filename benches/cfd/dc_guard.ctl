*ng_script
* ----------------------------------------------------------------------
* dc_guard.ctl: stops a run whose DC solution left the rails
* ----------------------------------------------------------------------
* Sourced after each DC solution that a bench uses, with that solution's
* plot current. The deck names the labelled nets in guard_nets. A net
* outside -0.3 V to vdd + 0.3 V, or more than 5 mA through the vdd source
* in either sense, prints an error and ends ngspice with exit code 1.
*
* Each flag is cleared before it is computed: ngspice keeps a vector's old
* value when the new expression can't be evaluated, so a missing net or
* supply must leave the flag at zero and stop the run.

* nets to check
if $?guard_nets = 0
  echo Error: dc_guard: the deck set no guard_nets
  quit 1
end

* rail bounds of this solution
let guard_top = -1
let guard_top = vecmax(v(vdd)) + 0.3

* every labelled net, every point of the sweep
foreach guard_net $guard_nets
  let guard_ok = 0
  let guard_ok = (vecmin(v($guard_net)) >= -0.3) & (vecmax(v($guard_net)) <= guard_top)
  if guard_ok < 0.5
    echo Error: dc_guard: v($guard_net) leaves -0.3 V to vdd + 0.3 V in plot $curplot
    print vecmin(v($guard_net)) vecmax(v($guard_net)) guard_top
    quit 1
  end
end

* supply current
let guard_ok = 0
let guard_ok = vecmax(abs(i(vdd))) <= 5m
if guard_ok < 0.5
  echo Error: dc_guard: more than 5 mA through vdd in plot $curplot
  print vecmax(abs(i(vdd)))
  quit 1
end
