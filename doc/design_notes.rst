Design notes
============

Each entry records a failure met while designing, its cause and the fix. Every figure here is from
``signoff sim signoff/aboline.toml BENCH --corner C`` on the bench that the entry names, at the typical corner
unless a corner is named, and with the design as it stood when the failure was met. Figures are from the
schematic netlists unless the entry says that they come from the extraction of the drawn pixel, as those of
the drawing and of the crossings do. Figures of the finished design are in the README's results table.

Ground port named ``gnd``
-------------------------

The first far-pixel figures were wrong: the far pixel's degeneration and amplifier returned to the edge ground
instead of the row's 64th ground node. ngspice treats a node called ``gnd`` as the global node 0, even as a
subcircuit port. Every cell now names its ground port ``ground``.

Decoder in a DC sweep
---------------------

With one input bridge per code bit, a ``.dc`` sweep through the XSPICE decoder applied only one bridge's change
at each sweep point, so the outputs followed bit 0 alone and 254 of 256 codes failed. ``.op`` was correct.
A single bridge instance now carries all eight bits. The ``decoder`` bench checks the decoder in ``.op`` at
seven codes, in a ``.dc`` sweep over all 256 codes and in ``.tran``, and finds no error at any of the three
corners. The decoder also acts in ``.ac`` and ``.noise`` (checked once at slow_cold outside the benches).
Every bench that sets a code checks its code voltage against code 0 and code 255 and stops with ``Error:``
when the code has not acted.

Charge measured by ``meas integ``
---------------------------------

At a 2 ns step limit, ngspice's ``meas tran ... integ`` gave 5.58 fC and 5.28 fC for the near and far pixels
of the row, where an independent trapezoidal sum of the same ammeter current gave 5.040 fC and 5.036 fC. A
running sum of the saved points (the ``integ()`` vector function) then still read the single-pixel charge 1%
high: the current pulse through the injection capacitor lasts about 0.6 ns, a few time steps, and the
simulator's first-order steps after each breakpoint do not match a trapezoidal sum of the saved points. Every
bench now integrates its ammeter current on a 1 fF bench capacitor through a current-controlled source, which
steps with the same method as the circuit. Its charge per volt of injection-node step is 10.035 fF, the kit's
value for the 2.09 um square capacitor. The apparent 1,700 ppm creep of the pixel charge after 1 us was the
same fault, and is 58 ppm now.

INL sweep under the sign-off's simulator settings
-------------------------------------------------

The sign-off runs ngspice in HSPICE compatibility mode, in which every point of a ``.dc`` sweep restarts the
operating-point search and falls back to gmin stepping. The whole row took about 6 s a point, 25 minutes a
sample. The ``inl`` bench now steps the code through all 256 values in one transient, 5 us a code, and reads
each code at the middle of its step. One sample takes about 6.5 CPU minutes, over the 2-minute budget.

INL run time
------------

One INL sample at fast_hot did not finish within the bench's 10-minute time-out (``signoff sim`` of ``inl``
at fast_hot, 10.0 CPU minutes). The remedies were tried on the ``inl`` deck of that run cut to its first 32
codes, run by hand at fast_hot:

- A dwell of 1.5 us took as long as one of 5 us (61 s against 62 s). Each code change costs about 40 time
  points whatever the dwell: the decoder's events cut the step to about 10 ps, and the step then doubles up
  to its 1 us limit.
- ngspice runs SPARSE unless told. KLU took 62 s where SPARSE took 99 s, with the same INL to five digits.
- The 62 stand-ins are merged into 31 copies at each of pixels 32 and 33, which loads the row with the same
  sum of position times current, so the far drop is kept. This takes 240 kit devices out of the deck and
  moved the INL of the first 32 codes by 0.0002 LSB.
- Device bypass saved another 10% and moved that INL by 0.005 LSB.
- Stepping the codes in Gray order saved 7% of the time points and was not kept.

With KLU and the merged stand-ins the whole sample took 6.3 CPU minutes at fast_hot. That is still three
times the 2-minute budget, and stands in ``signoff/pending`` with these attempts.

The same runs showed that the far pixel settles with a time constant near 1 us, so a sample at the middle of
each 5 us step was about 0.1 LSB short, and more after a major carry. The first 32 codes read 0.109 LSB with
a 5 us dwell and 0.048 LSB with 8 us. Sampled 0.5 us before the end of each step they read 0.038 and
0.035 LSB, so the bench now samples there.

INL start
---------

The release sign-off run read a far INL of 16.6 LSB in mismatch sample 2 at slow_cold (``signoff run
signoff/aboline.toml --release``), where no sample had read over 0.53 LSB before the stand-ins changed. The
transient's starting operating point needed gmin stepping there, and at the code-0 sample, 2.25 us into the
run, the far ground sat at 6.8 mV against its settled 10.0 mV and the far source 18 LSB from its line. Every
later code was in place. Code 0 now holds for 22.5 us before the staircase starts, and the same sample reads
0.37 LSB (``signoff sim signoff/aboline.toml inl --corner slow_cold --samples 2``).

INL and the solver tolerance
----------------------------

The INL of the nominal row (no mismatch) at fast_hot swings by up to 0.3 LSB from one code to the next above
code 150, which a unary array does not do. It is the solver's tolerance. ngspice's default ``reltol`` of 1e-3
allows about 0.3 mV on a 300 mV pass source, 0.27 LSB. Runs of the ``inl`` bench at fast_hot without
mismatch (``signoff sim signoff/aboline.toml inl --corner fast_hot --samples 0``, one thread):

=================================  ==========  ===============
Options                            INL (LSB)   CPU minutes
=================================  ==========  ===============
KLU, bypass, default reltol        0.383       4.9
KLU, bypass, reltol 3e-4           0.077       8.3
KLU, bypass, reltol 1e-4           0.061       9.9
KLU, reltol 2e-4, no bypass        none        over 10 (time-out)
=================================  ==========  ===============

The bench keeps the default tolerance, because the tighter ones double the longest run of the sign-off,
which already misses its time budget. Its INL figures therefore carry up to about 0.3 LSB of solver noise on
top of the circuit's own, so they overstate the INL. The binding row of 1 LSB holds with that noise. The
stretch row of 0.5 LSB, missed by one sample at fast_hot, would likely hold at a tighter tolerance. The
cause and the bench's present settings are in INL measurement error and run time below.

Unit-cell spread
----------------

A unit current source of W = 1.5 um, L = 8 um gave a spread of 1.15 to 1.23% at high gain and up to 1.48% at
low gain, against 1.5%. At 0.5 uA the device sits in moderate inversion, where threshold mismatch times a high
gm/Id dominates, and a wider device barely helped. L = 12 um gives 0.72 to 0.83% at high gain.

DAC headroom
------------

With the cascode-bias diode at L = 3 um, the unit sources kept only 122 mV beyond saturation at slow_cold
while the cascodes kept 440 mV. A diode of L = 5 um balances them.

First amplifier cut
-------------------

Input devices of L = 5 um with a W = 20 um, L = 4 um load mirror left pair B in triode at fast_hot (0.06 V
across it), which gave a 14 mV offset. Long inputs raise the low-threshold device's Vt, and a wide, short load
mirror lowers its gate voltage, so pair B now keeps its drain clear. A 0.42 um wide cascode had 1.25 V of
Vsg and 0.32 V of Vdsat, too much for the tail, and was widened to 4 um.

Second amplifier cut
--------------------

The first cut missed over corners. At fast_hot pair B kept only 0.2 V across it against pair A's 0.47 V, so its
gm was 3.5% low: the pass source followed a 10 mV ground-sense step by 9.71 mV, and the row's near-to-far
error was 0.85%. Tail A's cascode was also 15 mV short of saturation at slow_cold for the far pixel. Both input
pairs now drain into folded low nodes about 0.15 to 0.2 V above ground, carried up by NMOS cascodes, so both
pairs keep their drain room and lose the same share of signal. The near-to-far error at fast_hot fell to
0.17%. The fixes on the way:

- With only pair B folded, the ground-sense test read 9.54 mV at tt. Pair B's signal split at its low node
  between the cascode (about 12 uS) and the load's output conductance (0.26 uS), so only pair B lost 2 to 5%.
  Folding both pairs makes the loss common.
- With the cascode gates on pair B's common source, the load went into triode at fast_hot, because the PMOS
  Vsg falls 0.27 V over the corners and the NMOS Vgs only 0.10 V. A strong-inversion NMOS diode now biases the
  cascodes.
- A pfet_01v8_lvt of L = 32 um stopped ngspice, since the kit's bins end at L = 20.2 um. The tail mirrors are
  L = 20 um.
- 17 of 30 pixel samples failed the 0.2 mV ground-sense limit: the W = 1 um, L = 4 um tail mirrors gave
  about 3.8% spread in the tail ratio. Mirrors of W = 5 um, L = 20 um (the same W/L) give 0.05 to 0.065 mV
  of spread in the test. They draw about 0.84 uA each instead of 1 uA.
- The input offset sigma was about 5.5 mV, from small pairs and weak-inversion loads whose gm was 4.5 times
  the pairs'. Pairs of W = 40 um, L = 8 um and loads of W = 20 um, L = 12 um give 1.28 mV.
- Lengthening the loads put a pole at the mirror node and dropped the phase margin to 53.5 deg at fast_hot. The
  zero resistor grew from l = 170 um to l = 450 um (about 118 kOhm) to cancel it.
- The first pixel bench fed the code line with a current into one kit code-resistor segment, whose own
  mismatch added about 0.6% a sample. The real code resistor is shared by the row and adds nothing to the
  pixel-to-pixel spread, so the bench now drives the code line from a voltage through a plain 2.26 kOhm
  resistor.

The amplifier now draws about 3.4 uA at tt, and the row's stand-ins draw the same through W = 3.4 um.

Core area
---------

The second amplifier cut could not be drawn in a pixel. The device bodies of the amplifier, pass stage and
pulser took 4,431 um2 (input pairs 1,280, tail-B cascode 640, load mirror 480, resistor strings 1,496, MIM
788), 8,900 to 12,700 um2 once drawn, against a budget of 2,500 um2. The resistors moved from the 1.41 um
wide unit (l = 8.6 um) to a 0.69 um wide unit of the same resistance (l = 3.68 um, 2,259 ohm at tt), a quarter
of the area per ohm, and the edge code resistor moved with them so the ratio still tracks. The amplifier's
MOS gate area went from 2,928 um2 to 603 um2 (pairs 1,280 to 320, tail-B cascode 640 to 15, load mirror 480
to 144, tails 200 to 50, second stage 192 to 16), and its 118 kOhm zero resistor of 634 um2 became 41 kOhm of
0.35 um poly, 14 um2. The 1.57 pF compensation capacitor is kept and placed over the devices. The amplifier now
draws 3.22 uA at tt, and the stand-ins draw the same through W = 3.2 um. The failures on the way, each from
``signoff sim`` of the bench named at its corner:

- Input pairs of W = 16 um, L = 5 um read 9.849 mV in the ground-sense test at fast_hot, and the row gave
  0.390% near-to-far error there. Pair B sits only 0.17 V above the folding nodes at fast_hot, and the short
  device's gm fell 1.7% below pair A's. W = 20 um, L = 4 um was worse (9.765 mV) because its lower Vsg takes
  more of pair B's room. L = 8 um, W = 10 um gives 9.93 mV and 0.159%.
- A tail-B cascode of W = 8 um, L = 2 um, sized for the shorter pairs, put its source 40 to 50 mV below pair
  A's common source in the far pixel at slow_cold and fast_hot (operating points outside the benches).
  W = 5 um, L = 3 um brings it within 5 mV at every corner, and the tail ratio is now within 0.016%.
- The first folding cascodes (W = 4 um, L = 4 um at 0.15 uA) left the folding nodes at 0.16 V, so the load
  mirror kept only 25 mV beyond saturation in the slow_cold far pixel. The feed current fell to 80 nA and the
  cascodes widened. At W = 6 um the ``headroom`` bench still read 49.9 mV at tt and 41.8 mV at fast_hot;
  W = 8 um gives 61, 69 and 53 mV at tt, slow_cold and fast_hot, for 0.04% more near-to-far error at fast_hot.
- A load mirror in triode (W = 3 um, L = 18 um), tried for a lower gm, sat 70 mV inside triode at slow_cold,
  and the folding cascodes' mismatch took back its offset saving.
- Without the zero resistor the ``loop`` margin was 61.5, 60.6 and 63.7 deg, from a right-half-plane zero near
  1.4 MHz. 41 kOhm moves it to about 3.5 MHz and gives 73 to 75 deg.

The pixel sigma rose from 0.93% to 1.18% over 30 samples at tt, because the amplifier's offset sigma rose from
about 2.0 mV to 3.4 mV, shared about equally by the pairs and the load mirror.

