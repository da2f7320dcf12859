Testbenches of the lna
======================

Each testbench is a plain ngspice deck in ``benches/`` that signoff runs at the four corners of the
specification and in the four profiles (``signoff run signoff/lna.toml``, or ``signoff sim signoff/lna.toml
BENCH --corner CORNER --schematic`` for one bench while designing). The decks instantiate ``lna`` as the
schematic netlist ``build/netlist/lna.spice`` until the block is laid out.

Common parts
------------

``benches/lna.inc`` reads the profile table that the sizing writes (``build/sizing/profiles.inc``), picks the
band, the codes and the currents of the profile given by the parameter ``profile``, and places the device
with its rails, the reference current and one voltage source per code line. The code lines are driven at the
vbias level from the profile table, because the profile decoder is not built yet.

``benches/package.inc`` places the off-chip Lg between the nodes ``package`` and ``rfin``, with the series
loss of a Q of 40 at the band centre, and the pad capacitance at ``rfin``. ``benches/package_wideband.inc``
is used by the stability bench instead. Its loss rises with the square root of frequency, fitted by a series
resistor and six parallel R-L sections from 0.1 to 30 times the centre frequency, so that the Q is 40 at the
centre and the loss is not overstated below it or understated above it.

Tank calibration
----------------

``benches/calibrate.inc`` sets the two five-bit tank codes before the bench's own analyses run. The codes
found hold the tuned peak in its band only near the die temperature at which the search ran. A code found at
27 C leaves the Bluetooth and WLAN band at 125 C (runs of the schematic at commit ce834af), so the receiver
runs the calibration again whenever the die temperature changes. Tank one is searched first, on the voltage
at its own node (``xdut.t1``), and tank two then on the voltage at ``rfout`` with tank one at the code found.
Each search is a binary search over the code, starting from the profile table's code.
Each probe runs an ac sweep of 81 points over the centre frequency
plus and minus 20 percent, and takes the peak from the greatest point and a parabola through its neighbours.
A higher code adds capacitance, so the peak falls as the code rises. The search ends with the two codes whose
peaks bracket the centre, and the nearer of the two is kept.

Tank one is searched on its own node because the S21 peak with tank two several codes off lies between the
two resonances, and need not cross the centre at any code of tank one. A search on the S21 peak alone ended
at the end of the range in such a case (``tests/test_calibration.py`` holds the cases from both ends of the
range).

The codes are changed with ``alter`` on the code-line sources, so that no measure can fail inside the
search. The deck prints the codes found and the codes left on each side.

.. list-table:: Figures of the calibration
   :header-rows: 1

   * - figure
     - meaning
   * - ``tank1_code``, ``tank2_code``
     - codes found
   * - ``tank1_codes_below``, ``tank2_codes_below``
     - codes below the one found (towards higher frequency)
   * - ``tank1_codes_above``, ``tank2_codes_above``
     - codes above the one found (towards lower frequency)

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - bench
     - analysis
     - figures
   * - sp
     - ``.sp`` from 1.5 to 3 GHz in 1 MHz steps, 50 ohm ports, package Lg and pad, after the calibration
     - ``s11_db`` (worst over the band), ``s21_db`` (least over the band), ``s22_db`` and ``s12_db``
       (worst over the band), ``peak_ghz`` (S21 peak over the sweep)
   * - noise
     - ``.noise`` over the band in 101 points, source resistor held at 290 K with ``dtemp``, load noiseless,
       after the calibration
     - ``nf_db`` (worst over the band) and its frequency, from the input-referred noise against that of
       the source resistor at 290 K (``benches/noise_figures.py``)
   * - dc
     - operating point with the profile table's codes
     - ``irf_ma`` (all current drawn from vcc), ``inf_error_pct`` and ``igain_error_pct`` (summed
       collector currents of the Q1 and Q3 units against the table's stage currents)
   * - stability
     - ``.sp`` from 0.1 to 20 GHz in 10 MHz steps with the wideband Lg, after the calibration, and an ac
       sweep of the input impedance from 10 to 20 GHz
     - ``mu_min`` (least Edwards-Sinsky mu), ``mu_min_ghz``, ``mu_low_min`` (least mu below 1.3 GHz),
       ``rezin_high_min_ohm`` and its frequency (``benches/stability_figures.py``)
   * - ip3
     - two-tone transient at the band centre at two levels, after the calibration (``doc/ip3_window.rst``)
     - ``iip3_dbm`` and ``im3_slope`` (``benches/ip3_figures.py``)
   * - ip3, stress part
     - the high-level transient and three operating points: every code line at 0 V, iref absent, and vcc
       up with vbias at 0 V (``benches/stress.inc``)
     - ``vce_max_v``, ``vce_min_v`` (swing only) and ``vterm_max_v`` over every npn13G2 and every
       sg13_lv device (``benches/stress_figures.py``), each with a comment line naming the device and
       state of the worst

The row rf_current_mismatch runs the dc bench for 40 samples of the kit's mismatch at tt. For each sample
signoff loads the kit's mismatch sections, which vary every sg13_lv device, every npn13G2 (a 10 percent area
spread per instance), and the rppd and cap_cmim devices, not only the bias mirrors.

Run times
---------

The whole ``signoff run signoff/lna.toml`` at commit bd841b1 took 4 min 5 s on eight cores and 29 min of CPU
time. One run of the ip3 bench, with its calibration and the stress part, takes 73 to 89 s of CPU time at tt
(the runs of ``doc/ip3_window.rst``), and is the largest share.
