# Aboline

Aboline is an 8-bit test-charge injector for the pixel front ends of a photon-counting X-ray chip, designed at
transistor level on SKY130. One edge DAC serves a row of 64 pixels, and each pixel injects a known charge
into its front end, from 0.39 fC at code 0 to about 5.3 fC at code 255 in steps of about 0.019 fC. The far
pixel of the row gets the same full-scale charge as the near pixel within 0.5% at typical, slow and fast
process corners over the supply and temperature ranges, although the row ground rises about 40 mV along the
row. Each pixel's amplifier references its current to its own ground (Kelvin compensation), where an injector
that returns its current on the row ground loses 13.0% at the far end. With fast NMOS and slow PMOS at 70 C
the error exceeds 0.5%, because the ground-sense pair (pair B) of the far pixel's amplifier runs out of drain
room.

```
 edge of the row                                      each of 64 pixels (pixel, the drawn core)
 +-----------------------------------+               +---------------------------------------------+
 | code register  clock, load,       |   code -------|-> dda: out rises with                       |
 |   code_in, high_gain_in, busy     |   sense ------|->   (code - src) + (gsense - sense)         |
 |        | code[7:0]   | high_gain  |   vbamp ------|->   |                                       |
 |        v             v            |               |     v                                       |
 | code_decoder ->  dac_array        |               | pass_stage: NMOS, 29 kOhm from src to ground |
 |  255 unary cells, 0.5 uA each     |               |     | d                 gsense = own ground   |
 | reference: 1 uA in, gain select,  |   inject -----|-> pulser: steer into 50 kOhm load or dummy  |
 |   pedestal of 20 units            |   mask -------|->   inj --||-- q (10 fF) --> front end      |
 | code_resistor, code -> sense      |               +---------------------------------------------+
 +-----------------------------------+
```

The edge DAC sets a code voltage of (code + 20) x 1.09 mV across one code resistor, referred to a sense
line that carries no current. In each pixel a differential difference amplifier forces the same voltage
across a 13-unit degeneration resistor from the pass device's source to the pixel's own ground. The inject
signal steers that current from a matched dummy into a 22-unit load, and the load's step reaches the front end
through a 10 fF MIM capacitor. The datasheet, `doc/datasheet.md`, is the user guide to the IP: its pins,
operating conditions, the rules for changing code, gain and mask, and its plots.

## Results

