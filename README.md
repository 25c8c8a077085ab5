<!-- ------------------------------------------------------------------------------
README.md    brosize sampler and sizing tool
------------------------------------------------------------------------------- -->

# brosize

brosize sizes gate-bootstrapped NMOS sampling switches on IHP SG13G2 3.3 V devices, and proves the sizing on
a 12-bit track-and-hold for duty-cycled SAR front ends. The sampler takes 0.3 to 3.0 V at 2 MS/s with a
250 ns track window onto a 4 pF MIM capacitor. Its SFDR figures hold for an input at 109.375 kHz (bin 7
of 128), the specification's point. An input near half the sample rate fails the specification's 72 dB
at every corner, as a run of the extracted sampler at 953.125 kHz (bin 61) shows. `brosize size
--input-frequency` sizes a switch for another input frequency, from an SFDR prediction that is
optimistic there (doc/design_notes.rst, section 9.1).

## Sizing a switch

    make test                   # first run: creates .venv/py with the package
    .venv/py/bin/brosize size   # sizes the specification's point, writes design/sampler.json

With no options `brosize size` sizes the specification's point: 12 bits, 0.3 to 3.0 V, 4 pF, 2 MS/s, a
250 ns track window and an input at bin 7 of 128 (109.375 kHz). Another point is given by options, for
example

    .venv/py/bin/brosize size --resolution 10 --input-range 0.3 3.0 --sampling-cap 1p \
        --sample-rate 500k --track-window 1u --output design/sampler_1p.json

`brosize size --help` lists them all (`--input-frequency`, `--jitter`, `--supply`, `--corner` and the
design choices). An input outside its range stops the tool with an error and exit code 2. The tool prints
a summary and writes a JSON sizing file that holds the budget, M1 and Cb with their W range and
charge-sharing loss, the boost, on-resistance, turn-off instant, held error and predicted SFDR terms at
every corner, the recharge time of Cb after wake-up, the jitter-limited SNR, and the size of every device
of the cell.

The tool reads three committed files, each written by a generator of the package:

| File | Contents | Written by |
|---|---|---|
| design/devices.json | on-resistance, threshold, gate, overlap and junction capacitance, drain current and leakage of sg13_hv_nmos and sg13_hv_pmos, and the MIM capacitance, at the seven corners | `make devices` (ngspice sweeps of the kit) |
| design/cell.toml | devices of `bootstrap_switch` with terminals and sizes, and every net's level in hold and track | by hand, checked against the schematic by the tests |
| design/wiring.toml | extracted wiring capacitance between the nets of the cell | `make wiring` (from the klayout-pex netlist) |

Before a layout exists, `--wiring none --gate-wiring 10f` replaces the extracted table by an estimate.
The models and the figures of the specification's point are in doc/design_notes.rst, section 7.
`make compare` checks the sizing file against ngspice runs of the device and the cell.

## From sizes to views

    make size         # brosize size, design/sampler.json
    make parameters   # brosize emit, design/parameters.json from the sizing file

The sizing file holds every device size of every cell: the tool's M1, Cb and sampling capacitor beside
the hand sizes of design/cell.toml, design/clock_generator.toml and design/isolated_nmos.toml.
`brosize emit` writes them into design/parameters.json, which the xschem schematics (through
xschem/brosize.tcl) and the KLayout generators both read, so that no size is typed in a schematic or a
generator. Both files are generated and committed, and `make test` fails when either is out of date.

## Design

The central cell is `bootstrap_switch`: an NMOS switch whose gate is driven from a bootstrap capacitor that
is charged to the supply in hold and placed between the input and the gate in track. Each track window
opens with a 40 ns pre-track phase, in which a transmission gate with its gates on the rails brings the
output to the input, and only then is the gate boosted, so that the switch never sees the old sample
against a boosted gate. Every NMOS with a terminal on a boosted node sits in an isolbox with a local p-well
rail, so that device pairs stay within the kit's 3.3 V maximum by construction. In hold the p-well of the
switch is parked at `vss`, so that the held output does not follow a moving input, and a power-down input
`pd` opens the precharge path. The pull-up of `pg`, the gate of the top-plate switch, takes its supply from
a node that sags while the bootstrap capacitor charges, and two bleeders hold the precharge source and the discharge
cascode below the supply while the boost starts. What remains beyond the maximum are tails that hold a node a
few millivolts past a rail for a nanosecond: in the switch cell where a full-scale 1 ns input step
couples into it, and in the clock generator where its clock lines lie beside the boosted nodes (8 to
23 mV on the extracted sampler). They keep the soa row open (signoff/pending).
The circuit, its phases, the three attempts at the start-of-track stress and the sizes are described in
doc/design_notes.rst, and the review findings with their cover in doc/design_review.rst.

