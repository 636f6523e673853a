# Porvane

Porvane is a Python library of matched layout primitives for the IHP SG13G2 process, and a block that proves them: a fully differential 6th-order opamp-RC low-pass filter with its -1 dB edge near 264 MHz at 1.2 V, rebuilt from "A 12-mW 264-MHz high linearity sharp roll-off CMOS opamp-RC low-pass filter for MB-OFDM UWB systems".

Geometry is drawn with gdstk. Device cores (MOS, rppd and cap_cmim) come from the kit's SG13_dev PCells through one batched `klayout -zz -r` call per build, cached under `build/cores`. Everything around a core (dummies, straps, taps, pins) is our own geometry. Each generator takes one frozen parameter object and writes `build/gds/CELL.gds` and `build/spice/CELL.spice`; the netlist is written from the parameters by its own code path, so LVS compares two independent views.

## What is built

| primitive | cells (cells/primitives.toml) | layout |
|---|---|---|
| pair | pair_n4, pair_p8, pair_n8_2row, pair_n8_abbabaab, pair_n4_split, pair_p4_wells | common-centroid fingers (ABBA or ABBABAAB in one row, ABBA/BAAB in two rows), one dummy finger at each end tied to the source, body tie ring, ports labelled on metal. Split sources (SA, SB) give each run of A or B fingers its own diffusion island with its own dummies, and split wells (PMOS, BA, BB) put each island in an NWell of its own with ntap straps at its ends (datasheet: Common-centroid MOS pair) |
| mirror | mirror_n1x4, mirror_p1x1x2x4, mirror_n2x3_gate | reference and outputs built of equal units in one row, mirror-symmetric about its centre, dummy units at both ends tied to the source, reference drain tied to the gates in the cell or brought out, ports labelled on metal (datasheet: Ratioed current mirror) |
| resistor_array | res_fixed_5, res_r3_8leg, res_r4_8leg | equal rppd unit bars in one direction, one row for each leg, joined in series on Metal1; a fixed resistor is one leg, a tuned one has parallel legs in a geometric series with an NMOS switch each, scaled to its leg; dummy bars at both ends of every row tied to VSS, ptap rings, ports labelled on metal (datasheet: Unit rppd resistor array) |
| cap_array | cap_pn_8, cap_2x3x4, cap_4x4x8 | equal cap_cmim units on one grid, each group's units placed in pairs mirrored through the grid's centre, rings of dummy units with both plates on VSS; every unit's bottom and top plate tabbed to its group's lines in the channel beside its column, a VSS shield line between the bottom and top lines, Metal2 trunks to the pins (datasheet: Common-centroid MIM capacitor array) |
| diff_route | route_straight, route_bends, route_long, route_narrow | a P and an N line on one metal along a path of straight runs and right-angle corners, a VSS shield line on each side of them on the same metal, a VSS shield plane under the whole bundle on a lower metal, and under each shield line a wall on every metal between; each shield line tied to the plane by cuts on every run, at most a given pitch apart along the line (1 to 10 um, and on a bent path at least what its corners allow); P and N labelled at both ends, VSS once at the start. The cell holds no device (datasheet: Shielded differential route) |
| guard_ring | ring_ptap_pair_p8, ring_ntap_pair_n4, ring_ptap_pair_n8_2row, ring_ptap_pair_n4 | one continuous ptap or NWell ntap ring of diffusion, contacts and Metal1 around a box or a cell, the cell's ports brought out across it on Metal2 or higher (datasheet: Guard ring) |

Each generator checks its parameter set before anything is drawn. A set that it cannot draw clean (off the 5 nm grid, past a kit limit, a cell over 1 mm on a side or over its generator's count of units, fingers or bars, a pair pattern without a common centroid, a substrate ring on a net other than the substrate's, a route whose runs are too short for a tie or come too close to each other, metal that would be wider than the kit allows without slits, a capacitor array holding more MIM than the kit allows in all) is refused with the parameter named, and no file is written. The slit width and the MIM total are read from the kit's DRC rule file, as the other rules are read from its PCell rule file. Every refusal, and a parameter file that is not valid TOML or a value of the wrong type, is one line that names the file, the generator, the cell and the parameter.