Every figure below is from the clean-clone run of `.ci/run` on 2026-12-21 at commit a46c380, whose
`signoff run signoff/aboline.toml` ended SIGNOFF PASS. The benches and circuits are those of this revision. The
core's area is from `signoff run signoff/pixel.toml` in the same CI run.
A figure at a corner is the worst over that corner's runs (mismatch samples, codes and steering states). The
corners are tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and fast_hot
(ff, 1.98 V, 70 C, resistors and capacitors low). The Source column says whether a figure comes from the
schematic, from the extraction of the drawn pixel core (capacitance only) or from the model. "Extracted
pixel, schematic edge" means the row's near and far pixels from the extraction and the edge from its
schematic. Rows marked (own) are the project's own, beside the specification's.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Near-to-far error in full-scale charge | at most 0.5% | 0.001% | 0.017% | 0.295% | extracted pixel, schematic edge |
| Same, without compensation (reference case) | at least 8% | 13.02% |  |  | extracted pixel, schematic edge |
| Far-pixel full-scale charge | 3.2 to 7.8 fC; 4.9 to 5.4 fC at tt | 5.336 fC | 7.008 fC | 3.927 fC | extracted pixel, schematic edge |
| Pixel-to-pixel sigma of full-scale charge, 30 samples | at most 2% | 1.50% |  |  | extracted pixel |
| Far-pixel INL, worst of 10 samples | at most 1 LSB (stretch 0.5) |  | 0.134 LSB | 0.127 LSB | extracted pixel, schematic edge |
| Injection-node noise at code 16, 1 kHz to 5 MHz (.noise estimate, both steering states) | at most 400 uVrms (stretch 300) | 239 uVrms | 228 uVrms | 250 uVrms | extracted pixel, schematic edge |
| Masked-pixel charge at code 255, 70 C | at most 0.25 LSB | 4.1e-07 LSB | 7.6e-07 LSB | 7.7e-07 LSB | extracted pixel |
| Amplifier phase margin, least of near and far pixel, codes 0, 16, 255, both steering states | at least 55 deg | 72.8 deg | 73.7 deg | 72.4 deg | extracted pixel |
| Pixel power at code 0 | at most 10 uW | 7.24 uW |  |  | extracted pixel |
| Model against its own row, far full-scale charge | at most 1% | 0.016% | 0.015% | 0.018% | model against extracted pixel, schematic edge |
| Logic bench failures | 0 | 0 |  |  | RTL |
| Unknown outputs after reset | 0 | 0 |  |  | RTL |
| Routed code logic, setup slack (slow corner, 5% derate) | at least 0 ns | 33.26 ns |  |  | routed netlist |
| Routed code logic, hold slack (fast corner, 5% derate) | at least 0 ns | 0.097 ns |  |  | routed netlist |
| Routed code logic, DRC violations | 0 | 0 |  |  | routed layout |
| Routed code logic, antenna violations | 0 | 0 |  |  | routed layout |
| Offset sigma over the pedestal voltage, 100 samples (own) | at most 0.222 | 0.120 | 0.107 | 0.138 | extracted pixel |
| Far-pixel charge 10 us after `busy`, against the pixel held at the target, worst of 0 to 64 and 64 to 0 (own) | at most 0.25 LSB | 0.002 LSB | 0.002 LSB | 0.010 LSB; 0.040 LSB worst of 5 samples | extracted pixel, schematic edge |
| Charge into a masked far pixel in any clock period of the register's sequence, four codes up and seven down (own) | at most 0.25 LSB | 0.020 LSB | 0.019 LSB | 0.020 LSB | extracted pixel, schematic edge |
| Pass source movement for 10 mV of ground sense (own) | 9.8 to 10.2 mV | 9.99 mV | 10.00 mV | 9.86 mV | extracted pixel |
| Model against its own row, far ground rise at code 255 (own) | at most 1% | 0.10% | 0.78% | 0.34% | model against extracted pixel, schematic edge |
| Charge of one code step at the far pixel (own) | 18.5 to 20.4 aF at tt | 19.40 aF |  |  | model |
| Code voltage against (code + 20) LSB, high gain (own) | at most 1 LSB | 0.003 LSB | 0.005 LSB | 0.002 LSB | schematic |
| Code voltage against (code + 40) LSB, low gain (own) | at most 1 LSB | 0.085 LSB | 0.190 LSB | 0.072 LSB | schematic |
| Pedestal in high-gain units, both gains (own) | 19.5 to 20.5 | 20.00 | 20.00 | 20.00 | schematic |
| Unit-cell current spread over 64 cells, worst of 3 samples (own) | at most 1.5% | 0.80% |  |  | schematic |
| Decoder output errors in .op, .dc and .tran (own) | 0 | 0 | 0 | 0 | schematic |
| Far amplifier bias against the near one's (own) | at least 50% | 79.2% | 77.7% | 81.1% | schematic |
| Pair A's tail beyond saturation, far pixel, 1.62 V (own) | at least 50 mV | 412 mV | 285 mV | 554 mV | schematic |
| Pass device beyond saturation, far pixel, 1.62 V (own) | at least 50 mV | 212 mV | 160 mV | 264 mV | schematic |
| Steering devices beyond saturation, far pixel, 1.62 V (own) | at least 50 mV | 244 mV | 227 mV | 254 mV | schematic |
| Pass gate below the far pixel's local supply, 1.62 V (own) | at least 200 mV | 578 mV | 506 mV | 660 mV | schematic |
| Tail B against tail A current, far pixel (own) | at most 2% | 0.004% | 0.016% | 0.001% | schematic |
| Pixel core area, bounding box of the GDS (own) | at most 2,500 um2 | 2,440 um2 | | | layout |