The `sampler` top cell holds `clock_generator`, which derives the pre-track, track, hold and delayed hold
phases from `clk` and samples `pd` on the falling `clk` edge, the switch cell and the 4 pF sampling
capacitor. The sign-off configuration holds these benches:

| Bench | Netlist | Reads |
|---|---|---|
| `soa` | sampler | terminal pairs of every device, through the clock generator, with the margin of each phase of its stimulus |
| `soa_cell` | bootstrap_switch | the same stimulus with ideal phases |
| `sampler` | sampler | the edges of the clock generator, the release from power-down with an empty Cb, and the supply current |
| `droop` | bootstrap_switch | held output against full-scale input steps in hold |
| `powerdown` | bootstrap_switch | the parked state and the release from an empty Cb |
| `pdlong` | bootstrap_switch | 100 us of power-down |
| `kickback` | bootstrap_switch | charge drawn from the input per boost and per sample |

`signoff run` simulates the benches that a row of the specification reads (`soa` now), on the extracted
netlist at the seven corners, and `signoff sim signoff/sampler.toml BENCH` runs any of them while
designing (`--schematic` for the schematic netlist).

Two schematic studies run outside the sign-off. `make boost` reruns the boost transient of
doc/boost_transient.rst at tt, ss_hot and ff_cold, and `make step` runs the step study of the design
notes (section 3) over the variants in design/attempts. Both read every run with the terminal-pair
checker (`python -m brosize.terminal_pairs`), and `make step` writes one line a run into
build/step/VARIANT/report.txt with `python -m brosize.step_report`.

The cells and the state of each are listed below.

| Cell | State |
|---|---|
| `sampler` | schematic, symbol and generated layout of the top cell, with the subcells placed as instances |
| `bootstrap_switch` | schematic, symbol and generated layout, M1 and Cb from the tool |
| `clock_generator` | schematic, symbol and generated layout, hand sizes |
| `isolated_nmos` | one hv NMOS in an isolbox, kept as a check of the isolated p-well flow |

Layouts are generated by KLayout Python from the kit's SG13_dev PCells. Cells with an isolbox are extracted
by klayout-pex, because Magic cannot extract the isolbox. signoff's own LVS refuses the isolbox, so
`make deck-lvs` compares each layout with its schematic on the KLayout LVS deck that klayout-pex ships
and stands in for it (doc/design_notes.rst, section 4.3).

## Commands

    make          # builds every netlist and layout into build/, runs the own checks and the sign-off
    make test     # runs the unit tests, the device-table and sizing-file checks and the comparisons

Either command works as the first one on a fresh clone. The first run creates `.venv/py` with the package
(editable) and its test extras, and `make` also creates `.venv/kpex` with klayout-pex. Later runs reuse
both, and `.venv/py` is installed again when pyproject.toml changes.

## Sign-off

The project needs the `signoff` command of this machine. `make` runs `signoff run signoff/sampler.toml`
whole. Only a run whose last line is `SIGNOFF PASS` is signed off. Items that still fail are listed in
signoff/pending, which CI prints, and a release is not cut while it holds a row.

Before the sign-off, `make` runs two checks of the project's own: `make deck-lvs` (above) and
`make latchup`, which requires every point of N+ Activ within 20 um of a tie of its own well or of the
substrate.

## Requirements

ngspice, xschem, KLayout, Magic and netgen on PATH, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` (default
/opt/pdk), make and patch, `python3` (3.11) for the package and its tests, and Python 3.12 for klayout-pex
(`KPEX_PYTHON`, default /root/.pyenv/versions/3.12.1/bin/python). The Python packages come from PyPI into
`.venv/`, so the first run needs access to it. `.ci/run` installs the Debian packages and then runs the two
commands above.
