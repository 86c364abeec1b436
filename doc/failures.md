# Design failures

Each entry is a failure met while building the macro, with its cause and the fix now in the design.

## Full-array operating point took minutes and hung at sf_cold

The search bench first solved an operating point with every latch preset through `.ic`. ngspice fell back to dynamic gmin stepping on the 4,000 PSP devices, which took about 2.5 minutes at tt and had not finished after 18 CPU minutes at sf_cold. The bench now starts the transient from its initial conditions (`uic`), with reset holding the controller idle while the supply settles. Because a preset upset by that start would hide a write failure, the bench reads every latch again just before the first wordline rises, and the post script reports `preset_bits_wrong` beside `stored_bits_wrong`.

## XSPICE tightened the truncation error of the whole array

With any XSPICE device in the deck, ngspice drops `trtol` from 7 to 1 for the whole circuit. The full array then ran at about 5 to 8 s of CPU per simulated ns. The search bench sets `xtrtol=7`, which restores the analog default while the bridges and the cosimulation keep their own event timing. On the first 30 ns at tt this cut the CPU time from 5.7 to 3.7 s per simulated ns. The searches are busier than the start, and the whole run still took about 30 CPU minutes a corner until its tolerance was loosened (see below).

## The cosimulation shim passes at most 32 bits per port

A 58-bit output port on the cosimulated top hung ngspice at the first output change. The top now has two output ports (26 and 32 bits), which d_cosim joins most significant bit first, so the deck still lists the 58 outputs as one vector.

## `we` loaded one kit buffer with twelve gates

The plan buffered five global lines inside the macro but not `we`, so the write enable presented twelve write-driver inputs and 12 fF of wire to the outside. A sixth `ctrl_driver` now buffers `we` on `vdd`, and each macro input presents about one gate.

## Launch delay and searchline driver over their timing lines

The plan's timing table allows 0.15 ns from the controller register to the macro pin and 0.35 ns from the pin to 50% of `sl` at ss_cold. The slow-corner clock-to-output of a kit register with an output buffer, a 5% derate and a routing allowance is 0.55 ns, and `ctrl_driver` with `sl_driver` takes 0.40 ns. The cosimulation applies the 0.55 ns to every controller output. The evaluate phase still closes, because the pin-to-`match` path is about 1.13 ns at ss_cold against the 1.75 ns analog part of the table; the margin at 250 MHz is smaller and is shown by the 250 MHz stretch row.

## Row bench presets lost in a mismatch sample

The row bench first preset its latches through `.ic` at 1.2 V, above the 1.08 V supply of ss_cold. The operating point then failed in some mismatch samples, and ngspice's transient fallback ignored the initial conditions, so sample 35 started with wrong latch states and read wrong. The bench now presets only `d1` and `d0` at 1 V, sets `.nodeset` on the other latch nodes and the matchlines, and allows more operating-point iterations (`itl1=1000`). None of the 40 samples fell back on the first drawing. On the dense row sample 27 at ff_hot fell back again (see the entry on the main segment's start state below). With the main segment held through the operating point, every run of the row and write benches reaches its operating point through gmin stepping, and the default iteration limit gives the same figures in all 133 runs of CI's corners and samples. The raised limit only spent 3 to 6 s a run on Newton iterations before gmin stepping started, so both benches now keep the default.

## Sense trip from a DC sweep failed under mismatch

A DC sweep of a separate `ml_sense` copy failed to converge in 2 of 40 mismatch samples. The trip is now taken from a slow triangle ramp on that copy, averaging the rising and falling crossings, which agrees with the DC sweep within 0.3 mV at tt and ss_cold.

## Row bench too slow for 40 samples

The first row bench loaded each searchline with 15 separate transistors and used a 20 ps step limit, and took 66 s a run. The load of the other 15 rows is now one 15-finger device per line, with a 50 ps step limit, and a run takes about 18 s.

## Icarus ran ahead of the analog solver at ss_cold

The first cosimulation top applied the controller's 550 ps launch delay inside Verilog. Icarus then advanced to each delayed output on its own, and when ngspice rejected the analog time step that led there and stepped back, Icarus could not follow. At ss_cold this printed five time-reversal errors and voided the run. The launch delay is now the output delay of the d_cosim instance in the deck, which the event queue backs up with the analog solver, and the Verilog top has no delay of its own. The controller's output still reaches the `we` pin 0.64 ns after the clock edge at tt.

## Full-array search over its time limit in CI