The stretch rows are an INL of 0.5 LSB and a noise of 300 uVrms. They gate nothing, and both are met. The INL
bench runs without device bypass, and its INL differs from a run of the same sample at reltol 1e-5 by at most
0.013 LSB at code 0 and 0.009 LSB at any other code, so the INL figures are the circuit's own. The far pixel's DNL is at most 0.009 LSB rms
in every sample. The pixel sigma, the pixel power, the uncompensated case and the logic rows are judged once,
at tt or without corners. The drawn core also passes DRC in Magic and KLayout and LVS in
`signoff run signoff/pixel.toml`, which holds the masked-charge row on the extraction at every corner.

The `offset` bench reads an offset sigma of 2.6 mV over its 100 samples at every corner, while the model's own
100 pixels, drawn with other seeds, read 3.3 to 3.4 mV, which is within the sampling error of the kit's
prediction of 3.1 mV. At the model's sigma the pedestal still stands 5.7 sigma above zero at fast_hot, where it
is least, and the model puts the share of 64-pixel rows that hold a pixel cut off at code 0 at 6e-7.

The `code_change` bench also prints the charge of a direct jump from code 0 to 255 without the register, for
comparison: 12.0 LSB into the far front end at tt, 10.4 at slow_cold and 13.5 at fast_hot, which is 0.047,
0.041 and 0.053 LSB for each of its 255 steps. The far-pixel INL at low gain was recorded at fast_hot with
`make lowgain-inl` (10 samples, outside CI): at most 0.170 LSB. The short benches at the crossings of the
ranges were recorded with `make crossings` on this design, and the record is in the design notes.

Magic's extraction counts the metal4 over each MIM top plate as capacitance to its bottom plate, which the top
plate shields in silicon. Run on the extraction with that count removed (`make silicon`), the far full-scale
charge at tt reads 5.124 fC, the least phase margin 71.8 deg and the noise at most 255 uVrms. The datasheet
gives every corner.

## Quick start

```
make row      # set up, build the netlists and the pixel layout from source, run the whole row at typical
make test     # the project's tests
```

`make row` prints the near and far full-scale charges and their error, with and without compensation, with
the drawn pixel simulated from its extraction. You set `CORNER=slow_cold` or `CORNER=fast_hot` for the other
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

The clean-clone `.ci/run` at commit a46c380 ended SIGNOFF PASS on both configurations on 2026-12-21, in 12.4
minutes on 8 cores and 71.8 CPU minutes (4,220 s user and 91 s system). The CPU time is over the aim of 60
minutes, and stands in `signoff/pending` as `ci_cpu_time` with the attempts recorded in the design notes. The
other rows left in `signoff/pending` are the parts of the specification not built yet (the mask register and
the array's supply grid model), the planned fix of pair B's drain room and the on-chip reference, under keys of
the project's own.

## Benches

Each bench is a plain ngspice deck under `benches/` or a command under `scripts/`, and runs through
`signoff`, which supplies the kit's models, the corner, the supply, the temperature and the cells (the drawn
pixel from its extraction). The decks hold no model or corner of their own.

```
signoff sim signoff/aboline.toml BENCH --corner tt        # one bench at one corner
signoff sim signoff/aboline.toml pixel --samples 0        # skip the mismatch samples
```

