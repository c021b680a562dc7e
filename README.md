# Piers

Piers is a Python library of laygo2 templates and grids for IHP SG13G2, and the analog blocks built from it.
The first release is a 10-bit charge-redistribution SAR ADC and the bipolar temperature front end that it
converts for the temperature-compensated PLL of a duty-cycled NB-IoT radio. A programmable delay unit and an
HBT bandgap follow in a later phase.

## Set-up

Two commands do all set-up on a fresh machine, from the repository root, with nothing run before them:

```sh
make          # builds every layout, netlist and view into build/
make check    # unit tests, make, the guard-ring, wide-space and S-curve checks, signoff run on every configuration, then prints signoff/pending
```

The first `make` creates the virtual environment `.venv` with the system's site packages (for the
`klayout` module) and installs the package with its test extras into it. It does so again whenever
`pyproject.toml` is newer than the environment. Every Python step of the Makefile, and every bench
command that `signoff` starts, runs in that environment. `PDK_ROOT` must hold `ihp-sg13g2` (default
`/opt/pdk`).

`make mc SAMPLES=N` runs the `linearity` bench of `sar_core` with N mismatch samples on the extracted
netlist (`signoff sim`), outside CI. A sample took about 20 s of one core in a run by hand at commit
ec9292b.

`.ci/run` is what CI runs. It installs the Debian packages that the machine lacks (`make`, `patch`,
`python3-venv`), stops with a message when a sign-off tool is missing, and then runs `make` and
`make check`, as above.

## Tools

The project needs these tools on `PATH`: `signoff`, `ngspice`, `magic`, `netgen` and `klayout`, and the
IHP SG13G2 kit under `PDK_ROOT`.

`signoff` is the project's sign-off. It runs the kit's DRC, Magic and Netgen LVS, extraction and the
benches of each configuration in `signoff/`, and its last line is the verdict. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which `make check`
prints.

The specification's limits and the locked pending list are copied from the lock with
`rsync -rl --exclude pending ../shared/lock/ .` (also `make lock`). CI does not copy them, because
`signoff run` compares the project's copies with the lock itself.

## laygo2

Generators use laygo2 0.6.9 for templates, grids, placement and routing. Its PyPI package declares no
dependencies, so `numpy`, `pyyaml` and `matplotlib` are listed in `pyproject.toml`.

laygo2's own GDS export is not used. It ignores the database unit (1000 nm came out as 1000 um), writes
instances as empty references without their transforms or arrays, puts pin labels on layer 0/0, and keeps
one global library, so a second export in the same process fails. Piers writes every laygo2 `Design`
through `klayout.db` instead (`piers/tech/gds.py`), in nm on the kit's layers, copying the static PCell
and via cells in by name.

## Layout

| Folder | Contents |
| --- | --- |
| `piers/tech` | SG13G2 layer table (read from the kit), manufacturing grid, PCell bridge, kit standard cells (`stdcell.py`), via cells, laygo2 grids and templates, the drawing helpers that every generator uses (`draw.py`), the row placer and router of standard cells (`rows.py`), GDS writer |
| `piers/primitives` | primitive generators (`cc_cap_array`, `guard_ring`, `diff_pair`, `rppd_ladder`) and the DAC bank definitions (`banks.py`) |
| `piers/adc` | ADC generators: the comparator (`strongarm`, `doc/comparator.rst`), the VCM buffer and its servo (`vcm_buffer`, `vcm_servo`, `doc/vcm_buffer.rst`), the bank switches (`bit_switches`, `doc/bit_switches.rst`), the ADC core that joins them to the DAC (`sar_core`, `doc/sar_core.rst`) and the SAR logic (`sar_logic`, `doc/sar_logic.rst`) |
| `piers/bench` | bench commands that signoff runs on extracted netlists (`cap_ratio`, `ladder`, `linearity`, `logic`), and the comparator's S-curve check (`make check-trnoise`) |
| `piers/spice.py` | ngspice runs of the project's own checks at the sign-off corners |
| `piers/model` | behavioural models, so far the SAR conversion loop with DNL, INL and ENOB (`doc/sar_model.rst`) |
| `piers/checks` | own layout checks: guard rings (`doc/guard_rings.rst`) and the space beside wide metal lines (`doc/wide_space.rst`) |
| `netlists/` | schematics, one SPICE subcircuit a cell, written apart from the generators |
| `benches/` | ngspice decks that signoff runs (`noise`, `decision`, `offset`, `vcm_settling`, `droop`, `vcm_wake`) |
| `signoff/` | configurations (`primitives`, `sar_adc`, and `corners_skew` for the skewed process corners), the locked limits and `pending` |
| `doc/` | design notes, cell table, design-review table, flow times |
| `tests/` | unit tests, `tests/cases/` for own inputs, `tests/faults/` for fault patches and build steps |
