# Aboline

Aboline is an 8-bit test-charge injector for the pixel front ends of a photon-counting X-ray chip, designed at
transistor level on SKY130. It injects a known charge into every pixel of a 64-pixel row, from 0.20 fC at
code 0 to about 5.1 fC at code 255 in steps of 0.02 fC. The far pixel of the row gets the same full-scale
charge as the near pixel within 0.5%, although the row ground rises about 40 mV along the row. Each pixel's
amplifier references its current to its own ground (Kelvin compensation), where an injector that returns its
current on the row ground loses 12.8% at the far end.

```
 edge of the row                                  each of 64 pixels
 +--------------------------------+              +------------------------------------------+
 | code[7:0] -> code_decoder      |   code ------|-> dda  (code - src) + (gsense - sense)    |
 |   255 unary cells (dac_array)  |   sense -----|->  |                                     |
 |   reference (1 uA, hg, ped)    |   vbamp -----|->  v                                     |
 |   code_resistor  code -> sense |              |   pass_stage: NMOS + 29 kOhm to ground   |
 +--------------------------------+              |    |                    gsense = ground  |
                                     inject -----|-> pulser: steer into 50 kOhm load or dummy |
                                                 |      inj --||-- q (10 fF) -> front end    |
                                                 +------------------------------------------+
```

The edge DAC sets a code voltage of (code + 10) x 1.13 mV across one unit of poly resistor, referred to a
sense line that carries no current. In each pixel a differential difference amplifier forces the same voltage
across a 13-unit degeneration resistor from the pass device's source to the pixel's own ground. The inject
signal steers that current from a matched dummy into a 22-unit load, and the load's step reaches the front end
through a 10 fF MIM capacitor. Ratios of one poly unit set the charge, so the edge code resistor, the
degeneration and the load track each other over process and temperature.

## Quick start

```
make row      # set up, build the netlists and the pixel layout from source, run the whole row at typical
make test     # the project's tests
```

