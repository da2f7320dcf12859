# cestune

cestune sizes a reconfigurable, inductively degenerated two-stage low-noise amplifier on IHP SG13G2 from its
design equations, writes its schematic and layout, extracts the layout and hands it to sign-off. The amplifier
covers 1.85 to 2.48 GHz for the PCS1900, WCDMA, Bluetooth and WLAN profiles with npn13G2 cascodes, sg13_lv CMOS
bias and MOS-varactor tanks.

The first cell built is `lna_input`, the stage-one cascode with its degeneration spiral, Cex, the DC block, the
matched base feed and the cascode divider. The rest of the block is listed in `signoff/pending`.

## Set-up

On a fresh machine of the project's kind, from the repository's root:

    make
    make test

`make` installs the Python packages that the package imports, sizes the design from the default design
request, writes the schematic, draws the layout and extracts it into `build/`. `make test` runs the tests.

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
| doc/ | design review table and reports |
| tests/ | tests with their own cases, fixtures from elsewhere and fault patches |
| .ci/run | CI: installs, builds, tests, signs off and prints the open items |

GDS, waveforms and extraction output are written under `build/` and are never committed.
