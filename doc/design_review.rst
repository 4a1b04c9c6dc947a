Design review
=============

The plan was read before any design work by readers who had no part in it and were given only the
requirements and the plan. Each reading hunted one kind of failure (ordinary operation, limits and mode
changes, the budgets) by working concrete cases through the plan, without simulation. A second reading of the
plan and the specification added cases 9 and 10. The plan was changed for every case below. The last column
names the bench, row or run that shows the case; where that part is not built yet, the case stands in
``signoff/pending``.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - With sense on the adding input of pair B and gsense on the subtracting one, the far pixel's loop
       settles at src = code + sense - gsense. Its degeneration then sees 300 mV less twice the 32 mV drop,
       and the far charge comes out 21% low, twice the error without compensation.
     - high
     - The amplifier output rises with (code - src) + (gsense - sense), so pair B takes gsense and sense.
     - ``pixel`` bench sign test on the extracted pixel, the project's row gsense_follow (raise gsense 10 mV,
       the pass source must follow within 0.2 mV); planted faults ``pair_b_swapped`` (caught by that row)
       and ``pair_b_drains_swapped`` (caught by LVS); ``row`` near_far_error
   * - 2
     - ngspice's d_cosim holds its outputs at zero while the time is zero. In .op, .dc, .ac and .noise every
       steering line is then 0 V, both devices of each cell conduct, and the code node sits near 155 mV at
       every code, so a flat INL sweep passes and the noise bench runs near code 127.
     - high
     - The decoder is synthesised by Yosys into simple gates and written as an XSPICE digital netlist, which
       acts in every analysis. Every bench that sets a code checks its code voltage and stops with ``Error:``.
     - ``decoder`` bench in .op, .dc and .tran; code check in ``row``, ``row_uncompensated``, ``inl``,
       ``noise``
   * - 3
     - With the degeneration returning on gsense, the reference case sends both pixels' current down the sense
       line, so the uncompensated figure measures the sense wire, and a drawn cell merges gsense with gnd
       through the substrate.
     - medium
     - The degeneration and the pass-device body return to gnd inside the cell. gsense reaches only pair B's
       gate, and the row ties it.
     - ``row_uncompensated`` (uncompensated_error); LVS of the drawn pixel (``signoff/pixel.toml``)
   * - 4
     - A pedestal that scales with the gain select gives 4.6 mV at low gain, 2.3 sigma of a 2 mV offset, so
       about 1.5 pixels a row inject nothing at code 0, a 4 LSB INL error that no binding row sees.
     - medium
     - Ten high-gain units from a branch that the gain select does not switch, about 11.4 mV in both gains.
     - The project's row pedestal_units (``dac`` bench); the recorded 10-sample low-gain INL run at
       fast_hot (``make lowgain-inl``, design notes)
   * - 5
     - The amplifiers' own 3 uA per pixel was missing from the row drop (41.6 mV at code 255, not 32 mV), and a
       weak-inversion bias from an edge-referenced ``vbamp`` falls to 26% at the far pixel.
     - medium
     - Stand-ins draw the amplifier current through one PMOS of the amplifier's summed ``vbamp``-gated W/L,
       from the local rails. The amplifier bias devices keep at least 50% of their current at the far pixel.
     - ``row`` prints the far-end drop; the project's rows far_amp_bias (``headroom``) and model_ground_rise
       (the model's far rise against the row's); ``loop`` runs the far pixel at its true bias
   * - 6
     - Pair A sits 0.26 to 0.34 V above pair B. Uncascoded tails then differ by that voltage over their Early
       voltage, and at 0.12% of error per 1% of tail ratio the 0.5% row needs an Early voltage of 10 V.
     - medium
     - Tail B is cascoded with its cascode gate on the code line, which holds tail B's drain where pair A's
       common source sits. Both tail mirrors then see the same drain voltage, so tail A needs no cascode and
       keeps its drain room in the slow far pixel. The tail ratio must stay within 2%.
     - The project's row tail_ratio (``headroom`` bench, far pixel, every corner); near_far_error at every
       corner
   * - 7
     - Stand-in pixels drawn as unit strings put 1,700 to 3,500 kit devices in the row deck, 81 to 282 s of
       expansion and up to 3.5 GB a run.
     - medium
     - Stand-ins are lumped: one pass device, one resistor each for the degeneration and the load, one bias
       PMOS.
     - The row generator and the ``row`` bench print the kit-device count
   * - 8
     - A model compared with an operating point is circular, because the charge then comes from the model's
       own load and capacitor, and it sits 1% off before any real model error.
     - medium
     - The model bench compares with its own whole-row transient, and the front-end loss is a parameter
       from the pixel transient.
     - model_agreement (``model`` bench, every corner)
   * - 9
     - Charge taken as the current through the injection capacitor misses coupling that bypasses it. A drawn,
       masked pixel with 10 aF from the inject line to ``q`` puts about 1 LSB into the front end at 1.98 V,
       while the capacitor's own current integrates to about zero, so ``masked_charge_lsb`` reads near 0.
     - high
     - Every bench measures charge as the integral of the total current leaving ``q`` into the charge
       amplifier, through a 0 V bench ammeter. The masked row must also run on the extracted pixel.
     - ``mask``, ``pixel`` and ``row`` benches, all on the extracted pixel; masked_charge in
       ``signoff/pixel.toml`` at every corner
   * - 10
     - The 0.5% near-to-far limit binds on the extracted core, but a configuration that judges the drawn pixel
       alone never sees the 42 mV across each input pair. A layout that unbalances the tails by 5% gives 0.6%
       in the row while every single-pixel figure passes.
     - high
     - The drawn pixel has its layout key in ``signoff/aboline.toml``, so the ``row`` bench runs the extracted
       netlist as the near and the far pixel and holds near_far_error there at every corner. The analog
       configuration judges the drawing itself.
     - near_far_error (``row`` bench, extracted near and far pixels, every corner)