`make row` prints the near and far full-scale charges and their error, with and without compensation, with
the drawn pixel simulated from its extraction. Set `CORNER=slow_cold` or `CORNER=fast_hot` for the other
corners. The tools come with the machine: ngspice, Magic, netgen, KLayout, Yosys, Icarus Verilog, OpenROAD
with its flow scripts, the SKY130 kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the corners and
mismatch samples. `make signoff` runs it whole on both configurations, after building the layout:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/aboline.toml` | models | every row of the specification on the whole row, with the drawn pixel simulated from its extraction and the edge from its schematic |
| `signoff/pixel.toml` | analog | the drawn pixel core alone: DRC in Magic and KLayout, LVS, the masked-charge row on the extraction and the core's area |

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, with its reason and best figure. The sign-off builds nothing, so you run `make layout`
before `signoff run signoff/pixel.toml`.

## Results

Every figure below is from the run `signoff run signoff/aboline.toml` as `.ci/run` calls it, on the final
design: every row at the typical, slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and fast_hot
(ff, 1.98 V, 70 C, low) corners, with fixed-seed mismatch samples where a row asks for them. The drawn pixel
core is simulated from its extraction (capacitance only) in every bench that includes it: the row's near and
far pixels, `pixel`, `mask`, `noise`, `power`, `loop` and `model`. The edge (reference, unit cells, code
resistor and decoder) is simulated from its schematic with junction areas and estimated wire loads, and so is
the amplifier in the `headroom` bench, which probes its devices. The Source column says which.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Near-to-far error in full-scale charge | at most 0.5% | 0.008% | 0.019% | 0.294% | extracted pixel, schematic edge |
| Same row without compensation | at least 8% (reference case) | 12.91% | | | extracted pixel, schematic edge |
| Far-pixel full-scale charge | 4.9 to 5.4 fC at tt, 3.2 to 7.8 fC | 5.337 fC | 7.008 fC | 3.927 fC | extracted pixel, schematic edge |
| Pixel-to-pixel sigma of full-scale charge, 30 samples | at most 2% | 1.50% | | | extracted |
| Far-pixel INL, 10 samples, worst sample | at most 1 LSB (stretch 0.5) | | 0.45 LSB | 0.52 LSB | extracted pixel, schematic edge |
| Injection-node noise at code 16, 1 kHz to 5 MHz (.noise estimate, both steering states) | at most 400 uVrms (stretch 300) | 217 uVrms | 207 uVrms | 226 uVrms | extracted pixel, schematic edge |
| Masked-pixel charge at code 255, 70 C | at most 0.25 LSB | 3.9e-7 LSB | 7.3e-7 LSB | 7.4e-7 LSB | extracted |
| Amplifier phase margin, least of near and far pixel, codes 0, 16, 255, both steering states | at least 55 deg | 72.8 deg | 73.7 deg | 72.4 deg | extracted |
| Pixel power at code 0 | at most 10 uW | 6.60 uW | | | extracted |
| Model against its own row, far full-scale charge | at most 1% | 0.023% | 0.015% | 0.033% | model against extracted pixel, schematic edge |
| Pass source movement for 10 mV of ground sense (the project's own) | 9.8 to 10.2 mV | 9.99 mV | 10.00 mV | 9.86 mV | extracted |
| Far amplifier bias against the near one's (the project's own) | at least 50% | 79.2% | 77.7% | 81.1% | schematic |
| Least of pair A's tail, pass device and steering pair beyond saturation, at 1.62 V (the project's own) | at least 50 mV | 211 mV | 160 mV | 254 mV | schematic |
| Pass gate below the far pixel's local supply, at 1.62 V (the project's own) | at least 200 mV | 578 mV | 505 mV | 660 mV | schematic |
| Tail B against tail A current, far pixel (the project's own) | at most 2% | 0.004% | 0.016% | 0.001% | schematic |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL |
| Routed code logic: setup and hold slack, DRC and antenna violations | at least 0 ns, 0 | 32.99 ns, 0.099 ns, 0, 0 | | | routed netlist |

The stretch INL row of 0.5 LSB is missed by one sample of ten at fast_hot (0.524 LSB) and gates nothing. The
pixel sigma row is judged at the typical corner. The drawn core, judged by `signoff run signoff/pixel.toml`,
takes 2,440 um2 against the project's own limit of 2,500 um2, with no DRC error in Magic or KLayout, an LVS
match and a masked-pixel charge of at most 7.4e-7 LSB at 70 C. The extraction adds 0.57 fF from `inj` to `q`
beside the 10 fF capacitor, which raises every charge by about 5.7% over the schematic (see the design notes).
The crossings of the ranges are recorded in the design notes from `make crossings`.

### Datasheet plots

`make datasheet-plots` draws the plots below into `doc/` from the spec folder of a finished sign-off run
(`DATASHEET_RUN`, default `build/signoff/aboline/spec`). The line under each plot names the command that made
its runs, the corners, and whether it comes from the schematic edge with the extracted pixel or from the
model. The script stops with `Error:` when an input is missing or cannot be read. To take one bench from
another folder, such as a `signoff sim` run, you pass for example
`DATASHEET_FLAGS="--bench noise=build/signoff/aboline.sim.noise/spec/noise"`.

| Plot | Source | Corners |
|---|---|---|
| `doc/charge_vs_code.png` | `inl` bench, `inl_codes.dat` of every run: far-pixel charge, INL and DNL against code | slow_cold, fast_hot |
| `doc/fs_charge_spread.png` | `pixel` bench, fs_charge_fc of every mismatch sample | tt |
| `doc/near_far_position.png` | model at code 255 against pixel position, with the `row` bench's near and far pixels | tt, slow_cold, fast_hot |
| `doc/charge_vs_supply.png` | model far pixel from 1.62 to 1.98 V, with the `row` bench's far pixel at its corner supply | tt, slow_cold, fast_hot |
| `doc/inj_noise_density.png` | `noise` bench, `inj_noise_parked.dat` and `inj_noise_steered.dat`: density at `inj`, code 16 | tt, slow_cold, fast_hot |

The INL bench measures the far pixel's degeneration voltage, so the charge axis of `charge_vs_code.png` is
that voltage times the model's charge gain at the same corner (about 18 fC/V at tt). INL and DNL are taken
against the least-squares line through all 256 codes, as far_inl_lsb is, and the script stops when the two
disagree by more than 0.01 LSB. The model curves use `model_parameters.json` from the model bench at each
corner, or the bench's `supply_sweep.csv` when it has written one. In this revision `charge_vs_code.png` and
`inj_noise_density.png` come from `signoff sim` runs of the `inl` (without mismatch) and `noise` benches at
each corner, because the last full run predates the files that these benches now write.

![Far-pixel charge, INL and DNL against code](doc/charge_vs_code.png)
![Spread of one-pixel full-scale charge at tt](doc/fs_charge_spread.png)
![Near-to-far error against pixel position](doc/near_far_position.png)
![Far-pixel full-scale charge against supply](doc/charge_vs_supply.png)
![Noise density at the injection node](doc/inj_noise_density.png)

## Blocks

| Block | File | Ports |
|---|---|---|
| Reference | `cells/reference.spice` | vdd ground iref hg vbp vbc vbamp ped |
| Unary cell | `cells/unary_cell.spice` | vdd vbp vbc on on_n out dump |
| DAC array (generated) | `cells/dac_array.spice` | vdd vbp vbc on0..on254 on_n0..on_n254 out dump |
| Code resistor | `cells/code_resistor.spice` | code sense |
| Code decoder (generated from `rtl/code_decoder.sv`) | `cells/code_decoder.spice` | code0..code7 on0..on254 on_n0..on_n254 |
| Amplifier | `cells/dda.spice` | vdd ground vbamp code src gsense sense out |
| Pass stage | `cells/pass_stage.spice` | d g s ground |
| Pulser | `cells/pulser.spice` | vdd ground inject mask d inj q |
| Pixel (level, drawn by `layout/pixel.tcl`) | `cells/pixel.spice` | vdd ground gsense code sense vbamp inject mask q |
| Code register and logic top | `rtl/code_register.sv`, `rtl/code_logic.sv` | clock reset_n load code_in[7:0] high_gain_in code[7:0] high_gain busy on[254:0] on_n[254:0] |

The pixel core (`dda`, `pass_stage` and `pulser`) is drawn as one cell, `pixel`, by `layout/pixel.tcl`, which
`make layout` runs into `build/layout`. Each input pair is common-centroid over two rows, the tail mirrors sit
side by side, the load and dummy strings are interleaved, and every resistor is the same 0.69 um wide unit.
The compensation capacitor sits over the amplifier, and the injection capacitor sits at the far end of the
steering row, away from the inject line and the steering logic. Inner nets `src`, `gate`, `d` and `inj` are
labelled, so benches probe them on the extraction as on the schematic.

![Drawn pixel core, 52.15 um by 46.12 um](doc/pixel_layout.png)

A ground port is named `ground` because ngspice treats a node called `gnd` as its global node 0. The code
bits drive the decoder at 0 and vdd through 1 kOhm. The reference takes 1 uA into `iref` from the bench.
A unit cell's `on` line is high when its current goes to the code node.

The code register never jumps. A load takes `code_in` and `high_gain_in` as its target, and from that edge
on the code moves one LSB per clock toward the target, because every pixel's load and dummy return to the row
supply, whose drop follows the code. A jump from code 0 to 255 would put about 15.5 LSB into every far front
end, masked or not, while one step puts about 0.06 LSB. A load during a move replaces the target. When the
target gain differs from the present one, the code first steps down to 0, the gain select changes on a clock
that begins and ends at code 0, and the code then steps up to the target. `busy` is high while the code or
the gain differs from the target. Reset clears the code to 0 at high gain and is released two clock edges
after `reset_n` rises.

`scripts/write_code_sequence.py` runs the register in Icarus from code 125, loads 131, reloads 122 when the
code reaches 129, and writes the bit drives of that run into `benches/parts/code_sequence.spice` for a row
bench, with the first edge at 300 ns, a 50 ns clock and the bits changing 2 ns after each edge.

## Benches

Each bench is a plain ngspice deck under `benches/`, run through `signoff`, which supplies the kit, corner,
supply and cells (the drawn pixel from its extraction):

```
signoff sim signoff/aboline.toml BENCH --corner tt        # one bench at one corner
signoff sim signoff/aboline.toml pixel --samples 0        # skip the mismatch samples
```

| Bench | What it runs | Figures |
|---|---|---|
| `row`, `row_uncompensated` | the whole row at code 255, one inject edge | near and far full-scale charge, near_far_error_pct, far ground rise, kit devices |
| `inl` | the whole row with its stand-ins merged, all 256 codes stepped in one transient | far_inl_lsb |
| `noise` | edge DAC, reference and one pixel at code 16, .noise in both steering states | inj_noise_uvrms |
| `pixel` | one pixel at code 255 | fs_charge_fc, gsense_follow_mv |
| `mask` | a masked and an enabled pixel at code 255 | masked_charge_lsb |
| `loop` (command `scripts/loop_bench.py`) | near pixel at full bias and far pixel at its true bias, codes 0, 16, 255, both steering states, loop opened at pair A's src input inside the pixel's own netlist | phase_margin_deg |
| `power` | one pixel at code 0 | pixel_power_uw |
| `headroom` | far pixel at code 255 from the schematic leaves, at the lowest supply | margins beyond saturation, far bias, tail ratio |
| `dac`, `unary`, `decoder` | edge DAC, 64 unit cells, decoder in .op, .dc and .tran | code error, pedestal, unit spread, decoder errors |
| `model` | block runs, the model and its own whole-row transient | far_fs_error_pct, far_ground_rise_error_pct, far_step_charge_af |
| `logic`, `flow` | Icarus bench and reset test; OpenROAD flow of the code logic | failures, unknown outputs, slack, violations |

Charge is the integral of the total current leaving a pixel's `q` into its charge amplifier, taken through a
0 V ammeter and integrated on a 1 fF bench capacitor, from just before the inject edge until the amplifier
has settled. A bench that sets a code also runs operating points at code 0 and code 255 and stops with
`Error:` when its code voltage is more than 1 LSB from (code + 10) LSB with `hg` high, or (code + 20) LSB
with `hg` low, the LSB taken from the code-255 voltage. Each check reads `hg` in the bench itself.

The row generator `scripts/gen_row.py` writes `benches/parts/row_netlist.spice` and
`benches/parts/row_uncompensated_netlist.spice`: 64 supply and 64 ground segments of 1.5 Ohm, 64-segment RC
estimates on the code, sense, bias and inject lines, complete near and far pixels, and 62 lumped stand-ins.
For the INL it writes `benches/parts/row_inl_netlist.spice`, in which the stand-ins are merged into 31 copies
at each of pixels 32 and 33, which keeps the far drop and takes 550 kit devices out of the deck.
Each stand-in draws the near pixel's degeneration current through a bench source that copies the near pixel's
gate-to-ground voltage and holds the stand-in's source where the near pixel's sits. It draws the amplifier
current through copies of the amplifier's six `vbamp`-gated devices, which lose current along the row as the
local supply drops, as the amplifier does. The INL row's merged stand-ins still copy the gate voltage alone and
draw the amplifier current through one `vbamp`-gated PMOS of W = 3.2 um.

## Model

`model/aboline_model.py` maps code, pixel position and supply to charge. Its parameters come from the block
runs of the `model` bench at the same corner: unit current, pedestal and code resistance from the edge DAC,
gain, offset, ground rejection, supply rejection and front-end loss from one pixel driven as in the row, the
amplifier current and its change with the local supply, and the injection-node noise. The row drop at position
k is the 1.5 Ohm segment resistance times the sum, over the first k segments, of the current of every pixel
beyond them, 2080 times a pixel's current at the far end.

At every corner the model bench writes these files in its run folder, beside `model_parameters.json`:

| File | Contents |
|---|---|
| `code_map.csv` | charge in fC of pixels 1 to 64 (rows) at codes 0 to 255 (columns), at the corner's supply |
| `supply_sweep.csv` | near and far charge in fC at code 255, supply 1.62 to 1.98 V in 10 mV steps |

## Make targets

| Target | Action |
|---|---|
| `make setup` | Python environment in `build/venv` (numpy, scipy, pytest, matplotlib) |
| `make netlists` | regenerate the decoder, DAC array and row netlists and the code sequence |
| `make check-generated` | regenerate and compare with the committed files |
| `make row` | the whole row, compensated and not, at `CORNER` (default tt) |
| `make test` | the pytest suite |
| `make logic-test`, `make flow` | the logic benches and the OpenROAD flow |
| `make datasheet-plots` | the datasheet plots in `doc/` from a finished sign-off run |
| `make lowgain-inl` | the 10-sample far-pixel INL at low gain and fast_hot, outside CI (`lowgain/lowgain.toml`) |
| `make layout` | draw the pixel core with Magic into `build/layout` (`.mag`, `.gds`, `.ext`) |
| `make layout-picture` | redraw `doc/pixel_layout.png` from the built GDS with KLayout |
| `make crossings` | the short benches at the crossings of the ranges, outside CI (about 10 minutes on two cores) |
| `make signoff` | the whole sign-off, both configurations |

Open items, with their reasons and best figures, are in `signoff/pending`. Design failures, run times and the
crossing runs are in `doc/design_notes.rst`, and the review of the plan and of the landed row in
`doc/design_review.rst`.
