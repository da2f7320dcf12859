Agreement of the model with the testbenches
============================================

The sizing predicts the figures of the lna from its design equations at each of the four corners of the
specification and in each of the four profiles, and writes them to ``build/sizing/predictions.json``. Each
of the 16 points holds the calibrated tank codes with the codes left on each side, the S21 peak, S21, NF,
IIP3, S11 with its two band edges, the RF-rail current, the VCE of every npn13G2 with the least and the
greatest, and the least stability factor mu.

For S21, NF and IIP3 a point holds the model's own figure and a corrected one, which is the model's figure
plus a constant offset for that figure. The offsets are read from ``cestune/sizing/data/corrections.toml``,
which is generated from the bench record.

Bench record
------------

The bench figures are kept in ``views/bench_figures.csv`` and are taken from one sign-off run on the
schematic netlist. The record holds, at every corner and profile, the rows s11, s21, nf, iip3, rf_current,
mu_min, vce_min_v and vce_max_v, the peak row of the profile, and the six tank codes that the sp bench's
calibration prints in its run log. Its first line names the run (the signoff command and the commit), the
run's verdict and the sha256 of ``build/netlist/lna.spice`` that the run read.

A record is taken from a run that ended SIGNOFF OPEN or SIGNOFF PASS, or from a run of the spec check alone
that ended SIGNOFF PARTIAL with that check open or passed. The record committed now is that of
``signoff run signoff/lna.toml --only spec`` at commit ce834af, which ended SIGNOFF PARTIAL with the spec check
open.

Corrections
-----------

``python3 -m cestune.views.corrections`` fits one offset each for S21, NF and IIP3. The offset is the mean
over the four profiles at tt of the bench figure less the model's own figure, and is written to
``build/views/corrections.toml`` with the run that it was fitted to. The points at tt are therefore the
fit of the model, and the points at slow_cold, slow_hot and fast_hot are its test.

Comparison
----------

``python3 -m cestune.views.comparison build`` sets each prediction beside its bench figure and writes
``build/views/comparison.csv`` and ``comparison.rst``. The committed copies (``views/comparison.csv`` and
the comparison table, Model against the testbenches) must equal the built ones. A judged point agrees where
the difference (predicted less bench), rounded as the table prints it, lies within its tolerance:

.. list-table::
   :header-rows: 1

   * - figure
     - tolerance
     - difference taken as
   * - S21
     - 1 dB
     - dB
   * - NF
     - 1 dB
     - dB
   * - IIP3
     - 1.5 dB
     - dB
   * - S21 peak of the profile
     - 1 percent
     - percent of the bench figure
   * - RF-rail current
     - 5 percent
     - percent of the bench figure

S11, the VCE figures, mu and the calibrated codes are shown without a tolerance. The table counts the
points that agree for each judged figure, at tt and elsewhere, and names the worst difference with its
corner and profile.

A miss is carried as a ``todo:model:FIGURE:CORNER:PROFILE`` row in ``signoff/pending`` with both figures and
their difference. ``python3 -m cestune.views.comparison build --pending`` prints these rows, and
``tests/test_comparison.py`` holds the pending list to exactly the misses of the committed table. Where the
cause of a miss is known, it is written by hand in ``cestune/views/comparison_causes.toml`` under the figure,
the corner and the profile's name, and is carried into the table and the pending row. A cause of a point
that agrees, or of no point, stops the generator.

The generator stops with one line and writes nothing when the record's netlist sha256 differs from that of
``build/netlist/lna.spice``, because the record is then stale. It also stops on a missing file, on a point
or a figure that is missing from the predictions or from the record, and on a garbled number.

Renewing the record
-------------------

The record must be renewed after every change of the netlist, and can be renewed after a change of the
benches. The steps are run from the repository's root:

1. Commit the change, build it with ``make all`` and run ``signoff run signoff/lna.toml --only spec``. The
   run ends SIGNOFF PARTIAL, and its spec check must be open or passed. The comparison and the corrections
   are left out of ``make all`` and out of that run, because they cannot be built while the record is stale.
2. ``python3 -m cestune.views.bench_record build/signoff/lna --commit HASH`` writes
   ``views/bench_figures.csv`` from the run, with HASH the commit of step 1.
3. ``python3 -m cestune.views.corrections build`` fits the offsets to the new record.
4. ``make copy-views`` copies the offsets to ``cestune/sizing/data/corrections.toml`` where they changed,
   builds the sizing, the profile table and the comparison again, and copies every committed view.
5. ``python3 -m cestune.views.comparison build --pending`` prints the rows that replace the
   ``todo:model:`` rows of ``signoff/pending``.

A whole run that ends SIGNOFF OPEN or SIGNOFF PASS gives a record too.