Landed row
----------

The whole row, as it first landed on schematic netlists, was read again by a reader who had no part in it.
Each case below was shown by a simulation of the landed netlists at one corner or by a sum over them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 11
     - The pixel core cannot be drawn in a pixel. Device bodies alone took 4,431 um2 (input pairs 1,280,
       tail-B cascode 640, load mirror 480, resistor strings 1,496, MIM 788), 8,900 to 12,700 um2 once drawn,
       against a 100 um pixel that also holds the front end, discriminators and counters.
     - high
     - The resistors are drawn from a 0.69 um wide unit of the same resistance, the amplifier is re-sized
       against a drawn core of at most 2,500 um2, and the MIM capacitors sit over the devices.
     - The project's row pixel_area (``signoff/pixel.toml``, drawn pixel)
   * - 12
     - A code change injects charge into every far pixel, masked or not. The load and dummy return to the
       local supply, whose drop follows the code, so a jump from code 0 to 255 puts 15.5 LSB into the far
       front end at tt.
     - high
     - The code register moves to a newly loaded code one LSB per clock and changes the gain select only at
       code 0, so each step switches one unit cell. A direct jump from 0 to 255 now puts about 11 LSB into
       the far front end at tt on the extracted pixel, and one clock period of the register's sequence at
       most 0.02 LSB.
     - The project's row code_step_charge (``code_change`` bench, every corner: the register's own sequence
       through the whole row with the far pixel masked and inject low, at most 0.25 LSB a clock period;
       the bench prints the direct jump beside it); the ``logic`` bench checks the sequence
   * - 13
     - The loop bench ran only the far pixel, whose margin at fast_hot (62.1 deg) was not the worst. The near
       pixel at full bias had 59.9 deg.
     - medium
     - The ``loop`` bench takes the worst of the near pixel at full bias and the far pixel at its true bias,
       at codes 0, 16 and 255 and both steering states.
     - phase_margin (``loop`` bench, every corner)
   * - 14
     - The code check compared the code voltage with (code + 10) LSB at either gain, while the pedestal is
       20 low-gain LSB, so every code-setting bench stops with an error at low gain.
     - medium
     - Every code check reads ``hg`` in its own bench and compares with (code + 20) LSB when it is low.
     - The project's row dac_code_error_low_gain (``dac`` bench, every corner); the recorded low-gain INL run
       (``make lowgain-inl``)
   * - 15
     - One INL sample took 11.1 CPU minutes at fast_hot, past the bench's 10-minute time-out, so every
       sample timed out. Each code change costs about 40 time points whatever the dwell, and the XSPICE
       decoder resets ``trtol`` to 1.
     - budget
     - The INL bench runs KLU with device bypass, on a row whose 62 stand-ins are merged into two groups with
       the same far drop, and samples each code at the end of its step. A shorter dwell saves no time and
       leaves the far pixel unsettled. One sample now takes 4.9 CPU minutes at fast_hot, still over the
       2-minute budget, so the budget stands in ``signoff/pending``.
     - Run times in the design notes; far_inl at slow_cold and fast_hot; ``inl_run_time`` in
       ``signoff/pending``
   * - 16
     - This table named a tail cascode and a printed tail ratio that did not exist and called the model
       unbuilt.
     - low
     - Cases 6 and 8 describe the design as it stands and name tests that exist.
     - This table against the benches

