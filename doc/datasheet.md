# Aboline test-charge injector

Aboline injects a known test charge into the pixel front ends of a photon-counting X-ray chip. One edge DAC
serves a row of 64 pixels, and each pixel's core steps a 10 fF capacitor into its front end. An 8-bit code sets
the charge from 0.39 fC at code 0 to about 5.3 fC at code 255 in steps of about 0.019 fC. The far pixel of
the row gets the same full-scale charge as the near pixel within 0.5% at typical, slow and fast process
corners over the supply and temperature ranges, although the row ground rises about 40 mV along the row,
because each pixel references its current to its own ground (Kelvin compensation). With fast NMOS and slow
PMOS at 70 C the error exceeds 0.5%, because the ground-sense pair (pair B) of the far pixel's amplifier runs
out of drain room. The IP is designed at transistor level on SKY130.

## Block diagram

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

The edge DAC drives (code + 20) unit currents into one code resistor, so the code voltage is
(code + 20) x 1.09 mV at high gain. The voltage is referred to a sense line that leaves from the resistor's
ground terminal and carries no current. In every pixel a differential difference amplifier (DDA) forces the
same voltage across a 13-unit degeneration resistor from the pass device's source to the pixel's own ground.
The inject signal steers that current from a matched dummy into a 22-unit load, and the load's step reaches
the front end through the 10 fF MIM capacitor. The degeneration and the load are drawn from one poly unit, so
their ratio sets the pixel's gain from code voltage to load step. The code resistor is the same unit 0.175 um
shorter, and the code voltage follows its resistance and the reference current, so the full-scale charge
moves with the poly and capacitor corners (see the results).

## Transfer function

| Quantity | High gain | Low gain |
|---|---|---|
| Unit current | 0.5 uA | 0.25 uA |
| Code voltage | (code + 20) x 1.09 mV | (code + 40) x 0.545 mV |
| Charge | (code + 20) x Q_LSB | (code + 40) x Q_LSB / 2 |
| Q_LSB (design, schematic) | 0.0183 fC | 0.0091 fC |
| Full-scale charge at code 255 | 5.03 fC (design), 5.34 fC extracted at tt | about half |

The pedestal of twenty high-gain units (21.6 mV at tt) is kept in both gains, so that every pixel conducts at
code 0 whatever its amplifier's offset. On the drawn core the offset has a sigma of 2.6 mV over the `offset`
bench's 100 samples and 3.3 to 3.4 mV over the model's 100 pixels of other seeds, where the kit's mismatch
predicts 3.1 mV. Even at 3.4 mV the pedestal stands 5.3 sigma above zero at the crossing where it is least
(slow devices, 0 C, poly low, 17.9 mV), where 4.5 sigma would already leave a pixel cut off at code 0 in only
one 64-pixel row of 4,600. A pixel whose offset is below minus the pedestal would give no charge over the
lowest codes.

### Extracted capacitance and the MIM count

Magic's SKY130 extraction counts the metal4 that covers each MIM capacitor's top-plate contact as overlap
capacitance to the metal3 bottom plate, although the top plate lies between them and shields it. The kit's
tech file places the MIM layers after every metal in its extraction order, which is why. On the drawn core
this adds 0.42 fF from `inj` to `q` (of the 0.57 fF extracted there, beside the 10 fF capacitor) and 67.0 fF
across the 1.57 pF compensation capacitor. Every figure of the sign-off is taken on Magic's extraction as it
stands, so the extracted charges read about 4% above what silicon can expect. The same benches run on the
extraction with both counts removed (`make silicon`) are given beside the signed-off figures in the results.

## Pins

### pixel