Drawing the pixel core
----------------------

The core is drawn by ``layout/pixel.tcl`` (``make layout``) in 52.15 um by 46.12 um, 2,440 um2, with the
compensation capacitor over the amplifier. The first packing took 2,700 um2 on interim amplifier sizes and
2,529 um2 on the final ones. Running the metal2 tracks over the devices, raising the small transistors over
their own gate tracks, crossing each input pair over two rows, splitting the folding cascodes into two fingers
and merging wells of the same net brought it to 2,440 um2. The failures met while drawing, each from the
sign-off's DRC or LVS of ``signoff/pixel.toml``:

- Resistor pin metal stopped 0.025 um short of the head metal (Magic metal1 spacing). The pins now overlap the
  heads.
- PMOS gate contacts sat too close to the P+ diffusion (licon.9), with too little local-interconnect
  enclosure (li.5) and poly endcap (poly.8). The contacts moved 0.24 um off the diffusion.
- Every string ended at the wrong head, because an even-length string ends at the bottom head. LVS showed
  broken strings until the parity was fixed.
- ``inject_n``, ``steer`` and ``steer_n`` are both gate and strip nets in their rows, and opened in LVS until
  each got a spine joining its two tracks.
- A local spine under the compensation capacitor's plate shorted ``inject_n`` to the zero node. Every spine
  now runs left of the capacitor, whose place is computed from them.
- Metal3 notches, via2 spacing, wide-metal spacing and capm.11 failed until the spines were drawn 0.38 um wide,
  the metal2 tracks at a 0.42 um pitch and each plate 1.34 um from other nets' metal3.
- Wells 1.27 um apart and taps more than 15 um away failed DRC until the row placement pushed or joined the
  wells and added taps.
- The resistor implant came 0.525 um from N+ diffusion once the zero resistor moved to the left edge. The rows
  now start at 1.45 um.
- The ``q`` plate sat over the dummy track, 0.25 fF of coupling. The injection capacitor moved into the empty
  end of the steering row, which leaves 1.6 aF.
- Labels of inner nets landed on via1 and were lost. They now sit on bare metal2.

The extraction adds 0.57 fF from ``inj`` to ``q`` and 73 fF from ``gate`` to the zero node outside the two
capacitor devices. Most of it is a count of Magic's, described under MIM count of the extraction below. The
pixel's full-scale charge at tt reads 5.380 fC on the extraction against 5.092 fC on the schematic (``pixel``
bench).

Charge amplifier at slow_cold
-----------------------------

A reset device biased to a few pA fell under gmin, and the bench amplifier latched with its output at 0 V,
losing 5% of the charge. The reset gate now sits a fixed offset under the input's rest level, so the reset
follows the corner.

Control-language traps
----------------------

Vectors made with ``let`` belong to the plot of the analysis that was current, so a value kept across
analyses is carried in a ``set`` variable. ``$&`` prints six digits, which hid a 50 mV step in the
output-resistance measure until the step was carried in two parts.

An earlier version of this note said that an ``if`` joining two tests with ``or`` is silently false. That is
not so in ngspice-45. A two-line deck run here with x = 1 and y = 5 takes the branch of
``if (x > 2) or (y > 2)`` exactly as it takes that of ``if (x > 2) | (y > 2)``, and neither takes the branch
when both tests are false. The benches use ``|`` throughout.

Lumped stand-in resistors
-------------------------

A stand-in resistor drawn to the same total length as a 13-segment string has one contact head instead of 13,
and reads 9% low. The stand-ins are drawn to the same resistance instead (l = 126.0 um for 13 units and
l = 214.1 um for 22 units at the unit's 2,258 ohm and 230.7 ohm per um), so each draws the near pixel's
current and the row drop is the true one.

Logic flow
----------

The first flow run stopped at pin placement (PPL-0024): 521 pins need about 709 um of die edge, so the die is
fixed at 200 um square. The flow's port buffering placed delay cells on every port and now uses ``buf_2``. The
per-corner slack hook returns seconds, and the first reader printed 0.000 ns. It now converts the unit and
checks the result against the flow's own worst slack. A reset set by a variable initialiser produced no edge
at time 0, so the reset test found every output unknown until reset was driven at 1 ns.

The flow's CPU time was then cut from 347 s to 212 s at one thread, both runs on a lightly loaded machine.
With the stock settings most of it went to two things. Pin access was computed twice, once in global routing
and again at the start of detailed routing, and took 65 s each time. That time does not depend on the
floorplan, because the access points are found once for each of the 77 unique cell placements (a master in
one orientation). The detailed router then spent 117 s in five passes clearing the met1 shorts in the cluster
that the stock placement density of 0.6 packs into the middle of the core.

Detailed routing now reuses the access points that global routing found and kept up to date through its own
repairs (``-no_pin_access`` in ``DETAILED_ROUTE_ARGS``). On the same placement it went through exactly the same
violation counts as with its own pin access. The cells are placed at a density of 0.40 with two sites of
padding on each side, which the nearly empty core can spare, and the router then needs four passes and about
half the CPU time. Note that the router's antenna repair runs detailed routing again with the same arguments,
and a diode it inserts has no access point. That run stops with DRT-0218, and ``scripts/run_flow.py`` names
the cause in its error. It happened at a density of 0.35, and you should drop ``-no_pin_access`` if it ever
happens with the settings in use.

CPU time moves with the machine's load by up to a factor of 1.5, so the table gives the pin access in global
routing, a fixed piece of work, as a yardstick. A trial that changed only routing reran the detailed route
step, and one that changed placement reran the flow from placement on, which leaves out about 20 s of
synthesis and floorplan. Setup and hold slack are the worst over the slow and fast corners, and every run
ended with no routing or antenna violation unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Pin access
     - Detailed route
     - Violations by pass
     - Setup, hold slack
   * - Stock settings, whole flow, heavier load
     - 532 s
     - 98 s
     - 295 s (88 s of it pin access)
     - 430, 222, 244, 8, 0
     - 32.99, 0.099 ns
   * - Reused pin access, routing only
     - 197 s
     - 98 s
     - 191 s
     - 430, 222, 244, 8, 0
     - same placement
   * - Density 0.35, from placement
     - 263 s
     - 85 s
     - 121 s
     - 309, 168, 181, 10, 0
     - stopped (DRT-0218 after a diode)
   * - Density 0.45, from placement
     - 235 s
     - 66 s
     - 99 s
     - 376, 200, 235, 6, 0
     - 32.70, 0.104 ns, one max slew violation
   * - Density 0.50, from placement
     - 340 s
     - 89 s
     - 163 s
     - 469, 203, 244, 84, 0
     - 33.22, 0.111 ns
   * - Density 0.40, from placement
     - 327 s
     - 86 s
     - 151 s
     - 339, 233, 200, 19, 0
     - 32.93, 0.106 ns
   * - Density 0.40, one site of padding
     - 245 s
     - 81 s
     - 81 s
     - 268, 85, 100, 0
     - 32.72, 0.108 ns
   * - Density 0.40, two sites of padding
     - 175 s
     - 57 s
     - 60 s
     - 247, 86, 93, 0
     - 33.26, 0.097 ns
   * - Kept settings, ``signoff sim signoff/aboline.toml flow -j 1``
     - 212 s
     - 60 s
     - 67 s
     - 247, 86, 93, 0
     - 33.26, 0.097 ns
   * - Stock settings again, whole flow, same load
     - 347 s
     - 67 s
     - 182 s (65 s of it pin access)
     - 430, 222, 244, 8, 0
     - 32.99, 0.099 ns

The kept settings are those of the last but one row, whose run is in ``build/flow_final``. Its max slew, capacitance and fanout
violations are all 0, as they are with the stock settings. The trial at a density of 0.45 was rejected for its
slew violation (2 ps over the 1.49 ns limit at the slow corner) although the bench does not check it.

Model bench
-----------

The model first took the pixel's gain from the single-pixel bench, which then read 1% high (see the charge
measure above), so the model takes its gain from one pixel driven and integrated as in the row. The ground
rejection taken from the ground-sense test alone (gsense raised, the pixel ground still) missed the
common-mode part: at fast_hot with the first amplifier it gave 2.9% of leak, where raising the pixel's ground
and gsense together gave 6.0%, and only the second reproduced the row. The model uses the common-mode run.

Code changes
------------

Each pixel's load and dummy return to the local row supply, so a code change moves every far pixel's
``inj`` node and puts charge into its front end, masked or not. The ``code_change`` bench shows it on the
whole row with the extracted pixel, the far pixel masked and inject low (``signoff sim signoff/aboline.toml
code_change`` at each corner). A direct jump from code 0 to 255 put 11.4 LSB into the far front end at tt,
9.8 at slow_cold and 12.9 at fast_hot. The code register now moves one LSB per clock, and the worst clock
period of its sequence (125 up to 129 across the major carry, a reload, down to 122) put 0.020 LSB at tt,
0.019 at slow_cold and 0.020 at fast_hot, against the project's limit of 0.25 LSB. That is less than the
0.06 LSB of a whole step only because the sequence is short. The far rail settles over many 50 ns clocks, so
each step's charge is spread over them; in a change of a few codes little of it overlaps, but in a longer
change the steps overlap and a clock period carries up to about one whole step. The bench's figure holds for
its own sequence alone.

Noise band
----------

The ``noise`` bench swept ``dec 20 1k 5meg``, whose last point is 4.47 MHz, so ngspice's total left out the
band from 4.47 to 5 MHz, about 2% of the steered state's noise. This was found when the datasheet plot of the
spectrum was checked against the bench's figure. The sweep now stops at 5.02 MHz, so its last point is
5.01 MHz and the band is never short.

Model ground rise
-----------------

The model put the far ground rise at code 255 about 1.9 mV above its own row at every corner (41.66 mV against
39.71 mV at tt in the model bench of the last full sign-off), although the far charges agreed within 0.03%.
Three causes were found at tt on the drawn pixel's extraction, the first two in operating points of one pixel
and one stand-in with their supply lowered against the edge's ``vbamp``, the third in an operating point of
the whole row at code 255:

- The amplifier's bias devices hang from the local supply while ``vbamp`` comes from the edge, so the
  amplifier current falls along the row, from 3.240 uA with no drop to 2.608 uA with 40 mV of drop. The
  model held it constant. The model bench now reads the pixel's supply current in its lowered-supply run as
  well, and the model takes the slope (amplifier_supply_gain, 487% per volt at tt) into each pixel's current.
- The stand-ins drew the amplifier current through one PMOS of W = 3.2 um and L = 4 um, which gave 2.967 uA
  with no drop, 8% short of the amplifier. Copies of the amplifier's six ``vbamp``-gated devices drew
  3.259 uA with no drop and 2.622 uA with 40 mV, within 0.6% of the amplifier, but took the row deck to
  1,804 kit devices against its budget of 1,500. ``scripts/gen_row.py`` now writes one PMOS with the six
  devices' summed W/L at L = 4 um (W = 3.5 um), which keeps the deck at 1,494 kit devices.
- Each stand-in's degeneration then sat at 300.8 mV against the near pixel's 297.5 mV, because the schematic
  pass device needs 3.3 mV less gate-source voltage than the extracted one, and copying the near pixel's gate
  voltage left each stand-in 0.11 uA high. The stand-in's gate source now adds 100 times the difference
  between the near pixel's source and its own to the copied gate voltage, which brings the stand-in's
  degeneration to 297.56 mV.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Model rise
     - Row rise
     - Difference
   * - Before, last full sign-off
     - 41.66 mV
     - 39.71 mV
     - 4.91%
   * - Model with the amplifier's supply slope, stand-ins with the device copies
     - 40.02 mV
     - 40.43 mV
     - 1.02%
   * - Both, and the stand-in's source held at the near pixel's
     - 40.02 mV
     - 40.15 mV
     - 0.34%
   * - As above, with one PMOS of the summed W/L in place of the copies
     - 40.02 mV
     - 40.06 mV
     - 0.10%

The figures come from ``signoff sim signoff/aboline.toml model --corner tt``. The project's row
model_ground_rise holds the difference (``far_ground_rise_error_pct``) at 1% at every corner. The final
figures at every corner are in the datasheet.

The INL row's merged stand-ins take the same PMOS but keep the plain gate copy. With the six device copies
and the corrected gate source they read 21.6 and 12.7 LSB of INL in samples 1 and 2 of
``signoff sim lowgain/lowgain.toml inl --corner lowgain_fast_hot --samples 2``, against 0.30 and 0.41 LSB
before, and the far ground fell to 2 mV at some codes, so the feedback through 31 merged copies upsets the
long transient. The plain copy leaves each merged stand-in about 0.11 uA high, which raises the far drop by
under 1%. The ``row`` bench at tt (``signoff sim signoff/aboline.toml row
--corner tt``) reads a near-to-far error of 0.003% and a far full-scale charge of 5.337 fC with the final
stand-ins.