Drawn core
----------

The drawn and extracted core, with the datasheet, was read again by a reader who had no part in it, with
simulations of the extracted pixel at one corner at a time, a separate extraction of small MIM plates in Magic
and the per-code INL records of a clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 17
     - The amplifier offset outgrew the pedestal. The pedestal of ten units was sized for an offset of 2 mV,
       while the drawn core reads 2.6 to 3.4 mV of sigma, so the pedestal stood only 2.7 to 3.9 sigma above
       zero, least at slow devices, 0 C and poly low (9.3 mV). A pixel whose offset lies below minus the
       pedestal gives no charge over the lowest codes, an INL error of more than 1 LSB that ten INL samples
       cannot see, and the model's offset spread was never set.
     - high
     - The pedestal is twenty units and the code resistor 3.6% shorter, so the code voltage at code 255 and
       the full-scale charge stay where they were. The model takes its offset spread from 100 mismatched
       pixels of its own and holds a pixel at zero current where its offset outweighs the code voltage.
     - The project's row pedestal_offset (``offset`` bench, 100 samples at every corner, offset sigma over the
       pedestal at most 0.222); ``make crossings`` runs it at the crossings; the model bench prints the offset
       sigma and the shares of pixels and rows cut off at code 0; model tests of the dead zone
   * - 18
     - After a downward code change the documented wait left low codes off. The register ramps at 20 LSB a
       microsecond and the loop is slowest at code 0, so the pixel lagged about 20 LSB when ``busy`` fell, and
       5 us later a far pixel stepped from 64 to 0 was 0.51 LSB high at fast_hot, and 1.1 LSB in samples with
       ordinary negative offsets. No bench stepped the code down and then injected.
     - high
     - The wait after ``busy`` is 10 us (``inject_wait``). With the twenty-unit pedestal the lag decays with
       1.4 us at fast_hot, 2.3 us in a pixel 3.9 sigma slow, so 10 us leaves 0.01 and 0.12 LSB. Approaching
       the target from below cannot help at code 0, and a faster loop would need the drawn core.
     - The project's rows settle_error (``settle`` bench: the register's own sequence 0 to 64 and 64 to 0 on
       the far pixel with the row's lines and drop, inject after the wait, charge against the same pixel held
       at the target, at most 0.25 LSB at every corner) and settle_error_samples (five samples at fast_hot)
   * - 19
     - The far-pixel INL was mostly solver noise. The per-code residuals jittered by about 0.1 LSB with
       single-code spikes that also showed on the edge's code voltage, and the DNL read 0.05 to 0.06 LSB rms
       where the unit cells' 0.8% spread gives about 0.008. The cause was device bypass, which holds a device's
       current to within reltol, about 0.27 LSB of the far pixel's 265.
     - high
     - Bypass is off. The bench merges the decoder's breakpoints within 2 ns, damps the trapezoidal step
       (xmu 0.45), lets trtol reach 50 and checks that every code arrives within 0.5 us of its step. Its worst
       code-by-code difference from a reltol 1e-5 run of the same sample is 0.013 LSB (at code 0), and one
       sample costs about 63 CPU seconds on an idle machine.
     - far_inl at slow_cold and fast_hot with the DNL rms printed beside it; ``make inl-reference`` (two
       samples at fast_hot against their reltol 1e-5 reference, at most 0.02 LSB); run times in the design
       notes
   * - 20
     - Magic counts the metal4 over each MIM top-plate contact as overlap to the metal3 bottom plate, although
       the top plate shields it, because the kit's tech file places the MIM layers after every metal. It adds
       0.42 fF from ``inj`` to ``q`` and 67.0 fF across the compensation capacitor, so every extracted charge
       reads about 4% above silicon and the phase margin and noise on the extraction are slightly optimistic.
       The datasheet called the 0.57 fF real wiring.
     - medium
     - The sign-off keeps Magic's extraction, and the top plate keeps its full contact, since a smaller one
       only hides the count and adds plate resistance. The datasheet and the design notes state the count, its
       size and its cause, with the silicon estimate beside the signed-off figures.
     - ``make silicon``: the plates of each capacitor extracted alone, the count removed from the pixel's
       extraction, and the ``row``, ``loop`` and ``noise`` benches on it at every corner (design notes)
   * - 21
     - Two datasheet figures did not say what they measure. "Each step puts at most 0.02 LSB" was the charge
       of one 50 ns clock period, while a whole code step carries about 0.044 LSB, and the core's area of
       2,440 um2 was the sign-off's bounding box of the GDS while its drawn layers span 52.15 by 46.12 um.
     - low
     - The datasheet gives the charge of one clock period and of a whole code step, and the drawn extent
       beside the sign-off's area with the reason they differ.
     - ``code_change`` prints the whole step's charge (``jump_step_charge_lsb``) beside the worst clock period;
       the datasheet against the runs