At `method=gear reltol=1e-4` and a 50 ps step limit the search bench took 25 to 27.5 CPU minutes a corner on the schematic (36 when first measured), and every corner of a clean-clone CI run hit the bench's 40-minute limit. Side-by-side runs at tt, ss_cold and sf_cold showed that reltol sets the cost and the step limit matters much less: 1524 s at 1e-4, 907 s at 1e-3, 762 s with KLU added and 639 s with a 200 ps step limit, all with 16 of 16 and 8 of 8 right. The deck now sets `reltol=1e-3` itself, the configuration adds KLU, the step limit is 200 ps and the run stops at 297 ns, 2 ns after the last result. Macro energies moved by at most 0.83%. The logic-supply energy reads 4 to 16% higher at 1e-3, evenly over the run, because fewer time points fall on each buffer's current spikes. It is not macro energy and gates nothing.

## A global reltol=1e-3 moved the precharge overlap

With `reltol=1e-3` in the configuration the row bench's precharge overlap moved 7 to 11 ps towards its limit at every corner. Only the search deck loosens the tolerance, and the row and write benches keep 1e-4 with KLU.

## Row bench keys changed on the falling edge of the searchline enable

The row bench changed key bits on the edge on which `sl_en_main` fell. `sl_driver` then glitched `sl_4` to 1.14 V, and the matching main segment dipped to 0.78 V and took 5 ns to recover through the keeper. Keys now change on the falling clock edge in the middle of precharge, as `tcam_ctrl` launches them. `sl_4` stays below 2 mV and `mlm` above 1.176 V at tt.

## Precharge-on pull-down slowed the precharge-off edge

A 0.8 um precharge-on pull-down in the first cut of `pch_pre_driver` loaded the node whose fall sets the precharge-off edge, and cut the overlap margin at ff_hot from -27.2 to -23.1 ps. It was trimmed to 0.5 um (-27.1 ps).

## Searchline path over its timing line

The first cut already missed the 0.35 ns allowed from the pin to 50% of `sl` at ss_cold, with 401 ps in the main segment and 325 ps in the pre-search segment. After the driver sizing it is 394 and 333 ps on the schematic. Restoring the first-cut `sl_driver` and `sl_en_main_driver` on the drawn row gained 2 of the 8 searches at 250 MHz at ss_cold and cost 73 fJ a fast search, so the lighter drivers stay. With the drivers drawn, the searchline driver alone takes 0.324 ns from its enable to `sl` at ss_cold into 16 rows (its own configuration), and the enable driver about 0.12 to 0.15 ns more, so the pin-to-`sl` path stays over its 0.35 ns line by about 0.1 ns. The evaluate loop still closes: pin-to-`match` is 1.372 ns at ss_cold against the 1.40 ns that the flow's constraint holds.

## Matchlines on Metal3 beside the supply rails

The first drawing ran the matchlines on Metal3 between the supply rails. The main segment carried 47 fF of wiring, and the single-bit miss at ss_cold reached 1.53 ns at the drawn sense's output. The matchlines now run on Metal5, reached by via stacks straight above the compare-stack contacts, and the main segment carries 22.7 fF.

## Adjacent searchlines coupled on every search

`sl` and `slb` of a cell first ran side by side on Metal4 above the compare stack and coupled 1.33 fF in every row, which every search charges. They now run 1.2 um apart, stepped aside from their gates on Metal3, and couple 0.57 fF.

## Single-bit misses read as hits at ss_cold on the drawn row

With the main segment at 27 fF of wiring, the search bench at ss_cold returned 12 of 16: the single-bit misses of word 11 (bit 8) and word 1 (bit 0) read as hits in both modes. The waveforms showed the searchline at half supply 1.2 ns after the clock edge and the main segment through the sense trip about 0.85 ns later, so `match` fell just after the capturing edge. The matchline stacks above the compare stacks (22.7 fF) give 16 of 16, while the 250 MHz searches at ss_cold still fail.

## First DRC run of the drawn row

The kit's KLayout deck found substrate-tie Activ and pSD under their minimum area, Metal1 under its minimum area on unconnected contacts, two overlapping poly heads that formed a contact bar, 0.12 um Activ spacing, a pSD notch and 0.045 um via end caps. All were mended in the layout script.

## Row bench of the analog configuration used schematic cells

In a configuration of kind analog every cell that a bench uses must be drawn, kit standard cells included. The row's own bench first used the schematic drivers and a copy of `ml_sense`. It now drives the row with inverters of kit transistors sized as the output stages of `sl_driver` and `ctrl_driver`, and times the miss to the drawn sense's own output.

