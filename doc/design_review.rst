Design review findings
======================

The plan was reviewed once before any design work; the second review of the plan added one case
(issue 5), and later rounds took up the bridge trim, the comparator with the assembled core, the
8T buffer and the gm/ID tables across the models' width bins. The findings of the sampling path,
the preamplifier, the latch, the comparator's chain and the assembled core came up during the
design work. Each finding is listed with its severity, the failing case in
short, the fix or the reason for none, and the test or run that covers it. A finding whose part is
not built yet names where it stands open.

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
     - Every device on X and Y takes its length from the off current that ``dolcap switch-tables``
       sweeps at each corner (tables/switch_leakage.csv); the input gate is the shortest pair that
       holds 0.1 LSB over the hold at ff_hot, and X is purged to VCM.
     - hold row in ``signoff run`` on the extracted sar_dac and sar_switches; fault
       input_gate_short (a 1 um nfet) must fail it; tests/test_switches.py (I t / C by hand, one
       grid step shorter misses).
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
     - sar_dac labels X and Y in its own top cell. The sar_core top cell labels X and Y on their
       met4 straps, and both outputs of each preamplifier and the latch's inputs where
       sar_comparator labels them (dolcap/write/corelayout.py).
     - tests/test_corelayout.py (every port and probe labelled once); lvs of sar_core. The kick
       bench at X on sar_core is not built (row sar_core:spec:kickback).
   * - 7
     - serious
     - The .noise case reads NaN through fully-on nfet drivers.
     - The static case runs on the extracted sar_dac with its bit lines on the bench's sources and
       kit resistors (res_high_po) into X and Y; the tool computes k T [C^-1]_XX from the
       capacitance that the run itself reports.
     - ktc_noise row in ``signoff run``; tests/test_noisebench.py (a two-capacitor network
       against a hand-solved inverse).
   * - 8
     - serious
     - Sequencer levels fixed at 3.3 V leave switches leaking at 3.6 V.
     - The benches of the sampling path drive every control at {vdd}. The power bench drives
       sar_core from rtl/sar_seq.v through d_cosim, with dac_bridge outputs at {vdd} and the
       adc_bridge threshold at {vdd}/2.
     - hold, settle and pedestal decks; benches/sar_core/power.sp.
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
     - tests/test_capdac.py (charge model against a scalar recalculation). The power bench reads
       101 nW from VREFP at tt (signoff run of 2026-12-25 on commit 71ec989) against the 62.5 nW
       of the DAC's charge model, which counts the plates' charge only, not the bit lines' own
       capacitance or the current through a driver pair while both conduct; the difference was
       not split further. The row core_power holds the whole against the prediction.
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
     - In plain ngspice, an offset search that steps with alterparam must reset the deck, and with
       no seed in the deck the reset draws the ``agauss`` terms again, so the search follows
       several comparators. The finding came from plain ngspice runs, not from signoff. On
       2026-12-25, ``ngspice -b tests/cases/ngspice/agauss_reset.sp`` in ngspice 45 (one resistor of
       ``agauss(1k, 100, 1)``, an operating point before and after each of two alterparam and
       reset steps) gave 1230, 1103 and 876 Ohm, and agauss_reset_seeded.sp, the same deck with
       ``.option seed=1``, gave 886 Ohm three times.
     - None in the bench, if signoff does what its manual says (``signoff help spec``, on decks): a
       run is one sample and keeps its mismatch across alterparam and reset. A trim search under
       signoff may therefore step the input with alter or with alterparam and reset. No search has
       run under signoff yet.
     - Open, issue 16 (the offset bench and its trim search), row sar_core:spec:offset* in
       signoff/pending.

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
     - ``dolcap parasitics sar`` reads the extraction of sar_core, which holds the switches'
       wiring, and runs an AC bench (benches/sar_core/offcap.sp) on the extracted sar_switches
       with every switch open; the trim adds that capacitance less the cell's wiring, the
       junctions, to Cp_X and Cp_Y. The weight bench runs on the extracted sar_core.
     - designs/sar_core/parasitics.json (switches section), tests/test_parasitics.py,
       tests/test_switches.py, the row dnl_yield.

Sampling path findings
----------------------