Plan for the mask register and the array grid
---------------------------------------------

The plan for the per-pixel mask register and the array's supply grid model was read by a reader who had no
part in it, with the kit's Liberty, LEF and SPICE views and a linear RC model of the row's wires, without
circuit simulation. The plan was changed for each case. Neither part is built yet, so each case stands in
``signoff/pending`` until its test exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - 22
     - A clock fed out to pixel 64 and back reaches pixel 1 several ns after ``mask_in`` changes, so pixel 1
       takes the bit launched on the same edge, and the clock edge at every flop is 5 to 10 ns, outside the
       cell's characterised 1.5 ns.
     - high
     - The clock runs forward with the data on a wide track from one strong kit clock buffer, and ``mask_in``
       changes on the falling edge.
     - A ``mask_chain`` transistor bench (readback errors, clock edge at pixels 1, 32 and 64, hold margins),
       not built (``mask_register`` in ``signoff/pending``)
   * - 23
     - Flip-flops without a set come up half 0 after a reset with the clock stopped, and inject on the first
       inject edge.
     - high
     - Flip-flops with an asynchronous set (``sky130_fd_sc_hd__dfstp_1``), set while the clock is stopped.
     - Icarus reset test with the clock held still; transistor flops from a supply ramp with the set held; not
       built (``mask_register``)
   * - 24
     - Flops on the row's analog supply move the far supply and ground by 1.4 to 2.5 mV as they shift, about
       0.5 to 1 LSB into every far front end in one clock period.
     - medium
     - The flops run from the pixel's digital supply and ground, which the loads do not return to.
     - A row bench with the far pixel masked during a load, at most 0.25 LSB a clock period; not built
       (``mask_register``)
   * - 25
     - With the spine open or two equal rows, the grid model's checks cannot see a spine stamped on the wrong
       nodes, and the two-row deck is past the 1,500 kit devices of a CI deck.
     - medium
     - Unequal rows (codes 255 and 0), limit cases that load the spine, a printed nonzero spine current, and
       the two-row deck as a recorded make target.
     - pytest limit cases and the recorded two-row run; not built (``array_grid_model``)
   * - 26
     - 64 transistor flops and two patterns read back break the deck's device and time budget, and a pattern
       that repeats every two bits misses a chain two stages short.
     - medium
     - Transistor flops at both ends of the chain, XSPICE flops with the cell's Liberty delays between them,
       and a pseudo-random pattern.
     - The ``mask_chain`` bench's device count, readback errors and margins; not built (``mask_register``)