## Write bench lost its latches on the extracted row

The write bench read its latches in `.control` loops as `v(xdut.xc{$bit}.d1)`. signoff renames the probes of an extracted cell only where they are written out (`xdut.xc11.d1` becomes `xdut.xc11_d1`), so every run on the drawn row stopped with "no such vector". At ss_cold and at 1.32 V on the slow corner the operating point also failed, because the main segment, not precharged while `pch_main` is low, forms a bistable loop with its keeper. The bench now names every latch in full and gives the matchlines and sense outputs a first guess with more operating-point iterations, as the row bench does. It gives 0 bits wrong at every corner, every crossing and over 40 mismatch samples at sf_cold.

## Row and write benches kept the first cut's wire estimates

After the row was drawn, the row bench still loaded each searchline and precharge line with 10 fF for the other 15 rows, and the write bench each bitline with 9.6 fF. The drawn rows give 1.42 fF a row on a searchline, 1.2 to 1.43 fF on the precharge and mode lines and 1.27 fF on a bitline, so the other 15 rows carry 18 to 21.5 fF. Both benches now use those figures, and the enable lines carry the same estimates as the macro netlist. The single-bit miss at ss_cold moved from 0.634 to 0.695 ns.

## Precharge turn-off reached the pins after the searchline enables

The routed controller launches `pch_pre_b` and `pch_main` through a gate that joins a rising-edge and a falling-edge register, while `sl_en_pre` and `sl_en_main` leave their registers directly. At the flow's slow corner with its 5% derate the precharge turn-off reached the pins up to 0.21 ns after the earliest searchline enable (0.09 ns at the fast corner), but the macro kept the precharge off only 28 to 83 ps ahead of the searchlines when both pins switched together. The cosimulation, which delays every controller output alike, could not show it. Each precharge driver now also takes its segment's searchline enable, so the enable itself turns the precharge off one or two stages from the pin (`pch_pre_driver` is a NOR and an inverter, `pch_main_driver` an inverter and a NOR). The row bench lags both precharge pins 0.25 ns behind the enables, and the precharge is still off 53 to 167 ps before the first searchline rises at the five corners.

## The model crashed Icarus on a search over an unknown word

The first controller testbench run ended in a segmentation fault of vvp as soon as a search reached a word that was never written. The model's mismatch count returned from inside a loop whose body declares a variable, and Icarus Verilog 13.0 crashes on that return, which is taken only when a bit is unknown. The variable is now declared before the loop and the loop only records the unknown bit. The testbench runs each test group as its own simulation, so a crash costs only its group.

## Reset edges erased the model's preset table

The model's write port took the wordlines' step from unknown to 0 at reset as the end of a write, and wrote unknowns over every word that the model bench had preset, so every search returned an unknown vector. A write now completes only where a wordline pulse opened it with a real rising edge.

## An initial low reset did not reset the controller

The testbench first declared `rst_n` with the value 0 and then drove it to 0 again to reset. Neither gave a falling edge, so the asynchronous reset never fired, and every output stayed unknown until the first clock edge. The reset test reported this at its first check. `rst_n` now starts high and every reset is a real falling edge.

## Match path missed setup after routing

On the first routed run of the controller, the `sl_en` launch at slow came out at 0.94 ns, so the match input delay was 2.67 ns, and the match path missed setup by about 0.17 ns. It spent 0.13 ns in the output buffer after the `sl_en` register, 0.11 ns in the input buffer on `match`, and 0.19 ns in the enable multiplexer in front of `match_sample`. `match_sample` now loads on every rising edge, and only the sample taken as the last phase ends is read, so the outputs keep their cycle behaviour. The flow also leaves the ports unbuffered (`DONT_BUFFER_PORTS = 1`). The half-cycle outputs `key` and `pch_*` missed by 0.24 ns while their output delays counted from the clock port, because the 0.53 ns clock tree was charged to them. They now count from the mean clock arrival at the registers.

## Model energy booked a cycle late

The model first booked a precharge's energy when its delay had passed, 0.7 ns after the gate edge, which falls in the next phase. Within a search the windows still agreed, but across the mode change the last fast search read 15.6% low and the first low-power search 23.2% high against the transistors. The energy is now booked at the gate edge and the state changes after the delay. In the clean-clone run of commit a7ad1ef the last fast search reads from 6.9% low to 0.6% high and the first low-power search from 10.3% low (ss_cold) to 3.4% high across the five corners.

## The first search after power-up disagreed with the model

