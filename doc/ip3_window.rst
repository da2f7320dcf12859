Two-tone window of the ip3 bench
================================

The ip3 bench (``benches/ip3.sp``) measures the input third-order intercept of ``lna`` in one profile. Two
tones of equal available power are placed about the band centre, and a transient is run at two input levels.
The post script ``benches/ip3_figures.py`` reads the samples that the deck writes and prints ``iip3_dbm`` and
``im3_slope``.

Bench
-----

The deck includes ``lna.inc`` and ``package.inc``. Two sin sources of unit amplitude in series are scaled by
the VCVS ``etones`` and drive the node ``package`` through the resistor ``rsource``, and ``rfout`` is loaded by
``rload``. The first tone carries ``ac 1``, so that ``calibrate.inc`` can search the tank codes with its ac
sweeps before the transient. Only the gain of ``etones`` is altered between the two levels, because an altered
sin source would take its frequency back from a six-digit string and move the tones off the grid.

The tones lie one spacing apart on a grid of the spacing, with the band centre halfway between them. The
spacing is the largest at or below the spacing limit that allows this. The window of one spacing period then
holds a whole number of periods of both tones and of both IM3 products, so no window function is needed.

.. list-table:: Settings of the two-tone transient
   :header-rows: 1

   * - setting
     - value
   * - spacing limit
     - 20 MHz
   * - spacing
     - 19.896 MHz (PCS1900), 19.951 MHz (WCDMA), 19.933 MHz (Bluetooth and WLAN)
   * - window
     - one period of the spacing, 50.12 to 50.26 ns
   * - settling time before the window
     - 10 ns
   * - largest time step
     - 8 ps
   * - available power per tone
     - -40 dBm (low level) and -34 dBm (high level)
   * - reltol
     - 1e-4

Each level is a transient from the operating point, and samples are kept from two steps before the settling
time to the end of the window. The plot of the high level is left as the current plot for
``benches/stress.inc``, which follows the control block and reads its node voltages. Because that plot starts
at the settling time, the start-up transient does not reach the stress figures.

.. list-table:: Files written into the run folder
   :header-rows: 1

   * - file
     - contents
   * - ``ip3_tones.txt``
     - ``fone_hz``, ``ftwo_hz``, ``window_s`` and ``rsource_ohm`` as ``name = value``
   * - ``ip3_low.txt``, ``ip3_high.txt``
     - ``time``, ``v(tones)`` and ``v(rfout)`` from ``wrdata``, with a header line

Both kinds of file are written with twelve digits (``set numdgt=12``). A window read to six digits would move
the tones off their bins and leak them into the IM3 bins at about -80 dBc.

Post script
-----------

The script resamples each column with a cubic spline onto at least 8192 even points over the last window of the
file and takes its FFT. The tones and the products at 2f1-f2 and 2f2-f1 fall on whole bins. The input level is
the available power of a tone into ``rsource``, A^2 / (8 R) for a tone of peak A at the node ``tones``, averaged
in dB over the two tones. Each product gives an intercept with the tone beside it, Pin + (Ptone - PIM3) / 2, and
``iip3_dbm`` is the lower of the two at the low level. ``im3_slope`` is the rise of that product from the low to
the high level per dB of input.

.. list-table:: Outcome of the post script
   :header-rows: 1

   * - condition
     - exit status
     - output
   * - slope within 3 +- 0.3
     - 0
     - ``im3_slope`` and ``iip3_dbm``
   * - slope outside 3 +- 0.3
     - 1
     - ``im3_slope``, and one line on standard error with the slope and the intercept, which is not printed as a
       figure
   * - a file missing, empty, not text or garbled, tones off the grid, samples that do not cover the window or
       are too coarse for the upper product, levels less than 1 dB apart
     - 1
     - one line on standard error that names the file and the fault
   * - no folder given and ``SIGNOFF_DIR`` unset
     - 2
     - one line on standard error

The script is tested against a cubic y = a1 x + a3 x^3, whose intercept lies at a peak of
``sqrt(4/3 |a1/a3|)``, both as samples written in Python and through the bench's own control block on an
ngspice B-source (``tests/test_ip3_figures.py``).

Choice of the settings
----------------------

The runs in this section are at tt in profile 1 (WCDMA), where the calibration finds the tank codes 15 and 15.
CPU times are the user time that ``/usr/bin/time`` reports for the whole run, calibration included. Other
simulations shared the machine during most runs, and repeated runs differed by up to 20 percent.

Tone spacing
~~~~~~~~~~~~

The intercept falls as the tones move closer, because the bias network responds at the difference frequency.
A short form is used only where it agrees with a fine run at 10 MHz or less within 0.5 dB. Each row below is
``signoff sim signoff/lna.toml ip3 --corner tt --schematic --at profile=1`` on a scratch copy of the project,
whose deck differs from ``benches/ip3.sp`` only in the settings given.

.. list-table:: Intercept against tone spacing at tt, WCDMA
   :header-rows: 1

   * - spacing
     - window
     - settling
     - step
     - iip3_dbm
     - im3_slope
     - CPU
   * - 44.95 MHz
     - 22.25 ns
     - 10 ns
     - 8 ps
     - -11.818
     - 2.990
     - 51 to 60 s
   * - 29.85 MHz
     - 33.50 ns
     - 10 ns
     - 8 ps
     - -12.093
     - 2.994
     - 72 s
   * - 24.79 MHz
     - 40.34 ns
     - 8 ns
     - 10 ps
     - -12.181
     - 3.029
     - 72 s
   * - 19.95 MHz (bench)
     - 50.12 ns
     - 10 ns
     - 8 ps
     - -12.300
     - 2.983
     - 73 to 89 s
   * - 10.00 MHz (fine)
     - 100 ns
     - 40 ns
     - 2 ps
     - -12.639
     - 2.962
     - 611 s
   * - 5.00 MHz
     - 200 ns
     - 40 ns
     - 4 ps
     - -12.845
     - 2.956
     - 513 s