Model figures and their fault
-----------------------------

The model bench also prints the charge of one code step at the far pixel, which is the model's far charge at
code 255 less that at code 0, over 255. The project's row far_step_charge_typical holds it at tt between
18.5 and 20.4 aF, the full-scale window of fs_charge_typical over its 265 steps. The clean run reads
20.14 aF.

The planted fault ``tests/faults/code_resistor_digits.patch`` types the code resistor's length with two
digits swapped (3.86 um in place of 3.68 um). The code voltage rises by about 4% at both ends of the code,
so the pedestal still reads ten units and the code checks pass, and every model parameter stays in its
range. Applied to a copy of the tree and run with ``signoff sim signoff/aboline.toml model --corner tt``,
it gives a far step of 20.90 aF and misses the row.

Operating points and row run time
---------------------------------

Every bench that sets a code first solves the row at code 0, code 255 and its own code in
``benches/parts/code_bits.spice``, and stops with ``Error:`` when the code voltage is more than 1 LSB from
(code + pedestal) LSB. The ``row``, ``row_uncompensated``, ``code_change`` and ``noise`` benches and the model's
row and noise decks all pass through this check. A profile of the ``row`` deck at fast_hot, run by hand with
``rusage`` after each analysis, showed where the time went. Loading and expanding the 1,494 kit devices took
about 20 s. Each operating point ran SPARSE, because KLU was set only for the transient, and none converged by
Newton from zero. ngspice then fell back on dynamic gmin stepping, which crawls through gmin near 1e-7 S in
steps of a few percent. With the XSPICE decoder each ``op`` alternates between the analog solution and the
decoder's events. The first analog solution always sees code 0, because the input bridges read a zero node
before anything is solved, so every other code needs a second solution from zero. The code check solved code
255 twice, once as code 255 and once as the bench's code. Then the transient's own operating point solved it
once more before its 696 time points at the 2 ns step limit.

Operating point of the row deck alone, at fast_hot, one ``op`` a line:

.. list-table::
   :header-rows: 1

   * - Code and settings
     - Newton iterations
     - Analysis time
   * - 0, SPARSE, gmin stepping (as the bench stood)
     - 824
     - 29.6 s
   * - 0, KLU, gmin stepping
     - 617
     - 11.7 s
   * - 0, KLU, itl1 raised to 1,000
     - 1,517
     - 28.1 s
   * - 0, KLU, source stepping
     - 309
     - 5.4 s
   * - 255, KLU, gmin stepping
     - 1,550
     - 28.2 s
   * - 255, KLU, gmin stepping without the first Newton run (noopiter)
     - 1,348
     - 25.9 s
   * - 255, KLU, noopiter and itl1 400
     - 1,648
     - 29.4 s
   * - 255, KLU, source stepping
     - 614
     - 9.4 s

The code check now solves each code once, with KLU and straight to source stepping (``option klu noopiter
gminsteps=0``), and solves the bench's code last, so the row's far ground rise is still read at code 255.
Source stepping reaches the same point as gmin stepping, within the solver's tolerance. At code 255 the
code voltage differs by 1 uV and the far ground by 0.9 uV.

Source stepping has a trap, which the first trial fell into. ngspice leaves gmin (1 pS) on the diagonal of
every node after source stepping, for every later analysis of the run, where gmin stepping ends with no shunt.
A 1 pS shunt on each 1 fF charge integrator drains it with a time constant of 1 ms, 0.1% a microsecond.
With the transient's operating point also reached by source stepping, the row at fast_hot read 3.9229 fC at the
far pixel where the bench had read 3.9268 fC, and a reference run at reltol 1e-5 on the same path agreed
with the low figure (3.9230 fC), because it carried the same shunt. The run's operating point showed 0.91 pA in
each front end's ammeter, which is gmin times the 0.91 V on ``q``. After its own checks the code check
therefore sets ``option gminsteps=1 srcsteps=0``. Every later operating point goes straight to gmin stepping,
which clears the shunt, and can never fall back on source stepping. The transient's operating point at code 255
stays at about 26 s, so it is now the largest part of the row's run. The ``noise`` bench is the exception. It
sets ``option sparse gminsteps=0 srcsteps=1`` for its two ``.noise`` runs, since KLU breaks ``.noise`` and
1 pS is nothing against the 50 kOhm load that sets the noise. The model bench reaches the operating points of
its offset decks by source stepping too, and its DAC deck with KLU straight into gmin stepping (``option klu
noopiter``), because the shunt spoils the DAC deck's figures (see the failures below).

The transients of ``row``, ``row_uncompensated`` (both in ``benches/parts/row_charge.spice``) and
``code_change`` now run without device bypass, with the trapezoidal steps damped by xmu 0.45, trtol at 10
(``set xtrtol=10``, since XSPICE devices would cut it to 1) and a 10 ns step limit in place of 2 ns. They keep
every breakpoint, because ``minbreak`` needs a ``.tran`` card and both transients of ``code_change`` are started
from its control section. The row takes 162 time points in place of 696, and ``code_change`` 604 and 207 in
place of 1,596 and 810.

Measurement error
~~~~~~~~~~~~~~~~~

Each changed bench was run at fast_hot as it stood, as it is now, and as a reference with a tight reltol, no
device bypass, the plain trapezoidal rule, trtol 1, every breakpoint, the 2 ns step limit and gmin stepping.
The bench runs are ``signoff sim signoff/aboline.toml BENCH --corner fast_hot -j 1``. Each reference is a run
folder's ``run.sp`` run by hand with ``ngspice -b`` and ``SPICE_USERINIT_DIR`` set to the run's ``spice``
folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Reference deck
   * - ``row``
     - the deck as it stood, with ``option klu reltol=1e-5 bypass=0`` in place of the code check's options
   * - ``code_change``
     - the present deck with ``.param solver_reference=1`` added before ``.end``, which sets reltol 1e-4
   * - ``noise``
     - the present deck with ``option sparse noopiter=0 gminsteps=1 srcsteps=1 reltol=1e-5 bypass=0`` in
       place of its own options

.. list-table::
   :header-rows: 1

   * - Figure at fast_hot
     - Before
     - Now
     - Reference
   * - ``row`` near full-scale charge
     - 3.93848 fC
     - 3.93845 fC
     - 3.93845 fC
   * - ``row`` far full-scale charge
     - 3.92677 fC
     - 3.92683 fC
     - 3.92682 fC
   * - ``row`` near_far_error_pct
     - 0.2972%
     - 0.2952%
     - 0.2953%
   * - ``row`` far ground rise
     - 40.2389 mV
     - 40.2398 mV
     - 40.2389 mV
   * - ``code_change`` step_charge_lsb
     - 0.020148
     - 0.020079
     - 0.020147
   * - ``code_change`` sequence_charge_lsb
     - 0.09053
     - 0.09033
     - 0.09053
   * - ``code_change`` charge_lsb_fc
     - 0.0143338
     - 0.0143342
     - 0.0143341
   * - ``code_change`` jump_charge_lsb
     - 13.523
     - 13.520
     - 13.522
   * - ``code_change`` jump_near_charge_lsb
     - 0.73968
     - 0.73959
     - 0.73959
   * - ``noise`` inj_noise_uvrms
     - 250.319
     - 250.326
     - 250.319

The ``code_change`` reference stopped at reltol 1e-5 with a time step too small at 303 ns, the first code
step, on node ``vrow_1``, so its reference is at reltol 1e-4, ten times tighter than the bench. Its jump
transient did finish at 1e-5 and read far and near jump charges of 0.193821 fC and 0.010602 fC, against
0.193823 fC and 0.010601 fC at 1e-4.

The row and noise figures are now within 0.003% of their references, and the row's near-to-far error is
nearer its reference than before (0.0001 against 0.0019 points). The far ground rise moves by 0.9 uV because
it is read from the code check's source-stepped operating point. The ``code_change`` figures moved by up to
0.0002 LSB (sequence_charge_lsb) and 0.002 LSB on the 13.5 LSB jump from their reference, where the bench as
it stood was within 0.0001 LSB and 0.001 LSB. Both are far below the step charge of 0.020 LSB that the bench
reads and its limit of 0.25 LSB.

Run time
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run at fast_hot, one ngspice
     - Before
     - Now
   * - ``row``
     - about 190 s, 696 time points
     - 61 s, 162 time points
   * - ``code_change``
     - 256 s, 1,596 and 810 time points
     - 110 s, 604 and 207 time points
   * - ``noise``
     - about 140 s
     - 54 s

The CPU times include ``signoff sim``'s own extraction of the pixel. They move with the load that other jobs
put on the machine, so the time points are the firmer measure.

Failures
~~~~~~~~

- Raising the Newton limit (itl1) so that the operating point would converge without stepping took 2.5 to
  3 times the iterations. Newton from zero does not converge on the row within 1,000 iterations, and the
  second solution after the decoder's events still falls back on stepping.
- Source stepping for the transient's operating point read every charge 0.1% low, from the shunt described
  above.
- Source stepping in the model's DAC deck (``dac.sp`` of a model run folder at fast_hot, run by hand) read the
  unit cell's output resistance as 3.08 GOhm where gmin stepping and the reference at reltol 1e-5 both read
  160 GOhm, moved the headroom figures by up to 0.75 mV and the code voltage at code 255 by 7 uV, and so
  raised the code voltage's supply gain from 2.22 to 2.28% per volt. The shunt of 1 pS on every node of the
  255 cells is the cause. In the offset deck of seed 101 the same path moved no offset by more than 0.2 uV
  and left the sigma of its ten pixels at 2.6182 mV, and it took 4.5 s of CPU where gmin stepping at reltol 1e-5 took 8.5 s.
- With the code check's ``slot`` counter gone, the ``noise`` bench's own counter was made after the first
  ``op`` and so belonged to its plot, and was lost when ``.noise`` started a new one. The bench stopped with
  ``&slot: no such variable``. It now keys its totals by the steering state.
- The first ``code_change`` reference at reltol 1e-5 stopped at the first code step, as described above.

Run times
---------

Measured on this machine, one ngspice thread a run, with the drawn pixel from its extraction. The CI column
is the time from each run folder's first file to its last in the clean-clone ``.ci/run`` at commit a46c380,
summed over the bench's runs. That run kept all 8 cores busy, and a run under that load takes about 15% more
CPU time than the same run alone (below).

.. list-table::
   :header-rows: 1

   * - Bench
     - Kit devices
     - Runs in CI
     - One run
     - CI, all runs
   * - ``inl``
     - 1,254
     - 20
     - 63 s alone, 80 s in CI, 1,557 time points
     - 26.5 min
   * - ``settle``
     - about 1,150
     - 8
     - 84 s, about 1,240 time points
     - 11.2 min
   * - ``model``, with its ten offset decks, row and noise decks
     - up to 1,494 a deck
     - 3
     - 153 s
     - 7.7 min
   * - ``offset``
     - 99
     - 300
     - 1.1 s
     - 5.3 min
   * - ``flow`` (one thread)
     - 778 cells
     - 1
     - 212 s alone, 300 s in CI
     - 5.0 min
   * - ``code_change``
     - 1,494
     - 3
     - 85 s, 604 and 207 time points
     - 4.2 min
   * - ``row``, ``row_uncompensated``
     - 1,494
     - 3 and 1
     - 56 to 59 s, 162 time points
     - 3.8 min
   * - ``noise``
     - about 1,150
     - 3
     - 36 s
     - 1.8 min
   * - ``dac``, ``pixel``, ``loop``, ``decoder``, ``logic``, ``mask``, ``headroom``, ``power``, ``unary``
     - 0 to 1,052
     - 57
     - 0.8 to 21 s
     - 3.5 min
   * - faults (``code_resistor_digits`` reruns ``model`` at tt, ``code_unit_length`` ``row`` at tt)
     - 
     - 4
     - 6 to 115 s
     - 2.9 min
   * - ``signoff run signoff/pixel.toml``, setup, layout, generated netlists and pytest
     - 
     - 
     - 
     - under 1 min
   * - ``.ci/run`` on a clean clone with an empty HOME (commit a46c380)
     - 
     - 
     - 
     - 12.4 minutes wall on 8 cores, 71.8 CPU minutes (4,220 s user and 91 s system), both configurations
       SIGNOFF PASS
   * - ``.ci/run`` before this work (commit c31bff0, on the machine that built it, which is about 1.5 times
       faster than this one)
     - 
     - 
     - 
     - 17.8 minutes wall on 8 cores, 112 CPU minutes; the same CI took 237 CPU minutes on a slower machine
   * - ``make crossings``, with ``offset``
     - 
     - 
     - 
     - 8.4 minutes wall on 2 cores, 19 CPU minutes (earlier benches)
   * - ``make silicon``
     - 
     - 
     - 
     - 4.7 minutes wall on 2 cores, 9 CPU minutes (earlier benches)