These came up while sar_switches was sized and its benches were written. The runs named
"outside signoff" were ngspice runs of the same decks on the extracted sar_dac with the
schematic netlist of sar_switches, before the layout existed.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - serious
     - The floor of about 1.8 pA a device at ff_hot and 1.8 V, which length cannot remove, is
       ngspice's gmin (1e-12 S) across each junction. The models' own junction current there is
       78 fA for the 0.11 um2 drain of an nfet and 5.6 fA for a pfet's, and below the 1.8 fA that
       a gmin of 1e-15 S passes at the cold corners. In the settle bench the default gmin pulled X
       up by 4.5 uV/us near VREFN (0.07 LSB at every corner, ss_cold included, outside signoff).
     - tables/switch_leakage.csv gives the junction at gmin = 1e-15 S and, apart, what the default
       gmin adds. The benches on floating nodes set gmin = 1e-15 S. The sizing holds the droop
       with the default gmin counted as leakage, an upper bound.
     - tests/test_switches.py (gmin counted only where asked); settle row 0.0014 LSB at most in
       ``signoff run``.
   * - S2
     - serious
     - An isolation gate 4 um long moves X by its channel charge when it closes at the start of
       conversion: 0.80 to 0.84 LSB of residual at the MSB decision over the corners (outside
       signoff, comparator input floating). At the minimum length the gate leaks 121 pA at
       ff_hot while it is open, so a comparator input held at VCM pulls X by 0.25 LSB within
       4 us of the input gate opening (first sample bench in ``signoff run``, 0.306 LSB).
     - The isolation gate is drawn at the minimum length, because it is on through the hold. The
       sample bench holds the comparator input at VCM through a bench switch and closes the
       isolation gate 0.1 us after the input gate opens, as the timing does; the sequencer must
       keep that gap under 0.5 us (0.03 LSB).
     - sample bench prints decision_residual_lsb beside the pedestal row's figure;
       tests/test_sequencer.py holds the sequencer's gap from sizing.json at 0.1 us.
   * - S3
     - serious
     - The pedestal's bow depends on how the n and p channel charges offset each other. With
       the n gate at 2.5 um, a p gate of 1, 2 and 4 um gives a worst residual of 0.26, 0.20 and
       0.45 LSB on a lumped X over the corners (``dolcap size sar``, sizing.json
       pedestal_candidates).
     - The sizing runs every pair of lengths that holds the droop on a lumped X at each corner
       and keeps the least worst residual.
     - pedestal row in ``signoff run``; fault input_gate_unbalanced (a 4 um p gate) must fail it;
       designs/sar_core/sizing.json lists every candidate.
   * - S4
     - minor
     - ngspice's meas keeps seven significant digits, so X near 1.8 V reads in steps of 1 uV
       (0.0013 LSB), and a droop read as a difference of two such values came out in those steps.
     - The decks read X through a behavioural probe as its distance from VCM or from the input,
       in mV, and tighten reltol where tens of microvolts are judged.
     - hold, settle and sample decks.
   * - S5
     - minor
     - Returning every bit line to the sampling pattern at once with X floating dragged the MSB
       bit line, held by its minimum pfet, 2.2 V down and X to -0.7 V. The junctions on X opened
       and X lost 176 LSB (outside signoff, ff_hot).
     - The hold bench reads the droop before the return. The sequencer must return the bit lines
       only while RST holds X and Y at VCM.
     - rtl/sar_seq.v returns the bit lines halfway through the purge; tests/test_sequencer.py
       reads them back at the sampling pattern while RST is high.
   * - S6
     - minor
     - The droop was predicted on the typical MIM capacitance, 21 % under the hold bench at
       ff_hot, where the low capacitance corner has 0.85 of it.
     - The sizing scales the capacitance matrix by each corner's MIM capacitance of the drawn
       unit, from the kit's hh and ll sections.
     - designs/sar_core/sizing.json (mim_scale); doc/sar_core.rst puts the prediction beside the
       hold bench.
   * - S7
     - serious
     - The first leakage tables gave the diffusions' area and perimeter in m2 and m. The kit's
       transistor subcircuits take um2 and um, as Magic and xschem write them, so the junction
       currents came out a million times too small, and the four n drains on X, each leaking
       78 fA more than a p drain at 85 C, were missing. The hold bench read 0.0196 LSB at ss_hot
       against 0.0087 predicted.
     - dolcap/switchtables.py writes ad and pd in um2 and um; the prediction at ss_hot is now
       0.0207 LSB.
     - tests/test_switchtables.py (a table row's channel and junction current against a deck with
       Magic's units).
   * - S8
     - minor
     - The hold current took the purge gate's larger channel everywhere, and a repair proposed to add
       its n and p channels. A second simulation of the committed purge gate alone at ff_hot (X at
       either rail, VCM at VDD/2, bodies on sources of their own) gives 0.1491 pA with X at 0 V, the
       nfet's table figure within 0.01 %, and 0.0963 pA with X at VDD, the pfet's, and never the
       0.245 pA sum: only the device whose source sits at X's rail is at the table's bias, the
       other is VDD/2 past off.
     - hold_currents counts the purge nfet at VREFN, the purge pfet at VREFP and the larger of the
       two at mid-scale, as the input gate already did. The worst droop stays 0.083 LSB at ff_hot
       (VREFN); the net current of the VREFP case at ff_hot moves from -0.132 to -0.185 pA.
     - tests/test_switches.py (equal channels, where a sum would double the current; unequal
       channels in both orders; the ngspice op of the gate against the leakage table within 5 %).

Preamplifier findings
---------------------

These came up while sar_preamp was sized from the gm/ID tables. The runs named "outside
signoff" were ngspice runs of benches/sar_core/preamp.sp on the schematic netlist of sar_preamp.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - P1
     - serious
     - Diode loads alone give a gain of about 4.5 at the current that the power budget leaves
       (gm/ID of an 8 um pfet load 3.3 to 4.6 at 0.2 uA), against 9.8 needed at ff_hot.
     - Each output also carries cross-coupled pfets that cancel part of the diode's
       conductance.
     - The area minimum's gain at every corner in designs/sar_core/sizing.json; the preamp bench.
   * - P2
     - serious
     - With the cross-coupled pfet drawn narrower than the diode (0.42 against 0.7 um), the
       narrow-width effect gave it 14 % more current per um, the feedback 0.65 instead of 0.6,
       and a gain 30 % over the prediction from the tables at W = 1 um (outside signoff, tt).
     - The loads are units of one size, three diode units and two cross-coupled units on each
       output, so the feedback is two thirds by construction.
     - tests/test_preamp.py (units and their connections); the preamp bench against the
       prediction at every corner.
   * - P3
     - minor
     - The kit's nfet gm/ID is not monotonic in weak inversion, so a lookup by gm/ID can land on
       either side of its peak.
     - The optimiser interpolates each curve by ID/W, which rises with VGS everywhere above the
       subthreshold floor.
     - tests/test_optimise.py (a table point read back), tests/test_gmid.py.
   * - P4
     - serious
     - The first benchmark read the tables at W = 1 um and gave the ngspice side one device as wide
       as all the fingers of a group (4.5 um for the quad's side). The gain constraint binds where
       the input's gm/ID is nearly flat, so 2 to 3 % of gm/ID moved the input width by a third: the
       two areas came out 9.4 % apart (``dolcap benchmark preamp`` outside CI, 653 s against
       0.031 s).
     - The gm/ID tables are swept at W = 0.42, 1 and 2.5 um, and both models read each finger or unit
       as drawn, interpolating in log W between the tables either side of it.
     - tests/test_optimise.py (a table read between two widths). The second benchmark's ngspice
       search did not converge (1287 evaluations, its last point misses a budget); P5 gives why.
   * - P5
     - serious
     - The benchmark's deck wrote each width with six significant digits, and SLSQP's own
       finite-difference step (1.5e-8 in log10 of a size) is far below that, so the ngspice search
       saw no slope in either width and ended after 1287 evaluations at a point that misses a
       budget (second benchmark, 3,067 s). Written with twelve digits, a step of 3e-8 still moved
       the gain by about as much as ngspice's solution noise (3e-9 of it, with either sign).
     - The deck writes widths with twelve significant digits, and both of the benchmark's searches
       take a finite-difference step of 1e-4 in log10 of each size. The sizing's own search on the
       tables keeps scipy's step.
     - tests/test_benchmark.py (a step reaches the netlist; the ngspice sweep against the tables at
       W = 1 um); tests/test_optimise.py (the longer step on the tables ends at the sizing's
       minimum). The third benchmark: both searches end feasible, 0.02 % apart in area
       (designs/sar_core/preamp_benchmark.json, doc/budget.rst).
   * - P6
     - serious
     - The table model clamped a finger outside the swept widths to the nearest table, and the
       search bound the widths at 10 um against a widest table of 2.5 um. The sized input finger
       was 2.515 um, read as 2.5 um. A second simulation of an nfet_g5v0d10v5 finger of 5 um at
       L = 1 um, at three corners, put the clamped gds more than a factor of 2 from the model and
       gm about 3 % off (review of the landed work).
     - The table model refuses a width outside the swept ones, a length without a table and an
       ID/W beyond a curve, with one line naming the device and the range. A W = 5 um table is
       swept, and the search bounds every width to 0.42 to 5 um. The input finger came out at
       2.51 um, between the 2.5 and 5 um tables; the fourth benchmark's two areas are 0.0035 %
       apart.
     - tests/test_optimise.py (a finger one grid step past either end, lengths and densities
       outside, the drawn fingers inside the tables, a 1.6 um finger at tt and the drawn input
       finger at ff_hot against ngspice sweeps of their own).

Tables across the model bins
----------------------------

W1 is finding T1 of the design review's later round on the gm/ID tables across the models' width
bins. W2 and W3 came up while it was fixed. The probe figures are ngspice sweeps at tt, L = 2 and
8 um, ID/W from 1e-9 to 2e-7 A/um, of fingers of their own, against the table model before and
after the fix (a script outside CI, not committed).

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - serious
     - The 5 V models are binned at W = 0.75, 1 and 3 um (the nfet also at 5 um), each bin on a line
       of its own in 1/W, and the tables sat at 0.42, 1, 2.5 and 5 um, so a finger between two
       tables was read across a bend or a step. Worst error in gds: 80 % at an nfet of 0.6 um,
       26 % at 0.875 um, 11 % at 3.5 um; a pfet of 0.6 um 15 % in gds and 3.3 % in gm.
     - The bin edges are read from the wmin and wmax of the models' .model lines. Every bin has a
       table at both ends, and ``dolcap table-widths`` adds the middle in 1/W of any pair of tables
       between which a probe misses a tolerance, at every corner (tables/widths.json, 30 tables).
       The table model reads a finger only between two tables of its own bin, in 1/W, and gm and
       gds in log along each curve. After the fix the same fingers read within 3.7 % in gds (nfet,
       0.6 um), 1.7 % (nfet, 3.5 um) and 0.5 % in gm. The preamplifier's input finger moved from
       2.51 to 2.655 um and its tail from 0.67 to 0.65 um; its area from 118.48 to 120.06 um2.
       The benchmark with ngspice in the loop ends 1.4 % smaller (118.26 against 119.97 um2), because
       the gain binds where it is nearly flat in the input width and the tables read the pair's gm
       0.25 % low there, well inside the tolerance (doc/budget.rst); this stays as it is.
       Probes outside CI (not committed) also showed: the nfet's pclm in the bin from 0.75 to 1 um
       falls through zero at L = 2 um, and ngspice stops with "Pclm is not positive" for a finger of
       0.7525 um at ss_cold, off the drawing grid; and every other point of the old 10 mV tables,
       read with gm and gds in log, stays within 0.32 % in gm, 0.23 % in gds and 0.26 mV of the full
       tables, so a 20 mV step would be harmless but still leave about 10 MB.
     - tests/test_optimise.py (a finger in the middle of every pair of tables, one grid step either
       side of every edge, the edge itself and the 3.5 um nfet against sweeps of their own; a finger
       between tables of two bins refused on a copy of the width list; the tail read at its own
       width); tests/test_tablewidths.py (the refinement on made-up curves, and one listed miss: a
       bump narrower than the probes' spacing is not seen).
   * - W2
     - minor
     - The review took a finger on an edge to belong to the upper bin. ngspice here computes a
       finger on an edge, and up to 0.5 nm above it, with the lower bin's parameters, at every
       corner (nfet, L = 2 um: gds at 1.0005 um equals that at 1 um, at 1.001 um it is 9 % higher at
       ss_cold). A lower bin's top table one grid step below the edge would have left the edge
       itself read from the wrong bin.
     - A bin holds its top edge, and its bottom table sits one grid step above the edge below.
     - tests/test_optimise.py (the rule against an ngspice sweep at 0.995, 1, 1.0005 and 1.001 um,
       and the bin of each finger on and beside every edge).
   * - W3
     - minor
     - A probe deck of 190 fingers (1520 saved vectors) came back from ngspice with every point of
       the DC sweep equal to the last one, and no error.
     - A table deck holds at most 40 fingers, and a sweep whose current does not rise through it
       fails with one line naming the finger.
     - tests/test_gmid.py (a flat sweep fails).

Comparator and assembled core
-----------------------------

These are the findings of the later round on the comparator and the assembled core in the design
review of the plan. The round covered the latch, the AZ chain and its bias, the assembled sar_core,
the sequencer and their benches, and its figures come from ngspice runs of a two-stage copy of
sar_preamp at the datasheet's sizes (bench gains 12.00 at tt, 13.56 at ss_cold and 10.78 at
ff_hot, as in the datasheet). The round graded its findings high and medium. The latch's and the
comparator cell's parts of C1, C2 and C3 are built; the rest is not. The fix column gives the change that
the plan now asks for, and the last column the tests and runs, or the issue and the pending row
under which a part stands open.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - XC, preamp 1's input, is joined to X only during CONV and floats through az1 and az2. At tt
       preamp 1's tail node falls from 1.24 V to 0.62 V as the tail powers up and pulls XC down by
       211 mV through the input pair's gate capacitance, so the auto-zero stores about -0.21 V
       (260 LSB). The off isolation gate also leaks 2.1 pA (tt) to 121 pA (ff_hot) toward VIN.
     - Not built. A transmission gate holds XC at VCM from the end of a conversion through az1 and
       az2 and opens just before CONV. The offset bench drives XC through the isolation gate from
       X's capacitance, with an input sampled before az1, so that this gate is exercised.
     - Built: sar_comparator holds XC at VCM through a transmission gate (MXCN, MXCP) while CONV is
       low, drawn and through LVS. benches/sar_core/offset.sp holds X at 0.1 VDD through az1 and az2
       and joins it to XC through the extracted isolation gate of sar_switches at CONV, and the rows
       offset and offset_sigma hold the 50 samples (doc/sar_core.rst, Offset after auto-zero). The
       droop at X over the hold, with every device on X, is held by the row hold.
   * - C2
     - medium
     - Each 49.4 fF AZ capacitor drives a gate of about 41 fF with its Miller term, so a1 = 0.55 and
       the gain from XC to the latch's inputs is 65.5 at tt and 53.9 at ff_hot, against the 95.6
       that the budget assumes. The latch's 3.5-sigma term becomes 0.33 LSB at tt (budget 0.25)
       and the offset row's margin 1.09. The preamp bench reads each stage's own output and cannot
       see this.
     - Not built. The budgets and the sizes take the gain as A1 a1 A2 a2, with the next input's
       capacitance and the latch's. A comparator bench measures the gain from XC to the latch's
       inputs, and the prediction is held to it.
     - Built for the latch: its sizing takes the smallest input as 0.5 LSB at 3 V times A1 a1 A2 a2,
       with a1 from the tables' gate and Miller capacitance of preamp 2's input and a2 from the
       latch's own gate capacitance (designs/sar_core/sizing.json, latch.chain: 74.7 at tt, 57.9 at
       ff_hot), and the kick bench measures the gain from XC to the latch's inputs in its own run
       (70.6 at tt, 55.1 at ff_hot on the extracted cells, signoff run of 2026-12-25). The comparator's
       prediction takes a1 and a2 with the corner's MIM capacitance, the latch's input capacitance in
       reset and the extracted wiring by role, and the project row comparator_gain holds it to the
       extracted sar_comparator within the locked 15 % (tests/test_comparator.py, the coupling by
       hand and the wiring by role; worst ratio 0.235, 3.5 % at ss_hot, signoff run of
       2026-12-25). The sizes come from one minimum over the whole chain (K4 below).
   * - C3
     - medium
     - The latch's inputs are the far plates of C_AZ2 and float after az2. A charge of 3 fC put
       onto one of them gives 81 mV there but 38.6 mV at preamp 2's output, which recovers in 3 us
       while the latch input still holds 49.7 mV. Read at the preamp output and divided by A1 A2,
       kickback_latch comes out 4.6 times low, so kicks of 13 to 61 mV at the latch input pass and
       latch_no_hold can stay green.
     - Not built. The latch's inputs are labelled in the top cell and probed, the disturbance is
       divided by the gain from XC to them measured in the same run, and the disturbance left
       after reset is printed beside the peak.
     - Built: benches/sar_core/kickback.sp reads the far plates of C_AZ2 at the labels LP and LN
       of sar_comparator inside the extracted sar_core, which labels them in its top cell too, and
       divides by the gain measured in the same run, with the part left at the end of the cycle
       beside it, and reads X for the row kickback (tests/test_latch.py, the figures by hand and
       just past the rows; doc/sar_core.rst, sar_latch Kick and Kick at X). latch_no_hold stays a
       listed miss (see L3 below).

The round did not work through the carry bench's CPU time (row sar_core:spec:carry_codes*) or the
power row (issue 17, row sar_core:spec:power*), so these stand open without a finding. Whether
az_switch_open is caught is answered by the offset bench: with MAZ1P held open, preamp 2's positive
input keeps what it held with the tails off, and the comparator decides one way over the whole
span of 32 LSB, which fails the row offset in every sample. It dropped two cases: the
trim search, on signoff's manual (see 2.1 above), and the AZ switch at ss_cold, which it found
well on (about 24 kOhm).

Latch findings
--------------

These came up while sar_latch was sized and drawn. The figures of the failing cases of L1 and L2
are ngspice transients at tt of earlier versions of the schematic latch, run outside CI and not
committed. The figures after the fixes come from ``dolcap kick-variants`` and the signoff run
named in each row.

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
     - With the input pair's drains held at VSS through reset, as the reference design's text
       keeps them still, the next decision joins them to X and Y at VDD, they share charge only up
       to about 0.3 V and the input pair starts in triode. The first stage then loses the race to
       the second, whose devices' thresholds move the decision 2 to 10 times as much as the input
       pair's, and a 1 mV input was decided the wrong way.
     - M10 and M11 hold P and Q at VDD through reset, apart from X and Y, so that every decision
       starts with the input pair in saturation, and the first-stage tail is long (0.42 by 4 um).
       At the sizes of designs/sar_core/latch_kick.json the input pair set 4.82 of the 4.98 mV
       predicted, and the latch without M10 and M11 still decided a 1 mV input the wrong way; at
       the chain minimum's sizes it sets 3.52 of the 3.85 mV predicted (sizing.json, latch.offset).
     - designs/sar_core/latch_kick.json (offset of both latches at the earlier sizes); the row
       latch_offset, 4.24 mV over 50 samples against its 4.6 mV (signoff run of 2026-12-25).
   * - L2
     - minor
     - At ngspice's default reltol of 1e-3 and a 0.2 ns step, a latch fed 0.8 mV decided the
       wrong way, and the decision turned with the step size.
     - Every latch deck sets reltol to 1e-4, which gave the same decisions and kicks as a 0.02 ns
       step.
     - The sizing's decks, benches/sar_core/latch_offset.sp and kickback.sp.
   * - L3
     - medium
     - latch_no_hold must fail kickback_latch. With the kick bench on the extracted sar_core, the
       latch without M10 and M11 kicks 0.074 to 0.111 LSB at the five corners against 0.089 to
       0.116 LSB with them, both under the row's 0.25 LSB, so the row stays green; on the bench of
       sar_comparator alone the figures were 0.077 to 0.108 and 0.091 to 0.122 LSB. On the first
       bench, of two extracted preamplifiers, kit MIM capacitors and the extracted latch, the same
       fault decided both the +0.1 and the -0.1 LSB inputs high at every corner and gave no figure,
       which signoff counts as no catch either.
     - None: the design is not weakened to catch it. The fault stands as a listed miss with both
       figures.
     - signoff/pending, row sar_core:faults:latch_no_hold (signoff runs of 2026-12-25).

Comparator chain findings
-------------------------

These came up while the comparator's chain was sized as one minimum and held against the extracted
sar_comparator. The failing cases are signoff runs and sizing runs of 2026-12-25 at earlier states
of the sizing, not committed; the figures after the fixes are from the signoff run of 2026-12-25
named in doc/sar_core.rst, section sar_comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - K1
     - serious
     - The gm/ID tables were swept with source and body joined. The input pair's source sits about
       1 V above the body, so the tables read its gm 8.2 % low at ff_cold (2.719 against
       2.962 uS from ngspice at the drawn finger), and the predicted chain gain missed the
       extracted cell's: comparator_gain failed at 1.198 (at most 1).
     - The nfet tables are swept at VSB of 0, 0.4, 0.8 and 1.2 V, and every read of the input pair
       interpolates at the pair's own VSB from the tail's drain voltage. A VSB past 1.2 V is refused
       and counted, never clipped.
     - tests/test_optimise.py, test_drawn_input_finger_against_ngspice and
       test_the_body_is_read_between_the_swept_voltages_and_refused_past_them; the row
       comparator_gain, worst ratio 0.235 (3.5 % at ss_hot).
   * - K2
     - serious
     - The noise prediction held thermal noise only. The bench integrates from 2 kHz, where the
       input pair's 1/f noise is larger than its thermal noise, so comparator_noise came out 1.30
       to 1.78 across the corners (at most 1).
     - A flicker table (tables/flicker.csv, ``dolcap flicker-table``) fits a 1/f law to each
       device's .noise density at the ends of every width bin and length, and the chain's noise
       integrates that law from 2 kHz up through both poles, the second stage's divided by the first
       stage's gain.
     - tests/test_flicker.py (a made-up law, a log with a missing point, a finger inside a bin
       against ngspice); tests/test_comparator.py, test_the_chain_noise_adds_the_1_over_f_part; the
       row comparator_noise, worst ratio 0.124 (3.1 % at ff_hot).
   * - K3
     - serious
     - At C_AZ of 5.385 um the first AZ switch's wire ran under a met2 riser of the preamplifier
       above it, and LVS found I2P shorted to IBIAS.
     - The AZ switches are placed outside the riser lanes of the cell above them, for every C_AZ.
     - tests/test_comparatorlayout.py, test_no_switch_wire_lies_under_a_riser_of_the_cell_above;
       lvs of sar_comparator.
   * - K4
     - medium
     - The preamplifier was sized alone against its own gain and noise, and the latch afterwards
       to what that gain could divide. The chain's gain at tt was 51.1, the latch's target 5.0 mV
       and the counted area about 281 um2, with no trade of the preamplifier's current against the
       latch's offset.
     - One SLSQP minimum over the input and load widths, the tail current, C_AZ and the latch's
       input finger, against the chain's offset, kick, noise, settling and current at every corner,
       with the latch's laws read again from ngspice at each pass (dolcap/chainsizing.py). The
       chain's gain at tt is now 74.7, the latch's target 3.85 mV and the counted area 264.7 um2.
       The DAC and the core's wiring are not in the minimum yet.
     - tests/test_chainsizing.py (a made-up two-constraint problem, an infeasible budget, the worst
       corner in both orders, a failed pair of lengths counted); the rows comparator_gain,
       comparator_noise and latch_offset; signoff/pending, row dolcap:area_minimum.

Assembled core findings
-----------------------

These came up while sar_core was drawn and run under the sequencer. The failing cases of A1 to A3
are runs of 2026-12-25 on the working tree, not committed; that of A4 is ``signoff sim
signoff/sar_core.toml dnl --corner tt --samples 100`` on 2026-12-26 with the weight bench on
sar_core, before the plate was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - A1
     - serious
     - With the sequencer's Verilog at a 1 ps precision, ngspice stepped back 1.4 ns past the CONV
       event that the Icarus shim had already run, and the shim printed "Error: time reversal",
       which voids the power row's run; at 50 ns steps the step back was 14 ns.
     - rtl/sar_seq.v counts in 10 ns units, the phases are written in them, and the power bench
       steps at most 10 ns, so that a step back stays within one unit, which the shim accepts.
     - the rows power and core_power; tests/test_sequencer.py (a phase off the unit fails).
   * - A2
     - medium
     - The kick bench on sar_core sampled VIN at VCM + 0.5 LSB, and at tt and ss the first
       decision went low: the end of sampling and the isolation gate's closing had moved X by 0.5
       to 0.8 LSB (finding S2), so the kick was read near a wrong or slow decision.
     - A first pass of the bench reads how far X moved by the decision, and the second samples
       an input shifted back by that much, so that X sits 0.1 LSB from VCM in each core.
     - benches/sar_core/kickback.sp; the rows kickback and kickback_latch.
   * - A3
     - minor
     - The sequencer's test was to show that a comparator of the wrong sense gives the complement
       of the code. With every decision wrong, X moves away from VCM at each step, and the code
       runs to 0 or 4095 instead.
     - The test asserts the far end and that it differs from the right code.
     - tests/test_sequencer.py, test_a_comparator_of_the_wrong_sense_is_caught.
   * - A4
     - serious
     - X's strap in sar_core coupled each main bit line to X alike; dnl_yield missed at tt.
     - A VSS met3 plate shields the main buses; the trim reads sar_core's extraction.
     - The row dnl_yield; tests/test_corelayout.py.

8T buffer
---------

These are the findings of the later round on the 8T buffer in the design review of the plan. Its
figures come from ngspice runs of a schematic 8T cell with every device at 0.42 um by 0.15 um, the
least-area cell under logic rules, which meets write_trip at every locked corner (lowest 0.545 V at
ss_cold). The round graded its findings high and medium. The fix column gives the change that the
plan now asks for. No part of sram8t is built yet, no issue for it is open, and none of these
findings is fixed or has a test. Each stands open under the pending rows named in the last
column.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - M1
     - high
     - The access devices are already at 0.42 um, the logic-rule minimum and the smallest
       nfet_01v8 model bin, so write_access_shrunk cannot be a narrower device. A patch at 0.30 um
       voids the run ("could not find a valid modelname") and breaks DRC, and the row would fail by
       a simulator error that proves nothing. Lengthened to 0.6 um the cell still writes at every
       corner (lowest trip 0.225 V), and at 1.0 um it fails at ff_hot (-0.04 V) and fs_hot
       (-0.08 V) only.
     - Not built. The fault's patch lengthens the write access devices (about 1.5 um at 0.42 um
       wide) and is expected to fail the pattern row at ff_hot and fs_hot, by bit errors from a
       completed run only.
     - Open, rows sram8t:faults:write_access_shrunk and sram8t:spec:pattern*.
   * - M2
     - medium
     - The hardest write corner is not locked. The trip is 0.449 V at fs, 1.62 V and -40 C, and
       0.441 V at 85 C (1.47 times the 0.30 V limit), against 0.545 V at ss_cold, the lowest of the
       locked corners. In sky130, sf is slow n and fast p, the easier write.
     - Not built. A project row holds write.trip_v at vdd = 1.62 V at every corner, and fs at
       1.62 V and -40 C goes into the crossing runs.
     - Open, rows crossings:* and sram8t:spec:write_trip*. The project row is not written yet.
   * - M3
     - high
     - A schematic 16 x 12 array costs about 9 CPU-s a 50 ns cycle. The listed pattern is 208
       cycles, 31 CPU-min a corner and about 310 CPU-min with the fault's run, against 90 CPU-min
       for the whole of CI.
     - Not built. The pattern bench runs an extracted 16 x 2 array, which the specification allows
       as a trimmed array, so that each read bit line keeps 15 unselected cells. That is about
       2 CPU-min a corner, and its time goes into doc/budget.rst.
     - Open, rows sram8t:spec:pattern* and cell:sram8t_array.

The round dropped read-port leakage: 15 unselected cells at 15 pA move a 10 fF read bit line by
about 1.1 mV in 50 ns. It did not run hold SNM, retention, any Monte Carlo (write trip at fs and
1.62 V is the narrowest), an extracted array or the rule-minimum cell area. These stand open under
the rows sram8t:spec:hold_snm*, sram8t:spec:retention*, sram8t:spec:write_trip*, cell:sram8t_cell,
cell:sram8t_array and stretch:sram8t:bitcell_area.
