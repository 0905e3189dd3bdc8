# ignis-slice

ignis-slice is an MTCMOS standard-cell library for the SKY130 process and, built from it, an 8-bit
accumulator macro (acc8) with a current cut-off switch in every row. Gated cells sit between VPWR and a
virtual ground, VGND, which runs on its own met1 track through every cell. A row footer switch (ccs_4)
connects each row's VGND to the true ground, GND.

## Set-up

Two commands do all the set-up on a fresh machine:

    make          # creates .venv, draws the cells, writes their LEF and Liberty, runs the CCS study and
                  # the VGND derate, places and routes the block of the row cells
    make test     # characterises into build/, runs pytest and the sign-off, prints signoff/pending

The project needs the tools of the `chip` machine: `signoff`, Magic, Netgen, KLayout, ngspice, OpenROAD,
Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) and the sky130A kit under
`$PDK_ROOT`. Python 3.11 packages are installed into `.venv` from `pyproject.toml`.

## Sign-off

`signoff run signoff/ignis.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, with its reason, and no
release is cut while that file holds a row. `make test` exits 0 on SIGNOFF OPEN, so a green `make test`
is not a sign-off: read the last line of the sign-off.

A test that is known to fail is listed there too, as `pytest:<node id>` with its reason. pytest still runs
it and reports it as an expected failure, and fails the run once it passes, so that its row is removed.

Each run empties and rewrites `build/signoff/ignis/`. `report.json` there holds the verdict, every
figure and every item, and each check has a folder with the scripts, command lines and logs of its
tools (for example `drc/`, `spec/ccs_4/tt_025C_1v80/run.log`).

## Targets

| target | does |
|---|---|
| `make cells` | draws every cell into `build/gds/` and updates the committed LEF in `cells/` |
| `make gds` | draws every cell into `build/gds/` and `build/lef/` only |
| `make lib` | extracts and characterises every cell, and updates `lib/*.lib` and the `specify` blocks in `cells/` |
| `make bench-char` | characterises into `build/` only and rewrites `reports/char.md` with the run's time |
| `make ccs-study` | reruns the CCS study and rewrites `reports/ccs_study.md` |
| `make write-margin` | runs cpff_1's write-margin testbench on 30 mismatch samples at ss_100C_1v60 and rewrites `reports/cpff_1_write.md` |
| `make derate` | runs the gated cells' reference delays and constraints again with VGND held at the bounce budget and rewrites `reports/derate.md` |
| `make platform` | writes the build-time files of the ORFS platform `flow/ignis/` into `build/platform/` |
| `make block` | places and routes `flow/block/` through ORFS on that platform into `build/block/`, with the ORFS log in `build/block/orfs.log`; a second `make block` in the same clone stops at once on `build/block.lock` |
| `make test` | characterisation into `build/lib/`, the block, pytest, `signoff run signoff/ignis.toml`, and the open items |
| `make signoff` | the sign-off alone |

`.ci/run` runs `make test` on a clean clone and prints the wall time of every step. A step that runs
longer than 20 s prints a `[wait]` line every 20 s (the block adds its current ORFS stage), and a failing
block prints the stage it stopped in and the last lines of its log. Each step runs in a process group of
its own. When make is stopped, by SIGTERM to make alone or by Ctrl-C, the whole group of the running step
gets SIGTERM within about a second, so no tool of an interrupted build keeps running or writes its outputs
afterwards.

## Viewing a cell

The drawn layouts land in `build/gds/<cell>.gds`, with the built LEF in `build/lef/` and the site LEF in
`build/site/`. The repository holds no GDS, so none exists until `make gds` or `make cells` (which `make`
runs) has drawn the cells. To view one with the kit's layer properties:

    klayout -nn $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyt \
            -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/gds/bufv_2.gds

## Using the library

A design placed and routed by ORFS uses the platform `flow/ignis/`. Its `config.mk` sets `PLATFORM = ignis`,
`PLATFORM_DIR` to the absolute path of `flow/ignis`, `DESIGN_NAME`, `SYNTH_NETLIST_FILES` (a netlist of the
library's cells), `SDC_FILE`, `DIE_AREA`, `CORE_AREA` and `IGNIS_SWITCH_NETS`, the nets that drive the SC
pins of the row switches. After `make gds platform` in the project it runs with

    make -C $FLOW_HOME DESIGN_CONFIG=/path/to/config.mk WORK_HOME=/path/to/work finish

The platform loads only the tt_025C_1v80 Liberty, so the flow's timing is at tt alone.

Other tools read the cell LEF (`cells/<cell>/<cell>.lef`) with the site LEF `cells/ignis_unit.lef` and the
sky130hs technology LEF of ORFS (`$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef`), or the pair
that `make platform` writes, `build/platform/ignis.tlef` and `build/platform/ignis_cells.lef`. The two
Liberty files in `lib/` hold the same cells, and OpenSTA given both with no corners defined times against
the last one read. For both corners:

    define_corners tt ss
    read_liberty -corner tt lib/ignis__tt_025C_1v80.lib
    read_liberty -corner ss lib/ignis__ss_100C_1v60.lib

The manual gives the whole sequence for OpenSTA and OpenROAD under Reading the views, and the platform's
variables under A design on the platform.

## Layout of the repository

| path | contents |
|---|---|
| `template/ignis_unit.toml` | site, rails, VGND track, wells, pin grid and devices of every cell |
| `signoff/` | the locked specification, the sign-off configuration and the open items |
| `cells/<cell>/` | hand-written schematic and Verilog model (its `specify` block generated), generated LEF |
| `lib/` | generated Liberty, one file a corner |
| `ignis/` | the Python package: template, drawing layer, cell generators, LEF and Liberty writers, characteriser, CCS study, platform files, placement check |
| `flow/ignis/`, `flow/block/` | the ORFS platform of the library and the routed block of its row cells |
| `tests/faults/` | fault patches that the sign-off plants in a copy of the project |
| `benches/` | ngspice decks |
| `doc/` | reference manual |
| `reports/` | generated reports, each naming the command that made it |
