Design review
=============

The plan of the block was reviewed once before design work started, and its revision after the first
measurements was reviewed once more. Each finding below is kept with the test or run that covers it in
this repository. A finding whose test does not exist yet says so, and the missing test stands in
``signoff/pending`` as a ``todo:`` row.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 42 42

   * - id
     - severity
     - finding and fix
     - covered by
   * - R1
     - high
     - The mirror ratio of stage one follows beta when only the base of Q1 is fed through a resistor.
       Both bases are fed through rppd resistors in the ratio of their emitter areas (R for Q1, N times R
       for the reference), and the DC equations of the sizing include the base currents.
     - In lna_input: Rb and Rb_ref are sized in the ratio 1 to N, and
       ``tests/test_sizing_kit.py::test_stage_current_from_the_matched_feed`` holds the stage-one current
       within 5 percent of 3.0 mA in kit-model operating points at the four corners. In the whole LNA,
       ``tests/test_bias_kit.py::test_mirror_equations_against_slow_hot`` compares the mirror's DC equations,
       base currents included, with a kit-model operating point at slow_hot, and
       ``tests/test_stage_two.py::test_stage_current_from_the_matched_feed`` does the same for stage two at
       the four corners. The dc bench (``benches/dc.sp``) sums the collector currents of the Q1 and Q3 units
       against the profile table in every corner and profile. In the full ``signoff run signoff/lna.toml`` at
       commit 99b846f the rows dac_nf_current and dac_gain_current read at most 9.70 percent (fast_hot) and
       7.50 percent (slow_hot) on the schematic.
   * - R2
     - high
     - Re(Zin) follows the stage-one current and 1/T, and one fixed Lg leaves Bluetooth at slow_hot with
       S11 of -5.9 dB. Cex becomes a switched bank set per profile, the stage-one current ratio stays
       within 1.3, and the sizing predicts S11 at both band edges.
     - In lna_input: the sizing predicts S11 at both band edges at the four corners, and the project rows
       input_s11 and input_rezin of the input bench judge the extracted cell at every corner. The Cex bank of
       the whole LNA is covered by ``tests/test_cex_bank.py`` (capacitance per code against ngspice, and each
       profile's code chosen by its worst edge reflection over the corners), and
       ``tests/test_refine_bench.py`` compares the predicted Re(Zin) and the S11 at the low band edge with one
       ngspice run of the whole LNA. The sp bench (``benches/sp.sp``) runs the whole LNA with the package Lg
       and the pad after the tank calibration, and in the full ``signoff run signoff/lna.toml`` at commit
       99b846f the row s11 reads -21.56 to -11.67 dB over the four corners and profiles, worst at slow_hot in
       Bluetooth and WLAN.
   * - R3
     - high
     - The kit's LVS deck counts spiral turns as separate TopMetal2 pieces. Spirals are drawn in the
       kit's inductor2 topology, and the project's extraction reads turns, width, spacing, diameter and
       shorts from the drawn shapes.
     - Ls is drawn in the inductor2 topology by ``cestune/layout/spiral.py``, and the project's
       extraction reads it back with ``cestune/extract/spiral_reader.py``. signoff lvs and pex of
       lna_input cover it in CI. ``tests/test_spiral_reader.py`` flags TopMetal2 and TopMetal1 bridges
       across turns. The [[fault]] entry ls_turn_short bridges two turns of Ls in the layout generator,
       and signoff's lvs of the faulted copy reads one turn. The entry ls_turn_short_s11_own runs the
       input bench on the project's extraction of the same faulted layout (see R6).
   * - R4
     - high
     - Stage two at 0.5 mA cannot give 15 dB with an IIP3 of -10 dBm. Stage two runs at 1.5 mA or more
       in every profile, and the gain split is chosen from S21, NF and IIP3 together.
     - The sizing holds the stage-two current at 1.5 mA or more
       (``tests/test_stage_two.py::test_current_below_the_floor_raises`` and
       ``test_current_at_the_floor_passes``) and chooses the gain split from its S21, NF and IIP3 estimates
       (``tests/test_profiles.py``, ``tests/test_sizing_orchestration.py::test_currents_and_codes``). In the
       full ``signoff run signoff/lna.toml`` at commit 99b846f, Bluetooth at slow_hot reads S21 of 7.93 dB
       (row s21 missed, as in every profile at slow_hot) and IIP3 of -6.43 dBm (met), with both tanks
       calibrated to code 0.
   * - R5
     - medium
     - Q1 was planned at a VCE of 0.3 V at slow_cold, below the model's range. Every npn13G2 keeps VCE
       at 0.4 V or more, with Q2 at a low current density and the divider set for slow_cold.
     - In lna_input: the divider is set for slow_cold, and
       ``tests/test_sizing_kit.py::test_vce_window_at_every_corner`` holds VCE of Q1 and Q2 between 0.4 and
       1.6 V in kit-model operating points at the four corners. The stress figures (``benches/stress.inc`` and
       ``benches/stress_figures.py``, run after the ip3 bench) take VCE of every npn13G2 of the whole LNA over
       the two-tone swing and three operating points. In the full ``signoff run signoff/lna.toml`` at commit
       99b846f vce_max_v reads at most 1.20 V (met) and vce_min_v 0.392 V at slow_cold in WCDMA, Q3 in the
       swing (missed in every profile at slow_cold, met at the other corners).
   * - R6
     - medium
     - Two planted faults could not fail the named item. The emitter fault is planted drawn and sized,
       and the TopMetal2 spacing cut goes on a wide strap outside the inductor marker.
     - Every entry below runs in the faults check of ``signoff run signoff/lna.toml`` in CI. The figures
       are those of the faults check run at commit 1fbc8eb (.ci/run on a clean clone).

       - emitter_drawn halves the drawn emitter. The kit's KLayout LVS deck extracts no npn13G2 with the
         short emitter, so lvs of lna_input fails (on the port out, which then reaches no device).
       - emitter_sized writes half the Q1 unit instances into the sizing. Schematic, layout and extraction
         agree, and the row input_s11 fails at slow_hot with S11 of -6.79 dB against its -8 dB.
       - ls_turn_short bridges two turns of Ls, and lvs of lna_input fails on the turn count. signoff
         simulates only an extraction that matches the schematic, so the entry ls_turn_short_s11 (fails
         input_s11) gives no value and stands open in ``signoff/pending`` as a ``tool:`` row. The entry
         ls_turn_short_s11_own runs ``python3 -m cestune.input_bench`` on the project's extraction of the
         faulted layout instead, and reads S11 of -3.87 dB at slow_hot, its worst corner, and -5.46 dB at tt.
       - tm2_spacing and tm2_spacing_own place a wide TopMetal2 strap 3 um from a gnd strap outside the
         inductor marker and are caught by drc and by the own wide-line check.
   * - R7
     - medium
     - The off DAC switches carry about 1.5 V at code 0 or without iref. An sg13_lv_nmos cascode with its
       gate on vbias is placed at each DAC output.
     - The cascodes are in the bias chain, and ``tests/test_bias_kit.py`` checks the terminal voltages at
       fast_hot at code 0 and with iref absent. The stress figures of the ip3 bench also run the whole LNA at
       code 0, with iref absent and with vcc up before vbias, and add the two-tone swing. In the full
       ``signoff run signoff/lna.toml`` at commit 99b846f vterm_max_v reads exactly 1.320 V in those operating
       points at fast_hot (the sg13_lv_nmos devices with their gate on vbias) and 1.341 V in the swing in
       WCDMA (tank-one varactors, gate to well), so the row is missed at fast_hot in PCS1900 and WCDMA.
   * - R8
     - medium
     - The two-tone transients alone would take about 51 minutes of CI. The tones are placed 40 to 50 MHz
       apart, stress is read from the same transient and CI prints the time of each stage.
     - ``.ci/run`` prints the time of each stage. The ip3 bench uses tones about 20 MHz apart (the
       choice and its comparison with a 10 MHz run are in ``doc/ip3_window.rst``). The whole
       ``signoff run signoff/lna.toml`` at commit bd841b1 took 4 min 5 s on eight cores and 29 min of
       CPU time, all benches at four corners and profiles, the 40 mismatch samples and the faults
       included.

Findings of the review of the revision
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 42 42

   * - id
     - severity
     - finding and fix
     - covered by
   * - R9
     - high
     - A temperature-following iref alone breaks the 8 mA budget at fast_hot and recovers little gain at
       slow_hot. The gain comes first from the interstage and from spirals of higher Q, a current that
       follows temperature is used only within the budget, and the sizing states the ratio of the
       fast_hot to the slow_hot current.
     - Measured by the dc bench (row rf_current, 6.95 mA at fast_hot and 5.98 mA at slow_hot in
       WCDMA, a ratio of 1.164) and the sp bench (row s21, 6.03 to 7.93 dB at slow_hot) in the full
       ``signoff run signoff/lna.toml`` at commit 776b89b. The sizing's predictions state the current at
       every corner and the ratio (``current_ratio_fast_over_slow_hot`` in build/sizing/predictions.json,
       1.080 in WCDMA and 1.086 in the other profiles), and the comparison table (Model against the
       testbenches) holds every current within 5 percent of the bench, 4.65 percent low at worst. The ratio
       itself reads 7 percent low and stays in the pending row ``todo:review:r9_current_ratio``. On the
       schematic with the emitter spiral (spec check at commit ce834af) the dc bench reads 6.89 and 5.85 mA in
       WCDMA (a ratio of 1.177) and 7.30 mA at fast_hot in Bluetooth, against a predicted 1.084; S21 at
       slow_hot reads 9.99 to 11.97 dB. The case is still open.
   * - R10
     - high
     - An rppd across each tank costs far more gain than it narrows the corner spread. The rppd is a trim
       only, and the IIP3 budget uses each corner's own gain.
     - Measured by the ip3 bench (row iip3, -10.26 to -9.03 dBm at fast_hot) in the full ``signoff run
       signoff/lna.toml`` at commit 99b846f. On the schematic with the emitter spiral the ip3 bench reads
       -11.84 to -11.45 dBm at fast_hot (spec check at commit ce834af). ``doc/design_note.rst`` gives the gain
       of each stage at tt and slow_hot and the attempts with an rppd across each tank; the noise and IM3
       contributions of each stage are not built yet (pending row ``todo:review:r10_stage_table``).
   * - R11
     - high
     - With a temperature-following current, slow_cold becomes the worst IIP3 corner, the IM3 slope can
       read far from 3 and the tone spacing moves the output IP3. The IIP3 budget and the least Bluetooth
       current are judged at every corner, the ip3 bench measures at two levels and accepts a slope of 3
       within 0.3, and the short window is compared with a fine run.
     - The ip3 bench measures at -40 and -34 dBm per tone, and its post script fails a run whose IM3 slope
       lies outside 3 within 0.3 (``tests/test_ip3_figures.py``). In the full ``signoff run signoff/lna.toml``
       at commit 99b846f slow_cold is the worst corner (-14.05 dBm in WCDMA). The 20 MHz form agrees with a 10
       MHz run within 0.34 dB at tt in WCDMA, but reads 1.38 dB high at slow_hot in Bluetooth
       (``doc/ip3_window.rst``), which stays in the pending row ``todo:review:r11_spacing``. On the schematic
       with the emitter spiral slow_cold is still the worst corner (-15.05 dBm in PCS1900, spec check at
       commit ce834af), with a constant iref.
   * - R12
     - high
     - The tank banks cannot reach the Bluetooth centre at slow_hot with codes to spare, and the sizing
       places the bare tank's peak well above the loaded amplifier's. The tuning range is widened, the
       sizing predicts the loaded peak at every corner, and the sp bench prints the codes to spare.
     - ``tests/test_tanks.py::test_every_corner_reaches_every_profile_centre`` holds the bare tank's range
       around every profile centre at the four corners. The sp bench's calibration (``benches/calibrate.inc``,
       tested by ``tests/test_calibration.py``) prints the codes found and the codes left on each side. In the
       full ``signoff run signoff/lna.toml`` at commit 776b89b it ends at code 0 of both tanks in Bluetooth
       and WLAN at slow_hot with the peak at 2.423 GHz, which shows the case. The sizing now predicts the
       loaded amplifier's peak at every corner after the same calibration search on its model (16 of 16
       points within 0.21 percent of the sp bench in the comparison table).
       ``tests/test_predictions_spice.py`` holds the model's peak at its own codes against an ngspice run of
       lna: 0.82 percent at fast_hot in WCDMA, and a listed miss of 1.75 percent at slow_hot in PCS1900
       (the model has no collector-substrate capacitance on the tank nodes). The design part, codes to spare
       at every corner, is not built (pending row ``todo:review:r12_loaded_peak``). On the schematic with
       the emitter spiral (spec check at commit ce834af) the calibration ends at code 0 of tank two in
       Bluetooth and WLAN at every corner, and the loaded-peak model agrees with the sp bench within 0.45
       percent at all 16 points. A tank sizing with a rule of two codes to spare at every corner (with the
       collector-substrate junction of Q2 and Q4 in the model, finer varactor units and a wider tank two)
       held three or more codes on each side on the sp bench with the first schematic's stage two, but with
       the emitter-spiral stage two its rule found no design, so it is not in the schematic yet.
   * - R13
     - high
     - mu is below 1.05 below about 1.3 GHz because the capacitive-tap output is almost lossless, and
       the junction capacitance of the Cex bank's switches at the emitter makes Re(Zin) negative near
       14 GHz. The output network gets loss out of band and the switches go to the base side of the
       bank.
     - The stability bench (``benches/stability.sp`` with ``benches/package_wideband.inc``) shows both cases
       in the full ``signoff run signoff/lna.toml`` at commit 99b846f: mu of 1.004 at 0.1 GHz in every corner
       and profile, and with the Cex bank on Re(Zin) at rfin of -9.7 ohm near 14 GHz at tt in PCS1900 and mu
       down to -1.12. Not built yet: the fix itself (pending row ``todo:review:r13_cex_switch_side``). The
       schematic with the emitter spiral reads the same (mu of 1.004 at 0.1 GHz, -1.125 at slow_cold in WCDMA,
       spec check at commit ce834af); its emitter spiral is not the cause (finding F4 below). A fix was built and
       run apart from the schematic: sg13_lv_pmos switches from b1 to each unit's plate, driven by an inverter
       on b1, and a tap bleed of 881 ohm sized so that mu below the band stays at 1.08. On the first
       schematic it read mu of 1.083 or more from 0.1 to 20 GHz and Re(Zin) above 10 GHz of +32.7 ohm or more
       at every corner, at a cost of up to 0.32 dB of NF in PCS1900. Merged with the emitter-spiral stage two,
       its sizing raised the row rf_current_mismatch to 8.004 mA in a spec check, above the 8 mA that the
       committed schematic meets, so the fix is not in the schematic yet.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 46 48

   * - case
     - finding
     - state
   * - 1
     - The spiral's series resistance had no temperature term and no corner, so tank loss at 125 C was
       underestimated by up to 38 percent.
     - Fixed. The series resistors of the inductor2 model carry the temperature coefficient of their metal
       and take the maximum sheet resistance of the process specification in the slow corners and the
       minimum in the fast ones, through the kit's resistor corner.
       ``tests/test_spiral_spice.py::test_spice_resistance_follows_corner_and_temperature`` compares the
       resistance of the SPICE model at 125 C and at the slow and fast corners with sheet resistance,
       temperature coefficient and squares worked by hand.
   * - 2
     - The ip3 bench would take the typical-corner tank codes from the decoder while the sp bench
       calibrates, which flatters IIP3 at the corners. The ip3, noise, stability and stress benches must
       run with the codes that the sp search found for the same corner and profile.
     - Every bench of the whole LNA except dc includes ``benches/calibrate.inc`` and runs on the codes
       that its own search finds at the same corner and profile, and the stress figures read the ip3
       bench's transient.
   * - 3
     - Calibrated tank codes had no path through the profile decoder. The decoder must hold a stored,
       calibrated tank code per profile with the table as its reset value, and the sp bench must load its
       search result through that path.
     - Not built yet: the decoder does not exist. The rule stands in the pending row
       ``todo:review5:calibrated_codes``.
   * - 4
     - The sg13_lv_nmos cascode of each DAC sees about 1.5 V drain to bulk at code 0, and gate to drain
       when vcc rises before vbias. Each PMOS diode node needs a permanent rppd bleed to gnd, and the
       stress bench must include bulk terminals and the state of vcc without vbias.
     - Fixed in the bias chain: each PMOS diode node has a permanent rppd bleed to gnd, and
       ``tests/test_bias_kit.py`` holds every sg13_lv device of the bias chain to 1.32 V at fast_hot at
       code 0, with iref absent and with vcc applied before vbias. The stress figures of the ip3 bench
       cover the whole block with bulk terminals and the three operating points, and the misses at
       fast_hot stand in the row vterm_max_v (see R7).

