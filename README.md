# Gatil

Gatil (Generated Analog Tiles Library) is a Rust library and array compiler that draws matched analog structures for the SkyWater 130 nm process (sky130A under `PDK_ROOT`). Each cell is written as a short text description, and the compiler draws every device itself from the kit's drawing layers, with no kit cell or PCell copied. One description gives the cell's GDS, its SPICE netlist and its LEF abstract. The library is proved on one block, a cross-coupled differential-pair transconductor that cancels its own third-order distortion.

## Set-up

```
make        # installs the Python packages into build/venv, builds the compiler and every cell's GDS, SPICE and LEF under build/,
            # writes benches/conditions.spice from design/sizing.toml and netlists design/transconductor.sch
make test   # cargo tests, pytest, the sizing record run again, the LEF read-back, the ring checks, the resistor sizes, and both sign-off runs
make rings  # the closed-ring check on every built cell
make sizing # the whole sizing search and study, which rewrites design/sizing.toml and doc/sizing.rst
```

`bash .ci/run` does the same from a fresh clone, with an empty `HOME`, and prints `signoff/pending` before the tests. The kit is found only through `PDK_ROOT`, so the script stops at once when `PDK_ROOT` is unset or holds no `sky130A`.

## Tools the project needs

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and the specification |
| Magic, Netgen, KLayout | run by `signoff` for DRC, extraction and LVS |
| OpenROAD | reads every built LEF back (`make lef-read`) |
| ngspice | the benches, run by `signoff`, and the sizing runs |
| xschem 3.4 | netlists the transconductor's schematic (`make schematic`) with the kit's symbols |
| Rust 1.95 with cargo | the `gatil` crate |
| Python 3.11 with venv | the `analysis` package, with numpy, scipy and pytest from the Python package index |
| sky130A under `PDK_ROOT` | layers, rules and device models |

These come with the machine image. `.ci/run` stops with a list of whatever is missing, and fetches the crates from the crate registry into `build/cargo`. `make` installs the Python packages pinned in `analysis/requirements.txt` into `build/venv`.

`signoff` decides what is signed off, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, a row each with its reason, and `SIGNOFF FAIL` fails CI. The specification is `signoff/tiles.limits.toml` and `signoff/transconductor.limits.toml`, equal copies of the locked files, which `signoff run` compares with the lock.

## Crates

The plan names gds21 and lef21. The crate registry serves both at 0.2.0 as the latest stable release and at 3.0.0-pre.2 as a pre-release, so the crate pins the stable 0.2.0 of each. Both versions of lef21 write a semicolon after the macro name (`MACRO pair_small ;`), which OpenROAD's LEF reader refuses, so `gatil` writes that line without it. The case `tests/cases/macro_semicolon.lef` keeps the refused form.

## Descriptions

```
gatil build [--out DIR] TILE...   # builds each description into DIR/gds, DIR/spice and DIR/lef (DIR is build unless given)
gatil merge [--out DIR] CELL      # merges a block's own cell and its parts' cells into DIR/gds/CELL.gds (Blocks, below)
gatil rings GDS CELL              # the closed-ring check on one built cell (Rings, below)
gatil --help                      # prints these lines on standard output and exits 0
```

`gatil build` refuses an `--out` that names a file, or a folder it cannot make, once and before any description is read, with exit status 2, as it does a command line it cannot read.

A description under `tiles/` names the cell, the device and its size, the nets of each unit, the dummy connection, the rows of the pattern and the ring around it.

```
cell pair_medium
device nfet_01v8 w=2.0 l=0.5
unit A d=outn g=inp s=tail1
unit B d=outp g=inn s=tail1
dummy g=vss s=vss
rows
  DABBAD
  DBAABD
ring ptap net=vss
```