Our own layout checks read the GDS with klayout.db, and `make checks` runs them after the build:

| command | what it proves |
|---|---|
| `python -m porvane.checks rings build/gds` | every guard ring is closed around its guarded box |
| `python -m porvane.checks dummies build/gds` | in every pair and mirror, and the switch row of every tuned resistor array, every gate is on a labelled net and every dummy finger (gate on a rail) has a rail on both sides; in every resistor array, a bar with a head on VSS has both heads on VSS, and no chain of bars reaches no labelled net; in every capacitor array, both plates of every MIM unit are on labelled nets, a unit with a plate on VSS has both plates on VSS, and no other unit has both plates on one net |
| `python -m porvane.checks centroids build/gds` | in every pair and mirror, the gate-area centroids of the matched groups lie within one grid step (5 nm) of each other, and so do the MIM-area centroids of the groups of every capacitor array (units of one top and bottom plate net) |
| `python -m porvane.checks orientation build/gds` | in every resistor array, every unit body runs in the same direction |
| `python -m porvane.checks shields build/gds` | in every route, every shield shape (every piece of its metals that is on neither its P nor its N line) is on the net of the VSS pin of the cell under check, and P, N and VSS are each one net, none joined to another. The check takes a cell that places routes too, and ignores the routes' own labels |

Nets are traced from the top cell's own labels only, so a label inside a placed core or subcell never makes a net look connected.

Each check reads the cells of `cells/primitives.toml` unless it is given other parameter files with `--cells`, which goes after the GDS folder, because it takes every name that follows it:

    .venv/bin/python -m porvane.checks dummies build/mine/gds --cells mine.toml

Everything that the plan still needs stands in `signoff/pending`, which CI prints.

## Commands

Build every cell with its default parameter set:

    make setup cells

Cells of your own go in a parameter file of the same form, one `[[generator]]` table for each cell, with the generator one of pair, mirror, resistor_array, cap_array, diff_route and guard_ring. A ring may go around a cell listed before it in the same run. For example, `mine.toml`:

    [[pair]]
    name = "pair_mine"
    device = "sg13_lv_nmos"
    w = 1.0
    l = 0.13
    fingers = 4
    pattern = "ABBA"

    [[guard_ring]]
    name = "ring_mine"
    kind = "ptap"
    width = 0.5
    around = "pair_mine"

is built by

    .venv/bin/python -m porvane.build mine.toml --out build/mine

which writes `build/mine/gds/CELL.gds` and `build/mine/spice/CELL.spice` for each cell, and keeps the device cores under `build/mine/cores`. The parameters of each generator and their units are the fields of its parameter class in `porvane/primitives/`, and `cells/primitives.toml` holds a set of every kind. Several files may be given in one run.

Run the tests, the layout checks, and sign-off of the primitives, opamp and lpf configurations:

    make setup test

`make unit` first runs `make tables`, which sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at five corners and writes the gm/ID table `build/gmid/gmid.csv` (`python -m porvane.amplifier.gmid build build/gmid/gmid.csv`). The table's first line carries a fingerprint of its generator, the sweep grid and the kit's model files, and it is rebuilt only when it is missing or its fingerprint differs. The reader refuses a table with another fingerprint, and the table is never committed.

The op-amp budget (the note Op-amp budget, in doc/) is not part of the test run. Its designs are in `cells/budget.toml`, with the output-stack designs in `cells/budget_stack.toml` and the input designs in `cells/budget_inputs.toml`. `--designs FILE` may be given more than once, and replaces the default `cells/budget.toml`, so a file that holds only designs needs the default named too:

    .venv/bin/python -m porvane.amplifier.budget --designs cells/budget.toml --designs cells/budget_inputs.toml predistort budget_ac