Review of the redesigned circuit
--------------------------------

The schematic with the emitter spiral in stage two (``doc/design_note.rst``), as the sizing writes it at commit
8e8cd5a, was reviewed once against the table by one reviewer who had not worked on it. The review ran after
that sizing was written, not before it. Its runs are the signoff bench decks on that netlist and its profile
table, with copies of the netlist changed by hand where a fix was tried. The state names the spec check of
``signoff run signoff/lna.toml --only spec`` at commit ce834af, which differs from the reviewed schematic only in
the emitter spiral's width and Qref2's partner.

.. list-table::
   :header-rows: 1
   :widths: 6 10 42 42

   * - id
     - severity
     - finding
     - state
   * - F1
     - critical
     - S21 at slow_hot is 9.70, 9.82 and 12.16 dB in PCS1900, WCDMA and Bluetooth, and the spread between
       slow_hot and slow_cold in WCDMA is 9.3 dB. Stage one loses 5.4 dB and stage two 3.5 dB from tt to
       slow_hot. A temperature-following iref reaches only 11.51 dB at slow_hot and draws 8.64 mA at
       fast_hot, and about 150 ohm across each tank without Cb still leaves a spread of 8.05 dB. The gain
       must be set by a ratio inside a loop of large loop gain, so that the spread falls to about 2 dB.
     - Open. The sp bench at slow_hot (row s21) reads 9.99 to 11.97 dB at slow_hot at commit ce834af;
       ``signoff/pending`` holds the row s21.
   * - F2
     - critical
     - IIP3 reads -13.35 dBm at tt, -14.90 dBm at slow_cold and -11.64 dBm at fast_hot in WCDMA, and the sizing
       wrote the design although no split kept its margins.
     - Open (row iip3, -15.05 dBm at slow_cold at commit ce834af). The sizing records whether a split keeps its margins
       (``keeps_margins`` in sizing.json) and does not refuse the design; no test raises on it.
   * - F3
     - high
     - VCE of Q3 falls to 0.373 V in the two-tone swing at slow_cold, because the emitter spiral now swings
       with the signal and the divider keeps only 30 mV above the floor at DC.
     - Open (row vce_min_v, 0.365 V at slow_cold at commit ce834af). At 1.35 V and -40 C the divider of
       stage two cannot rise further.
   * - F4
     - high
     - With the Cex bank on (PCS1900, WCDMA) mu is -1.10 to -1.13 and Re(Zin) -11 ohm near 12 to 15 GHz. The
       emitter spiral of stage two is not the cause (Re(Z) into Q3 stays at 34.9 ohm or more up to 20 GHz,
       and the spiral resonates near 29 GHz).
     - Open, as R13 (row mu_min, -1.125 at slow_cold in WCDMA at commit ce834af).
   * - F5
     - high
     - mu reads 1.004 at 0.1 GHz in every profile and corner.
     - Open, as R13.
   * - F6
     - high
     - NF at slow_hot reads 4.59, 4.58 and 3.64 dB, a result of F1.
     - Open (row nf, 3.72 to 4.60 dB at slow_hot at commit ce834af).
   * - F7
     - medium
     - In Bluetooth tank two calibrates to code 0 at tt, slow_hot and fast_hot, so there are no codes to
       spare; the table's tank-two codes lie up to 5 codes from the calibrated ones.
     - Open, as R12.
   * - F8
     - medium
     - vterm_max reads 1.332 V (a Cex switch, drain to gate) at fast_hot in WCDMA.
     - Open (row vterm_max_v, 1.332 V at commit ce834af).
   * - F9
     - medium
     - Held tank codes leave the Bluetooth and WLAN band when the die temperature changes; the search
       reads an inner node; crossings miss the DAC and peak rows.
     - Open; from later runs at ce834af, not repeated here; in ``signoff/pending``.