| Line | Meaning |
| --- | --- |
| `kit sky130` | optional; any other kit is refused |
| `cell NAME` | cell name, also the GDS top cell and the LEF macro, at most 32 characters as a GDS structure name allows; `gatil_licon`, `gatil_mcon`, `gatil_via`, `gatil_via2` and `gatil_via3` are taken by the contact cells, other names beginning `gatil_` by the compiler's unit cells, and names beginning `sky130_` by the kit |
| `device nfet_01v8 w=W l=L` | finger width and length in um, on the 5 nm grid, not under the kit's minimum (0.42 and 0.15 um) and not over the compiler's maximum (1000 and 20 um) |
| `unit X d= g= s= [b=]` | nets of one capital letter's fingers; the body is the substrate, so it defaults to the ring's net (`vss` without a ring) and every body must be that one net |
| `dummy g= s= [b=]` | gate and far side of every `D` finger, and the body as for a unit; a net that no finger or ring carries is refused; a dummy whose near side lands on its far side's net is drawn and netlisted shorted |
| `device res_high_po w=W l=L` | segment width and body length in um; W is one of the kit's fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um) and L is at least 0.51 um, since Magic reads the body 0.16 um shorter than drawn and holds it to the 0.35 um of P+ poly.1a; the rpm marker is drawn at least the 1.27 um of rpm.1a wide, so a single column of 0.35 or 0.69 um segments gets a marker wider than its column |
| `unit X p= n= [series=S] [parallel=P]` | ends of one letter's resistor; its segments, in reading order, make P branches of S segments in series, and the rows must hold exactly S times P of them |
| `device cap_mim_m3_1 w=W l=L` | capacitor unit size in um, from 2 to 30 um as the kit's device generator allows |
| `unit X top= bottom=` | plates of one letter's capacitor, whose units are in parallel |
| `device pnp_05v5 w=W l=W` | square emitter side in um, one of the kit's two fixed emitters (0.68 and 3.4 um) |
| `unit X e= b=` | emitter and base of one letter's pnp, whose units are in parallel; the collector is the substrate, so a pnp array needs its ring, whose net is the collector, and a base on that net is tied to the ring |
| `dummy net=NET` | the net that both ends of every `D` resistor segment or capacitor unit are tied to, and the emitter and base of every `D` pnp, which must be the ring's net |
| `rows` | the pattern, one line a row indented with spaces or tabs, read top to bottom, rows of equal length; `.` is an empty site |
| `ring ptap net=NET` | a closed p-tap ring tied to NET |
| `ring ptap net=NET inner=WxH`, `ring nwell net=NET inner=WxH`, `ring ntap net=NET inner=WxH` | a ring cell of its own around an empty W by H um area, with no other line than `kit` and `cell`; W and H are at least 0.63 um, where the implants of opposite sides keep their 0.38 um spacing (psd.1, nsd.1); the n-well ring's well covers its inner area, while the n-tap ring's well is a band under the tap alone, so its W and H are at least 1.7 um, where the band's inner edges keep the 1.27 um spacing of nwell.2a |
| (any cell) | at most 10,000 um on each side, rings and well included, and under 50,000 bytes of GDS |
| `# text` | a comment, from a `#` at the start of a line or after white space to the line's end; a `#` inside a word, such as `s=tail#1` or `l=0.25#5`, is refused at its line |

A line ends in LF or in CR LF; a line that holds a CR elsewhere, as every line of a file whose lines end in CR alone does, is refused at the first such line. A row line is indented with spaces or tabs, and one indented with another white space, such as a no-break space, is refused at its line, as is a row that is not indented at all, whose message says how rows are indented. A description of more than 1,000,000 bytes is refused, and no more than one byte past that bound is read. A net name is at most 4096 characters and is refused at the line that names it when longer. At 4096 characters (`tests/cases/net_name_at_bound.tile`) the cell passed sign-off's drc, lvs, pex and lef, netgen compared the extracted netlist with the compiler's and told a change in the name's last character at 512 and 4096 characters, KLayout read the GDS text at its full length, OpenROAD read the LEF pin, and ngspice solved an operating point on the net, in runs made for issue 33 and not kept; no name longer than 4096 characters was tried there, and a name of 65,000 characters made a GDS file of 71,768 bytes, over the 50,000-byte limit.