A design is first pre-distorted at typical, which takes about 6 minutes, and only then run at its corners, two to four minutes each:

    .venv/bin/python -m porvane.amplifier.budget predistort DESIGN
    .venv/bin/python -m porvane.amplifier.budget run DESIGN CORNER... [--analyses noise,im3]
    .venv/bin/python -m porvane.amplifier.budget report doc/budget_tables.rst --design DESIGN... --opamp OPAMP...
    .venv/bin/python -m porvane.amplifier.budget targets DESIGN cells/opamp_targets.toml --group NAME=OPAMP...
    .venv/bin/python -m porvane.amplifier.stack run [--processes N]
    .venv/bin/python -m porvane.amplifier.stack report
    .venv/bin/python -m porvane.amplifier.inputs run DESIGN...
    .venv/bin/python -m porvane.amplifier.inputs drift DESIGN VG...
    .venv/bin/python -m porvane.amplifier.inputs report DESIGN... [--drift DESIGN]

`stack report` writes doc/stack_tables.rst and `inputs report` doc/input_tables.rst. The runs write their results under `build/budget/DESIGN/`, and each step's deck and log in a folder of its own below `build/budget/DESIGN/CORNER/`. Every result carries a fingerprint of the design's settings, its op-amps, the passives it was fitted from, the engine's sources and the kit's model files, and the commit that made it. `report`, `targets`, `stack` and `inputs` refuse a result whose fingerprint differs from what the design and the engine give now, so a changed design or engine is run again before its tables are written.

| file | field | what it holds |
|---|---|---|
| sections.json (`predistort`) | `vcm` | the input common mode the fit used (V) |
| | `fit` | the fit's log: `status`, `runs`, `cost`, `x` and `rms_db` of each round |
| | `sections` | `f0`, `q`, `gain`, `level`, `r1` to `r4` and `c` of each section |
| CORNER.json (`run`) | `vcm`, `r_factor`, `c_factor`, `code` | the input common mode, the rppd and MIM factors against typical, and the retuned code |
| | `ac` | `edge_mhz`, `ripple_db`, `att528_db`, `att290_db`, `gain_db` (the 10 MHz gain) and `idd_ma` at that code |
| | `op` | `idd_ma`, each op-amp's `ocm_v`, `xp_v` and `sink_vdsat_v`, and `well_ua` where the loads sit on a well |
| | `noise` | `vn_in_nv` (10 to 200 MHz), `parts_v2` and `devices_v2` (noise power by part and by device), and `vn_quiet_resistors_nv` and `vn_quiet_resistors_from_shares_nv`, which must agree within 2 % |
| | `im3` | `im3_dbc`, `tones`, `im3_by_output`, and the lists `nodes`, `troughs`, `vdsat`, `ocm` and `margins` with one entry for each op-amp output; `margin_v` is the least margin over biquad 1 and `least_margin_v` over every op-amp |
| CORNER.inputs.json, drift.json (`inputs`) | | the input probes and the gate drift, with the same fingerprint |

Both files also hold `design`, `fingerprint` and `commit`, and a corner's file its `corner`.

The op-amp has two parameter sets in `cells/opamp.toml`: `opamp_b1` for biquad 1 and `opamp_rest` for biquads 2 and 3 (the note Op-amp sizing and schematic, in doc/). The file is generated by the sizing script from the choices in `cells/opamp_sizing.toml`, the budget's targets in `cells/opamp_targets.toml` and the gm/ID table, and `make cells` writes each set's schematic netlist and that of the bias reference which feeds them (`build/spice/opamp_b1.spice`, `opamp_rest.spice` and `bias_ref.spice`, with `python -m porvane.amplifier.opamp`). The sizing, the gm rule over mismatch, the test biquad and the reproduction of the earlier feasibility run are not part of the test run:

    .venv/bin/python -m porvane.amplifier.sizing write cells/opamp.toml     # about 90 s
    .venv/bin/python -m porvane.amplifier.sizing predict                    # the table's figures at its five corners
    .venv/bin/python -m porvane.amplifier.sizing samples                    # gm_cross/gm_diode on the schematic, 3 corners and 40 samples
    .venv/bin/python -m porvane.amplifier.biquad run [--parameters F --out D --spice D]
    .venv/bin/python -m porvane.amplifier.biquad report doc/biquad_tables.rst
    .venv/bin/python -m porvane.amplifier.feasibility run
    .venv/bin/python -m porvane.amplifier.feasibility report

