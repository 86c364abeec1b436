# Design failures

Each entry is a failure met while building the macro, with its cause and the fix now in the design.

## Full-array operating point took minutes and hung at sf_cold

The search bench first solved an operating point with every latch preset through `.ic`. ngspice fell back to dynamic gmin stepping on the 4,000 PSP devices, which took about 2.5 minutes at tt and had not finished after 18 CPU minutes at sf_cold. The bench now starts the transient from its initial conditions (`uic`), with reset holding the controller idle while the supply settles. Because a preset upset by that start would hide a write failure, the bench reads every latch again just before the first wordline rises, and the post script reports `preset_bits_wrong` beside `stored_bits_wrong`.

## XSPICE tightened the truncation error of the whole array

With any XSPICE device in the deck, ngspice drops `trtol` from 7 to 1 for the whole circuit. The full array then ran at about 5 to 8 s of CPU per simulated ns. The search bench sets `xtrtol=7`, which restores the analog default while the bridges and the cosimulation keep their own event timing. On the first 30 ns at tt this cut the CPU time from 5.7 to 3.7 s per simulated ns; the whole 300 ns run still takes about 30 CPU minutes a corner in CI, because the searches are busier than the start.

## The cosimulation shim passes at most 32 bits per port

A 58-bit output port on the cosimulated top hung ngspice at the first output change. The top now has two output ports (26 and 32 bits), which d_cosim joins most significant bit first, so the deck still lists the 58 outputs as one vector.

## `we` loaded one kit buffer with twelve gates

The plan buffered five global lines inside the macro but not `we`, so the write enable presented twelve write-driver inputs and 12 fF of wire to the outside. A sixth `ctrl_driver` now buffers `we` on `vdd`, and each macro input presents about one gate.

## Launch delay and searchline driver over their timing lines

The plan's timing table allows 0.15 ns from the controller register to the macro pin and 0.35 ns from the pin to 50% of `sl` at ss_cold. The slow-corner clock-to-output of a kit register with an output buffer, a 5% derate and a routing allowance is 0.55 ns, and `ctrl_driver` with `sl_driver` takes 0.40 ns. The cosimulation applies the 0.55 ns to every controller output. The evaluate phase still closes, because the pin-to-`match` path is about 1.13 ns at ss_cold against the 1.75 ns analog part of the table; the margin at 250 MHz is smaller and is shown by the 250 MHz stretch row.

## Row bench presets lost in a mismatch sample

The row bench first preset its latches through `.ic` at 1.2 V, above the 1.08 V supply of ss_cold. The operating point then failed in some mismatch samples, and ngspice's transient fallback ignored the initial conditions, so sample 35 started with wrong latch states and read wrong. The bench now presets only `d1` and `d0` at 1 V, sets `.nodeset` on the other latch nodes and the matchlines, and allows more operating-point iterations (`itl1=1000`). None of the 40 samples falls back since.

## Sense trip from a DC sweep failed under mismatch

A DC sweep of a separate `ml_sense` copy failed to converge in 2 of 40 mismatch samples. The trip is now taken from a slow triangle ramp on that copy, averaging the rising and falling crossings, which agrees with the DC sweep within 0.3 mV at tt and ss_cold.

## Row bench too slow for 40 samples

The first row bench loaded each searchline with 15 separate transistors and used a 20 ps step limit, and took 66 s a run. The load of the other 15 rows is now one 15-finger device per line, with a 50 ps step limit, and a run takes about 18 s.

## Icarus ran ahead of the analog solver at ss_cold

The first cosimulation top applied the controller's 550 ps launch delay inside Verilog. Icarus then advanced to each delayed output on its own, and when ngspice rejected the analog time step that led there and stepped back, Icarus could not follow. At ss_cold this printed five time-reversal errors and voided the run. The launch delay is now the output delay of the d_cosim instance in the deck, which the event queue backs up with the analog solver, and the Verilog top has no delay of its own. The controller's output still reaches the `we` pin 0.64 ns after the clock edge at tt.