The full array starts from its latch presets with every other node at 0 V, so each precharge gate starts on and charges its main segment before the first search, while the model starts with every main segment discharged. The first fast search then read 13.8% higher on the model. The model bench now starts the array with each main segment discharged, its sense reading a miss and its precharge gate off, as the model does. That fix was not enough: in the clean-clone run of commit a7ad1ef the first fast search still read 11.2 to 12.3% high on the model at the five corners, while the means of each mode agreed within 1.3% and 3.6%. The next section gives the cause.

## First search and mode change: line energy on the wrong edge, main segments lifted at the start

A copy of the model bench's full-array deck at tt with a 0 V source on each block group (each line driver, the searchline drivers, the write drivers and each of the 16 rows) and probes on every matchline segment, sense output, precharge gate and line showed two causes for the first fast search, which read 2028 fJ on the model against 1820 fJ on the array at commit 69ae216.

- The model booked each control line's and searchline's whole pulse on its rising edge. The drivers also draw as their pins fall, and a fast search's enables and `pch_pre_b` fall after the next search has started. The first search of the run held no earlier fall while the model booked one (searchline drivers 589 fJ against about 640 fJ in the later searches, the four line drivers 35 fJ less), and the last fast search, whose window holds the idle cycle, held two.
- Each main segment, preset to 0 V, was lifted to 0.21 to 0.35 V within 5 ps as the supply and the idle nodes came up from 0 V, and it floats until precharged. The first precharge of the array therefore cost about 7 fJ a row less than the model's full one. A preset of the supply node alone still left the segments at 0.2 to 0.28 V.

The slice run now gives every line its falling-edge share from half-cycle windows that open on the control edges, and each word's share as the searchlines fall, and the model books each share on its own edge. The mode line's rise and fall are split in the same way, because its driver draws nearly all of the pulse as the line rises. The model bench starts the array with every main segment charged, which its keeper holds while the supply comes up, and a preset model starts the same way. In the runs of commit 45346b1 the first fast search reads from 2.8% to 1.1% low at the five corners, against 11.4% high at tt before, and the means of each mode agree within 1.7%.

The first low-power search still reads 10.2% low at ss_cold and 5.6% low at sf_cold, and the last fast search 4.3% high at ss_cold. In the same group-by-group run at ss_cold, the pre-search segments that the last fast search discharged are recharged from `pch_pre_b` falling at 49.1 ns until about 50.3 ns, and about 70 fJ of that falls after the first low-power search opens at 50.0 ns, while the model books the whole recharge at the gate edge, in the last fast search's window. Only at the mode change does a window boundary come within a precharge's duration of a gate edge (0.9 ns, against 1.5 ns within a group), and the cold corners precharge slowest. This is left open.

## Pre-search sense energy was its output load, not crowbar current

The pre-search sense was thought to draw about 125 fJ of a fast search in crowbar current while `mlp` falls slowly. Its devices were put on separate supply ammeters in a copy of the row bench at tt, on the schematic row with the Revision B wiring budgets as capacitors, with a single-bit miss in the pre-search segment. During the evaluation the inverter's pull-down passed no net charge to ground (-0.69 fJ) and the keeper drew none from the supply (-0.27 fJ), and during the precharge the pull-up drew none (-1.11 fJ). The low-power gating gate in `ml_precharge` drew -0.10 fJ in a low-power evaluation. The energy was the 7.95 fJ that the pull-up spent charging `mlp_miss` on each miss, about 5.5 fF made up of the 0.15 um by 1.0 um keeper gate, the drain of the 1.0 um pull-up and the gates of the match gate and the gating gate. The keeper is now a short device, whose gate is all that `mlp_miss` sees, in series with a long device whose gate is held at `vss`. Its strength is unchanged, since the single-bit miss at tt moved by less than 1 ps. The inverter's pull-up went from 1.0 to 0.6 um and the match gate's pull-ups from 0.6 to 0.3 um, because `match` rises during precharge, long before capture. Both senses changed alike. The charge per miss fell to 4.81 fJ, and the energy breakdown of the search bench on the same row gave 73.1 fJ for the pre-search sense of a fast search, against 103.1 fJ before.

## Precharge-off margin fell with the lighter gating NAND

The second round of driver sizing narrowed the `pch_main` input of each row's gating NAND (`ml_precharge` M6) from 0.3 to 0.2 um, to lighten the `pch_main` line, and the enable pull-down of `pch_main_driver` (its M6) from 1.4 to 1.2 um. `pch_main_b` then rose later, and the row bench on the schematic row with the Revision B wiring budgets showed the main precharge off only 18 ps before the first searchline started to rise at ff_hot, against 39 ps after the first round. The driver's enable pull-down, which turns the line off one stage from the `sl_en_main` pin, is now 1.6 um. It loads only the pin and adds a little drain to the line, and the margin at ff_hot came back to 33 ps, then to 46 ps once the bench's gating loads of the other rows followed the new sizes.

