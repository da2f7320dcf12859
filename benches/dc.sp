dc: operating point of lna in one profile, with the RF-rail current and both stage currents against the profile table

.include $ROOT/benches/lna.inc
.include $ROOT/benches/package.inc

rsource package 0 {rsource}
rload rfout 0 {rload}

.csparam stage_one_ma={stage_one_ma}
.csparam stage_two_ma={stage_two_ma}
.csparam q1_units={q1_units}
.csparam q3_units={q3_units}

.control
set num_threads=1
op
let irf_ma = -1000 * i(vsupply)

* collector currents of the repeated units
* The braces end the substituted unit number, because a dot right after $&unit is read as part of the variable's
* name.
let q1_ic_ma = 0
let unit = 1
while unit <= q1_units
  let q1_ic_ma = q1_ic_ma + 1000 * @q.xdut.xstageone.xq1_{$&unit}.qnpn13g2[ic]
  let unit = unit + 1
end
let q3_ic_ma = 0
let unit = 1
while unit <= q3_units
  let q3_ic_ma = q3_ic_ma + 1000 * @q.xdut.xstagetwo.xq3_{$&unit}.qnpn13g2[ic]
  let unit = unit + 1
end

* errors against the profile table
let inf_error_pct = 100 * abs(q1_ic_ma / stage_one_ma - 1)
let igain_error_pct = 100 * abs(q3_ic_ma / stage_two_ma - 1)

echo "irf_ma = $&irf_ma"
echo "q1_ic_ma = $&q1_ic_ma"
echo "q3_ic_ma = $&q3_ic_ma"
echo "inf_error_pct = $&inf_error_pct"
echo "igain_error_pct = $&igain_error_pct"
.endc
.end
