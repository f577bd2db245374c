# Dolcap

Dolcap sizes, draws and signs off the analog core of a slow, nanowatt 12-bit SAR ADC on SKY130.
It finds the smallest area that still meets a fixed specification, predicts every figure from the
kit's own numbers, and holds the prediction against ngspice on the extracted layout at corners.
The first block is sar_core (split 6+6 MIM DAC, reference switches, two auto-zeroed preamplifiers,
low-kickback latch, 3.3 V devices, 2 kS/s); the second is sram8t, an 8T buffer of 16 words by 12
bits at 1.8 V. So far sar_core is sized, drawn and through DRC, LVS and extraction, with its
capacitor DAC, its switches, its preamplifier, its latch and the comparator that joins two
preamplifiers and the latch, and it converts under a Verilog sequencer in ngspice. The DNL is measured on the extracted array over 100 mismatch samples, and the hold
droop, bit-line settling, sampling pedestal and kT/C noise on the extracted DAC and switches at
every corner, the preamplifier's gain, bandwidth, noise and current against the sizing's prediction
at every corner, the latch's offset over 50 mismatch samples, the comparator's gain, noise and kick
at every corner, its residual offset after auto-zero over 50 mismatch samples, its threshold at the
first and twelfth decision of a conversion and its power, and the analog power of the whole core
over one conversion; the datasheet is doc/sar_core.rst.

## Commands

    make          # sizes and trims the bridge, draws, runs sign-off and writes the datasheets
    make test     # builds and extracts the views, runs pytest and `signoff run` on every configuration

Both create their own Python environment in .venv on a fresh machine. `make check` runs pytest
alone, `make views` writes the schematics, symbols and layout scripts from the committed
designs/sar_core/sizing.json into build/designs/ and builds build/netlists/ and build/gds/ from
there; it also writes the sequencer's phases from sizing.json into build/rtl/ and compiles
rtl/sar_seq.v there. `make extract` writes signoff's extraction to build/extracted/, which some tests read, and
`make parasitics` reads Cp_X, Cp_Y and the X-to-Y capacitance of the assembled sar_core from it
into designs/sar_core/parasitics.json. `make size` sizes the unit, trims the bridge against those
parasitics, and draws, extracts and reads them again until the bridge width settles.
The trim adds the junctions of sar_switches on X and Y, the capacitance that the extracted cell adds
with every switch open less its own wiring, which sar_core's extraction holds already.
`make check-layout` checks the built GDS of sar_dac: each bit's centroid, the closed
dummy rings, the absence of X/Y edges, and the bridge width of the GDS and the netlist against
sizing.json.

The switches are sized from two tables that `make switch-tables` sweeps with ngspice at every
corner of the specification, tables/switch_leakage.csv (off current) and tables/switch_ron.csv
(on-resistance), both committed. The comparator's preamplifiers are sized on gm/ID tables, one
finger of each device at every corner, at both ends of every model width bin between 0.42 and 5 um
and wherever a probe between two tables missed a tolerance, the nfet also at source-to-body voltages
of 0.4, 0.8 and 1.2 V for the input pair on its tail. `make table-widths` chooses those widths into
tables/widths.json, which is committed; `make tables` sweeps the 30 tables into build/tables (doc/budget.rst
gives their size and time), and `make size`, `make check` and `make test` do it first. A finger is read
only between two tables of its own model bin, and at a swept length. The 1/f noise of a finger is read
from tables/flicker.csv (committed), which `make flicker` fits from ngspice noise runs at both ends of
every bin, every length, corner and density of the gm/ID tables.
`dolcap benchmark preamp` sizes the preamplifier once on the tables and once with ngspice in the
loop, and writes the two times to designs/sar_core/preamp_benchmark.json. The benchmark is not part
of any target; doc/budget.rst gives the times of its last run.

The latch is sized from the kit's transistor mismatch: `make mismatch` runs a Monte Carlo of
matched pairs of each 5 V device at a few sizes and fits the Pelgrom law into tables/mismatch.json
(committed), and `dolcap size sar` then finds the least input pair whose offset, taken over every
device from ngspice transients of each device's threshold, meets the latch's budget, and checks
its kick and decision time at every corner. `dolcap kick-variants` runs the kick bench on the
latch, on the latch without its holders and on the conventional latch, into
designs/sar_core/latch_kick.json and doc/figures/latch_kick.png; it is part of no target either.

The tool runs as `.venv/bin/python -m dolcap` from the project root, so that a copy of the
project with a patched writer (a planted fault) uses its own code.

## What it needs

| tool | use |
|---|---|
| Python 3.11 with venv | the tool (numpy, scipy, matplotlib, klayout from PyPI) |
| the SKY130 PDK, sky130A in $PDK_ROOT | model set libs.tech/combined, Magic and KLayout rules, xschem symbols |
| xschem | netlist export of the schematics |
| Magic | layout from the generated Tcl, GDS |
| ngspice | benches, with XSPICE's d_cosim and its Icarus shim (ivlng) for the sequencer |
| Icarus Verilog | compiles rtl/sar_seq.v, the SAR sequencer, in `make views` |
| signoff | the project's sign-off: DRC, LVS, extraction, specification rows and faults |

`signoff run signoff/sar_core.toml` prints a verdict on its last line. Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists
every figure, cell and fault not met or built yet.

The specification is signoff/sar_core.limits.toml, signoff/sram8t.limits.toml and
signoff/tolerances.toml. They are copies of the locked specification and are never edited here.