| Pin | Direction | Function | Range |
|---|---|---|---|
| vdd | supply | local row supply | 1.62 to 1.98 V at the edge, less the row drop (up to 42 mV) |
| ground | supply | local row ground, which returns the pixel's current | rises up to 42 mV at the far pixel |
| gsense | input | ground sense, tied to the pixel's own ground where the degeneration current returns | carries no current |
| code | input | code voltage from the edge | 22 to 298 mV above `sense` at tt, up to 326 mV at slow_cold |
| sense | input | sense line from the edge | carries no current |
| vbamp | input | amplifier bias, a gate voltage from the edge reference | set by the edge |
| inject | input | inject strobe, shared by the row; a rising edge injects | 0 to vdd, about 1 ns edges, through at most 1 kOhm |
| mask | input | high keeps the pixel from injecting | 0 to the local vdd, changed only while inject is low |
| q | output | bottom of the 10 fF injection capacitor, to the front-end input | held near the front end's virtual ground |

### edge

| Pin | Direction | Function | Range |
|---|---|---|---|
| vdd | supply | edge supply | 1.62 to 1.98 V |
| ground | supply | edge ground, where the row ground begins | |
| iref | input | reference current into an NMOS diode | 1 uA |
| hg | input | gain select, high for high gain, from the code register's `high_gain` | 0 or vdd, changed only at code 0 |
| code0 to code7 | input | binary code, from the code register's `code` | 0 or vdd, through at most 1 kOhm |
| code | output | code voltage to the row | as the pixel's `code` |
| sense | output | sense line, from the resistor side of the ground strap | |
| vbamp | output | amplifier bias to the row | |

### Code register

| Pin | Direction | Function |
|---|---|---|
| clock | input | 20 MHz clock |
| reset_n | input | asynchronous reset, low active, released on the second clock edge |
| load | input | takes `code_in` and `high_gain_in` as the new target at a rising edge |
| code_in[7:0] | input | target code |
| high_gain_in | input | target gain, high for high gain |
| code[7:0] | output | present code, to the edge's code0 to code7 |
| high_gain | output | present gain select, to the edge's `hg` |
| busy | output | high until the code and gain have reached the target |

After reset the code is 0 at high gain.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Reference current | 1 uA into `iref` |
| Row | 64 pixels at a 100 um pitch, at most 1.5 Ohm per pixel on each of supply and ground |
| Front end | a charge amplifier at `q` (the benches use one with 100 fF of detector capacitance at its input) |
| Inject strobe | 0 to vdd through at most 1 kOhm with about 1 ns edges; the front end settles within 1 us |
| Code clock | 20 MHz |

## Changing code, gain and mask

The load and dummy of every pixel return to the local row supply, whose drop follows the code. A code change
therefore moves every pixel's supply, and the far pixels' most, and that step reaches `q` through the
injection capacitor whether the pixel is masked or not. You change the code only through the code register,
which moves the code one LSB a clock. One whole code step puts 0.04 to 0.05 LSB into a far front end (a
direct jump from code 0 to 255 puts in 12 LSB at tt, over its 255 steps). A change of a few codes puts at most
0.02 LSB into any 50 ns clock period, but in a longer change the steps overlap and each clock period carries
up to about one whole step.

- Load a new code with `load` high for one clock. A new load replaces the target, even while the code moves.
- Wait until `busy` is low, then 10 us more before the next inject edge. After a downward change the pixel
  lags the register by about 20 LSB when `busy` falls, and at code 0 its loop settles with a time constant
  near 1.4 us at fast_hot, up to 2.3 us in a pixel whose offset is 3.9 sigma negative. The 10 us leave about
  0.01 LSB in a typical pixel and 0.12 LSB in that slow one, where 8 us would leave 0.29 LSB. The `settle`
  bench holds the charge after this wait within 0.25 LSB of a pixel held at the target from the start.
- Load a new gain with the same `load`. The register steps the code down to 0, changes the gain select there,
  and steps up to the target, because the gain select switches the unit current of every cell at once.
- Change `mask` only while `inject` is low. A masked pixel parks its current in the dummy and injects at most
  0.25 LSB at full scale.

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

### Without the MIM count

Magic's extraction counts 0.42 fF from `inj` to `q` and 67.0 fF across the compensation capacitor that the
MIM top plate shields in silicon (see the transfer function). The same benches on the extraction with both
counts removed, from `make silicon` on 2026-12-21, give what silicon can expect:

| Figure | Corner | Signed off, Magic's extraction | Count removed |
|---|---|---|---|
| Far-pixel full-scale charge | tt | 5.336 fC | 5.124 fC |
| | slow_cold | 7.008 fC | 6.776 fC |
| | fast_hot | 3.927 fC | 3.738 fC |
| Amplifier phase margin | tt | 72.8 deg | 72.3 deg |
| | slow_cold | 73.7 deg | 73.3 deg |
| | fast_hot | 72.4 deg | 71.8 deg |
| Injection-node noise at code 16 | tt | 239 uVrms | 242 uVrms |
| | slow_cold | 228 uVrms | 231 uVrms |
| | fast_hot | 250 uVrms | 255 uVrms |

Every row still holds without the count. The charges fall by 4.0% at tt, 3.3% at slow_cold and 4.8% at
fast_hot, and the tt figure stays inside its window of 4.9 to 5.4 fC.

## Plots

The plots are drawn by `make datasheet-plots` (`scripts/datasheet_plots.py`) from the spec folder of the
sign-off run that gave the results above, and the line under each plot names its runs and corners.

![Far-pixel charge, INL and DNL against code](charge_vs_code.png)

The far pixel's charge against code at slow_cold and fast_hot, from the `inl` bench (one mismatch sample of
each corner's run). The bench measures the far pixel's degeneration voltage at each code, and the plot scales
it to charge by the model's charge gain at the same corner. INL and DNL are taken against the least-squares
line through all 256 codes. The bench runs without device bypass, and its INL differs from a run of the same
sample at reltol 1e-5 by at most 0.013 LSB at any code (`make inl-reference`, design notes).

![Spread of one-pixel full-scale charge](fs_charge_spread.png)

The full-scale charge of one pixel over the 30 mismatch samples of the `pixel` bench at tt.

![Near-to-far error against pixel position](near_far_position.png)

The error of each pixel's full-scale charge against the near pixel's, from the model at every corner, with
the near and far pixels of the transistor `row` bench.

![Far-pixel full-scale charge against supply](charge_vs_supply.png)

The far pixel's full-scale charge against the supply, from the model's supply sweep at every corner, with the
transistor `row` bench at each corner's own supply.

![Noise density at the injection node](inj_noise_density.png)

The noise density at `inj` at code 16 with the current parked and steered, from the `noise` bench
(`.noise`) at every corner.

## Layout

The pixel core (`dda`, `pass_stage` and `pulser` with both capacitors) is drawn as one cell by
`layout/pixel.tcl`, which `make layout` runs in Magic. Its drawn layers span 52.15 um by 46.12 um
(2,405 um2). The sign-off's area is the bounding box of the GDS, 52.90 um by 46.12 um (2,440 um2), because
the poly resistors' implant, which Magic adds when it writes the GDS, reaches past the drawn layers. Each
input pair is common-centroid over two rows, the tail mirrors sit side by side, the load and dummy strings are
interleaved, and every resistor is the same 0.69 um wide poly unit as the edge code resistor. The compensation
capacitor sits over the amplifier, and the injection capacitor sits at the far end of the steering row, away
from the inject line and the steering logic. The extraction shows no capacitance from the inject nets to `q`.
The nets `src`, `gate`, `d` and `inj` are labelled, so benches probe them on the extraction as on the
schematic.

![Drawn pixel core, 52.15 um by 46.12 um](pixel_layout.png)

## Files

| Path | Content |
|---|---|
| `cells/*.spice` | the blocks, one a file; `cells/edge.spice` is the edge top and `cells/pixel.spice` the pixel level |
| `cells/code_decoder.spice`, `cells/dac_array.spice` | generated by `scripts/write_decoder.py` and `scripts/gen_dac_array.py` |
| `rtl/*.sv` | code register, decoder and logic top |
| `layout/pixel.tcl` | the Magic script that draws the pixel core (`make layout`) |
| `model/aboline_model.py` | the charge model |
| `signoff/*.toml` | the sign-off configurations |
| `silicon/silicon.toml`, `scripts/mim_overcount.py` | the benches on the extraction without Magic's MIM count (`make silicon`) |
