Design review findings
======================

The plan was reviewed once before any design work; the second review of the plan added one case
(issue 5), and a later round took up the bridge trim. Each finding is listed with its severity, the failing case in short, the fix or the
reason for none, and the test or run that covers it. A finding whose part is not built yet names
where it stands open.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - Sizing from libs.tech/ngspice (2.8 %*um) gives a 750 um2 unit, 2.8 uW and 0.15 mm2.
     - dolcap/kit.py reads the MIM law from libs.tech/combined by name and records the other law
       only for the caveat in doc/sar_core.rst.
     - tests/test_kit.py (0.47 %*um from combined, 2.8 %*um recorded apart),
       tests/test_capdac.py (yield edge), caveat section of doc/sar_core.rst
       (``dolcap size sar``: 25.95 um unit, 2.26 uW under that law).
   * - 2
     - serious
     - A mixed grid has about 100 X/Y edges, each -0.19 LSB at every sub-DAC carry.
     - Main and sub array are separate grids, each in a VSS dummy ring inside a VSS band, with a
       met3 VSS fence between them; C_XY is read from the extraction.
     - tests/test_magic_plan.py (no X/Y shared edge in the plan); ``make check-layout``
       (dolcap/layoutcheck.py counts X/Y edges in the GDS, tests/test_layoutcheck.py); C_XY in
       doc/sar_core.rst from ``signoff extract``.
   * - 3
     - serious
     - Code centres from sar_dac weights alone leave about 2 LSB and 4 code errors.
     - Not built: sar_core and the carry bench.
     - Open, row sar_core:spec:carry_codes* in signoff/pending.
   * - 4
     - serious
     - A 0.5 um input switch leaks 292 pA at ff_hot, 10.9 LSB of droop.
     - Not built: sar_switches.
     - Open, rows cell:sar_switches and sar_core:spec:carry_codes*.
   * - 5
     - serious
     - A fault patches the writer but `make views` keeps the committed layout.
     - `make views` runs the writers from the committed sizing.json into build/designs/ and builds
       the netlist and GDS from there; [[rebuilt]] holds designs/ and netlists/ equal to them.
     - signoff rebuilt items (designs/sar_core/sar_dac.*, netlists/sar_dac.spice). The faults
       dummy_ring_deleted and centroid_broken patch the writer and are caught by
       ``make check-layout`` in ``signoff run``. The Makefile and the benches run the tool as
       ``python -m dolcap`` from the project root, because the editable install would otherwise
       load the unpatched package of the original checkout in signoff's copy.
   * - 6
     - serious
     - Under a layout fault the kickback bench probes nets two levels down and the run is void.
     - sar_dac labels X and Y in its own top cell; the sar_core top cell is not built.
     - Open, row cell:sar_core.
   * - 7
     - serious
     - The .noise case reads NaN through fully-on nfet drivers.
     - Not built: the kT/C bench. The tool's kT/C figure is in doc/sar_core.rst.
     - Open, row sar_core:spec:ktc_noise*; tests/test_capdac.py holds the kT/C formula to a
       hand figure.
   * - 8
     - serious
     - Sequencer levels fixed at 3.3 V leave switches leaking at 3.6 V.
     - Not built: the XSPICE sequencer.
     - Open, row dolcap:xspice_sequencer.
   * - 9
     - serious
     - About 476 runs with 4.2 s of model loading each break the 45-minute budget.
     - doc/budget.rst keeps the CPU time of every check from its run.
     - doc/budget.rst (drc, lvs and pex of sar_dac measured on 2026-12-24).
   * - 10
     - minor
     - C_T VREF^2 fs misstates the DAC energy.
     - dolcap/capdac.py computes the energy from a charge model of both arrays with
       MSB-to-VREF+ sampling, 12 trials and the return to the purge state.
     - tests/test_capdac.py (charge model against a scalar recalculation); the power bench is
       not built (row sar_core:spec:power*).
   * - 11
     - minor
     - A wildcard pending row lets a met row regress while its twin is open.
     - Narrow each wildcard in the change that first passes one of its rows.
     - sar_core:spec:dnl_yield* was narrowed to the dnl_yield row when its bench landed.
   * - 12
     - minor
     - Magic adds the met4-over-met3 overlap, 4 % of the unit, most of the 5 % tolerance.
     - The predicted unit adds the overlap from the Magic tech file over the bottom plate.
     - tests/test_unit_extraction.py (one unit extracted by Magic), doc/sar_core.rst
       (predicted against the extracted array, -2.0 %).
   * - 13
     - minor
     - A sqrt(kT/C) source at a 10 ns step puts about 3 uV through the comparator.
     - Not built: the carry bench.
     - Open, row sar_core:spec:carry_codes*.
   * - 14
     - minor
     - Without M10 and M11 the kick may stay common mode and latch_no_hold may pass.
     - Not built: sar_latch.
     - Open, row sar_core:faults:latch_no_hold.
   * - 2.1
     - second review
     - The offset search with alterparam resets the deck, and every reset draws new mismatch, so
       the search follows several comparators. Seen in ngspice 45 on a one-resistor deck with
       ``agauss``: 1104, 907 and 906 Ohm after two alterparam and reset steps.
     - Not built: the comparator trim bench. Its rule is in the pending row: step the input
       with alter, with no reset.
     - Open, row sar_core:spec:offset* in signoff/pending.