| Bench | What it runs | Figures |
|---|---|---|
| `row`, `row_uncompensated` | the whole row at code 255, one inject edge | near and far full-scale charge, near_far_error_pct, far ground rise, kit devices |
| `code_change` | the whole row driven by the code register's own sequence (125 up to 129, a reload, down to 122) with the far pixel masked and inject low, then a direct jump from code 0 to 255 | step_charge_lsb (worst clock period), jump_charge_lsb |
| `inl` | the whole row with its stand-ins merged, all 256 codes stepped in one transient | far_inl_lsb, far_dnl_rms_lsb |
| `settle` | the far pixel on the row's lines and drop, the code register's own sequences 0 to 64 and 64 to 0 in one transient, inject after the wait that follows `busy`, against the same pixel held at the target | settle_error_lsb |
| `noise` | edge DAC, reference and one pixel at code 16, .noise in both steering states | inj_noise_uvrms |
| `pixel` | one pixel at code 255 | fs_charge_fc, gsense_follow_mv |
| `mask` | a masked and an enabled pixel at code 255 | masked_charge_lsb |
| `offset` | one pixel at codes 0 and 32, 100 mismatch samples | offset_mv, offset_over_pedestal |
| `loop` (command `scripts/loop_bench.py`) | near pixel at full bias and far pixel at its true bias, codes 0, 16, 255, both steering states, loop opened at pair A's src input inside the pixel's own netlist | phase_margin_deg |
| `power` | one pixel at code 0 | pixel_power_uw |
| `headroom` | far pixel at code 255 from the schematic leaves, at the lowest supply | margins beyond saturation, far bias, tail ratio |
| `dac`, `unary`, `decoder` | edge DAC at both gains, 64 unit cells, decoder in .op, .dc and .tran | code errors, pedestal, unit spread, decoder errors |
| `model` (command `scripts/model_bench.py`) | block runs, 100 mismatched pixels for the offset spread, the model and its own whole-row transient | far_fs_error_pct, far_ground_rise_error_pct, far_step_charge_af, offset_sigma_mv, cutoff_row_share |
| `logic`, `flow` | Icarus bench and reset test; OpenROAD flow of the code logic | failures, unknown outputs, slack, violations |

Charge is the integral of the total current leaving a pixel's `q` into its charge amplifier, taken through a
0 V ammeter and integrated on a 1 fF bench capacitor, from just before the inject edge until the amplifier
has settled. A bench that sets a code also runs operating points at code 0 and code 255 and stops with
`Error:` when its code voltage is more than 1 LSB from (code + 20) LSB with `hg` high, or (code + 40) LSB
with `hg` low, the LSB taken from the code-255 voltage. The `settle` bench runs no such operating points and
checks the code voltage at each inject edge of its one transient instead, the LSB taken from the code-64
voltage. The pedestal, the design LSB and the far row drop that
the benches use are defined once, in `benches/parts/design.spice`.

The row netlists hold 64 supply and 64 ground segments of 1.5 Ohm, 64-segment RC estimates on the code, sense,
bias and inject lines, complete near and far pixels, and 62 lumped stand-ins. Each stand-in draws the near
pixel's degeneration current through a bench source that copies the near pixel's gate-to-ground voltage and
holds the stand-in's source where the near pixel's sits. It draws the amplifier current through one PMOS of
the amplifier's summed `vbamp`-gated W/L, which loses current along the row as the amplifier does. In the INL
row the stand-ins are merged into 31 copies at each of pixels 32 and 33, which keeps the far drop, and copy
the gate voltage alone.

## Files

| Path | Content |
|---|---|
| `cells/` | one block a file: `reference`, `unary_cell`, `code_resistor`, `dda`, `pass_stage`, `pulser`, the levels `dac_array`, `pixel` and `edge` |
| `rtl/` | code register, decoder and logic top in SystemVerilog |
| `layout/pixel.tcl`, `layout/shapes.tcl` | the Magic script that draws the pixel core, and the shapes it shares with the MIM count |
| `benches/`, `benches/parts/` | ngspice decks and their shared parts |
| `model/aboline_model.py` | the charge model |
| `scripts/` | generators, command benches, the flow script and the plot script |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest tests, the logic benches, planted faults and test cases |
| `doc/` | the datasheet, design notes, design review and plots |

