# Coirra

Coirra sizes charge-sharing successive-approximation converters. It is written in Tcl and run by tclsh. It starts from the error budget of the redundant (non-binary) search of "Non-binary SAR ADC with Digital Compensation for Comparator Offset Effects" and is proved on a real converter: a 10-bit, 11-step charge-sharing SAR ADC at 1 MS/s, 1.2 V, +-1 V differential input and a 1 V reference, drawn on IHP SG13G2 for a sensor hub that wakes, converts a burst and powers down.

The repository holds the tool, the converter's cells (schematics, layout generators, benches) and the specification they are signed off against.

## Set-up and use

On a fresh machine, from the repository's root:

    make          # set-up, then every layout of the built-in design, under build/
    make test     # set-up, every layout, the unit tests (tests/all.tcl), then signoff run signoff/sar_adc.toml

Both commands first run tools/setup.sh, which installs the Debian packages that are missing (tcl, tcllib, make, patch, rsync, gnuplot-nox) and checks the tools that are not Debian packages. `make test` runs signoff run whatever the unit tests gave, prints the exit code and time of each step, and exits non-zero if either failed. The unit tests end with a line 'N passed, N failed' and exit non-zero on any failure. A skipped test counts as failed. A test that is known to fail is listed in tests/misses (its name, two or more spaces, the reason), printed by name and not counted, and a listed test that passes must be removed from the list.

The weight engine computes the error budget of a weight set (doc/weight_engine.md), for example the weights of Table 4 of the reference paper at 55 mV:

    tclsh bin/coirra budget --weights 237,127,69,37,20,11,6,3,2,1 --vos-late 55m

It also finds the weights with the largest margin (`coirra search`), maps the switch-over steps that a pair of offset ranges allows (`coirra search --switch all`) and builds the switch-over rule of the reference paper (`coirra rule`):

    tclsh bin/coirra search --vos-late 55m
    tclsh bin/coirra search --vos-early 55m --vos-late 55m --switch all

The behavioural converter (doc/study_weights.md) converts one input with its decisions (`coirra convert`), finds DNL, INL, missing and end codes, codes the output steps down into, gain error and codes spanned from every change of the output (`coirra linearity`, with analog capacitors from a file or drawn with capacitor mismatch), and converts a ramp with comparator noise against an ideal converter (`coirra ramp`):

    tclsh bin/coirra linearity --weights 268,144,76,40,21,11,6,3,2,1 --vos-late -55m:55m

Other targets: `make integration` runs the integration-gain study of the late comparator (tools/integration.tcl), `make study` runs the unit and switch-over study of the capacitor array (tools/study.tcl, its seeds spread over JOBS worker processes, by default one a core) and writes the chosen unit into cells/cdac_study.tsv, `make results` writes the tables of the documents, and `make bench-search` times the search into doc/performance.md. `make bench-linearity` times one 10-bit `coirra linearity` run into doc/performance.md. `coirra linearity --plot FOLDER` draws the transfer curve, DNL and INL of the offset case with the largest DNL magnitude into PNG files in FOLDER with gnuplot, next to their data and gnuplot script. doc/reference_tables.md compares the engine with the tables of the reference paper.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the coirra tool, measurement scripts and unit tests (tcltest) |
| gnuplot | the pictures of `coirra linearity --plot` |
| ngspice | every simulation, with the kit's .spiceinit and PDK=ihp-sg13g2 |
| Magic | layout generators and extraction |
| netgen | LVS |
| KLayout | the kit's DRC deck |
| IHP SG13G2 kit | under PDK_ROOT (default /opt/pdk) |
| signoff | the project's sign-off command |

## Sign-off

`signoff run signoff/sar_adc.toml` judges what `make` has built: DRC, LVS and extraction of every drawn cell, and every row of the specification (signoff/sar_adc.limits.toml, copied unchanged from the locked specification and included by signoff/sar_adc.toml) on the extracted netlists at every corner. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the list of rows, cells, faults and views that are not met or not built yet, which CI prints.

## Cells

The cell list of the build and of sign-off is `[library] cells` in signoff/sar_adc.toml.

| cell | schematic | layout | benches | document | state |
|---|---|---|---|---|---|
| comparator_late | cells/comparator_late.spice | layout/comparator_late.tcl, drawn by layout/strongarm.tcl | benches/comparator_decision.sp, benches/comparator_slow.tcl, benches/comparator_matching.tcl | doc/comparator_late.md | drc, lvs and pex pass; decision, ready, slow-decision, resting-point and matching rows met at every corner; noise and offset rows on signoff/pending |
| comparator_early | | | | | not drawn yet (signoff/pending) |
| cdac | | | | | not drawn yet (signoff/pending) |
| sar_logic | | | | | not drawn yet (signoff/pending) |
| sar_adc | | | | | not drawn yet (signoff/pending) |

## Results in the documents

Tables of figures in doc/ are written between the lines `<!-- results ... -->` and `<!-- end results -->` by `make results` (tclsh tools/results.tcl), from the last `signoff run signoff/sar_adc.toml` in build/signoff/sar_adc, the integration-gain study in build/integration, the unit and switch-over study in build/study, the weight engine and the reference tables in tests/fixtures. `make results` needs a finished `make signoff` and starts none itself. It runs `make integration` or `make study` first when that study's record (build/integration/run.sha256, build/study/run.sha256) is missing or older than its inputs.

Each table names the run that made it: the time the run ended, the signoff version and verdict, the commit at which the run's hashed inputs (the bench deck and the schematic) are committed, and the sha256 of the GDS. A commit is named only when every input that report.json hashes equals the file committed there. The scripts and libraries that a run calls are not hashed by signoff, so a table does not name them. The script refuses a report of another configuration, a report or values file without the figures of a row at every corner and common mode that the configuration asks for, and inputs that have changed since the run.

## Layout of the repository

| folder | contents |
|---|---|
| bin/ | the coirra command |
| lib/coirra/ | Tcl packages |
| cells/ | SPICE schematics of every cell |
| layout/ | Magic Tcl generators |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | sar_adc.toml, the copied limits and the pending list |
| doc/ | cell documents, design review table, studies |
| tests/ | tcltest files, tests/cases (written here), tests/fixtures (taken from elsewhere), tests/faults (patches) |
| tools/ | set-up and design scripts |

The Verilog-A model (models/) and the committed LEF views (lef/) are added with the parts that need them.