Layout findings from this issue
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - serious
     - Met1 tracks exposed under the top-plate sheet couple each bit line to X by an amount that
       does not follow the bit's weight: a paper estimate of 7 aF for each track crossing a row gap
       gives about -0.6 LSB at the main carry.
     - Each unit has a met2 skirt on its own bit line that fills its pitch box, so the sheet sees
       only the unit's own bottom plate and skirt.
     - ``signoff extract``: X-to-bit capacitance per unit 2.59 to 2.61 fF for every bit.
   * - L2
     - serious
     - Edge units see less fringe than inner ones: -0.2 LSB at the main carry in the extraction
       of the first layout, whose sheet stopped at the edge cells.
     - The main sheet runs 1 um past the edge units.
     - ``signoff extract``: per-unit spread 0.017 fF over the main bits.
   * - L3
     - serious
     - Cp_Y of 12.4 fF (0.31 of a unit) narrows the sub-DAC by about 0.30 LSB at every main-bit
       carry.
     - Small dummy contacts far from the sheets, edge skirts under the sub sheet, no VSS band
       around the bridge (15.9 fF before). The rest is the sheet's fringe to the ring and the
       substrate, which the bridge trim cancels.
     - Partly in layout, and then by the bridge trim (T1 below).

Bridge trim
-----------

T1 records what the untrimmed layout showed; T2 and T3 are the later round's findings on the
trim.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - serious
     - With the bridge equal to the unit, the extracted Cp_Y of 12.1 fF leaves the main carry at
       +0.33 LSB before mismatch, and the DNL yield is 0.89 on 100 samples (0.875 predicted).
     - The bridge is widened at the unit's length until the whole X-to-Y capacitance is
       (sub array to Y + Cp_Y) / 63 as extracted, 5 grid steps (4.210 um). ``make size`` loops
       size, draw, extract and parasitics until the width settles.
     - dnl_yield in ``signoff run``: 0.94 on 100 samples (doc/sar_core.rst, Linearity); the
       untrimmed run is kept in designs/sar_core/dnl_untrimmed.json; tests/test_trim.py (hand
       formula 63 p / (64 + p), the trim's width, the loop); tests/test_parasitics.py holds
       parasitics.json to the fresh extraction within 0.04 fF.
   * - T2
     - serious
     - LVS cannot see the trim: netgen allows 1 % on a MIM's W and the trim is 0.6 %, so a writer
       that leaves the bridge at the unit still matches.
     - The bridge width of the exported netlist and of the GDS is held to sizing.json within
       0.001 um.
     - tests/test_trim.py (both views, and one grid step off fails); ``make check-layout
       --sizing`` in the faults' clean runs. No file claims that LVS covers it.
   * - T3
     - serious
     - The trim is tuned on sar_dac alone, while in sar_core Y also carries the off purge switch
       and its wiring, about +0.14 LSB at every main carry.
     - ``dolcap parasitics`` takes the cell whose extraction it reads (``--cell``), so the
       extraction of sar_switches with sar_dac, and later of sar_core, enters the trim and the
       weight bench without a change of method.
     - Open: sar_switches and sar_core are not drawn (rows cell:sar_switches, cell:sar_core).
       doc/sar_core.rst says that the trim holds for sar_dac alone.