A resistor array is a description of the same form (`tiles/resistors_medium.tile`), in which each letter is one res_high_po segment. The inner nodes of a series group are named from the letter, the branch and the place in the chain (`a1_1` joins the first two segments of A's first branch), and a name that a port already has gets an underscore. A capacitor array takes one cap_mim_m3_1 unit a letter, and a pnp array one pnp_05v5 unit a letter (`tiles/pnp_medium.tile`), each in its own n-well, with the single unit of a ratio at the middle of the pattern. The resistor, capacitor and pnp arrays take a `ring ptap` line only, their ports are the units' nets in the order of their lines with the ring's net last, and their dummies are shorted devices that sign-off's LVS drops.

A mirror is a description of the same kind, with a diode-connected reference unit and output units that share its gate net (`tiles/mirror_medium.tile`). Each letter is one finger. A dummy takes the net of its neighbour's near side, so one beside a unit's drain, as in the pair, is a device between that drain and `vss`, which LVS counts. A dummy with both sides on one net, such as the end dummies of a row whose outer sources are on `vss` (`tests/cases/mirror_shorted_dummies.tile`), is drawn and netlisted shorted, and sign-off's LVS drops it from both the layout and the netlist. Every unit's centroid must fall on the common centroid of all unit fingers, and an error names the unit that lies farthest from it. Every error names the file and line, an error found while drawing the line of its row, and one of the whole cell the `cell` line. A missing `device`, `rows` or `ring` line is named at the `cell` line, a missing `unit` line at the `rows` line, and a missing `cell` line at the first line read, while a file that cannot be read or holds no line at all is named without a line.

The maximum finger size lies inside the bins of the kit's nfet_01v8 model (`doc/tiles.rst`, Limits), and the cell bound keeps every coordinate far inside the signed 32-bit range of GDS. A pattern whose finger count alone passes the GDS limit, or whose site and row counts alone pass the cell bound, is refused before it is drawn. Names are compared without case, as ngspice reads them, so two nets of one description that differ only in case are refused, and so is a net named `gnd`, which ngspice takes for ground.

A description is UTF-8 text, or UTF-16 after a byte-order mark. A refused description leaves no GDS, netlist or LEF of the cell on its first `cell` line, not even those of an earlier build, and a built one replaces the views of an earlier cell whose name differs from it only in case. `gatil build` refuses a cell name given by two descriptions in one call, naming both files and lines, and builds a file named twice, by any path or link, once. The exit status is 1 when any description is refused.

How the cells are drawn, and the cells of this release with their figures, are given in `doc/tiles.rst`.

## Blocks

A block is a description of parts and tracks (`tests/cases/block_joined.tile`). Each part is the cell of the description of the same name in the block's folder, drawn from it and placed with its lower left corner at the given point, so a block holds primitives only. Each track is a rectangle of metal on one net, and a pin track also carries the net's label and makes the net a port of the block, in the order of the `ports` line or else of the first pin of each net.

| Line | Meaning |
| --- | --- |
| `part NAME at X Y` | the cell NAME from NAME's description, its lower left corner at X, Y um |
| `track NET METAL X0 Y0 X1 Y1 [pin]` | a rectangle on met1, met2 or met3 from X0, Y0 to X1, Y1 um, at least the metal's least width across |
| `ports NET...` | optional; the order of the block's ports, which must be exactly the nets that carry a pin |

Where a track overlaps metal of its own net on the metal below or above, a track's or a part's, the compiler draws as many vias as fit in the overlap with the wider enclosure along the side that holds more of them, clear of every via already there. A via2 needs 0.33 by 0.37 um of overlap, so it does not fit on a part's 0.26 um metal 2 track, and a metal 2 track over the part's track is drawn first as a pad. A track that touches metal of another net, or comes nearer to it than the metal's least spacing, is refused at its line as a short, and so are a part that overlaps another, a part that is not built, a part's net that reaches no track, a pin on a net that no part uses, and a net whose pieces are not joined, which is named as left open. The block's lower left corner, over all its parts and tracks, lies at 0, 0.

`gatil build` writes a block's own cell, its tracks and vias with a reference to each part, into DIR/block/CELL.gds under the 50,000-byte limit, its netlist with each part's subcircuit and one instance of it into DIR/spice, and its abstract, in which every part's metal is obstruction and the pin tracks are the pins, into DIR/lef. `gatil merge` then writes DIR/gds/CELL.gds from the block's own cell and each part's file in DIR/gds, refusing a part whose file is not built and a cell that differs between two files. The merged file is the input of sign-off and of the ring check, and holds every part's cell, so it may pass the limit of one cell's file.

## Compiler

The description's types are in `src/description.rs`. `src/reader.rs` reads the text, one function a line kind, and checks the whole description once every line is read; a new kind of line is added to its `read_line`. `src/sites.rs` walks the rows into sites and checks the common centroid. The primitives are drawn by `src/mos.rs`, `src/resistor.rs`, `src/capacitor.rs`, `src/bipolar.rs` and `src/ring.rs` on the shared steps of `src/array.rs`, and `src/gds.rs`, `src/netlist.rs` and `src/lef.rs` write the three views. `src/block.rs` places a block's parts, joins its tracks to them with vias and checks its nets, and `src/gds.rs` also merges a block with its parts' files. No two modules of `src/` import each other, and no function is longer than 150 lines, which `tests/source_structure.rs` checks.

`make views-record` builds every description under `tiles/` and every case under `tests/cases/` alone and records the sha256 of each GDS, SPICE and LEF file and the message of each refused case in `tests/cases/views_record.json`. `make views-compare` builds them again and fails on any file or message that differs from that record, or on a description added or dropped. Neither runs in CI. The record holds the compiler at commit 7cb0372. It does not hold the six descriptions of the n-tap ring, two under `tiles/` and four cases, so `make views-compare` at commit 84118e6 failed on those six as not in the record, with every other view and message equal to it.

## Rings

`gatil rings GDS CELL` reads a built cell back and fails when a diffusion, a poly resistor body or a MIM capacitor lies outside a closed p-tap ring, a diffusion in an n-well lies outside a closed n-tap ring, a ring is open by any gap, or a ring lacks contacts, local interconnect or metal 1 along its length. `make rings` runs it on every cell. Sign-off's LVS refuses a cell whose schematic holds no device, which every ring cell is, so `make ring-lvs` compares the ring cells' extractions with their netlists instead, and those LVS items stand in `signoff/pending` with a 'tool:' reason.

The n-tap ring (`ring ntap`) is the guard ring tied to `vdd` around the whole transconductor, whose devices are all nfets on the p substrate. Its n-well is a closed band under the tap alone, 0.84 um wide (nwell.1) and centred on the tap, so that the inner area stays substrate and the arrays, each in its own p-tap ring, are placed inside it. `ntap_ring_block` is the ring at the block's size and `ntap_ring_min` the ring at the least size. `signoff/tiles.toml` does not list them yet, so sign-off's full run does not judge them, and `signoff extract`, and with it `make ring-lvs`, refuses them as cells that are not in the configuration.

## Resistor sizes

Sign-off's LVS does not compare resistor bodies segment by segment. It merges each series chain, so a segment drawn at the wrong width, or one whose length error the chain dilutes under 1%, passes it (`doc/tiles.rst`, LVS coverage). `make resistor-sizes` extracts every cell whose netlist in `build/spice` holds a res_high_po device, and `python -m analysis.resistor_sizes` compares the res_high_po devices of each extraction with those of the netlist as a multiset of kit device, width and length. A device is paired only with one of the same kit subcircuit, its width is the line's `w=` or else the fixed width of the subcircuit, and width and length must each agree within 1%, the tolerance that sign-off's LVS gives other sizes. Devices whose two ends lie on one net, such as the end dummies, are counted apart and must agree in number. Nets joined by R lines are taken as one net, which keeps the dummies of an rc extraction shorted although Magic puts their ends on separate pieces of `vss`. Subcircuits defined in a netlist are flattened, so a hierarchical netlist is compared with the flat extraction, and `--netlist` may be given more than once to compare a second netlist folder with the same extraction.

Within one kit device and shorted class the devices are paired by size, with the pairing whose worst difference is least. An instance named in a report is therefore an extracted device of that size, not necessarily the drawn segment's counterpart in the layout. The target fails on a count that differs, a size outside 1%, a missing extraction or netlist, and a line it cannot read.

## Hand analysis and sizing

The package `analysis` holds the two-tone relation and the intercepts (`analysis.intercept`), the cancellation condition and the composite predicted from two amplifiers (`analysis.cancellation`), the coherent FFT of a two-tone record (`analysis.spectrum`), and the fixed 3:1 slope fit and the odd polynomial fit (`analysis.fit`). pytest recomputes the three published results held in `tests/fixtures/published.toml`.

`python -m analysis.sizing` writes schematic-level decks of the transconductor, runs them with ngspice, one thread and one folder a run, and chooses the sizes and bias in three stages, each bounded by a count of candidates: the A2 current of the null at -40, 27 and 125 C from DC transfers, a screen of memoryless two-tones through DC transfers at the corners and crossings that bound the budgets (`analysis.screen`), and transient two-tones of the finalists at the slope bench's five steps at the 11 corners and the 23 crossings, whose residual sign and fit error `analysis.residual` reads. A candidate that holds every budget ranks first, then one that meets every row of the specification, each by its least margin. It writes `design/sizing.toml` and the study `doc/sizing.rst`, and with `--study-inputs FILE` it also saves the study's inputs as JSON, from which `analysis.report.write_saved` writes the page again without the runs. The specification's rows and the sizing budgets live in `analysis.budgets`, the search grid in `analysis.grid`, and the run pool and the figures of one reading in `analysis.runs`, which `analysis.sizing`, `analysis.study` and `analysis.report` import without a circle. `tests/cases/sizing_study.json` holds the inputs saved by the whole sizing run at commit cf185aa, from which the record and `doc/sizing.rst` come, and pytest writes `tests/cases/sizing_study.rst` and `doc/sizing.rst` from them again byte for byte. `python -m analysis.sizing --verify`, run by `make test`, runs the recorded design again at every corner and fails when a figure differs from the record by more than its tolerance.

`python -m analysis.sizing --crossings` (`make sizing-crossings`) keeps the recorded pairs, mirror and load width and chooses the A1 tail current, the load and the input common mode again over the 11 corners and the 23 crossings, 22 where the resistors and capacitors sit at the kit's high or low set and ff at 125 C and 1.62 V, with the same three stages. The sizing decks take the passive sets from the kit's files in place of the typical ones. Its record and study are not committed: `design/sizing.toml` and `doc/sizing.rst` come from the search.

## Transconductor

The block's schematic is `design/transconductor.sch` (xschem 3.4 with the kit's symbols), with its symbol `design/transconductor.sym`. `make schematic`, part of `make`, netlists it to `build/xschem/transconductor.spice`, with a home folder of its own under `build/` so that xschem runs under an empty `HOME`. `make` also writes `benches/conditions.spice`, the reference currents, input common mode, tone amplitude, load capacitance and mirror ratio of every bench, from `design/sizing.toml` with `python -m analysis.conditions`. `python -m analysis.schematic` compares the schematic's netlist with the sizing record device by device and the conditions with the record, and refuses ideal elements, models outside the kit and instances with a multiplier, and `tests/test_schematic.py` runs it.