## A replica release of `match` did not close at 250 MHz

Every missing word's `match` rises during precharge and falls again when its sense trips. On the search bench's keys this costs 98.8 fJ of a fast search and 33.3 fJ of a low-power search at tt (energy breakdown of the schematic row with the Revision B wiring budgets as capacitors, commit bd563c0). Holding `match` low until a replica segment with a fixed single-bit miss has tripped was tried in a copy of the row bench. The row's own sense in its single-bit miss stood in for the replica's sense, and a two-stage driver (0.4 um input stage, 2.0 and 0.8 um line stage) carried the release over 16 rows of match-gate inputs and 12.2 fF of wiring. The release reached half supply 1.440 ns after the `sl_en_main` pin at ss_cold, and a hit's `match` then needs another 0.155 ns, so a hit would reach `match` about 1.60 ns after the pin before any margin for the replica to trip after the slowest real miss. Over 40 mismatch samples at ss_cold the single-bit miss spread from 0.481 to 0.642 ns, so that margin is at least 0.11 ns, and the 250 MHz searches need about 1.3 ns. The release driver and line alone drew 49 fJ a search at tt in both modes. With about 28 fJ more for the replica segment's own precharge and sense (a 16 fF segment), the release saves at most about 10 fJ of a fast search and adds about 48 fJ to a low-power one. The release is not built and the glitch stays.

| Corner | Release after the pin (ns) | Hit's `match` after the release (ns) | Release driver and line (fJ) |
|---|---|---|---|
| tt | 0.830 | 0.095 | 49.3 |
| ss_cold | 1.440 | 0.155 | 38.4 |
| ff_hot | 0.587 | 0.068 | 62.7 |
| sf_cold | 1.084 | 0.106 | 39.5 |
| fs_hot | 0.722 | 0.092 | 60.5 |

## Wordline strap beside the matchline

The first redrawn row ran its metal3 wordline strap over the wordline poly, 0.3 um from the metal3 matchline track, along the whole row. Magic's extraction couples lines of one layer within 8 um, and the parallel run gave `mlm` 9.5 fF and `mlp` 2.2 fF of coupling to `wl`, so `mlm` carried 18.5 fF against its 12 fF budget and `wl` 21.1 fF against 16 fF. The strap now runs on the top metal3 track, 2.1 um from the matchline, and the main segment's feed past bits 11 to 9 takes that track there, with the wordline reaching those three cells through its poly from the second tie column. `mlm` now carries 11.9 fF and `wl` 10.6 fF.

## Searchline via stack beside a bitline

With the searchline's via stack straight above its gate, the stack's metal2 pad ran 0.72 um alongside bitline `bl1` at the minimum spacing of 0.21 um, which added 0.2 fF to every searchline. Measured with the metal4 line cut back to the stack, the stack and gate alone carried 0.64 fF of the 0.94 fF. The search gate's contact now steps along metal1 to a stack between the bitlines, and `bl1` drops straight from its contact. The bitline coupling fell to about 0.17 fF, but the metal1 step adds its own fringe to the vss rail, so the searchline still carries 0.93 fF against its 0.7 fF budget.

## Keeper load tied to vss on metal2

