Sizing run time
===============

The table gives the wall time of ``python3 -m cestune --build DIR size`` on the default request
(``cestune/request.toml``), measured with ``/usr/bin/time -f %e`` in one session on one machine (8 cores
of an AMD EPYC, Python 3.11.7, numpy 2.4.6, scipy 1.17.1) with ``PDK=ihp-sg13g2`` and
``PDK_ROOT=/opt/pdk``. The runs before and after alternated. "Before" is commit 83d9e7e, exported with
``git archive 83d9e7e`` and run from the root of the export. "After" is commit 63fa214, with the batched
tank solve, the stored output-match admittances, the kept lna model figures and the input impedance brought
to one fraction by ``cancel`` instead of ``simplify``. Every run wrote the same ``sizing.json``,
``profiles.inc`` and ``input_bench.inc``, byte for byte.

.. list-table:: Wall time of one sizing run, in seconds
   :header-rows: 1

   * - run
     - before
     - after
   * - 1
     - 41.30
     - 8.20
   * - 2
     - 39.03
     - 8.69
   * - 3
     - 35.08
     - 8.15
   * - mean
     - 38.47
     - 8.35

The ratio of the means is 4.6, short of the tenfold aim. About 1 s of the time after the change is the
import of numpy, scipy and sympy and 1 s the input stage; the rest is the sizing of lna, whose searches
(the Cc divider sweep, the tank-one targets and the Nelder-Mead search of the output match) keep their
steps so that the result stays the same. The machine's load moved single runs by about 20 percent in the
same session.
