* tank calibration, run before the bench's own analyses: tank one and then tank two are searched in turn, each by
* a binary search over its code for the peak nearest the band centre, starting from the profile table's code
* Tank one is searched on its own node (named by the variable calibration_node_one), because the S21 peak with
* tank two still at a code several steps off lies between the two tanks and need not cross the centre at any code
* of tank one. Tank two is then searched on the S21 peak at rfout. A higher code adds capacitance, so the peak falls
* as the code rises. The codes found stay on the tank lines for the analyses that follow, and are printed with the
* number of codes left on each side.
.control
let calibration_points = 81
let calibration_span = 0.2
let top = tank_code_top
let code_one = table_tank1_code
let code_two = table_tank2_code
let pass = 1
while pass <= 2
  let peaks = vector(top + 1) * 0
  let known = vector(top + 1) * 0
  let low = 0
  let high = top
  if pass = 1
    let probe = code_one
  else
    let probe = code_two
  end
  let searching = 1
  while searching = 1
    * set the searched tank's lines to the probe code
    let weight = 16
    let line = 4
    while line >= 0
      let level = vbias_level * (floor(probe / weight) - 2 * floor(probe / (2 * weight)))
      if pass = 1
        alter vtankone$&line dc = $&level
      else
        alter vtanktwo$&line dc = $&level
      end
      let weight = weight / 2
      let line = line - 1
    end

    * peak from a sweep around the centre, refined by a parabola through the greatest point and its neighbours
    let sweep_low = fcentre * (1 - calibration_span)
    let sweep_high = fcentre * (1 + calibration_span)
    ac lin $&calibration_points $&sweep_low $&sweep_high
    if pass = 1
      let response = db(v($calibration_node_one))
    else
      let response = db(v(rfout))
    end
    let step = (sweep_high - sweep_low) / (calibration_points - 1)
    let best = 0
    let index = 1
    while index < calibration_points
      if response[index] > response[best]
        let best = index
      end
      let index = index + 1
    end
    let peak = sweep_low + best * step
    if best > 0
      if best < calibration_points - 1
        let before = response[best - 1]
        let here = response[best]
        let after = response[best + 1]
        let peak = peak + step * (before - after) / (2 * (before - 2 * here + after))
      end
    end
    * the analysis's plot goes before the next probe, and the peak is carried over it in a variable
    set calibration_peak = $&peak
    destroy all
    let peak = $calibration_peak
    let peaks[probe] = peak
    let known[probe] = 1

    * the peak at the low end of the bracket stays at or above the centre, the one at the high end below it
    if peak >= fcentre
      if probe > low
        let low = probe
      end
    else
      if probe < high
        let high = probe
      end
    end
    if low > high
      let low = high
    end

    if high - low > 1
      let probe = floor((low + high) / 2)
    else
      if known[low] = 0
        let probe = low
      else
        if known[high] = 0
          let probe = high
        else
          let searching = 0
        end
      end
    end
  end

  * the nearer of the two codes that bracket the centre
  let chosen = low
  if high > low
    if abs(peaks[high] - fcentre) < abs(peaks[low] - fcentre)
      let chosen = high
    end
  end
  let weight = 16
  let line = 4
  while line >= 0
    let level = vbias_level * (floor(chosen / weight) - 2 * floor(chosen / (2 * weight)))
    if pass = 1
      alter vtankone$&line dc = $&level
    else
      alter vtanktwo$&line dc = $&level
    end
    let weight = weight / 2
    let line = line - 1
  end
  if pass = 1
    let code_one = chosen
  else
    let code_two = chosen
  end
  let pass = pass + 1
end

let tank1_codes_below = code_one
let tank1_codes_above = top - code_one
let tank2_codes_below = code_two
let tank2_codes_above = top - code_two
echo "tank1_code = $&code_one"
echo "tank2_code = $&code_two"
echo "tank1_codes_below = $&tank1_codes_below"
echo "tank1_codes_above = $&tank1_codes_above"
echo "tank2_codes_below = $&tank2_codes_below"
echo "tank2_codes_above = $&tank2_codes_above"
.endc