The keeper of each sense is now a short switch in series with a long load whose gate is held at `vss`. The load's gate was first taken to the vss rail on a metal2 line, because the sense's output track crosses below the keeper on metal1. That line crossed under the metal3 segment lines and raised the coupling of `mlp` to `vss` from 1.31 to 1.50 fF and of `mlm` from 3.73 to 3.91 fF, so `mlp` carried 4.16 fF and `mlm` 12.05 fF against 4 and 12 fF (Magic's capacitance-only extraction of the row). The gate now runs down to the rail in its own poly, under the track and the lines, and `mlp` carries 4.03 fF and `mlm` 11.93 fF.

## Route-table ratio after the lighter row end

With the split keeper, the lighter sense and match gate pull-ups and the resized gating and drivers, the search bench at tt on the extracted row of commit eef8152 gave 1.275 pJ for a fast search and 0.962 pJ for a low-power one, 75.44% on its route table and keys, against the 75% of the project row `lp_ratio_route_table`. The row before (commit 51f0401, with the earlier sizes) gave 1.517 and 1.130 pJ, 74.5%. The drawn wiring of each net moved by less than 0.2 fF between the two rows, so the rise comes with the new sizes. The fast search fell by 0.242 pJ and the low-power search by only 0.168 pJ, so the saving of low-power mode shrank from 0.387 to 0.313 pJ. The energy that both modes pay, searchlines and control lines first, has to fall further before this row passes again. This is left open.

## Searchlines on metal2

The searchline's gate, contact and minimum-area metal2 and metal3 pads under its metal4 line carry about 0.6 fF of its 0.93 fF. A copy of the script at commit eef8152 ran the searchlines on metal2, straight from the search gate's via1, and lifted the bitlines to metal4 through via stacks 0.3 um above their contacts. Magic's capacitance-only extraction gave 0.94 fF on `sl_0` and 0.93 fF on `slb_0`. The coupling to the other searchlines fell from 0.22 to 0.13 fF, but the metal2 line lies nearer the substrate and over the cell's metal1, so its coupling to `vss` rose from 0.37 to 0.39 fF and to the cell's own nodes and `vdd` from 0.08 to 0.16 fF. The bitline stacks' metal3 pads, 0.25 um from the matchline track, also raised `mlp` to 4.29 fF and `mlm` to 12.75 fF, and the copy still had 72 Magic DRC errors. It was dropped without a bench run, and the searchlines stay on metal4.

## Model slice kept the first drawing's loads

After the dense row and the new driver sizes were merged, the model bench at tt read 15.4% high in fast mode and 20.2% high in low-power mode, against 15% (commit 3327c5f). Every search read about 190 fJ high in both modes, and the slice run gave 43 fJ for one column's searchline pulse. The characterisation slice simulates four rows and loads its lines with the other twelve rows as constants in `measure/characterise.py`, and those still held the first drawing's wiring (1.42 fF a row on a searchline), 0.3 um search devices, the old gating widths and the old enable-line estimates. They now follow the dense row's extraction and the new schematic sizes, as the row bench's loads do.

## Low-power ratio: three attempts

Selective precharge saves only the main segments of the words that miss in their pre-search segment, so the low-power ratio is set by the share of a fast search that the searchlines, the control lines and the pre-search segment take. Three attempts were made to bring it down on the dense row.

| Attempt | Fast (pJ) | Low-power (pJ) | Ratio, bench keys at tt | Run |
|---|---|---|---|---|
| Dense cell and row, first cut's circuits | 1.517 | 1.130 | 74.5% | `make row`, commit 51f0401, extracted row |
| Drivers sized for the shorter lines, lighter sense output and match gate, 0.15 um compare stack | 1.275 | 0.962 | 75.4% | `make row`, commit eef8152, extracted row |
| Replica release of `match` (finding 17), not built | | | about 75.7% | schematic with the Revision B wiring budgets, commit bd563c0 |

Each attempt cut the energy of a fast search but not the ratio. The second cut the common part by 16% and the main-segment part by nearly as much, because the lighter match gate and gating also cut what a fast search spends on every word's main segment. The third would remove the `match` glitch, which is paid mostly in fast mode, and add a release line paid in both. Both the project's row lp_ratio_route_table (75%) and the stretch row (65% on the random table) stay open. The breakdown of the dense row in the README shows the limit: the searchlines alone take about a quarter of a fast search, and their drawn wiring, 0.93 fF a row against the 0.7 fF budget, is set by the via stack from the search gate to the Metal4 line.

## Operating points lost on the dense row

The first clean-clone run with the dense row (commit 5ac82f2) failed two runs on "timestep too small": the operating point of mismatch sample 28 of the row bench at ss_cold, and the model bench's full array at fs_hot, as the energy breakdown of the search deck had at tt. Every simulation of `signoff/tcam.toml` and the breakdown deck now shunt each node to ground with 1 Tohm (`rshunt=1e12`), which draws about 1 pA at the supply. Sample 28 then gave no wrong decision, a miss of 0.627 ns and a margin of 517 mV. The shunt did not cure the rest. In the clean-clone run of commit 999bfd0 the search deck still stopped at sf_cold (153.4 ns) and fs_hot (205.8 ns), and the model bench's full array at fs_hot, with every search up to there right. They were cured by the integration tolerance (see the entry on the full-array decks at trtol 7 below).

## Full-array decks stopped at trtol 7 on the dense row

The search deck set `xtrtol=7`, which put the truncation-error tolerance of a deck with XSPICE parts back to the SPICE default. On the dense row it stopped with "timestep too small ... cause unrecorded" a few hundred picoseconds after the searchlines rose, at sf_cold and fs_hot, and the model bench's array, built from the same deck, stopped at fs_hot. Newton failed with many compare-stack nodes moving together and no node named. Bridge delays, `minbreak`, `itl4=100`, looser `abstol` and `vntol`, and a 1 Tohm shunt on every node did not cure it. The deck now keeps the trtol of 1 that ngspice chooses for it, at `reltol=1e-3`. With that setting both tables of the search bench ran through at all five corners with every search right, and the energies agree with `reltol=1e-4` within 0.5% (README). The old setting also read the energies 2 to 4% high, so the route-table ratio of 75.4% at tt was 73.7% at the tighter setting.

## Characterisation slice read 2% high

The model's four-row slice has no XSPICE part and ran at `reltol=1e-3` with the default trtol of 7. Rerun at `reltol=1e-4`, its parameters gave a random-table search 1.8% cheaper in fast mode and 2.1% cheaper in low-power mode, and the model bench's low-power error against the array was 4.4% at tt. With `trtol=1` the slice agrees with `reltol=1e-4` within 0.1% on both random-table energies, at 0.9 times the CPU time of the tighter run, so the slice now sets it.

## Supply start from 0 V erased the latch presets

The search deck starts from initial conditions with every latch preset to the complement of its first write. After the controller's clock moved to the event domain, the first time step of the run at tt, ss_cold and sf_cold put the macro supply at -1.96 V, and 189 of the 192 preset pairs read low on both sides before the first wordline rose. The writes then set every latch right, so only the preset check (`preset_bits_wrong`) caught it. The supplies now start at their level through `.ic`, and every preset holds at all five corners.

## Gating node beside the pre-search sense output

In the dense row end the low-power gating node of the main precharge (`gate_lp`) ran on the Metal1 track below the pre-search sense output `mlp_miss` across both gating NAND gates, with 0.58 fF between two nodes that swing in opposite directions on every low-power pre-search miss. With the gate's 0.3 um device on `mlp_miss` and its inner node, this cost 4.8 fJ in the gate and 0.9 fJ in the sense for each missing word at tt, most of the 6.9 fJ that low-power mode added to a word's pre-search miss. The device on `mlp_miss` is now 0.15 um and sits at the output, the device on `lp` moves next to `vss`, the main NAND's device on `gate_lp` is 0.15 um, and `mlp_miss` steps up one track, which cuts the coupling to 0.26 fF and the extra to 4.5 fJ (`make row-split`, document Drawn match row).

## Row bench started with the main segment only guessed

While `pch_main` is low the main segment's keeper loop is bistable. The row bench gave the segment only a first guess (discharged), so the operating point of mismatch sample 27 at ff_hot lost Newton, gmin and source stepping and fell back to a transient operating point, and at the locked corners the segment was charged only in the precharge phase just before the first search, with its compare-stack nodes still moving. The first search then read up to 11 ps early on pin-to-`match` at ss_cold. The segment now starts charged and is held through the operating point, and the bench prints the largest drift of the row's nodes before the first search (`settle_drift_mv`).

## Pin-to-match under mismatch above the flow's constraint

The flow's `match` constraint took the row delay from the project row pin_to_match_constraint, 1.40 ns, which holds the nominal row at every corner. Over the row bench's 40 mismatch samples at ss_cold, which CI runs for the sense, pin-to-`match` reached 1.510 ns, and 17 samples were above 1.40 ns (document Corner crossings, runs of commit a9f3988). The flow now takes the largest limit of the rows on that figure, and the project row pin_to_match_mismatch holds the 40 samples at 1.55 ns. The flow rerun at 1.55 ns kept 0.362 ns of slack on the match path at slow, and its controller share of the evaluate cycle moved from 572 to 588 ps, so the search bench's cosimulation delay is now 366 ps.

## CI over its CPU budget at trtol 1

With trtol at 1 a search run took about 1,170 CPU s against 660 s at the old setting, and the first clean-clone run with every corner converging (commit 32d6b16) took 11,550 CPU s and 1,944 s of wall time, against 10,800 s and 1,800 s. Three cuts brought it back. The controller's clock moved from a pulse source, whose four breakpoints a cycle each restarted the solver's step, to an event-domain oscillator, which cut a search run to about 930 s and the model bench's array by a similar share. The row and write benches dropped a raised operating-point iteration limit that only delayed gmin stepping (document entry on the row bench's presets above). The model bench runs its full array beside its slice, so its two longest runs no longer end the run alone. Writing at 800 MHz instead of 400 MHz, tried first with the pulse clock, saved under a tenth of a search run, because a write's cost is in its events and not in its idle steps. It stays, since it shortens the run by 60 ns of simulated time. The clean-clone run of commit 93bbec4 took 10,758 CPU s and 1,677 s of wall time.

