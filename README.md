# cestune

cestune sizes a reconfigurable, inductively degenerated two-stage low-noise amplifier on IHP SG13G2 from its
design equations, writes its schematic and layout, extracts the layout and hands it to sign-off. The amplifier
covers 1.85 to 2.48 GHz for the PCS1900, WCDMA, Bluetooth and WLAN profiles with npn13G2 cascodes, sg13_lv CMOS
bias and MOS-varactor tanks.

The cell `lna_input` (the stage-one cascode with its degeneration spiral, Cex, the DC block, the matched base
feed and the cascode divider) is drawn, extracted and signed off. The whole block `lna` exists as a schematic
(both stages, both tanks with their varactor banks, the Cex bank, the output match, the current DACs and
mirrors); its layout and the rest of the verification are listed in `signoff/pending`.

## Set-up

The steps that draw, extract or simulate read the IHP SG13G2 kit from `$PDK_ROOT/ihp-sg13g2`. On a machine of
the project's kind the kit lies under /opt/pdk, so set both variables in the shell first:

    export PDK_ROOT=/opt/pdk
    export PDK=ihp-sg13g2

Then, from the repository's root:

    make
    make views
    make test

`make` installs the Python packages that the package imports, sizes the design from the default design
request (`cestune/request.toml`), writes the schematics, refines the sizing with ngspice, writes the profile
table, and draws and extracts `lna_input`, all into `build/`. `make views` also fits the corrections and
writes the comparison of the sizing's predictions with the bench record, which stops while the record is
stale. `make test` runs the tests, and `make checks`
runs the project's own layout checks (guard ring and shield, wide-line spacing, substrate ties).
`python3 -m cestune.input_bench NETLIST` runs the input bench of `lna_input` at the four corners of the
table on any netlist of the cell and judges it against the row input_s11. signoff simulates only an
extraction that matches the schematic, so this command judges the extraction of a faulted layout.

## Steps

| step | command | reads from build/ | output in build/ |
| --- | --- | --- | --- |
| size | `python3 -m cestune size [--request FILE]` | | sizing/sizing.json, sizing/profiles.inc, sizing/input_bench.inc, sizing/predictions.json |
| netlist | `python3 -m cestune netlist` | sizing/sizing.json | netlist/lna.spice, netlist/lna_input.spice |
| refine | `python3 -m cestune refine` | sizing/sizing.json, sizing/profiles.inc, netlist/lna.spice | sizing/refined.json |
| profile table | `python3 -m cestune.views.profile_table build` | sizing/sizing.json, sizing/refined.json | views/profile_table.csv and .rst |
| corrections | `python3 -m cestune.views.corrections build` | sizing/predictions.json, netlist/lna.spice | views/corrections.toml |
| comparison | `python3 -m cestune.views.comparison build` | sizing/predictions.json, netlist/lna.spice | views/comparison.csv and .rst |
| layout | `python3 -m cestune layout` | sizing/sizing.json | gds/lna_input.gds |
| extract | `python3 -m cestune extract` | gds/lna_input.gds, netlist/lna_input.spice | extracted/lna_input.spice |

`python3 -m cestune all [--request FILE]` runs size, netlist, refine, layout and extract in turn. Every command
takes `--build FOLDER` (default `build`) and explains itself with `--help`. Only size and all take
`--request`. `make REQUEST=FILE` sizes from another request, and make reruns a step only when its inputs or its
own sources change.

A step that refuses its request, its inputs or its set-up (PDK_ROOT, klayout) stops with one line on
standard error that names the field or file at fault, and exits with status 2. It writes nothing into the build
folder and leaves earlier outputs as they were. A step whose input is missing names the steps to run first. A
traceback means a fault of cestune itself. Each step writes its outputs through a temporary file and a rename,
so a step that stops never leaves a half-written file. Once the LVS deck has started, a failed extract removes
the earlier extracted/lna_input.spice, so that sign-off never judges the extraction of an older layout.

A design request names the band, the tuning range, one to four profiles and their bands, the source and load
resistance, the supplies, iref and the RF-rail budget, and may hold the stage-one current. The requests in
`tests/cases/requests/` size, netlist and refine from 0.88 to 5.35 GHz, with one, two or four profiles and a
100 ohm load, or stop with their one-line messages (`tests/test_request_cases.py`). The reader refuses a
request with an unknown key (and
names the nearest known one), a missing field, an inverted or empty band, a band or profile outside the tuning
range, a port resistance of zero or less, or a budget below what the profiles need. It also refuses a supply
that the kit's devices cannot take at its tolerance:

| supply | allowed at its tolerance | set by |
| --- | --- | --- |
| vcc | 1.32 to 1.96 V | the npn13G2 VCE floor of 0.4 V in the cascodes below; the sg13_lv 1.32 V limit of the PMOS mirrors and their bleeds above |
| vbias | 1.04 to 1.32 V | the saturation of the DAC unit sinks under their switches and cascodes below; the sg13_lv 1.32 V limit of the DAC switches, cascodes and the iref input above |

At the default tolerance of 10 percent, vcc_v may lie from 1.467 to 1.781 V and vbias_v from 1.156 to 1.200 V.