The fine run reads -12.639 dBm. The form at 44.95 MHz, which fits a budget of 60 s a run, reads 0.82 dB higher
and fails the 0.5 dB agreement, and so does the form at 29.85 MHz (0.55 dB). The form at 19.95 MHz agrees within
0.34 dB and is the one in the bench, at the cost of 73 to 89 s a run. Note that the intercept still falls below
10 MHz, by 0.21 dB at 5 MHz.

The fine form run with ``--corner slow_hot --at profile=2`` (Bluetooth) read -7.818 dBm with a slope of 2.964 in
608 s, against -6.434 dBm from the bench. The agreement found at tt in WCDMA therefore does not hold there, and
the bench reads 1.38 dB high at that point.

Time step and settling
~~~~~~~~~~~~~~~~~~~~~~

A first set of plain ngspice runs had tones 39.71 MHz apart and a window of 25.18 ns from 10 ns on. They ran
at the default reltol and saved only ``v(tones)`` and ``v(rfout)``.

.. list-table:: Intercept against the largest time step
   :header-rows: 1

   * - step
     - iip3_dbm
     - CPU for two levels of 75 ns
   * - 1 ps
     - -11.906
     - 504 s
   * - 2 ps
     - -11.895
     - 282 s
   * - 5 ps
     - -11.909
     - 140 s
   * - 8 ps
     - -11.871
     - 88 s

At 8 ps the intercept lies 0.035 dB above the run at 1 ps. At 12 ps and 19.95 MHz the slope rose to 3.121.

At the first time step the internal source node of the sg13_lv_pmos varactors in both tanks jumps from 1.2 V to
about -52 V, and rfout swings by 0.5 V. With the tones off, the part of rfout between 1.84 and 2.2 GHz falls
below 2e-8 V in a window that starts at 8 ns, against an IM3 product of about 3e-5 V at the low level. The tones
themselves shift the stage-two bias (the node ``ibias2`` moves by 70 uV between 7 and 40 ns at -34 dBm), and the
products wander while it settles. In the run at 1 ps, windows starting from 6 to 45 ns read between
-11.956 and -11.770 dBm, and -11.906 dBm from 10 ns. A settling time of 5 ns at 19.95 MHz gave a slope of 2.893.

Tolerance
~~~~~~~~~

The cubic B-source of the test (a1 = 10 and a3 = -4000 behind a matched input) should read -14.810 dBm at
-40 dBm. It read -14.765 dBm at the default reltol of 1e-3 and -14.813 dBm at 1e-4. On the amplifier at
44.95 MHz, reltol 1e-4 read -11.818 dBm against -11.786 dBm at 1e-3, in the same CPU time. At 1e-5 the run took
3094 instead of 2784 steps in the window, the floor beside the tones rose from about -132 to -110 dB and the
slope fell to 2.664, so the bench keeps 1e-4.

Results
-------

The figures below are from ``signoff sim signoff/lna.toml ip3 --corner tt --schematic`` and the same command
with ``--corner slow_hot``, with the bench as committed in bd841b1. Both products are given as intercepts at the low level,
and ``iip3_dbm`` is the lower one. WLAN runs at the Bluetooth codes and reads the same figures.

.. list-table:: Intercept per corner and profile, in dBm
   :header-rows: 1

   * - corner
     - profile
     - tank codes
     - 2f1-f2
     - 2f2-f1
     - iip3_dbm
     - im3_slope
   * - tt
     - PCS1900
     - 21, 21
     - -10.914
     - -11.622
     - -11.622
     - 2.994
   * - tt
     - WCDMA
     - 15, 15
     - -11.827
     - -12.300
     - -12.300
     - 2.983
   * - tt
     - Bluetooth and WLAN
     - 2, 1
     - -10.876
     - -11.159
     - -11.159
     - 2.983
   * - slow_hot
     - PCS1900
     - 18, 22
     - -2.199
     - -7.157
     - -7.157
     - 2.968
   * - slow_hot
     - WCDMA
     - 12, 16
     - -5.000
     - -7.483
     - -7.483
     - 2.989
   * - slow_hot
     - Bluetooth and WLAN
     - 0, 0
     - -5.574
     - -6.434
     - -6.434
     - 2.997

The four runs took 290 s of CPU together at tt and 306 s at slow_hot, with the stress include.

Plain ngspice runs of the same schematic outside the project gave -10.55, -11.42 and -10.62 dBm at tt, and the
bench reads 0.54 to 1.07 dB lower. At 44.95 MHz the bench read -10.647 and -11.502 dBm for PCS1900 and WCDMA as
the mean of both products in dB, and -10.704 dBm for Bluetooth as the worse product. These lie within 0.1 dB of
the outside figures. Taking the worse product costs 0.37 dB (PCS1900) and 0.32 dB (WCDMA) at that spacing, and
the narrower spacing of the bench lowers the worse product by a further 0.46 to 0.61 dB.