Near-to-far error at fast_hot
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 27
     - Pair B has too little drain room at ff and 70 C. Its gates sit at the local ground and ``sense``, so in
       the far pixel it keeps 71 mV beyond saturation and its gm falls 1.8% below pair A's while it carries
       the 40 mV ground imbalance. The far degeneration then sits 0.82 mV low, and the near-to-far error is
       0.297% at fast_hot against 0.003% at tt. The amplifier's comment that both pairs keep their drain room
       does not hold at ff, and the ground-sense test uses a 10 mV step on one pixel.
     - medium
     - Not mended yet. The plan gives pair B 50 to 100 mV more drain room without taking it from the load
       mirror or from tail A at slow_cold, and draws the schematic devices as the layout's fingers. The row
       holds the binding 0.5% limit meanwhile.
     - near_far_error at every corner (met); a headroom row on pair B's margin and a 40 mV ground-sense test
       are not built (``pair_b_drain_room`` in ``signoff/pending``)

CI cost and the low-codes repairs
---------------------------------

The design with the twenty-unit pedestal, the settle bench and the INL bench without bypass was read again,
its clean-clone CI was run with an empty HOME on a second machine, and held-out cases were run on the extracted
pixel. Every nominal and held-out case was within its row. The cases below remained.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 33
     - CI cost more than a slower or a smaller machine can give. The clean-clone run took 37.8 minutes on 8
       cores and 237 CPU minutes on the second machine, against 112 on the machine that built it, so a 2-core
       machine could not finish it in CI's 120 minutes. The settle bench's eight runs took about 100 of those
       minutes, although its 255-to-0 and 64-to-0 traces agree within 2% from 1 us after ``busy`` on, so
       the lag reaches its steady value within the 64-code ramp.
     - high
     - The settle bench runs one transient from code 0 up to 64 and back, with the held references inside
       it, merged breakpoints and no device bypass, about 98 CPU seconds a run against 13 minutes. The code
       check solves each code once with KLU and source stepping, the row transients step up to 10 ns, the INL
       bench lifts the decoder bridge's input limit and doubles its step after each code, the pixel bench
       steps up to 10 ns, and the flow routes on one thread. Each bench's own error is shown against a
       tight-tolerance run in the design notes. The clean-clone CI takes 12.4 minutes on 8 cores and 71.8 CPU
       minutes on the machine that builds it, against 60, after three recorded attempts.
     - The clean-clone CI's wall and CPU time, with each bench's share, in the design notes' run-time table;
       ``ci_cpu_time`` in ``signoff/pending`` with its best figure
   * - 34
     - The INL bench kept a failed measure's value. In its 256-code loop the far source, ground, code and
       sense voltages were read with ``meas`` and never reset, so a code whose measure failed took the
       previous code's voltages and passed as a flat step.
     - low
     - Every value read in the code loop, the arrival check and the gain reads starts from -1e9 before its
       ``meas``, and the bench stops with ``Error:`` naming the code when one is not read.
     - The INL bench itself; a hand run of a deck cut 20 ns short of code 255's sample printed
       ``Error: code 255 was not read`` (design notes)
   * - 35
     - The design notes said that an ``if`` joined by ``or`` is silently false. In ngspice-45 it takes its
       branch like ``|``.
     - low
     - The note is corrected.
     - A two-line deck run in ngspice-45 (design notes, control-language traps)

