Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete failing cases through it. A second
round read the revised plan. Each finding below is fixed in the design, and the last
column names the bench or run that now shows it, or says that it is still pending and
why. Pending items are listed in ``signoff/pending``, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No block produced a pre-search match signal, and the pre-search sense output has
       the opposite polarity. A low-power search for a stored key lost its own hit
       while every missed row precharged its main segment.
     - high
     - ``ml_precharge`` takes ``mlp_miss`` from the pre-search sense and precharges
       ``mlm`` while ``pch_main & ~(lp & mlp_miss)``.
     - Bench ``search`` (row search_typical, low-power group). Bench ``row``, low-power
       search with a pre-search match followed by a main-segment miss, and a
       pre-search miss whose main segment must stay unprecharged.
   * - 2
     - The empty code (1,1) could not be written from a value and care bit, so an
       unused entry matched as all don't-care or held an unknown state.
     - high
     - ``req_clear`` writes (1,1) into bits 11..9 and (0,0) into bits 8..0. The host
       clears every entry without a route.
     - Bench ``search``: 15 routes, one cleared entry (word 9) and a key that hits
       nothing. Bench ``controller`` with a partly filled table, cleared entries and
       unwritten words (row controller_bench). ``make fill-sweep`` from 0 to 16 routes
       (doc/fill_sweep.md).
   * - 3
     - Precharge turned on while the searchlines of the last evaluation were still
       falling, adding 0.07 to 0.45 pJ a search in fast mode only.
     - medium
     - Precharge turn-on is registered on the falling clock edge, half a phase after
       the searchlines fall; turn-off is registered on the rising edge and reaches the
       precharge gates one stage ahead of the searchlines.
     - Bench ``row`` prints ``pch_overlap_ps`` at every corner, held below zero by the
       project's own row precharge_off_first; bench ``search`` measures energy at every
       corner, and bench ``model`` holds the model to it in both modes (rows
       model_energy_fast and model_energy_lp).
   * - 4
     - The global control lines had no driver inside the macro, so their energy never
       reached the ``vdd`` integral.
     - medium
     - ``ctrl_driver`` buffers on ``vdd`` inside ``tcam16x12`` for every global line.
       Every macro input is driven by a kit buffer on a separate logic supply.
     - Bench ``search`` prints ``logic_fast_energy_pj`` and ``logic_lp_energy_pj``
       beside the macro energy. Bench ``model`` books the line drivers from their own
       supplies in the slice run and agrees with the array in both modes.
   * - 5
     - Bridge defaults (1 ns delays and edges, 1 V high level) broke a 2.5 ns evaluate
       phase at 1.2 V.
     - medium
     - Every dac_bridge drives a kit buffer with 50 ps edges to the corner's supply,
       every adc_bridge switches at half the supply with 1 ps of delay, and the
       d_cosim instance's delay is the controller's launch delay, not the 1 ns default.
     - Bench ``search`` at ss_cold and sf_cold (row search_every_corner) and at
       250 MHz (stretch row).
   * - 6
     - ``pch_main`` was high in idle and write cycles, so the first low-power search
       after them found every main segment precharged.
     - medium
     - ``pch_main`` stays low in idle and writes in both modes; fast mode precharges
       ``mlm`` in its own phase 1.
     - Bench ``search`` puts the first low-power search straight after the fast ones,
       and charges the idle cycle of the mode change to the search before it.
   * - 7
     - The priority encoder sat in series with the matchline inside one 2.5 ns cycle.
     - medium
     - ``match`` is captured on the sampling edge and encoded into ``rsp_*`` one cycle
       later.
     - Row controller_setup_slack in bench ``flow``, with the match input delay set from
       the routed launch of ``sl_en`` and the row's pin-to-match delay.
   * - 8
     - CI time sat at its 30-minute aim with no margin.
     - medium
     - The 250 MHz searches run in the same deck as the binding searches; planted
       faults aim at the row bench and the model-only ratio row.
     - ``.ci/run`` prints its wall time and summed CPU time. The model bench runs a short
       full-array sequence with the table preset, and the planted circuit fault for the
       model aims at the typical-only ratio row.

The first review left two points to the designers. The keeper's strength against the
current of a single-bit miss at sf_cold is shown by the project's own row
miss_delay_every_corner, which runs bench ``row`` at all five corners. A reset in the
middle of a write and of a search is in bench ``controller``, whose reset test fails on
any unknown output after reset.

