# Gatil

Gatil (Generated Analog Tiles Library) is a Rust library and array compiler that draws matched analog structures for the SkyWater 130 nm process (sky130A under `PDK_ROOT`). Each cell is written as a short text description, and the compiler draws every device itself from the kit's drawing layers, with no kit cell or PCell copied. One description gives the cell's GDS, its SPICE netlist and its LEF abstract. The library is proved on one block, a cross-coupled differential-pair transconductor that cancels its own third-order distortion.

## Set-up

```
make        # builds the compiler and every cell's GDS, SPICE and LEF under build/
make test   # cargo tests, the LEF read-back, and both sign-off runs
```

`bash .ci/run` does the same from a fresh clone, with an empty `HOME`, and prints `signoff/pending` before the tests.

## Tools the project needs

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and the specification |
| Magic, Netgen, KLayout | run by `signoff` for DRC, extraction and LVS |
| OpenROAD | reads every built LEF back (`make lef-read`) |
| ngspice | the benches, run by `signoff` |
| Rust 1.95 with cargo | the `gatil` crate |
| sky130A under `PDK_ROOT` | layers, rules and device models |

These come with the machine image. `.ci/run` stops with a list of whatever is missing, and fetches the crates from crates.io into `build/cargo`.

`signoff` decides what is signed off, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, a row each with its reason, and `SIGNOFF FAIL` fails CI. The specification is `signoff/tiles.limits.toml` and `signoff/transconductor.limits.toml`, equal copies of the locked files, which `signoff run` compares with the lock.

## Crates

The plan names gds21 and lef21. crates.io serves both at 0.2.0 as the latest stable release and at 3.0.0-pre.2 as a pre-release, so the crate pins the stable 0.2.0 of each. Both versions of lef21 write a semicolon after the macro name (`MACRO pair_small ;`), which OpenROAD's LEF reader refuses, so `gatil` writes that line without it. The case `tests/cases/macro_semicolon.lef` keeps the refused form.

## Descriptions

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
| `cell NAME` | cell name, also the GDS top cell and the LEF macro |
| `device nfet_01v8 w=W l=L` | finger width and length in um, on the 5 nm grid and not under the kit's minimum (0.42 and 0.15 um) |
| `unit X d= g= s= [b=]` | nets of one capital letter's fingers; the body defaults to `vss` |
| `dummy g= s= [b=]` | gate and far side of every `D` finger |
| `rows` | the pattern, one indented line a row, read top to bottom, rows of equal length; `.` is an empty site |
| `ring ptap net=NET` | a closed p-tap ring tied to NET |

Each letter is one finger. Every unit's centroid must fall on the common centroid of all unit fingers, and an error names the unit that lies farthest from it. Every error names the file and line.

How the cells are drawn, and the cells of this release with their figures, are given in `doc/tiles.rst`.

## Repository

| Folder | Contents |
| --- | --- |
| `src/` | the `gatil` crate and its binary |
| `tiles/` | cell descriptions |
| `signoff/` | sign-off configurations, the locked limits copies and `pending` |
| `doc/` | the design review table and the tile library manual |
| `tests/` | cargo tests, `tests/cases/` for the project's own inputs |

## Status

The common-centroid pair is built at three sizes and passes DRC, LVS, extraction and the LEF check. The rest of the plan (the other primitives, the hand analysis and sizing, the schematic, the transconductor layout, the benches and the hand-over views) is not built yet, and every row, cell and fault of the specification that it owes stands in `signoff/pending`.