Headline claims
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 36
     - The 0.5% claim fails with fast NMOS, slow PMOS at 70 C; 0.02 LSB a clock period holds for short code
       changes only.
     - low
     - Both narrowed in README and datasheet.
     - Whole-row runs of both cases; not in CI

Plan for the on-chip reference
------------------------------

The plan for an on-chip reference current, which holds the charge over temperature, was read by a reader who
had no part in it, with the kit's models for res_high_po, cap_mim_m3_1 and the vertical PNP and the project's
signed-off records, without circuit simulation. The plan was changed for each case. The reference is not
built yet, so each case stands in ``signoff/pending`` (``on_chip_reference``) until its test exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 28
     - The kit's corners move the 10 fF plate from 8.17 to 11.93 fF (area term 1.778 to 2.231 fF/um2,
       perimeter term 0.03 to 0.35 fF/um, plate size 0.0455 um), -18% to +20%, and the signed-off records show
       the same spread in charge per code volt. A perfect reference removes only the code voltage's part, so a
       12% process row on the charge cannot be met.
     - high
     - The process row holds the code voltage at code 255 within 2% of typical at 27 C over the process and
       resistor corners. The charge is printed beside it with the capacitor's stated spread.
     - The reference's process bench at ss and ff with resistors and capacitors high and low; not built
   * - 29
     - Each res_high_po segment has an end resistance of about 390 Ohm with its own temperature term. The code
       resistor is one 3.505 um segment with 19% end resistance, a 300 um reference strip under 1%, so from
       0 to 70 C the code resistor rises 2.82% and the strip 3.77%, and the charge falls 0.91% at tt with an
       ideal bandgap, against a 0.5% row.
     - high
     - Every reference resistor is a series string of the code resistor's own segment, which keeps the ratio
       within 0.05%. A temperature stepped inside a deck with ``option temp=`` gives the same res_high_po
       resistance, MOS current and PNP emitter-base voltage as a deck started at that temperature (checked at
       70 C), so the bench may step its temperature.
     - The reference's temperature bench at tt, ss and ff; not built
   * - 30
     - With the reference enabled and the bench's 1 uA still on the pin, the ``iref`` diode carries 2 uA. At
       slow_cold the code voltage at code 255 is then about 650 mV, the far drop about 80 mV and the load node
       below the far pass source, so full scale clips by about a quarter and the headroom rows fail. A start-up
       that acts whenever the core is off also acts while the block is disabled.
     - medium
     - ``reference_enable`` selects exactly one source, with a series switch on each. The start-up acts only
       while enabled, the register changes the mode only at code 0, and the datasheet asks for a front-end
       reset after a mode change, since the pedestal's step puts a few LSB into far front ends.
     - A bench that toggles the mode both ways at code 255 with the bench current connected; the register
       bench at a mode change; not built
   * - 31
     - The core's sizes contradict its current budget. The PNP's emitter-base voltage at 5 uA falls about
       1.7 mV/K, so a flat current with an 11 kOhm PTAT resistor needs about 105 kOhm of emitter-base resistor
       in each branch, not 140 kOhm, and two branches of 11.7 uA exceed the 20 uA budget before the output and
       the amplifier.
     - medium
     - 2.5 uA of PTAT current a branch: PTAT resistor about 21.5 kOhm (10 segments), emitter-base resistors
       about 204 kOhm each (97 segments), about 16 uA in all.
     - The reference's bench prints its supply current and its output current over temperature; not built
   * - 32
     - The row deck and the model's decks hold 1,494 kit devices against 1,500, and the reference adds about
       230 with its segment strings, so a reference inside ``edge`` breaks the deck budget.
     - medium
     - The reference and the edge join in a level of their own that only the internal-mode benches include,
       with one extracted pixel. The whole row in internal mode is a recorded make target.
     - The internal-mode benches print their kit-device counts; not built