The first cut was reviewed again from its netlists, the row bench's waveforms at tt and
a clean-clone CI run. The findings below were fixed before the row was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Every corner's full-array search run hit the bench's 40-minute limit at about
       240 of 300 ns in a clean-clone CI run, so the verdict was a failure, and the
       command behind ``make typical`` stopped the same way. The deck needed 25 to 36
       CPU minutes a corner alone.
     - high
     - The search deck runs at ``reltol=1e-3`` with KLU and a 200 ps step limit, and
       stops 2 ns after its last result. The row and write benches keep ``reltol=1e-4``
       with KLU, because the looser tolerance moved the precharge overlap towards its
       limit.
     - ``.ci/run`` prints its wall time and the CPU time summed over every run. Each
       bench's time limit is at least twice its measured time. In the clean-clone run of
       commit ff50309 on 8 cores, with the model, random-table, controller and flow
       benches added, the whole run took 1,312 s and 8,737 CPU seconds.
   * - 10
     - The row bench changed key bits on the edge on which ``sl_en_main`` fell. ``sl_4``
       glitched to 1.1 V and a matching main segment dipped to 0.78 V, recovering through
       the keeper for 5 ns, which the array never sees.
     - medium
     - Keys change on the falling clock edge in the middle of precharge, as the
       controller launches them.
     - Bench ``row`` at every corner, rows match_margin, sense_mismatch and the
       project's leakage_mismatch and match_margin_mismatch. At tt ``sl_4`` now stays
       below 2 mV and ``mlm`` above 1.176 V.
   * - 11
     - About 72% of a fast search's energy was paid by both modes. One control driver,
       sized for ``sl_en_main``, drove all six global lines, and the searchline drivers
       took about 450 fJ a search.
     - medium
     - Each global line has its own driver sized for its load, and ``sl_driver`` is
       lighter. On the schematic at tt a fast search fell from 1.681 to 1.560 pJ and a
       low-power search from 1.189 to 1.076 pJ.
     - ``make breakdown`` (energy by block from a split copy of the search deck) and the
       energy table in the README; bench ``search`` and bench ``row`` at every corner.

The seven leaf schematics of the first cut held no wire, only devices with a net label on
every pin. They were redrawn as circuits with symbols, and their netlists hold the same
devices on the same nets apart from the driver sizes above.

The corner crossings beyond the locked corners are in the document Corner crossings.