The budget sets the currents. The sizing predicts the RF-rail current of every profile at the four corners
(stages, references, PMOS diodes and bleeds, dividers and tank bias), and holds the highest profile at
fast_hot, the hottest corner at the highest supply, to the budget less a guard of 6 percent, because the
prediction reads up to 5 percent below kit-model operating points there (`tests/test_rail.py`). A profile over
it has the sum of its stage currents capped, and the gain split is chosen again under the cap. Where
`[stage_one] current_ma` is given it is held, and refused with the least budget found if the budget cannot
carry it; without it, the sizing tries 2.0, 2.5, 3.0 and 3.5 mA and keeps the one whose profiles keep the best
least margins. A budget below what the request needs is refused with the least budget that the sizing found.
A candidate that one device cannot draw, or that a block cannot serve, is dropped with its reason in the
`log` of sizing.json. A bypass cap above the largest cap_cmim is built from repeated equal units, which the
layout of lna_input does not draw yet.

The refine step records the sha256 of the sizing.json that it refined. The profile table names that hash and
the hash of the current sizing.json, and refuses a refined.json of another sizing, so it never mixes two runs.
The committed profile table (`views/profile_table.csv`, `doc/profile_table.rst`) must equal the built one;
`make copy-views` refreshes it after a change of the sizing.

The corrections and the comparison also read the bench record `views/bench_figures.csv`, which
`python3 -m cestune.views.bench_record` takes from a sign-off run. The comparison sets the sizing's
predictions beside the bench figures at every corner and profile. Its committed copies
(`views/comparison.csv`, `doc/comparison_table.rst`) and the corrections in `cestune/sizing/data/` must equal
the built ones, and `make copy-views` refreshes all of them. How the record is renewed is described in
Agreement of the model with the testbenches, section Renewing the record.

## Corners and kit tables

The four corners tt, slow_cold, slow_hot and fast_hot are read from `signoff/lna.limits.toml` by
`cestune/corners.py`. Every step that predicts or simulates at a corner takes the kit's library sections, the
temperature and the direction of the supplies from there. At a corner whose vdd lies below that of tt, the
sizing takes the request's vcc less its tolerance, and above it the request's vcc plus its tolerance (vbias
likewise). The figures that belong to a kit section, such as the rppd sheet resistance, the MIM scale and the
metal corner of the spiral, are kept by section in `cestune/sizing/passives.py` and looked up through the
corner. The reader refuses a limits file that lacks one of the four corners or names another, and a corner
without its process, vdd, temp or params.vbias. Only tt may leave out its hbt, res and cap sections, which are
then typical.

The sizing reads three tables of kit characterisation from `cestune/sizing/data/`:

| table | generator | contents |
| --- | --- | --- |
| npn13g2.csv | `python3 -m cestune.sizing.characterise` | npn13G2 operating points and Y parameters at 2.165 GHz |
| varactor.csv | `python3 -m cestune.sizing.varactor` | C and Q of the sg13_lv_pmos varactor at 2.165 GHz |
| pmos_vsg.csv | `python3 -m cestune.sizing.bias_check characterise` | VSG of one PMOS mirror finger against its current |

The first line of a table names its generator and ends with a stamp, the sha256 over the kit model files that
its decks read, the generator's own sources and the corners that it ran.
`python3 -m cestune.sizing.kit_tables --check` names every table whose stamp differs from the one that the kit
and the sources give now, and `--if-stale` rebuilds exactly those tables and leaves the fresh ones untouched.
A missing kit file or source stops both with status 2. `make` runs the check before the sizing, so `make size`
needs `PDK_ROOT` even when the tables are fresh, and the sizing is made again only when a table or one of its
own sources is newer than it. The compiled device models that the kit's `.spiceinit` loads (psp103 and the
others under `libs.tech/ngspice/osdi`) are not part of the stamp.

## Tools

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: `signoff run signoff/lna.toml` |
| ngspice 45 | characterisation, sizing runs and the benches |
| KLayout 0.30 | the kit's PCells in batch, the kit's DRC and LVS decks |
| Magic and Netgen | run by `signoff` |
| the IHP SG13G2 PDK in `$PDK_ROOT` | models, PCells, rule decks |

The testbenches of the whole LNA (sp, noise, dc, stability, ip3 with the stress figures) and their tank
calibration are described in `doc/benches.rst`. The size step predicts their figures at every corner and
profile, with the bench corrections of `cestune/sizing/data/corrections.toml`, as the document Predictions of
the lna benches describes.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/lna.toml` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| path | contents |
| --- | --- |
| cestune/ | the package: sizing, netlist, layout, extraction, the spiral model |
| benches/ | ngspice testbenches and their post scripts |
| signoff/ | lna.toml, the locked lna.limits.toml, pending |
| views/ | committed small views: the profile table, the bench record and the comparison with the model |
| doc/ | design review table, the profile table for the datasheet, the testbenches, the ip3 window and the agreement of the model |
| tests/ | tests with their own cases, fixtures from elsewhere and fault patches |
| .ci/run | CI: installs, builds, tests, signs off and prints the open items |

GDS, waveforms and extraction output are written under `build/` and are never committed.