These committed files are generated, each by the script named, and `make check-generated` rebuilds and
compares the netlists:

| File | Generator |
|---|---|
| `cells/code_decoder.spice` | `scripts/write_decoder.py`, from `rtl/code_decoder.sv` through Yosys |
| `cells/dac_array.spice` | `scripts/gen_dac_array.py` |
| `benches/parts/row_netlist.spice`, `row_uncompensated_netlist.spice`, `row_inl_netlist.spice`, `far_pixel_netlist.spice` | `scripts/gen_row.py` |
| `benches/parts/code_sequence.spice`, `settle_sequence.spice` | `scripts/write_code_sequence.py`, from the code register in Icarus |
| `doc/charge_vs_code.png`, `fs_charge_spread.png`, `near_far_position.png`, `charge_vs_supply.png`, `inj_noise_density.png` | `scripts/datasheet_plots.py` (`make datasheet-plots`), from a finished sign-off run |
| `doc/pixel_layout.png` | `layout/picture.py` (`make layout-picture`) |

The pixel layout (`build/layout/pixel.mag`, `.gds`, `.ext`) is built by `make layout` and never committed.

## Model

`model/aboline_model.py` maps code, pixel position and supply to charge. Its parameters come from the block
runs of the `model` bench at the same corner: unit current, pedestal and code resistance from the edge DAC,
gain, offset, ground rejection, supply rejection and front-end loss from one pixel driven as in the row, the
amplifier current and its change with the local supply, the offset spread of 100 mismatched pixels, and the
injection-node noise. A pixel whose offset outweighs its code voltage draws no degeneration current, so its
charge is flat at zero until the code clears its offset, and the model bench prints the shares of pixels and
of 64-pixel rows that hold a pixel cut off at code 0. The row drop at position
k is the 1.5 Ohm segment resistance times the sum, over the first k segments, of the current of every pixel
beyond them, 2080 times a pixel's current at the far end. At every corner the model bench writes the full-row
code map (`code_map.csv`, charge in fC of pixels 1 to 64 at codes 0 to 255) and a supply sweep
(`supply_sweep.csv`, near and far charge at code 255 from 1.62 to 1.98 V) beside `model_parameters.json`.

## Make targets

| Target | Action |
|---|---|
| `make setup` | Python environment in `build/venv` (numpy, scipy, pytest, matplotlib, pillow) |
| `make netlists` | regenerate the decoder, DAC array and row netlists and the code sequence |
| `make check-generated` | regenerate and compare with the committed files |
| `make row` | the whole row, compensated and not, at `CORNER` (default tt) |
| `make test` | the pytest suite |
| `make logic-test`, `make flow` | the logic benches and the OpenROAD flow |
| `make layout` | draw the pixel core with Magic into `build/layout` |
| `make layout-picture` | redraw `doc/pixel_layout.png` from the built GDS with KLayout |
| `make datasheet-plots` | the datasheet plots in `doc/` from a finished sign-off run (`DATASHEET_RUN`, default `build/signoff/aboline/spec`) |
| `make lowgain-inl` | the 10-sample far-pixel INL at low gain and fast_hot, outside CI (`lowgain/lowgain.toml`) |
| `make crossings` | the short benches at the crossings of the ranges, outside CI |
| `make inl-reference` | two INL samples at fast_hot against the same samples at reltol 1e-5, outside CI (`inl_reference/inl_reference.toml`) |
| `make silicon` | the `row`, `loop` and `noise` benches with Magic's MIM count taken out of the pixel's extraction, outside CI (`silicon/silicon.toml`) |
| `make signoff` | the whole sign-off, both configurations |

Open items, with their reasons and best figures, are in `signoff/pending`. Design failures, run times, the
low-gain INL record and the crossing runs are in `doc/design_notes.rst`, and the review of the plan and of the
landed row in `doc/design_review.rst`.
