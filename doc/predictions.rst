Predictions of the lna benches
==============================

The size step ends by predicting what the benches of the lna will report at each corner of the specification
(tt, slow_cold, slow_hot and fast_hot) and in each profile, and writes the figures into
``build/sizing/predictions.json``. The predictions use the small-signal model of the sizing at the corner
(npn13G2 table, passive corner, tank admittances and supplies), with the stage currents that the DAC codes give
at that corner. They never change ``sizing.json`` or the profile table.

Method
------

The tank codes are found as ``benches/calibrate.inc`` finds them on the kit models. Tank one is searched first
from the profile table's code, on the voltage at t1, and tank two then on the voltage at rfout. Each probe sweeps
81 points over the band centre plus and minus 20 percent and takes the peak from the greatest point and a
parabola through its neighbours. The binary search ends with the two codes that bracket the centre, and the
nearer of them is kept.

With those codes the model gives the figures below. The band figures are taken at 21 points from the low to the
high edge. The intercept is formed beside each tone of the ip3 bench's grid (the tones lie about the centre, with
a spacing just under 20 MHz), and the worse of the two is kept. mu is taken from the S-parameters between the
package port (source side of Lg, pad included) and rfout, each port terminated in the request's resistance,
over 0.1 to 20 GHz in 10 MHz steps. For mu the off-chip Lg has the loss of the stability bench, which rises as
the square root of frequency, in place of the loss at the band centre that the other figures use.

Each point
----------

The points are listed corner by corner in the order above, and by profile index within a corner.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - key
     - value
   * - ``tank1_code``, ``tank2_code``
     - codes that the calibration finds
   * - ``tank1_codes_below``, ``tank1_codes_above`` and the same for tank two
     - codes left below (the code itself) and above (31 less the code)
   * - ``peak_ghz``
     - S21 peak of the loaded amplifier, over the sweep of the profile table
   * - ``s21_db``, ``nf_db``, ``iip3_dbm``
     - corrected figures: least S21 and worst NF over the band, IIP3 at the band centre
   * - ``model``
     - the same three figures as the model gives them
   * - ``s11_db``, ``s11_low_edge_db``, ``s11_high_edge_db``
     - worst input reflection over the band and at each edge, from the input impedance of the whole network
   * - ``rf_current_ma``
     - RF-rail current of the rail model at the corner
   * - ``vce_v``, ``vce_min_v``, ``vce_max_v``
     - DC VCE of each npn13G2 group, and the least and greatest of them
   * - ``mu_min``, ``mu_min_ghz``
     - least Edwards-Sinsky mu and its frequency

``vce_v`` covers the stage-one cascode (``q1``, ``q2``) and the stage-two cascode (``q3``, ``q4``) from the
cascode equations of the sizing, and the references ``qref`` and ``qref2``, each a diode through its base
resistor. The sg13_lv devices of the bias chain and the signal swing are not covered. The top-level
``current_ratio_fast_over_slow_hot`` gives the fast_hot rail current over the slow_hot one for each profile.
Every number is rounded to six significant digits, so the file does not follow the last bits of a machine.

Corrections
-----------

The corrected figures add an offset in dB to each of S21, NF and IIP3. The offsets are read from
``cestune/sizing/data/corrections.toml``, which is generated from a bench record and names that record in
``source`` and the corner of the fit in ``fit_corner``. The size step stops with one line that names the file
and the key when the file is missing, is not TOML, has an unknown key, or lacks a number for any offset.
The file is copied into ``predictions.json`` under ``corrections``.

Agreement with the benches
--------------------------

Against the bench figures of the sign-off run of the design at commit 99b846f, with zero offsets, the model
agrees as follows. The offsets are the bench figure less the model's, averaged over the four profiles at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - agreement
   * - S21
     - mean offset at tt of +0.05 dB, within 0.8 dB at every point
   * - NF
     - mean offset at tt of +0.08 dB, within 0.31 dB at every point
   * - IIP3
     - mean offset at tt of -2.51 dB, and the model is optimistic at every point (by 1.4 to 4.8 dB)
   * - peak
     - within 0.21 percent of the sp bench's peak at every point
   * - tank codes
     - tank one a code above the bench's in the two lower profiles and equal in the others, tank two from one
       code below to five above
   * - RF-rail current
     - from 4.7 percent below the dc bench (fast_hot) to 2.8 percent above it (slow_hot), 1.8 percent below at tt
   * - mu
     - within 0.06 of the stability bench, with the same sign at every point

With the predicted codes in place of the bench's, an ngspice run of the same deck puts the S21 peak 0.8 to
1.8 percent below the model's in the two lower profiles, and within 0.3 percent in the 2.4 GHz profiles. The
model has no collector-substrate capacitance on the tank nodes, which one ac run of an Nx 10 npn13G2 at tt puts
at about 8 fF an instance.