`sizing samples` runs `signoff sim signoff/opamp.toml gm --schematic` at the locked corners and then over 40 samples, reads each run's log, and exits non-zero when a cross-coupled device's gm reaches its diode's in any run. The test biquad's run takes about four minutes with three ngspice at a time, and writes one JSON a case under `build/biquad/`. The op-amp's benches (`benches/opamp_ac.sp`, `load.sp`, `gm.sp` and `headroom.sp`) are signoff's, and `porvane.amplifier.benches.run` runs the same decks for studies.

The bias block that feeds every op-amp (the note Bias generator, in doc/) is written from `cells/bias.toml`: its `chosen` option is the cell `bias_ref` that `make cells` writes, with its `WELL` output for the loads' wells. The file's other options, the study of all of them and the budget's filter fed by each (designs in `cells/budget_bias.toml`) are not part of the test run:

    .venv/bin/python -m porvane.amplifier.bias study           # each option's reference and op-amp figures, about 10 s
    .venv/bin/python -m porvane.amplifier.bias filters         # the budget's filter with each option, about 15 minutes
    .venv/bin/python -m porvane.amplifier.bias report          # doc/bias_tables.rst

`bias filters` pre-distorts the budget's design first if its passives are missing or stale, and skips every run whose record is current. The bias block's start-up bench (`benches/startup.sp`) is signoff's, and its designed values are the generated file `cells/bias_targets.toml`, which is written again after any change to the chosen option and fails the bench while it is stale:

    .venv/bin/python -m porvane.amplifier.startup targets         # cells/bias_targets.toml, about 5 s
    .venv/bin/python -m porvane.amplifier.startup crossings       # the bench at every corner and crossing, about 80 s

Both need `PDK_ROOT` pointing at the process kits (with `ihp-sg13g2` in it), and KLayout, ngspice, Magic and netgen on the PATH. `make setup` makes a virtual environment in `.venv` and installs the package with `pip install -e .`.

## Sign-off

Sign-off is the `signoff` command, a tool the project needs: `signoff run signoff/NAME.toml` runs DRC with the kit's KLayout deck, LVS, extraction and the benches at every corner of the locked specification. Until a block has a layout, its benches run on its schematic, and signoff reports each row as met or failed on the schematic while the row itself stays open in `signoff/pending`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. signoff's lvs refuses a cell that holds no device, which a route never does, so the routes' lvs stands in `signoff/pending` as a row whose reason starts with 'tool:', and the net trace of `python -m porvane.checks shields` stands in for it.

The specification is the set of `signoff/*.limits.toml` files, which are copies of the locked limits and are never edited. They are copied from the shared lock folder, and `signoff lock` compares them:

    rsync -rl --exclude pending ../shared/lock/signoff/ signoff/
    signoff lock

## Layout of the repository

| folder | contents |
|---|---|
| porvane/ | the library: kit, cores, draw, spice, ngspice, build, primitives/, checks/, amplifier/ |
| cells/ | parameter sets of every built cell |
| benches/ | ngspice decks |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | pytest files, with cases/, fixtures/ and faults/ |
| doc/ | the design review, the datasheets, the op-amp budget note, the op-amp sizing note and the bias generator note, in reStructuredText |