## Enable tracks counted twice once the searchline driver was drawn

With the drawn `sl_driver` in place, the row bench's pin-to-`match` at tt rose from 0.776 to 0.813 ns. Each drawn driver carries its 4.3 um of the enable track, and the bench still added the whole track's estimated 11.1 fF on each enable. Removing the estimates from the row bench and from `spice/tcam16x12.sp`, as every drawn leaf loses its estimated wire loads, left 1.374 ns at ss_cold against 1.360 ns on the schematic drivers. The tie cells' few micrometres of track are now in no bench but the drawn array's own.

## Enable tracks 0.3 um apart

The first drawing of the searchline strip put track B 0.3 um above track A, and each searchline driver's enable carried 2.11 fF of wiring, 0.66 fF of it to track B. Beyond the split tie column track B is held at vss, so that coupling loaded `sl_en_main`, which rises on every search in both modes. Track B now runs 1.4 um from track A, and the enable of a driver carries 1.60 fF, 0.13 fF of it to track B. Every drawn leaf's configuration passed again at the new track.

## Looser integration tolerances to cut CPU time

Three settings were tried against the CPU budget on 60 ns of the model bench's full array at tt (commit 0e7dc24). The full-array decks spend about 30 ms in each Newton iteration, 91% of it loading the PSP devices, and reject about a quarter of their time points. A 1 ns step limit and a looser `vntol` and `abstol` saved 0% and 5%. `xtrtol=2` saved 19% and read the energies up to 0.5% above `xtrtol=1`. A whole search run at tt on the bench's keys then read 0.2% (fast) and 0.4% (low-power) above the `reltol=1e-4` run that the README reports. Over the search bench's two tables at all five corners, it then stopped with "timestep too small" on the route table at ss_cold, 226 ns into the run, among the 250 MHz searches, so the decks keep `xtrtol=1`. The characterisation slice at `trtol=2` took 28% less time than at `trtol=1`, but read the random table 0.43% higher in fast mode, which would put it about 0.5% above `reltol=1e-4`, so it keeps `trtol=1`. Non-integer `xtrtol` values and `maxord=3` gave bit-identical runs to `xtrtol=1`.