The block's layout is `tiles/transconductor.tile`, a block of the parts `resistors_load`, `pair_a1`, `pair_a2`, `mirror_tail2` and `mirror_tail1` inside the n-tap ring `ntap_ring_transconductor`, which `python -m analysis.floorplan` (`make floorplan`) writes from the parts' LEF views after a part changes. `make` merges it into `build/gds/transconductor.gds`. `signoff/tiles.toml` signs it off against the compiler's netlist and `signoff/transconductor.toml` against the schematic's.

The benches `dc`, `ac`, `twotone`, `slope` and `offset` under `benches/` are run by `signoff run signoff/transconductor.toml` at the 11 corners on the extracted netlist of the layout, and the mismatch rows over 40 fixed-seed samples at tt. The configuration extracts with wire resistance and capacitance by default, and `make signoff`, which CI runs, passes `-D parasitics=c` for capacitance alone: on the extraction with wire resistance the spec group and faults would take about 20 core-hours, against about 25 minutes on two cores (`gatil:extraction:rc` in `signoff/pending`). `doc/transconductor.rst` gives the circuit, its ports, the benches and the results, which `python -m analysis.corner_table` writes from the runs' `spec/values.csv` and the dc bench's run logs.

These targets run outside CI, each into its own folder under `build/signoff/extraction`:

| Target | Runs |
| --- | --- |
| `make extraction-schematic` | every bench on the schematic at the 11 corners, and the mismatch rows |
| `make extraction-c`, `make extraction-rc` | the dc, ac, twotone and slope benches with capacitance alone and with wire resistance, at tt and at ff_cold and sf_cold (`EXTRACTION_CORNERS`), the corners of least improvement; the second takes about an hour a corner and core |
| `make extraction-rc-twotone`, `make extraction-rc-samples` | the twotone bench with wire resistance at the other eight corners, and the mismatch rows over 40 samples at tt |
| `make extraction-rc-all` | the dc and ac benches with wire resistance at the 11 corners |
| `make extraction-classes` | the dc, ac and twotone benches on the layout's devices with one class of parasitics at a time, which `python -m analysis.parasitics` keeps from the extraction with wire resistance |
| `make extraction-tables` | the tables of `doc/transconductor.rst` from those runs and the sign-off run in `build/signoff/transconductor` |
| `make output-capacitance` | each output's wiring capacitance in the sign-off run's extraction against a hand estimate, and the sum of the wiring, the pair drain junctions and the load body against the output node's 60 fF budget, which it fails. The sum leaves out the pair fingers' gate-drain capacitance, which the node holds as well. |

`make crossings`, outside CI, runs the dc, ac, twotone and load benches on the schematic at the crossings of the passive sets with the transistor corners, at ff 125 C and 1.62 V, and with reference currents that track the load, through `signoff sim signoff/crossings.toml`. `python -m analysis.crossings config` writes that configuration from `design/sizing.toml`, and `python -m analysis.crossings table` reads the run folders into `doc/crossings_results.rst`, failing on a missing run or an unread figure. `make crossings-rc`, outside CI too, runs the same benches on the extraction with wire resistance at the 11 corners, the 22 crossings of the passive sets and ff 125 C 1.62 V, without the tracking references, and writes `doc/crossings_rc_results.rst`. `doc/crossings.rst` gives the study and its mends.