The first drawing was reviewed from a clean-clone CI run, the row bench's waveforms at tt, ss_cold
and ff_hot, the model bench's search-by-search log and a route-like table kept outside the
project, run through the search bench on the extracted row. Revision B of the plan was then read
by one reviewer who had no part in it. Findings 12 to 20 are fixed in the dense row, except 16,
which was wrong, and 18 and 19, which belong to Revision C.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The first drawing placed each cell's 16 devices as separate PCells at a 10.2 um
       pitch in a 6.51 um row, 4.4 times the plan's cell. Its wiring raised a fast search
       at tt from 1.560 to 2.218 pJ (a searchline carried 1.42 fF a row, ``mlm`` 22.7
       fF), and at ss_cold only 6 of the 8 searches at 250 MHz were right.
     - high
     - ``tcam_cell`` is drawn once in drawn shapes, 4.30 um by 3.77 um, and placed twelve
       times with neighbours mirrored to share their matchline contacts, ties in three
       tie columns and a row that abuts its mirror image on a shared rail. The row is
       259.3 um2. The compare stack is 0.15 um wide.
     - Row row_area of the drawn row's configuration (``match_row.area_um2``, at most
       280) and the wiring that ``make row`` prints; ``make breakdown ROW=drawn`` in the
       README; the 250 MHz stretch row at every corner.
   * - 13
     - On a route-like table with 23% of the words matching in their pre-search segment,
       the low-power ratio of the extracted first drawing was 74.2% at tt and 76.0% at
       ss_cold, at and beyond the specification's limit, while the binding row held on
       the random table.
     - high
     - The searchline and control energy, which both modes pay, was cut by a larger share
       than the match rows: lighter drivers for the shorter lines, the narrower compare
       stack, and a lighter pre-search sense output.
     - The project's row lp_ratio_route_table, the search bench's own low-power over
       fast-mode ratio at every corner, at most 75%. The dense row reaches 75.3 to 75.4% at ss_cold and tt, so the row is unmet and listed in ``signoff/pending``, with three attempts in the document Design failures.
   * - 14
     - The flow's ``match`` input delay held the row's pin-to-``match`` delay as a
       literal, so a slower redrawn row would have left the evaluate loop untimed.
     - medium
     - ``flow/run.py`` reads the row delay from the limit of the project row
       pin_to_match_constraint, which holds the row bench's ``pin_to_match_ns`` at every
       corner, so the two cannot drift apart.
     - Row pin_to_match_constraint (bench ``row``, every corner) and bench ``flow``,
       which prints the ``row_delay_ns`` that it used. The flow was rerun with the new
       row's 1.40 ns, its 1.366 ns at ss_cold rounded up.
   * - 15
     - The model's first fast search read 11 to 12% high at every corner, untraced (2028
       fJ on the model against 1820 fJ on the array at tt).
     - low
     - Two causes, shown group by group in a split copy of the full-array deck. The
       drivers also draw as their lines fall, which the model booked on the rising edge,
       and the preset main segments floated up to 0.2 to 0.35 V as the supply came up.
       The slice run now gives each line its falling share and each word its share as the
       searchlines fall, and the array and the model both start with the main segments
       charged.
     - Bench ``model`` prints every search's error at every corner; the table is in the
       document Model. The first low-power search at ss_cold and sf_cold still reads
       10.2% and 5.6% low, because the model books the whole pre-search recharge at the
       gate edge while at the cold corners part of it falls into the next window
       (document Design failures).
   * - 16
     - The routed launch seemed to be left out of the evaluate loop (0.855 ns of launch
       taken as a pure delay gives 2.94 ns at ss_cold against 2.5 ns).
     - none
     - No fault. The flow's ``match`` input delay counts from the clock port and includes
       that launch, and the capture register's own clock arrival offsets it, so the loop
       is timed as one path.
     - Row controller_setup_slack in bench ``flow``.
   * - 17
     - Holding ``match`` low until evaluation has settled puts the release in the path of
       every hit. A release with the searchline enables saves nothing, and one at a fixed
       edge does not track the corner.
     - medium
     - A replica release was evaluated on the schematic row with the Revision B wiring
       budgets and not built. A hit's ``match`` would follow the pin by about 1.60 ns at
       ss_cold before any margin for mismatch, against about 1.3 ns for 250 MHz, and the
       release line would cost 38 to 63 fJ in both modes while saving at most about 10 fJ
       of a fast search. The glitch stays. The match gates cost 98.8 fJ of a fast search
       and 33.3 fJ of a low-power search on that row at tt.
     - The document Design failures (replica release, figures at five corners);
       search_every_corner and the 250 MHz stretch row.
   * - 18
     - Revision C: a bank left charged by an earlier search would report a false hit in
       low-power mode.
     - high
     - Planned: the match gate of bank k also takes bank k-1's registered match. Revision
       C is not built.
     - Not built yet. A two-bank model and slice run with the two searches in both modes
       will cover it.
   * - 19
     - Revision C: 2 + 2K phases lower the low-power search rate with every bank.
     - medium
     - Planned: the banks are pipelined behind the registered match. Revision C is not
       built.
     - Not built yet. The controller testbench at K = 3 will count the cycles between
       accepted searches.
   * - 20
     - Revision B's energy table showed the low-power ratio falling while its text said
       that it rises, and it set the ``mlm`` wiring budget below what the row length
       allows.
     - low
     - The budgets were restated with the common part cut by the larger share and ``mlm``
       set from the row length (12 fF). The glitch stays, so no release line is added to
       the control group.
     - ``make breakdown ROW=drawn`` on the dense row (README), bench ``random_table`` and
       row lp_ratio_route_table.