## The array's configuration found no stimulus in a clean clone

The first clean-clone runs of `.ci/run` with `signoff/tcam16x12.toml` failed its three rows with no figure. `make all` drew every leaf but did not assemble the array, and the array bench's stimulus files were named in a variable that the Makefile set after the rule of `make cases`, which therefore had no such prerequisite. Both worked in the working copy only because they had been built there by hand. `make gds` now assembles the array, and the variable is set before the rule.

## Rows of the array joined only through the substrate

The first assembly of the whole array passed DRC but not LVS: the n-wells of each row pair and of the write strip were separate nets. Every row pair's vdd rail ran across its own row alone, and the searchline and write strips' vdd rails only along their strips, so nothing joined them, while the vss rails met through the substrate ties. Each wordline driver now carries a Metal4 strap of each supply across its height, and two end cells bring the strips' rails onto the straps, which gives one vdd and one vss net.

## Characterisation slice kept the strip tracks' estimates

The model's four-row slice added the estimated 11.1 fF of each strip track (`sl_en_pre`, `sl_en_main`, `we`) as plain capacitors, as the array netlist had before the drivers were drawn. With the drawn searchline and write drivers in the slice, each track was counted twice, and in the first clean-clone run with every driver drawn (commit fdd7407) the model read 1.6 to 3.5% high in fast mode and 4.9 to 7.0% high in low-power mode against the array, against at most 0.8% and 3.4% before. The slice now leaves the tracks to the drawn drivers, as the array netlist does.

## CI above its CPU and wall-time targets with the drawn macro

The clean-clone run of commit fdd7407, the first with every block drawn, took 1,875 s of wall time and 12,642 CPU s (211 CPU minutes), against 1,677 s and 10,758 s before the periphery was drawn. The drawn array's configuration and the drivers' configurations account for about 730 s of the rise. The rest is the extracted drivers and kit buffers in every bench, which add nodes to every run, and the wall time grew too because the new configurations at first ran beside the macro's at the same priority. The looser solver settings tried against it are in the entry on integration tolerances above; none could be kept.
