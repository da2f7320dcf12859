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

On a fresh machine of the project's kind, from the repository's root:

    make
    make test

`make` installs the Python packages that the package imports, sizes the design from the default design
request (`cestune/request.toml`), writes the schematics, refines the sizing with ngspice, writes the profile
table, and draws and extracts `lna_input`, all into `build/`. `make test` runs the tests, and `make checks`
runs the project's own layout checks (guard ring and shield, wide-line spacing, substrate ties).
`python3 -m cestune.input_bench NETLIST` runs the input bench of `lna_input` at the four corners of the
table on any netlist of the cell and judges it against the row input_s11. signoff simulates only an
extraction that matches the schematic, so this command judges the extraction of a faulted layout.

## Steps

| step | command | output in build/ |
| --- | --- | --- |
| size | `python3 -m cestune size [--request FILE]` | sizing/sizing.json, sizing/profiles.inc, sizing/input_bench.inc |
| netlist | `python3 -m cestune netlist` | netlist/lna.spice, netlist/lna_input.spice |
| refine | `python3 -m cestune refine` | sizing/refined.json |
| profile table | `python3 -m cestune.views.profile_table build` | views/profile_table.csv and .rst |
| layout | `python3 -m cestune layout` | gds/lna_input.gds |
| extract | `python3 -m cestune extract` | extracted/lna_input.spice |

A design request names the band, the four profiles and their bands, the source and load resistance, the
supplies, iref and the RF-rail budget. A request with a missing field, an inverted or empty band, a profile
outside the tuning range, a port resistance of zero or less, or a budget below what the profiles need stops
with a message that names the field, and nothing is written. The committed profile table
(`views/profile_table.csv`, `doc/profile_table.rst`) must equal the built one; `make copy-views` refreshes it
after a change of the sizing.

## Tools

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: `signoff run signoff/lna.toml` |
| ngspice 45 | characterisation, sizing runs and the benches |
| KLayout 0.30 | the kit's PCells in batch, the kit's DRC and LVS decks |
| Magic and Netgen | run by `signoff` |
| the IHP SG13G2 PDK in `$PDK_ROOT` | models, PCells, rule decks |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/lna.toml` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| path | contents |
| --- | --- |
| cestune/ | the package: sizing, netlist, layout, extraction, the spiral model |
| benches/ | ngspice testbenches and their post scripts |
| signoff/ | lna.toml, the locked lna.limits.toml, pending |
| views/ | committed small views: the profile table |
| doc/ | design review table, the profile table for the datasheet |
| tests/ | tests with their own cases, fixtures from elsewhere and fault patches |
| .ci/run | CI: installs, builds, tests, signs off and prints the open items |

GDS, waveforms and extraction output are written under `build/` and are never committed.