The dense row was reviewed from a clean-clone CI run at d02f7af, the row bench's waveforms at tt,
ss_cold and ff_hot, the model's characterised parameters at tt, a route-like table run through the
search bench at three corners, seven random tables of other seeds on the model, and search-deck
reruns at sf_cold and fs_hot under seven solver settings.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Both full-array decks stopped on "timestep too small" on the dense row at
       ``reltol=1e-3`` as the searchlines rose: the search deck at sf_cold and fs_hot,
       the model bench's array at fs_hot, and a route-like table at tt.
     - high
     - The decks keep the ``trtol`` of 1 that ngspice sets for a deck with XSPICE parts,
       at ``reltol=1e-3``, where they had set it back to 7. The characterisation slice,
       which has no XSPICE part, sets ``trtol=1`` itself. Both agree with
       ``reltol=1e-4`` within 0.5%. The controller's clock moved to the event domain,
       which took back a part of the run time.
     - search_every_corner, model_energy_fast and model_energy_lp at every corner in CI;
       the bench's table and the second route table (``make corners
       CASES=tests/cases/route_table.txt``) at all five corners, and runs at
       ``reltol=1e-4`` at tt and sf_cold (README).
   * - 22
     - Rows that the design had met stood in the pending list while their runs stopped,
       so CI stayed green with the macro not signed off.
     - high
     - The five rows were met again and left the list. A row once met is never listed as
       open.
     - CI's own ``signoff run`` on signoff/tcam.toml.
   * - 23
     - Low-power mode saved less on the dense row. A word that missed in its pre-search
       segment cost 6.9 fJ more at tt in low-power mode than in fast mode.
     - medium
     - ``make row-split`` splits one word's miss by device group. Most of the extra came
       from the low-power gating node of the main precharge, which charged on every
       low-power miss and coupled 0.58 fF to the sense output that swings the other way.
       Narrower, reordered gating devices and a track step cut the extra to 4.5 fJ.
     - ``make row-split`` (document Drawn match row); row lp_ratio_route_table at every
       corner; the second route table's ratio in the README.
   * - 24
     - The corner crossings still held runs of the first drawing.
     - medium
     - ``make crossings`` was rerun on the dense row.
     - Document Corner crossings.
   * - 25
     - The row bench's operating point converged only through ngspice's transient
       fallback in one mismatch sample, and at the locked corners the main segment was
       still settling at the first search.
     - low
     - The main segment starts charged and is held through the operating point, and the
       bench prints the largest drift of the row's nodes before the first search. Its 40
       mismatch samples at ss_cold then showed pin-to-``match`` up to 1.50 ns against the
       flow's 1.40 ns, so the flow's constraint now takes 1.55 ns, held by the project
       row pin_to_match_mismatch.
     - Bench ``row`` (``settle_drift_mv``) and rows pin_to_match_constraint and
       pin_to_match_mismatch; bench ``flow``.
   * - 26
     - The 250 MHz stretch row and the ``match`` timing carried no condition. With
       mismatch at ss_cold, or 60 fF on ``match``, a miss read as a hit.
     - medium
     - README and datasheet state both conditions.
     - No bench.

Findings P1 and P2 came from the project's own runs of the first cut. The controller's routed
timing and the model were reviewed once they ran, from the flow's timing reports and the model
bench's search-by-search log (findings P3 and P4). They carry a P so that they stay apart from
the numbers of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - No bench overwrote a latch that held the opposite value, so a cell too weak to
       flip at sf_cold would pass every search row from a metastable start.
     - high
     - The search bench presets every latch through initial conditions to the
       complement of the bit about to be written, at every corner, and reads every
       stored bit back after the last search.
     - Bench ``search`` at every corner, through the project's own rows
       write_over_opposite (``stored_bits_wrong``) and preset_opposite
       (``preset_bits_wrong``), both at most 0.
   * - P2
     - The controller's clock-to-output delay was missing from both the cosimulation and
       the flow's ``match`` input delay, so a 1.45 ns miss could pass both and still
       fail in silicon at 200 MHz.
     - medium
     - The d_cosim instance of the search bench delays every controller output by the
       share of the evaluate cycle that the routed controller takes at slow (582 ps),
       less what the bench's own dac bridge and kit buffers take (244 ps at ss_cold):
       338 ps. Before the flow was built it was 550 ps, from a kit register and buffer.
     - Bench ``search`` at ss_cold. Bench ``flow`` sets the ``match`` input delay to the
       routed slow-corner launch of ``sl_en_*`` plus the row bench's pin-to-``match``
       delay at ss_cold, and prints ``cosim_launch_ns``.
   * - P3
     - The routed controller's precharge turn-off reached its pins up to 0.21 ns after
       the earliest searchline enable at the flow's slow corner with a 5% derate, while
       the macro kept the precharge off only 28 to 83 ps ahead of the searchlines with
       the pins switching together. The cosimulation delays every output alike and
       could not show it.
     - high
     - ``pch_pre_driver`` and ``pch_main_driver`` also take their segment's searchline
       enable, so the enable releases the precharge one or two stages from the pin.
     - Bench ``row`` lags both precharge pins 0.25 ns behind the enables at every
       corner (row precharge_off_first). Bench ``flow`` prints ``precharge_skew_ns``
       at both of its corners.
   * - P4
     - The model booked a precharge's energy when its delay had passed, in the next
       phase, so the searches on either side of a mode change read 15.6% low and 23.2%
       high against the array, while the mean of each mode agreed.
     - medium
     - The model books the energy at the gate edge and changes the segment's state after
       the delay.
     - Bench ``model`` prints every search's error at every corner.