CI run time
~~~~~~~~~~~

CI must finish on a 2-core machine within its 120 minutes, and the specification aims at 30 minutes on 8
cores. The aim for the CPU time of the whole ``.ci/run`` is 60 minutes on this machine, which leaves room for the
mask register and the grid model. Before this work each of the settle bench's eight runs took more than 13 CPU
minutes here. A baseline run of the old bench at fast_hot with its five samples, 6 runs at once beside other
work, hit the bench's 20-minute time-out in every run (4,754 CPU s), so on a loaded machine the old CI could
fail.

Three attempts were made and recorded. The budget is still missed, and ``ci_cpu_time`` stands in
``signoff/pending`` with the best figure, 71.8 CPU minutes.

1. Bench cuts. The settle bench runs one transient from code 0 up to 64 and back (Settling after a code change).
   The code check solves each code once with KLU and source stepping, and the row transients step up to 10 ns
   (Operating points and row run time). The INL bench lifts the decoder bridge's input limit and lets trtol
   reach 50 (INL measurement error and run time). The ``dac`` bench solves with KLU (36 to 20 s a run, the
   figures unchanged but for the cell's output resistance, 166.013 against 166.011 GOhm at tt). The ``offset``
   bench no longer solves an unread operating point at code 255 (about 0.3 s of 1.5 s a sample). The ``pixel``
   bench steps up to 10 ns without device bypass (1,520 to 325 time points). Its charge at tt now agrees with a
   reltol 1e-5 run to six digits, where the 2 ns limit read 2 ppm low, and pixel_sigma at fast_hot moved from
   0.0152853 to 0.0152851. Each change's own error is recorded with it.
2. The logic flow. It routes on one thread (631 CPU s on one thread against 698 on two, run here), reuses the
   global router's pin access and places the cells at a density of 0.4 with two sites of padding, which takes
   it to 212 CPU s with the same rows met (Logic flow).
3. The transient operating point and the load. The row transient's own operating point goes through gmin
   stepping (Operating points and row run time). Reaching it by source stepping, with the charge integrators
   made 1 pF behind a gain of 1,000 so that the 1 pS left by source stepping cannot drain them, ran the fast_hot
   row in 36 s against 42 s for the same deck with gmin stepping, and moved the near-to-far error from 0.2951% to
   0.2945%. About 15 such transients run in CI, so it would save about 1.5 minutes, and it was not kept. The same
   INL sample took 63 CPU s alone and 68 to 75 s with seven copies beside it, so running fewer benches at once
   would save at most about 15%, about 9 minutes, and lengthen the wall time. It was not kept either.

The largest share left is the 20 INL samples, 26.5 of the 71.8 minutes, where the edge's 1,020 DAC-array
transistors are solved at each of the 1,557 time points a sample.

Crossings of the ranges
-----------------------

The sign-off judges every row at tt, slow_cold and fast_hot. Before the corners count as closed, you also run
the short bench of each block at the crossings that the specification's ranges allow, outside CI, with
``make crossings``. The target runs ``signoff sim crossings/crossings.toml BENCH --corner C`` for the
``dac``, ``unary``, ``decoder``, ``pixel`` (no mismatch samples), ``loop``, ``headroom``, ``mask``, ``power``,
``noise`` and ``row`` benches at the four corners below, two benches at a time. It keeps each run's output
and the sign-off's own tables under ``build/crossings`` and prints them at the end. A run that stops with
``Error:`` or does not complete is named as failed and makes the target exit non-zero, while a missed row is
printed by the sign-off as missed. The configuration includes the sign-off's own, so every row and bench
comes with it, and the target runs only the corners that it adds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - Why it is the hardest case
   * - ``crossing_slow_cold``
     - ss
     - 1.62 V
     - 0 C
     - high
     - The higher code voltage and load step take the most room from pair A's tail and the pass device.
   * - ``crossing_fast_hot``
     - ff
     - 1.62 V
     - 70 C
     - low
     - The smallest code voltage and charge at 70 C, and the least capacitance in the loop.
   * - ``crossing_slow_rc_low``
     - ss
     - 1.62 V
     - 0 C
     - low
     - The least code voltage and charge of all, since the poly loses resistance in the cold.
   * - ``crossing_fast_rc_high``
     - ff
     - 1.62 V
     - 70 C
     - high
     - The largest code voltage, load step and charge of all, with pair B at its least drain room.

The first corner has the same settings as slow_cold. The record below is from the run ``make crossings``
on the design with the twenty-unit pedestal: the drawn pixel from its extraction and the edge from its
schematic. The target took 8.4 minutes on two cores while other jobs shared the machine (19 CPU minutes). It
now runs the ``offset`` bench with its 100 mismatch samples at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - slow_cold crossing
     - fast_hot crossing
     - slow, passives low
     - fast, passives high
   * - Near-to-far error (``row``)
     - at most 0.5%
     - 0.019%
     - 0.297%
     - 0.022%
     - 0.227%
   * - Far full-scale charge (``row``)
     - 3.2 to 7.8 fC
     - 7.008 fC
     - 3.887 fC
     - 3.636 fC
     - 7.498 fC
   * - Code voltage at code 255 (``dac``)
     - no row
     - 325.6 mV
     - 263.1 mV
     - 245.5 mV
     - 349.0 mV
   * - Code voltage at code 0, the pedestal (``dac``)
     - no row
     - 23.7 mV
     - 19.1 mV
     - 17.9 mV
     - 25.4 mV
   * - Code error, high gain (``dac``)
     - at most 1 LSB
     - 0.005 LSB
     - 0.002 LSB
     - 0.005 LSB
     - 0.002 LSB
   * - Code error, low gain (``dac``)
     - at most 1 LSB
     - 0.190 LSB
     - 0.119 LSB
     - 0.190 LSB
     - 0.119 LSB
   * - Pedestal (``dac``)
     - 19.5 to 20.5 units
     - 20.00
     - 20.00
     - 20.00
     - 20.00
   * - Offset sigma over the pedestal, 100 samples (``offset``)
     - at most 0.222
     - 0.107
     - 0.138
     - 0.142
     - 0.104
   * - Offset sigma, 100 samples (``offset``)
     - no row
     - 2.58 mV
     - 2.65 mV
     - 2.58 mV
     - 2.65 mV
   * - Unit-cell spread, worst of 3 samples (``unary``)
     - at most 1.5%
     - 0.83%
     - 0.75%
     - 0.83%
     - 0.75%
   * - Decoder errors in .op, .dc and .tran (``decoder``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Pass source movement for 10 mV of ground sense (``pixel``)
     - 9.8 to 10.2 mV
     - 10.00 mV
     - 9.86 mV
     - 10.00 mV
     - 9.86 mV
   * - Phase margin, near and far pixel (``loop``)
     - at least 55 deg
     - 73.7 deg
     - 72.5 deg
     - 69.4 deg
     - 75.9 deg
   * - Injection-node noise (``noise``)
     - at most 400 uVrms
     - 228.0 uVrms
     - 250.3 uVrms
     - 222.8 uVrms
     - 258.4 uVrms
   * - Masked-pixel charge, run at 70 C (``mask``)
     - at most 0.25 LSB
     - 7.6e-7 LSB
     - 8.9e-7 LSB
     - 8.6e-7 LSB
     - 8.1e-7 LSB
   * - Pixel power at code 0 (``power``)
     - 10 uW at typical only
     - 6.50 uW
     - 6.52 uW
     - 6.50 uW
     - 6.52 uW
   * - Far amplifier bias against the near one (``headroom``)
     - at least 50%
     - 77.7%
     - 81.1%
     - 77.7%
     - 81.1%
   * - Least margin beyond saturation in the far pixel (``headroom``)
     - no row
     - 69 mV (load mirror)
     - 53 mV (load mirror)
     - 69 mV (load mirror)
     - 53 mV (load mirror)
   * - Pair B's margin in the far pixel (``headroom``)
     - no row
     - 387 mV
     - 70 mV
     - 387 mV
     - 70 mV
   * - Steering device margin (``headroom``)
     - at least 50 mV
     - 227 mV
     - 254 mV
     - 365 mV
     - 109 mV
   * - Unit-cell output switch margin (``dac``)
     - no row
     - 313 mV
     - 72 mV
     - 391 mV
     - -9 mV

No row is missed at a crossing where the specification sets it. ``signoff sim`` also judges the
typical-only rows at every corner it runs, so the full-scale charge of 4.9 to 5.4 fC reads as missed at each
crossing, which is expected and not a finding. The record has these findings:

- The first record, on the design before the amplifier was re-sized, stopped the ``headroom`` and ``noise``
  runs at ``crossing_slow_rc_low`` with ``Error:``. The headroom bench's code-voltage check stopped below
  250 mV, which the true code voltage of 245.5 mV at that corner also fails, and the noise bench's thermal
  floor (40 kOhm over the full band at 273 K, 54.9 uVrms) sat above the parked noise of 52.9 uVrms with the
  poly low. The headroom check now stops below 200 mV, and the noise floor is the full-band noise of 25 kOhm.
- The unit cell's output switch leaves saturation by 9 mV at ``crossing_fast_rc_high``. Its gate is at
  ground when on, so its source sits one low-threshold gate-source voltage above ground, least at ff and
  70 C, while its drain is the code node at its highest, 349.0 mV. The cascode below keeps 486 mV, so the
  cell still sets its current, its output resistance halves to 58 GOhm and the code error stays at
  0.002 LSB. No row depends on it, so it is recorded here and not held by a row. The sign-off corners do not
  show it, since fast_hot keeps 114 mV with its resistors low.
- The far full-scale charge reaches 7.50 fC at ``crossing_fast_rc_high``, 4% under the 7.8 fC limit, with
  the extraction's extra 0.57 fF across the injection capacitor, of which 0.42 fF is Magic's MIM count (see
  the MIM count below).
- The pedestal is least at ``crossing_slow_rc_low`` (17.9 mV), where the offset's sigma over the pedestal is
  0.142 against the row's 0.222, so the pedestal stands 7.0 sigma of the bench's offset and 5.4 sigma of the
  model's 3.3 mV above zero.
- The steering device keeps only 108 mV at ``crossing_fast_rc_high``, where the high poly puts the load's
  drop at its largest at the lowest supply. The project's row steer_load_headroom holds 50 mV at 1.62 V at
  every sign-off corner.

The thinnest margins that hold are the far pixel's load mirror at 53 mV at both ff crossings, pair B at
70 mV there, and the near-to-far error of 0.30% at ``crossing_fast_hot``.

Code check at low gain
----------------------

The pedestal is ten high-gain unit currents at both gains, while the unit current halves at low gain. The code
voltage is therefore (code + 10) LSB with ``hg`` high and (code + 20) LSB with ``hg`` low, where the LSB is the
code-255 voltage over 265 or 275. The first code checks assumed (code + 10) LSB at both gains, so every bench
that sets a code stopped with ``Error:`` at low gain. The shared check (``benches/parts/code_bits.spice``) and
the checks of ``inl`` and ``dac`` now read ``hg`` at each operating point or sample and take the pedestal from
it, high being above half the supply. The ``dac`` bench also steps codes 0, 1, 16, 128, 254 and 255 with ``hg``
low and prints ``code_error_lg_lsb`` for the project's row dac_code_error_low_gain (at most 1 LSB). At tt
(``signoff sim signoff/aboline.toml dac --corner tt``) the code error is 0.002 LSB at high gain and 0.045 LSB
at low gain, where the LSB is 0.563 mV.

Low-gain INL record
-------------------

The specification's INL rows are written for high gain. You record the far-pixel INL at low gain with
``make lowgain-inl``, which is not part of CI. The target runs
``signoff sim lowgain/lowgain.toml inl --corner lowgain_fast_hot -j 2`` and keeps its output in
``build/lowgain_inl.log`` and ``build/lowgain``. The configuration includes the sign-off's own and adds one
corner, ``lowgain_fast_hot``, with the fast_hot conditions (ff, 1.98 V, 70 C, resistors and capacitors low)
and the parameter ``high_gain = 0``. The row stimulus drives ``hg`` at ``vdd * high_gain``, and the deck's own
default of 1 holds every sign-off corner at high gain. The run takes the far_inl rows' 10 mismatch samples
(seeds 1 to 10) over codes 0 to 255 on the row with merged stand-ins.

The first record ran on the row whose stand-ins drew the amplifier current through one PMOS of W = 3.2 um
(see the model's ground rise below). Every sample reads ``hg`` low and a code voltage of 133 to 144 mV at
code 255 with a pedestal of 20 LSB.

.. list-table::
   :header-rows: 1

   * - Sample
     - Far INL (LSB)
     - Code error (LSB)
   * - 1
     - 0.304
     - 0.172
   * - 2
     - 0.412
     - 0.131
   * - 3
     - 0.483
     - 0.088
   * - 4
     - 0.426
     - 0.111
   * - 5
     - 0.315
     - 0.197
   * - 6
     - 0.335
     - 0.411
   * - 7
     - 0.332
     - 0.250
   * - 8
     - 0.410
     - 0.011
   * - 9
     - 0.280
     - 0.124
   * - 10
     - 0.365
     - 0.148

The worst sample is sample 3 at 0.483 LSB, under the 1 LSB binding limit and 0.017 LSB under the 0.5 LSB
stretch, so no sample misses either. The run took 3,900 s of CPU (65 CPU minutes, 6.5 a sample) and 33 minutes
on two cores while other jobs shared the machine.

Pedestal against the offset
---------------------------

A pixel whose amplifier offset lies below minus the pedestal turns its pass device off at code 0 and gives no
charge over the lowest codes. The pedestal of ten high-gain units was sized for an offset of 2 mV, but the
area cut of the amplifier raised the offset. The ``offset`` bench reads one extracted pixel at code 0 and at
code 32, where every pixel conducts, in 100 mismatch samples a corner, and the project's row pedestal_offset
holds the offset's sigma over the pedestal voltage at 0.222 or less (the pedestal at 4.5 sigma or more). On
the ten-unit pedestal it missed (``signoff sim signoff/aboline.toml offset --corner C --samples 100``, and the
crossings configuration for the last column):

.. list-table::
   :header-rows: 1

   * - Pedestal
     - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow, passives low
   * - ten units
     - offset sigma
     - 2.61 mV
     - 2.58 mV
     - 2.65 mV
     - 2.58 mV
   * - ten units
     - pedestal voltage, mean of the samples
     - 11.3 mV
     - 12.3 mV
     - 10.0 mV
     - 9.3 mV
   * - ten units
     - sigma over pedestal
     - 0.231
     - 0.207
     - 0.265
     - 0.274

The schematic pixel read 3.13 mV at tt over the same samples, and other seeds read up to 3.4 mV on the drawn
one (see the model's offset spread below), so the pedestal was sized for 3.4 mV. The pedestal is now twenty
units: each of the reference's ten pedestal sources carries two cells (``m=2``, since the pedestal's own
mismatch is common to the row) and its cascode twenty. To keep the code voltage at code 255 and the full-scale
charge where they were, the code resistor is the degeneration's unit shortened from 3.68 um to 3.505 um, 3.6%
less resistance, which matches 275 unit currents to the old 265. At tt the code voltage at code 255 is
297.5 mV as before, the LSB 1.082 mV instead of 1.123 mV, the pedestal 21.6 mV and the offset's sigma over the
pedestal 0.120. The far full-scale charge at tt stays 5.336 fC, and one code step at the far pixel falls from
20.14 to 19.40 aF. The larger current at code 0 raised the pixel power at code 0 from 6.60 to 7.24 uW and the
noise at code 16 (now 38.9 mV of code voltage) from 221 to 239 uVrms at tt. The figures after the change at
every corner are in the datasheet.

Offset spread and dead zone in the model
----------------------------------------

The model carries the amplifier's offset spread and the pass device's dead zone. A pixel's degeneration
voltage is the loop's line, the code voltage times the follow gain plus the pixel's offset, and it never falls
below zero, because the pass device conducts one way only. A pixel whose offset lies below minus its code
voltage therefore gives no charge there and draws only its amplifier current. It conducts from the first code
whose voltage clears its offset and follows its line from there, so the code map of a pixel with a large
negative offset starts flat. The share of pixels cut off at code 0 is the normal probability of an offset
below minus the pixel's zero-code margin, which is the loop's line at code 0 with the pixel's own ground rise
and supply drop. The share of 64-pixel rows that hold such a pixel is taken over the row's 64 margins.

The spread comes from the model bench's own block runs. Ten decks of ten drawn pixels each share one code
line and one ``vbamp`` diode, and read every pixel at code 0 and at code 32, where every pixel conducts. The
offset is the source voltage less the code voltage at code 32, as in the ``offset`` bench, and the sigma is
the sample sigma over the 100 pixels. The sign-off turns the kit's mismatch on for a sample with
``.param MC_MM_SWITCH=1`` and ``.option seed=N`` in the header of the run's deck, where the header of a
nominal run holds ``MC_MM_SWITCH=0`` and seed 1 (read from the run folders of
``signoff sim signoff/aboline.toml offset --corner tt --samples 2``). Each offset deck is written with a copy
of the sign-off's header in which those two lines are replaced, with seeds 101 to 110, apart from the sign-off's
sample seeds. Every other model deck includes the header unchanged, and the bench stops with ``Error:`` when
that header switches the mismatch on.

Design failures and checks
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first offset deck added ``MC_MM_SWITCH=1`` and ``.option seed=101`` after the header. The switch took
effect, but ngspice keeps the first seed that it reads and warns of the others, so the deck ran with the
header's seed 1 and its first pixel repeated sample 1 of the ``offset`` bench exactly (25.281 mV at code 0 in
both). The bench now replaces the header's seed line and stops when the header holds no seed or more than one.

A deck that draws no mismatch gives pixels that agree to about 1 pV (three nominal pixels read 21.7345302 mV at
code 0), while the kit spreads them by millivolts. The bench stops when the offsets of one deck span less than
1 uV. In the runs below, the block runs without mismatch give the same systematic offset (-0.0301 mV at tt)
and the same row and model charges at tt to six digits as the bench did before the offset decks were added.

An extracted pixel holds 95 kit devices, so a deck of ten pixels with its bias diode and code resistor holds
952. ngspice's expansion grows faster than the device count, so ten small decks cost less than larger ones.
Decks run by hand with ngspice at tt took 0.8 s for 1 pixel, 2.0 s for 4, 3.3 s for 8, 4.4 s for 10 and 9.1 s
for 15 (1,427 kit devices).

Results
~~~~~~~

The figures are from ``signoff sim signoff/aboline.toml model --corner C``, run one corner at a time. The offset
bench's sigma is from ``signoff sim signoff/aboline.toml offset --corner C -j 2`` (seeds 1 to 100).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Offset sigma, 100 pixels (``offset_sigma_mv``)
     - 3.32 mV
     - 3.27 mV
     - 3.40 mV
   * - Offset bench sigma, 100 samples
     - 2.61 mV
     - 2.58 mV
     - 2.65 mV
   * - Mean drawn offset (``offset_mean_mv``)
     - -0.53 mV
     - -0.51 mV
     - -0.58 mV
   * - Pedestal over sigma (``pedestal_over_offset_sigma``)
     - 6.51
     - 7.24
     - 5.69
   * - Share of pixels cut off at code 0 (``cutoff_pixel_share``)
     - 4.1e-11
     - 2.4e-13
     - 9.4e-9
   * - Share of rows holding one (``cutoff_row_share``)
     - 2.6e-9
     - 1.5e-11
     - 6.0e-7
   * - Least degeneration at code 0 of the 100 pixels (``least_zero_code_deg_mv``)
     - 11.7 mV
     - 13.9 mV
     - 9.2 mV
   * - far_fs_error_pct (model_agreement, at most 1%)
     - 0.015%
     - 0.016%
     - 0.017%
   * - far_ground_rise_error_pct (model_ground_rise, at most 1%)
     - 0.10%
     - 0.78%
     - 0.34%
   * - far_step_charge_af (far_step_charge_typical, 18.5 to 20.4 aF at tt)
     - 19.40 aF
     - 25.48 aF
     - 14.29 aF
   * - Offset decks, CPU time
     - 53 s
     - 59 s
     - 41 s
   * - Whole model bench, CPU time of ngspice
     - 219 s
     - 246 s
     - 193 s

Every row holds. The step charge is judged at tt only, so ``signoff sim`` at the other corners reports it as
missed, as it did before. The offset decks add under a minute of CPU time at each corner.

Offset sigma against the offset bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's sigma is about 27% above the offset bench's at every corner. Both draw the same extracted pixel
from the same kit, and the two decks agree pixel for pixel (the first pixel of a deck with seed N reads the
bench's sample N exactly), so the difference is one of sampling. The runs below were decks written by the model
bench's own functions and run by hand with ngspice at tt, on the header and netlist of the model bench's tt
run.

- Over 300 pixels (decks of ten, seeds 101 to 130), the offset is linear in the threshold shifts that the kit
  draws, within 0.02 mV rms. The eight input fingers (W = 5 um, L = 8 um) enter with a weight of 0.43 each,
  the load mirror (W = 6 um, L = 12 um) with 2.5 and the folding feed sources (W = 0.5 um, L = 16 um) with
  0.09. With the kit's own threshold mismatch for these sizes, this gives an offset sigma of 3.14 mV.
- Single-pixel decks of 100 seeds read 2.61 mV (seeds 1 to 100, the bench's), 2.77 mV (101 to 200), 2.73 mV
  (20001 to 20100, ``--seed 2``), 3.24 mV (301 to 400), and 3.31 and 3.43 mV on two sets of widely spaced seeds.
  Seeds 101 to 200 with 20 extra devices drawn ahead of the pixel read 3.15 mV. The 300 pixels of the ten-pixel
  decks read 3.23 mV.
- The threshold draws of every transistor have the kit's sigma at every position in a deck, and 60 ``agauss``
  draws of a plain deck over 400 consecutive seeds show no correlation beyond sampling.

The sample sigma of 100 normal draws has a standard error of about 7%, 0.22 mV here. The bench's 2.61 mV lies
about two standard errors below the 3.14 mV that the kit's mismatch predicts, and the model's 3.32 mV under one
above it. No other cause was found. At the model's sigma the pedestal still holds 5.7 sigma at fast_hot, where
it is least, and the offset over the pedestal is 0.18 against the pedestal_offset row's 0.222.

Settling after a code change
----------------------------

The pixel's loop is slowest at code 0, so a pixel that has just been stepped down to a low code still carries
part of the old current when ``busy`` falls. The ``settle`` bench (``benches/settle.sp``) measures what is
left at the next inject edge. The code register's own sequence, from its Icarus run
(``tests/logic/settle_sequence_tb.sv``, written into ``benches/parts/settle_sequence.spice`` by
``scripts/write_code_sequence.py``), starts at code 0, goes up to 64 and back down to 0, and holds each
target for 480 clocks after ``busy`` falls. The bits drive the schematic edge with its decoder through
1 kOhm with 1 ns edges, and the edge drives the extracted far pixel through the row's code, sense, bias and
inject lines (64 segments of 42 Ohm and 15 fF, as in ``scripts/gen_row.py``).

The whole bench is one transient from one operating point at code 0, with four inject edges. Each charge is
read from 10 ns before its edge to 190 ns after it (``window_before``, ``window_after``), and each inject
pulse lasts 2 us.

.. list-table::
   :header-rows: 1

   * - Read
     - Code
     - Inject edge
   * - pixel held at code 0
     - 0
     - 1 us after the operating point (``hold_inject``), 3.3 us before the first load
   * - 0 to 64
     - 64
     - ``inject_wait`` after ``busy`` falls
   * - pixel held at code 64
     - 64
     - twice ``inject_wait`` after ``busy`` falls, 4 us before the second load
   * - 64 to 0
     - 0
     - ``inject_wait`` after ``busy`` falls, the end of the run

The pixel's own LSB is the difference of the two held charges over 64, and the code LSB is the code voltage
(``code`` less ``sense``) at the read held at 64 over 84. The bench prints each sequence's charge against the
pixel held at its target in LSB (``settle_0_to_64_lsb``, ``settle_64_to_0_lsb``) and the larger size of the
two as ``settle_error_lsb``, which the project's rows settle_error (every corner) and settle_error_samples
(five mismatch samples at fast_hot) hold at 0.25 LSB. It also prints the pass source against the held pixel
once a microsecond after ``busy`` falls and the number of time points (``time_points``). It stops with
``Error:`` when the sequence is not 0, 64, 0, when a measure did not run, when a code voltage is more than
1 LSB from (code + 20) LSB, when an inject pulse ends less than 1 us before the next load or read, or when
no time point sits on an inject edge.

The step down from 64 is as hard as the one down from 255. The pass source lags a 20 LSB a microsecond ramp
by a fixed amount once the ramp has run for a few time constants, so the lag when ``busy`` falls depends on
the last steps of the ramp and not on where it started. Sample 2 at fast_hot, run with the earlier bench,
which also ran 255 to 0, traced the pass source after 255 to 0 and after 64 to 0 within 2% of each other at
every 1 us step: 9.49 and 9.33 LSB at 1 us, 0.077 and 0.074 LSB at 9 us, with charges of 0.0372 and
0.0384 LSB. The step up to 64 is kept as the case that ends on the loop at code 64.

The read held at 64 comes 20 us after ``busy`` falls, where the 0 to 64 lag has long decayed. With
``held_check`` set to 1 the bench runs a second transient that holds the same pixel at code 64 from its own
operating point, injects 1 us later with the same charge window, and prints both differences. At fast_hot,
sample 2, on a copy of the sign-off run folder's deck with ``.param held_check = 1`` added:

=========================================  =========================================
Figure                                     Pixel held from its operating point less
                                           the read held at 64 (LSB)
=========================================  =========================================
charge (``held_check_charge_lsb``)         0.00003
pass source (``held_check_source_lsb``)    -0.0001
=========================================  =========================================

The row's stand-ins have no amplifier, so they put nothing on the code and sense lines. The real row has 64
pixels there, and the far pixel netlist (``benches/parts/far_pixel_netlist.spice``) gives each of taps 1 to 63
one pixel's pin loads. These were measured with ``.ac`` on the extracted pixel at fast_hot at 1 MHz, the scale
of one code step's settling: 0.25 pF on ``code`` (0.20 to 0.22 pF at slow_cold and at codes 64 and 255), 0.12
pF on ``sense``, 0.20 pF on ``vbamp`` to the local supply and 4 fF on ``inject``. With them the edge's code
voltage ends each 50 ns clock of a ramp about 0.4 LSB short of the new code at fast_hot.

Every pixel follows the same code, so after a code change the whole row lags as the far pixel does. Each
supply and ground segment of the far pixel netlist is therefore 1.5 Ohm times the number of pixels beyond it
and carries this pixel's current alone, 3,120 Ohm in all on each rail. Each tap then sits where it sits in a
row of pixels that all draw what this one draws, at every instant of the settling. The bench prints the far
ground rise at the two held reads (``far_ground_zero_mv``, ``far_ground_64_mv``): 11.8 and 18.8 mV at tt,
11.7 and 18.6 mV at slow_cold, 12.0 and 19.1 mV at fast_hot. The earlier bench read 39.7, 39.2 and 40.2 mV at
code 255. The design values in ``benches/parts/design.spice`` are 41.6 mV at code 255 and 11.8 mV at code 0,
the code-0 value raised from 10.6 mV for the doubled pedestal, which the ``loop`` bench uses for the far pixel
at code 0 (72.4 deg at fast_hot after the change).

The charge is read 190 ns after the edge, because a photon-counting front end shapes in about 100 ns, and a
later window lets the pixel settle during the window itself. The held pixel's charge rings by about 0.3 LSB
over the first microseconds after the edge, the same way at every read, so the difference is not affected.
At fast_hot with a 5 us wait, a window of 990 ns read 0.14 LSB where 190 ns reads 0.29 LSB.

Measurement error and run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's solver settings, and those of the reference run that checks them, are:

.. list-table::
   :header-rows: 1

   * - Setting
     - Bench
     - Reference
   * - Device bypass
     - off
     - off
   * - reltol
     - 1e-3 (the default)
     - 1e-5
   * - Integration
     - trapezoidal with xmu 0.45
     - trapezoidal (xmu 0.5)
   * - Breakpoints
     - merged within 2 ns (minbreak)
     - all
   * - trtol
     - 5 (``set xtrtol=5``)
     - 1, as ngspice sets it when XSPICE devices are present
   * - Step limit
     - 500 ns
     - 100 ns

The inject drive has extra corners at the same level 10, 30, 70, 130 and 190 ns after each edge and 10 ns
before it, so that both ends of each charge window fall on time points and the steps stay short inside it.
The reference is the same deck with ``solver_reference`` at 1. It was run once, at fast_hot on sample 2
(offset -6.1 mV), on a copy of the deck of ``signoff sim signoff/aboline.toml settle -j 2`` from its
``fast_hot_sample_2`` folder with ``.param solver_reference = 1`` added before ``.end``, by
``ngspice -b run.sp`` in that folder with the run's ``.spiceinit``. It took 12,714 time points and 702 CPU
seconds.

=========================================  ============  ============  ===========
Figure, fast_hot sample 2                  Bench         Reference     Difference
=========================================  ============  ============  ===========
Pixel's LSB (aC)                           14.033        14.032        0.001
Far ground at code 0 (mV)                  10.894        10.894        0
Far ground at code 64 (mV)                 17.837        17.837        0.000
0 to 64, charge (LSB)                      -0.0013       -0.0011       -0.0002
0 to 64, pass source at the edge (LSB)     -0.0023       -0.0023       0.0000
64 to 0, charge (LSB)                      0.0402        0.0384        0.0018
64 to 0, pass source at the edge (LSB)     0.0448        0.0428        0.0020
64 to 0, source 1 us after ``busy`` (LSB)  9.445         9.313         1.4%
64 to 0, source 5 us after ``busy`` (LSB)  0.7096        0.6931        2.4%
64 to 0, source 9 us after ``busy`` (LSB)  0.0766        0.0735        4.3%
0 to 64, source 1 us after ``busy`` (LSB)  -5.360        -4.952        8.2%
0 to 64, source 5 us after ``busy`` (LSB)  -0.0160       -0.0161       -0.6%
=========================================  ============  ============  ===========

The bench reads the settling error 0.002 LSB high, 5% of the worst figure and under 1% of the limit. Its
trace of the pass source after 64 to 0 stands 1.4% above the reference's at 1 us and 4.3% at 9 us. The
difference at 1 us comes from the ramp, and a 250 ns step limit moved the trace by under 1%. The trace is
linear interpolation between time points, which reads the fast settling at code 64 high at 1 us.

The earlier bench spent about 31 time points on each of its 383 clocks of code change. The trials below
were run by hand on the fast_hot sample 2 deck, one ngspice each, with ``rusage all`` around the run. Their
CPU times were taken with the machine's load between 5 and 11, and shift with it by up to a factor of two,
so the count of time points is the firmer measure. Every trial before the window corners read the charge
window on steps that LTE chose alone.

.. list-table::
   :header-rows: 1

   * - Settings
     - Time points
     - CPU seconds
     - 0 to 64 (LSB)
     - 64 to 0 (LSB)
   * - earlier bench, 255 to 0, 0 to 64, 64 to 0 and two held runs, bypass on, reltol 3e-4, trtol 1, 100 ns
     - 15,033 + 90 + 89
     - 790
     - -0.0048
     - 0.0384
   * - one transient, old settings
     - 5,772
     - 324
     - 0.0013
     - 0.0418
   * - minbreak, xmu 0.45, trtol 10, 1 us, no window corners
     - 1,012
     - 95
     - -0.123
     - -0.263
   * - the same with xmu 0.5
     - 975
     - 90
     - -5.62
     - -2.02
   * - minbreak, xmu 0.45, trtol 1, 1 us, no window corners
     - 1,612
     - 128
     - -0.0090
     - 0.0428
   * - window corners, trtol 10, 1 us
     - 1,130
     - 98
     - 0.0485
     - 0.0386
   * - window corners, trtol 10, 500 ns
     - 1,159
     - 92
     - 0.0185
     - 0.0401
   * - window corners, trtol 3, 1 us
     - 1,362
     - 104
     - -0.0038
     - 0.0388
   * - window corners, trtol 5, 500 ns (the bench)
     - 1,241
     - 109
     - -0.0013
     - 0.0402
   * - window corners, trtol 5, 250 ns
     - 1,285
     - 99
     - -0.0013
     - 0.0398
   * - reference
     - 12,714
     - 702
     - -0.0011
     - 0.0384

Of the bench's 1,241 points at fast_hot sample 2, 884 fall in the two ramps (7 a clock, set by the restart
after each code step's breakpoint), about 45 in each charge window, about 20 after each pulse's fall and 22
in each 10 us wait.
A run costs about 10 s of netlist expansion, 17 to 26 s of operating point (1,676 Newton iterations through
dynamic and then true gmin stepping) and 75 to 92 s of transient at about 15 ms an iteration, almost all of
it loading the edge's DAC array. The earlier bench also ran two more operating points for its held runs,
about 30 s each.

Failures met
~~~~~~~~~~~~

The first run stepped the code by two LSB every other clock. ngspice's ``alter`` takes fewer than about 1,000
words, and bit 0 of the sequence needed over 1,500, so ``alter: too many args`` left bit 0 at its last DC
value. The generated file now holds the bit drives as netlist PWL sources. The shared code check
(``benches/parts/code_bits.spice``) declares its own bit sources, so the settle bench takes its code LSB from
the code voltage at the read held at 64 and stops with ``Error:`` when the code at an inject edge is more than
1 LSB from (code + 20) LSB.

``compose`` reads a list of negative values as one expression, so ``compose x values -1.5 -2.5`` makes a
scalar of -4. The bench keeps each charge as a named scalar in the ``const`` plot, which every later analysis
can read.

With device bypass at the default tolerance the 0 to 64 sequence read -0.057 LSB at fast_hot with a 12 us
wait, while its pass source was within 0.001 LSB of the held pixel's. A bypassed device keeps its current to
within reltol, and the pass source at code 64 sits near 81 mV, so it converged only to about 0.08 LSB. The
earlier bench ran at ``reltol=3e-4`` with bypass for this reason, and bypass at 1e-4 found a false operating
point in both of its held runs, which the code check stopped with ``Error:``. The bench now runs without
bypass at the default reltol, and its 0 to 64 figure is within 0.0002 LSB of the reference.

With the datasheet's wait of 5 us the earlier bench missed the row at fast_hot (``signoff sim
signoff/aboline.toml settle --corner fast_hot``):

========  ===============  ==============  ===============
Wait      255 to 0 (LSB)   0 to 64 (LSB)   64 to 0 (LSB)
========  ===============  ==============  ===============
5 us      0.293            -0.067          0.270
========  ===============  ==============  ===============

This run was at the default tolerance with bypass, so its 0 to 64 figure is mostly solver noise.

The cause is the loop at code 0. The doubled pedestal raised the far pixel's unity-gain frequency at code 0 to
104 kHz at fast_hot (``signoff sim signoff/aboline.toml loop --corner fast_hot``) and 144 kHz at slow_cold,
but the pass source still lags by about 21 LSB when ``busy`` falls after the 20 LSB a microsecond ramp, and
the lag decays with a time constant near 1.4 us. A pixel with a negative offset runs less current at code 0
and settles more slowly. The upward sequence is not affected, because the loop at code 64 settles within 0.02
LSB in 5 us. Approaching every target from below cannot help at code 0, and a faster low-code loop would need
the pixel core and its layout, so the wait is lengthened.

The wait was chosen with the earlier bench from the pass source's lag behind the held pixel (in LSB) after
the 255 to 0 sequence at fast_hot, with ``inject_wait`` at 12 us (``signoff sim signoff/aboline.toml settle
--corner fast_hot --samples 8 -j 2``, stopped after five samples). The last case adds 10.2 mV in series
with the far pixel's ``sense`` pin in a copy of the deck, which lowers its current at code 0 as an offset of
-10.2 mV would. That is 3.9 sigma of the extracted pixel's offset at fast_hot, whose sigma is 2.65 mV over
100 samples (``signoff sim signoff/aboline.toml offset --corner fast_hot``, -7.7 to +5.8 mV, 84 s of CPU).
The offset is the held pixel's pass source less its code voltage at code 0.

====================  ============  ======  ======  ======  ======  ======================
Pixel                 Offset (mV)   5 us    8 us    10 us   11 us   Time constant, 5-8 us
====================  ============  ======  ======  ======  ======  ======================
nominal               -0.1          0.33    0.040   0.012   0.007   1.43 us
sample 1              +3.2          0.22    0.024   0.007   0.005   1.36 us
sample 2              -6.1          0.71    0.133   0.045   0.027   1.79 us
sample 3              -3.9          0.52    0.080   0.025   0.014   1.61 us
sample 4              +3.6          0.21    0.023   0.007   0.005   1.36 us
sample 5              +1.2          0.30    0.035   0.010   0.006   1.41 us
-10.2 mV on sense     -10.3         1.16    0.31    0.134   0.088   2.28 us
====================  ============  ======  ======  ======  ======  ======================

The charge error is close to the lag 0.19 us after the edge. A wait of 10 us (``inject_wait``) leaves about
0.12 LSB for the pixel at -3.9 sigma, half the row, and 0.01 LSB for the nominal pixel. A wait of 8 us would
leave 0.29 LSB there. The datasheet's rule becomes 10 us after ``busy`` falls.

The first trials of the one-transient bench took the ``inl`` bench's settings, trtol 10 with a 1 us step
limit. The pass source at each inject edge came within 0.002 LSB of the reference, but the charges read
-0.123 LSB (0 to 64) and -0.263 LSB (64 to 0) where the reference reads -0.001 and 0.038, and -5.6 and -2.0
LSB with plain trapezoidal steps. The charge 190 ns after the edge rests on how the ringing after the edge is
integrated. The steps that LTE chooses at trtol 10 depend on what came before each edge, so the error does
not cancel between a sequence and its held read. The inject drive now
carries corners through each window and the bench runs at trtol 5. At trtol 10 the corners still left the
0 to 64 figure 0.049 LSB off with a 1 us limit and 0.019 LSB with 500 ns.

The first ``held_check`` run read the pixel held at 64 from its operating point 0.197 LSB above the read in
the transient, with the pass sources within 0.0001 LSB. Its inject drive had no window corners, while the
transient's had. With the same corners the two agree within 0.00003 LSB.

The trial with a 250 ns step limit stopped with ``Error:``, from a check that then covered the first code step
of each load as well as the inject edges. A time point had landed 0.48 ns before the first step of the first
load, within minbreak, so ngspice dropped that breakpoint and the decoder saw the new code one clock late.
One clock's delay 13 us before the read is harmless, so the check now covers the inject edges alone. The
corner 10 ns before each edge leads into it in fixed steps (-9, -7, -3 and 0 ns in every run examined), so a
time point cannot land just before the edge unless it also landed just before that corner.

Spice3 gmin stepping (``option gminsteps=10``) found the operating point at fast_hot sample 2 in 721 Newton
iterations in place of 1,676, which would save about 10 s a run. At tt and slow_cold it failed and fell back
on source stepping, and at tt both figures moved by about 0.004 LSB (0.0021 to -0.0023 for 0 to 64, 0.0023 to
-0.0017 for 64 to 0), although both reads of the 0 to 64 figure come more than 17 us after the start. Where
the start leaves so lasting a mark was not traced. The bench keeps the default operating point, and figures
under about 0.004 LSB are within the operating point's own error.

Settling record
~~~~~~~~~~~~~~~

With the 10 us wait every run holds the rows with a wide margin (``signoff sim signoff/aboline.toml settle
-j 2``, each row at its own corners, as in CI). The figures are in LSB of the pixel's own charge, whose LSB is
given in aC. The last column is the worst of the earlier bench, which also ran 255 to 0 at reltol 3e-4 with
device bypass, where it was recorded.

=====================  =========  =========  ========  ===========  ===========  ============
Run                    LSB (aC)   0 to 64    64 to 0   Worst        Time points  Earlier worst
=====================  =========  =========  ========  ===========  ===========  ============
tt                     19.49      0.0021     0.0023    0.0023       1,206        0.0058
slow_cold              25.59      -0.0017    0.0017    0.0017       1,267        0.0154
fast_hot               14.32      -0.0012    0.0096    0.0096       1,235        0.0099
fast_hot sample 1      14.05      -0.0013    0.0050    0.0050       1,240        0.0088
fast_hot sample 2      14.03      -0.0013    0.0402    0.0402       1,241        0.0384
fast_hot sample 3      14.35      -0.0010    0.0218    0.0218       1,221
fast_hot sample 4      14.48      -0.0033    0.0050    0.0050       1,214
fast_hot sample 5      14.03      -0.0033    0.0093    0.0093       1,210
=====================  =========  =========  ========  ===========  ===========  ============

The eight runs took 783 s of CPU, 98 s a run with the sign-off's own work, and 400 s on two cores with the
machine's load near 5. The earlier bench took 4 to 6 CPU minutes a run on the machine of the run-time
table, which is about 1.5 times faster than this one, and 790 s here for sample 2 with the load near 10, with
15,212 time points. Sample 2 has an offset of -6.1 mV (-2.3 sigma at fast_hot), and its lag of 0.71 LSB at
5 us would have missed the row by about 0.4 LSB at the old wait, so the five samples catch a wait that is too
short. The 0 to 64 figures are below 0.004 LSB in every run, and
these and the tt and slow_cold figures are within the bench's own error.

INL measurement error and run time
----------------------------------

The ``inl`` bench runs the row with merged stand-ins through all 256 codes in one transient. Code 0 holds for
22.5 us and every later code for 5 us, and each code is read 10 ns before its step ends, so that the sample
rests on the time point at the corner of the bits' pulses. Every measured value is set to -1e9 before its
``meas``, and a code, an arrival or a gain select that was not read prints an ``Error:`` line that names it
and voids the run. The bench prints the far pixel's INL (``far_inl_lsb``) and the rms and worst of its DNL
(``far_dnl_rms_lsb``, ``far_dnl_worst_lsb``) against the same least-squares line, and writes every code's far
and edge voltages to ``inl_codes.dat`` in the columns that ``scripts/datasheet_plots.py`` reads. Its solver
settings, and those of the reference run that checks them, are:

.. list-table::
   :header-rows: 1

   * - Setting
     - Bench
     - Reference
   * - Device bypass
     - off
     - off
   * - reltol
     - 1e-3 (the default)
     - 1e-5
   * - Integration
     - trapezoidal with xmu 0.45
     - trapezoidal (xmu 0.5)
   * - Breakpoints
     - merged within 2 ns (minbreak)
     - all
   * - trtol
     - 50 (``set xtrtol=50``)
     - 1, as ngspice sets it when XSPICE devices are present
   * - Step limit
     - 2 us
     - 1 us
   * - Input limit of code models (convstep, convabsstep)
     - lifted (1e3)
     - lifted (1e3)

The reference is the same deck with the corner parameter ``solver_reference`` at 1. ``make inl-reference``
runs samples 1 and 2 at fast_hot both ways through ``inl_reference/inl_reference.toml`` and compares each pair
with ``scripts/inl_compare.py``. The script fits each run's far and edge voltages with lines of their own,
prints the INL and DNL rms of both runs and the largest code-by-code difference of their INL, and exits
non-zero when the far pixel's difference exceeds 0.02 LSB.

Measurement error
~~~~~~~~~~~~~~~~~

The fast_hot references below are the reference half of ``make inl-reference``, run as ``signoff sim
inl_reference/inl_reference.toml inl_reference --samples 2 -j 1`` (2,763 CPU seconds, about 23 minutes a run
while other jobs loaded the machine). The slow_cold references are the sign-off's own run-folder decks run by
hand with ``solver_reference`` set to 1 (1,218 and 903 CPU seconds). The bench runs are the run folders of
``signoff sim signoff/aboline.toml inl -j 2`` under Sign-off samples below, and each is compared with its
reference by ``scripts/inl_compare.py BENCH REFERENCE``. The last column is the bench at trtol 10, as it
stood before. Lifting the input limit (see Run time below) left its codes unchanged, the same to every digit
in ``inl_codes.dat`` of fast_hot sample 1 and in every printed figure of the four samples.

.. list-table::
   :header-rows: 1

   * - Sample
     - INL, bench (LSB)
     - INL, reference (LSB)
     - DNL rms, bench (LSB)
     - DNL rms, reference (LSB)
     - Worst difference (LSB)
     - Worst difference at trtol 10 (LSB)
   * - fast_hot 1
     - 0.0895
     - 0.0898
     - 0.0077
     - 0.0076
     - 0.0103 at code 0
     - 0.0026 at code 2
   * - fast_hot 2
     - 0.0437
     - 0.0433
     - 0.0078
     - 0.0077
     - 0.0100 at code 0
     - 0.0062 at code 1
   * - slow_cold 1
     - 0.0845
     - 0.0851
     - 0.0085
     - 0.0083
     - 0.0132 at code 0
     - 0.0044 at code 8
   * - slow_cold 2
     - 0.0499
     - 0.0494
     - 0.0083
     - 0.0082
     - 0.0132 at code 0
     - 0.0049 at code 15

At trtol 50 the whole difference sits at code 0. Every other code stays within 0.0051, 0.0088, 0.0015 and
0.0026 LSB of its reference in the four samples, about as close as at trtol 10, and the rms difference over
the 256 codes is 0.0009 to 0.0013 LSB. The bench's larger steps after each code change leave the far pixel
about 0.01 LSB nearer its settled value 5 us later than the reference does, an offset that the line fit takes
up for codes 1 to 255 and that code 0, held from the operating point, does not carry. It is 0.010 LSB at
fast_hot and 0.013 LSB at slow_cold.

The jitter in the earlier INL records was device bypass. A bypassed device keeps its last current to within
reltol, 0.1% or about 0.27 LSB of the far pixel's 265 LSB of degeneration voltage. With bypass, as the bench
stood at the pedestal change, sample 1 at fast_hot read 0.304 LSB where its reference reads 0.090 LSB, with a
worst difference of 0.266 LSB at code 182 and a DNL of 0.068 LSB rms against 0.0076. With bypass off at the
default reltol the same deck came within 0.0030 LSB of the reference at every code (code 22) and read
0.088 LSB, so the bench needs bypass off and no tighter reltol. These two runs were made by hand on a copy of
the sign-off's run-folder deck of fast_hot sample 1, as were the trials below. The DNL of about 0.008 LSB rms
is what the unit cells' 0.8% spread predicts.

The reference has a settling error of its own, which no comparison with it shows. The bypass-off deck with a
10 us dwell read codes 1 to 5 between 0.012 and 0.018 LSB higher than with 5 us, because the far pixel settles
with a time constant near 1 us at the low codes, and its INL differed from the 5 us reference by up to
0.016 LSB. Code 0 holds from the operating point and carries none of it.

Run time
~~~~~~~~

The bench as it stood spent about 43 time points on each code. The pulse corners and the decoder's events,
about 0.1 ns apart, are permanent breakpoints, and after each one ngspice cuts the next step to a tenth of the
last, so the step fell to about 10 ps and then took some 17 doublings to regain the 1 us limit. Merging
breakpoints within 2 ns lets one step of about 0.2 us span each code change, after which the step grows to
2 us within the dwell. Each code now takes about 7 time points. The trials were run by hand on the fast_hot
sample 1 deck, one ngspice each, and compared with its reference from ``make inl-reference``. Their CPU times
shift by up to a factor of two with the load that other jobs put on the machine, so the count of time points
is the firmer measure.

.. list-table::
   :header-rows: 1

   * - Settings
     - Time points
     - CPU seconds
     - Worst difference (LSB)
     - Kept
   * - bypass on, as the bench stood
     - 11,016
     - 172
     - 0.266
     - no
   * - bypass off
     - 10,817
     - 263
     - 0.0030
     - yes
   * - Gear, minbreak 5 ns, trtol 7, 1 us limit
     - 2,850
     - 81
     - 0.0156
     - no
   * - the same with a 5 us limit
     - 2,094
     - 78
     - 0.041
     - no
   * - trapezoidal with xmu 0.45, minbreak 5 ns, trtol 7, 1 us limit
     - 2,587
     - 95
     - 0.0025
     - yes
   * - the same with a 2 us limit
     - 2,067
     - 99
     - 0.0032
     - yes
   * - the same with trtol 10
     - 1,818
     - 69
     - 0.0026
     - yes
   * - the same with trtol 20
     - 1,812
     - 69
     - 0.0046
     - no
   * - trtol 7 and a 3 us limit
     - 1,902
     - 48
     - 0.0122
     - no
   * - trtol 7 and a 4 us dwell
     - 1,936
     - 71
     - 0.38, then 0.035
     - no
   * - a breakpoint 1 us or 2 us before each step
     - 3,340 and 2,963
     - 97 and 91
     - 0.0064 and 0.0074
     - no
   * - an RC of 1 kOhm and 20 pF or 1 nF driven by bit 0
     - 4,691 and 3,400
     - 125 and 108
     - 0.0068 and 0.0060
     - no

The guard breakpoints and the RC driven by bit 0 were tried so that every step would keep its breakpoint (see
the failures below), and each cost more than the check that the bench now makes.

Short runs of the first eight codes settled the rest. Trapezoidal steps without damping left the code line
ringing by about 10 uV from one time point to the next, and the far pixel's samples scattered by up to
0.01 LSB. With xmu 0.4 they read 0.005 LSB low, and with xmu 0.45 they stayed within 0.002 LSB. Gear read the
low codes a smooth 0.02 LSB high even with every breakpoint kept, since its 1 us steps damp the far pixel's
slow tail, and code 0, which carries no tail, then stood out. A trtol of 1 in place of 7 took 494 Newton
iterations where 7 took 384, with no gain in accuracy. A minbreak of 2, 3 or 5 ns gave 99 time points and of
1 ns 122. With trtol 10 the four samples compared in the table above differ from their references by at most
0.0062 LSB, against 0.0060 LSB with trtol 7, for 12% fewer time points, while trtol 20 gained no more.

Run at the same time by hand from the two sign-off run folders' decks, fast_hot sample 1 of the bench as it
stood took 232 CPU seconds and the present bench 75, a third. Two earlier pairs, with trtol 7, gave 172
against 65 and 144 against 63 seconds.

Where a sample's time goes
~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice's own counts (``rusage all`` at the start of the control section and after ``run``) were read on a
copy of the sign-off's run-folder deck of fast_hot sample 1, run by hand with the sign-off's ``.spiceinit``
(``SPICE_USERINIT_DIR`` set to the run's ``spice`` folder). Expansion and parsing of the 1,254 kit devices
take about 10 s and the operating point about 10 s (645 Newton iterations of dynamic gmin stepping). The
transient takes the rest, and nearly three quarters of it is the loading of the devices.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time points (rejected)
     - Transient iterations
     - Transient (s)
     - Whole run, CPU (s)
   * - as it stood (trtol 10, input limit)
     - 1,818 (255)
     - 8,479
     - 142.8
     - 135.8
   * - input limit lifted
     - 1,818 (255)
     - 5,674
     - 88.8
     - 95.2
   * - input limit lifted, trtol 50 (present)
     - 1,557 (0)
     - 4,642
     - 63.0
     - 76.3

In a stretch without code changes a time point takes two Newton iterations, the fewest that ngspice allows,
but each code took about 33. A run of the first eight codes that stopped at every time point
(``stop when time > T`` and ``rusage traniter``, whose stops add time points of their own) found 13 iterations
at the point where the bits first read high and 8 at the next. XSPICE limits the change of a code model's
analog input between two iterations to 25% of its last value or 0.1 V (the options ``convstep`` and
``convabsstep``) and counts the model as unconverged until the input has arrived, so each edge of a bit at the
decoder's input bridge held the whole row for about ten iterations. The bench sets both options to 1e3. The
bits come from ideal sources through 1 kOhm and the bridge draws no current, so the limit only slowed Newton's
path to the same solution.

The remaining rejected point of each code came from the truncation check. After the step of 0.4 us that
takes in the code change, ngspice tries 0.8 us, and at trtol 10 to 30 the check asked for less (0.33 us at
trtol 10) and the point was solved again. From trtol 50 the doubled step passes and each code takes six time
points. The only cost is the offset at code 0 shown under Measurement error above. The CPU seconds in the
table move with the machine's load (near 7 for the first two rows), so the paired runs under Sign-off samples
below are the fairer comparison. The short trials below ran the first 32 codes of the same deck
(1,087 transient iterations as it stood) against a reference of those codes.

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
     - Kept
   * - ``option convstep=1e3 convabsstep=1e3``
     - 746 iterations, codes the same to every digit
     - yes
   * - trtol 20 or 30
     - 244 points and 31 rejected, as at trtol 10
     - no
   * - ``abstol=1e-10``
     - acts as a larger trtol through the truncation check, no fewer iterations a point
     - no
   * - ``vntol=1e-5``
     - the same run to every digit
     - no
   * - xmu 0.5, or Gear
     - no fewer iterations, and Gear read the codes 0.04 LSB high
     - no
   * - trtol 50 with a step limit of 2.5, 3 or 5 us
     - 211 points at 2.5 us, still six a code. At 3 and 5 us, 194 and 190 points, but the first step after
       each code change followed the step before it and the codes moved by up to 0.022 LSB
     - no
   * - bits from B sources that change 5 ns before a clock pulse's breakpoint, so the decoder sees each code
       one time point sooner
     - 314 points and 76 rejected, with the first step after each code change from 14 to 118 ns
     - no
   * - source stepping for the operating point (``gminsteps=0``)
     - the same operating point, 438 iterations against 645 at fast_hot sample 1 but 1,182 against 1,008 at
       slow_cold sample 2
     - no
   * - gmin stepping with ``itl2`` of 100 or 200, ``gminfactor`` of 3 or 100, or ``rshunt=1e12``
     - 636, 1,196, 739, 690 and 694 iterations against 645, since the direct solve at the start fails in
       every case and gmin stepping follows
     - no

Failures
~~~~~~~~

- ``option minbreak`` in the control section did nothing, because a ``tran`` command there builds a job of
  its own that copies every option but minbreak. The deck now holds a ``.tran`` card and starts it with
  ``run``.
- The 4 us dwell trial differed from the reference by 0.38 LSB at code 246. A time point had landed 3.3 ns
  before a step, within minbreak, and ngspice dropped the step's breakpoint, so the decoder saw codes 245
  and 246 only at the next time points, about 2 us late. The bench now checks that the code line has taken
  every code 0.5 us after its step, and otherwise runs once more with trtol 7, which moves every time point.
  The same trial with the check, at a minbreak of 5 ns, ran twice and then read 0.086 LSB, and its remaining
  difference of 0.035 LSB comes from the shorter dwell. No run with the 5 us dwell has needed the second
  run, and in the runs examined the last time point before a step lands 0.09 to 0.6 us ahead of it.
- In the same trial code 255 differed by 1.0 LSB. Its sample at 1.0425 ms failed as out of the run's
  interval, because ``$&`` passes the time with six digits and so rounded away a 1 ns offset, and a failed
  measure keeps its last value, so code 255 read as code 254. The offset is 10 ns.
- The first slow_cold trials used a deck made from the fast_hot one by changing its header, and ran at
  1.98 V, because signoff appends the corner's parameters after the deck and the last ``.param vdd`` wins.
  The slow_cold references above were run from the sign-off's own slow_cold decks.
- A measure that failed kept the previous code's value, so an unread code passed as a flat step, a DNL of
  -1 LSB at most. ngspice's own message for a time out of the run (``Error: measure far_now find(AT) : out
  of interval``) does not name the code. Every
  measured value of the bench (the four voltages of each code, the arrival of each code and the gain select
  at codes 0 and 255) is now set to -1e9 before its ``meas``, and an unread one prints ``Error: code N was
  not read at T s`` or its like. This was shown on a copy of the fast_hot sample 1 deck whose ``.tran``
  card ended at 1.29748 ms, 20 ns before code 255's sample. It printed ngspice's four messages, then
  ``Error: code 255 was not read at 0.00129749 s``, and an INL of 281 LSB.

Sign-off samples
~~~~~~~~~~~~~~~~

``signoff sim signoff/aboline.toml inl -j 2 --out build/inl_final`` runs the 20 samples of the far_inl rows
in 1,493 CPU seconds, 75 CPU seconds a sample with the sign-off's own work, and in 12.6 minutes on two cores.
Every sample took 1,557 time points and none needed its second run.

.. list-table::
   :header-rows: 1

   * - Sample
     - slow_cold INL (LSB)
     - slow_cold DNL rms (LSB)
     - fast_hot INL (LSB)
     - fast_hot DNL rms (LSB)
   * - 1
     - 0.085
     - 0.0085
     - 0.090
     - 0.0077
   * - 2
     - 0.050
     - 0.0083
     - 0.044
     - 0.0078
   * - 3
     - 0.076
     - 0.0079
     - 0.080
     - 0.0073
   * - 4
     - 0.077
     - 0.0079
     - 0.096
     - 0.0072
   * - 5
     - 0.134
     - 0.0089
     - 0.127
     - 0.0081
   * - 6
     - 0.063
     - 0.0078
     - 0.063
     - 0.0071
   * - 7
     - 0.063
     - 0.0081
     - 0.080
     - 0.0086
   * - 8
     - 0.080
     - 0.0085
     - 0.070
     - 0.0079
   * - 9
     - 0.063
     - 0.0085
     - 0.094
     - 0.0079
   * - 10
     - 0.083
     - 0.0081
     - 0.074
     - 0.0073

The worst INL is 0.134 LSB at slow_cold and 0.127 LSB at fast_hot, both in sample 5. The largest single DNL
is the first step of fast_hot sample 7 (-0.074 LSB), where code 1 is still settling while code 0 has held
from the operating point. Against the bench at trtol 10 every figure is the same or lower, by up to
0.014 LSB (slow_cold sample 7, 0.077 before) where the worst code is code 0 or near it, as the offset at
code 0 under Measurement error predicts.

The fast_hot sample 1 decks of the two run folders, run by hand one after the other with one ngspice each,
took 96.2 CPU seconds as the bench stood and 65.5 as it is now. Before these changes two fast_hot samples
took 294 CPU seconds under ``signoff sim`` while the machine's load was near 7 (``signoff sim
signoff/aboline.toml inl --corner fast_hot --samples 2 -j 2``), 147 a sample, and the 20 samples cost about
44 CPU minutes in CI. At the 75 seconds a sample of the run above they cost 25.

``signoff sim lowgain/lowgain.toml inl --corner lowgain_fast_hot --samples 2 -j 1`` reads 0.117 and 0.060 LSB
of INL at low gain with 0.010 LSB rms of DNL, in 127 CPU seconds, as before these changes, so ``make
lowgain-inl`` runs the same bench.

MIM count of the extraction
---------------------------

Magic's SKY130 tech file puts the MIM layers after every metal in its extraction order, so the metal4 that
covers a capacitor's top-plate contact is counted as overlap and fringe capacitance to the metal3 bottom plate,
although the top plate lies between them and shields it. ``scripts/mim_overcount.py`` measures the count with
Magic itself. It draws each capacitor's bottom-plate metal3 and top-plate metal4 alone, from the same procedures
in ``layout/shapes.tcl`` that ``layout/pixel.tcl`` draws them with, extracts that cell with the sign-off's own
extraction commands, and reads the capacitance between the two. The MIM layers are left out of that cell, since
Magic ignores them between the metals anyway.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Extracted beside the device
     - Magic's count
     - Left
   * - injection, 2.09 by 2.09 um, ``inj`` to ``q``
     - 0.569 fF
     - 0.422 fF
     - 0.148 fF, mostly the ``inj`` strap
   * - compensation, 28 by 28 um, ``gate`` to the zero node
     - 73.25 fF
     - 66.96 fF
     - 6.29 fF

The count holds the area overlap (84.03 aF/um2 over the 1.70 um square of metal4 on the injection capacitor)
and the fringe of the metal4's edges onto the plate's metal3 margin, which the kit's model already counts in
its perimeter term. ``make silicon`` extracts the drawn pixel, writes a copy of its netlist with both counts
removed, and runs the ``row``, ``loop`` and ``noise`` benches on it at every corner through
``silicon/silicon.toml`` (9 CPU minutes). The sign-off keeps Magic's extraction as it is, and the top plate
keeps its full contact, since a smaller one would only hide the count and add plate resistance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Signed off
     - Count removed
   * - Far full-scale charge (``row``)
     - tt, slow_cold, fast_hot
     - 5.336, 7.008, 3.927 fC
     - 5.124, 6.776, 3.738 fC
   * - Phase margin (``loop``)
     - tt, slow_cold, fast_hot
     - 72.8, 73.7, 72.4 deg
     - 72.3, 73.3, 71.8 deg
   * - Noise at code 16 (``noise``)
     - tt, slow_cold, fast_hot
     - 239, 228, 250 uVrms
     - 242, 231, 255 uVrms

The signed-off figures are from ``signoff run -j 8 signoff/aboline.toml`` on the same design. Without the count
the charges fall by 3.3 to 4.8%, the compensation capacitor is 4% smaller, so the unity-gain frequency rises a
little and the phase margin falls by up to 0.6 deg, and the noise rises by up to 4 uVrms. Every row still holds.

Low-gain INL on the present bench
---------------------------------

``make lowgain-inl`` was run again on the twenty-unit pedestal with the ``inl`` bench as it now stands (no
device bypass, see INL measurement error and run time). Every sample reads ``hg`` low and a pedestal of
40 low-gain LSB.

.. list-table::
   :header-rows: 1

   * - Sample
     - Far INL (LSB)
     - Far DNL rms (LSB)
     - Code error (LSB)
   * - 1
     - 0.117
     - 0.0102
     - 0.295
   * - 2
     - 0.060
     - 0.0104
     - 0.301
   * - 3
     - 0.108
     - 0.0097
     - 0.145
   * - 4
     - 0.131
     - 0.0096
     - 0.206
   * - 5
     - 0.170
     - 0.0107
     - 0.345
   * - 6
     - 0.081
     - 0.0095
     - 0.789
   * - 7
     - 0.119
     - 0.0110
     - 0.462
   * - 8
     - 0.095
     - 0.0104
     - 0.021
   * - 9
     - 0.124
     - 0.0105
     - 0.251
   * - 10
     - 0.098
     - 0.0097
     - 0.266

The worst sample reads 0.170 LSB, against 0.483 LSB in the record above, which carried device bypass. The code
error at code 0 reaches 0.79 LSB in sample 6, against the 1 LSB at which the bench stops. At low gain the
pedestal counts 40 LSB, so a mismatch of 2% between the reference's pedestal sinks and its unit master moves
it by 0.8 LSB. That is an offset of the pedestal alone, common to the row, and it does not enter the INL. The
ten samples took 7.3 minutes on two cores while another run shared the machine.