## Repository

| Folder | Contents |
| --- | --- |
| `src/` | the `gatil` crate and its binary |
| `analysis/` | the Python hand analysis and the sizing search |
| `design/` | the transconductor's schematic and symbol, and `sizing.toml`, written by `python -m analysis.sizing` |
| `tiles/` | cell descriptions |
| `benches/` | ngspice decks run by `signoff`: `mirror.sp` for the mirror ratio, `resistors.sp` and `capacitors.sp` for the resistor and capacitor values, `pnp.sp` for the delta-VBE of the pnp array, and the transconductor's `dc.sp`, `ac.sp`, `twotone.sp`, `slope.sp`, `offset.sp` and `load.sp` with their post scripts and `conditions.spice` |
| `signoff/` | sign-off configurations, the locked limits copies and `pending` |
| `doc/` | the design review table, the tile library manual, the sizing study, the transconductor page with its generated corner tables (`schematic_results.rst`, `extraction_*.rst`) and the crossings study |
| `tests/` | cargo tests and pytest, `tests/cases/` for the project's own inputs, `tests/fixtures/` for the published figures and copies of a built netlist and its extraction, `tests/faults/` for the patches of the sign-off faults |

## Status

The common-centroid pair, the current mirror, the res_high_po array, the cap_mim_m3_1 array and the pnp_05v5 array are built at three sizes each, and the res_high_po array also at its least length at the narrowest and widest width. All pass DRC, LVS, extraction and the LEF check, and the mirror ratio, resistor value, capacitor value and delta-VBE rows pass at the 11 corners after extraction. The p-tap and n-well ring cells are built at three sizes each and at the least inner area, and pass DRC, extraction and the LEF check, with LVS stood in for by `make ring-lvs`. The n-tap ring cell is built at a large size, at its least inner area and around the transconductor, and all three pass DRC, extraction and the LEF check, with LVS stood in for by `make ring-lvs`. The closed-ring check and its `ring_removed` fault are built, and so is `make resistor-sizes` with its `resistor_segment_short` fault. The hand analysis, the sizing study and its re-sizing over the crossings are built, and the chosen sizes and bias stand in `design/sizing.toml`. The transconductor's schematic, benches and layout are built. The layout passes DRC and LVS against both netlists, every binding row is met at the 11 corners on its extracted netlist with wiring capacitance, and its three faults are caught. With wire resistance as well, every binding row that was run is met, the slope rows at three corners only, and that sign-off stays open. The output node is over its 60 fF budget. The shortest benches meet every binding row at the crossings of the passive sets, on the schematic and, without the tracking references, on the extraction with wire resistance. The Verilog-A model, the hand-over views, the datasheet and the 500-sample Monte Carlo are not built yet, and every row, cell and fault of the specification that they owe stands in `signoff/pending`.
